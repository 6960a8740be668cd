* MOSFET without drain and source areas
.subckt bad_junctions INP OUTP VDD VSS
xm1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xr1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=10
.ends bad_junctions
