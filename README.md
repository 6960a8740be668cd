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
signal current. An error and noise model, fitted to block runs at each
corner, runs the long return trains, and doc/datasheet.rst is the channel's
datasheet.

The signal path is shown below.

```
                  RANGE
                    |
   +- drawn core ---|-------------------------------------------+
   |                |                                           |
   |      +--[tia_feedback]--+                                  |
   |      |                  |                    +-------+     |     +-------+     +-----------------+
IN -------+--[tia_inverter]--+------TIA_OUT-------| INN   |     |     |       |     |                 |-- OUTP
   |                         |                    | gain1 |===========| gain2 |=====|  output_buffer  |
   |                         +--[s2d_filter]------| INP   |     |     |       |     | VCM = 0.583 VDD |-- OUTN
   |                                 REF          +-------+     |     +-------+     |  and CM loop    |
   |                                                            |                   +-----------------+
   |   VDD --[res_high_po, 15 Ohm]--+-- VDD_TIA                 |
   |                                |                           |
   |                          [MIM, 350 pF]                     |
   |                                |                           |
   +--------------------------------|---------------------------+
                                   VSSQ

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
| VSSQ | ground | Quiet return of VDD_TIA's decoupling, which carries no DC current and taps no substrate. It must be bonded on its own and tied to the board's ground where the photodiode cathode returns. |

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
configuration in signoff/. On a clean clone at commit a440411 it took
968 s on 8 cores, with every configuration ending in SIGNOFF PASS.

## 5. Results

The figures in this section were made on the core as it stood before the
local rail VDD_TIA and the VSSQ pin were added, by the runs named with each
table, and they hold no row above 10 MHz.

Every locked row with a bench is met at the five corners on the extracted
core. The extracted column comes from `signoff run signoff/gretil.toml` at
commit f2c138e, in which bias, gain2 and the output buffer are schematics
and the core is its capacitance extraction. The schematic column comes from
`signoff sim signoff/gretil.toml ac noise offset step recovery supply_step
ambient powerup gain_stages supply_rejection ambient_ac bias_step
--schematic` at the same commit, with no wire estimate inside the core. The
typical figure is tt (1.80 V, 27 C), and the worst is the worst of the five
corners with its corner. The rows marked model come from the model bench
(section 6) in `signoff run signoff/gretil.toml` at commit f743707, which
fits the model to block runs of the extracted chain at each corner.
That run gave every transistor figure of the table unchanged.

| Figure | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Unit |
|---|---|---|---|---|---|---|
| High-range transimpedance, 10 MHz | 78 to 82 | 80.18 | 78.67 (ff_hot), 81.57 (ss_hot) | 80.16 | 78.66 (ff_hot), 81.55 (ss_hot) | dBOhm |
| Same, 30 mismatch samples at the four extreme corners | 78 to 82 | | 78.52 to 81.67 | | 78.47 to 81.66 | dBOhm |
| Range ratio | 13.6 to 14.4 | 14.00 | 13.93 (ss_cold), 14.10 (ff_hot) | 14.00 | 13.93 (ss_cold), 14.09 (ff_hot) | dB |
| Range ratio, 30 mismatch samples | 13.6 to 14.4 | 13.92 to 14.07 | | 13.92 to 14.07 | | dB |
| High-range bandwidth | 150 min | 326 | 289 (ss_hot) | 231 | 207 (ss_hot) | MHz |
| High-range low-side corner | 100 max | 31.2 | 41.6 (ff_cold) | 29.7 | 39.5 (ff_cold) | kHz |
| Low-range bandwidth (stretch) | 300 min | 420 | 345 (ss_hot) | 388 | 321 (ss_hot) | MHz |
| Offset sigma, 30 samples | 0.5 max | 0.20 | 0.24 (ff_hot) | 0.20 | 0.24 (ff_hot) | uA |
| Noise, 100 kHz to 1 GHz | 100 max | 63.0 | 75.8 (ff_hot) | 55.2 | 67.9 (ff_hot) | nA rms |
| Recovery ratio, 1.4 uApp 20 ns after 70 uApp | 0.8 to 1.2 | 0.977 | 0.963 (ff_hot) | 0.979 | 0.966 (ff_cold) | |
| Step overshoot, high range, 1 uA | 10 max | 3.85 | 7.27 (ss_cold) | 0.18 | 0.35 (ff_cold) | % |
| Step overshoot, low range, 5 uA | 10 max | 0.29 | 2.97 (ff_hot) | 0.12 | 2.77 (ff_hot) | % |
| Isolated 1.4 uApp return at the outputs | 7 min | 14.7 | 12.1 (ff_hot) | 14.0 | 11.7 (ff_hot) | mV |
| Output common mode over the two-pulse run | 0.8 to 1.3 | 1.041 to 1.061 | 0.987 (ss_hot), 1.112 (ff_hot) | 1.042 to 1.058 | 0.988 (ss_hot), 1.109 (ff_hot) | V |
| Common-mode ringing after a 50 mV supply step | 10 max | 0.002 | 0.002 (tt) | 0.0004 | 0.002 (ss_hot) | % |
| Supply power | 12 max | 5.82 | | 5.82 | | mW |
| Supply rejection at 1 MHz (project row) | 20 max | 9.0 | 10.9 (ss_cold) | 9.1 | 11.0 (ss_cold) | uA/V |
| Supply rejection up to 10 MHz (project row) | 60 max | 46.6 | 46.8 (ss_hot) | 48.3 | 48.4 (ss_hot) | uA/V |
| Small return with 30 uA DC photocurrent, ratio (project row) | 0.9 to 1.1 | 1.010 | 1.038 (ff_hot) | 1.008 | 1.037 (ff_hot) | |
| High-range transimpedance with 15 and 30 uA DC photocurrent (project rows) | 78 to 82 | 80.20, 80.22 | 78.76 (ff_cold), 81.60 (ss_hot) | 80.19, 80.21 | 78.77 (ff_cold), 81.58 (ss_hot) | dBOhm |
| Range ratio with 15 and 30 uA DC photocurrent (project rows) | 13.6 to 14.4 | 14.02, 14.03 | 13.91 (ss_cold), 14.26 (ff_hot) | 14.02, 14.03 | 13.92 (ss_cold), 14.26 (ff_hot) | dB |
| gain1 gain, 10 MHz (project row) | 3.90 to 4.60 | 4.29 | 4.23 (ss_hot), 4.45 (ff_cold) | | | dB |
| gain2 gain, 10 MHz (project row) | 1.85 to 2.55 | 2.33 | 2.27 (ss_cold), 2.38 (ff_cold) | | | dB |
| VB_GAIN ringing after a 50 mV supply step, 45 us (project row) | 10 max | 0 | 0.04 (ss_hot) | | | % |
| VB_GAIN error after power-up (project row) | 1 max | 0.00002 | 0.0001 (ss_cold) | 0.00003 | 0.0002 (ss_cold) | % |
| Output common-mode error after power-up (project row) | 10 max | 0.00004 | 0.0001 (ff_cold) | 0.00004 | 0.0002 (ff_cold) | mV |
| Model against transistors, two-pulse recovered amplitude (model) | 10 max | | | 0.16 | 0.39 (ff_cold) | % |
| Model's own two-pulse ratio (model, project row) | 0.8 to 1.2 | | | 0.978 | 0.966 (ff_cold) | |
| Detection of 1.4 uApp returns over the return train (model, stretch) | 99 min | | | 100 | 100 | % |
| False alarms over the return train (model, stretch) | 1e-4 max | | | 0 | 0 | 1/ns |

The gain rows come from the gain_stages block bench and the VB_GAIN ringing
row from the bias_step block bench, which always simulate the schematics of
bias, gain1 and gain2. Without the extracted coupling across Rf, the
schematic overshoots more in the high range and is faster.

The crossings configuration (`signoff run signoff/crossings.toml` at commit
f2c138e, extracted core) runs the short benches at six crossings of process,
passives, supply and temperature, and ends in SIGNOFF PASS. Its worst figures
are listed below.

| Figure | Limit | Worst (crossing) | Unit |
|---|---|---|---|
| High-range transimpedance | 78 to 82 | 78.61 (ff_hot_lowvdd), 81.36 (ss_cold_highvdd) | dBOhm |
| Range ratio | 13.6 to 14.4 | 13.91 (ff_cold_rchigh), 14.11 (ff_hot_lowvdd) | dB |
| Range ratio with 15 and 30 uA DC photocurrent | 13.6 to 14.4 | 13.93, 14.28 (ff_hot_lowvdd) | dB |
| High-range bandwidth | 150 min | 158.3 (ff_hot_rchigh) | MHz |
| Low-range bandwidth (stretch) | 300 min | 290.3 (ff_hot_rchigh), missed | MHz |
| Step overshoot, high and low range | 10 max | 2.44 (ss_cold_rclow), 3.30 (ss_hot_rclow) | % |
| gain1 and gain2 gain | 3.90 to 4.60, 1.85 to 2.55 | 4.25 to 4.44, 2.22 to 2.41 | dB |
| Supply rejection at 1 MHz and up to 10 MHz | 20 max, 60 max | 14.5 (ss_cold_rclow), 50.2 (ss_hot_rclow) | uA/V |

The drawn core (`signoff run signoff/core.toml`, kind analog) passes DRC
with no error in the kit's KLayout deck and in Magic, matches its schematic
in LVS (51 devices and 10 ports), and covers 81,287 um2. Its picture is
doc/core_layout.png. Three planted faults are caught. The filter
capacitors returned to VSS fail supply_rejection_1mhz. The filter's input
strapped to the second unit from REF, which leaves REF's time constant eight
times short, fails the model's two-pulse ratio (model_recovery), which fell
to 0.65 to 0.83 over the corners in `signoff run signoff/gretil.toml --only
faults` at commit 407b58e. A feedback unit wired to the wrong node fails LVS.

Release status: `signoff run --release` at commit eb142be ends in SIGNOFF
PASS for each configuration (signoff/core.toml, signoff/crossings.toml and
signoff/gretil.toml). The one item in `signoff/pending` is the low-range
bandwidth at the crossing ff_hot_rchigh, 290.3 MHz against its 300 MHz
stretch target, which gates nothing.

## 6. Model

gretil/model.py describes the chain by its equations. The photocurrent i
reaches TIA_OUT through T(s), and REF follows TIA_OUT through the filter's
low-pass F(s). The gain stages see u = g0 (TIA_OUT - REF), limit it as
clip tanh(u / clip), and add their own poles G(s) of unit DC gain. A large
return leaves an overload tail, a first-order decay of the part of u that
the limiter cut off. T, F and G are pole-residue fits (vector fitting) to
the AC run at the corner, so T carries the low range's doublet with its
cancelling branch. The clip level and the tail are fitted to a 70 uApp
return alone.

The model bench (`gretil/model_bench.py`, listed as the command bench
`model` in signoff/gretil.toml) runs its decks in bench/model/ through the
sign-off's header and netlist at each corner: the AC runs in both ranges
with .noise in the high range, the 70 uApp return, the transistors'
two-pulse run, and ten fixed seeds of the offset deck with the kit's
mismatch models (`mc_source` after `setseed` 1 to 10). It then prints the
figures below. One corner took 77 to 93 s of CPU in the whole run at
f743707, against its budget of two minutes.

| Figure | Meaning |
|---|---|
| recovery_error_pct | the model's amplitude of a 1.4 uApp return 20 ns after a 70 uApp one, against the transistors' from the bench's own run |
| recovery_ratio | the model's own two-pulse ratio (project row model_recovery) |
| detect_pct, false_alarms_per_ns | detection of 1.4 uApp returns and threshold crossings with no return, over the return train |
| small_returns, returns, train_ns, false_alarms | size of the train and the count behind the false-alarm rate |
| zt_high_dbohm, zt_low_dbohm, bw_high_mhz, fl_high_khz, fit_error_db | the fitted transimpedance and its largest error against the AC run, 100 kHz to 3 GHz |
| low_settling_pct, high_settling_pct | largest departure of the step from its final value after 20 ns, where the low range's doublet shows |
| clip_mv, tail_ns, tail_gain | the gain stages' clip level and the overload tail |
| noise_in_na, train_noise_in_na, offset_sigma_ua | the .noise result referred to the input, the same for the train's synthesised noise, and the offset sigma of the ten seeds |

The return train holds 5,000 laser shots at a 1 us period, 500 for each of
the ten mismatch parts. Each shot carries two 1.4 uApp returns and zero to
two larger ones, log-uniform from 2.8 to 70 uApp, at random ranges no
closer than 20 ns to each other or to the shot's ends. Noise is Gaussian,
shaped by the .noise density from 100 kHz to 1 GHz, from a fixed seed.
Each part measures its baseline over 2 us of quiet output before its first
shot and sets its threshold 0.7 uA above it, referred to the input by the
model's 10 MHz transimpedance. A return is detected when the output
crosses the threshold upwards within 15 ns of its start, and a crossing
that matches no return is a false alarm.

## 7. Measurement code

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

## 8. Files

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, the drawn core core.spice, and the top level gretil.spice |
| layout/ | core.tcl, the Magic script of the drawn core, and render.py for its picture |
| bench/ | ngspice decks, the bench loads (photodiode, comparator pair), the configuration of the long crossings runs, the model's decks (bench/model/) and the datasheet's decks with their configuration (bench/datasheet/) |
| gretil/ | Python code: the raw reader and measures, the model and its bench, the datasheet script and the circuit-rule reader |
| tests/ | pytest cases, with inputs in tests/cases/ and planted-fault patches in tests/faults/ |
| signoff/ | the locked limits, the chain, crossings and core configurations, their shared parts and the open items |
| doc/ | the datasheet with its curves, design review, failure log and the layout picture |
