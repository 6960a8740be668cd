* ---------------------------------------------------------------------------
* gain_stages.sp    Gain stages and bias block testbench
* ---------------------------------------------------------------------------

.include ../ip/bias.spice
.include ../ip/bias_copy.spice
.include ../ip/channel_bias.spice
.include ../ip/gain1.spice
.include ../ip/gain2.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* One source for each block, so that each block's current is read directly.

vdd_bias  vdd_bias  0  dc {vdd}
vdd_g1    vdd_g1    0  dc {vdd}
vdd_g2    vdd_g2    0  dc {vdd}
iref      vdd_bias  ibias  dc 50u

* ---------------------------------------------------------------------------
* Input common mode
* ---------------------------------------------------------------------------
* Stand-in for the TIA output level of the chain's operating point: 1.23 V
* at tt, 0.98 V at ss_cold and 1.46 V at ff_hot, with VDD standing for the
* process and 1.5 mV/K between. ambient = 1 lowers it by 185 mV, which is
* 30 uA of DC photocurrent through the high-range Rf at ss_cold.

.param ambient = 0
bcm       cm  0  v = 1.229 + 0.0015*(temper - 27) + 1.64*({vdd} - 1.8) - 0.185*ambient
vref      ref  cm  dc 0 ac 0
vtia      tia_out  cm  dc 0 ac -1 pwl(0 0 500n 0)

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xbias     ibias vb_p gen_d vdd_bias 0 bias
xcopy     vb_p gen_d i_tia i_gain vb_buf vdd_bias bias_copy
xlines    i_tia i_gain vb_buf vb_tia vb_gain 0 channel_bias
xgain1    ref tia_out g1p g1n vb_gain vdd_g1 0 gain1
xgain2    g1p g1n g2p g2n vb_gain vdd_g2 0 gain2

* Wire loads as in the top level
cw_tia_out tia_out 0 25f
cw_ref     ref     0 10f
cw_g1p     g1p     0 10f
cw_g1n     g1n     0 10f
cw_g2p     g2p     0 10f
cw_g2n     g2n     0 10f

* Output buffer input, two follower gates on each side
cbuf_p    g2p  0  80f
cbuf_n    g2n  0  80f

* gain2 probe copy
* A second gain2 with an ideal drive at the levels of G1P and G1N, held by a
* slow low-pass, gives the stage's own response without gain1's pole. Its
* tail gate is driven through a follower, so VB_GAIN carries only the two
* tails of the top level.
vdd_probe vdd_probe 0 dc {vdd}
ehold_p   hold_p0  0  g1p 0 1
ehold_n   hold_n0  0  g1n 0 1
rhold_p   hold_p0  hold_p  1meg
rhold_n   hold_n0  hold_n  1meg
chold_p   hold_p   0  1
chold_n   hold_n   0  1
vprobe_p  probe_p  hold_p  dc 0 ac 0.5
vprobe_n  probe_n  hold_n  dc 0 ac -0.5
egate     probe_vb 0  vb_gain 0 1
xprobe    probe_p probe_n probe_op probe_on probe_vb vdd_probe 0 gain2
cw_probe_p probe_op 0 90f
cw_probe_n probe_on 0 90f

* Bias line loads, gates of the other blocks
ctia_gate vb_tia 0 1.7p
cbuf_gate vb_buf 0 0.2p
cp_gate   vb_p   vdd_bias 0.1p

.control
set num_threads=1
save all

* Operating point
op
let g1_cm_v     = (v(g1p) + v(g1n))/2
let g2_cm_v     = (v(g2p) + v(g2n))/2
let i_tail1_ua  = -i(vdd_g1)*1e6
let i_tail2_ua  = -i(vdd_g2)*1e6
let idd_bias_ma = -i(vdd_bias)*1e3
let vin_cm_v    = v(cm)
let vb_gain_v   = v(vb_gain)
let g1_out_dc   = v(g1p) - v(g1n)
let g2_out_dc   = v(g2p) - v(g2n)
print vin_cm_v g1_cm_v g2_cm_v i_tail1_ua i_tail2_ua idd_bias_ma vb_gain_v
set g1_out_dc = "$&g1_out_dc"
set g2_out_dc = "$&g2_out_dc"

* DC gain and offset
ac lin 1 1k 1k
let a1_dc = real(v(g1p) - v(g1n))
let a2_dc = real((v(g2p) - v(g2n))/(v(g1p) - v(g1n)))
let g1_offset_mv = $g1_out_dc/a1_dc*1e3
let g2_offset_mv = ($g2_out_dc/a2_dc - $g1_out_dc)*1e3
print g1_offset_mv g2_offset_mv

* Gain and bandwidth
ac dec 40 1meg 20g
let h1 = db(v(g1p) - v(g1n))
let h2 = db(v(probe_op) - v(probe_on))
meas ac gain1_db find h1 at=10e6
meas ac gain2_db find h2 at=10e6
* Each stage's pole is read where its phase lag reaches 45 degrees, because
* the gate-drain feed-forward flattens the magnitude of gain2 above 3 GHz.
let p1 = cph(v(g1p) - v(g1n))
let p2 = cph(v(probe_op) - v(probe_on))
meas ac gain1_bw when p1=-0.7854 fall=1
meas ac gain2_bw when p2=-0.7854 fall=1
let gain1_bw_mhz = gain1_bw/1e6
let gain2_bw_mhz = gain2_bw/1e6
let cin = abs(imag(i(vtia)))/(2*pi*frequency)*1e15
meas ac g1_cin_ff find cin at=10e6
print gain1_bw_mhz gain2_bw_mhz

* Large return
* TIA_OUT falls 7 mV, 400 mV and 7 mV for 3 ns at 100, 300 and 320 ns, and
* the second small return is compared with the first at G2P - G2N.
alter @vtia[pwl] = [ 0 0 100n 0 100.5n -0.007 102.5n -0.007 103n 0 300n 0 300.5n -0.4 302.5n -0.4 303n 0 320n 0 320.5n -0.007 322.5n -0.007 323n 0 ]
tran 0.02n 400n
let vout = v(g2p) - v(g2n)
meas tran base_first avg vout from=90n to=99n
meas tran peak_first max vout from=100n to=110n
meas tran base_second avg vout from=290n to=299n
meas tran peak_second max vout from=320n to=330n
let g_recovery_ratio = (peak_second - base_second)/(peak_first - base_first)
print g_recovery_ratio

* Gain under 30 uA of DC photocurrent, printed only
alterparam ambient = 1
reset
ac lin 1 10meg 10meg
let gain1_ambient_db = db(v(g1p) - v(g1n))
print gain1_ambient_db
.endc

.end
