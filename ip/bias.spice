* ---------------------------------------------------------------------------
* bias.spice    Reference, VB_P line and dVGS/R generator
* ---------------------------------------------------------------------------

.subckt bias IBIAS VB_P GEN_D VDD VSS

* Reference diode, two VB_TIA units
xm_ref   IBIAS    IBIAS    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16

* VB_P line, 10 uA
xm_psink VB_P     IBIAS    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xm_pdio  VB_P     VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=4   l=1   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xc_p     VB_P     VDD      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Cascode bias of the generator, a copy of one channel's VB_BUF line
xm_pcas  GEN_CAS  VB_P     VDD      VDD  sky130_fd_pr__pfet_01v8     w=4   l=1   nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xm_cdio  GEN_CAS  GEN_CAS  VSS      VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xc_cas   GEN_CAS  VSS      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---------------------------------------------------------------------------
* dVGS/R generator
* ---------------------------------------------------------------------------

* M2 (xm_g2) is its own error amplifier. Its drain (GEN_D) drives xm_pfeed
* until M2 carries the current of xm_pg2, so the resistor carries dVGS/R.
* M2's body is on its source (deep n-well), so dVGS has the slope factor of
* the gain pairs.

* Density feed
* Own PMOS diode at L = 14 for the matching of xm_pg2, the small device
xm_gsink GEN_P    IBIAS    VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16    as=2.32    pd=8.58     ps=17.16
xm_pgdio GEN_P    GEN_P    VDD      VDD      sky130_fd_pr__pfet_01v8     w=224   l=14   nf=8  ad=32.48   as=40.6    pd=226.32   ps=282.9
xm_pg1   GEN_A    GEN_P    VDD      VDD      sky130_fd_pr__pfet_01v8     w=448   l=14   nf=16 ad=64.96   as=73.08   pd=452.64   ps=509.22
xm_pg2   GEN_D    GEN_P    VDD      VDD      sky130_fd_pr__pfet_01v8     w=13    l=14   nf=1  ad=3.77    as=3.77    pd=26.58    ps=26.58

* Density pair
* M1 sits at the edge of moderate inversion on purpose. Its extra VGS at
* cold makes up for the pairs' loss of gm/Id there.
xm_g1    GEN_A    GEN_A    VSS      VSS      sky130_fd_pr__nfet_01v8_lvt w=800   l=2    nf=16 ad=116     as=130.5   pd=804.64   ps=905.22
xm_g2    GEN_C    GEN_A    GEN_B    GEN_B    sky130_fd_pr__nfet_01v8_lvt w=1600  l=2    nf=16 ad=232     as=261     pd=1604.64  ps=1805.22
* Holds the M2 gate while GEN_B moves under a supply step
xc_gen   GEN_A    VSS      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* M2 cascode
* Keeps M2's drain junction off the loop node GEN_D
xm_gcas  GEN_D    GEN_CAS  GEN_C    VSS      sky130_fd_pr__nfet_01v8_lvt w=80    l=0.5  nf=16 ad=11.6    as=13.05   pd=84.64    ps=95.22

* Resistor
* Twenty units of the gain stages' loads, so that gm times RL is a
* resistor ratio
xr_g1_1   GEN_B    GEN_S1_1 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_2   GEN_S1_1 GEN_S1_2 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_3   GEN_S1_2 GEN_S1_3 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_4   GEN_S1_3 GEN_S1_4 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_5   GEN_S1_4 GEN_S1_5 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_6   GEN_S1_5 GEN_S1_6 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_7   GEN_S1_6 GEN_S1_7 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_8   GEN_S1_7 GEN_S1_8 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_9   GEN_S1_8 GEN_S1_9 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g1_10  GEN_S1_9 VSS      VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_1   GEN_B    GEN_S2_1 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_2   GEN_S2_1 GEN_S2_2 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_3   GEN_S2_2 GEN_S2_3 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_4   GEN_S2_3 GEN_S2_4 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_5   GEN_S2_4 GEN_S2_5 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_6   GEN_S2_5 GEN_S2_6 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_7   GEN_S2_6 GEN_S2_7 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_8   GEN_S2_7 GEN_S2_8 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_9   GEN_S2_8 GEN_S2_9 VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_g2_10  GEN_S2_9 VSS      VSS      sky130_fd_pr__res_high_po w=2.85 l=9.28

* Feed and compensation
* Low-threshold feed for headroom on GEN_D at ss_cold. xc_comp to VDD, with
* the PMOS gates, sets the dominant pole.
xm_pfeed GEN_B    GEN_D    VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=60    l=20   nf=2  ad=8.7     as=17.4    pd=60.58    ps=121.16
xc_comp  GEN_D    VDD      sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends bias
