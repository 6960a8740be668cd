Gretil design review
====================

1. Findings
-----------

The plan was read against the specification by independent readings that
worked concrete cases by hand from the kit's model cards. The table below
holds each finding with its failing case, its severity, the fix taken into
the circuit and the bench or row that covers it. Rows marked *corners* are
met at the five corners on the schematic, and close only once the
crossings have run and the drawn core has been extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Split-tail degenerated stages moved with gm, so zt_high spread over
       4 dB across the corners and no nominal fitted the 78 to 82 dBOhm
       window.
     - serious
     - Plain resistor-loaded pairs in weak inversion with one tail each,
       biased from a dVGS/R generator whose resistor matches the loads, so
       that gm·RL is a resistor ratio.
     - zt_high at every corner (*corners*); project rows gain1_gain and
       gain2_gain from the gain_stages bench at every corner.
   * - DR2
     - Tail noise through a degeneration resistor put the noise at about
       103 nA against the 100 nA limit.
     - serious
     - One common tail per pair, whose noise is common mode.
     - noise_high at every corner (*corners*).
   * - DR3
     - The offset split gave 0.51 uA at ff_cold, where the transimpedance
       is lowest.
     - serious
     - Offset split sized at ff_cold (1.2, 1.3 and 1.8 mV at the inputs of
       gain1, gain2 and the buffer) with large weak-inversion pairs.
     - offset_sigma with 30 samples at each corner (*corners*).
   * - DR4
     - The range ratio sat near 14.5 dB from the 1/gm term and moved with
       the switch resistance and unit matching.
     - serious
     - A resistor segment in series with Rp cancels 1/gm, a transmission
       gate switches Rp, and an always-on replica gate of a quarter of the
       width sits in series with the four-unit string. Both gates sit at
       the IN end of their branches, where the level holds under DC
       photocurrent (DR18). The units are 5.73 um wide with a dummy at each
       end, because the segment could not be short enough on 2.85 um
       units.
     - range_ratio at every corner and crossing on the extracted core,
       range_ratio_mismatch with 30 samples at tt, and the project rows
       range_ratio_15ua and range_ratio_30ua from the ambient_ac bench at
       every corner and crossing.
   * - DR5
     - Overshoot read 200 ns after the edge doubled a true 6 % overshoot
       because the filter droops the step.
     - serious
     - The step bench takes each overshoot against the mean output 20 to
       40 ns after the edge, and prints power once from the quiet stretch
       before the high-range step. The rows use 1 uA (high range) and 5 uA
       (low range) steps (DR11).
     - overshoot_high and overshoot_low at every corner and crossing on the
       extracted core. The planned pytest case, a known second-order
       response behind a 4 us high-pass, was not written. The step rows are
       measured inside the deck, and tests/test_measure.py checks the
       overshoot measure on a series RLC response with no high-pass.
   * - DR6
     - The common-mode loop railed at ss_cold, and no bench showed it
       stable.
     - serious
     - Open-loop output common mode at least VCM + 50 mV at ss_cold, a fixed
       follower current that the loop only adds to, and the locked row
       cm_loop_ringing from a 50 mV supply step. The dVGS/R loop has the
       project row vb_gain_ringing of the same kind.
     - cm_loop_ringing and vb_gain_ringing at every corner, output_cm_low at
       ss_cold (*corners*).
   * - DR7
     - Gain1's pole was budgeted without gain2's Miller input and the
       junctions, and its input load on TIA_OUT was left out of the TIA.
     - serious
     - Each stage's pole is budgeted with the next stage's input, and the
       TIA is designed with gain1's input on TIA_OUT.
     - bw_high at ss_hot (*corners*); the gain_stages block bench.
   * - DR8
     - Charge from the large return kicked the shared bias line and shifted
       TIA_OUT under REF by about 10 % of the small pulse.
     - moderate
     - The TIA tail gate has its own res_high_po and MIM low-pass of 1 us or
       more, other gate lines carry MIM decoupling, and the inverter stays
       saturated through a 411 mV swing.
     - recovery_high at ss_cold and ss_hot (*corners*), with TIA_OUT minus
       REF printed before both small pulses.
   * - DR9
     - The model's offset sigma had no legal source, since benches share no
       results and a deck may not seed itself.
     - moderate
     - The model bench runs ten fixed seeds of the offset deck inside its
       own command within two CPU minutes a corner.
     - model_agreement at every corner (0.39 % at worst, ff_cold), and the
       model bench's printed CPU time (77 to 93 s a corner in the whole
       run at f743707).

