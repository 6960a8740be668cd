* Gretil supply rejection bench: supply ripple referred to the input
* ---------------------------------------------------------------------------
* supply_rejection.sp    Ripple on VDD and on VSS, both ranges
* ---------------------------------------------------------------------------

.include rig.spice

.param acin = 1

* Each rail carries the ripple alone against the board's ground, where the
* photodiode cathode, the comparator and VSSQ stay quiet.
iin VPD IN dc 0 ac {acin}

.control
set num_threads=1

* Transimpedance at 10 MHz
* Drop across the TIA's rail feed
op
let rail_drop_mv = (v(vdd) - v(xdut.xch.xcore.vdd_tia)) * 1e3
print rail_drop_mv

ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
set zt10_ohm = "$&zt10"

* Ripple on VDD
alterparam acin = 0
reset
alter @vdd[acmag] = 1
ac dec 40 100k 1g
let psrr_uav = mag(v(outp) - v(outn)) / $zt10_ohm * 1e6
meas ac psrr_1mhz_uav find psrr_uav at=1meg
meas ac psrr_max_uav max psrr_uav from=100k to=10meg
meas ac psrr_vdd_hf_uav max psrr_uav from=10meg to=1g
meas ac psrr_vdd_hf_hz max_at psrr_uav from=10meg to=1g
print psrr_1mhz_uav
print psrr_max_uav
print psrr_vdd_hf_uav

* Ripple on VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 40 100k 1g
let psrr_vss_uav = mag(v(outp) - v(outn)) / $zt10_ohm * 1e6
meas ac psrr_vss_hf_uav max psrr_vss_uav from=10meg to=1g
meas ac psrr_vss_hf_hz max_at psrr_vss_uav from=10meg to=1g
print psrr_vss_hf_uav

* Low range, each rail referred by the low range's own transimpedance
alter @vss[acmag] = 0
alterparam acin = 1
alterparam rsel = 1
reset
ac lin 1 10meg 10meg
let zt10_low = mag(v(outp) - v(outn))
set zt10_low_ohm = "$&zt10_low"

alterparam acin = 0
reset
alter @vdd[acmag] = 1
ac dec 40 10meg 1g
let psrr_low_uav = mag(v(outp) - v(outn)) / $zt10_low_ohm * 1e6
meas ac psrr_vdd_hf_low_uav max psrr_low_uav from=10meg to=1g

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 40 10meg 1g
let psrr_low_uav = mag(v(outp) - v(outn)) / $zt10_low_ohm * 1e6
meas ac psrr_vss_hf_low_uav max psrr_low_uav from=10meg to=1g
.endc

.end
