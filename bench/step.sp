* Gretil step bench: overshoot in both ranges and supply power
* ---------------------------------------------------------------------------
* step.sp    Step overshoot in both ranges, supply power
* ---------------------------------------------------------------------------

.include rig.spice

.param istep = 1u
iin VPD IN pulse(0 {istep} 60n 0.5n 0.5n 1u 2u)

.control
set num_threads=1

* The rows take 1 uA (high range) and 5 uA (low range), where the chain is
* within 1 % of linear. The larger steps compress in the gain stages, so
* their overshoot is printed only.

* High range, 1 uA
tran 20p 110n
let vd = v(outp) - v(outn)
meas tran base_high avg vd from=40n to=59n
meas tran peak_high max vd from=60n to=100n
meas tran settled_high avg vd from=80n to=100n
let overshoot_high_pct = (peak_high - settled_high) / (settled_high - base_high) * 100
print overshoot_high_pct

* Supply power from the quiet stretch before the step
let psupply = -v(vdd) * i(vdd)
meas tran p_quiet avg psupply from=20n to=59n
let power_mw = p_quiet * 1e3
print power_mw

* High range, 5 uA
alterparam istep = 5u
reset
tran 20p 110n
let vd = v(outp) - v(outn)
meas tran base_high5 avg vd from=40n to=59n
meas tran peak_high5 max vd from=60n to=100n
meas tran settled_high5 avg vd from=80n to=100n
let overshoot_high_large_pct = (peak_high5 - settled_high5) / (settled_high5 - base_high5) * 100
print overshoot_high_large_pct

* Low range, 5 uA
alterparam rsel = 1
alterparam istep = 5u
reset
tran 20p 110n
let vd = v(outp) - v(outn)
meas tran base_low avg vd from=40n to=59n
meas tran peak_low max vd from=60n to=100n
meas tran settled_low avg vd from=80n to=100n
let overshoot_low_pct = (peak_low - settled_low) / (settled_low - base_low) * 100
print overshoot_low_pct

* Low range, 25 uA
alterparam istep = 25u
reset
tran 20p 110n
let vd = v(outp) - v(outn)
meas tran base_low25 avg vd from=40n to=59n
meas tran peak_low25 max vd from=60n to=100n
meas tran settled_low25 avg vd from=80n to=100n
let overshoot_low_large_pct = (peak_low25 - settled_low25) / (settled_low25 - base_low25) * 100
print overshoot_low_large_pct
.endc

.end
