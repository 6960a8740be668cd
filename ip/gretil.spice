* ---------------------------------------------------------------------------
* gretil.spice    Gretil receive channel top level
* ---------------------------------------------------------------------------

.include bias.spice
.include tia_inverter.spice
.include tia_feedback.spice
.include s2d_filter.spice
.include gain1.spice
.include gain2.spice
.include output_buffer.spice

.subckt gretil IN OUTP OUTN RANGE IBIAS VDD VSS

* Bias
xbias   IBIAS VB_TIA VB_GAIN VB_BUF VB_P VDD VSS bias

* Transimpedance stage
xinv    IN TIA_OUT VB_TIA VDD VSS tia_inverter
xfb     IN TIA_OUT RANGE VDD VSS tia_feedback
xfilter TIA_OUT REF VDD VSS s2d_filter

* Gain and output
xgain1  REF TIA_OUT G1P G1N VB_GAIN VDD VSS gain1
xgain2  G1P G1N G2P G2N VB_GAIN VDD VSS gain2
xbuf    G2P G2N OUTP OUTN VB_BUF VB_P VDD VSS output_buffer

* Estimated wire loads
* cw_in_out is the IN to TIA_OUT coupling of the first drawn inverter and
* bank, drain straps and routing together.
cw_in      IN      VSS 20f
cw_in_out  IN      TIA_OUT 14.1f
cw_tia_out TIA_OUT VSS 25f
cw_ref     REF     VSS 10f
cw_g1p     G1P     VSS 10f
cw_g1n     G1N     VSS 10f
cw_g2p     G2P     VSS 10f
cw_g2n     G2N     VSS 10f
cw_outp    OUTP    VSS 15f
cw_outn    OUTN    VSS 15f

.ends gretil
