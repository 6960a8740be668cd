Gretil design failures
======================

1. Failures and fixes
---------------------

Each failure met while the first cut of the channel was designed is listed
below with its cause and its fix. The figures come from ``signoff sim`` runs
of the named bench at the named corner, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - tia_feedback
     - zt_high at ss_cold was about 30 % high in tia_block. The first
       transmission gates (NMOS 10 um, PMOS 20 um) reached about 1.5 kOhm
       near 0.9 V at 1.71 V.
     - Low-threshold PMOS at four times the width. The replica gate is now
       283 Ohm at ss_cold and 119 Ohm at tt.
   * - tia_feedback
     - The segment in series with Rp could not be short enough on 2.85 um
       units, because the head alone is about 115 Ohm against the 85 Ohm
       that cancels 1/gm.
     - Units of 5.73 um width, with the segment at the generator's minimum
       length of 0.5 um.
   * - tia_inverter
     - bw_high was 161 MHz at tt in tia_block with a 400 um PMOS, a 160 um
       NMOS and a 32 fF Cf, since the loop gain was low and Cf over-damped
       the loop.
     - PMOS 300 um, NMOS 120 um, no Cf, and a 52 pF MOS bypass on the tail,
       which lets the NMOS add gain above about 100 MHz (265 MHz).
   * - tia_feedback
     - Low-range overshoot reached 12 % at ss_cold with Cp of 50 fF.
     - Cp of 98 fF with the tail bypass. The chain's worst is now 7.5 % at
       ff_hot.
   * - gain1, gain2
     - The tails were in triode at ss_cold, because the pairs sat too high
       above the 0.86 V input with their bodies at VSS.
     - Pair bodies tied to the tail (in their own deep n-well), and wider
       tails at L = 4.
   * - gain1, gain2
     - With L = 1 tails the current followed the tail drain voltage and the
       gain moved by 0.5 dB over the corners.
     - L = 4 tails and VB_GAIN diode.
   * - gain1
     - gain1's pole fell to 410 MHz and its load on TIA_OUT grew to 0.37 pF,
       from the Cgs of gain2's L = 0.5 pair.
     - gain2's pair at L = 0.25.
   * - gain1
     - Offset sigma at gain1's input was 1.5 mV at L = 0.35 in 10 samples.
     - Pair at L = 0.5 and W = 160 um (1.04 mV).
   * - bias
     - The supply step pulled the generator's loop node through M2's drain
       junction.
     - Cascode on M2 and a MIM on the M2 gate.
   * - bias
     - zt_high had a sigma of 0.55 dB over 30 mismatch samples at tt (ac),
       from the generator's 3.5 um2 density device M1, whose offset against
       the 88 mV dVGS moves every tail current.
     - M1 and M2 at L = 1 with twice the width, the PMOS mirrors at L = 2,
       and the density ratio set to 30 to keep the level (0.30 dB).
   * - gain1
     - In the first whole run zt_high was 77.998 dBOhm at ff_cold, below the
       78 dBOhm limit, with 79.88 dBOhm at tt.
     - gain1's tail trimmed to 18.5 units, so the typical level is
       80.1 dBOhm and the corners sit 0.24 dB and 0.29 dB inside the window.
   * - output_buffer
     - The error amplifier's pfet_01v8 mirror needed 1.2 to 1.46 V, which
       pushed its pair into triode at ss_cold (42 mV common-mode error).
     - pfet_01v8_lvt mirror, W = 16 um, L = 4 um.
   * - output_buffer
     - The L = 4 floor sinks mirrored from the L = 1 unit carried 63 uA
       instead of 40 uA at ss_cold (reverse short-channel effect), which cut
       the open-loop margin.
     - Floor sinks resized to about 30 uA.
   * - output_buffer
     - A tail of five stacked units left its lower devices in triode.
     - A single 10 uA unit.
   * - output_buffer
     - With 1 kOhm level shifts the bandwidth was 800 MHz at tt and 600 MHz
       at ss_cold.
     - 350 Ohm level shifts and more loop current.
   * - output_buffer
     - Offset sigma was 1.61 mV at ff_hot from narrow resistors carrying the
       large loop current.
     - Level shifts 12 um and degeneration 8 um wide (0.89 mV).
   * - benches
     - In ngspice control lines ``<`` and ``>=`` are read as redirections,
       so a ringing figure came out empty.
     - The operators ``lt`` and ``ge``.
   * - benches
     - A measure of the first analysis is not in scope after ``reset`` and
       a second analysis, so range_ratio_db had no value.
     - The first plot's figures are read with their plot name (``ac1.``).
   * - gain_stages
     - The block bench stepped its supplies at 300 ns, in the middle of the
       large return, and read a recovery ratio of 1.005.
     - The supply step was taken out of that bench. The top-level
       supply_step bench carries both ringing rows (1.000 now).
   * - supply_step
     - Read from the start of the supply edge, the ringing figure on
       VB_GAIN was 37 to 69 %, because the feedthrough during the 1 ns edge
       crosses the final value and was counted as ringing.
     - Both ringing figures are read from the end of the supply edge. The
       loop's phase margin, from a scratch run of the final bias block with
       the loop broken at the generator's drain node, is 72 to 73 degrees
       with a unity-gain frequency of 3.7 to 4.6 MHz at the five process and
       temperature corners (passives typical in that run).

2. Failures of the corner and layout work
-----------------------------------------

