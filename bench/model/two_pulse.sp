* Gretil model: small return before and 20 ns after a large one
* ---------------------------------------------------------------------------
* two_pulse.sp    Transistors' two-pulse run, the model's reference
* ---------------------------------------------------------------------------

.include chain.spice

ifirst VPD IN pulse(0 1.4u 5n  0.5n 0.5n 2.5n 1)
ilarge VPD IN pulse(0 70u  25n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u 45n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 20p 60n
write model_two_pulse.raw v(outp) v(outn)
.endc

.end
