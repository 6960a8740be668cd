* Gretil model: small return before and 20 or 8 ns after a large one
* ---------------------------------------------------------------------------
* two_pulse.sp    Transistors' two-pulse runs, the model's reference
* ---------------------------------------------------------------------------

.include chain.spice

.param spacing = 20n
ifirst VPD IN pulse(0 1.4u 5n  0.5n 0.5n 2.5n 1)
ilarge VPD IN pulse(0 70u  25n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u {25n + spacing} 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 20p 60n
write model_two_pulse.raw v(outp) v(outn)

alterparam spacing = 8n
reset
tran 20p 48n
write model_two_pulse_8ns.raw v(outp) v(outn)
.endc

.end