The failures below were met while the corners and crossings were closed and
the core was drawn. Figures come from ``signoff sim`` runs of the named bench
(``bench/crossings.toml`` for the crossings), or from ``signoff run
signoff/core.toml`` for the layout, as noted.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - gain1
     - With the pair at L = 0.15 and w = 384 um, gain1 spread from 5.23 dB
       (ss_cold) to 4.03 dB (ff_hot) in gain_stages. The short device's
       drain conductance (gm/gds 9 at ff_hot, 18 at ss_cold) moves a gain
       of 1.6 by about 0.6 dB.
     - Pair at L = 0.25, w = 384 um (gm/gds 46 to 60), near weak inversion
       at gm/Id 22.6.
   * - bias
     - gain1 fell to 2.18 dB at ss_hot_rclow with the first new generator,
       because its pfet_01v8 feed needed 1.54 V of source-gate voltage, which
       put the cascode and M2 in triode at 1.71 V.
     - Low-threshold feed and copy at L = 20 (GEN_D at 0.63 V at ss_cold).
   * - gain1, gain2
     - gain1 was 0.18 dB lower at ss_cold than at ss_cold_highvdd, because
       the lvt L = 4 tail carried 2.2 % less current at its 0.29 V drain than
       the diode at 0.59 V.
     - nfet_01v8 tails and VB_GAIN diode at L = 8 (0.10 dB).
   * - bias
     - gain1 was up to 0.29 dB low at the cold corners with the generator's
       M1 deep in weak inversion, whose dVGS is then proportional to absolute
       temperature while the pairs' gm/Id falls faster at cold.
     - M1 at 0.17 uA per square (w = 1600 um, L = 2), and M2's own current
       left out of the copy into the VB_GAIN diode, which pulls the cold and
       high-resistor corners down.
   * - bias
     - The zt_high mismatch sigma was 0.079 dB at ff_cold with an lvt feed
       of w = 48, L = 12 and an eight-times copy.
     - Feed w = 60, L = 20, copy ratio 4, M1 at 1600 um2 and a 40 uA density
       feed (0.068 dB at ff_cold, 30 samples).
   * - gain2
     - gain1's pole fell to 380 MHz and bw_high to 140.1 MHz at
       ff_hot_rchigh with gain2's pair at w = 288 um.
     - gain2's pair at w = 192 um (gain1 pole 463 MHz).
   * - tia_inverter
     - More tail current lowered bw_high instead of raising it (127.4 MHz at
       2.0 mA, 121.6 MHz at 3.2 mA, ff_hot_rchigh, 25 fF across the
       inverter). The high range is a one-pole loop set by Rf and the
       feedback capacitance over the loop gain, and more current at the same
       widths raises the output conductance faster than gm.
     - Loop gain raised instead: the NMOS at L = 0.2 (gds 2.70 to 0.87 mS at
       ff_hot_rchigh) and the tail lowered to 1.79 mA, which also restores
       the tail's headroom at ss_cold.
   * - tia_feedback
     - The first drawn core gave bw_high 130.3 MHz at ff_hot_rchigh and
       166.5 MHz at ss_hot. The open range switch's OUT and NP2 strips lie
       side by side (46.7 fF extracted), and in the high range NP2 hangs on
       IN through Cp, so that capacitance acts across Rf. The device model
       carries no drain-source capacitance of an off switch.
     - Range switch 20 and 160 um (NMOS and PMOS) instead of 80 and 240 um,
       replica a quarter of it.
   * - tia_feedback
     - overshoot_low reached 12.3 % at ss_hot_rclow with the VDD-returned
       filter and 13.3 % with the L = 0.2 NMOS. The tail bypass adds a
       pole-zero doublet near 25 MHz, whose slow tail of 4 to 10 % adds to
       the peak.
     - A cancelling branch (18.4 kOhm and 288 fF in series) beside Rp and Cp
       of 162 fF (6.85 % worst at the crossings on the schematic).
   * - tia_feedback
     - ambient_ratio fell to 0.911 at ss_cold with a balanced smaller range
       switch. The replica is in series with Rf, and a balanced transmission
       gate gets stronger as the bank's level falls under DC photocurrent.
     - PMOS-heavy switch and replica (0.978 to 1.052 over the corners and
       crossings).
   * - layout
     - Magic's LU.3 failed on the 75 um fingers of the MOS bypass, and LU.2
       on the 46.5 um TIA tail fingers and the 140 um gain1 tail fingers.
     - Bypass in three rows of 40 fingers of 25 um, TIA tail in 16 fingers,
       gain1 tail in four rows of ten 28 um fingers, with the schematics
       refingered to match.
   * - layout
     - The segment at l = 0.5 failed Magic's P+ poly.1a on a 0.01 um sliver of
       the kit generator's own shape.
     - Segment at l = 0.7, which also centres the range ratio.
   * - layout
     - Nets were open where a via box was under one cut, because Magic writes
       no via2 cut into a 0.26 um box.
     - The drawing helper grows every via box to one cut and its metals to
       the enclosure rules.
   * - layout
     - LVS found half the gate fingers of the l = 0.15 switches and the
       l = 0.25 gain1 pair floating, because below l = 0.26 the generator
       contacts alternate fingers at alternate ends.
     - Both gate rows joined round the side of each such device.
   * - layout
     - LVS reported gain1's lower pair row reaching TAIL only through the
       p-well.
     - The TAIL spine starts at the pair rows' own bands.

   * - tia_feedback
     - The range ratio left its window under DC photocurrent at 1.71 V and
       cold (13.73 dB at 30 uA at ss_cold, 14.57 dB at 20 uA at
       ss_cold_rclow, extracted). The replica switch sat at the TIA_OUT end,
       whose level falls by the photocurrent times Rf in the high range
       only, and its PMOS alone conducts there.
     - Both switches at the IN end of their branches (13.92 to 14.28 dB at
       15 and 30 uA over the eleven corner sets, extracted). An n-well tie to
       TIA_OUT was tried first and cut bw_high to 136 MHz at ff_hot_rchigh.
   * - supply_step
     - The VB_GAIN ringing figure read its final value 3 us after the step,
       before VB_GAIN had settled (time constant about 2.3 us), so it printed
       the decay slope and would have missed a loop that rings at 130 kHz.
     - The row reads the bias_step bench, which runs for 45 us.

3. Rows at the corners and crossings
------------------------------------

In the whole run at every corner (``signoff run signoff/gretil.toml`` at
commit f2c138e, extracted core) every row that has a bench is met. The
model rows, added with the model bench, are met in the whole run at commit
f743707.

