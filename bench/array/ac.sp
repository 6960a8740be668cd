* Gretil array AC bench: each channel driven in turn, and crosstalk
* ---------------------------------------------------------------------------
* ac.sp    Transimpedance, spread and crosstalk of the four channels
* ---------------------------------------------------------------------------

.include rig.spice

.param ac1  = 0
.param ac2  = 0
.param ac3  = 0
.param ac4  = 0
.param cpin = 0

iac1   VPD IN1 dc 0 ac {ac1}
iac2   VPD IN2 dc 0 ac {ac2}
iac3   VPD IN3 dc 0 ac {ac3}
iac4   VPD IN4 dc 0 ac {ac4}

* Coupling between neighbouring inputs in the package and the photodiode
* array, zero except in the printed pin case
cpin12 IN1 IN2 {cpin}
cpin23 IN2 IN3 {cpin}
cpin34 IN3 IN4 {cpin}

.control
set num_threads=1

* High range, channel 1 driven
alterparam ac1 = 1
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp1) - v(outn1)))
meas ac zt1 find own at=10meg
let edge = zt1 - 3
meas ac fh1 when own=edge fall=last
let victim = db(mag(v(outp2) - v(outn2)))
meas ac v12 max victim from=100k to=1g
let scr12 = zt1 - v12
let victim = db(mag(v(outp3) - v(outn3)))
meas ac v13 max victim from=100k to=1g
let scr13 = zt1 - v13
let victim = db(mag(v(outp4) - v(outn4)))
meas ac v14 max victim from=100k to=1g
let scr14 = zt1 - v14

* High range, channel 2 driven
alterparam ac1 = 0
alterparam ac2 = 1
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp2) - v(outn2)))
meas ac zt2 find own at=10meg
let edge = zt2 - 3
meas ac fh2 when own=edge fall=last
let victim = db(mag(v(outp1) - v(outn1)))
meas ac v21 max victim from=100k to=1g
let scr21 = zt2 - v21
let victim = db(mag(v(outp3) - v(outn3)))
meas ac v23 max victim from=100k to=1g
let scr23 = zt2 - v23
let victim = db(mag(v(outp4) - v(outn4)))
meas ac v24 max victim from=100k to=1g
let scr24 = zt2 - v24

* High range, channel 3 driven
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 1
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp3) - v(outn3)))
meas ac zt3 find own at=10meg
let edge = zt3 - 3
meas ac fh3 when own=edge fall=last
let victim = db(mag(v(outp1) - v(outn1)))
meas ac v31 max victim from=100k to=1g
let scr31 = zt3 - v31
let victim = db(mag(v(outp2) - v(outn2)))
meas ac v32 max victim from=100k to=1g
let scr32 = zt3 - v32
let victim = db(mag(v(outp4) - v(outn4)))
meas ac v34 max victim from=100k to=1g
let scr34 = zt3 - v34

* High range, channel 4 driven
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 1
reset
ac dec 20 100k 1g
let own = db(mag(v(outp4) - v(outn4)))
meas ac zt4 find own at=10meg
let edge = zt4 - 3
meas ac fh4 when own=edge fall=last
let victim = db(mag(v(outp1) - v(outn1)))
meas ac v41 max victim from=100k to=1g
let scr41 = zt4 - v41
let victim = db(mag(v(outp2) - v(outn2)))
meas ac v42 max victim from=100k to=1g
let scr42 = zt4 - v42
let victim = db(mag(v(outp3) - v(outn3)))
meas ac v43 max victim from=100k to=1g
let scr43 = zt4 - v43

* Figures over the four channels
let zt_1 = ac1.zt1
let zt_2 = ac2.zt2
let zt_3 = ac3.zt3
let zt_4 = ac4.zt4
let zt_max = max(max(zt_1, zt_2), max(zt_3, zt_4))
let zt_min = min(min(zt_1, zt_2), min(zt_3, zt_4))
let zt_spread_db = zt_max - zt_min
let zt_high_dbohm = zt_max * (zt_max - 80 gt 80 - zt_min) + zt_min * (zt_max - 80 le 80 - zt_min)
let bw_high_mhz = min(min(ac1.fh1, ac2.fh2), min(ac3.fh3, ac4.fh4)) / 1e6
let scr_db = min(min(min(min(min(min(min(min(min(min(min(ac1.scr12, ac1.scr13), ac1.scr14), ac2.scr21), ac2.scr23), ac2.scr24), ac3.scr31), ac3.scr32), ac3.scr34), ac4.scr41), ac4.scr42), ac4.scr43)
print zt_high_dbohm
print zt_spread_db
print bw_high_mhz
print scr_db

