* ---------------------------------------------------------------------------
* s2d_filter.spice    Reference low-pass from TIA_OUT
* ---------------------------------------------------------------------------

.subckt s2d_filter IN REF VDD VSS

* 250 kOhm as 8 units of 31 kOhm, narrow because nothing matches to it
xr1   IN  N1  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr2   N1  N2  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr3   N2  N3  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr4   N3  N4  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr5   N4  N5  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr6   N5  N6  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr7   N6  N7  VSS sky130_fd_pr__res_high_po w=0.69 l=65
xr8   N7  REF VSS sky130_fd_pr__res_high_po w=0.69 l=65

* 20 pF as 4 x 5 pF, time constant 5 us. Returned to VDD, because TIA_OUT
* follows the supply and REF must follow it too.
xc1   REF VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2   REF VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3   REF VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4   REF VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends s2d_filter