2. Second review
----------------

A second reading of the plan, with nothing simulated, found the case below.
It held for the plan and is taken into the layout work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The four core cells were to be drawn and checked each on its own, so
       the wiring between them (IN and TIA_OUT around a 20 pF MIM) was never
       drawn or extracted. A swap of TIA_OUT and REF between cells, or cells
       that can't be joined, would pass every check, and the feedback and
       filter units could not be interdigitated across cell edges.
     - serious
     - One core cell places and routes the inverter, the feedback bank, the
       filter and the first pair. DRC, LVS and extraction run on it, its
       extracted netlist replaces the four schematics in the chain, and
       estimated wire loads stay only on nets that leave the core.
     - Built: the core cell (``layout/core.tcl``) is signed off by
       ``signoff/core.toml`` with DRC, LVS and extraction, and every chain
       bench simulates its extraction.

3. Review of the first cut
--------------------------

The first cut of the whole chain was read as netlists and waveforms, its
benches were rerun with extra probes, and the revised plan was read again
against the specification. The table below holds each finding with the state
it was left in. Figures name the bench that made them, and the extracted
figures come from ``signoff run signoff/gretil.toml`` and ``signoff run
signoff/crossings.toml`` at commit f2c138e, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Case
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - DR10
     - A 50 mV supply step gave about 8 uA of differential output referred
       to the input, and supply ripple 192 uA/V, because TIA_OUT follows VDD
       while REF was held by a capacitor to VSS.
     - serious
     - Fixed. The filter capacitor returns to VDD with its top plate on REF
       (s2d_filter ports IN REF VDD VSS). The supply step's plateau is now
       +0.4 uA against -7.7 uA, and the supply step bench prints its peak
       referred to the input (step_peak_in_ua). Supply rejection is 11.0 and
       48.4 uA/V at worst over the corners.
     - supply_rejection bench, project rows supply_rejection_1mhz (20 uA/V)
       and supply_rejection_10mhz (60 uA/V) at every corner and crossing;
       planted fault filter_cap_to_vss.
   * - DR11
     - Overshoot was read from 5 and 25 uA steps, where the weak-inversion
       pairs compress by about 7 %.
     - moderate
     - Fixed. The rows use 1 uA (high range) and 5 uA (low range) steps, and
       the large steps are printed as overshoot_high_large_pct and
       overshoot_low_large_pct. The worst is 0.35 % and 2.77 % over the
       corners, 2.44 % and 3.30 % over the crossings.
     - overshoot_high and overshoot_low at every corner and crossing.
   * - DR12
     - The low range settled with a slow tail of about 2.5 % from a pole-zero
       doublet of the tail bypass.
     - moderate
     - Fixed in the circuit, open for the model. The doublet is kept and
       cancelled by a branch of about 19 kOhm and 288 fF beside Rp. Fitted
       from the schematic's AC response before the switches moved to the IN
       end (DR18), it was cancelled at tt and left a pair near 19 MHz of
       +3.8 % at ff_hot and -2.3 % at ss_cold. The extracted low-range
       overshoot is now 2.77 % at worst over the corners. The model fits
       the low range's TIA response with the residue and prints the step's
       largest departure after 20 ns, 0.14 % at tt and 0.66 % at ff_hot.
     - overshoot_low at every corner and crossing; low_settling_pct of the
       model bench.
   * - DR13
     - zt_high had a mismatch sigma of 0.31 dB at tt with the corners using
       3.47 dB of the 4 dB window.
     - serious
     - Fixed. The dVGS/R generator and its mirrors were resized and the
       VB_GAIN diode is fed from one device. The sigma over 30 samples on the
       extracted core is 0.064 to 0.067 dB at ff_cold, ff_hot and ss_hot
       and 0.091 dB at ss_cold (78.47 to 81.66 dBOhm over the four). vb_gain_ringing was rerun with the
       slower loop (84 to 86 degrees of phase margin).
     - project row zt_high_mismatch, 30 samples at ff_cold, ff_hot and
       ss_hot, every sample in 78 to 82 dBOhm; vb_gain_ringing.
   * - DR14
     - The crossings missed gain1_gain, gain2_gain and zt_high, because the
       pairs ran in moderate inversion.
     - serious
     - Fixed by other means. At L = 0.15 the kit's device has too much drain
       conductance (gain1 spread 1.2 dB), and an inversion coefficient of
       0.1 would need about 4600 um per gain1 device. The pairs run at
       L = 0.25 at about 0.8 of their weak-inversion gm/Id, the generator's
       devices at L = 2 for matching, and M2's own current is left out of
       the copy to cancel the rest. gain1 spans 4.23 to 4.45 dB and gain2
       2.22 to 2.41 dB over the eleven corner sets.
     - gain1_gain, gain2_gain and zt_high in signoff/crossings.toml.
   * - DR15
     - A crossings configuration that included the whole sign-off would have
       rerun every locked corner and sample.
     - serious
     - Fixed. signoff/crossings.toml stands alone with its six corners and
       the short benches, sharing only the chain's cells and short benches
       with the main configuration. The long transients run at the crossings
       by ``make crossings``. .ci/run prints its run time.
     - the verdicts of both configurations and the CI run time.
   * - DR16
     - Extraction adds capacitance across Rf in a high range with no Cf.
     - serious
     - Fixed, though not with more inverter current, which lowered the
       bandwidth. The inverter was drawn and extracted first (12.7 fF from IN
       to TIA_OUT). The first whole core showed a larger cost, the open range
       switch's strips (46.7 fF from TIA_OUT to NP2, which acts across Rf
       through Rp and Cp). The NMOS went to L = 0.2 for loop gain and the
       range switch was made smaller and mostly PMOS (24.2 fF extracted).
       After the switches moved to the IN end (DR18) the NMOS went to
       102 um. bw_high is 207 MHz at worst over the corners and 158.3 MHz
       at ff_hot_rchigh.
     - bw_high on the extracted core at every corner and crossing.
   * - DR17
     - Nothing guarded the claim that the filter removes DC photocurrent.
     - moderate
     - Fixed. The ambient bench runs the recovery pulses with and without
       30 uA of DC photocurrent. The ratio is 1.001 to 1.037 over the
       corners.
     - project row ambient (0.9 to 1.1) at every corner.

