Gretil lidar receive channel
============================

1. Description
--------------

Gretil is a single-channel receive front end for pulsed 904 nm scanning
lidar in the SKY130 process. It converts photodiode returns of 1.4 to
70 uApp into a differential voltage for a timing comparator. The high range
has a transimpedance of 80 dBOhm, and the low range is 14 dB below it. The
range is chosen by the static pin RANGE, and the channel has no control
logic.

A current-starved inverter with a switched res_high_po feedback bank forms
the transimpedance amplifier (TIA). A passive res_high_po and MIM low-pass
filter derives REF, the slow average of the TIA output (TIA_OUT), and REF
drives the second input of the first gain stage. The first stage therefore
amplifies TIA_OUT minus REF, which removes the inverter's offset and any DC
photocurrent without a servo loop. Two resistor-loaded NMOS stages in weak
inversion follow. Their tail current comes from a dVGS/R generator, so that
their gain is a resistor ratio. Source-follower buffers with a slow
common-mode loop drive the comparator. Every bias current is mirrored from
a 50 uA reference at IBIAS, so no block needs a start-up circuit.

A return far above full scale lifts IN and drops TIA_OUT. The input
limit, a high-threshold PMOS (pfet_01v8_hvt, 40 um in four fingers,
L = 0.15 um) from IN to VSSQ with its gate on TIA_OUT, then turns on and
holds IN within the PDK's rating of 1.95 V for its 1.8 V devices. The
high threshold keeps it off under DC photocurrent, which holds TIA_OUT
below IN.

The core (inverter, feedback bank, input limit, filter and gain1) is drawn
from the PDK's device generators. Every figure in this datasheet that comes
from the transistors simulates the capacitance extraction of the core, with
bias, gain2 and output_buffer as schematics, unless it is marked schematic.
The core's own rows in section 8 simulate its extraction with wire
resistance. Each figure names its run, and the runs are listed in
section 11.

2. Block diagram
----------------

The signal path is shown below, with the extent of the drawn core marked
under it. A return (current into IN) drives TIA_OUT down and OUTP above
OUTN.

::

             RANGE
               |
      +--[tia_feedback]--+
      |                  |                +-------+     +-------+     +-----------------+
 IN --+--[tia_inverter]--+----TIA_OUT-----| INN   |     |       |     |  output_buffer  |-- OUTP
      |                  |                | gain1 |=====| gain2 |=====|  VCM = 0.583 VDD|
      |                  +--[s2d_filter]--| INP   |     |       |     |  + CM loop      |-- OUTN
      |                  |      REF       +-------+     +-------+     +-----------------+
      +--[input limit]---+ (gate on TIA_OUT, return to VSSQ)
      tia_inverter, tia_feedback, the input limit and s2d_filter run on VDD_TIA
 VDD --[tia_rail]-- VDD_TIA, decoupled to VSSQ

 IBIAS --[bias]-- VB_TIA (own low-pass), VB_GAIN (dVGS/R), VB_BUF

      |<-------------- drawn core --------------->|

The TIA runs on its own rail, VDD_TIA, which tia_rail feeds from VDD through
about 15 Ohm and decouples with 350 pF of MIM capacitance to the quiet
return VSSQ. The rail's corner of about 30 MHz keeps supply ripple off IN
and TIA_OUT within the channel's bandwidth, where the photodiode's
capacitance returns to a quiet cathode. The inverter's NMOS sits in its own
p-well on its source, so ripple on VSS does not reach TIA_OUT through its
body. The feedback bank's resistors lie over an n-well on VSSQ, and the
switch driver's NMOS sources return to VSSQ, because over the substrate or
on VSS both carry ground ripple to IN in the low range. gain1, gain2, the
buffers and the bias run on VDD.

3. Pins
-------

The subcircuit gretil has the ports listed below. The quiescent levels are
from the levels bench of run C in the high range, at tt with the range over
the five corners in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Pin
     - Direction
     - Level
     - Description
   * - IN
     - input
     - 1.20 V (0.95 to 1.43 V), held by the TIA
     - Photodiode anode. Photocurrent flows into IN.
   * - OUTP, OUTN
     - output
     - common mode 1.05 V (1.00 to 1.10 V)
     - Differential output to the comparator input pair. OUTP rises above
       OUTN on a return.
   * - RANGE
     - input
     - VSS or VDD, static
     - VSS selects the high range (80 dBOhm), VDD the low range (66 dBOhm).
   * - IBIAS
     - input
     - 50 uA into the pin, 0.64 V (0.59 to 0.69 V)
     - Bias reference current, fed from VDD.
   * - VDD
     - supply
     - 1.71 to 1.89 V
     - Supply of every block. The TIA's rail is fed from it on chip.
   * - VSS
     - ground
     - 0 V
     - Ground and substrate. It carries the channel's supply current.
   * - VSSQ
     - ground
     - 0 V
     - Quiet return of the TIA rail's decoupling, of the input limit, of
       the switch driver and of the replica switch's gate, and the well of
       the feedback resistors. It taps no substrate and carries no DC
       current. During a return far above full scale it carries the input
       limit's current. It must be bonded twice, apart from VSS, and tied to
       the board's ground where the photodiode cathode returns. One wire of
       1.5 nH resonates with the decoupling near 220 MHz.

4. Operating conditions
-----------------------

Every figure in this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Bias reference into IBIAS
     -
     - 50
     -
     - uA
   * - Return amplitude (3 ns at half height, 0.5 ns edges)
     - 1.4
     -
     - 70
     - uApp
   * - Photodiode capacitance, with 100 MOhm in parallel
     -
     - 0.5
     -
     - pF
   * - DC photocurrent held by the project rows
     - 0
     -
     - 30
     - uA
   * - Load on each output, wiring
     -
     - 100
     -
     - fF

