# Gretil

Gretil is a single-channel lidar receive front end in SKY130, drawn at
transistor level for ngspice. It converts the current of a 904 nm photodiode
(1.4 to 70 uApp returns) into a differential voltage for a timing comparator,
with a high range of 80 dBOhm and a low range 14 dB below it, chosen by the
static pin RANGE. A current-starved inverter with a switched res_high_po
feedback bank forms the TIA. A passive res_high_po and MIM low-pass derives
REF, the slow average of the TIA's own output, which takes the place of an
offset servo as the second input of the first gain stage. Two
resistor-loaded NMOS stages and source-follower buffers with a common-mode
loop drive the comparator. Every bias mirrors from a 50 uA reference, so no
block needs start-up. Gretil has no logic, so it has no logic bench and no
OpenROAD flow.

The core (inverter, feedback bank, input limit, filter and gain1) is drawn
in Magic from the PDK's device generators, and every chain bench simulates
its capacitance extraction. Inside the core the inverter, the feedback
bank's switch wells and driver, the tail bypass and the filter capacitor
run from a local rail, VDD_TIA. It is fed from VDD through a res_high_po
resistor of about 15 Ohm and decoupled by about 350 pF of stacked MIM
capacitance to its own ground pin, VSSQ, which taps no substrate and must
be bonded twice. The rail is there because IN follows the inverter's
supply, and the photodiode capacitance turns ripple on IN into signal
current. The switch driver's NMOS sources return to VSSQ, and the feedback
bank's resistors lie over an n-well on VSSQ, so that ground ripple does not
reach IN in the low range. A return far above full scale lifts IN and
drops TIA_OUT, and a high-threshold PMOS shunt from IN to VSSQ with its
gate on TIA_OUT then holds IN within the PDK's 1.95 V rating for its 1.8 V
devices. An error and noise model, fitted to block runs at each corner,
runs the long return trains, and doc/datasheet.rst is the channel's
datasheet. The same cells also build gretil4, four channels on one bias
block and one supply, whose crosstalk is judged at the five corners
(section 7).

The signal path is shown below.

```
                  RANGE
                    |
   +- drawn core ---|-------------------------------------------+
   |                |                                           |
   |      +--[tia_feedback]--+                                  |
   |      |                  |                    +-------+     |     +-------+     +-----------------+
IN -------+--[tia_inverter]--+------TIA_OUT-------| INN   |     |     |       |     |                 |-- OUTP
   |      |                  |                    | gain1 |===========| gain2 |=====|  output_buffer  |
   |      |                  +--[s2d_filter]------| INP   |     |     |       |     | VCM = 0.583 VDD |-- OUTN
   |      |                  |       REF          +-------+     |     +-------+     |  and CM loop    |
   |      |                  |                                  |                   +-----------------+
   |   [input limit]--gate---+                                  |
   |    (PMOS shunt)                                            |
   |      |                                                     |
   |      |   VDD --[res_high_po, 15 Ohm]--+-- VDD_TIA          |
   |      |                                |                    |
   |      |                          [MIM, 350 pF]              |
   |      |                                |                    |
   +------|--------------------------------|--------------------+
          +--------------------------------+-- VSSQ, bonded twice

IBIAS --[bias]--[bias_copy]-- I_TIA, I_GAIN, I_BUF --[channel_bias]-- VB_TIA (own low-pass) to tia_inverter,
                                                                  VB_GAIN (dVGS/R, own low-pass) to gain1 and gain2,
                                                                  VB_BUF to output_buffer
```

## 1. Status

The state of each block and view is listed below. Every view is SPICE or
Magic Tcl written in the project. The chain's configurations simulate the
core's capacitance extraction, and the core's own configuration its
extraction with wire resistance.

