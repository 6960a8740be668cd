* Gretil array crosstalk bench: a full-scale return on channel 2 alone
* ---------------------------------------------------------------------------
* xtalk.sp    Victim outputs after 70 and 700 uApp returns on channel 2
* ---------------------------------------------------------------------------

.include rig.spice

.param ac1 = 0
.param ac3 = 0
.param ac4 = 0

* Returns of 3 ns at half height on channel 2, 105 ns apart
iac1   VPD IN1 dc 0 ac {ac1}
iac3   VPD IN3 dc 0 ac {ac3}
iac4   VPD IN4 dc 0 ac {ac4}
iret   VPD IN2 pwl(0 0 20n 0 20.5n 70u 23n 70u 23.5n 0 125n 0 125.5n 700u 128n 700u 128.5n 0)

.control
set num_threads=1

* Each victim's own transimpedance at 10 MHz, the reference of its figure
alterparam ac1 = 1
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac lin 1 10meg 10meg
let zt1 = mag(v(outp1) - v(outn1))
set zt1_ohm = "$&zt1"

alterparam ac1 = 0
alterparam ac3 = 1
alterparam ac4 = 0
reset
ac lin 1 10meg 10meg
let zt3 = mag(v(outp3) - v(outn3))
set zt3_ohm = "$&zt3"

alterparam ac1 = 0
alterparam ac3 = 0
alterparam ac4 = 1
reset
ac lin 1 10meg 10meg
let zt4 = mag(v(outp4) - v(outn4))
set zt4_ohm = "$&zt4"

* Channel 2 alone
alterparam ac4 = 0
reset
tran 20p 225n
let p_quiet = -i(vboard) * {vdd}
meas tran p_quiet_w avg p_quiet from=5n to=19n
let power_per_channel_mw = p_quiet_w / 4 * 1e3
print power_per_channel_mw

* Largest victim swing within 100 ns of each return, referred to the input
let vd1 = v(outp1) - v(outn1)
meas tran base1 avg vd1 from=5n to=19n
let dev1 = abs(vd1 - base1)
meas tran x70_1 max dev1 from=20n to=120n
meas tran x700_1 max dev1 from=125n to=225n
let in70_1 = x70_1 / $zt1_ohm * 1e6
let in700_1 = x700_1 / $zt1_ohm * 1e6
let vd3 = v(outp3) - v(outn3)
meas tran base3 avg vd3 from=5n to=19n
let dev3 = abs(vd3 - base3)
meas tran x70_3 max dev3 from=20n to=120n
meas tran x700_3 max dev3 from=125n to=225n
let in70_3 = x70_3 / $zt3_ohm * 1e6
let in700_3 = x700_3 / $zt3_ohm * 1e6
let vd4 = v(outp4) - v(outn4)
meas tran base4 avg vd4 from=5n to=19n
let dev4 = abs(vd4 - base4)
meas tran x70_4 max dev4 from=20n to=120n
meas tran x700_4 max dev4 from=125n to=225n
let in70_4 = x70_4 / $zt4_ohm * 1e6
let in700_4 = x700_4 / $zt4_ohm * 1e6
let xtalk_in_ua = max(vecmax(in70_1), max(vecmax(in70_3), vecmax(in70_4)))
let xtalk_700_in_ua = max(vecmax(in700_1), max(vecmax(in700_3), vecmax(in700_4)))
print xtalk_in_ua
print xtalk_700_in_ua
.endc

.end