Each output also drives one gate of the comparator's input pair
(nfet_01v8, W = 4 um, L = 0.15 um, 100 uA tail, 4 kOhm loads). The
photodiode cathode returns to a quiet node at VDD. VSSQ returns to the
board through two bond wires in parallel, each 1.5 nH and 0.15 Ohm, in
every testbench of the single channel, and the supply ripple of section 5
is applied to the chip's VDD and VSS pins.

The absolute maximum ratings are listed below. The return amplitude is
rated at the largest 3 ns return that keeps IN at or below the PDK's
1.95 V rating for its 1.8 V devices, taken from the datasheet's input limit
bench (returns of 1, 1.4, 2, 3, 5, 7 and 10 mApp, 40 ns apart) and
interpolated between its returns. The rating is the lowest of the five
corners, rounded down.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Rating
     - Min
     - Max
     - Unit
     - Source
   * - Return amplitude at IN (3 ns at half height, 0.5 ns edges)
     -
     - 2.2
     - mApp
     - extracted, C
   * - Voltage at IN
     -
     - 1.95
     - V
     - PDK, 1.8 V devices

The largest return that keeps IN at 1.95 V at each corner, and the
largest IN during a 1.4 mApp return, are listed below (run C). The project
row in_peak holds IN at 1.95 V or less during a 1.4 mApp return at every
corner and crossing, and is met (section 5.2).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - Largest return with IN at 1.95 V
     - 3.45
     - 4.87
     - 4.36
     - 2.42
     - 2.23
     - mApp
   * - Largest IN during a 1.4 mApp return
     - 1.706
     - 1.587
     - 1.607
     - 1.816
     - 1.832
     - V

The fast corners set the rating. Above it the input limit still conducts,
but IN rises past the PDK's rating.

The five corners of the sign-off are listed below. Slow devices are paired
with high resistor and capacitor values and fast devices with low ones.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold
     - ff
     - 1.89
     - -40
     - low
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

5. Electrical characteristics
-----------------------------

5.1 Specification
~~~~~~~~~~~~~~~~~

The rows of the specification are listed below, at tt with the worst of the
five corners beside each figure. Transimpedances are taken at 10 MHz in the
high range unless the row says otherwise. Every row listed is met.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 24 8 12

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Unit
     - Source
   * - Transimpedance, high range
     - 78 to 82
     - 80.18
     - 78.67 (ff_hot), 81.57 (ss_hot)
     - dBOhm
     - extracted, A
   * - Range ratio
     - 13.6 to 14.4
     - 13.98
     - 13.92 (ss_cold), 14.08 (ff_hot)
     - dB
     - extracted, A
   * - Range ratio, 30 mismatch samples
     - 13.6 to 14.4
     - 13.91 to 14.05
     -
     - dB
     - extracted, A
   * - -3 dB bandwidth, high range
     - 150 min
     - 227
     - 203 (ss_hot)
     - MHz
     - extracted, A
   * - Low-side -3 dB corner, high range
     - 100 max
     - 29.8
     - 39.6 (ff_cold)
     - kHz
     - extracted, A
   * - -3 dB bandwidth, low range (stretch)
     - 300 min
     - 389
     - 322 (ss_hot)
     - MHz
     - extracted, A
   * - Input-referred offset sigma, untrimmed, 30 samples
     - 0.5 max
     - 0.27
     - 0.33 (ff_hot)
     - uA
     - extracted, A
   * - Input-referred noise, 100 kHz to 1 GHz
     - 100 max
     - 55.3
     - 68.0 (ff_hot)
     - nA rms
     - extracted, A
   * - Two-pulse recovery ratio, 1.4 uApp 20 ns after 70 uApp
     - 0.8 to 1.2
     - 0.976
     - 0.964 (ff_cold)
     -
     - extracted, A
   * - Step overshoot, high range, 1 uA
     - 10 max
     - 0.22
     - 0.39 (ff_hot)
     - %
     - extracted, A
   * - Step overshoot, low range, 5 uA
     - 10 max
     - 0.28
     - 2.68 (ff_hot)
     - %
     - extracted, A
   * - Isolated 1.4 uApp return at the outputs
     - 7 min
     - 14.0
     - 11.7 (ff_hot)
     - mV
     - extracted, A
   * - Output common mode over the two-pulse run
     - 0.8 to 1.3
     - 1.042 to 1.058
     - 0.988 (ss_hot), 1.109 (ff_hot)
     - V
     - extracted, A
   * - Common-mode ringing after a 50 mV supply step
     - 10 max
     - 0.0002
     - 0.002 (ff_cold)
     - %
     - extracted, A
   * - Supply power at 1.80 V, reference included
     - 12 max
     - 5.85
     -
     - mW
     - extracted, A

The rows judged on the error and noise model (its two-pulse agreement with
the transistors, the project rows on its own two-pulse ratio and on its
agreement after a 700 uApp return, and the stretch rows on detection and
false alarms) are given in section 9, and every one is met. At the corner
crossings of run F, the low-range bandwidth is 289.4 MHz at ff_hot_rchigh
(fast devices with high passives at 85 C), below its stretch target of
300 MHz. It stands on the list of open items and gates nothing. Every
other row of that configuration is met.

5.2 Project rows
~~~~~~~~~~~~~~~~

