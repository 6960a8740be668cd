* ---------------------------------------------------------------------------
* gain1.spice    First resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain1 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* 1.35 uA/um at tt, gm/Id about 19. L = 0.5 holds the offset near 1 mV, and
* the width sets about 0.3 pF on TIA_OUT. The body is tied to the tail (deep
* n-well) so that the pair keeps the tail saturated at the ss_cold input level.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2  as=26.1  pd=164.64 ps=185.22
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2  as=26.1  pd=164.64 ps=185.22

* Tail
* 18.5 VB_GAIN units (440 uA), trimmed for 80.1 dBOhm at tt. L = 4 keeps the
* mirror ratio over the 0.3 to 0.8 V tail swing between ss_cold and ff_hot.
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=740 l=4   nf=74 ad=107.3 as=110.2 pd=761.46 ps=782.04

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain1
