* Gretil datasheet compression bench: return amplitude sweep in both ranges
* ---------------------------------------------------------------------------
* compression.sp    Peak output against return amplitude, both ranges
* ---------------------------------------------------------------------------

.include ../rig.spice

* Twelve returns of 3 ns, 25 ns apart, rising in amplitude. The low range
* takes five times the high range's amplitudes.
.param scale = 1
i01 VPD IN pulse(0 {0.5u*scale}  10n   0.5n 0.5n 2.5n 1)
i02 VPD IN pulse(0 {2u*scale}    35n   0.5n 0.5n 2.5n 1)
i03 VPD IN pulse(0 {3u*scale}    60n   0.5n 0.5n 2.5n 1)
i04 VPD IN pulse(0 {4u*scale}    85n   0.5n 0.5n 2.5n 1)
i05 VPD IN pulse(0 {5u*scale}    110n  0.5n 0.5n 2.5n 1)
i06 VPD IN pulse(0 {6u*scale}    135n  0.5n 0.5n 2.5n 1)
i07 VPD IN pulse(0 {7u*scale}    160n  0.5n 0.5n 2.5n 1)
i08 VPD IN pulse(0 {8u*scale}    185n  0.5n 0.5n 2.5n 1)
i09 VPD IN pulse(0 {10u*scale}   210n  0.5n 0.5n 2.5n 1)
i10 VPD IN pulse(0 {20u*scale}   235n  0.5n 0.5n 2.5n 1)
i11 VPD IN pulse(0 {40u*scale}   260n  0.5n 0.5n 2.5n 1)
i12 VPD IN pulse(0 {70u*scale}   285n  0.5n 0.5n 2.5n 1)

.control
set num_threads=1
set filetype=binary
save outp outn

* High range
tran 10p 305n
let vd_high = v(outp) - v(outn)
meas tran base_high avg vd_high from=2n to=9.5n
meas tran peak_small_high max vd_high from=10n to=25n
meas tran peak_large_high max vd_high from=285n to=300n
let zt_small_high_kohm = (peak_small_high - base_high) / 0.5u / 1e3
let peak_70ua_mv = (peak_large_high - base_high) * 1e3
print zt_small_high_kohm peak_70ua_mv
write compression_high.raw vd_high

* Low range
alterparam rsel = 1
alterparam scale = 5
reset
tran 10p 305n
let vd_low = v(outp) - v(outn)
meas tran base_low avg vd_low from=2n to=9.5n
meas tran peak_small_low max vd_low from=10n to=25n
meas tran peak_large_low max vd_low from=285n to=300n
let zt_small_low_kohm = (peak_small_low - base_low) / 2.5u / 1e3
let peak_350ua_mv = (peak_large_low - base_low) * 1e3
print zt_small_low_kohm peak_350ua_mv
write compression_low.raw vd_low
.endc

.end