The design also holds the rows below, which it sets for itself. Every row
listed is met.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 24 8 12

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Unit
     - Source
   * - Transimpedance, high range, 30 mismatch samples at ss_cold, ss_hot,
       ff_cold and ff_hot
     - 78 to 82
     -
     - 78.58 to 81.73
     - dBOhm
     - extracted, A
   * - Supply rejection at 1 MHz
     - 20 max
     - 9.2
     - 11.4 (ss_cold)
     - uA/V
     - extracted, A
   * - Supply rejection, largest from 100 kHz to 10 MHz
     - 60 max
     - 38.3
     - 39.6 (ff_cold)
     - uA/V
     - extracted, A
   * - Supply rejection on VDD, largest from 10 MHz to 1 GHz
     - 200 max
     - 88.0
     - 113.3 (ff_cold)
     - uA/V
     - extracted, A
   * - Supply rejection on VSS, largest from 10 MHz to 1 GHz
     - 200 max
     - 62.4
     - 79.2 (ff_cold)
     - uA/V
     - extracted, A
   * - Supply rejection on VDD, low range, largest from 10 MHz to 1 GHz
     - 400 max
     - 206.3
     - 353.6 (ff_cold)
     - uA/V
     - extracted, A
   * - Supply rejection on VSS, low range, largest from 10 MHz to 1 GHz
     - 400 max
     - 214.1
     - 290.2 (ff_cold)
     - uA/V
     - extracted, A
   * - Largest IN during a 1.4 mApp, 3 ns return
     - 1.95 max
     - 1.706
     - 1.832 (ff_hot)
     - V
     - extracted, A
   * - 1.4 uApp return with 30 uA DC photocurrent, over its value without
     - 0.9 to 1.1
     - 1.006
     - 1.035 (ff_hot)
     -
     - extracted, A
   * - Transimpedance, high range, with 15 and 30 uA DC photocurrent
     - 78 to 82
     - 80.20, 80.22
     - 78.77 (ff_cold), 81.59 (ss_hot)
     - dBOhm
     - extracted, A
   * - Range ratio with 15 and 30 uA DC photocurrent
     - 13.6 to 14.4
     - 14.01, 14.02
     - 13.89 (ss_cold), 14.25 (ff_hot)
     - dB
     - extracted, A
   * - gain1 gain
     - 3.90 to 4.60
     - 4.29
     - 4.23 (ss_hot), 4.44 (ff_cold)
     - dB
     - schematic, B
   * - gain2 gain
     - 1.85 to 2.55
     - 2.33
     - 2.27 (ss_cold), 2.38 (ff_cold)
     - dB
     - schematic, B
   * - VB_GAIN ringing after a 50 mV supply step
     - 10 max
     - 0
     - 0.04 (ss_hot)
     - %
     - schematic, B
   * - VB_GAIN error 49 to 50 us after power-up
     - 1 max
     - 0.00003
     - 0.0002 (ss_cold)
     - %
     - extracted, A
   * - Output common-mode error 49 to 50 us after power-up
     - 10 max
     - 0.00004
     - 0.0001 (ff_cold)
     - mV
     - extracted, A

Supply rejection is the differential output per volt of ripple on one
chip rail against the board's ground, divided by the transimpedance at
10 MHz of the same range, so it reads as an input current. VSSQ returns
through its two bond wires. The rows below 10 MHz ripple VDD in the high
range. The low range's rows hold 400 uA/V, because ripple that enters
after the TIA is referred through a transimpedance five times lower. The
four rows to 1 GHz are also met at the six corner crossings of run F (at
most 111.9 uA/V on VDD and 93.5 uA/V on VSS in the high range, and
345.9 uA/V on VDD and 345.3 uA/V on VSS in the low range, all at
ss_cold_rclow), and the largest IN during a 1.4 mApp return is 1.831 V
there (ff_hot_rchigh). The absolute rating that follows from the input
limit is given in section 4.

The drop across the rail's feed is 28.3 mV at tt and 26.2 mV at ss_cold on
the chain's capacitance extraction (run A), within its 30 mV budget at
ss_cold, where the inverter stack has the least headroom. It reads
30.96 mV at ss_hot (run A), 33.2 mV at ff_cold_rchigh and 36.4 mV at
ff_hot_rchigh (run F). The row that holds the drop (core_rail_drop,
section 8) is judged at ss_cold alone, so no row judges it at ss_hot or
at the crossings, and every other row is still met there.

The gain rows come from a block testbench of gain1 and gain2, and the
VB_GAIN ringing row from a block testbench of the bias, which always
simulate the schematics.

5.3 Application figures
~~~~~~~~~~~~~~~~~~~~~~~

The figures below describe the channel in use. They are defined in
section 5.4 and carry no limit. Supply power and the supply rejection
rows are given in sections 5.1 and 5.2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 26 10 12

   * - Parameter
     - tt
     - Worst (corner)
     - Unit
     - Source
   * - Input at 1 dB compression, high range
     - 6.54
     - 4.46 (ss_cold)
     - uApp
     - extracted, C
   * - Input at 1 dB compression, low range
     - 32.1
     - 21.9 (ss_cold)
     - uApp
     - extracted, C
   * - Overload recovery after a 700 uApp return
     - under 5
     - 8.6 (ss_cold)
     - ns
     - extracted, C
   * - Baseline shift after a 700 uApp return, referred to the input
     - -0.17
     - -0.25 (ff_cold)
     - uA
     - extracted, C
   * - DC photocurrent tolerance
     - 105
     - 44 (ss_cold)
     - uA
     - extracted, C
   * - 10 to 90 % rise time, high range, 1 uA step
     - 1.55
     -
     - ns
     - extracted, C
   * - 10 to 90 % rise time, low range, 5 uA step
     - 0.96
     -
     - ns
     - extracted, C
   * - Input-referred noise density at 10 MHz, high range
     - 2.13
     -
     - pA/√Hz
     - extracted, C

5.4 Definitions
~~~~~~~~~~~~~~~

