* Resistor-loaded pair written by the rules
.subckt good_pair INP INN OUTP OUTN TAIL VDD VSS
xm1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=1.45 as=2.03 pd=12.32 ps=16.64
xm2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=1.45 as=2.03 pd=12.32 ps=16.64
xr1 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=4
xr2 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=4
.ends good_pair