The first run of ``make crossings``, on the schematic of the first cut,
missed the rows below. Each is now met on the extracted core in
``signoff run signoff/crossings.toml`` at commit f2c138e.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - Row
     - First cut
     - Crossing
     - Now
     - Cause and fix
   * - zt_high
     - 77.92 dBOhm
     - ss_cold_rclow
     - 78.61 to 81.36 dBOhm over the six
     - Moderate inversion in the gain stages. Pairs near weak inversion
       and the generator's uncopied M2 share (section 2).
   * - gain1_gain
     - 3.57 dB, 4.83 dB
     - ss_cold_rclow, ff_hot_rchigh
     - 4.25 to 4.44 dB
     - As zt_high.
   * - gain2_gain
     - 2.58 dB
     - ff_cold_rchigh
     - 2.22 to 2.41 dB
     - As zt_high.
   * - bw_high
     - 146.3 MHz
     - ff_hot_rchigh
     - 158.3 MHz
     - Loop gain lost to the L = 0.15 NMOS's output conductance, and later
       the range switch's strip coupling. NMOS at L = 0.2 and 102 um, and a
       smaller switch (section 2).
   * - overshoot_low
     - 11.4 %
     - ss_hot_rclow
     - 3.30 % at worst (ss_hot_rclow)
     - The tail doublet's slow tail added to the peak. Cancelling branch
       and a larger Cp (section 2).

The long transients were run once at the six crossings by ``make crossings``
at commit f2c138e on the extracted core, outside CI, and the bias_step bench
with them. Every row that they print is met there. The worst figures were
noise 68.9 nA (ss_hot_rclow), recovery ratio 0.961 (ss_hot_rclow), the
isolated small return 11.67 mV (ff_hot_lowvdd), output common mode 0.988 to
1.110 V, common-mode ringing 0.002 %, VB_GAIN ringing 0.04 %
(ff_hot_lowvdd), ambient ratio 1.003 to 1.054, and a power-up error of
0.0002 % on VB_GAIN and 0.0004 mV on the output common mode. The supply
step's peak, referred to the input, was 10.6 to 16.7 uA. The offset bench
ran without mismatch there, so it gives no sigma.

4. Plan targets not reached
---------------------------

The targets below come from the plan's budgets and its layout rules. The
specification's limits are met without them, as section 3 shows. Figures
name the bench that made them at commit f2c138e, on the schematic unless
they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Target
     - Reached
     - Reason
   * - TIA bandwidth of 400 MHz, high range
     - 276 to 353 MHz (tia_block)
     - The inverter's open-loop gain is only about 9 because of the PMOS
       output conductance, and the PMOS gate adds 0.54 pF to the input. The
       extracted chain reaches 207 MHz at ss_hot and 158.3 MHz at
       ff_hot_rchigh against the 150 MHz limit.
   * - Inverter gm of 13 mS at every corner
     - 10.9 mS at ff_hot, 12.7 mS at tt (tia_block)
     - The tail was lowered to 1.79 mA, because more current at the same
       widths lowers the loop gain. The range ratio stays within 0.12 dB of
       its typical value over the corners and crossings (extracted).
   * - TIA output level 1.05 V at tt
     - 1.21 V (0.95 V at ss_cold, 1.45 V at ff_hot)
     - Set by the PMOS. gain1 takes the higher level.
   * - Cf across Rf
     - not placed
     - The NMOS gate-drain overlap and the extracted wiring damp the high
       range (0.35 % overshoot at worst, extracted), and a MIM there only
       costs bandwidth.
   * - gain1 input of 0.2 pF on TIA_OUT
     - 0.45 pF (gain_stages)
     - The pair is 384 um wide to run near weak inversion at L = 0.25.
   * - Pairs and the generator's pair at an inversion coefficient of 0.1,
       the generator at the pairs' length
     - gm/Id at about 0.8 of its weak-inversion value; generator at L = 2
     - 0.1 would take about 4600 um per gain1 device, and the generator's
       matching area at L = 0.25 about 4.9 mA. The corner spread of gain1
       (4.23 to 4.45 dB over eleven corner sets) is met instead.
   * - gain1 within 0.15 dB of its typical gain over the corners
     - -0.06 to +0.16 dB (gain_stages)
     - The project row holds it within 0.35 dB.
   * - Noise share of gain2 and buffer, 10 nA
     - about 27 nA from the buffer alone
     - Follower channel noise and the loop sinks. Three times the follower
       current would meet it, at a cost in power. The extracted chain is at
       42 to 68 nA against the 100 nA limit.
   * - VB_P into the output buffer
     - not used there
     - An error amplifier on a PMOS tail has too little headroom at
       ss_cold, so the buffer runs from VB_BUF alone. VB_P feeds the bias
       block's own mirrors.
   * - Few, long fingers on the MOS bypass and the tails
     - bypass 120 fingers, TIA tail 16, gain1 tail 40
     - The kit's latch-up rules keep every diffusion within 15 um of a tap
       (LU.2, LU.3), so the extracted core holds over 300 devices. One extracted
       recovery run takes about 2 minutes at tt against 20 s on the
       schematic, and the whole sign-off about 9 minutes on 8 cores.
   * - One short layout script
     - about 1,000 lines
     - Most of it is the hand routing of the switch column and of gain1.
   * - Filter units interdigitated with the feedback units
     - filter units in their own row
     - They are 0.69 um units that nothing matches to.
   * - zt_high mismatch sigma of 0.08 dB or less
     - 0.064 to 0.067 dB at ff_cold, ff_hot and ss_hot, 0.091 dB at ss_cold
       (extracted, 30 samples)
     - Every sample stays in 78 to 82 dBOhm at the four extreme corners
       (zt_high_mismatch). ss_cold was not in the first sizing's check.
   * - The low-range doublet moved away from the loop bandwidth
     - kept and cancelled
     - A larger bypass lowers it only in proportion, and a smaller one
       gives back the bandwidth that the NMOS buys. The cancelling branch
       leaves a pair near 19 MHz of +3.8 % at ff_hot and -2.3 % at ss_cold.

5. Failures of the model work
-----------------------------

