* Gretil datasheet supply bench: ripple on each rail against frequency
* ---------------------------------------------------------------------------
* supply.sp    Ripple on VDD and on VSS referred to the input, high range
* ---------------------------------------------------------------------------

.include ../rig.spice

.param acin = 1

* Each rail carries the ripple alone against the board's ground
iin VPD IN dc 0 ac {acin}

.control
set num_threads=1
set filetype=binary
save outp outn

* Transimpedance at 10 MHz
ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
set zt10_ohm = "$&zt10"

* Ripple on VDD
alterparam acin = 0
reset
alter @vdd[acmag] = 1
ac dec 40 100k 1g
let psrr_vdd_uav = mag(v(outp) - v(outn)) / $zt10_ohm * 1e6
meas ac psrr_vdd_hf_uav max psrr_vdd_uav from=10meg to=1g

* Ripple on VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 40 100k 1g
let psrr_vss_uav = mag(v(outp) - v(outn)) / $zt10_ohm * 1e6
meas ac psrr_vss_hf_uav max psrr_vss_uav from=10meg to=1g
let psrr_vdd_uav = ac2.psrr_vdd_uav
write supply.raw psrr_vdd_uav psrr_vss_uav
.endc

.end
