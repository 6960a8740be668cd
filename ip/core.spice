* ---------------------------------------------------------------------------
* core.spice    Drawn core: TIA, feedback bank, filter and gain1
* ---------------------------------------------------------------------------

.include tia_inverter.spice
.include tia_feedback.spice
.include s2d_filter.spice
.include gain1.spice
.include tia_rail.spice

.subckt core IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD VSS VSSQ

* Local rail
xrail   VDD VDD_TIA VSS VSSQ tia_rail

* Transimpedance stage
xinv    IN TIA_OUT VB_TIA VDD_TIA VSS tia_inverter
xfb     IN TIA_OUT RANGE VDD_TIA VSS VSSQ tia_feedback
xfilter TIA_OUT REF VDD_TIA VSS s2d_filter

* First gain stage
xgain1  REF TIA_OUT G1P G1N VB_GAIN VDD VSS gain1

.ends core
