* Gretil offset bench: high-range output offset referred to the input
* ---------------------------------------------------------------------------
* offset.sp    High-range offset referred to the input
* ---------------------------------------------------------------------------

.include rig.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1
op
let vos = v(outp) - v(outn)
let vos_mv = vos * 1e3
print vos_mv

ac lin 1 10meg 10meg
let zt10 = mag(v(outp) - v(outn))
let offset_in_ua = op1.vos / zt10 * 1e6
print offset_in_ua
.endc

.end
