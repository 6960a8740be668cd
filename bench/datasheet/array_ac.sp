* Gretil datasheet array bench: own and victim transimpedance
* ---------------------------------------------------------------------------
* array_ac.sp    Each channel driven in turn, all four outputs written
* ---------------------------------------------------------------------------

.include ../array/rig.spice

.param ac1 = 0
.param ac2 = 0
.param ac3 = 0
.param ac4 = 0

iac1 VPD IN1 dc 0 ac {ac1}
iac2 VPD IN2 dc 0 ac {ac2}
iac3 VPD IN3 dc 0 ac {ac3}
iac4 VPD IN4 dc 0 ac {ac4}

.control
set num_threads=1
set filetype=binary

* Channel 1 driven
alterparam ac1 = 1
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let zt1 = mag(v(outp1) - v(outn1))
let zt2 = mag(v(outp2) - v(outn2))
let zt3 = mag(v(outp3) - v(outn3))
let zt4 = mag(v(outp4) - v(outn4))
meas ac own1_ohm find zt1 at=10meg
write array_ac_1.raw zt1 zt2 zt3 zt4

* Channel 2 driven
alterparam ac1 = 0
alterparam ac2 = 1
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let zt1 = mag(v(outp1) - v(outn1))
let zt2 = mag(v(outp2) - v(outn2))
let zt3 = mag(v(outp3) - v(outn3))
let zt4 = mag(v(outp4) - v(outn4))
meas ac own2_ohm find zt2 at=10meg
write array_ac_2.raw zt1 zt2 zt3 zt4

* Channel 3 driven
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 1
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let zt1 = mag(v(outp1) - v(outn1))
let zt2 = mag(v(outp2) - v(outn2))
let zt3 = mag(v(outp3) - v(outn3))
let zt4 = mag(v(outp4) - v(outn4))
meas ac own3_ohm find zt3 at=10meg
write array_ac_3.raw zt1 zt2 zt3 zt4

* Channel 4 driven
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 1
reset
ac dec 20 100k 1g
let zt1 = mag(v(outp1) - v(outn1))
let zt2 = mag(v(outp2) - v(outn2))
let zt3 = mag(v(outp3) - v(outn3))
let zt4 = mag(v(outp4) - v(outn4))
meas ac own4_ohm find zt4 at=10meg
write array_ac_4.raw zt1 zt2 zt3 zt4

.endc

.end
