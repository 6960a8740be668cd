* Gretil datasheet levels bench: quiescent pin levels
* ---------------------------------------------------------------------------
* levels.sp    Quiescent levels of IN and the outputs, high range
* ---------------------------------------------------------------------------

.include ../rig.spice

.control
set num_threads=1
save in outp outn ibias xdut.xch.tia_out

op
let in_v       = v(in)
let tia_out_v  = v(xdut.xch.tia_out)
let out_cm_v   = (v(outp) + v(outn)) / 2
let ibias_v    = v(ibias)
print in_v tia_out_v out_cm_v ibias_v
.endc

.end