Input at 1 dB compression. Twelve 3 ns returns of rising amplitude, 25 ns
apart, pass through the chain in one transient. The peak output of each
return is measured from the output just before it and divided by its
amplitude. The figure is the amplitude at which this gain has fallen 1 dB
below that of a 0.5 uApp return (2.5 uApp in the low range), interpolated
in the logarithm of the amplitude. Both ranges reach the 1 dB point at
58 to 59 mV of differential output at tt (47 to 71 mV over the corners,
run C), which places the compression after the TIA. A 70 uApp return in
the high range comes out at 121.2 mV at tt.

Overload recovery. A 1.4 uApp return that follows a 700 uApp return (ten
times the largest return of the specification) is measured as the
difference between runs with and without it, so its height is taken on top
of the recovering output. The figure is the delay from the start of the
large return after which every such small return comes out within 20 % of
its isolated amplitude. The probes are placed every 5 ns from 5 to 85 ns,
so a figure under 5 ns means that the first probe already comes out within
20 %. This holds at tt, ff_cold and ff_hot (run C).

Baseline shift after overload. While the 700 uApp return holds TIA_OUT
low, REF follows it down slightly through the filter, and the output
settles below its quiet level.
The figure is the output 90 to 100 ns after the large return, less the
quiet output, referred to the input through the isolated 1.4 uApp
amplitude. At tt it is 11.8 % of a 1.4 uApp return (18.1 % at ff_cold,
run C), so a small return measured from the quiet baseline reads about
0.88 of its amplitude at tt until the shift decays. The shift is expected
to decay with the filter, whose low-side corner of 29.8 kHz at tt (run A)
corresponds to a time constant of 5.3 us. The decay was not simulated,
because the extracted transient would have to run for several
microseconds.

DC photocurrent tolerance. AC runs at 10 MHz in both ranges are made at DC
photocurrents from 0 to 200 uA, in steps of 10 uA up to 140 uA. The
figure is the largest DC photocurrent at which the high-range
transimpedance stays within 78 to 82 dBOhm and the range ratio within 13.6
to 14.4 dB, interpolated between the steps. The range ratio leaves its
window first at every corner. The transimpedance alone would allow 121 uA
at tt and 60 uA at ss_cold (run C).

Rise time. The 10 % and 90 % points of a step, against the mean output 20
to 40 ns after the edge, with 0.5 ns input edges.

6. Modes
--------

The two ranges are listed below, at tt with the worst of the corners that
run C simulated beside each figure.

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 22 22

   * - Range
     - RANGE
     - Transimpedance at 10 MHz (dBOhm)
     - -3 dB bandwidth (MHz)
     - Input at 1 dB compression (uApp)
   * - High
     - VSS
     - 80.18 (78.67 ff_hot, 81.57 ss_hot)
     - 227.5 (203.6 ss_hot)
     - 6.54 (4.46 ss_cold)
   * - Low
     - VDD
     - 66.19 (64.59 ff_hot, 67.57 ss_hot)
     - 389.8 (322.1 ss_hot)
     - 32.1 (21.9 ss_cold)

The high range is the one for weak returns. Its noise and offset rows are
specified in section 5.1. The low range takes about five times the current
before it compresses and has the wider bandwidth.

RANGE is static. A change of range under DC photocurrent steps TIA_OUT
against REF, and the 5 us filter must absorb the step before small returns
are read again. With 30 uA of DC photocurrent, a change from the high to
the low range steps TIA_OUT against REF, with a spike of 271 mV peak
during the RANGE edge at tt, and the difference settles to within 1 % of
that peak (2.7 mV at tt) in 20.3 us at tt and 26.8 us at ss_hot, the
slowest of the five corners (run C).

7. Typical curves
-----------------

Every curve was made by run C on the extracted core. Figure 1 shows the
transimpedance in both ranges at tt and at the two corners that bound it.

.. figure:: transimpedance.png

   Figure 1. Transimpedance against frequency, both ranges (run C, tt,
   ss_hot and ff_hot).

Figure 2 shows the noise density referred to the input, which is the
output noise density over the transimpedance at each frequency.

.. figure:: noise.png

   Figure 2. Input-referred noise density, high range (run C, tt).

Figure 3 shows the step response in both ranges, each step sized to stay
within 1 % of linear.

.. figure:: step.png

   Figure 3. Step response, 1 uA in the high range and 5 uA in the low
   range (run C, tt).

Figure 4 shows the two-pulse run of the recovery row. The right-hand panel
lays the small return after the large one over the isolated small return.

.. figure:: recovery.png

   Figure 4. Two-pulse recovery, 1.4, 70 and 1.4 uApp returns, high range
   (run C, tt).

Figure 5 shows the supply rejection against the ripple frequency, with
ripple on VDD alone and on VSS alone against the board's ground. At low
frequencies the filter capacitor, returned to the TIA's rail, keeps REF
moving with TIA_OUT. Above a few MHz the ripple moves IN against the
photodiode's quiet cathode, and the rail's low-pass, about 30 MHz, holds it
down. In the high range the VDD curve peaks near 60 MHz at tt (50 to
71 MHz over the corners), and the VSS curve peaks at 473 MHz at tt (355 to
668 MHz, run A). VSSQ returns through its two bond wires in this run. The
grey line is the 200 uA/V limit of the project rows.

.. figure:: supply_rejection.png

   Figure 5. Supply rejection referred to the input, high range, on VDD
   (upper) and VSS (lower) at the five corners (run C).

Figure 6 shows the gain of a 3 ns return against its amplitude, relative to
a small return, at tt and at the corners of the lowest and highest 1 dB
point.

.. figure:: compression.png

   Figure 6. Compression of 3 ns returns in both ranges (run C).

Figure 7 shows the height of a 1.4 uApp return at each delay after a
700 uApp return. The dotted curve measures it from the quiet baseline and
so includes the baseline shift.

