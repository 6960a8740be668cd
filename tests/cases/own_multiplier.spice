* Repeated block written with m=
.subckt unit A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po w=2.85 l=4
.ends unit
.subckt bad_multiplier A B VSS
xu1 A B VSS unit m=4
.ends bad_multiplier
