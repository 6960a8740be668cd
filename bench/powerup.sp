* Gretil power-up bench: bias and chain reach their operating point
* ---------------------------------------------------------------------------
* powerup.sp    Power-up from zero supply and reference
* ---------------------------------------------------------------------------

.include ../ip/gretil.spice
.include loads.spice

* ramp = 0 holds every source at its full value, for the operating point.
* ramp = 1 starts supplies and reference from zero and ramps them in 1 us.
.param ramp = 0

vdd    VDD   0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vpd    VPD   0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vcmp   VCMP  0 {vdd}
ibias  VDD   IBIAS pwl(0 {50u*(1-ramp)} 1u 50u)
vrange RANGE 0 0

* Quiet return on its bond wires
xbondq VSSQ 0 bond_pair

xpd   IN VPD photodiode
xdut  IN OUTP OUTN RANGE IBIAS VDD 0 VSSQ gretil
xload OUTP OUTN VCMP 0 comparator_load

.control
set num_threads=1

* Operating point
op
let vb_op = v(xdut.xch.vb_gain)
let cm_op = (v(outp) + v(outn)) / 2
let vd_op = v(outp) - v(outn)

* Power-up, read over the last microsecond
alterparam ramp = 1
reset
tran 2n 50u
let cm = (v(outp) + v(outn)) / 2
let vd = v(outp) - v(outn)
meas tran vb_end avg v(xdut.xch.vb_gain) from=49u to=50u
meas tran cm_end avg cm from=49u to=50u
meas tran vd_end avg vd from=49u to=50u
let vb_gain_error_pct = abs(vb_end - op1.vb_op) / op1.vb_op * 100
let cm_error_mv = abs(cm_end - op1.cm_op) * 1e3
let vd_error_mv = abs(vd_end - op1.vd_op) * 1e3
print vb_gain_error_pct
print cm_error_mv
print vd_error_mv
.endc

.end
