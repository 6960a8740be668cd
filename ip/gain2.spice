* ---------------------------------------------------------------------------
* gain2.spice    Second resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain2 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* 0.7 uA/um at tt, gm/Id about 21.5. L = 0.25 keeps the Cgs load on gain1
* small, and its gain tracks the dVGS/R bias best over temperature.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=288  l=0.25 nf=12 ad=41.76  as=48.72  pd=291.48  ps=340.06
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=288  l=0.25 nf=12 ad=41.76  as=48.72  pd=291.48  ps=340.06

* Tail
* 12 VB_GAIN units (300 uA).
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8     w=840   l=8    nf=6  ad=121.8   as=162.4   pd=841.74   ps=1122.32

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain2
