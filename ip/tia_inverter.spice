* ---------------------------------------------------------------------------
* tia_inverter.spice    Current-starved inverter of the TIA
* ---------------------------------------------------------------------------
* Fingered devices share diffusion, with 0.29 um beyond the gate at the outer
* edges and 0.58 um between fingers, and an even finger count:
* ad = as = 0.29 w, pd = w + 0.58 nf, ps = w + 2 w/nf + 0.58 nf.

.subckt tia_inverter IN OUT VB_TIA VDD VSS

* ---------------------------------------------------------------------------
* Inverter
* ---------------------------------------------------------------------------

* PMOS sets gm at 10 MHz (13 mS at 2 mA, tt); lvt at minimum length keeps IN
* high enough for the tail at ss_cold, and more width costs bandwidth
xmp   OUT  IN     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 nf=24 ad=87     as=87     pd=313.9  ps=338.9

* NMOS at L = 0.2, because at 0.15 its output conductance halved the loop
* gain above 100 MHz. Its gate-drain overlap is the high-range feedback
* capacitance, so it is kept narrow.
xmn   OUT  IN     TAIL VSS  sky130_fd_pr__nfet_01v8_lvt w=120  l=0.2  nf=12 ad=34.8   as=34.8   pd=127    ps=147

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------

* 2.0 mA from the VB_TIA unit, 74.4 units wide. The fingers are 23.25 um
* long, because no n-diffusion may lie 15 um or more from a p-tap (LU.2).
xmt   TAIL VB_TIA VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=372  l=0.5  nf=16 ad=107.88 as=107.88 pd=381.28 ps=427.78

* MOS bypass of about 52 pF to VDD, in inversion at every corner, drawn as
* three rows of 40 fingers of 25 um for the same reason (LU.3). The NMOS
* adds its gm to the loop above about 100 MHz, which widens both ranges,
* while the 10 MHz transimpedance still sees the PMOS.
xmc   VDD  TAIL   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3000 l=2.5  nf=120 ad=870   as=870    pd=3069.6 ps=3119.6

.ends tia_inverter
