* ---------------------------------------------------------------------------
* output_buffer.spice    Source followers with output common-mode loop
* ---------------------------------------------------------------------------
* Diffusion: 0.29 um beyond the gate, shared between fingers (drain on the
* inner strips, source on both ends).

.subckt output_buffer INP INN OUTP OUTN VB_BUF VDD VSS

* ---------------------------------------------------------------------------
* Followers
* ---------------------------------------------------------------------------
* Body on the source. A layout must give each follower its own p-well in
* deep n-well on VDD, whose junction adds capacitance from SP and SN to VDD
* that the schematic lacks.

xm_fp    VDD   INP    SP     SP   sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm_fn    VDD   INN    SN     SN   sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* Level shift
xr_lp    SP    OUTP   VSS  sky130_fd_pr__res_high_po w=12 l=11.63
xr_ln    SN    OUTN   VSS  sky130_fd_pr__res_high_po w=12 l=11.63

* Fixed sinks, the floor that sets the open-loop level
* At L = 4 each carries about 30 uA, not the 40 uA of the width ratio.
xm_sp    OUTP  VB_BUF VSS    VSS  sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm_sn    OUTN  VB_BUF VSS    VSS  sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---------------------------------------------------------------------------
* Common-mode loop
* ---------------------------------------------------------------------------

* Loop sinks
* Degeneration lifts VLOOP clear of the OTA tail at ff_hot.
xm_lp    OUTP  VLOOP  DP     VSS  sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm_ln    OUTN  VLOOP  DN     VSS  sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr_dp    DP    VSS    VSS  sky130_fd_pr__res_high_po w=8 l=11.03
xr_dn    DN    VSS    VSS  sky130_fd_pr__res_high_po w=8 l=11.03

* Sense resistors
xr_cp    OUTP  CMS    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_cn    OUTN  CMS    VSS  sky130_fd_pr__res_high_po w=1 l=58.22

* VCM divider, 7 of 12 units, 0.583 VDD
xr_v1    VDD   DV1    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v2    DV1   DV2    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v3    DV2   DV3    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v4    DV3   DV4    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v5    DV4   VCM    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v6    VCM   DV6    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v7    DV6   DV7    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v8    DV7   DV8    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v9    DV8   DV9    VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v10   DV9   DV10   VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v11   DV10  DV11   VSS  sky130_fd_pr__res_high_po w=1 l=58.22
xr_v12   DV11  VSS    VSS  sky130_fd_pr__res_high_po w=1 l=58.22

* Error amplifier
* CMS drives the diode side, so VLOOP rises when the output common mode is
* high. Low-threshold pair and mirror, for tail headroom at ss_cold.
xm_ia    OA    CMS    TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ib    VLOOP VCM    TAIL   VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_pa    OA    OA     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_pb    VLOOP OA     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* One VB_BUF unit, 10 uA
xm_tail  TAIL  VB_BUF VSS    VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dominant pole
xc_loop  VLOOP VSS    sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends output_buffer
