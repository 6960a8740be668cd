* ---------------------------------------------------------------------------
* gain2.spice    Second resistor-loaded differential gain stage
* ---------------------------------------------------------------------------

.subckt gain2 INP INN OUTP OUTN VB_GAIN VDD VSS

* Input pair
* About 0.2 uA per square at tt, gm/Id 22.0, at the length of gain1's pair.
* The width is held at 192 um because this input sets gain1's pole (540 MHz
* at tt, 460 MHz at ff_hot with high resistors).
xm_inp   OUTN  INP      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=192   l=0.25 nf=8  ad=27.84   as=34.8    pd=194.32   ps=242.9
xm_inn   OUTP  INN      TAIL  TAIL  sky130_fd_pr__nfet_01v8_lvt w=192   l=0.25 nf=8  ad=27.84   as=34.8    pd=194.32   ps=242.9

* Tail
* As gain1's tail, about 300 uA at tt. This width and the VB_GAIN diode's
* trim the chain to 80.1 dBOhm at tt.
xm_tail  TAIL  VB_GAIN  VSS   VSS   sky130_fd_pr__nfet_01v8     w=904   l=8    nf=8  ad=131.08  as=163.85  pd=906.32   ps=1132.9

* Loads
* Three 1.2 kOhm units per side, the unit of the dVGS/R resistor.
xr_p1    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p2    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_p3    VDD   OUTP     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n1    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n2    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28
xr_n3    VDD   OUTN     VSS   sky130_fd_pr__res_high_po w=2.85 l=9.28

.ends gain2
