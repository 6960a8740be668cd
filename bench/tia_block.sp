* Gretil transimpedance stage testbench
* ---------------------------------------------------------------------------
* tia_block.sp    Transimpedance stage block testbench
* ---------------------------------------------------------------------------

.include loads.spice
.include ../ip/tia_inverter.spice
.include ../ip/tia_feedback.spice
.include ../ip/s2d_filter.spice

.param rsel = 0
.param acm  = 1
.param acg  = 0
.param acv  = 0

* ---------------------------------------------------------------------------
* Supplies and bias stand-in
* ---------------------------------------------------------------------------

vdd    VDD   0 dc {vdd} ac {acv}
vquiet QUIET 0 {vdd}
vbias  VDDB  0 {vdd}
vrange RANGE 0 dc {vdd*rsel}

* VB_TIA unit diode and the bias block's own low-pass
ibias  VDDB  VBD 25u
xdiode VBD VBD 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rbias  VBD   VB_TIA 100k
cbias  VB_TIA 0 10p

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xinv    IN TIA_OUT VB_TIA VDD 0 tia_inverter
xfb     IN TIA_OUT RANGE VDD 0 0 tia_feedback
xfilter TIA_OUT REF VDD 0 s2d_filter

* Photodiode and its current, 70 uA return and a small step
xpd     IN QUIET photodiode
iac     QUIET IN dc 0 ac {acm}
ireturn QUIET IN pulse(0 {70u*(1-rsel)} 100n 0.5n 0.5n 2.5n 1)
istep   QUIET IN pulse(0 {5u+20u*rsel} 300n 0.5n 0.5n 1u 2u)

* Wire estimates and gain1 input
cw_in     IN      0       20f
cw_in_out IN      TIA_OUT 14.1f
cw_out    TIA_OUT 0       25f
cw_ref    REF     0       10f
cgain1    TIA_OUT 0       0.3p

* Inverter copy for its transconductance, driven at the operating point
vgate   GATE GATE0 dc 0 ac {acg}
egate   GATE0 0 IN 0 1
vsense  DRAIN DRAIN0 dc 0
edrain  DRAIN0 0 TIA_OUT 0 1
vddcopy VDDC 0 {vdd}
xcopy   GATE DRAIN VB_TIA VDDC 0 tia_inverter

.control
set num_threads=1
save TIA_OUT REF IN xinv.TAIL vdd#branch vsense#branch

* ---------------------------------------------------------------------------
* Both ranges, high first
* ---------------------------------------------------------------------------

foreach range 0 1
  alterparam rsel = $range
  reset

  ac dec 40 1k 10g
  let zt = mag(v(TIA_OUT))
  let ztdb = db(v(TIA_OUT))
  let hp = db(v(TIA_OUT) - v(REF))
  meas ac zt10 find zt at=10e6
  meas ac zt10db find ztdb at=10e6
  meas ac hp10db find hp at=10e6
  let bwlevel = zt10db - 3
  let fllevel = hp10db - 3
  meas ac bw when ztdb=bwlevel cross=last
  meas ac fl when hp=fllevel cross=1
  meas ac ztpeak max ztdb from=1e6 to=10e9
  let bwmhz = bw / 1e6
  let flkhz = fl / 1e3
  let peakdb = ztpeak - zt10db
  set zt_$range = $&zt10
  set ztdb_$range = $&zt10db
  set bw_$range = $&bwmhz
  set fl_$range = $&flkhz
  set peak_$range = $&peakdb

  tran 0.02n 345n
  meas tran vout0 avg v(TIA_OUT) from=80n to=99n
  meas tran vtail0 avg v(xinv.TAIL) from=80n to=99n
  meas tran idd avg i(vdd) from=80n to=99n
  let diff = v(TIA_OUT) - v(REF)
  meas tran diff0 avg diff from=80n to=99n
  meas tran diff20 find diff at=120n
  meas tran outmin min v(TIA_OUT) from=99n to=130n
  let vdsn = v(TIA_OUT) - v(xinv.TAIL)
  meas tran vdsnmin min vdsn from=99n to=130n
  meas tran base avg v(TIA_OUT) from=280n to=299n
  meas tran low min v(TIA_OUT) from=300n to=320n
  meas tran settle avg v(TIA_OUT) from=320n to=340n
  let over = 100 * ((base - low) / (base - settle) - 1)

  let idd_ma = -idd * 1e3
  let drop_mv = (vout0 - outmin) * 1e3
  let return_uv = (diff20 - diff0) * 1e6
  set over_$range = $&over
  set vout_$range = $&vout0
  if $range = 0
    set vtail = $&vtail0
    set idd = $&idd_ma
    set drop = $&drop_mv
    set vdsmin = $&vdsnmin
    set return = $&return_uv
  end
end

* ---------------------------------------------------------------------------
* Output noise over the 10 MHz transimpedance, high range
* ---------------------------------------------------------------------------

alterparam rsel = 0
reset
noise v(TIA_OUT) iac dec 20 100k 1g
let noise_na = onoise_total / $zt_0 * 1e9
set noise = $&noise_na

* ---------------------------------------------------------------------------
* Supply rejection at 1 MHz, high range
* ---------------------------------------------------------------------------

* Ripple on the stage's own supply only, the photodiode cathode and the
* bias stand-in stay quiet
alterparam acm = 0
alterparam acv = 1
reset
ac lin 1 1e6 1e6
let ripple_uav = mag(v(TIA_OUT) - v(REF)) / $zt_0 * 1e6
set ripple = $&ripple_uav

* ---------------------------------------------------------------------------
* Inverter transconductance at 10 MHz
* ---------------------------------------------------------------------------

* The copy sees the operating point of the bench through ideal followers,
* so its input alone carries the AC drive here
alterparam acv = 0
alterparam acg = 1
reset
ac lin 1 10e6 10e6
let gm_ms = mag(i(vsense)) * 1e3
set gm = $&gm_ms

* ---------------------------------------------------------------------------
* Results
* ---------------------------------------------------------------------------

let ratio_db = $ztdb_0 - $ztdb_1
echo "zt_high_ohm = $zt_0"
echo "zt_low_ohm = $zt_1"
echo "ratio_db = $&ratio_db"
echo "bw_high_mhz = $bw_0"
echo "bw_low_mhz = $bw_1"
echo "peak_high_db = $peak_0"
echo "peak_low_db = $peak_1"
echo "fl_khz = $fl_0"
echo "fl_low_khz = $fl_1"
echo "gm_ms = $gm"
echo "noise_in_na = $noise"
echo "idd_ma = $idd"
echo "v_out_dc = $vout_0"
echo "v_out_low_dc = $vout_1"
echo "v_tail_dc = $vtail"
echo "overshoot_high_pct = $over_0"
echo "overshoot_low_pct = $over_1"
echo "drop_70ua_mv = $drop"
echo "nmos_vds_min_v = $vdsmin"
echo "return_error_uv = $return"
echo "tia_psrr_1mhz_uav = $ripple"
.endc

.end
