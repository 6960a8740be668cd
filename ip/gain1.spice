* ---------------------------------------------------------------------------
* gain1.spice    First resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain1 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* Near weak inversion, so that gm follows the dVGS/R tail current. The body
* is on the tail (deep n-well), so that the tail stays saturated at the
* ss_cold input level.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=384  l=0.25 nf=16 ad=55.68  as=62.64  pd=388.64  ps=437.22
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=384  l=0.25 nf=16 ad=55.68  as=62.64  pd=388.64  ps=437.22

* Tail
* Fingers of 28 um in four rows of ten, because no n-diffusion may lie 15 um
* or more from a p-tap (LU.2)
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1120  l=8    nf=40 ad=162.4   as=170.52  pd=1131.6   ps=1188.18

* Loads, the dVGS/R resistor's unit
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain1