| Block | Schematic | Layout | Extraction | Model |
|---|---|---|---|---|
| bias | ip/bias.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| bias_copy | ip/bias_copy.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| channel_bias | ip/channel_bias.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| tia_inverter | ip/tia_inverter.spice | in the core | in the core's | TIA response T(s) |
| tia_feedback, with the input limit | ip/tia_feedback.spice | in the core | in the core's | T(s) of both ranges, the TIA's limit and held charge |
| s2d_filter | ip/s2d_filter.spice | in the core | in the core's | filter response F(s) |
| tia_rail | ip/tia_rail.spice | in the core | in the core's | a state of its own, one pole set by its feed and decoupling |
| gain1 | ip/gain1.spice | in the core | in the core's | gain, clip and poles G(s) |
| gain2 | ip/gain2.spice | not drawn | none, the schematic is simulated | part of G(s) |
| output_buffer | ip/output_buffer.spice | not drawn | none, the schematic is simulated | part of G(s) |
| core | ip/core.spice | layout/core.tcl, with DRC and LVS in signoff/core.toml | capacitance only in every chain bench, resistance and capacitance in signoff/core.toml | as its blocks |
| channel | ip/channel.spice | not drawn | the core's only | the whole chain, gretil/model.py |
| gretil (top level) | ip/gretil.spice | not drawn | the core's only | as channel |
| gretil4 (array) | ip/gretil4.spice | not drawn | none, the array simulates the core's schematic | not modelled |

## 2. Pins

The top cell is `gretil IN OUTP OUTN RANGE IBIAS VDD VSS VSSQ`. Its pins are
listed below.

| Pin | Direction | Description |
|---|---|---|
| IN | input | Photodiode anode. Photocurrent flows into IN. |
| OUTP, OUTN | output | Differential output to the comparator's input pair, with its common mode between 0.8 and 1.3 V. OUTP rises above OUTN on a return. |
| RANGE | input | Static. VSS selects the high range (80 dBOhm) and VDD the low range (66 dBOhm). |
| IBIAS | input | 50 uA reference current into the pin, fed from VDD. |
| VDD | supply | 1.71 to 1.89 V. |
| VSS | ground | Ground and substrate. |
| VSSQ | ground | Quiet return of VDD_TIA's decoupling, of the input limit and of the switch driver, which carries no DC current and taps no substrate. It must be bonded twice, apart from VSS, and tied to the board's ground where the photodiode cathode returns. One wire of 1.5 nH resonates with the decoupling near 220 MHz. |

## 3. Prerequisites

The tools below must be on the machine.

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs every bench and judges every row |
| ngspice | every simulation |
| Magic | the drawn core, build/gds/core.gds |
| Python 3 with venv, make, patch | the tests, the model and the planted faults |
| KLayout's Python module under `$PYTHON_EXE` (default /opt/eda/bin/python) | the layout picture only |

The SKY130 PDK must be installed under `$PDK_ROOT` (default /opt/pdk), with
sky130A/libs.tech/combined and the Magic rc file. The Python packages
(numpy, scipy, matplotlib and pytest, from requirements.txt) are installed
into build/venv by make. Only a `signoff` run whose last line reads
SIGNOFF PASS is signed off. Open items stand in `signoff/pending`, which CI
prints.

## 4. Use

The tests and the main job each build what they need, in either order.

```
make check    # the tests
make sim      # two-pulse recovery transient at the typical corner, with its figures
```

`make layout` draws the core into build/gds/core.gds, and redraws it only
when layout/core.tcl or the Magic rc file has changed. `make signoff` runs
the core's sign-off, the whole chain over every corner and mismatch sample,
and the crossings configuration. `make crossings` runs the long transients
once at the six crossings, outside CI, and `make layout-png` renders the
layout picture. `make datasheet` runs the datasheet's own decks
(bench/datasheet/, through `signoff sim bench/datasheet.toml`) and redraws
the curves in doc/ from their raw files. At commit 3d6d466 it took about
14 minutes with three ngspice jobs, beside the CI run below (run C). CI
(`.ci/run`) runs the tests, draws the core and runs every configuration in
signoff/ (the array, the core, the crossings and the chain). On a clean
clone at commit 3d6d466 it took 1071 s on 8 cores, while `make datasheet`
ran beside it, so that time is longer than CI alone would take. Every
configuration ended in SIGNOFF PASS. signoff/pending, which CI prints,
holds two items. One is the stretch row bw_low at the crossing
ff_hot_rchigh, which gates nothing (section 5). The other is one metal 3
element of the VDD_TIA strap from the feed to the inverter, which exceeds
the 0.3 Ohm that any element of the rail's paths may hold in an RC
extraction and which no row reads.

