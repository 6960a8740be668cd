* Gretil array victim bench: small returns beside a full-scale return
* ---------------------------------------------------------------------------
* victim.sp    1.4 uApp returns with and without 70 uApp on channel 2
* ---------------------------------------------------------------------------

.include rig.spice

.param aggressor = 0

* Small returns on channels 1 and 3 at 20 ns and on 2 and 4 at 60 ns, and
* in the second run 70 uApp on channel 2 at 20 ns. Returns of 3 ns at half
* height, 0.5 ns edges.
is1    VPD IN1 pulse(0 1.4u 20n 0.5n 0.5n 2.5n 1)
is3    VPD IN3 pulse(0 1.4u 20n 0.5n 0.5n 2.5n 1)
is2    VPD IN2 pulse(0 1.4u 60n 0.5n 0.5n 2.5n 1)
is4    VPD IN4 pulse(0 1.4u 60n 0.5n 0.5n 2.5n 1)
ibig   VPD IN2 pulse(0 {70u*aggressor} 20n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1

* Small returns alone
tran 20p 80n
let vd1 = v(outp1) - v(outn1)
let vd2 = v(outp2) - v(outn2)
let vd3 = v(outp3) - v(outn3)
let vd4 = v(outp4) - v(outn4)
meas tran b1 avg vd1 from=10n to=19n
meas tran b2 avg vd2 from=50n to=59n
meas tran b3 avg vd3 from=10n to=19n
meas tran b4 avg vd4 from=50n to=59n
meas tran p1 max vd1 from=20n to=35n
meas tran p2 max vd2 from=60n to=75n
meas tran p3 max vd3 from=20n to=35n
meas tran p4 max vd4 from=60n to=75n
let small_peak_mv = min(min(p1 - b1, p2 - b2), min(p3 - b3, p4 - b4)) * 1e3
print small_peak_mv

* Channels 1 and 3 beside 70 uApp on channel 2
alterparam aggressor = 1
reset
tran 20p 40n
let wd1 = v(outp1) - v(outn1)
let wd3 = v(outp3) - v(outn3)
meas tran c1 avg wd1 from=10n to=19n
meas tran c3 avg wd3 from=10n to=19n
meas tran q1 max wd1 from=20n to=35n
meas tran q3 max wd3 from=20n to=35n
let ratio1 = (q1 - c1) / (tran1.p1 - tran1.b1)
let ratio3 = (q3 - c3) / (tran1.p3 - tran1.b3)
let victim_ratio = ratio1 * (abs(ratio1 - 1) ge abs(ratio3 - 1)) + ratio3 * (abs(ratio1 - 1) lt abs(ratio3 - 1))
print victim_ratio
.endc

.end
