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
block needs start-up.

```
            RANGE                                                       VCM = 0.583 VDD
              |                                                              |
     +--[tia_feedback]--+
     |                  |                +-------+     +-------+     +---------------+
IN --+--[tia_inverter]--+----TIA_OUT-----| INN   |     |       |     |               |-- OUTP
                        |                | gain1 |=====| gain2 |=====| output_buffer |
                        +--[s2d_filter]--| INP   |     |       |     |   + CM loop   |-- OUTN
                               REF       +-------+     +-------+     +---------------+

IBIAS --[bias]-- VB_TIA (own low-pass), VB_GAIN (dVGS/R), VB_BUF, VB_P
```

## 1. Results

The figures below come from the sign-off run of `.ci/run` on a clean clone
at commit 417e6e6 (`signoff run signoff/gretil.toml`). Every figure is
simulated on the schematic, with junction areas and estimated wire loads.
Nothing is drawn or extracted yet. The typical column is tt (1.80 V, 27 C),
and the worst column is the worst of the five corners.

| Figure | Limit | tt | Worst (corner) | Unit |
|---|---|---|---|---|
| High-range transimpedance, 10 MHz | 78 to 82 | 80.11 | 78.24 (ff_cold), 81.71 (ss_hot) | dBOhm |
| Range ratio | 13.6 to 14.4 | 13.98 | 13.88 (ss_cold), 14.11 (ff_hot) | dB |
| Range ratio, 30 mismatch samples | 13.6 to 14.4 | 13.92 to 14.07 | | dB |
| High-range bandwidth | 150 min | 249 | 200 (ff_hot) | MHz |
| High-range low-side corner | 100 max | 31.3 | 41.9 (ff_cold) | kHz |
| Low-range bandwidth (stretch) | 300 min | 500 | 426 (ss_hot) | MHz |
| Offset sigma, 30 samples | 0.5 max | 0.23 | 0.29 (ff_cold) | uA |
| Noise, 100 kHz to 1 GHz | 100 max | 58.3 | 68.8 (ff_hot) | nA rms |
| Recovery ratio, 1.4 uApp 20 ns after 70 uApp | 0.8 to 1.2 | 0.972 | 0.958 (ff_cold) | |
| Step overshoot, high range | 10 max | 0.27 | 1.35 (ss_cold) | % |
| Step overshoot, low range | 10 max | 6.44 | 7.37 (ff_hot) | % |
| Isolated 1.4 uApp return at the outputs | 7 min | 14.0 | 11.2 (ff_cold) | mV |
| Output common mode over the two-pulse run | 0.8 to 1.3 | 1.039 to 1.058 | 0.984 (ss_hot), 1.109 (ff_hot) | V |
| Common-mode ringing after a 50 mV supply step | 10 max | 0.001 | 0.002 (ff_hot) | % |
| Supply power | 12 max | 5.86 | | mW |
| gain1 gain, 10 MHz (project row) | 3.90 to 4.60 | 4.29 | 3.99 (ss_cold), 4.53 (ss_hot) | dB |
| gain2 gain, 10 MHz (project row) | 1.85 to 2.55 | 2.24 | 2.15 (ff_hot), 2.29 (ff_cold) | dB |
| VB_GAIN ringing after a 50 mV supply step (project row) | 10 max | 0.14 | 0.18 (ss_hot) | % |
| VB_GAIN error after power-up from zero (project row) | 1 max | 0.000001 | 0.00003 (ss_hot) | % |
| Output common-mode error after power-up (project row) | 10 max | 0.00002 | 0.0005 (ff_cold) | mV |
| Model against transistors, two-pulse amplitude | 10 max | not built | | % |

The last line of that run reads SIGNOFF OPEN. The model row stands in
`signoff/pending`, with every part of the specification that is not built
yet (the model, the drawn core, the planted faults, the datasheet and the
measurement code) and the misses of the first crossings run.

## 2. Use

Two commands do all the set-up on a fresh machine:

```
make sim      # two-pulse recovery transient at the typical corner, with its figures
make check    # the tests
```

`make signoff` runs the whole sign-off over every corner and mismatch sample,
and `make crossings` runs every bench once at the crossings of process,
passives, supply and temperature that the specification's ranges allow.
The project needs `signoff`, the machine's sign-off command, besides ngspice,
the SKY130 kit under `$PDK_ROOT` and Python 3. Only a run whose last line
reads SIGNOFF PASS is signed off. Open items stand in `signoff/pending`,
which CI prints.

## 3. Files

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level gretil.spice |
| bench/ | ngspice decks, the bench loads (photodiode, comparator pair) and the crossings configuration |
| gretil/ | Python code, at present the circuit-rule reader |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the open items |
| doc/ | design review and failure log |
