RC low-pass and series RLC with known responses for the measurement tests

* Step up at 10 ns, down at 310 ns
vin in 0 dc 0 ac 1 pulse(0 1 10n 10p 10p 300n 1)

* tau = 15.9 ns, f3dB = 10.01 MHz
r1 in out 10k
c1 out 0 1.59p

* f0 = 159 MHz, damping 0.3, overshoot 37.2 %
r2 in mid 600
l2 mid rlc 1u
c2 rlc 0 1p

.save v(in) v(out) v(rlc)

.control
set num_threads=1
tran 0.1n 400n 0 0.1n
ac dec 100 100k 1g
op
set filetype=binary
write rc_binary.raw tran1.all ac1.all op1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all op1.all
.endc

.end
