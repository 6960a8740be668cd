* Gretil datasheet supply bench: supply rejection against frequency
* ---------------------------------------------------------------------------
* supply.sp    Supply ripple referred to the input, high range
* ---------------------------------------------------------------------------

.include ../rig.spice

.param acin = 1

* Only the chain's supply carries the ripple, as in supply_rejection.sp
iin VPD IN dc 0 ac {acin}

.control
set num_threads=1
set filetype=binary
save outp outn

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
write supply.raw psrr_uav
.endc

.end
