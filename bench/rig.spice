* ---------------------------------------------------------------------------
* rig.spice    Supplies, photodiode and comparator around the chain
* ---------------------------------------------------------------------------

.include ../ip/gretil.spice
.include loads.spice

.param rsel   = 0
.param tstep  = 1
.param vstep  = 0

* Supplies
* Node 0 is the board's ground. The chip's VDD and VSS are apart from it so
* that ripple can be put on either rail. The photodiode cathode and the
* comparator return to the board. The reference is an ideal current.
vdd    VDD   0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+vstep})
vss    VSS   0 0
vpd    VPD   0 {vdd}
vcmp   VCMP  0 {vdd}
ibias  VDD   IBIAS 50u
vrange RANGE 0 {vdd*rsel}

* Quiet return on its bond wires. Ripple stays on the chip's VDD and VSS
* pins, the harder case.
xbondq VSSQ 0 bond_pair

* Photodiode and chain
xpd   IN VPD photodiode
xdut  IN OUTP OUTN RANGE IBIAS VDD VSS VSSQ gretil
xload OUTP OUTN VCMP 0 comparator_load