* Low range, every channel driven, for each channel's range ratio
alterparam rsel = 1
alterparam ac1 = 1
alterparam ac2 = 1
alterparam ac3 = 1
alterparam ac4 = 1
reset
ac lin 1 10meg 10meg
let ratio1 = ac4.zt_1 - db(mag(v(outp1) - v(outn1)))
let ratio2 = ac4.zt_2 - db(mag(v(outp2) - v(outn2)))
let ratio3 = ac4.zt_3 - db(mag(v(outp3) - v(outn3)))
let ratio4 = ac4.zt_4 - db(mag(v(outp4) - v(outn4)))
let ratio_max = max(max(ratio1, ratio2), max(ratio3, ratio4))
let ratio_min = min(min(ratio1, ratio2), min(ratio3, ratio4))
let range_ratio_db = ratio_max * (ratio_max - 14 gt 14 - ratio_min) + ratio_min * (ratio_max - 14 le 14 - ratio_min)
print range_ratio_db

* 10 fF between neighbouring inputs, high range, printed only
alterparam rsel = 0
alterparam cpin = 10f
alterparam ac1 = 1
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp1) - v(outn1)))
meas ac pz1 find own at=10meg
let victim = db(mag(v(outp2) - v(outn2)))
meas ac pv12 max victim from=100k to=1g
let pscr12 = pz1 - pv12
let victim = db(mag(v(outp3) - v(outn3)))
meas ac pv13 max victim from=100k to=1g
let pscr13 = pz1 - pv13
let victim = db(mag(v(outp4) - v(outn4)))
meas ac pv14 max victim from=100k to=1g
let pscr14 = pz1 - pv14
alterparam ac1 = 0
alterparam ac2 = 1
alterparam ac3 = 0
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp2) - v(outn2)))
meas ac pz2 find own at=10meg
let victim = db(mag(v(outp1) - v(outn1)))
meas ac pv21 max victim from=100k to=1g
let pscr21 = pz2 - pv21
let victim = db(mag(v(outp3) - v(outn3)))
meas ac pv23 max victim from=100k to=1g
let pscr23 = pz2 - pv23
let victim = db(mag(v(outp4) - v(outn4)))
meas ac pv24 max victim from=100k to=1g
let pscr24 = pz2 - pv24
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 1
alterparam ac4 = 0
reset
ac dec 20 100k 1g
let own = db(mag(v(outp3) - v(outn3)))
meas ac pz3 find own at=10meg
let victim = db(mag(v(outp1) - v(outn1)))
meas ac pv31 max victim from=100k to=1g
let pscr31 = pz3 - pv31
let victim = db(mag(v(outp2) - v(outn2)))
meas ac pv32 max victim from=100k to=1g
let pscr32 = pz3 - pv32
let victim = db(mag(v(outp4) - v(outn4)))
meas ac pv34 max victim from=100k to=1g
let pscr34 = pz3 - pv34
alterparam ac1 = 0
alterparam ac2 = 0
alterparam ac3 = 0
alterparam ac4 = 1
reset
ac dec 20 100k 1g
let own = db(mag(v(outp4) - v(outn4)))
meas ac pz4 find own at=10meg
let victim = db(mag(v(outp1) - v(outn1)))
meas ac pv41 max victim from=100k to=1g
let pscr41 = pz4 - pv41
let victim = db(mag(v(outp2) - v(outn2)))
meas ac pv42 max victim from=100k to=1g
let pscr42 = pz4 - pv42
let victim = db(mag(v(outp3) - v(outn3)))
meas ac pv43 max victim from=100k to=1g
let pscr43 = pz4 - pv43
let scr_pin_db = min(min(min(min(min(min(min(min(min(min(min(ac6.pscr12, ac6.pscr13), ac6.pscr14), ac7.pscr21), ac7.pscr23), ac7.pscr24), ac8.pscr31), ac8.pscr32), ac8.pscr34), ac9.pscr41), ac9.pscr42), ac9.pscr43)
print scr_pin_db
.endc

.end
