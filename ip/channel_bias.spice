* ---------------------------------------------------------------------------
* channel_bias.spice    A channel's gate lines from its line currents
* ---------------------------------------------------------------------------

.subckt channel_bias I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS

* VB_TIA
xm_tdio  I_TIA    I_TIA    VSS      VSS  sky130_fd_pr__nfet_01v8_lvt w=5   l=0.5 nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58
* Low-pass of about 2 us, which keeps the large return off the TIA tail gate
xr_tia   I_TIA    VB_TIA   VSS      sky130_fd_pr__res_high_po w=0.35 l=214
xc_tia   VB_TIA   VSS      sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* VB_GAIN
xm_gdio  I_GAIN   I_GAIN   VSS      VSS  sky130_fd_pr__nfet_01v8     w=286 l=8   nf=8  ad=41.47 as=51.84 pd=288.32 ps=360.4
* Low-pass of about 2 us with the tail gates, so that the large return
* cannot move the line
xr_gain  I_GAIN   VB_GAIN  VSS      sky130_fd_pr__res_high_po w=0.35 l=20.5
xc_gain  VB_GAIN  VSS      sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* VB_BUF, the diode node itself
xm_bdio  I_BUF    I_BUF    VSS      VSS  sky130_fd_pr__nfet_01v8     w=2   l=1   nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xc_buf   I_BUF    VSS      sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends channel_bias
