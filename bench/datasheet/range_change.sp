* Gretil datasheet range bench: REF after a range change under ambient light
* ---------------------------------------------------------------------------
* range_change.sp    TIA_OUT against REF after RANGE switches, 30 uA DC
* ---------------------------------------------------------------------------

.include ../../ip/gretil.spice
.include ../loads.spice

* RANGE goes from the high to the low range at 5 us
vdd    VDD   0 {vdd}
vss    VSS   0 0
vpd    VPD   0 {vdd}
vcmp   VCMP  0 {vdd}
ibias  VDD   IBIAS 50u
vrange RANGE 0 pwl(0 0 5u 0 5.01u {vdd})

* 30 uA of DC photocurrent
iamb  VPD IN dc 30u
* Quiet return on its bond wires
xbondq VSSQ 0 bond_pair

xpd   IN VPD photodiode
xdut  IN OUTP OUTN RANGE IBIAS VDD VSS VSSQ gretil
xload OUTP OUTN VCMP 0 comparator_load

.control
set num_threads=1
set filetype=binary
tran 5n 80u
let tia_ref = v(xdut.xch.tia_out) - v(xdut.xch.ref)
meas tran before avg tia_ref from=4u to=5u
meas tran after avg tia_ref from=75u to=80u
meas tran jump max tia_ref from=5u to=6u
let step_mv = (jump - before) * 1e3
print step_mv
let error = abs(tia_ref - after)
let band = abs(jump - after) / 100
meas tran settle_at when error=band fall=last
let settle_us = (settle_at - 5u) * 1e6
print settle_us
write range_change.raw tia_ref
.endc

.end
