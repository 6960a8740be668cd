* Gretil model: small-signal runs of the chain
* ---------------------------------------------------------------------------
* linear.sp    Transimpedance in both ranges and output noise
* ---------------------------------------------------------------------------

.include chain.spice

iin VPD IN dc 0 ac 1

.control
set num_threads=1

* High range
ac dec 40 1k 10g
write model_ac_high.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(outp) v(outn)
noise v(outp, outn) iin dec 20 100k 1g
setplot noise1
write model_noise.raw onoise_spectrum

* Low range
alterparam rsel = 1
reset
ac dec 40 1k 10g
write model_ac_low.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(outp) v(outn)
.endc

.end
