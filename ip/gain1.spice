* ---------------------------------------------------------------------------
* gain1.spice    First resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain1 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* About 0.12 uA per square at tt, gm/Id 22.6, near weak inversion so that
* gm follows the dVGS/R tail current. L = 0.25 because at L = 0.15 the drain
* conductance (gm/gds 9 at ff_hot, 18 at ss_cold) moves the gain by 0.6 dB
* over the corners. The body is tied to the tail (deep n-well) so that the
* tail stays saturated at the ss_cold input level.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=384  l=0.25 nf=16 ad=55.68  as=62.64  pd=388.64  ps=437.22
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=384  l=0.25 nf=16 ad=55.68  as=62.64  pd=388.64  ps=437.22

* Tail
* nfet_01v8 at L = 8, whose current moves 2.8 % over the 0.3 to 0.9 V swing
* of the tail node between ss_cold and ff_hot, against 4.4 % for the
* low-threshold device at L = 4. The VB_GAIN diode's width sets the current.
* The fingers are 28 um long, because no n-diffusion may lie 15 um or more
* from a p-tap (LU.2), and are drawn in four rows of ten.
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1120  l=8    nf=40 ad=162.4   as=170.52  pd=1131.6   ps=1188.18

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain1
