* ---------------------------------------------------------------------------
* rig.spice    Package, photodiodes and comparators around the array
* ---------------------------------------------------------------------------

.include ../../ip/gretil4.spice
.include ../loads.spice

.param rsel = 0

* Board
* Node 0 is the board's ground. The photodiode cathodes, the comparators and
* the reference current return to the board, so rail bounce reaches the
* outputs as it would there.
vboard VDDB  0 {vdd}
vpd    VPD   0 {vdd}
vcmp   VCMP  0 {vdd}
ibias  VDDB  IBIAS 50u
vrange RANGE 0 {vdd*rsel}

* Package: two bond wires on each rail, one on each quiet return
lvdd1  VDDB  VDDW1 1.5n
rvdd1  VDDW1 VDD   0.15
lvdd2  VDDB  VDDW2 1.5n
rvdd2  VDDW2 VDD   0.15
lvss1  VSS   VSSW1 1.5n
rvss1  VSSW1 0     0.15
lvss2  VSS   VSSW2 1.5n
rvss2  VSSW2 0     0.15
lq1    VSSQ1 QW1   1.5n
rq1    QW1   0     0.15
lq2    VSSQ2 QW2   1.5n
rq2    QW2   0     0.15
lq3    VSSQ3 QW3   1.5n
rq3    QW3   0     0.15
lq4    VSSQ4 QW4   1.5n
rq4    QW4   0     0.15

* Photodiodes, array and comparators
xpd1   IN1 VPD photodiode
xpd2   IN2 VPD photodiode
xpd3   IN3 VPD photodiode
xpd4   IN4 VPD photodiode
xdut   IN1 IN2 IN3 IN4 OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 OUTP4 OUTN4
+      RANGE IBIAS VDD VSS VSSQ1 VSSQ2 VSSQ3 VSSQ4 gretil4
xload1 OUTP1 OUTN1 VCMP 0 comparator_load
xload2 OUTP2 OUTN2 VCMP 0 comparator_load
xload3 OUTP3 OUTN3 VCMP 0 comparator_load
xload4 OUTP4 OUTN4 VCMP 0 comparator_load
