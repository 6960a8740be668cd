* Gretil datasheet step bench: step response in both ranges
* ---------------------------------------------------------------------------
* step.sp    Step response in both ranges
* ---------------------------------------------------------------------------

.include ../rig.spice

.param istep = 1u
iin VPD IN pulse(0 {istep} 10n 0.5n 0.5n 1u 2u)

.control
set num_threads=1
set filetype=binary
save outp outn

* High range, 1 uA
tran 20p 50n
let vd_high = v(outp) - v(outn)
meas tran base_high avg vd_high from=2n to=9.5n
meas tran settled_high avg vd_high from=30n to=50n
let low_high  = base_high + 0.1 * (settled_high - base_high)
let top_high  = base_high + 0.9 * (settled_high - base_high)
meas tran t10_high when vd_high=low_high rise=1
meas tran t90_high when vd_high=top_high rise=1
let rise_high_ns = (t90_high - t10_high) * 1e9
print rise_high_ns
write step_high.raw vd_high

* Low range, 5 uA
alterparam rsel = 1
alterparam istep = 5u
reset
tran 20p 50n
let vd_low = v(outp) - v(outn)
meas tran base_low avg vd_low from=2n to=9.5n
meas tran settled_low avg vd_low from=30n to=50n
let low_low  = base_low + 0.1 * (settled_low - base_low)
let top_low  = base_low + 0.9 * (settled_low - base_low)
meas tran t10_low when vd_low=low_low rise=1
meas tran t90_low when vd_low=top_low rise=1
let rise_low_ns = (t90_low - t10_low) * 1e9
print rise_low_ns
write step_low.raw vd_low
.endc

.end