.. figure:: overload.png

   Figure 7. Small returns after a 700 uApp return, high range (run C).

Figure 8 shows the high-range transimpedance and the range ratio against
DC photocurrent at the five corners, with the specification's windows.

.. figure:: ambient.png

   Figure 8. Transimpedance and range ratio against DC photocurrent
   (run C).

8. Drawn core
-------------

The core holds the inverter with its tail and MOS bypass, the feedback
bank, the input limit, the filter and gain1. They are placed and routed
together, so that IN and TIA_OUT stay short and their wiring is extracted
with the devices. The five feedback units lie in one row in one orientation
with dummies at both ends, and the bank's rows sit in an n-well with an
n-tap ring on VSSQ. The input limit lies beside the switch column, in the
range switch's well extended down. gain1's pair is common-centroid with
dummies, in its own deep n-well tied to the tail, and its loads are
interdigitated. Each filter MIM has its top plate on REF. The inverter's
NMOS and PMOS share one deep n-well, so the NMOS has its own p-well on TAIL.

The TIA's rail is fed by ten res_high_po units of 5.73 um by 2 um in
parallel (about 15 Ohm) to the right of gain1's tail. Its decoupling, to
the right again, is an array of 36 stacked MIM pairs, each a
cap_mim_m3_1 of 50 um by 50 um under a cap_mim_m3_2 of 48 um by 50 um, so
about 350 pF. The middle plates (metal 4) form VDD_TIA, and the metal 3
bottom plates and metal 5 top plates form VSSQ. The bottom plates are one
metal 3 sheet, which carries the VSSQ pin and shields the rail from the
substrate. The decoupling joins VDD_TIA and VSSQ through cut arrays along
the plate edges, because a single cut in its return would add several ohms
in series with the 350 pF. The array takes about 114,000 um² of
the core (its 6 by 6 sites at a pitch of 58 um by 52 um). VDD and VSSQ
reach the core in metal 5. The core's figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Size
     - 706.93 um x 340.40 um
     - E
   * - Area
     - 240,635 um²
     - D
   * - DRC, the kit's KLayout deck and Magic
     - no violation
     - D
   * - LVS against ip/core.spice
     - match, 134 devices and 11 ports
     - D

The DRC check runs neither the density rules, for which the core cell is
not marked, nor the antenna rules.

The core's own configuration extracts it with wire resistance (29,544
resistors and 17,783 fF of wiring, run D), because its rows judge the
rail's feed and return paths. Its testbenches load gain1 with gain2, return
VSSQ to the board through two bond wires of 1.5 nH and 0.15 Ohm each, and
apply ripple to one chip rail at a time against the board's ground. The
supply rows read G1P - G1N per volt of ripple from 10 MHz to 1 GHz,
referred to the input by the core's own 10 MHz transimpedance. Their
150 uA/V is the core's share of the chain's 200 uA/V. The core's rows are
listed below, from run D at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 24 8 12

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Unit
     - Source
   * - Transimpedance, high range, IN to G1P - G1N, gain1 biased from a
       diode
     - 72 to 84
     - 78.13
     - 74.37 (ff_hot), 81.89 (ss_cold)
     - dBOhm
     - RC extracted, D
   * - Supply rejection on VDD, largest from 10 MHz to 1 GHz
     - 150 max
     - 84.1
     - 107.5 (ff_cold)
     - uA/V
     - RC extracted, D
   * - Supply rejection on VSS, largest from 10 MHz to 1 GHz
     - 150 max
     - 46.5
     - 55.6 (ff_cold)
     - uA/V
     - RC extracted, D
   * - Drop across the rail's feed, judged at ss_cold only
     - 30 max
     -
     - 25.4 (ss_cold)
     - mV
     - RC extracted, D

The drop row is judged at ss_cold alone, where the inverter stack has the
least headroom. At the other corners the same bench prints 27.5 mV (tt),
30.26 mV (ss_hot), 24.4 mV (ff_cold) and 27.1 mV (ff_hot, run D). The
chain's supply rejection bench prints 30.96 mV at ss_hot (run A) and up to
36.4 mV at the crossings with high passives (run F), as section 5.2 gives.
No row judges the drop at those corners, so these figures above 30 mV are
printed only. One metal 3 element of the VDD_TIA strap from the feed to
the inverter exceeds the 0.3 Ohm that any element of the rail's paths may
hold in an RC extraction. No row reads it, and it stands on the list of
open items.

.. figure:: core_layout.png

   Figure 9. The drawn core (make layout-png, run E).

9. Error and noise model
------------------------

The model describes the chain by its equations. The photocurrent reaches
TIA_OUT through T(s). The TIA's feedback carries at most a limit current.
The excess charges the input node, which keeps less of it as its
junctions turn on, so the stored charge q saturates as store tanh(Q /
store) in the excess charge Q, and it drains with the time constant
tia_drain through the input limit. The feedback carries the limit until
that charge has drained, and on release it falls back to the
photocurrent with its own time constant, tia_release. A 700 uApp return
therefore holds TIA_OUT at the depth that the limit sets, where a linear
TIA_OUT would follow the whole return down. While the input holds charge,
the inverter's tail node sinks. When the TIA leaves its limit, TIA_OUT
carries a tail in proportion to the time integral of that charge, which
decays as the tail node recovers.

The TIA's local rail, VDD_TIA, is a state of the model, one pole set by
its feed resistor and decoupling. While the TIA is held at its limit its
supply current falls with the stored share q / store, and the rail rises
by a few mV. TIA_OUT carries a share of the rail, tia_follow, and REF
follows TIA_OUT through the filter's low-pass F(s) and the rail through
the filter capacitor, which returns to it. The gain stages see
u = g0 (TIA_OUT - REF), limit it as clip tanh(u / clip) and add their own
poles G(s).