The failures below were met while the error and noise model and its
planted fault were built. Figures come from ``signoff sim
signoff/gretil.toml model`` at the corner named, or from the transistor
runs named, on the extracted core.
The rows from the replayed wake on come from ``signoff sim
signoff/gretil.toml model -j 1`` at the five corners at commit c0f8f6c,
and from single-return transistor runs at tt, ss_cold and ss_hot made for
the analysis alone.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Part
     - Failure and cause
     - Fix
   * - Run time
     - The first model bench took 176 s of CPU at tt against its budget of
       two minutes. Its return train ran 10 ms at 100 ps through complex
       first-order sections, with noise made by FFTs of an awkward length,
       and its two transients ran at 10 ps steps.
     - Complex pairs run as real second-order sections, the noise FFT takes
       a fast length, a shot holds two small returns (5 ms for 10,000), and
       the transients run at 20 ps. The 20 ps two-pulse run gives the same
       amplitudes within 0.002 % in half the time. ss_cold now takes 53 s.
   * - Clip level and overload tail
     - Taken as the peak of the 70 uApp run (121 mV at tt), the clip level
       held the edge's overshoot rather than the flat top. The tail, fitted
       from 15 ns, followed the 2 mV undershoot just after the return with
       a 1.4 ns decay instead of the slow residue. The recovered amplitude
       was 0.81 % low at tt.
     - The clip level is fitted to the output during the return (112 mV),
       and the tail from 10 ns after its end. The error is 0.17 % at tt.
   * - Low-range doublet
     - The bench took the doublet as the low range's real TIA mode between
       1 and 100 MHz. At ff_cold its share is only 0.2 %, and the fit put
       it at 0.55 MHz or 20.6 MHz with the order, so the bench failed.
     - The model reports the low-range step's largest departure from its
       final value after 20 ns (low_settling_pct), which is the part of the
       doublet that reaches the overshoot rows' settled window, whichever
       mode carries it.
   * - Planted fault
     - The example slip, the TIA tail's gate low-pass bypassed, moved the
       transistors' two-pulse ratio from 0.979 to 0.976 at tt (with the
       MIM on the diode side, and also with the resistor shorted). A
       shorted VB_GAIN resistor left it at 0.979, and the tail's MOS bypass
       cut from the tail 0.970. The 3000 um bypass holds the tail node, and
       what shrinks the small return is the drop of REF.
     - The planted fault moves REF's time constant. filter_input_tap straps
       the filter's input to the second unit from REF, which leaves one
       unit of eight. The two-pulse ratio falls to 0.781 on the transistors
       and 0.780 in the model at tt.
   * - Planted fault, drawn
     - The first slips tried on the filter's sizes (units 6.5 um long,
       units 5.73 um wide, capacitors 5 um long) broke the drawn core. The
       layout script places the capacitors and routes REF from the sizes,
       and the extraction shorted REF to VDD or IN to the substrate.
     - The slip moved to the filter's input tap, a change of one head in
       the script and of three nodes in the schematic, which extracts and
       matches in LVS.
   * - Model fit, replayed wake
     - The clip level and the overload tail were fitted to the 70 uApp
       return from 13.5 to 45 ns after it, the window in which the
       two-pulse comparison reads the small return 20 ns after the same
       return, so model_agreement compared the transistors with a fit to
       themselves (0.16 % at tt). A linear model with no clip and no tail
       lands within 0.16 to 0.56 % there over the corners.
     - The gain stages' clip is fitted to single returns of 20 and 35 uApp,
       and the TIA's limit, stored charge and tail to single returns of
       300 uApp and 1.4 mApp. The 20 ns case is predicted, at 0.41 to
       1.09 % over the corners, and printed beside the linear control.
   * - Gain-stage tail
     - Driven by the transistors' own TIA_OUT - REF after a 700 uApp
       return, the model's gain stages reproduce the transistors' output
       within 1 mV from 2 ns after TIA_OUT has come back through its quiet
       level, against a wake of 20 to 50 mV, at tt, ss_hot and ss_cold.
       The tail fitted to the gain stages was carrying the TIA's wake and
       the error of T(s).
     - The gain stages keep their clip and lose the tail. The tail belongs
       to the TIA, whose inverter tail node sinks while the TIA is held at
       its limit and recovers with about 6.2 ns at tt. TIA_OUT follows
       about 0.2 of that node for every return from 300 uApp to 1.4 mApp.
   * - Read window after overload
     - At ss_hot the small return 10 ns after the end of a 700 uApp return
       was read as the large return's own falling edge (8.3 mV from the
       quiet baseline, in a run of the same bench before the change),
       because the output leaves its clip about 1 ns later than at tt.
     - After overload the peak is read 2 to 8 ns after the small return's
       start, where an isolated return peaks, which reads -11.8 mV there.
   * - 8 ns spacing
     - After a return that stays within the TIA's limit, T(s) undershoots
       by about 0.3 % of the return 7 to 10 ns after its start, where the
       transistors undershoot by 0.15 %, even at 1.4 uApp. More poles in
       the vector fit (up to three pairs and four real poles) moved the
       error about without removing it. The error at 8 ns is 3.0 to 7.4 %
       over the corners and that of the linear control 2.8 to 8.1 %.
     - Printed without a row. T(s) is kept as the AC fit gives it.

6. Failures of the supply rejection work
----------------------------------------

