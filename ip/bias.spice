* ---------------------------------------------------------------------------
* bias.spice    Reference mirrors and dVGS/R gain-stage bias
* ---------------------------------------------------------------------------

.subckt bias IBIAS VB_TIA VB_GAIN VB_BUF VB_P VDD VSS

* Reference diode
* Two VB_TIA units at 50 uA, the current density of the TIA line.
xm_ref   IBIAS    IBIAS    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16

* VB_P line
* 10 uA, a fifth of the reference.
xm_psink VB_P     IBIAS    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xm_pdio  VB_P     VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=4   l=1   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xc_p     VB_P     VDD      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* VB_TIA line
* 25 uA at the VB_P density, in 5 um fingers.
xm_ptia  TIA_DIO  VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=10  l=1   nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
xm_tdio  TIA_DIO  TIA_DIO  VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=5   l=0.5 nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* 200 kOhm and 10 pF (2 us) keep the large return off the TIA tail gate.
xr_tia   TIA_DIO  VB_TIA   VSS      sky130_fd_pr__res_high_po w=0.35 l=214
xc_tia   VB_TIA   VSS      sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* VB_BUF line
xm_pbuf  VB_BUF   VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=4   l=1   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xm_bdio  VB_BUF   VB_BUF   VSS      VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xc_buf   VB_BUF   VSS      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---------------------------------------------------------------------------
* dVGS/R generator
* ---------------------------------------------------------------------------
* M1 (xm_g1) and M2 (xm_g2) carry about 6 uA each at a density ratio of 30.
* M2 is its own error amplifier: its drain (GEN_D) drives xm_pfeed until M2
* carries exactly the current of xm_pg2, so the four-unit resistor carries
* dVGS/R, about 24 uA. The pair and the PMOS mirrors are long for matching,
* because each mV of offset between M1 and M2 moves the chain gain by about
* 0.1 dB.

* Density pair
xm_pg1   GEN_A    VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8   l=2   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xm_pg2   GEN_D    VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8   l=2   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xm_g1    GEN_A    GEN_A    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=14  l=1   nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16
xm_g2    GEN_C    GEN_A    GEN_B    VSS  sky130_fd_pr__nfet_01v8_lvt w=420 l=1   nf=84 ad=60.9  as=62.35 pd=444.36 ps=454.94
* Holds the M2 gate while GEN_B moves under a supply step.
xc_gen   GEN_A    VSS      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* M2 cascode
* Keeps the M2 drain junction off GEN_D, so GEN_D follows VDD through xc_comp.
xm_gcas  GEN_D    VB_BUF   GEN_C    VSS  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 nf=16 ad=11.6  as=13.05 pd=84.64  ps=95.22

* Resistor
* Four load units in series (4.8 kOhm).
xr_g1    GEN_B    GEN_R1   VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2    GEN_R1   GEN_R2   VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g3    GEN_R2   GEN_R3   VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g4    GEN_R3   VSS      VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28

* Feed and compensation
* xm_pfeed adds the 18 uA that the resistor takes beyond M2's current.
* xc_comp to VDD sets the dominant pole (phase margin about 72 degrees).
xm_pfeed GEN_B    GEN_D    VDD      VDD  sky130_fd_pr__pfet_01v8     w=12  l=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58
xc_comp  GEN_D    VDD      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* VB_GAIN output
* Copies of xm_pfeed and xm_pg2 rebuild the resistor current in the
* VB_GAIN diode, the unit of the gain-stage tails (about 24 uA, w=40 l=4).
xm_pout  GAIN_DIO GEN_D    VDD      VDD  sky130_fd_pr__pfet_01v8     w=12  l=2   nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58
xm_pref  GAIN_DIO VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8   l=2   nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
xm_gdio  GAIN_DIO GAIN_DIO VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=40  l=4   nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74
* 20 kOhm into the tail gates (about 40 pF) and 10 pF, about 1 us. The loop
* corrects a supply step within about 100 ns, so the tails see a monotonic
* shift and the large return cannot move the line within 20 ns.
xr_gain  GAIN_DIO VB_GAIN  VSS      sky130_fd_pr__res_high_po w=0.35 l=20.5
xc_gain  VB_GAIN  VSS      sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.ends bias
