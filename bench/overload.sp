* Gretil overload bench: input limit and recovery after large returns
* ---------------------------------------------------------------------------
* overload.sp    Input limit and recovery after large returns
* ---------------------------------------------------------------------------

.include rig.spice

.param big = 1.4m
.param small = 0

* Returns of 3 ns at half height, 0.5 ns edges
ilarge VPD IN pulse(0 {big}   30n 0.5n 0.5n 2.5n 1)
iquiet VPD IN pulse(0 {small} 5n  0.5n 0.5n 2.5n 1)
iafter VPD IN pulse(0 {small} 83.5n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
save in outp outn

* Largest IN for a 1.4 mApp return
tran 10p 45n
meas tran in_peak_v max v(in) from=25n to=45n

* 1.4 uApp return 50 ns after the end of a 700 uApp return, against an
* isolated one, both from the quiet baseline
alterparam big = 700u
alterparam small = 1.4u
reset
tran 10p 100n
let vd = v(outp) - v(outn)
meas tran base avg vd from=1n to=4.5n
meas tran peak_quiet max vd from=5n to=20n
meas tran peak_after max vd from=83.5n to=98.5n
let after_700u_ratio = (peak_after - base) / (peak_quiet - base)
print after_700u_ratio
.endc

.end
