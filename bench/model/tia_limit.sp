* Gretil model: single returns that overload the TIA
* ---------------------------------------------------------------------------
* tia_limit.sp    300 uApp to 1.4 mApp returns, for the TIA's limit and rail
* ---------------------------------------------------------------------------

.include chain.spice

* Two returns each side of the judged 700 uApp, none of them that one
.param large = 300u
ilarge VPD IN pulse(0 {large} 5n 0.5n 0.5n 2.5n 1)

.control
set num_threads=1
save xdut.xch.tia_out xdut.xch.ref xdut.xch.xcore.vdd_tia
tran 20p 50n
write model_tia_300u.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(xdut.xch.xcore.vdd_tia)

alterparam large = 500u
reset
tran 20p 50n
write model_tia_500u.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(xdut.xch.xcore.vdd_tia)

alterparam large = 1000u
reset
tran 20p 50n
write model_tia_1000u.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(xdut.xch.xcore.vdd_tia)

alterparam large = 1400u
reset
tran 20p 50n
write model_tia_1400u.raw v(xdut.xch.tia_out) v(xdut.xch.ref) v(xdut.xch.xcore.vdd_tia)
.endc

.end
