* Gretil bias loop bench: VB_GAIN after a supply step
* ---------------------------------------------------------------------------
* bias_step.sp    dVGS/R loop settling after a supply step
* ---------------------------------------------------------------------------

.include ../ip/bias.spice
.include ../ip/bias_copy.spice
.include ../ip/channel_bias.spice
.include ../ip/gain1.spice
.include ../ip/gain2.spice

* VDD rises by 50 mV in 1 ns at 1 us
vdd       vdd   0  pwl(0 {vdd} 1u {vdd} 1.001u {vdd+0.05})
iref      vdd   ibias  dc 50u

* Stand-in for the TIA output level, as in gain_stages
bcm       cm    0  v = 1.229 + 0.0015*(temper - 27) + 1.64*({vdd} - 1.8)

* The gain stages load VB_GAIN with their tails
xbias     ibias vb_p gen_d vdd 0 bias
xcopy     vb_p gen_d i_tia i_gain vb_buf vdd bias_copy
xlines    i_tia i_gain vb_buf vb_tia vb_gain 0 channel_bias
xgain1    cm cm g1p g1n vb_gain vdd 0 gain1
xgain2    g1p g1n g2p g2n vb_gain vdd 0 gain2

* Gates of the other blocks
ctia_gate vb_tia 0 1.7p
cbuf_gate vb_buf 0 0.2p
cp_gate   vb_p   vdd 0.1p

.control
set num_threads=1
save vb_gain

* VB_GAIN's own low-pass is about 2 us, so the run lasts 45 us and the
* final value is read over its last 5 us.
tran 1n 45u
let vb = v(vb_gain)
meas tran vb_final avg vb from=40u to=45u
let vb_dev = vb - vb_final
meas tran vb_hi max vb_dev from=1.001u to=45u
meas tran vb_lo min vb_dev from=1.001u to=45u
let vb_sign = 2 * (abs(vb_hi) ge abs(vb_lo)) - 1
let vb_norm = vb_dev * vb_sign
meas tran vb_t_peak max_at vb_norm from=1.001u to=45u
meas tran vb_peak max vb_norm from=1.001u to=45u
meas tran vb_past min vb_norm from=$&vb_t_peak to=45u
let vb_gain_ringing_pct = -vb_past * (vb_past lt 0) / vb_peak * 100
print vb_gain_ringing_pct
.endc

.end