4. Review of the corner and layout work
---------------------------------------

The changes of the corner and layout work (the resized TIA and feedback
bank, the doublet branch, the VDD-returned filter, the dVGS/R generator and
gain stages, and the drawn core) were read again by two readings that had
no part in them, one for the transimpedance stage and one for the gain
stages and their bias. Each worked cases by hand from the netlists and the
kit's model cards and reran benches with extra probes on the extracted core.
The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Case
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - DR18
     - The replica switch sat at the TIA_OUT end of Rf, where the level falls
       by the DC photocurrent times Rf in the high range only. At ss_cold
       1.71 V its NMOS is off and its resistance went from 447 Ohm dark to
       668 Ohm at 15 uA and 366 Ohm at 50 uA, so the range ratio read 14.39,
       13.73 and 12.70 dB at 15, 30 and 50 uA, and 14.57 dB at 20 uA at
       ss_cold_rclow. The ambient row missed it because the gain curve
       happens to return to its dark value at 30 uA.
     - serious
     - Fixed. The range and replica switches sit at the IN end of their
       branches, where the level stays at the inverter's trip point. An
       n-well tie to TIA_OUT was tried on the schematic and dropped, because
       it put the well junction across Rf (bw_high 136 MHz at ff_hot_rchigh)
       and left the ratio at 13.46 dB at 50 uA.
     - ambient_ac bench, project rows zt_high_15ua, zt_high_30ua,
       range_ratio_15ua and range_ratio_30ua at every corner and crossing;
       50 uA printed.
   * - DR19
     - The vb_gain_ringing row read its final value 2.8 to 3 us after the
       supply step, while VB_GAIN settles with about 2.3 us and the loop
       crosses unity near 130 kHz. Its 0.56 % was the decay slope in the
       window (0.005 % with a 30 us window), and an underdamped loop would
       first undershoot about 3.8 us after the step, beyond the window.
     - moderate
     - Fixed. The row moves to the bias_step bench (bias, gain1 and gain2
       with a 50 mV supply step), which runs for 45 us and reads the final
       value over the last 5 us. The readings found the loop overdamped at
       every corner, with one operating point from six power-up orders.
     - vb_gain_ringing at every corner.
   * - DR20
     - The gain_stages bench held its inputs at 1.05, 0.86 and 1.34 V (tt,
       ss_cold, ff_hot) while the chain sits at 1.23, 0.98 and 1.46 V, and
       0.80 V at ss_cold with 30 uA of DC photocurrent, so gain1_gain read
       0.03 to 0.04 dB off.
     - minor
     - Fixed. The stand-in follows the chain's operating point, and the
       bench prints gain1 at the lowered level (gain1_ambient_db).
     - gain1_gain and gain2_gain at every corner and crossing.
   * - DR21
     - The doublet resistor was one 160 um unit in the schematic and eight
       20 um units in the layout, 5.5 % more resistance from the extra heads.
       LVS merged them by length.
     - minor
     - Fixed. The schematic carries the eight units.
     - LVS of the core.
   * - DR22
     - The zt_high_mismatch row left ss_cold out with a stated margin of
       0.69 dB, which is 0.56 dB on the extraction.
     - minor
     - Fixed. The row runs at the four extreme corners.
     - zt_high_mismatch.
   * - DR23
     - The comment on the VB_GAIN low-pass gave 10 pF and about 1 us, while
       the tail gates add about 86 pF (about 2.3 us).
     - minor
     - Fixed in the comment. The intent, that the large return cannot move
       the line within 20 ns, holds.
     - recovery_high.