## 5. Results

Every figure in this section comes from the runs at commit 3d6d466 that
the datasheet lists in its section on runs (doc/datasheet.rst). The rows of
signoff/gretil.toml below come from run A (`signoff run
signoff/gretil.toml`, part of the CI run of section 4), on the core's
capacitance extraction at the five corners, with 30 mismatch samples where
a row has them. The typical value is tt (1.80 V, 27 C), and the worst is
the worst of the five corners (of the samples, for the mismatch rows),
with the other end of the window where a row has two limits. The stretch
rows gate nothing. Every row is met.

| Row | What it holds | Limit | tt | Worst (corner) | Unit | Status |
|---|---|---|---|---|---|---|
| zt_high | high-range differential transimpedance at 10 MHz | 78.0 to 82.0 | 80.18 | 81.57 (ss_hot), 78.67 (ff_hot) | dBOhm | met |
| range_ratio | high-range over low-range transimpedance at 10 MHz | 13.6 to 14.4 | 13.98 | 14.08 (ff_hot), 13.92 (ss_cold) | dB | met |
| range_ratio_mismatch | range ratio over the 30 fixed-seed mismatch samples at tt | 13.6 to 14.4 | 13.91 to 14.05 | 13.91 (tt, sample 26) | dB | met |
| bw_high | high-range upper -3 dB frequency | 150.0 min | 227.2 | 203.4 (ss_hot) | MHz | met |
| fl_high | high-range lower -3 dB frequency | 100.0 max | 29.76 | 39.56 (ff_cold) | kHz | met |
| bw_low | low-range upper -3 dB frequency | 300.0 min | 389.3 | 321.7 (ss_hot) | MHz | met, stretch |
| offset_sigma | high-range untrimmed input-referred offset, sigma of 30 samples | 0.5 max | 0.270 | 0.333 (ff_hot) | uA | met |
| noise_high | high-range output noise from 100 kHz to 1 GHz over the 10 MHz transimpedance | 100.0 max | 55.26 | 68.03 (ff_hot) | nA rms | met |
| recovery_high | 1.4 uApp return 20 ns after a 70 uApp return, over its isolated amplitude | 0.8 to 1.2 | 0.976 | 0.964 (ff_cold) |  | met |
| overshoot_high | high-range step overshoot, 1 uA | 10.0 max | 0.223 | 0.395 (ff_hot) | % | met |
| overshoot_low | low-range step overshoot, 5 uA | 10.0 max | 0.281 | 2.677 (ff_hot) | % | met |
| function_tt | isolated 1.4 uApp return at the comparator pins, tt alone | 7.0 min | 14.03 | 14.03 (tt) | mV | met |
| function | the same at every corner | 7.0 min | 14.03 | 11.72 (ff_hot) | mV | met |
| output_cm_low | lowest output common mode over the two-pulse run | 0.8 min | 1.042 | 0.988 (ss_hot) | V | met |
| output_cm_high | highest output common mode over the two-pulse run | 1.3 max | 1.058 | 1.109 (ff_hot) | V | met |
| cm_loop_ringing | output common-mode ringing after a 50 mV supply step | 10.0 max | 0.00021 | 0.0022 (ff_cold) | % | met |
| power | supply power at 1.80 V, bias reference included | 12.0 max | 5.852 | 5.852 (tt) | mW | met |
| model_agreement | model two-pulse recovered amplitude against the transistors | 10.0 max | 0.51 | 0.55 (ss_hot) | % | met |
| detection | model: 1.4 uApp returns detected over the return train | 99.0 min | 100 | 100 (every corner) | % | met, stretch |
| false_alarms | model: threshold crossings with no return over the train | 0.0001 max | 0 | 0 (every corner) | 1/ns | met, stretch |
| gain1_gain | gain1 differential gain at 10 MHz, loaded by gain2 | 3.9 to 4.6 | 4.285 | 4.445 (ff_cold) | dB | met |
| gain2_gain | gain2 differential gain at 10 MHz, loaded by the buffer input | 1.85 to 2.55 | 2.326 | 2.377 (ff_cold) | dB | met |
| supply_rejection_1mhz | VDD ripple at 1 MHz, referred to the input | 20.0 max | 9.17 | 11.36 (ss_cold) | uA/V | met |
| supply_rejection_10mhz | largest VDD ripple from 100 kHz to 10 MHz, referred to the input | 60.0 max | 38.25 | 39.60 (ff_cold) | uA/V | met |
| psrr_vdd_hf | largest VDD ripple from 10 MHz to 1 GHz, high range | 200.0 max | 87.99 | 113.3 (ff_cold) | uA/V | met |
| psrr_vss_hf | largest VSS ripple from 10 MHz to 1 GHz, high range | 200.0 max | 62.37 | 79.18 (ff_cold) | uA/V | met |
| psrr_vdd_hf_low | largest VDD ripple from 10 MHz to 1 GHz, low range, over its own 10 MHz transimpedance | 400.0 max | 206.3 | 353.6 (ff_cold) | uA/V | met |
| psrr_vss_hf_low | largest VSS ripple from 10 MHz to 1 GHz, low range, over its own 10 MHz transimpedance | 400.0 max | 214.1 | 290.2 (ff_cold) | uA/V | met |
| in_peak | largest IN during a 1.4 mApp, 3 ns return | 1.95 max | 1.706 | 1.832 (ff_hot) | V | met |
| zt_high_15ua | high-range transimpedance with 15 uA of DC photocurrent | 78.0 to 82.0 | 80.20 | 81.59 (ss_hot), 78.77 (ff_cold) | dBOhm | met |
| range_ratio_15ua | range ratio with 15 uA of DC photocurrent | 13.6 to 14.4 | 14.01 | 14.20 (ff_hot), 13.91 (ss_cold) | dB | met |
| zt_high_30ua | high-range transimpedance with 30 uA of DC photocurrent | 78.0 to 82.0 | 80.22 | 81.59 (ss_hot), 78.79 (ff_cold) | dBOhm | met |
| range_ratio_30ua | range ratio with 30 uA of DC photocurrent | 13.6 to 14.4 | 14.02 | 14.25 (ff_hot), 13.89 (ss_cold) | dB | met |
| vb_gain_ringing | VB_GAIN past its final value after a 50 mV supply step | 10.0 max | 0 | 0.040 (ss_hot) | % | met |
| bias_startup | VB_GAIN 49 to 50 us after power-up, against its operating point | 1.0 max | 0.000034 | 0.00024 (ss_cold) | % | met |
| chain_startup | output common mode 49 to 50 us after power-up, against its operating point | 10.0 max | 0.000038 | 0.00015 (ff_cold) | mV | met |
| ambient | isolated 1.4 uApp return with 30 uA of DC photocurrent, over its amplitude without | 0.9 to 1.1 | 1.006 | 1.035 (ff_hot) |  | met |
| zt_high_mismatch | high-range transimpedance over 30 mismatch samples at the four outer corners | 78.0 to 82.0 | not run | 81.73 (ss_cold, sample 26), 78.58 (ff_hot, sample 23) | dBOhm | met |
| model_recovery | model: 1.4 uApp return 20 ns after a 70 uApp return, over its isolated amplitude | 0.8 to 1.2 | 0.971 | 0.962 (ff_cold) |  | met |
| model_overload | model: 1.4 uApp return 10, 15 and 20 ns after the end of a 700 uApp return, against the transistors | 10.0 max | 0.32 | 1.80 (ss_hot) | % | met |