::

   TIA_OUT = T(s) i_feedback + tail + tia_follow VDD_TIA
   REF     = F(s) TIA_OUT + (1 - F(s)) VDD_TIA
   out     = G(s) clip tanh(g0 (TIA_OUT - REF) / clip)

At each corner the model bench fits T, F and G as pole-residue functions
to AC runs of the extracted chain in both ranges. The gain stages' clip
level is fitted to single returns of 20 and 35 uApp, which compress the
gain stages and leave the TIA linear. The TIA's limit, stored charge,
drain, release and tail, the rail's pole and rise, and tia_follow are
fitted to single returns of 300 uApp, 500 uApp, 1 mApp and 1.4 mApp, two
on each side of the judged 700 uApp return, whose testbench also records
VDD_TIA and REF. tia_follow is an empirical share, not a physical gain.
It reads 2.0 to 5.3 at tt, ss_cold, ss_hot and ff_cold and 0.016 at ff_hot
(run A). The noise density comes from .noise and the offset sigma from ten
fixed mismatch seeds. No case that the bench judges is a fit stimulus.

The bench then repeats the transistors' judged runs with the model and
with a linear control, the same chain with no limit, clip, tail or rail.
The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 56 18

   * - Figure
     - Case
     - Row
   * - recovery_error_pct
     - 1.4 uApp return 20 ns after the start of a 70 uApp return, peak
       over the quiet baseline, error over the transistors' value
     - model_agreement
   * - recovery_8ns_error_pct
     - the same, 8 ns after
     - none
   * - overload_error_pct
     - 1.4 uApp return 10, 15 and 20 ns after the end of a 700 uApp
       return, peak 2 to 8 ns after its start over the quiet baseline,
       largest error over the transistors' isolated amplitude
     - model_overload (project)
   * - linear_error_pct, linear_8ns_error_pct, linear_overload_error_pct
     - the same three errors of the linear control
     - none
   * - recovery_ratio
     - the model's own ratio of the 20 ns case to its isolated return
     - model_recovery (project)
   * - dead_time_ns
     - the gap after the end of a 700 uApp return beyond which a 1.4 uApp
       return is detected with 99 % probability, from 400 noise records
       at each gap of the sweep
     - none

10 ns after the end of a 700 uApp return the transistors' small return
reads 10.1 mV at tt and 9.7 mV at ss_cold, against 14.0 mV and 16.4 mV
isolated (run A), and its error is taken over the isolated amplitude. The
peak is read from 2 ns after the small return's start, because at the slow
corners the large return's own falling edge still reaches into the first
nanoseconds after a 10 ns gap.

The return train holds 5,000 laser shots at a 1 us period, 500 for each of
ten parts, which carry the offsets of the ten mismatch seeds. Each shot
holds two 1.4 uApp returns and up to two larger ones, log-uniform from 2.8
to 70 uApp, no closer than 20 ns to each other, with noise shaped by the
.noise density. One percent of all returns, drawn from the larger ones,
are raised to 700 uApp, ten times the largest of the specification, and a
further 1.4 uApp return is placed 5 to 20 ns after the end of each. Each
part sets its threshold 0.7 uA above its baseline, measured over 2 us of
quiet output before the first shot. A return is detected when the output
crosses the threshold upwards within 15 ns of its start, and any other
upward crossing is a false alarm. Each corner of run A runs 15,113
returns in 5.02 ms, with 10,000 regular returns of 1.4 uApp, 150 returns of
700 uApp, 288 small returns that follow one within 1 us and the 150 placed
just after one.

The model's figures at each corner are listed below, all from run A. The
dead time and the detection figures without a limit are model figures
and printed only.

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 9 9 9 9 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
   * - Small return after 700 uApp, model against transistors
       (model_overload)
     - 10 max
     - 0.32
     - 1.11
     - 1.80
     - 1.24
     - 1.57
     - %
   * - The same, linear control
     -
     - 13.3
     - 18.8
     - 8.9
     - 17.1
     - 22.0
     - %
   * - Two-pulse recovered amplitude, 20 ns, model against transistors
       (model_agreement)
     - 10 max
     - 0.51
     - 0.32
     - 0.55
     - 0.31
     - 0.30
     - %
   * - The same, linear control
     -
     - 0.004
     - 0.75
     - 0.02
     - 0.19
     - 0.05
     - %
   * - Two-pulse recovered amplitude, 8 ns, model against transistors
     -
     - 2.6
     - 2.3
     - 1.3
     - 2.8
     - 1.6
     - %
   * - The same, linear control
     -
     - 2.1
     - 1.2
     - 0.7
     - 2.3
     - 1.4
     - %
   * - Two-pulse ratio of the model, 1.4 uApp 20 ns after 70 uApp
       (model_recovery)
     - 0.8 to 1.2
     - 0.971
     - 0.977
     - 0.978
     - 0.962
     - 0.964
     -
   * - Detection of 1.4 uApp returns (stretch)
     - 99 min
     - 100
     - 100
     - 100
     - 100
     - 100
     - %
   * - Detection of the 288 that follow a 700 uApp return within 1 us
     -
     - 100
     - 100
     - 100
     - 100
     - 100
     - %
   * - Detection of the 150 placed 5 to 20 ns after the end of a
       700 uApp return
     -
     - 95.3
     - 68.7
     - 95.3
     - 83.3
     - 100
     - %
   * - Dead time after the end of a 700 uApp return, 99 % detection
     -
     - 6.5
     - 9.75
     - 6.75
     - 8.0
     - 4.75
     - ns
   * - False alarms (stretch), none counted in 5.02 ms
     - 1e-4 max
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1/ns
   * - TIA limit
     -
     - 149
     - 135
     - 127
     - 181
     - 167
     - uA
   * - Stored input charge
     -
     - 0.37
     - 0.49
     - 0.37
     - 0.43
     - 0.34
     - pC
   * - Drain time constant of the stored charge
     -
     - 20.0
     - 73.5
     - 10.6
     - 13.7
     - 1.9
     - ns
   * - Release time constant
     -
     - 0.13
     - 0.10
     - 0.16
     - 0.10
     - 0.13
     - ns
   * - TIA tail time constant
     -
     - 1.1
     - 2.8
     - 1.6
     - 15.8
     - 5.6
     - ns
   * - Rail time constant
     -
     - 6.4
     - 10.5
     - 8.6
     - 4.3
     - 3.6
     - ns
   * - Rail rise with a full store
     -
     - 4.9
     - 8.3
     - 5.4
     - 5.2
     - 4.4
     - mV
   * - Share of the rail in TIA_OUT (tia_follow)
     -
     - 4.40
     - 2.03
     - 4.09
     - 5.31
     - 0.016
     -
   * - Clip level of the gain stages, differential
     -
     - 110
     - 90
     - 127
     - 94
     - 130
     - mV
   * - Transimpedance, high range, 10 MHz
     -
     - 80.19
     - 81.53
     - 81.58
     - 78.76
     - 78.68
     - dBOhm
   * - Largest fit error against the AC runs, 100 kHz to 3 GHz
     -
     - 2.0
     - 1.6
     - 2.6
     - 1.4
     - 2.0
     - dB
   * - Low-range step, largest departure from its final value after 20 ns
     -
     - 0.48
     - 0.27
     - 0.15
     - 0.50
     - 1.22
     - %
   * - Input-referred noise of the train, 100 kHz to 1 GHz
     -
     - 55.2
     - 41.9
     - 53.0
     - 54.9
     - 68.0
     - nA rms
   * - Offset sigma, ten seeds
     -
     - 0.28
     - 0.23
     - 0.24
     - 0.34
     - 0.36
     - uA
   * - CPU time of the model bench
     -
     - 88
     - 89
     - 86
     - 91
     - 84
     - s

