* Gretil supply step bench: common-mode loop ringing
* ---------------------------------------------------------------------------
* supply_step.sp    Common-mode loop ringing
* ---------------------------------------------------------------------------

.include rig.spice

* VDD rises by 50 mV in 1 ns at 200 ns, with no input
.param tstep = 200n
.param vstep = 50m

* AC-only input, for the 10 MHz transimpedance
iin VPD IN dc 0 ac 1

.control
set num_threads=1

* Transimpedance at 10 MHz
ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
set zt10_ohm = "$&zt10"

tran 0.1n 3u
let cm = (v(outp) + v(outn)) / 2

* Ringing is read from the end of the supply edge, so the step's own
* feedthrough counts as the first deviation and not as ringing.

* Output common mode
meas tran cm_final avg cm from=2.8u to=3u
let cm_dev = cm - cm_final
meas tran cm_hi max cm_dev from=201n to=3u
meas tran cm_lo min cm_dev from=201n to=3u
let cm_sign = 2 * (abs(cm_hi) ge abs(cm_lo)) - 1
let cm_norm = cm_dev * cm_sign
meas tran cm_t_peak max_at cm_norm from=201n to=3u
meas tran cm_peak max cm_norm from=201n to=3u
meas tran cm_past min cm_norm from=$&cm_t_peak to=3u
let cm_ringing_pct = -cm_past * (cm_past lt 0) / cm_peak * 100
print cm_ringing_pct

* Differential output referred to the input
let vd = v(outp) - v(outn)
meas tran vd_before avg vd from=150n to=199n
let vd_dev = abs(vd - vd_before)
meas tran vd_peak max vd_dev from=199n to=3u
let step_peak_in_ua = vd_peak / $zt10_ohm * 1e6
print step_peak_in_ua
.endc

.end
