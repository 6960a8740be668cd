* ---------------------------------------------------------------------------
* gain2.spice    Second resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain2 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* 0.7 uA/um at tt, gm/Id about 21.5. L = 0.25 keeps the Cgs load on gain1
* small, and its gain tracks the dVGS/R bias best over temperature.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=210 l=0.25 nf=14 ad=30.45 as=34.8 pd=214.06 ps=244.64
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=210 l=0.25 nf=14 ad=30.45 as=34.8 pd=214.06 ps=244.64

* Tail
* 12 VB_GAIN units (300 uA).
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=480 l=4    nf=48 ad=69.6  as=72.5 pd=493.92 ps=514.5

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain2