The failures below were met while the TIA got its own rail. Figures come
from ``signoff sim signoff/gretil.toml supply_rejection`` at the five
corners, which ripples VDD alone and VSS alone against the board's ground,
on the extracted core unless they say schematic. The sweeps of the
decoupling were scratch runs of the same bench on the schematic, with a
feed of twelve units.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - tia_inverter
     - With the core of commit 96386fc, ripple on VDD read 802 to
       1030 uA/V from 10 MHz to 1 GHz (899 uA/V near 300 MHz at tt). IN
       follows the inverter's trip point, about 0.95 V per volt of VDD, and
       the photodiode's capacitance to its quiet cathode turns that into
       input current within the channel's bandwidth.
     - The inverter, the feedback bank's switch wells and driver, the tail
       bypass and the filter capacitor moved onto VDD_TIA, fed from VDD
       through about 15 Ohm and decoupled with about 350 pF to VSSQ. The
       rail's corner is about 30 MHz. VDD now reads 71 to 118 uA/V.
   * - tia_inverter, tia_feedback
     - Ripple on VSS read 326 to 405 uA/V with the same core. The
       inverter's NMOS had its body on the substrate and so moved TIA_OUT,
       and the replica PMOS's gate on VSS coupled IN to VSS through its
       channel.
     - The NMOS sits in a deep n-well with its p-well on TAIL, and the
       replica gate is on VSSQ. VSS now reads 83 to 107 uA/V.
   * - tia_rail
     - A MOS decoupling capacitor (a PMOS of 240 fingers, 25 um by 6 um,
       about 295 pF) met both rows on the schematic (VDD 130 to 168, VSS 77
       to 117 uA/V), but one recovery run of the extracted chain went from
       10 s to 67 s, because Magic extracts each finger as a device.
     - MIM capacitors, which extract as a few linear elements. On the
       schematic, 24 of 5 pF gave VDD 188 to 300 uA/V, 40 gave 117 to 191
       and 60 gave 79 to 131.
   * - tia_rail
     - Twelve feed units kept the drop at 22 mV at ss_cold but put the
       corner near 42 MHz with 300 pF. Nine units drew 29.2 mV at ss_cold
       and 31.4 mV at tt, at the edge of the 30 mV budget.
     - Ten units, with 350 pF for a corner of 30 MHz. The drop is 26.2 mV
       at ss_cold, 28.3 mV at tt and 31.0 mV at ss_hot, where the
       resistor's temperature coefficient raises it.
   * - Drawn core
     - A deep n-well round the NMOS alone had to keep 4.5 um from the
       PMOS's well above it. Drawn round both, its well ring left a gap
       under 1.27 um to the PMOS's well (nwell.2a, hvi.5).
     - The n-well is painted over the PMOS up to the ring, so the two
       merge.
   * - Drawn core
     - LVS found the tail's sources on VSS only through the substrate. The
       NMOS's ring tie to VSS, removed for the p-well, had also been the
       metal 3 link from the tail's strap to the VSS rail.
     - The link is drawn on its own.
   * - Drawn core
     - With the decoupling as 70 single MIM capacitors (commit 1101b36)
       the core took 330,260 um², and the KLayout DRC of the core went from
       about 12 s to about 100 s (``signoff run signoff/core.toml --only
       drc,lvs``).
     - Stacked pairs, cap_mim_m3_2 over cap_mim_m3_1, in 36 sites. Their
       contacts may not overlap (cap2m.8), so the lower capacitor's
       contacts are on the left half and the mirrored upper one's on the
       right. The upper plate is 2 um narrower to keep 1.34 um from the
       lower one's contact column (cap2m.11). The core is 233,637 um², the
       array about 114,000 um² of it, and its DRC takes about 30 s.

7. Sizing notes
---------------

The reasons behind some sizes of the block netlists are listed below, with
the figures that the netlists' comments carried. Those figures were written
with the schematics, and the runs that made them were not recorded.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Cause
     - Choice
   * - bias
     - The generator's current is dVGS/R, so it rests on the density ratio
       of M1 and M2.
     - M1 and M2 take 75 uA and 2.2 uA from the reference, a ratio of
       about 68, and the resistor carries about 26 uA at tt. M1 sits near
       0.19 uA per square, at L = 2 (1600 and 3200 um2 for M1 and M2).
   * - bias
     - xm_pg2, the small device of the density feed, sets how well that
       ratio matches.
     - An own PMOS diode at L = 14, which matches xm_pg2 to about 0.3 %.
   * - bias
     - The generator's resistor must match the gain stages' loads at every
       corner and match well itself.
     - Twenty load units in two strings of ten (6.0 kOhm), matched to
       about 0.12 %.
   * - bias
     - M2's drain junction moved the loop node under a supply step
       (section 1).
     - The cascode holds M2's drain at 0.16 to 0.19 V over the corners.
   * - bias
     - The feed needs headroom on GEN_D at ss_cold and a low gm/Id for
       matching.
     - Low-threshold PMOS at W/L = 3 and L = 20, gm/Id about 4, 0.6 V on
       GEN_D at ss_cold.
   * - bias
     - M2's own share of the resistor current moves with the resistor and
       with temperature (section 2).
     - xm_pout alone feeds the VB_GAIN diode at four times xm_pfeed (95 uA
       at tt) and leaves M2's share, about 8.5 %, out. The diode is
       nfet_01v8 at L = 8 with 2300 um2 for matching.
   * - gain1
     - The low-threshold tail at L = 4 moved its current by 4.4 % over the
       0.3 to 0.9 V swing of the tail node between ss_cold and ff_hot.
     - nfet_01v8 tail at L = 8, which moves 2.8 % over the same swing.
   * - gain2
     - gain2's input sets gain1's pole.
     - The pair is held at 192 um (about 0.2 uA per square and gm/Id 22.0
       at tt). gain1's pole is then 540 MHz at tt and 460 MHz at ff_hot
       with high resistors.
   * - gain2
     - The chain's transimpedance at tt is trimmed on one width.
     - gain2's tail (about 300 uA at tt), with the VB_GAIN diode, trims the
       chain to 80.1 dBOhm at tt.
   * - output_buffer
     - The followers' VGS sets the open-loop output level at ss_cold.
     - 240 um in 10 um fingers, with VGS near 0.51 V on the 30 uA floor at
       ss_cold.
   * - output_buffer
     - The loop sinks carry up to 540 uA each at ff_hot and add to the
       offset.
     - 40/2 devices with 500 Ohm degeneration, which keep 0.4 V to spare
       at ff_hot and lift VLOOP clear of the error amplifier's tail.
   * - output_buffer
     - The error amplifier's tail needs headroom at ss_cold, and its
       offset moves the output common mode.
     - Low-threshold pair and mirror, with the tail above 0.28 V at
       ss_cold, sized for about 2 mV of common-mode offset sigma.
   * - output_buffer
     - The sense resistors load the outputs differentially, and the loop
       must stay far below the output poles.
     - 19.3 kOhm sense resistors, which set the buffer's gain at 0.96, and
       2 pF on VLOOP for about 1.5 MHz of unity gain.

