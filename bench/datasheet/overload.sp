* Gretil datasheet overload bench: small returns after a 700 uApp return
* ---------------------------------------------------------------------------
* overload.sp    Small returns after a 700 uApp return, high range
* ---------------------------------------------------------------------------

.include ../rig.spice

* The large return starts at 20 ns. Two runs carry 1.4 uApp probes 10 ns
* apart at interleaved delays, and each also carries one isolated probe at
* 5 ns. A third run has the large return alone, and its output is
* subtracted, so each probe is measured on top of the recovering output.
.param probes = 1
.param even   = 1
ilarge  VPD IN pulse(0 700u 20n 0.5n 0.5n 2.5n 1)
iquiet  VPD IN pulse(0 {1.4u*probes} 5n 0.5n 0.5n 2.5n 1)
iodd    VPD IN pulse(0 {1.4u*probes*(1-even)} 25n 0.5n 0.5n 2.5n 10n 9)
ieven   VPD IN pulse(0 {1.4u*probes*even} 30n 0.5n 0.5n 2.5n 10n 8)

.control
set num_threads=1
set filetype=binary
save outp outn

* Large return alone
alterparam probes = 0
reset
tran 10p 120n
let vd = v(outp) - v(outn)
meas tran base avg vd from=2n to=4.5n
meas tran settled avg vd from=110n to=120n
let shift_mv = (settled - base) * 1e3
print shift_mv

* Each run is put on the 10 ps grid of its tran step, so that the runs
* subtract point by point. The first run's grid becomes the plot tran2.
linearize vd
let vd_alone = vd
write overload_alone.raw vd_alone

* Probes at 10, 20 ... 80 ns after the large return's start
alterparam probes = 1
alterparam even   = 1
reset
tran 10p 120n
let vd = v(outp) - v(outn)
linearize vd
let vd_even = vd - tran2.vd_alone
write overload_even.raw vd_even

* Probes at 5, 15 ... 85 ns
alterparam even = 0
reset
tran 10p 120n
let vd = v(outp) - v(outn)
linearize vd
let vd_odd = vd - tran2.vd_alone
write overload_odd.raw vd_odd

* Isolated probe
meas tran probe_isolated max vd_odd from=5n to=15n
let probe_isolated_mv = probe_isolated * 1e3
print probe_isolated_mv
.endc

.end
