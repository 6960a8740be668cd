* Gretil model: single returns that overload the gain stages alone
* ---------------------------------------------------------------------------
* gain_clip.sp    20 and 35 uApp returns, for the gain-stage clip level
* ---------------------------------------------------------------------------

.include chain.spice

.param large = 20u
ilarge VPD IN pulse(0 {large} 5n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
tran 20p 30n
write model_clip_20u.raw v(outp) v(outn)

alterparam large = 35u
reset
tran 20p 30n
write model_clip_35u.raw v(outp) v(outn)
.endc

.end
