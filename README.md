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

The core (inverter, feedback bank, filter and gain1) is drawn in Magic from
the PDK's device generators, and every chain bench simulates its
extraction. Inside the core the inverter, the feedback bank's switch wells
and driver, the tail bypass and the filter capacitor run from a local rail,
VDD_TIA. It is fed from VDD through a res_high_po resistor of about 15 Ohm
and decoupled by about 350 pF of stacked MIM capacitance to its own ground pin,
VSSQ, which taps no substrate. The rail is there because IN follows the
inverter's supply, and the photodiode capacitance turns ripple on IN into
signal current. A return far above full scale lifts IN and drops TIA_OUT,
and a PMOS shunt from IN to VSSQ with its gate on TIA_OUT then holds IN
within the PDK's 1.95 V rating for its 1.8 V devices. An error and noise model, fitted to block runs at each
corner, runs the long return trains, and doc/datasheet.rst is the channel's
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
Magic Tcl written in the project, and the extraction is capacitance only.

| Block | Schematic | Layout | Extraction | Model |
|---|---|---|---|---|
| bias | ip/bias.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| bias_copy | ip/bias_copy.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| channel_bias | ip/channel_bias.spice | not drawn | none, the schematic is simulated | not modelled on its own |
| tia_inverter | ip/tia_inverter.spice | in the core | in the core's | TIA response T(s) |
| tia_feedback | ip/tia_feedback.spice | in the core | in the core's | T(s) of both ranges |
| s2d_filter | ip/s2d_filter.spice | in the core | in the core's | filter response F(s) |
| tia_rail | ip/tia_rail.spice | in the core | in the core's | not modelled, the model has no supply input |
| gain1 | ip/gain1.spice | in the core | in the core's | gain, clip and poles G(s) |
| gain2 | ip/gain2.spice | not drawn | none, the schematic is simulated | part of G(s) |
| output_buffer | ip/output_buffer.spice | not drawn | none, the schematic is simulated | part of G(s) |
| core | ip/core.spice | layout/core.tcl, with DRC and LVS in signoff/core.toml | simulated in every chain bench | as its blocks |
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
| VSSQ | ground | Quiet return of VDD_TIA's decoupling and of the input limit, which carries no DC current and taps no substrate. It must be bonded twice, apart from VSS, and tied to the board's ground where the photodiode cathode returns. One wire of 1.5 nH resonates with the decoupling near 220 MHz. |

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
the curves in doc/ from their raw files, which takes about half an hour on
two cores. CI (`.ci/run`) runs the tests, draws the core and runs every
configuration in signoff/. On a clean clone at commit 7d63566 it took 740 s
on 8 cores, while `make datasheet` ran beside it. Its configurations end in
SIGNOFF PASS, except signoff/gretil.toml, which ends in SIGNOFF OPEN for the
one row listed in signoff/pending (section 5).

## 5. Results

Every figure in this section comes from the runs at commit 7d63566 that
the datasheet lists in its section on runs (doc/datasheet.rst). The rows of
signoff/gretil.toml below come from run A (`signoff run
signoff/gretil.toml`, part of the CI run of section 4), on the extracted
core at the five corners, with 30 mismatch samples where a row has them.
The typical value is tt (1.80 V, 27 C), and the worst is the worst of the
five corners (of the samples, for the mismatch rows). The stretch rows gate
nothing.

