* ---------------------------------------------------------------------------
* gain2.spice    Second resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain2 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* About 0.16 uA per square at tt, gm/Id 22.4, at the length of gain1's
* pair. The width is kept at 240 um because its input loads gain1's pole.
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=240   l=0.25 nf=10 ad=34.8    as=41.76   pd=242.9    ps=291.48
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=240   l=0.25 nf=10 ad=34.8    as=41.76   pd=242.9    ps=291.48

* Tail
* As gain1's tail, about 300 uA at tt. This width and the VB_GAIN diode's
* trim the chain to 80.1 dBOhm at tt.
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
