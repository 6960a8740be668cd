* ---------------------------------------------------------------------------
* tia_rail.spice    Local supply rail of the TIA
* ---------------------------------------------------------------------------

.subckt tia_rail VDD VDD_TIA VSS VSSQ

* Feed, ten units in parallel, about 15 Ohm
xfeed1  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed2  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed3  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed4  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed5  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed6  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed7  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed8  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed9  VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2
xfeed10 VDD VDD_TIA VSS sky130_fd_pr__res_high_po w=5.73 l=2

* Decoupling, 36 stacked pairs of about 10 pF to the quiet return. The
* lower plates sit on VSSQ, which shields the rail from the substrate, and
* the upper capacitor is 2 um narrower to clear the lower one's contact
* column.

xdec1   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq1   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec2   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq2   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec3   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq3   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec4   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq4   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec5   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq5   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec6   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq6   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec7   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq7   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec8   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq8   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec9   VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq9   VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec10  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq10  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec11  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq11  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec12  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq12  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec13  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq13  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec14  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq14  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec15  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq15  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec16  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq16  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec17  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq17  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec18  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq18  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec19  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq19  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec20  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq20  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec21  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq21  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec22  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq22  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec23  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq23  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec24  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq24  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec25  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq25  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec26  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq26  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec27  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq27  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec28  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq28  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec29  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq29  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec30  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq30  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec31  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq31  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec32  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq32  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec33  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq33  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec34  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq34  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec35  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq35  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50
xdec36  VDD_TIA VSSQ    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdeq36  VSSQ    VDD_TIA sky130_fd_pr__cap_mim_m3_2 w=48 l=50

.ends tia_rail
