* Gretil supply rejection bench: supply ripple referred to the input
* ---------------------------------------------------------------------------
* supply_rejection.sp    Supply ripple referred to the input
* ---------------------------------------------------------------------------

.include rig.spice

.param acin = 1

* The chain's supply alone carries the ripple. The photodiode cathode (VPD)
* and the comparator supply stay quiet, as in the application.
iin VPD IN dc 0 ac {acin}

.control
set num_threads=1

* Transimpedance at 10 MHz
ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
set zt10_ohm = "$&zt10"

* Ripple on VDD, no input
alterparam acin = 0
reset
alter @vdd[acmag] = 1
ac dec 40 100k 1g
let psrr_uav = mag(v(outp) - v(outn)) / $zt10_ohm * 1e6
meas ac psrr_1mhz_uav find psrr_uav at=1meg
meas ac psrr_max_uav max psrr_uav from=100k to=10meg
meas ac psrr_peak_uav max psrr_uav from=100k to=1g
print psrr_1mhz_uav
print psrr_max_uav
print psrr_peak_uav
.endc

.end