The readings also found sound, with figures: the replica's tracking with no
light (within 2 % at every corner), the inverter's headroom at ss_cold with
the 70 uA return (0.36 V on the NMOS), the high range's bandwidth under DC
photocurrent, the doublet branch mistuned by 20 to 25 % (low-range overshoot
6 % or less), supply rejection near the filter corner (no peak), a 180 mV
supply step (15 to 19 uA peak, set by the photodiode capacitance), the RANGE
pin as a static CMOS input, the bank's drawn arrangement, the headroom of
every generator and gain-stage device at ss_cold (122 mV or more), the
reference current's effect (0.11 dB for 20 %), the gain stages' recovery
after the large return, and gain1's common-centroid pair in its own deep
n-well. gain1's loads are interdigitated but their two sides' centroids lie
one unit pitch (3.33 um) apart.

5. Review of the drawn core and of the array plan
-------------------------------------------------

The signed-off channel was read at its extracted core and its model, and
the plan's new parts (supply rejection up to 1 GHz, the model's fit and the
four-channel array) were read against the specification alone. The reading
worked cases by hand and in scratch runs, whose figures are quoted as such
below. Each finding is listed with the fix taken
into the plan and the row, bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - Supply ripple above 10 MHz reaches the output almost unattenuated,
       and no row looked there. The datasheet's supply curve peaks at
       899 uA/V near 299 MHz referred to the input (run C of the
       datasheet's section 10, tt, extracted), so 1 mV of ripple there
       gives about 0.9 uA at the input, above the 0.7 uA threshold. IN
       follows VDD at about 0.95 V/V
       and the 0.5 pF photodiode turns that into signal current. With the
       cathode moved onto the ripple, the reading's scratch runs still gave
       190 uA/V at 100 MHz and 360 uA/V at 316 MHz from the chain's own
       paths.
     - serious
     - The inverter, the feedback bank's switch wells and driver, the tail
       bypass and the filter capacitor move to a local rail, VDD_TIA, fed
       from VDD through about 15 Ohm of res_high_po and decoupled by about
       350 pF of stacked MIM to the quiet pin VSSQ (DR26). Ripple on VDD and on VSS
       is judged separately against the board's ground from 10 MHz to
       1 GHz. The rows at 1 MHz and up to 10 MHz stay.
     - Project rows psrr_vdd_hf and psrr_vss_hf on psrr_vdd_hf_uav and
       psrr_vss_hf_uav, 200 uA/V or less from 10 MHz to 1 GHz at every
       corner, from the supply_rejection bench. They sit in
       signoff/parts/chain.toml, so the crossings configuration judges
       them too.
   * - DR25
     - The model's agreement row compared the transistors with a fit to
       themselves. The overload tail was fitted to the 70 uApp return from
       13.5 to 45 ns after it, and the two-pulse row reads the small return
       20 to 35 ns after the same return. The fit window had been moved to
       cut the compared error from 0.81 % to 0.17 % (Gretil design
       failures, section 5).
     - serious
     - The clip level and the tail are fitted to stimuli or windows that
       the two-pulse case does not read, so the small return 20 ns after
       70 uApp is predicted. A case where a linear model fails holds the
       model to the transistors (DR30).
     - The project row on the model bench's overload_error_pct, 10 % or
       less at every corner, with the printed controls linear_error_pct and
       linear_overload_error_pct beside it, and model_agreement on the new
       fit.
   * - DR26
     - A local rail decoupled to VSS moves the input's sensitivity from VDD
       to VSS. With about 17 Ohm and 300 pF to VSS (30 MHz) the rail
       follows VSS at 0.955 V/V at 100 MHz, IN follows the rail, and 1 mV
       of ground bounce at 300 MHz gives about 0.9 uA at the input. A bench
       that ripples only VDD would pass it. In a scratch run of the
       schematic at tt, with the chip's rails apart from the board's
       ground, ripple on VDD read 1154 uA/V and ripple on VSS 430 uA/V at
       their largest from 10 MHz to 1 GHz, the VSS part entering through
       TIA_OUT. The PMOS switch wells on VDD add about 80 fF from IN to the
       unfiltered supply.
     - serious
     - The supply_rejection bench ripples VDD and VSS separately against
       the board's ground. The rail's decoupling returns to VSSQ, which
       taps no substrate and is tied on the board where the photodiode
       cathode returns. The switch wells and the switch driver move to the
       rail. The devices whose body or junctions tie TIA_OUT or IN to the
       substrate, the inverter's NMOS first, get their own well where the
       VSS row needs it.
     - The rows of DR24, at every corner and crossing.
   * - DR27
     - The planned crosstalk figure of the four-channel array measured the
       victims' own returns, since 1.4 uApp returns on channels 1 and 3 ran
       together with 70 uApp on channel 2 and read about 1.4 uA against the
       0.35 uA limit.
     - serious
     - An aggressor-only run for the crosstalk figure with every victim
       idle, and a separate run of the small returns with and without the
       aggressor. The 70 and 700 uApp events lie more than 100 ns apart.
     - Rows array_xtalk (0.35 uA or less, from array_xtalk with every
       victim idle) and array_victim (0.9 to 1.1, from array_victim) in
       signoff/array.toml, at the five corners.
   * - DR28
     - No planned array row could fail for a slip in the bias
       distribution. The array's on-chip VSS was one ideal node, so four
       channels fed from one shared VB_GAIN line gave the same figures as
       distributed currents.
     - serious
     - The array carries the estimated rail resistance between neighbouring
       channels, its AC bench prints the spread of the four 10 MHz
       transimpedances against a 0.1 dB row, and a planted fault feeds
       every tail from one VB_GAIN line.
     - Row array_zt_spread (0.1 dB or less) in signoff/array.toml, and the
       planted fault shared_vb_gain, which it fails at every corner.
   * - DR29
     - The array's transients would break the CI budget. One extracted
       single-channel recovery run of 360 ns takes about 120 s at tt, and
       four channels in one run would take 400 to 700 s at every corner.
     - serious
     - One array run is timed first, the transients are split into short
       benches at a 20 ps step, and the array simulates the extracted core
       only where its configuration stays within 6 minutes, and the core's
       schematic otherwise, stated in the configuration.
     - The configuration's own time, stated in signoff/array.toml. With
       the core's extraction it took 415 s on 8 cores, so the array
       simulates the core's schematic and its configuration takes about
       30 s. The whole CI time is printed by .ci/run.
   * - DR30
     - Neither model row could fail for a linear model. The transistors'
       small return 20 ns after 70 uApp keeps 0.963 to 0.979 of its
       amplitude, so a model with no clip and no tail errs by at most about
       3.7 % and its own ratio stays inside 0.8 to 1.2. A 700 uApp return
       would swing a linear TIA_OUT by 3.5 V, where the transistors stop
       after about 0.8 V.
     - serious
     - The model bench prints a linear control beside every comparison, a
       project row holds the model within 10 % of the transistors for the
       small return 10 to 20 ns after a 700 uApp return, where the baseline
       shift alone is 20 to 28 % of its amplitude, and the model clips the
       TIA before 700 uApp returns enter the return train.
     - The project row on overload_error_pct (10 % or less at every corner)
       and the printed controls linear_error_pct and
       linear_overload_error_pct.

The reading also found two minor points. The rail dips by about 0.7 mV
during a 70 uApp return, not less than 1 uV as first planned. RANGE stays
static, and REF needs 20 to 30 us after a range change under ambient light,
which the datasheet does not state yet.

6. Review of the package, the input and the model's rail
--------------------------------------------------------

The channel with its local rail was read against a chip's periphery: the
bond wires of its quiet pin, the resistance of the drawn return, returns far
above full scale, the low range, and the model after an overload. The
reading worked cases in scratch runs on the extracted core, quoted as such.
Each finding is listed with the fix taken and the row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - The benches tied VSSQ to the board's ground. With one bond wire of
       1.5 nH and 0.15 Ohm the 350 pF of decoupling resonates near
       220 MHz, and psrr_vdd_hf read 228 uA/V at ff_cold.
     - serious
     - Every single-channel bench returns VSSQ through two bond wires in
       parallel (bench/loads.spice, bond_pair), and the pin table asks for
       two. The ripple stays on the chip's VDD and VSS pins.
     - psrr_vdd_hf and psrr_vss_hf at every corner and crossing, on the
       rig with the package.
   * - DR32
     - The 72 plates reached VSSQ through one via3 cut and a 1.6 um metal 5
       strip, about 5.7 Ohm, which capacitance-only extraction cannot see.
       It took psrr_vdd_hf to 244 uA/V at ff_cold.
     - serious
     - The decoupling joins VDD_TIA and VSSQ through cut arrays along the
       plate edges, with the VSSQ pin on the lower-plate sheet. The core's
       own configuration extracts with resistance and judges the core's
       supply rejection on both rails at the five corners. Its limit is
       the core's share of the chain's 200 uA/V, 150 uA/V, because the
       return through one cut read 118 to 188 uA/V and passed a 200 uA/V
       row at every corner.
     - core_psrr_vdd_hf, core_psrr_vss_hf and core_rail_drop in
       signoff/core.toml, and the planted fault decap_single_via, which
       fails core_psrr_vdd_hf.
   * - DR33
     - A 1.4 mApp return lifted IN to 2.37 V at ss_cold and 2.32 V at
       ff_hot, beyond the PDK's 1.95 V rating for its 1.8 V devices.
     - serious
     - A high-threshold PMOS shunt of 40 um from IN to VSSQ with its gate
       on TIA_OUT. The diode stack of the plan held IN at 2.15 V at ff_hot,
       where TIA_OUT stops at the inverter's tail, and cost a quarter of
       the bandwidth through its capacitance across Rf (Gretil design
       failures, section 10).
     - Project row in_peak (1.95 V or less) from the overload bench at
       every corner and crossing, and the existing bandwidth, noise,
       recovery and ambient rows with the limit in place.
   * - DR34
     - In the low range the range switch's gate was held to VSS, and
       ground bounce reached IN through its channel (808 to 1040 uA/V).
     - moderate
     - The driver's NMOS sources return to VSSQ, and the feedback bank's
       resistors sit over an n-well on VSSQ, because their bodies over the
       substrate carried VSS into the low range (401 and 471 uA/V at
       ff_cold and ss_cold_rclow with the driver alone moved).
     - psrr_vdd_hf_low and psrr_vss_hf_low (400 uA/V or less) at every
       corner and crossing, and the planted fault driver_on_vss, which
       fails psrr_vss_hf_low.
   * - DR35
     - The filter capacitor on VDD and the switch wells on VDD passed the
       200 uA/V rows with VSSQ ideal.
     - minor
     - None beyond DR31 and DR34. On the core's schematic with the package
       (``signoff sim signoff/gretil.toml supply_rejection --schematic`` at
       commit 3d6d466 with each slip applied by hand), the filter
       capacitor on VDD reads 222 uA/V on psrr_vdd_hf and 1135 uA/V on
       psrr_vdd_hf_low at ff_cold, and the switch wells on VDD read
       175 uA/V and 585 uA/V there, so each slip fails a row.
     - psrr_vdd_hf and psrr_vdd_hf_low on the rig with the package.
   * - DR39
     - At ss_cold the model's REF missed the rise of VDD_TIA while the TIA
       was held, and the TIA's release edge fell in the read window
       (model_overload 19.1 %).
     - serious
     - The rail is a state of the model, with the feed, the decoupling and
       the TIA's supply current set by its hold, and REF takes the rail's
       share through the filter capacitor. The release edge and the drain
       of the held charge have their own time constants. All are fitted to
       the 300 uApp to 1.4 mApp returns.
     - model_overload at the five corners.
   * - DR40
     - The return train never placed a small return within 16.5 ns of the
       end of a 700 uApp return.
     - moderate
     - Each 700 uApp return is followed by a 1.4 uApp return 5 to 20 ns
       after its end, counted apart as detect_dead_pct, and the model
       bench prints the dead time, the gap beyond which a 1.4 uApp return
       is detected with 99 % probability.
     - detect_dead_pct and dead_time_ns, printed, and the datasheet's
       dead time at each corner.

With the input limit the small return after a 700 uApp return loses less
of its amplitude, so in the CI run at commit 3d6d466 the linear control of
the overload row misses by only 8.9 % at ss_hot (13.3 to 22.0 % at the
other corners). At that corner the row no longer tells the model from a
linear one, and the recorded dead time is the model's, not the
transistors'.
