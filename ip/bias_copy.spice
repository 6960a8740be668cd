* ---------------------------------------------------------------------------
* bias_copy.spice    One channel's line currents from the bias block
* ---------------------------------------------------------------------------

.subckt bias_copy VB_P GEN_D I_TIA I_GAIN I_BUF VDD

* TIA tail line, 25 uA
xm_ptia  I_TIA    VB_P     VDD      VDD      sky130_fd_pr__pfet_01v8     w=10    l=1    nf=2  ad=1.45    as=2.9     pd=10.58    ps=21.16

* Gain-stage tail line
* M2's own current in the resistor is left out of the copy on purpose. Its
* share grows with the resistor and falls with temperature, which cancels
* the pairs' remaining dependence on the resistor corner.
xm_pout  I_GAIN   GEN_D    VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=240   l=20   nf=8  ad=34.8    as=43.5    pd=242.32   ps=302.9

* Buffer line, 10 uA
xm_pbuf  I_BUF    VB_P     VDD      VDD      sky130_fd_pr__pfet_01v8     w=4     l=1    nf=1  ad=1.16    as=1.16    pd=8.58     ps=8.58

.ends bias_copy
