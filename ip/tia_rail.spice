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

* Decoupling, 70 x 5 pF to the quiet return. The bottom plates sit on
* VSSQ, which shields the rail from the substrate.

xdec1   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec2   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec3   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec4   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec5   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec6   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec7   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec8   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec9   VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec10  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec11  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec12  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec13  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec14  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec15  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec16  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec17  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec18  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec19  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec20  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec21  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec22  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec23  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec24  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec25  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec26  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec27  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec28  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec29  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec30  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec31  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec32  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec33  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec34  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec35  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec36  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec37  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec38  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec39  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec40  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec41  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec42  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec43  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec44  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec45  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec46  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec47  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec48  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec49  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec50  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec51  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec52  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec53  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec54  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec55  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec56  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec57  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec58  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec59  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec60  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec61  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec62  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec63  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec64  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec65  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec66  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec67  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec68  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec69  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xdec70  VDD_TIA VSSQ sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends tia_rail