The project row model_overload is met at every corner, at 1.80 % at
worst (ss_hot). The linear control misses it by 13.3 to 22.0 % at tt,
ss_cold, ff_cold and ff_hot, but by only 8.9 % at ss_hot, which is inside
the row's 10 %. At ss_hot the row therefore does not tell the model from
a linear one. At the two-pulse cases the linear control lands as close
as the model does, so those figures alone cannot tell the two apart
either. The 8 ns error comes from T(s), whose undershoot 7 to 10 ns after
a return's start is deeper than the transistors'. The fit error against
the AC runs reaches 2.6 dB at ss_hot.

After the end of a 700 uApp return a 1.4 uApp return is detected with
99 % probability once the gap exceeds the dead time, 6.5 ns at tt and
9.75 ns at ss_cold, the longest of the five corners. Of the returns
placed 5 to 20 ns after the end of one, 68.7 % are detected at ss_cold
and 95.3 % at tt.

The low-range figure carries the doublet of the tail bypass and its
cancelling branch, which the specification's overshoot rows read in their
settled window. The threshold of 0.7 uA sits 10 to 17 times the rms noise
of the train above the baseline, so the detection and false-alarm figures
are set by the wake of the larger returns. 20 ns after a 70 uApp return a
1.4 uApp return is 0.34 mV short of its isolated 14.03 mV at tt, on the
transistors of the model bench's two-pulse run, against about 7 mV
between the return's peak and the threshold. Every one of the 288
regular small returns that follow a 700 uApp return within 1 us is
detected at every corner. The baseline shift that the return leaves (0.17 uA at tt,
section 5.4) stays inside the margin.

10. Four-channel array
----------------------

gretil4 places four channels on one bias block and one supply. The bias
block sends each channel its own copies of the three line currents (TIA
tail, gain-stage tails, buffer), and each channel rebuilds its gate lines
in channel_bias, with the low-pass filters and decoupling of the single
channel. Currents are distributed and gate voltages are not, so the drop
along the array's rails does not reach the tail currents. The single
channel gretil is built from the same cells (one bias, one bias_copy and
one channel), so every row of the single channel judges the circuit that
the array repeats. The cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Cell
     - Ports
     - Function
   * - bias
     - IBIAS VB_P GEN_D VDD VSS
     - reference diode, VB_P line, dVGS/R generator with its own cascode
       bias
   * - bias_copy
     - VB_P GEN_D I_TIA I_GAIN I_BUF VDD
     - one channel's three PMOS current copies
   * - channel_bias
     - I_TIA I_GAIN I_BUF VB_TIA VB_GAIN VSS
     - the channel's diodes, the VB_TIA and VB_GAIN low-pass filters and
       the gate-line decoupling. The buffer line's diode node is VB_BUF
       itself.
   * - channel
     - IN OUTP OUTN RANGE I_TIA I_GAIN I_BUF VDD VSS VSSQ
     - channel_bias, core, gain2 and output_buffer, with the estimated wire
       loads outside the core
   * - gretil4
     - see the pin table below
     - bias, four bias_copy and four channel instances, each a separate
       instance so that mismatch draws differ, and an estimate of 0.2 Ohm
       of VDD and of VSS rail between neighbouring channels

The split of the bias block changed no figure of the single channel
beyond the mismatch draws. In ``signoff sim signoff/gretil.toml`` of the
chain benches at tt on the schematic, before the split (commit bd272a2) and
after it (commit 165b162), every printed figure agreed within 0.3 %, apart
from baselines of order 1e-11 V and the mismatch samples, whose draws moved
with the instance names. The supply power rose by 0.016 mW (5.8523 against
5.8367 mW) for the generator's own cascode bias line of 10 uA.

