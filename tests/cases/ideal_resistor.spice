* Block with an ideal load resistor
.subckt bad_ideal INP OUTP VDD VSS
rload VDD OUTP 2k
xm1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bad_ideal
