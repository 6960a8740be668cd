* Gretil datasheet recovery bench: two-pulse recovery, high range
* ---------------------------------------------------------------------------
* recovery.sp    Small return before and 20 ns after a large one
* ---------------------------------------------------------------------------

.include ../rig.spice

* Returns of 3 ns at half height, 0.5 ns edges
ifirst VPD IN pulse(0 1.4u 10n 0.5n 0.5n 2.5n 1)
ilarge VPD IN pulse(0 70u  40n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u 60n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
set filetype=binary
save outp outn

tran 10p 80n
let vd = v(outp) - v(outn)

* Small returns against the quiet baseline
meas tran base avg vd from=2n to=9.5n
meas tran peak_first max vd from=10n to=25n
meas tran peak_large max vd from=40n to=55n
meas tran peak_second max vd from=60n to=75n
let small_peak_mv     = (peak_first - base) * 1e3
let large_peak_mv     = (peak_large - base) * 1e3
let recovery_ratio    = (peak_second - base) / (peak_first - base)
print small_peak_mv large_peak_mv recovery_ratio
write recovery.raw vd
.endc

.end