Ripple is applied to the chip's VDD or VSS pin against the board's ground,
with VSSQ on its two bond wires, and the low range's rows refer the output
to the low range's own 10 MHz transimpedance. The overload bench also
prints the 1.4 uApp return 50 ns after the end of a 700 uApp return over
its isolated amplitude, 0.82 (ff_cold) to 0.92 (ss_hot), with no limit.
The drop across the rail's feed, printed by the supply rejection bench,
is 28.3 mV at tt and reaches 30.96 mV at ss_hot. The row that holds it at
30 mV (core_rail_drop, below) is judged at ss_cold alone, so no row
judges the drop at ss_hot.

The crossings configuration (run F, `signoff run signoff/crossings.toml`)
runs the short benches at six crossings of process, passives, supply and
temperature on the extracted core, and ends in SIGNOFF PASS. Its worst
supply rows from 10 MHz to 1 GHz are 111.9 uA/V on VDD and 93.5 uA/V on
VSS in the high range, and 345.9 and 345.3 uA/V in the low range, all at
ss_cold_rclow. in_peak reaches 1.831 V and bw_high 155.0 MHz, both at
ff_hot_rchigh. The stretch row bw_low is 289.4 MHz at ff_hot_rchigh, below
its 300 MHz target. It is listed in signoff/pending and gates nothing. The
rail's drop is 33.2 mV at ff_cold_rchigh and 36.4 mV at ff_hot_rchigh, and
no row judges it at the crossings.

