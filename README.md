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

RESULTS_TABLE

## 2. Use

Two commands do all the set-up on a fresh machine:

```
make sim      # two-pulse recovery transient at the typical corner, with its figures
make check    # the tests
```

`make signoff` runs the whole sign-off over every corner and mismatch sample.
The project needs `signoff`, the machine's sign-off command, besides ngspice,
the SKY130 kit under `$PDK_ROOT` and Python 3. Only a run whose last line
reads SIGNOFF PASS is signed off. Open items stand in `signoff/pending`,
which CI prints.

## 3. Files

The files are arranged as shown below.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, and the top level gretil.spice |
| bench/ | ngspice decks and the bench loads (photodiode, comparator pair) |
| gretil/ | Python code, at present the circuit-rule reader |
| tests/ | pytest cases, with inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the open items |
| doc/ | design review and failure log |
