* Gretil drawn core supply rejection testbench
* ---------------------------------------------------------------------------
* core_psrr.sp    Drawn core supply ripple referred to the input
* ---------------------------------------------------------------------------

.include loads.spice
.include ../ip/bias.spice
.include ../ip/bias_copy.spice
.include ../ip/channel_bias.spice
.include ../ip/gain2.spice

.param acin = 1

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

* Node 0 is the board's ground, where the photodiode cathode returns. The
* chip's VDD and VSS are apart from it so that either can carry the ripple,
* and VSSQ reaches the board through its two bond wires.
vdd    VDD   0 {vdd}
vss    VSS   0 0
vquiet QUIET 0 {vdd}
vrange RANGE 0 dc 0
xbondq VSSQ  0 bond_pair

* The chain's own bias, so that the inverter draws its chain current
* through the rail's feed and the gate lines carry the chain's ripple
ibias   VDD IBIAS 50u
xbias   IBIAS VB_P GEN_D VDD VSS bias
xcopy   VB_P GEN_D I_TIA I_GAIN I_BUF VDD bias_copy
xlines  I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS channel_bias

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------

xcore   IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD VSS VSSQ core

* Photodiode and its current
xpd     IN QUIET photodiode
iin     QUIET IN dc 0 ac {acin}

* gain2 as the next stage, with the wiring of the nets that leave the core
cw_in   IN  VSS 20f
cw_g1p  G1P VSS 10f
cw_g1n  G1N VSS 10f
xgain2  G1P G1N G2P G2N VB_GAIN VDD VSS gain2
cw_g2p  G2P VSS 90f
cw_g2n  G2N VSS 90f

.control
set num_threads=1

* Drop across the rail's feed
op
let core_rail_drop_mv = (v(vdd) - v(xcore.vdd_tia)) * 1e3
print core_rail_drop_mv

* Transimpedance at 10 MHz, high range
save G1P G1N
ac lin 1 10meg 10meg
let zt10 = mag(v(G1P) - v(G1N))
set zt10_ohm = "$&zt10"

* Ripple on VDD
alterparam acin = 0
reset
alter @vdd[acmag] = 1
ac dec 40 10meg 1g
let psrr_uav = mag(v(G1P) - v(G1N)) / $zt10_ohm * 1e6
meas ac core_psrr_vdd_hf_uav max psrr_uav from=10meg to=1g

* Ripple on VSS
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 40 10meg 1g
let psrr_uav = mag(v(G1P) - v(G1N)) / $zt10_ohm * 1e6
meas ac core_psrr_vss_hf_uav max psrr_uav from=10meg to=1g
.endc

.end