The drawn core (run D, `signoff run signoff/core.toml`) passes DRC with no
error in the kit's KLayout deck and in Magic, matches its schematic in LVS
(134 devices and 11 ports) and covers 240,635 um2, of which the rail's
decoupling array takes about 114,000 um2. Its picture is
doc/core_layout.png (run E). The core's own configuration extracts it with
wire resistance and judges it at the five corners. Its rows are listed
below.

| Row | What it holds | Limit | tt | Worst (corner) | Unit | Status |
|---|---|---|---|---|---|---|
| core_zt_high | high-range transimpedance from IN to G1P - G1N, gain1 biased from a diode | 72.0 to 84.0 | 78.13 | 81.89 (ss_cold), 74.37 (ff_hot) | dBOhm | met |
| core_psrr_vdd_hf | largest G1P - G1N per volt of VDD ripple from 10 MHz to 1 GHz, over the core's 10 MHz transimpedance, VSSQ on two bond wires | 150.0 max | 84.1 | 107.5 (ff_cold) | uA/V | met |
| core_psrr_vss_hf | the same for VSS ripple | 150.0 max | 46.5 | 55.6 (ff_cold) | uA/V | met |
| core_rail_drop | VDD minus VDD_TIA at the operating point, at ss_cold only | 30.0 max | not judged | 25.4 (ss_cold) | mV | met |

The core's 150 uA/V is its share of the chain's 200 uA/V. The core_psrr
bench prints the rail's drop at every corner, 30.26 mV at ss_hot, but the
row judges ss_cold alone. Five planted faults are caught, each in a
patched copy. The decoupling returned through one via3 cut and a metal 5
strip, about 5.5 Ohm, with the pin at the switch column (decap_single_via), fails core_psrr_vdd_hf (118 to 188 uA/V). The
TIA_OUT vias of the feedback row landed on the second unit instead of Rp
(in_via_on_rf2) fail LVS.
The switch driver's NMOS sources moved back to VSS (driver_on_vss) fail
psrr_vss_hf_low (540 to 975 uA/V). The filter capacitors returned to VSS
(filter_cap_to_vss) fail supply_rejection_1mhz (153 to 226 uA/V). The
filter's input strapped to the second unit from REF (filter_input_tap)
fails model_recovery (0.71 to 0.82). A sixth, in the array, is given in
section 7.

## 6. Model

gretil/model.py describes the chain by its equations. The photocurrent i
reaches TIA_OUT through T(s). The TIA's feedback carries at most a limit
current, and the excess charges the input node, which keeps
q = store tanh(Q / store) of an excess charge Q and loses q / tia_drain
meanwhile. The feedback carries the limit until q has drained, and on
release it falls back to i with the time constant tia_release. When the
TIA leaves its limit, TIA_OUT carries a tail in proportion to the time
integral of the stored charge.