| Row | What it holds | Limit | tt | Worst (corner) | Unit | Status |
|---|---|---|---|---|---|---|
| zt_high | high-range differential transimpedance at 10 MHz | 78.0 to 82.0 | 80.18 | 81.57 (ss_hot) | dBOhm | met |
| range_ratio | high-range over low-range transimpedance at 10 MHz | 13.6 to 14.4 | 13.98 | 14.08 (ff_hot) | dB | met |
| range_ratio_mismatch | range ratio over the fixed-seed mismatch run, every sample | 13.6 to 14.4 | 13.98 | 13.94 (tt) | dB | met |
| bw_high | high-range upper -3 dB frequency, from the 10 MHz transimpedance | 150.0 min | 234.9 | 210.7 (ss_hot) | MHz | met |
| fl_high | high-range lower -3 dB frequency, from the 10 MHz transimpedance | 100.0 max | 29.77 | 39.57 (ff_cold) | kHz | met |
| bw_low | low-range upper -3 dB frequency, from the 10 MHz transimpedance | 300.0 min | 390.9 | 323.3 (ss_hot) | MHz | met, stretch |
| offset_sigma | high-range untrimmed input-referred offset, output offset over the 10  | 0.5 max | 0.226 | 0.277 (ff_hot) | uA | met |
| noise_high | high-range output noise from 100 kHz to 1 GHz (.noise) over the 10 MHz | 100.0 max | 55.81 | 68.66 (ff_hot) | nA | met |
| recovery_high | 1.4 uApp 3 ns return 20 ns after a 70 uApp return, over its isolated a | 0.8 to 1.2 | 0.975 | 0.964 (ff_hot) |  | met |
| overshoot_high | high-range output step overshoot, the stability evidence of the feedba | 10.0 max | 0.244 | 0.545 (ss_cold) | % | met |
| overshoot_low | low-range output step overshoot, the stability evidence of the feedbac | 10.0 max | 0.235 | 2.658 (ff_hot) | % | met |
| function_tt | isolated 1.4 uApp return at the comparator pins, above the 0.7 uA thre | 7.0 min | 14.08 | 14.08 (tt) | mV | met |
| function | isolated 1.4 uApp return at the comparator pins, above the 0.7 uA thre | 7.0 min | 14.08 | 11.78 (ff_hot) | mV | met |
| output_cm_low | lowest output common mode over the two-pulse run | 0.8 min | 1.042 | 0.988 (ss_hot) | V | met |
| output_cm_high | highest output common mode over the two-pulse run | 1.3 max | 1.058 | 1.109 (ff_hot) | V | met |
| cm_loop_ringing | output common-mode ringing past its final value after a 50 mV supply s | 10.0 max | 0.000331 | 0.0023 (ff_cold) | % | met |
| power | supply power from a quiet stretch of a transient, bias reference inclu | 12.0 max | 5.852 | 5.852 (tt) | mW | met |
| model_agreement | model two-pulse recovered amplitude against the transistors, absolute  | 10.0 max | 0.27 | 0.726 (ss_hot) | % | met |
| detection | 1.4 uApp returns detected over a long random return train, threshold 0 | 99.0 min | 99.99 | 99.90 (ff_cold) | % | met, stretch |
| false_alarms | threshold crossings with no return, over the same train | 0.0001 max | 0 | 0 (tt) | 1/ns | met, stretch |
| gain1_gain | gain1 differential gain at 10 MHz, loaded by gain2, bias from the dVGS | 3.9 to 4.6 | 4.285 | 4.445 (ff_cold) | dB | met |
| gain2_gain | gain2 differential gain at 10 MHz, loaded by the buffer input | 1.85 to 2.55 | 2.326 | 2.377 (ff_cold) | dB | met |
| supply_rejection_1mhz | differential output per volt of VDD ripple at 1 MHz, over the 10 MHz t | 20.0 max | 9.147 | 11.34 (ss_cold) | uA/V | met |
| supply_rejection_10mhz | largest differential output per volt of VDD ripple from 100 kHz to 10  | 60.0 max | 37.92 | 39.25 (ff_cold) | uA/V | met |
| psrr_vdd_hf | largest differential output per volt of VDD ripple from 10 MHz to 1 GH | 200.0 max | 90.52 | 117.8 (ff_cold) | uA/V | met |
| psrr_vss_hf | largest differential output per volt of VSS ripple from 10 MHz to 1 GH | 200.0 max | 95.31 | 106.7 (ss_cold) | uA/V | met |
| zt_high_15ua | high-range transimpedance at 10 MHz with 15 uA of DC photocurrent | 78.0 to 82.0 | 80.20 | 81.59 (ss_hot) | dBOhm | met |
| range_ratio_15ua | range ratio at 10 MHz with 15 uA of DC photocurrent | 13.6 to 14.4 | 14.01 | 14.20 (ff_hot) | dB | met |
| zt_high_30ua | high-range transimpedance at 10 MHz with 30 uA of DC photocurrent | 78.0 to 82.0 | 80.22 | 81.60 (ss_hot) | dBOhm | met |
| range_ratio_30ua | range ratio at 10 MHz with 30 uA of DC photocurrent | 13.6 to 14.4 | 14.02 | 14.25 (ff_hot) | dB | met |
| vb_gain_ringing | VB_GAIN past its final value after a 50 mV supply step, over 45 us, th | 10.0 max | 0 | 0.0397 (ss_hot) | % | met |
| bias_startup | VB_GAIN 49 to 50 us after supply and reference ramp from zero, against | 1.0 max | 3.41e-05 | 0.000235 (ss_cold) | % | met |
| chain_startup | output common mode 49 to 50 us after power-up, against its operating p | 10.0 max | 3.82e-05 | 0.000149 (ff_cold) | mV | met |
| ambient | isolated 1.4 uApp return with 30 uA of DC photocurrent, over its ampli | 0.9 to 1.1 | 1.006 | 1.035 (ff_hot) |  | met |
| zt_high_mismatch | high-range transimpedance at 10 MHz over 30 mismatch samples, every sa | 78.0 to 82.0 | 80.18 | 81.77 (ss_cold) | dBOhm | met |
| model_recovery | model: 1.4 uApp return 20 ns after a 70 uApp return, over its isolated | 0.8 to 1.2 | 0.972 | 0.963 (ff_cold) |  | met |
| model_overload | model: 1.4 uApp return 10, 15 and 20 ns after the end of a 700 uApp re | 10.0 max | 6.418 | 19.07 (ss_cold) | % | missed |

