* Gretil model: small return 10, 15 and 20 ns after a 700 uApp return
* ---------------------------------------------------------------------------
* after_overload.sp    Transistors' runs for the model's overload row
* ---------------------------------------------------------------------------

.include chain.spice

* The gap runs from the end of the large return to the small one's start
.param gap = 10n
ilarge VPD IN pulse(0 700u 5n 0.5n 0.5n 2.5n 1)
isecnd VPD IN pulse(0 1.4u {8.5n + gap} 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 20p 35n
write model_after_10ns.raw v(outp) v(outn)

alterparam gap = 15n
reset
tran 20p 40n
write model_after_15ns.raw v(outp) v(outn)

alterparam gap = 20n
reset
tran 20p 45n
write model_after_20ns.raw v(outp) v(outn)
.endc

.end
