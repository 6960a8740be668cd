* ---------------------------------------------------------------------------
* gain2.spice    Second resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain2 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* 0.7 uA/um at tt, gm/Id about 21.5. L = 0.25 keeps the Cgs load on gain1
* small, and its gain tracks the dVGS/R bias best over temperature.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=240   l=0.25 nf=10 ad=34.8    as=41.76   pd=242.9    ps=291.48
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=240   l=0.25 nf=10 ad=34.8    as=41.76   pd=242.9    ps=291.48

* Tail
* 12 VB_GAIN units (300 uA).
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8     w=888   l=8    nf=8  ad=128.76  as=160.95  pd=890.32   ps=1112.9

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain2