The TIA's local rail, VDD_TIA, is a state of its own, one pole (rail_tau)
set by its feed resistor and decoupling. While the TIA is held at its
limit its supply current falls with the stored share q / store, and the
rail rises by up to rail_rise, a few mV. TIA_OUT carries a fitted share of
the rail, tia_follow, and REF follows TIA_OUT through the filter's
low-pass F(s) and the rail through the filter capacitor, which returns to
it.

```
TIA_OUT = T(s) i_feedback + tail + tia_follow VDD_TIA
REF     = F(s) TIA_OUT + (1 - F(s)) VDD_TIA
out     = G(s) clip tanh(g0 (TIA_OUT - REF) / clip)
```

T, F and G are pole-residue fits (vector fitting) to the AC runs at the
corner, and G has unit DC gain. The gain stages' clip is fitted to single
returns of 20 and 35 uApp. The TIA's limit, store, drain, release and tail,
the rail's pole and rise, and tia_follow are fitted to single returns of
300 uApp, 500 uApp, 1 mApp and 1.4 mApp (bench/model/tia_limit.sp, which
also writes VDD_TIA and REF). tia_follow is an empirical share and not a
physical gain. It reads 2.0 to 5.3 at four corners and 0.016 at ff_hot,
and the rail's pole fits at 3.6 to 10.5 ns and its rise at 4.4 to 8.3 mV
(run A). No case that the bench judges is a fit stimulus.

The model bench (`gretil/model_bench.py`, listed as the command bench
`model` in signoff/gretil.toml) runs its decks in bench/model/ through the
sign-off's header and netlist at each corner: the AC runs in both ranges
with .noise in the high range, the fit returns, the transistors' judged
runs (1.4 uApp 20 and 8 ns after 70 uApp, and 10 to 20 ns after the end of
700 uApp) and ten fixed seeds of the offset deck with the kit's mismatch
models. It repeats the judged runs with the model and with a linear
control, the same chain with no limit, clip, tail or rail, and prints the
figures below. In run A at 3d6d466 one corner took 84 to 91 s of CPU.

| Figure | Meaning | tt | Worst (corner) |
|---|---|---|---|
| recovery_error_pct | the model's 1.4 uApp return 20 ns after a 70 uApp one, against the transistors' (row model_agreement, 10 % or less) | 0.51 | 0.55 (ss_hot) |
| overload_error_pct | the model's 1.4 uApp return 10, 15 and 20 ns after the end of a 700 uApp return, from the quiet baseline, over the transistors' isolated amplitude (row model_overload, 10 % or less) | 0.32 | 1.80 (ss_hot) |
| recovery_8ns_error_pct | the 20 ns case at 8 ns, printed only | 2.59 | 2.76 (ff_cold) |
| linear_error_pct, linear_overload_error_pct, linear_8ns_error_pct | the same three errors of the linear control, printed only | 0.004, 13.3, 2.09 | 0.75 (ss_cold), 22.0 (ff_hot), 2.27 (ff_cold) |
| recovery_ratio | the model's own two-pulse ratio (row model_recovery, 0.8 to 1.2) | 0.971 | 0.962 (ff_cold) |
| detect_pct, false_alarms_per_ns | detection of 1.4 uApp returns and threshold crossings with no return over the train (stretch rows) | 100, 0 | 100, 0 (every corner) |
| detect_overload_pct | detection of the 288 small returns that follow a 700 uApp return within 1 us, printed only | 100 | 100 (every corner) |
| detect_dead_pct | detection of the 150 small returns placed 5 to 20 ns after the end of a 700 uApp return, printed only | 95.3 | 68.7 (ss_cold) |
| dead_time_ns | the gap after the end of a 700 uApp return beyond which a 1.4 uApp return is detected with 99 % probability, 400 noise records a gap, printed only | 6.5 | 9.75 (ss_cold) |

