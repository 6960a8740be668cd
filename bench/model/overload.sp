* Gretil model: one 70 uApp return
* ---------------------------------------------------------------------------
* overload.sp    Largest return alone, for the clip level and tail
* ---------------------------------------------------------------------------

.include chain.spice

ilarge VPD IN pulse(0 70u 5n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 20p 50n
write model_overload.raw v(outp) v(outn) v(xdut.tia_out) v(xdut.ref)
.endc

.end
