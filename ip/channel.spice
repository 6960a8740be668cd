* ---------------------------------------------------------------------------
* channel.spice    One receive channel without the bias block
* ---------------------------------------------------------------------------

.include channel_bias.spice
.include core.spice
.include gain2.spice
.include output_buffer.spice

.subckt channel IN OUTP OUTN RANGE I_TIA I_GAIN I_BUF VDD VSS VSSQ

* Gate lines
xlines  I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS channel_bias

* Drawn core: TIA, feedback bank, filter and gain1
xcore   IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD VSS VSSQ core

* Gain and output
xgain2  G1P G1N G2P G2N VB_GAIN VDD VSS gain2
xbuf    G2P G2N OUTP OUTN I_BUF VDD VSS output_buffer

* Estimated wire loads of the nets outside the core, whose own wiring is
* extracted with it
cw_in      IN      VSS 20f
cw_g1p     G1P     VSS 10f
cw_g1n     G1N     VSS 10f
cw_g2p     G2P     VSS 10f
cw_g2n     G2N     VSS 10f
cw_outp    OUTP    VSS 15f
cw_outn    OUTN    VSS 15f

.ends channel
