* Gretil recovery bench: small return before and 20 ns after a large one
* ---------------------------------------------------------------------------
* recovery.sp    Small return before and after a large one
* ---------------------------------------------------------------------------

.include rig.spice

* Returns of 3 ns at half height, 0.5 ns edges
ifirst VPD IN pulse(0 1.4u 100n 0.5n 0.5n 2.5n 1)
ilarge VPD IN pulse(0 70u  300n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u 320n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 10p 360n
let vd = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let tia_ref = v(xdut.xch.tia_out) - v(xdut.xch.ref)

* Small returns against the quiet baseline
meas tran base avg vd from=80n to=99n
meas tran peak_first max vd from=100n to=115n
meas tran peak_second max vd from=320n to=335n
let small_peak_mv = (peak_first - base) * 1e3
let recovery_ratio = (peak_second - base) / (peak_first - base)
print small_peak_mv
print recovery_ratio

* TIA output against REF before each small return
meas tran tia_ref_first avg tia_ref from=95n to=99n
meas tran tia_ref_second avg tia_ref from=315n to=319n
let tia_ref_first_mv = tia_ref_first * 1e3
let tia_ref_second_mv = tia_ref_second * 1e3
print tia_ref_first_mv
print tia_ref_second_mv

* Output common mode over the whole run
meas tran cm_min_v min cm from=0 to=360n
meas tran cm_max_v max cm from=0 to=360n
.endc

.end