The one row missed is model_overload at ss_cold, 19.1 % against its 10 %.
The model's REF does not follow the rise of the TIA's local rail while the
TIA is held in overload, and the attempts are recorded in the failure log
(Gretil design failures, section 8). It stands in signoff/pending, so
signoff/gretil.toml ends in SIGNOFF OPEN.

The crossings configuration (run F, `signoff run signoff/crossings.toml`)
runs the short benches at six crossings of process, passives, supply and
temperature on the extracted core, and ends in SIGNOFF PASS. Its worst
rows are 117.6 uA/V on VDD and 125.3 uA/V on VSS from 10 MHz to 1 GHz (both
at ss_cold_rclow), and the stretch row bw_low is 291.4 MHz at
ff_hot_rchigh, below its 300 MHz target, which is listed in
signoff/pending and gates nothing.

The drawn core (run D, `signoff run signoff/core.toml`) passes DRC with no
error in the kit's KLayout deck and in Magic, matches its schematic in LVS
(133 devices and 11 ports) and covers 233,637 um2, of which the rail's
decoupling array takes about 114,000 um2. Its picture is
doc/core_layout.png. Four planted faults are caught. The filter capacitors
returned to VSS fail supply_rejection_1mhz (153 to 226 uA/V). The filter's
input strapped to the second unit from REF fails model_recovery (0.71 to
0.82). A feedback unit wired to the wrong node fails LVS. Every channel of
the array fed from one shared VB_GAIN line fails array_zt_spread (section
7).

## 6. Model

gretil/model.py describes the chain by its equations. The photocurrent i
reaches TIA_OUT through T(s), and REF follows TIA_OUT through the filter's
low-pass F(s). The gain stages see u = g0 (TIA_OUT - REF), limit it as
clip tanh(u / clip), and add their own poles G(s) of unit DC gain. The
TIA's feedback carries at most a limit current. The excess charges the
input node, where the stored charge saturates as store tanh(Q / store) in
the excess charge Q, and the feedback carries the limit until that charge
has drained. When the TIA leaves its limit, TIA_OUT carries a tail in
proportion to the time integral of the stored charge. T, F and G are
pole-residue fits (vector fitting) to the AC runs at the corner. The gain
stages' clip is fitted to single returns of 20 and 35 uApp, and the TIA's
limit, store and tail to single returns of 300 uApp, 500 uApp, 1 mApp and
1.4 mApp. No case that the bench judges is a fit stimulus.

The model bench (`gretil/model_bench.py`, listed as the command bench
`model` in signoff/gretil.toml) runs its decks in bench/model/ through the
sign-off's header and netlist at each corner: the AC runs in both ranges
with .noise in the high range, the fit returns, the transistors' judged
runs (1.4 uApp 20 and 8 ns after 70 uApp, and 10 to 20 ns after the end of
700 uApp) and ten fixed seeds of the offset deck with the kit's mismatch
models. It repeats the judged runs with the model and with a linear
control, the same chain with no limit, clip or tail, and prints the figures
below. In run A at 7d63566 one corner took 73 to 80 s of CPU.

