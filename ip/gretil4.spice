* ---------------------------------------------------------------------------
* gretil4.spice    Four receive channels on one bias block
* ---------------------------------------------------------------------------

.include bias.spice
.include bias_copy.spice
.include channel.spice

.subckt gretil4 IN1 IN2 IN3 IN4 OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4
+ RANGE IBIAS VDD VSS VSSQ1 VSSQ2 VSSQ3 VSSQ4

* Bias at the pad end, with every channel's line currents
xbias   IBIAS VB_P GEN_D VDD VSS bias
xcopy1  VB_P GEN_D I_TIA1 I_GAIN1 I_BUF1 VDD bias_copy
xcopy2  VB_P GEN_D I_TIA2 I_GAIN2 I_BUF2 VDD bias_copy
xcopy3  VB_P GEN_D I_TIA3 I_GAIN3 I_BUF3 VDD bias_copy
xcopy4  VB_P GEN_D I_TIA4 I_GAIN4 I_BUF4 VDD bias_copy

* Channels, channel 1 next to the bias block
xch1    IN1 OUTP1 OUTN1 RANGE I_TIA1 I_GAIN1 I_BUF1 VDD1 VSS1 VSSQ1 channel
xch2    IN2 OUTP2 OUTN2 RANGE I_TIA2 I_GAIN2 I_BUF2 VDD2 VSS2 VSSQ2 channel
xch3    IN3 OUTP3 OUTN3 RANGE I_TIA3 I_GAIN3 I_BUF3 VDD3 VSS3 VSSQ3 channel
xch4    IN4 OUTP4 OUTN4 RANGE I_TIA4 I_GAIN4 I_BUF4 VDD4 VSS4 VSSQ4 channel

* Estimated rails, about 0.2 Ohm a channel pitch on each, until the array is
* drawn
rw_vdd1  VDD   VDD1  0.2
rw_vdd2  VDD1  VDD2  0.2
rw_vdd3  VDD2  VDD3  0.2
rw_vdd4  VDD3  VDD4  0.2
rw_vss1  VSS   VSS1  0.2
rw_vss2  VSS1  VSS2  0.2
rw_vss3  VSS2  VSS3  0.2
rw_vss4  VSS3  VSS4  0.2

.ends gretil4