The linear control misses model_overload by 13.3 % at tt and by up to
22.0 % (ff_hot), but by only 8.9 % at ss_hot, inside the row's 10 %, so at
ss_hot the row alone does not tell the model from a linear one. The dead
time is 6.5 ns at tt, 9.75 ns at ss_cold, 6.75 ns at ss_hot, 8.0 ns at
ff_cold and 4.75 ns at ff_hot.

The return train holds 5,000 laser shots at a 1 us period, 500 for each of
the ten mismatch parts. Each shot carries two 1.4 uApp returns and zero to
two larger ones, log-uniform from 2.8 to 70 uApp, at random ranges no
closer than 20 ns to each other or to the shot's ends, and one percent of
all returns are raised to 700 uApp. One 1.4 uApp return is placed 5 to
20 ns after the end of each 700 uApp return. Noise is Gaussian, shaped by
the .noise density from 100 kHz to 1 GHz, from a fixed seed. Each part
measures its baseline over 2 us of quiet output before its first shot and
sets its threshold 0.7 uA above it, referred to the input by the model's
10 MHz transimpedance. A return is detected when the output crosses the
threshold upwards within 15 ns of its start, and a crossing that matches no
return is a false alarm. Each corner of run A runs 15,113 returns in
5.02 ms, 10,000 of them regular 1.4 uApp returns and 150 of 700 uApp.

## 7. Four-channel array

gretil4 (ip/gretil4.spice) places four channels on one bias block and one
supply. The bias block sends each channel its own copies of the three line
currents, and each channel rebuilds its gate lines in channel_bias, so the
drop along the shared rails (an estimate of 0.2 Ohm of VDD and of VSS
between neighbouring channels) does not reach the tail currents. The single
channel gretil is built from the same cells. The array's testbenches
(bench/array/) feed VDD and VSS through two bond wires each and each
channel's VSSQ through one, with the photodiodes, comparators and
reference on the board's ground. The array's rig thus still bonds each VSSQ
once, against the two wires of the pin table and of the single channel's
benches, and is to be moved to two. The cells are listed below.

| Cell | Ports | Function |
|---|---|---|
| bias | IBIAS VB_P GEN_D VDD VSS | reference diode, VB_P line, dVGS/R generator with its own cascode bias |
| bias_copy | VB_P GEN_D I_TIA I_GAIN I_BUF VDD | one channel's three PMOS current copies |
| channel_bias | I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS | the channel's diodes, the VB_TIA and VB_GAIN low-pass filters and the gate-line decoupling |
| channel | IN OUTP OUTN RANGE I_TIA I_GAIN I_BUF VDD VSS VSSQ | channel_bias, core, gain2 and output_buffer with the wire estimates |
| gretil4 | IN1 to IN4, OUTP1/OUTN1 to OUTP4/OUTN4, RANGE, IBIAS, VDD, VSS, VSSQ1 to VSSQ4 | bias, four bias_copy and four channel instances, and the rail estimates |

The pins of gretil4 are listed below.

| Pin | Direction | Description |
|---|---|---|
| IN1 to IN4 | input | Photodiode anodes of channels 1 to 4 |
| OUTP1, OUTN1 to OUTP4, OUTN4 | output | Differential outputs of channels 1 to 4 |
| RANGE | input | Static range select, shared by the four channels |
| IBIAS | input | 50 uA reference current into the pin, fed from VDD |
| VDD, VSS | supply | Shared supply and ground, with channel 1 next to the bias block and the pads |
| VSSQ1 to VSSQ4 | ground | Quiet returns of the four TIA rails, each bonded on its own to the board's ground where the photodiode cathodes return |

signoff/array.toml judges the array at
the five corners on the core's schematic, because with the core's
extraction it took 415 s on 8 cores (at commit 87d292f), over its budget of
6 minutes. Its rows from run H (`signoff run signoff/array.toml` at
3d6d466, part of the CI run) are listed below. Every row is met.