| Figure | Meaning | tt | Worst (corner) |
|---|---|---|---|
| recovery_error_pct | the model's 1.4 uApp return 20 ns after a 70 uApp one, against the transistors' (row model_agreement, 10 % or less) | 0.27 | 0.73 (ss_hot) |
| overload_error_pct | the model's 1.4 uApp return 10, 15 and 20 ns after the end of a 700 uApp return, from the quiet baseline, over the transistors' isolated amplitude (row model_overload, 10 % or less) | 6.42 | 19.07 (ss_cold), missed |
| recovery_8ns_error_pct | the 20 ns case at 8 ns, printed only | 3.20 | 3.20 (tt) |
| linear_error_pct, linear_overload_error_pct, linear_8ns_error_pct | the same three errors of the linear control, printed only | 0.25, 45.7, 2.71 | 0.53 (ff_cold), 82.0 (ss_cold), 2.71 (tt) |
| recovery_ratio | the model's own two-pulse ratio (row model_recovery, 0.8 to 1.2) | 0.972 | 0.963 (ff_cold) |
| detect_pct, false_alarms_per_ns | detection of 1.4 uApp returns and threshold crossings with no return over the train (stretch rows) | 99.99, 0 | 99.90 (ff_cold), 0 |
| detect_overload_pct | detection of the 294 small returns that follow a 700 uApp return within 1 us, printed only | 99.66 | 97.28 (ff_cold) |

The return train holds 5,000 laser shots at a 1 us period, 500 for each of
the ten mismatch parts. Each shot carries two 1.4 uApp returns and zero to
two larger ones, log-uniform from 2.8 to 70 uApp, at random ranges no
closer than 20 ns to each other or to the shot's ends, and one percent of
all returns are raised to 700 uApp. Noise is Gaussian, shaped by the
.noise density from 100 kHz to 1 GHz, from a fixed seed. Each part
measures its baseline over 2 us of quiet output before its first shot and
sets its threshold 0.7 uA above it, referred to the input by the model's
10 MHz transimpedance. A return is detected when the output crosses the
threshold upwards within 15 ns of its start, and a crossing that matches no
return is a false alarm.

## 7. Four-channel array

gretil4 (ip/gretil4.spice) places four channels on one bias block and one
supply. The bias block sends each channel its own copies of the three line
currents, and each channel rebuilds its gate lines in channel_bias, so the
drop along the shared rails (an estimate of 0.2 Ohm of VDD and of VSS
between neighbouring channels) does not reach the tail currents. The single
channel gretil is built from the same cells. The array's testbenches
(bench/array/) feed VDD and VSS through two bond wires each and each
channel's VSSQ through one, with the photodiodes, comparators and
reference on the board's ground. The cells are listed below.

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
extraction it took 415 s on 8 cores, over its budget of 6 minutes. Its rows
from run H (`signoff run signoff/array.toml` at 7d63566) are listed below.
Every row is met.

| Row | Limit | tt | Worst (corner) | Unit |
|---|---|---|---|---|
| array_zt_high, channel farthest from 80 dBOhm | 78 to 82 | 80.19 | 78.67 (ff_hot), 81.59 (ss_hot) | dBOhm |
| array_range_ratio, channel farthest from 14 dB | 13.6 to 14.4 | 13.98 | 13.91 (ss_cold), 14.09 (ff_hot) | dB |
| array_bw_high, slowest channel | 150 min | 334.7 | 295.2 (ss_hot) | MHz |
| array_zt_spread, four 10 MHz transimpedances | 0.1 max | 0.0033 | 0.0048 (ff_cold) | dB |
| array_function, smallest isolated 1.4 uApp return | 7 min | 14.81 | 12.17 (ff_hot) | mV |
| array_scr, smallest of twelve pairs | 40 min | 62.06 | 55.56 (ss_cold) | dB |
| array_xtalk, 70 uApp on channel 2, referred to the victim's input | 0.35 max | 0.017 | 0.035 (ff_cold) | uA |
| array_victim, small returns beside 70 uApp over alone | 0.9 to 1.1 | 1.003 | 1.008 (ff_cold) | |
| array_power, per channel | 12 max | 5.53 | | mW |

With 700 uApp on channel 2 the crosstalk is 0.29 uA at worst (ff_cold),
and with 10 fF between neighbouring inputs the smallest rejection is
43.2 dB (ss_cold), both printed without a limit. The planted fault
shared_vb_gain, every channel's gain-stage tails on one VB_GAIN line, fails
array_zt_spread (0.59 to 0.90 dB). doc/array_crosstalk.png shows the own
and crosstalk transimpedance of the worst pair (channel 4 to channel 1 at
ff_cold, 56.3 dB on the extracted core, run C). RANGE is shared and static. After a
change of range under 30 uA of DC photocurrent, REF takes 15 to 27 us to
settle to 1 % (run C), which the application must allow before it reads
small returns again.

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