The pins of gretil4 are listed below. Each channel keeps its own quiet
return, because a shared one would carry every channel's decoupling
current.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - IN1 to IN4
     - input
     - Photodiode anodes of channels 1 to 4
   * - OUTP1, OUTN1 to OUTP4, OUTN4
     - output
     - Differential outputs of channels 1 to 4
   * - RANGE
     - input
     - Static range select, shared by the four channels
   * - IBIAS
     - input
     - 50 uA reference current into the pin, fed from VDD
   * - VDD, VSS
     - supply
     - Shared supply and ground. Channel 1 sits next to the bias block
       and the pads.
   * - VSSQ1 to VSSQ4
     - ground
     - Quiet returns of the four TIA rails, each bonded on its own to the
       board's ground where the photodiode cathodes return

The array's testbenches supply VDD and VSS through two bond wires each
(1.5 nH and 0.15 Ohm each) and each VSSQ through one, with the photodiode
cathodes, the comparator loads and the reference current on the board's
ground. The array's rig therefore still bonds each VSSQ once, against the
two wires of the pin table and of the single channel's testbenches, and
is to be moved to two. The array simulates the core's schematic, because with the core's
extraction its configuration ran over its budget of 6 minutes (415 s on
8 cores in ``signoff run signoff/array.toml`` at commit 87d292f). The rows of
signoff/array.toml are listed below, from run H at the five corners. Every
row is met.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 22 12

   * - Parameter
     - Limit
     - tt
     - Worst (corner)
     - Unit
   * - Transimpedance, high range, channel farthest from 80 dBOhm
     - 78 to 82
     - 80.19
     - 78.67 (ff_hot), 81.59 (ss_hot)
     - dBOhm
   * - Range ratio, channel farthest from 14 dB
     - 13.6 to 14.4
     - 13.99
     - 13.92 (ss_cold), 14.09 (ff_hot)
     - dB
   * - -3 dB bandwidth, high range, slowest channel
     - 150 min
     - 323
     - 285 (ss_hot)
     - MHz
   * - Spread of the four high-range transimpedances
     - 0.1 max
     - 0.003
     - 0.005 (ff_cold)
     - dB
   * - Isolated 1.4 uApp return at the outputs, smallest channel
     - 7 min
     - 14.7
     - 12.1 (ff_hot)
     - mV
   * - Crosstalk rejection, smallest of the twelve channel pairs
     - 40 min
     - 67.5
     - 61.1 (ss_cold)
     - dB
   * - Crosstalk of a 70 uApp return on channel 2, referred to the
       victim's input
     - 0.35 max
     - 0.017
     - 0.031 (ff_cold)
     - uA
   * - 1.4 uApp returns on channels 1 and 3 with a coincident 70 uApp
       return on channel 2, over their value without it
     - 0.9 to 1.1
     - 1.003
     - 1.008 (ff_cold)
     -
   * - Supply power per channel at 1.80 V, bias and reference included
     - 12 max
     - 5.53
     -
     - mW

Crosstalk is measured with every victim idle. A 70 uApp return on
channel 2 is followed more than 100 ns later by a 700 uApp return, and each
victim's largest output within 100 ns of each is referred to the victim's
input by its own 10 MHz transimpedance. The 700 uApp figure is
0.24 uA at worst (ff_cold), printed without a limit. With 10 fF
between neighbouring inputs, which belongs to the package and the
photodiode array, the smallest rejection falls to 43.9 dB at worst
(ss_cold), also printed only. Both figures are from run H.

Figure 10 shows the own transimpedance of the aggressor and its transfer
to the victim for the pair with the smallest rejection over the five
corners, from the datasheet's AC bench of the array on the extracted core
(run C). That pair is from channel 4 to channel 1 at ff_cold, with a
rejection of 59.8 dB.

.. figure:: array_crosstalk.png

   Figure 10. Own and crosstalk transimpedance of the worst pair (run C).

11. Runs
--------

The runs that made the figures of this datasheet are listed below. Each
runs from the project's root after ``make layout``, and every one was made
at commit 3d6d466. Runs A, D, F and H come from one CI run (``.ci/run``) on
a clean clone, which took 1071 s on 8 cores while ``make datasheet``
(run C) ran beside it, and every configuration ended in SIGNOFF PASS.
Runs B, C and E were made in a working tree whose design files were those
of 3d6d466. Extracted runs simulate the core's capacitance extraction, and
run D also its extraction with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 64 12 18

   * - Run
     - Command
     - Commit
     - Corners
   * - A
     - ``signoff run signoff/gretil.toml``, the extracted core, with the
       model bench
     - 3d6d466
     - five, with 30 mismatch samples where a row has them
   * - B
     - ``signoff sim signoff/gretil.toml ac noise offset step recovery
       supply_step ambient powerup gain_stages supply_rejection ambient_ac
       bias_step overload --schematic --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot -j 6``
     - 3d6d466
     - five
   * - C
     - ``make datasheet``, which runs ``signoff sim bench/datasheet.toml
       BENCH --corner CORNERS --samples 0 -j 3`` for each datasheet bench
       and draws the figures from the raw files
     - 3d6d466
     - as each figure states
   * - D
     - ``signoff run signoff/core.toml`` (DRC, LVS, the RC extraction, the
       core's rows and its two planted faults)
     - 3d6d466
     - five for the core's rows, none for DRC and LVS
   * - E
     - ``make layout-png``, and the bounding box of build/gds/core.gds
       read with KLayout's Python module
     - 3d6d466
     - none
   * - F
     - ``signoff run signoff/crossings.toml``
     - 3d6d466
     - six crossings
   * - H
     - ``signoff run signoff/array.toml``, the four-channel array on the
       core's schematic
     - 3d6d466
     - five