8. Attempts on the overload row
-------------------------------

The project row model_overload holds the model within 10 % of the
transistors for a 1.4 uApp return 10, 15 and 20 ns after the end of a
700 uApp return, read from the quiet baseline over the transistors'
isolated amplitude. On the core before the local rail, the linear control
missed it by 14 to 157 % over the corners and the model missed it at
ss_cold and ss_hot. On the core with the local rail, in run A of the
datasheet at commit 7d63566, the linear control misses it by 13 to 82 %
and the model misses it at ss_cold alone (19.1 %), after the attempts
below. On the core with the input limit the model with a rail state meets
it at every corner (last table of this section).

Each attempt was fitted by the bench's own fit to the 300 uApp and
1.4 mApp runs, with a 2.8 mApp run where its row says so, and then judged
by the bench's own measures on the transistors' runs. The runs are the
raw files of ``signoff sim signoff/gretil.toml model`` at the five corners
with the decks of commit 4fea9d0, and the 2.8 mApp run is the same TIA
deck at that amplitude. The forms were chosen with the judged runs in
view, so the figures show how far each form carries and are no held-out
test of the choice. The last row of the first table is the model of
commit c0f8f6c, on the core before the local rail.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Form of the TIA's limit and tail
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Limit and hard store, tail set by the time held, entering through
       T(s)
     - 29.8
     -
     -
     -
     -
   * - The same, tail of two exponentials
     - 23.8
     -
     -
     -
     -
   * - Soft store, the input's share of the excess rising as (q / store)
       to the power 1, 2 or 4, tail on the charge integral with or without
       the same share taken off
     - 9.0 to 58.7
     - 23.7 to 82.8
     - 28.1 to 93.6
     - 7.5 to 38.6
     - 3.6 to 13.8
   * - Hard store with the stored charge also draining through Rf
     - 10.4
     - 44.8
     - 19.7
     - 7.5
     - 9.2
   * - Hard store fitted to a third return of 2.8 mApp, tail on the charge
       integral
     - 21.4
     - 14.3
     - 41.3
     - 22.0
     - 13.5
   * - Hard store whose charge, once small, drains as q over a fitted
       time constant (0.4 to 1.2 ns), tail on the charge integral
     - 15.8
     - 515
     - 259
     - 13.9
     - 9.4
   * - Tail on the time that the input spends above a fitted charge and
       below its clamp
     - 9.3
     - 30.9
     - 35.1
     - 8.9
     - 8.0
   * - Limit and hard store, tail on the integral of the stored charge
       below the clamp, added to TIA_OUT at the TIA's return (bench)
     - 9.6
     - 40.5
     - 23.7
     - 7.5
     - 9.9

