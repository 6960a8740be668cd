* Gretil ambient bench: small return under DC photocurrent
* ---------------------------------------------------------------------------
* ambient.sp    Small return with and without DC photocurrent
* ---------------------------------------------------------------------------

.include rig.spice

.param idc = 0

* The recovery bench's returns, with ambient light as a DC photocurrent
idc    VPD IN dc {idc}
ifirst VPD IN pulse(0 1.4u 100n 0.5n 0.5n 2.5n 1)
ilarge VPD IN pulse(0 70u  300n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u 320n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1

* No DC photocurrent
tran 10p 360n
let vd = v(outp) - v(outn)
meas tran base_dark avg vd from=80n to=99n
meas tran peak_dark max vd from=100n to=115n

* 30 uA of DC photocurrent
alterparam idc = 30u
reset
tran 10p 360n
let vd = v(outp) - v(outn)
meas tran base_lit avg vd from=80n to=99n
meas tran peak_lit max vd from=100n to=115n
meas tran peak_lit_second max vd from=320n to=335n

let small_peak_lit_mv = (peak_lit - base_lit) * 1e3
let ambient_ratio = (peak_lit - base_lit) / (tran1.peak_dark - tran1.base_dark)
let recovery_ratio_lit = (peak_lit_second - base_lit) / (peak_lit - base_lit)
print small_peak_lit_mv
print ambient_ratio
print recovery_ratio_lit
.endc

.end
