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

* PMOS sets gm at 10 MHz (12.7 mS at tt); lvt at minimum length keeps IN
* high enough for the tail at ss_cold, and more width costs bandwidth
xmp   OUT  IN     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 nf=24  ad=87     as=87     pd=313.9  ps=338.9

* NMOS at L = 0.2 for its output conductance above 25 MHz, where the
* bypass puts it in the loop. Its gate-drain overlap is the high-range
* feedback capacitance, so it is kept narrow. Body on its source in a deep
* n-well, so VSS ripple does not reach OUT.
xmn   OUT  IN     TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=102  l=0.2  nf=12  ad=29.58  as=29.58  pd=108.96 ps=125.96

* ---------------------------------------------------------------------------
* Tail
* ---------------------------------------------------------------------------

* 68 VB_TIA units wide. The 21.25 um fingers are wider than the unit's,
* so the current is about 5 % above the unit ratio.
xmt   TAIL VB_TIA VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=340  l=0.5  nf=16  ad=98.6   as=98.6   pd=349.28 ps=391.78

* MOS bypass of about 52 pF to VDD, in inversion at every corner. The NMOS
* adds its gm to the loop above about 25 MHz, which widens both ranges,
* while the 10 MHz transimpedance still sees the PMOS. The step from one
* loop gain to the other is a pole-zero doublet near 25 MHz, cancelled in
* the low range by the bank's doublet branch. Fingers of 25 um keep every
* diffusion within reach of a tap.
xmc   VDD  TAIL   VDD  VDD  sky130_fd_pr__pfet_01v8     w=3000 l=2.5  nf=120 ad=870    as=870    pd=3069.6 ps=3119.6

.ends tia_inverter
