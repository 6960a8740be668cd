* ---------------------------------------------------------------------------
* gretil.spice    Gretil receive channel top level
* ---------------------------------------------------------------------------

.include bias.spice
.include bias_copy.spice
.include channel.spice

.subckt gretil IN OUTP OUTN RANGE IBIAS VDD VSS VSSQ

* Bias and the channel's line currents
xbias   IBIAS VB_P GEN_D VDD VSS bias
xcopy   VB_P GEN_D I_TIA I_GAIN I_BUF VDD bias_copy

* Channel
xch     IN OUTP OUTN RANGE I_TIA I_GAIN I_BUF VDD VSS VSSQ channel

.ends gretil
