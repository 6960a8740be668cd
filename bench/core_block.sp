* Gretil drawn core testbench
* ---------------------------------------------------------------------------
* core_block.sp    Drawn core transimpedance to the gain1 outputs
* ---------------------------------------------------------------------------

.include loads.spice
.include ../ip/gain2.spice

* ---------------------------------------------------------------------------
* Supplies and bias stand-ins
* ---------------------------------------------------------------------------

vdd    VDD   0 {vdd}
vquiet QUIET 0 {vdd}
vbias  VDDB  0 {vdd}
vrange RANGE 0 dc 0

* VB_TIA unit diode and the bias block's own low-pass
ibias_t VDDB VBD_T 25u
xdio_t  VBD_T VBD_T 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
rbias_t VBD_T VB_TIA 100k
cbias_t VB_TIA 0 10p

* VB_GAIN diode at the tails' length, a tenth of gain1's tail width
ibias_g VDDB VBD_G 37u
xdio_g  VBD_G VBD_G 0 0 sky130_fd_pr__nfet_01v8 w=112 l=8 nf=4 ad=16.24 as=24.36 pd=113.16 ps=169.74
rbias_g VBD_G VB_GAIN 20k
cbias_g VB_GAIN 0 10p

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------

xcore   IN G1P G1N TIA_OUT REF RANGE VB_TIA VB_GAIN VDD 0 0 core

* Photodiode and its current
xpd     IN QUIET photodiode
iac     QUIET IN dc 0 ac 1

* gain2 as the next stage, with the wiring of the nets that leave the core
cw_in   IN  0 20f
cw_g1p  G1P 0 10f
cw_g1n  G1N 0 10f
xgain2  G1P G1N G2P G2N VB_GAIN VDD 0 gain2
cw_g2p  G2P 0 90f
cw_g2n  G2N 0 90f

.control
set num_threads=1
save G1P G1N TIA_OUT REF

* High range at 10 MHz
ac dec 20 1meg 100meg
let zt = db(v(G1P) - v(G1N))
meas ac zt_high_dbohm find zt at=10meg
.endc

.end