All figures are in percent. The first two rows were judged at tt alone,
with the small return read from its start. Scratch single-return runs at
ss_cold and ss_hot (300, 500, 700 and 1400 uApp, used for this analysis and
in no fit) show why the slow corners miss. At ss_cold the input's clamp is
soft. IN rises by 0.67, 1.02 and 1.40 V for 500 uApp, 700 uApp and
1.4 mApp, and the 700 uApp return leaves the TIA's limit 0.8 ns before the
1.4 mApp one, where a hard store holds both alike. The fitted tail, which
takes the 300 uApp return's too small and the 1.4 mApp return's 16 % too
large, then leaves the 700 uApp wake 3 to 7 mV too deep. At ss_hot the
transistors' TIA_OUT comes back more slowly than T(s) answers the end of
the limit (103 mV against 29 mV below its quiet level 12 ns after the
return's start), so the model's output leaves its clip earlier and its
wake 10 ns after the end of the return is 3.9 mV high. A store whose
knee softens at the cold corners needs a third overloading return near
the knee to be fitted, which is the judged case's own neighbourhood.

The rows below are on the core with the local rail, where the TIA's
inverter runs from VDD_TIA and its NMOS has its body on its source in a
deep n-well. The bench rows come from ``signoff sim signoff/gretil.toml
model`` at the five corners at the commit named. The other rows refit
the model, by the bench's own fits and judged by its own measures, to the
raw files of the bench at commit c75cde5, whose TIA deck also wrote REF
for these rows alone. The fit returns are those named in the row, never
700 uApp. Scratch single returns of 300 uApp to 1.4 mApp at every corner,
with REF and VDD_TIA at ss_cold, were run for this analysis and are in no
fit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Form of the TIA's limit and tail, fit returns
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Limit and hard store, tail on the charge integral below the clamp,
       300 uApp and 1.4 mApp (bench, commit a342986)
     - 10.3
     - 60.7
     - 21.2
     - 10.06
     - 2.1
   * - The same, fitted to 300 uApp, 500 uApp, 1 mApp and 1.4 mApp
     - 1.4
     - 101.2
     - 9.8
     -
     -
   * - Store that saturates as store tanh(Q / store) in the excess charge
       Q, tail on the charge integral over the time held, 300 uApp,
       500 uApp, 1 mApp and 1.4 mApp (bench, commit c75cde5)
     - 6.4
     - 19.1
     - 5.9
     - 2.9
     - 2.2
   * - The same, the feedback falling as q over a fitted time constant
       once the charge is small
     - 1.8
     - 18.9
     - 10.5
     - 4.7
     - 5.1
   * - The same store, tail on the time held
     - 6.1
     - 21.6
     - 6.9
     - 3.3
     - 2.1
   * - The same store, with REF shifted by a fitted step while held
       through a fitted lag, fitted from the return's start
     - 6.9
     - 16.8
     - 5.8
     - 2.9
     - 2.2
   * - The same shift, fitted from the end of the hold
     - 8.8
     - 11.0
     - 11.6
     -
     -
   * - The same shift, fitted from TIA_OUT's return through its quiet
       level
     - 22.5
     - 7.5
     - 19.8
     -
     -

All figures are in percent, and a blank was not evaluated. The saturating
store brings the time held in line with the transistors at every
amplitude, where a hard store holds 500 uApp to 1.4 mApp alike. At
ss_cold the model's TIA_OUT then lies within 0.2 mV of the transistors'
from 4 ns after its return, and what remains is REF. Driven by the
transistors' own TIA_OUT and REF after a 1 mApp return, the model's gain
stages give the transistors' output within 0.1 mV, but with F(s) of the
transistors' TIA_OUT the output lies 3 to 5 mV low for 15 ns. While the
TIA is held, REF rises by about 3.5 mV and VDD_TIA by about 5 mV, where
F(s) takes REF 10 mV down through its direct coupling. After the hold
that shift decays with about 10 ns. One lag cannot follow both the fast
rise while held and the slow decay after it, so each window of the shift
fit mends one corner and breaks another. A rail model that separates the
two is the next step.

The input limit (a PMOS from IN to VSSQ, gate on TIA_OUT) changes the
TIA's overload, so the fits above no longer hold. The rows below are on
the core's schematic with the limit, because the drawn core does not hold
it yet. Each comes from ``signoff sim`` of the model bench at the five
corners through a scratch configuration that simulates the core's
schematic, with the decks of commit 777cf52, whose TIA deck also writes
VDD_TIA and REF. The first row is the bench of commit e3ce88c. The other
rows refit the model by the bench's own fits to the raw files of those
runs and judge it by the bench's own measures, and the last row is the
bench of commit 777cf52. The fit returns are 300 uApp, 500 uApp, 1 mApp
and 1.4 mApp in every row. Scratch single 700 uApp returns with IN,
TIA_OUT, REF and VDD_TIA at every corner were run for this analysis and
are in no fit.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Form of the TIA's hold, tail and rail
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Saturating store, tail on the charge integral, no rail (bench,
       commit e3ce88c)
     - 3.1
     - 15.4
     - 8.6
     - 7.2
     - 9.6
   * - Attempt 1: the stored charge also drains as q over a fitted time
       constant, the feedback falls back with a fitted release edge, the
       rail is one pole that rises while the TIA is held, fitted from the
       return's start, REF takes the rail's share, and the tail is held at
       zero or more
     - 3.1
     - 5.7
     - 2.4
     - 2.8
     - 2.0
   * - Attempt 2: the same, the rail fitted from the model's release on
     - 0.5
     - 7.3
     - 4.8
     - 0.4
     - 1.2
   * - The same, TIA_OUT also carrying a free share of the rail
     - 0.7
     - 9.6
     - 4.1
     - 0.3
     - 0.8
   * - Attempt 3: the supply current drops with the stored share q /
       store, TIA_OUT carries a share of the rail of zero or more (bench,
       commit 777cf52)
     - 0.73
     - 4.32
     - 2.40
     - 0.42
     - 0.83
   * - The same, the rail share held at 1 or less
     - 1.0
     - 11.8
     - 6.5
     - 0.4
     - 0.8

All figures are in percent. With the limit the TIA is held for 1 to 3 ns
after a return ends, nearly alike from 300 uApp to 1.4 mApp, and the
saturating store alone releases 700 uApp 1.5 to 3 ns late at tt and
ff_hot. The store's fit has to run until TIA_OUT is back through its
baseline, because a window that ends at half its lowest level costs a late
release nothing. With such a window the form of attempt 1 still released
late and read 3.9 % at tt and 6.0 % at ff_hot. The drain's misfit has
several minima, so its fit runs on a grid.

VDD_TIA rises by 2 to 3 mV while the TIA is held and decays with 7 to
11 ns at tt and the slow corners, and at ss_cold TIA_OUT keeps a positive
tail of about 5 mV 3 to 4 ns after its return. Across the four fit returns that tail
stands in a fixed ratio to VDD_TIA at each instant (2.6 at 20 ns, 1.8 at
25 ns and 1.4 at 30 ns at ss_cold), so it scales with the rail's rise and
not with the time held. A rail driven while held, fitted from the return's
start, follows the fast rise and decays too fast (1.5 to 7 ns). Fitted
from the release it decays right, but it rises too little for the larger
returns and too much for the smaller. Driving it with the stored share, and letting TIA_OUT carry a
share of the rail, gives the rail's decay and TIA_OUT's slow tail
together. The fitted share is 2.3 to 2.6 at tt and the slow corners, above
the 0.95 V/V at which TIA_OUT follows the supply, because the tail's
bypass also returns to the rail, and zero at the fast corners, where the
TIA leaves no slow tail. Held at 1 or less it misses at ss_cold again.

With the limit the transistors' wake after 700 uApp is shallow, and the
linear control misses the row by only 10.9 % at ss_cold and 12.1 % at
ss_hot (17 to 29 % at the other corners), so at those corners the row
tells the model from a linear one by a small margin.

The dead time is the model's. Scratch runs of the transistors with the
small return 3.5 and 5 ns after the end of a 700 uApp return, in no fit,
put the model within 0.1 to 6.9 % of the isolated amplitude. At ss_cold
and 5 ns the model reads 9.48 mV where the transistors read 8.60 mV, only
0.23 mV above the 8.37 mV threshold, so the model's 5.5 ns dead time at
ss_cold is likely shorter than the transistors'.

9. Failures of the array work
-----------------------------

The failures below were met while the bias was split and the four-channel
array was built. Figures come from ``signoff run signoff/array.toml`` or
``signoff sim signoff/array.toml BENCH`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - channel_bias
     - The buffer line has no low-pass, so its diode node is VB_BUF itself,
       and a cell with both I_BUF and VB_BUF as ports would need an element
       between them.
     - channel_bias takes I_BUF alone, and the channel feeds the same net
       to output_buffer's VB_BUF. output_buffer lost its unused VB_P port.
   * - bias
     - The generator's cascode took its gate from the channel's VB_BUF
       line, which the split moves into each channel.
     - The bias block keeps its own copy of that line (10 uA), which adds
       0.016 mW at tt (step bench of ``signoff sim signoff/gretil.toml``
       at tt on the schematic, 5.8523 against 5.8367 mW before the split).
   * - Model bench
     - The model's chain netlist carried the cells and gretil.spice but not
       channel.spice, so ngspice found no subcircuit channel.
     - The chain netlist takes channel.spice without its includes, as it
       takes gretil.spice.
   * - Array configuration
     - With the core's extraction the configuration took 415 s on 8 cores,
       over its budget of 6 minutes. array_victim at ss_cold took 354 s and
       array_xtalk at ss_cold 306 s, against 121 to 194 s at the other
       corners.
     - The array simulates the core's schematic, as its configuration
       states, and takes about 30 s. The crosstalk run was also shortened
       from 300 ns to 225 ns, with the two returns 105 ns apart.

10. Failures of the input limit and the switch driver
-----------------------------------------------------

The failures below were met while the TIA got its input limit and the
switch driver moved to VSSQ. Unless a row says schematic, the figures come
from scratch runs of the ac and overload benches (``signoff sim``) at commit
e3ce88c on the extraction of the core of commit 293e993, with the limit
added beside it in the netlist, so that its capacitance met the drawn
wiring before the core was drawn again.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - tia_feedback
     - Two diode-connected nfet_01v8 of 60 um in series from IN to TIA_OUT,
       each in its own p-well on its source, held IN at 1.944 V at ss_cold
       for a 1.4 mApp return but at 2.147 V at ff_hot (schematic). At
       ff_hot TIA_OUT stops at the inverter's tail, about 0.78 V, and each
       diode drops 0.7 V. Their capacitance across Rf lowered bw_high from
       211.4 to 155.8 MHz at ss_hot.
     - A PMOS shunt from IN to VSSQ with its gate on TIA_OUT (below).
   * - tia_feedback
     - Diodes of nfet_01v8_lvt of 160 um met the limit (1.914 V at ff_hot)
       but halved the bandwidth on the schematic (333.5 to 170.2 MHz at
       tt, 142.2 MHz at ss_hot). A capacitor of 200 fF from the diodes'
       middle node to VSSQ gave back only part of it (184.7 MHz at ss_hot
       with 60 um devices).
     - As above.
   * - tia_feedback
     - p+ to n-well diodes (diode_pd2nw_05v5, 100 um2) need 0.72 V at
       ff_hot and 1.0 V at ss_cold for 1 mA, because the model's
       high-injection knee lies near 5 uA, so two in series cannot hold IN
       within 1.95 V.
     - As above.
   * - tia_feedback
     - With the PMOS shunt (pfet_01v8, 20 um, well on VDD_TIA) IN reads
       1.59 to 1.78 V for 1.4 mApp over the five corners and bw_high falls
       only from 211.4 to 208.0 MHz at ss_hot and from 160.6 to 156.5 MHz
       at the crossing ff_hot_rchigh. At 16 um the crossing kept
       156.9 MHz while IN rose to 1.85 V.
     - 20 um. The small return 50 ns after a 700 uApp return keeps 0.85 to
       0.93 of its amplitude, where it kept 0.73 to 0.85 without the limit.
   * - tia_feedback
     - On the schematic at ff_cold, VDD ripple in the low range read
       361 uA/V with the driver's NMOS on VSSQ and 456 uA/V with them on
       VSS. Longer drivers (1 um by 4 to 16 um) let the range switch's gate
       follow its channel and raised it to 416 to 442 uA/V, and drivers of
       4 um lowered it to 340 uA/V. The rail feeds most of it: the rail
       alone gave 272 uA/V and gain1's supply 90 uA/V.
     - Minimum drivers on VSSQ, with the figure on the extracted core in
       the rows of the low range.
   * - tia_feedback
     - The standard-threshold shunt conducted under DC photocurrent, which
       holds TIA_OUT below IN by the photocurrent times Rf. With 30 uA at
       the crossing ff_hot_rchigh the range ratio fell to 13.53 dB (row
       range_ratio_30ua, ``signoff run signoff/crossings.toml`` at commit
       2d1490f), and with 50 uA to 11.45 dB.
     - pfet_01v8_hvt of 40 um in four fingers. In the CI run at commit
       3d6d466 the ratio with 30 uA stays within 13.6 to 14.4 dB at every
       corner and crossing, and IN reads 1.59 to 1.83 V for 1.4 mApp over
       the five corners.
   * - tia_feedback
     - With the driver on VSSQ, psrr_vss_hf_low read 401.3 uA/V at ff_cold
       and 470.9 uA/V at ss_cold_rclow on the extracted core (commit
       3a56f98). The feedback bank's resistor bodies over the substrate
       carried VSS into the TIA, and the low range refers it through a
       transimpedance five times lower.
     - The bank, the segment and the doublet rows are drawn over an n-well
       on VSSQ with n-tap rings (the generator's n_guard), so their bodies
       sit on VSSQ. In the CI run at commit 3d6d466 the row reads 170 to
       290 uA/V at the corners and at most 345 uA/V at ss_cold_rclow.
   * - Drawn core
     - The first route of the limit's gate crossed Cp's bottom-plate tab
       and shorted TIA_OUT to NP2, and the limit's guard-ring contacts met
       the gate loop and shorted it to VDD_TIA.
     - The gate route passes above the tab, and the ring's contacts moved
       to its left side.
   * - Drawn core
     - A metal 3 band of the rail reached gain1's VDD pad and shorted
       VDD_TIA to VDD, and the rail's buses came within 1.34 um of the
       upper capacitors (cap2m.11).
     - The band's top moved down to 20.3 um and the buses out.
   * - Core bench
     - With the core block bench's stand-in bias the inverter drew more
       current than in the chain, and the rail drop read 32.1 mV at
       ss_cold on the RC extraction.
     - The core's supply rejection bench uses the chain's own bias cells.
       The drop reads 25.4 mV at ss_cold (CI run at commit 3d6d466).
   * - Core configuration
     - The decoupling's return through one via3 cut and a metal 5 strip
       (about 5.5 Ohm) read 118 to 188 uA/V on core_psrr_vdd_hf at the
       five corners and passed the 200 uA/V of the chain's row, because
       the drawn core alone reads 67 to 108 uA/V.
     - The core's rows hold the core's share of the chain's 200 uA/V,
       150 uA/V, at the five corners. The fault fails it at ff_cold and
       ff_hot.
