* Gretil datasheet input limit bench: largest IN against return amplitude
* ---------------------------------------------------------------------------
* abs_max.sp    Largest IN for returns far above full scale
* ---------------------------------------------------------------------------

.include ../rig.spice

* Returns of 1, 1.4, 2, 3, 5, 7 and 10 mApp, 40 ns apart from 10 ns
ireturn VPD IN pwl(0 0
+ 10n 0  10.5n 1m    13n 1m    13.5n 0
+ 50n 0  50.5n 1.4m  53n 1.4m  53.5n 0
+ 90n 0  90.5n 2m    93n 2m    93.5n 0
+ 130n 0 130.5n 3m   133n 3m   133.5n 0
+ 170n 0 170.5n 5m   173n 5m   173.5n 0
+ 210n 0 210.5n 7m   213n 7m   213.5n 0
+ 250n 0 250.5n 10m  253n 10m  253.5n 0
+ 280n 0)

.control
set num_threads=1
set filetype=binary
save in
tran 10p 280n
meas tran in_peak_1400u_v max v(in) from=50n to=85n
write abs_max.raw v(in)
.endc

.end
