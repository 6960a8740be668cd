* ---------------------------------------------------------------------------
* loads.spice    Photodiode, comparator and package bench loads
* ---------------------------------------------------------------------------

* Photodiode junction, the current source stands beside it in each deck
.subckt photodiode ANODE CATHODE
cpd ANODE CATHODE 0.5p
rpd ANODE CATHODE 100meg
.ends photodiode

* Timing comparator input pair with its wiring
.subckt comparator_load INP INN VCMP VSS
cwire_p INP  VSS 100f
cwire_n INN  VSS 100f
xm_p    DN INP  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_n    DP INN  TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rl_p    VCMP DN 4k
rl_n    VCMP DP 4k
itail   TAIL VSS 100u
.ends comparator_load

* Pin bonded twice, each wire 1.5 nH and 0.15 Ohm
.subckt bond_pair PIN BOARD
lw1     PIN W1    1.5n
rw1     W1  BOARD 0.15
lw2     PIN W2    1.5n
rw2     W2  BOARD 0.15
.ends bond_pair
