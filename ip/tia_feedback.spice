* ---------------------------------------------------------------------------
* tia_feedback.spice    Switched feedback bank of the TIA
* ---------------------------------------------------------------------------
* Fingered devices follow the shared-diffusion rule of the inverter.

.subckt tia_feedback IN OUT RANGE VDD VSS VSSQ

* ---------------------------------------------------------------------------
* Matched units
* ---------------------------------------------------------------------------

* Five units of 1.36 kOhm in one row with a dummy at each end. The kit's
* 5.73 um width keeps the head mismatch near 0.1 % and lets the segment
* below cancel the 1/gm term at a drawable length.
xdum1 VSSQ VSSQ VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xrf1  OUT NF1 VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xrf2  NF1 NF2 VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xrf3  NF2 NF3 VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xrf4  NF3 NF4 VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xrp   OUT NP1 VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75
xdum2 VSSQ VSSQ VSSQ sky130_fd_pr__res_high_po w=5.73 l=22.75

* Segment of about 100 Ohm in series with Rp. Its length centres the range
* ratio over the corners and crossings.
xrs   NP1 NP2 VSSQ sky130_fd_pr__res_high_po w=5.73 l=0.7

* ---------------------------------------------------------------------------
* Switches
* ---------------------------------------------------------------------------

* Range switch
* Both switches sit at the IN end of their branches, where the level stays
* at the inverter's trip point under DC photocurrent. The strips couple IN
* to NP2, which follows TIA_OUT through Rp in the high range, so the switch
* is kept small. The PMOS carries most of the current at the level of IN.
xswn  NP2 SEL   IN  VSS sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=2  ad=5.8  as=5.8  pd=21.16  ps=41.16
xswp  NP2 SEL_N IN  VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.28 ps=189.28

* Replica switch, always on, a quarter of the range switch, so the range
* ratio does not depend on the switch resistance. The PMOS gate returns to
* VSSQ, because on VSS its channel couples IN to the substrate.
xrepn NF4 VDD   IN  VSS sky130_fd_pr__nfet_01v8_lvt w=5   l=0.15 nf=2  ad=1.45 as=1.45 pd=6.16   ps=11.16
xrepp NF4 VSSQ  IN  VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=0.35 nf=4  ad=11.6 as=11.6 pd=42.32  ps=62.32

* ---------------------------------------------------------------------------
* Feedback capacitance
* ---------------------------------------------------------------------------

* No Cf across Rf. The inverter's NMOS overlap and the wiring damp the
* high range.

* Cp, about 160 fF, switched with Rp for low-range damping
xcp   OUT NP2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* Doublet cancellation, about 19 kOhm in eight units and 290 fF in series,
* switched with Rp. The NMOS joins the loop through the tail bypass from
* about 25 MHz and lifts the low-range transimpedance there. This branch
* lowers the feedback impedance over the same band.
xrc1  OUT NC1  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc2  NC1 NC2  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc3  NC2 NC3  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc4  NC3 NC4  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc5  NC4 NC5  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc6  NC5 NC6  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc7  NC6 NC7  VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xrc8  NC7 NC   VSSQ sky130_fd_pr__res_high_po w=2.85 l=20
xcc   NC  NP2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---------------------------------------------------------------------------
* Input limit
* ---------------------------------------------------------------------------

* Shunt from IN to the quiet return, gate on OUT. A return far above full
* scale lifts IN and drops OUT, so the PMOS turns on with both and holds IN
* within the kit's 1.95 V rating. High threshold keeps it off under DC
* photocurrent, which holds OUT below IN. The well sits on the rail.
xlim  VSSQ  OUT   IN  VDD sky130_fd_pr__pfet_01v8_hvt w=40  l=0.15 nf=4  ad=11.6 as=11.6 pd=42.32  ps=62.32

* ---------------------------------------------------------------------------
* Switch driver
* ---------------------------------------------------------------------------

* Minimum size, RANGE is static. RANGE at VSS leaves SEL low and Rp open.
* The NMOS sources return to VSSQ, because in the low range the PMOS
* switch's gate would otherwise carry ground bounce to IN.
xd1n  SEL_N RANGE VSSQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p  SEL_N RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n  SEL   SEL_N VSSQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p  SEL   SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia_feedback
