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
       gate switches Rp, an always-on replica gate of a quarter of the width
       sits in series with the four-unit string, and units are 2.85 um wide
       with dummies.
     - range_ratio at every corner and range_ratio_mismatch with 30 samples
       (*corners*).
   * - DR5
     - Overshoot read 200 ns after the edge doubled a true 6 % overshoot
       because the filter droops the step.
     - serious
     - Overshoot is taken against the mean output 20 to 40 ns after the
       edge, and power is printed once from the quiet stretch before the
       high-range step.
     - step bench, overshoot_high and overshoot_low at ff_cold
       (*corners*); the measurement pytest case with a known second-order
       response is pending with the measurement code.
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
     - model_agreement at every corner; the model bench is not built yet
       and stands in the open items.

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
     - Not built yet: the drawn core stands in the open items with this
       rule.