| Row | Limit | tt | Worst (corner) | Unit |
|---|---|---|---|---|
| array_zt_high, channel farthest from 80 dBOhm | 78 to 82 | 80.19 | 81.59 (ss_hot), 78.67 (ff_hot) | dBOhm |
| array_range_ratio, channel farthest from 14 dB | 13.6 to 14.4 | 13.99 | 14.09 (ff_hot), 13.92 (ss_cold) | dB |
| array_bw_high, slowest channel | 150 min | 322.6 | 284.9 (ss_hot) | MHz |
| array_zt_spread, four 10 MHz transimpedances | 0.1 max | 0.0033 | 0.0048 (ff_cold) | dB |
| array_function, smallest isolated 1.4 uApp return | 7 min | 14.74 | 12.13 (ff_hot) | mV |
| array_scr, smallest of twelve pairs | 40 min | 67.49 | 61.11 (ss_cold) | dB |
| array_xtalk, 70 uApp on channel 2, referred to the victim's input | 0.35 max | 0.017 | 0.031 (ff_cold) | uA |
| array_victim, small returns beside 70 uApp over alone | 0.9 to 1.1 | 1.003 | 1.008 (ff_cold) | |
| array_power, per channel | 12 max | 5.53 | 5.53 (tt) | mW |

With 700 uApp on channel 2 the crosstalk is 0.24 uA at worst (ff_cold),
and with 10 fF between neighbouring inputs the smallest rejection is
43.9 dB (ss_cold), both printed without a limit (run H). The planted fault
shared_vb_gain, every channel's gain-stage tails on one VB_GAIN line, fails
array_zt_spread (0.59 to 0.90 dB). doc/array_crosstalk.png shows the own
and crosstalk transimpedance of the worst pair (channel 4 to channel 1 at
ff_cold, 59.8 dB on the extracted core, run C). RANGE is shared and static.
After a change from the high to the low range under 30 uA of DC
photocurrent, REF takes 15 to 27 us to settle to within 1 % of the peak of
the spike at the RANGE edge (run C), and the change back settles more
slowly. The application must allow this before it reads small returns
again.

## 8. Measurement code

gretil/raw.py reads ngspice raw files, binary and ASCII, with every plot
they hold, and fails with the file's name and the cause on anything short or
malformed. gretil/measure.py holds the measures that the model and the
datasheet use: baseline, peak, pulse amplitude with a check of its sign, edge
time, single-pole time constant, overshoot against a settled window, -3 dB
frequency on either side, gain at a frequency and the worst of a set of
corners. Both are written on numpy. Of the PyPI packages that read ngspice
raw files, spyci reads no binary file and fails under numpy 2, and spicelib
(1.6.4) reads good files correctly but read most of the broken files of the
tests without an error: a file cut inside a header gave zero or fewer
plots, a value cut short was read as it stood, a changed point or variable
count was taken as written, and a NaN was read. Wrapping it would have meant
parsing the header again around it, so the reader is the project's own,
about 220 lines. The tests (tests/test_measure.py, on an RC and an RLC deck
in tests/cases/ that they run with ngspice) recover the RC's time constant
and -3 dB frequency within 1 %, refuse a sign-swapped edge and pulse, pick
the same worst corner from both orders of unequal values, and fail on
truncated and garbled files of both kinds. tests/test_model.py checks the
model's equations against known responses.

## 9. Files

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, the drawn core core.spice, the channel channel.spice, the top level gretil.spice and the array gretil4.spice |
| layout/ | core.tcl, the Magic script of the drawn core, and render.py for its picture |
| bench/ | ngspice decks, the bench loads (photodiode, comparator pair), the configuration of the long crossings runs, the model's decks (bench/model/) and the datasheet's decks with their configuration (bench/datasheet/) |
| gretil/ | Python code: the raw reader and measures, the model and its bench, the datasheet script and the circuit-rule reader |
| tests/ | pytest cases, with inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| signoff/ | the locked limits, the chain, crossings, core and array configurations, their shared parts and the open items |
| doc/ | the datasheet with its curves, design review, failure log and the layout picture |
