Design review
=============

The plan of the lane was reviewed before any circuit was drawn, and a second set of cases
was worked through by reading the plan and the specification. Each finding below names its
failing case, its severity, the fix that the design carries, and the test or run that covers
it. A fix whose part is not built yet is stated as the rule that part must follow, and its
case stands on the pending list (signoff/pending) until the part and its test exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The offset DAC sits after both CTLE stages, so a trim taken at one boost code also
       cancels the CTLE's offset times that code's DC gain. Trimmed at code 0 and used at
       code 7, about 9 mV sigma remains, four times the 2 mV limit, and a 30 mV DAC covered
       only 2 to 3 sigma.
     - serious
     - The first CTLE pair is about 4 um2 a device, the DAC spans +-48 mV at the LA input,
       and calibration keeps one trim for each of the 8 boost codes, loaded with every
       boost change.
     - The offset bench (CTLE, LA, DAC and both data slicers with the kit's mismatch,
       trimmed at boost codes 0 and 7, rows offset_residual and offset_dac_cover) and the
       logic case trim_reload, which checks that the table is loaded at every boost change.
       The DAC now spans +52 and -53 mV at tt (see L3 below).
   * - R2
     - After lock the far end sends payload or changes from PRBS7 to PRBS31. The checker
       loses lock, the boost search restarts with the CDR frozen, lock never returns, and
       the lane times out into FAIL while the frequency offset walks the eye away.
     - serious
     - A mission state keeps the CDR tracking and turns a PRBS loss into a status bit only.
       The checker tries the other polynomial. Retraining starts only on command or on a
       loss that does not depend on the payload, and the CDR keeps running in FAIL.
     - Logic case payload_and_prbs31: the CDR keeps tracking and the checker locks again
       on PRBS31.
   * - R3
     - Reset while the far end sends: the ones count stays near 50 % at every DAC code, the
       successive approximation follows the pattern to any code with cal_fail clear, and a
       large wrong trim closes the eye for good.
     - serious
     - After the search, d0 and d1 must read near 0 % ones at the trim less 8 codes and
       near 100 % at the trim plus 8, or the state waits and retries and sets cal_fail on
       its time-out.
     - Logic case cal_live_data.
   * - R4
     - Lane codes frozen from a run with a frequency offset land anywhere in the UI, and a
       single frozen sample of a dithering loop carries its dither. One shared phase table
       also misses the data interpolator's heavier load.
     - serious
     - The lane bench picks its codes on the model at 0 ppm, with bits, clocks and bulk
       delay aligned to the transistor deck. Each interpolator is characterised at its own
       load inside the lane, and the demux bit order is taken from the transistors. The
       mean of the phase accumulator over 64 words replaces the single sample once the
       logic exists.
     - The lane bench trains the logic on the model at 0 ppm and runs pid and pie as the
       logic ended its training, a state that the logic held, and prints the circular mean
       of the accumulator over 64 words beside them. Rows model_eye_agreement,
       model_ctle_eye_height, model_ctle_eye_width, model_la_eye_width,
       model_word_agreement and sampling_offset (stretch), at every corner.
   * - R5
     - A binary phase code stepping from 31 to 32 with skew between its bits briefly selects
       63 or 0, half a period away, and a runt clock makes the divider slip.
     - moderate
     - The code crosses into each interpolator Gray-coded, is synchronised by two
       flip-flops on the interpolator's own output clock, decoded, and registered again on
       the edge opposite the active one (see also C1).
     - Row pi_step_glitches: every code stepped with the wrap, 60 ps of skew between the
       bits, clock edges counted on the outputs of both interpolators.
   * - R6
     - Walking the edge interpolator out and back with a full freeze takes 4.5 to 5.6 us a
       boost code, so a retrain takes 41 to 50 us against 40 us.
     - moderate
     - Only the phase detector's votes are masked during the scan while the integral path
       keeps both codes turning, and each code is swept once from -12 to +12: about 2.4 us
       a code (since changed, see M6).
     - Rows training_long and training_short (34.4 us at tt on the model) and the stretch
       row retrain_time (24.6 us). A boost code takes about 2.5 us. These figures predate
       M6.
   * - R7
     - With iref open there is no data clock and so no clk250, so the sequencer, its
       time-outs and the register block all stop and no status can be read.
     - moderate
     - The register block and a watchdog run on clk_cfg from the system, with a
       clk250-present status bit.
     - Logic case no_word_clock.
   * - R8
     - Trimming on d0 alone leaves d1's own offset divided by the LA gain, about 1.8 mV sigma
       with small slicer pairs, so a quarter of lanes exceed 2 mV on half the bits.
     - moderate
     - Calibration counts d0 and d1 together, and the slicer input pairs are about 1 um2 a
       device.
     - Row offset_residual, worst of both data slicers: 1.77 mV worst of 20 samples at ff
       (see L3).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Retiming a binary code on the interpolator's clock can still capture a half-changed
       code when a capture edge falls inside the 60 ps bit skew, since nothing bounds the
       code's arrival time against the interpolator clock. The phase jumps half a period
       for one cycle and the divider slips.
     - serious
     - The phase codes are Gray-coded in the logic, so one bit changes a step and any
       capture sees the old or the new code. Two flip-flops on the interpolator's own
       clock synchronise them before the decode and the final register.
     - Row pi_step_glitches: one turn of the code at 4.25 ns a step in the lane's clock
       tree, so the codes arrive at four places in the 1 ns clock period, with 60 ps of
       skew across the bits and the rising edges of clkd, clkdb, clke and clkeb counted. No
       edge is gained or lost at tt, ss or ff. The crossed corners are in
       doc/corners.rst.
   * - C2
     - After the trim an idle line with 1 mV rms of input noise, or a trim between the d0
       and d1 thresholds, toggles the slicers, so acquisition starts before the far end
       sends, the boost search runs on noise, and the lane stops in FAIL.
     - serious
     - Rule for the sequencer: acquisition starts only when ones still appear at the trim
       less 8 codes and zeros at the trim plus 8, which idle noise cannot produce.
     - Logic case idle_then_late_far_end.
   * - C3
     - A far end that resets and drives a steady 0 keeps a self-synchronising PRBS7 checker
       locked, and scores every boost code the full margin because there is no crossing to
       measure, so a wrong code can win and stay.
     - serious
     - Rule for the logic: a scan window without transitions is rejected and the search
       restarts when data returns, and a word never counts as clean while the checker's
       history is all zeros.
     - Logic cases steady_zero and zeros_during_search.
   * - C4
     - A loss of lock through the integral path beyond 300 ppm (the frequency limit then,
       since changed, see M6) restarts at the boost search, which keeps the integral path
       turning both codes at the old rate, so the scan drifts nearly a UI and the chosen
       boost is meaningless.
     - moderate
     - Rule for the sequencer: every retrain restarts at CDR acquisition, and the integral
       path is cleared first when the cause was a loss of lock.
     - Logic case retrain. The model cannot change its frequency offset during a run, so
       the far end returns at the same offset, and the case checks that the integral path
       reads zero and that no calibration runs.
   * - C5
     - Demux lines that change on the rising edge of clk250 race the logic's capture on the
       same edge once the routed clock tree adds 0.2 to 0.6 ns, and no input delay bounds
       it.
     - moderate
     - The demux output register loads so that the 16 lines change on the falling edge of
       clk250, half a word-clock period from the logic's capture edge. Their delays from
       the falling edge, taken from block runs at each corner, go into the ports table and
       the flow's constraints.
     - Project rows lane_word_setup and lane_word_hold, measured in the transistor lane at
       every corner: the lines change about 2 ns from either rising edge of clk250. The lane
       bench also prints word_change_min_ns and word_change_max_ns, whose values at ss and ff
       are the input delays of the flow's constraints.

Review of the first lane
------------------------

The first transistor lane was reviewed by rerunning its benches and by decks of its own at
ss, tt and ff. Each finding below has a row, a test or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss the first CTLE stage's tails sat 9 mV below their saturation voltage with the
       line at 0.85 V, 41 mV below with the line idle at 0.808 V, and 103 mV below at code 7
       with a long run of +-0.39 V at the pad. The first LA cell's tail had 3 mV behind the
       CTLE's own common mode, and the negative-capacitance tails -59 mV in a long run.
     - serious
     - Every CTLE and LA cell biases its tails from a local line at a quarter of the vbn
       current density (vdsat 0.17 V at ss). The CTLE pair is 120u/0.2u, with a lower
       threshold, and the negative-capacitance pair 10u/0.35u.
     - Rows ctle_tail_margin and la_tail_margin (at least 50 mV), read from the operating
       point at codes 0 and 7 with the line idle and at +-0.39 V on the pad: least 65 and
       70 mV at ss. Tests of the margin reader.
   * - L2
     - The la bench drove the LA at 0.9 V, while the CTLE delivers 0.852 V at ss, so it
       hid most of the LA's headroom.
     - moderate
     - The la bench holds the termination and the CTLE at code 0 ahead of the LA.
     - Bench la, every LA row and la_tail_margin. The crossed corner ss_bcs then showed a
       chain gain of 16.5 dB, mended to 22.2 dB with wider pairs and longer loads.
   * - L3
     - With the CTLE in the offset bench the DAC's 44 to 48 mV on its positive side left
       the cover at 0.80 against 0.75. The trim can also stop a whole step from a flip,
       not half of one.
     - serious
     - DAC unit sources at l=2.4u (1.67 mV steps, +52 and -53 mV at tt). The search keeps a
       bit unless more than half of the d0 and d1 decisions are ones, exactly as offset_cal
       does.
     - Rows offset_dac_cover (mean less 3 sigma -0.55 at ss) and offset_residual (1.73,
       1.53 and 1.77 mV worst of 20 samples at tt, ss and ff, bisection search of commit
       b7805c5). Before the tail-headroom
       repair raised the LA gain, the residual was 2.91 mV at ss, because the two data
       slicers' own offsets at the LA input differed by more than one trim can split.
   * - L4
     - The interpolator bench loaded clk and clkb with an ideal 60 fF and judged only clk,
       while clkd carries about 130 fF and clkdb about 46 fF of real stages.
     - moderate
     - The bench loads both outputs with the lane's slicers, demuxes, divider and wire, and
       judges the rising edges of both. One turn with four arrival phases replaces four
       turns. The rows are now read from the model's interpolator code sweep, which runs
       the lane's own clock tree, so both interpolators are judged and the clock tree is
       simulated once a corner.
     - Rows pi_inl, pi_monotonic and pi_step_glitches on all four outputs. Tests of the
       measurement on synthetic clock-tree runs (tests/test_pi_turn.py).
   * - L5
     - The edge slicers are not trimmed, and their own offset (14 mV sigma) feeds the boost
       search.
     - minor
     - None needed. Three sigma moves the measured crossing by about 5 ps at ss, under the
       10 ps that would call for a larger latch pair. The model takes an offset for each
       slicer.
     - The slicer offset sweep recorded in the design notes (Slicer), and the model's
       slicer_offset_v parameter, which the logic bench uses.
   * - L6
     - The switched-Cs bottom plates have no DC path while their switch is off.
     - minor
     - None needed. The off switch's channel and junction hold each plate at vss.
     - A 3 us transient at ss and 105 C with 1 us runs of +-0.39 V at the pad kept every
       plate between -85 and +72 mV.
   * - L7
     - The bench and the model lived together in one folder.
     - minor
     - Channels and transmitter in channel/, the lane script, block runs and measurements
       in benches/, and the link model in model/.
     - The project tests, run after the move.
   * - L8
     - The model's interpolator table took the first edge after a code took effect, 60 ps
       off the settled phase at ss, so the lane's pid landed up to 0.12 UI off the eye
       centre.
     - serious
     - Every code of both interpolators is read on the last edge before the next code can
       act, at least two edges after its own change, at all 64 codes on both edges, in the
       lane's clock tree. The latency varies with the code by about 2 ns.
     - A test that feeds a synthetic clock whose edge moves late and checks the table read.
       Stretch row sampling_offset.
   * - L9
     - The LA output eye height is the limited swing in every run, so model_eye_agreement
       passed whenever the eye was open.
     - moderate
     - The lane bench prints the eye height and width at the CTLE output and the eye width
       at the LA output from the model and the transistors.
     - Project rows model_ctle_eye_height, model_ctle_eye_width and model_la_eye_width
       (within 20 %), and model_word_agreement (the model's data lines against the lane's).
   * - L10
     - The 16 demux lines and clk250 drove no load in the lane deck.
     - moderate
     - Each line drives the input of a kit delay gate (the same input pair as a flip-flop's
       D pin), and clk250 drives 16 kit inverters (the same as a clock pin).
     - Rows lane_word_setup and lane_word_hold in the loaded lane.
   * - L11
     - The locked limits of the drawn LA chain had no copy in the project.
     - minor
     - Copied beside the lane's limits.
     - The lock check of every sign-off run.
   * - L12
     - At ss_cold clkb loses an edge at the steps where the eight-unit weight group turns
       from I to Q, because the weights switch about 40 ps before the rising edge of clk.
     - serious
     - Select inverters sized with their weight groups, which mends ss_bcs and halves the
       loss at ss_cold. Timing the weight switching further from the mixer's crossings is
       still open.
     - The crossed-corner run of the pi bench (doc/corners.rst): at ss_cold clkdb and clkeb
       each lose two edges a turn. Pending.

Review of the trained lane
--------------------------

The trained lane was reviewed as a designer reads it: every cell netlist and sheet, the benches,
the model, the logic and the waveforms of a clean-clone CI run, with lane runs and logic cases of
its own beside them. The lane was error-free at tt, ss and ff, but the findings below were shown,
each with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The pi, model, lane and lane_short benches shared the corner's block runs through a cache
       of ngspice runs: the pi bench's rows came wholly from a code sweep that another bench ran,
       a planted fault that left a block run's circuit alone reused the unpatched run, and the
       cache key left out the kit's model files and the ngspice binary.
     - serious
     - The cache is gone. Every bench simulates every block run it uses in its own run folder,
       and the interpolator rows are printed by the model bench from its own sweep. The sweep
       launches each code from clkd, one code every three periods, and reads it on the edge
       after the first that shows it (6.9 CPU minutes a corner against 16).
     - Rows pi_inl, pi_monotonic and pi_step_glitches on the model bench at every corner. Tests
       of the sweep reader on synthetic runs (latency of 2 to 4 edges, a partial first edge, a
       drifting start-up, pieces that disagree, lost and gained edges, garbled code pins).
   * - T2
     - At ss_cold clkdb and clkeb lost two rising edges a turn where the eight-unit group turns
       from I to Q, because the 8-unit group's select lines switched up to 300 ps after the
       small groups' and swung the phase by up to 7 codes across clkb's rising edge.
     - serious
     - Every weight register is as wide as its group (8, 4 and 2 units), so the groups switch
       together. The weights still switch within about 100 ps before a rising crossing at tt,
       because the delay from the crossing to the switch spans 266 to 767 ps over the corners,
       so no fixed tap centres it, and the sweep reads each code one edge clear of the switch.
     - The model bench at ss_cold in ``make crossed`` (doc/corners.rst), and the interpolator
       rows at tt, ss and ff.
   * - T3
     - The offset DAC's unit was a current from vbn and its step that current times the rppd
       load, so the step ran from 1.34 mV (ss_bcs) to 2.20 mV (ff_wcs), and a trim one step
       below the last flip left 2.12 mV at ff_wcs against the 2 mV row.
     - serious
     - The DAC's unit is set by vdd/2 over an rppd resistor through an amplifier, so the step
       is a ratio of rppd resistors times the supply (1.33 to 1.81 mV over every corner). A
       trim that ends within half a step was not used, because it needs input noise of a fair
       part of a step to tell two codes apart. The two data slicers' own offsets then set the
       residual, because the trim stopped below the slicer that flipped last and the other
       kept the whole spread, so the calibration now searches once on each data slicer and
       trims halfway between the two codes.
     - Row offset_residual at tt, ss and ff (20 samples) and the offset bench at every crossed
       corner (two samples, doc/corners.rst). The ss_bcs miss stays on the pending list.
   * - T4
     - A 1.14 to 1.26 V supply step at ss moved the local bias unit from 24.9 to 27.2 uA and
       the tails by 13 to 14 %, and the CTLE stage-1 tail margin at code 7 in a long run fell
       from 65 to 58 mV.
     - moderate
     - Every mirror copy has a wide device stacked on its gate, which holds the copy's drain
       near 0.2 V. The unit now moves 2.0 % over the step, and the margin is 70 mV at ss_high.
       The stacked gates slowed the bias start-up by 6 ns, so the bias cell has a start-up
       path that pulls vbp down and lifts the iref gates until vbn is up.
     - Rows ctle_tail_margin and la_tail_margin at ss, and the ctle and la benches at the
       crossed corner ss_high (ss, 1.26 V, 105 C).
   * - T5
     - The LA handed the slicers about 1.1 Vppd, and in a long run the negative-capacitance
       pair of every limiting cell sat 55 to 63 mV below saturation at ss (130 mV at
       ff_hot_low), once the margin rows covered that pair, the active-feedback pair and the
       DAC at both ends.
     - serious
     - Each load is two rppd pieces with every pair drain at the tap, so the pairs see about
       half the swing, and the feedback and negative-capacitance pairs are resized for it. The
       third cell is a cell of its own (la_cell_out) with a 0.45 mA tail, 574 mVppd at ss.
       When the active feedback was later given its share, la_cell_out got 2.3-square loads
       on a 0.9 mA tail (design notes, One cell too slow into the slicers).
     - Row la_tail_margin over the tails, M7, M8, M10 and M11 at line idle and +-0.39 V, codes
       0 and 7, DAC at codes 0, 32 and 63 (least 64 mV, ff_hot_low); row la_swing.
   * - T6
     - The sheets' size comments disagreed with their devices (la_cell M3 and M6 said 0.8 and
       1 mA where the units give 0.70 and 0.875 mA), pi kept an unused vbp pin, and the CTLE's
       switched-Cs bottom plates float when off.
     - minor
     - Comments corrected, the vbp pin removed. A transient at ss_cold, codes 4 to 6, keeps
       the floating plates between -0.22 and +0.23 V, well inside the switch's rating, so no
       bleeder is added (CTLE note in doc/design_notes.rst).
     - The ctle bench at ss_cold, and the netlists of la_cell, ctle_stage and pi.
   * - T7
     - The model's four slicer offsets were the one mismatch-free value (0.00 mV), and row L5
       cited a slicer offset sweep that did not exist.
     - minor
     - A slicer offset bench with the kit's mismatch (20 samples at tt) gives 14.6 mV sigma.
       With e0 at +3 sigma and e1 at -3 sigma the model's training on the long channel picks
       the same boost, the sampling point moves by 5 ps and the edge crossings by 1.1 ps, under
       the 10 ps that would call for a larger latch pair, so the latch pair is unchanged.
     - Stretch row slicer_offset_sigma of the slicer_offset bench, the study in the model
       guide, and its tests. Row L5 above is superseded by this row.
   * - T8
     - On the short channel the model's CTLE eye was 1420 mVppd against 848 on transistors
       (67 %), because the model's CTLE was linear while the first stage limits on the
       0.39 V peak. The BER estimate left the slicer offsets out while the bit-by-bit lane
       added them, and the model imported the Gray code and the eye from the benches.
     - serious
     - Each CTLE stage limits on its static curve from a DC transfer block run at every
       corner. The BER estimate decides each data slicer against its own threshold. The eye
       and the Gray code live in the model, which imports nothing from the benches.
     - Project row model_short_ctle_eye_height (at most 20 %) on lane_short, tests of the
       limiting chain, of the estimate against bit-by-bit error counts with offsets, and of the
       import direction.
   * - T9
     - The integral path had not found the frequency when the boost search started (-928 of
       about -1678 LSB at +200 ppm), and the scan margins fell from 29 to 24 codes.
     - serious
     - Acquisition holds the integral path while the phase is found, then runs it with
       128-word means until two agree, loads their mean and holds it through the search.
     - Logic cases train_long_plus, train_long_minus and train_long_zero (picked boost and its
       margin at 0 and +-200 ppm).
   * - T10
     - The PRBS error count was three for each bit error, because the self-synchronising
       checker saw each error again at its taps.
     - moderate
     - Once locked, the checker compares against a free-running generator loaded from the
       stream. A control bit clears the count, which saturates at 65535.
     - Logic case error_count.
   * - T11
     - The watchdog bit stayed set after a retrain command reached mission.
     - minor
     - The retrain command clears it.
     - Logic case watchdog_after_retrain.
   * - T12
     - Near 300 ppm the lane retrained forever and never reported a time-out, because the
       frequency limit was tested only in ACQ and MISSION and each retrain reset the timers.
     - serious
     - At most three automatic retrains, after which the logic ends in FAIL with a fail code
       (frequency or signal). The limit is tested in every tracking state.
     - Logic case retrain_bound.
   * - T13
     - An idle line with 1 mV rms of noise after lock kept the lane in MISSION with the checker
       lost, because the quiet detector needed 64 words without a transition.
     - serious
     - Loss of signal is more than 64 edge samples in a 64-word window that differ from two
       equal data bits beside them, tested in LOCK and MISSION. The lane then recalibrates on
       the idle line, waits for data and retrains.
     - Logic case idle_noise_loss.
   * - T14
     - A retrain command during BIAS or CAL was dropped, and a retrain out of a calibration
       time-out skipped calibration with cal_fail still set.
     - moderate
     - The command is taken in every state. BIAS restarts BIAS, and CAL, or FAIL after a
       calibration time-out, recalibrates and clears cal_fail.
     - Logic case retrain_in_calibration.
   * - T15
     - A retrain command while a code was trimmed sent the boost back to code 0, and the
       running calibration went on: its later trials were taken at other codes, and its result
       was written to the trim of whatever code the boost had walked to.
     - minor (the calibration that follows trims every code again)
     - A calibration whose boost code moves is dropped with nothing written and no result,
       and the sequencer starts it again at code 0.
     - Logic case retrain_during_trim, which fails on the logic without the fix (a result
       from code 7's calibration returned at code 0).

Review of the margins
---------------------

The files of the lane were read once more for margins that no row saw, and for claims that no
run stood behind. The findings below come from that reading and from the runs named in each row,
and each is covered by a row, a case or a recorded run. The lane is not signed off, because
pi_step_excess still fails and crossed_offset stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt the interpolators' weights switch 410 to 532 ps after the mixer's falling
       crossing, from about 90 ps before to 30 ps after its rising crossing (probe of codes 5
       to 10 in the lane's clock tree on the schematic of commit e05c6de). Where the 8-unit
       group turns, the small groups switch a stage earlier, so the first edge after a step
       comes up to 51 ps early (clke, codes 55 to 56). A bang-bang CDR steps every few
       periods, so this is deterministic jitter on the data clock. The schematic said the
       weights settle a quarter period before the rising edge.
     - serious
     - Not found yet. In the same probe the weights switch 263 to 854 ps after a falling
       crossing from ff to ss_cold, more than the 500 ps between crossings, so no tap clears
       both crossings at every corner. Six attempts are recorded (Design notes, Weight update
       near the mixer's crossing). The best, and the only one whose code sweep could be read at
       both tt and a slow corner, is two registers a group (commit 6f25c24), with 19.3 ps at
       tt and 20.6 ps at ss on the model bench. Its code sweep at ff could not be read. The
       schematic's comments now say where the weights switch.
     - Row pi_step_excess on the model bench at every corner (50.8 ps at tt, 9.7 ps at ff and
       9.4 ps at ss with ``signoff sim signoff/lane.toml model --corner C`` on commit 7f5fd92,
       pending with its attempts), the falling-edge figure beside it, and the tests of the step
       measurement.
   * - M2
     - The BER estimate (log10 -160) took one mismatch-free offset for all four slicers, so it
       said nothing of margin.
     - serious
     - The model bench runs the slicer mismatch deck at its own corner (seeds 1 to 20), puts
       each data slicer at 3 sigma with the worse signs, and prints the bathtub width at 1e-12.
       On boost 4 at ff it was 0.370 UI (``make bathtub-plot`` on commit 2274626). The shorter
       training of commit 0167a6a picks boost 5 there, which gives 0.471 UI on the same block
       runs and sigmas (``python3 -m benches.train`` on the long channel at 0 ppm, then
       ``benches.corner.offset_bathtub`` on its codes, on commit 97dde61). The clean-clone CI
       run of commit 4727694 printed model_bathtub_width 0.495 UI at tt, 0.4814 UI at ss and
       0.4712 UI at ff. Of the lane specification's 41 rows that run met 40, and only
       pi_step_excess failed.
     - Row model_bathtub_width on the model bench at every corner, ``make bathtub-plot`` and
       the datasheet's plot, and the tests of the mismatch runs and the per-slicer bathtubs.
   * - M3
     - The lane compared words from 44 ns and blamed the offset DAC's reference, while the
       CTLE's output envelope settled last. In the start-up run at tt the DAC reference is
       within 1 % at 26.0 ns and within 0.2 % at 42.4 ns, and the CTLE envelope is within
       1 % only at 47.3 ns.
     - moderate
     - The start-up run (``make startup CORNER=C`` on commit 1a45f44) puts the CTLE's output
       envelope last, within 1 % at 47.3 ns at tt and ff and at 50.9 ns at ss, behind the
       CTLE's tail gate lines vbl1 and vbl2 (39.0 and 39.4 ns at tt, 45.7 and 46.7 ns at ss,
       34.4 and 35.5 ns at ff). A 60 ns run cannot tell a time past 52 ns, and the same runs
       to 100 ns (commits 9606a0a and e724275) put the CTLE envelope within 1 % at 53.4 ns at tt, 70.4 ns
       at ss and 47.3 ns at ff, with the tail lines within 1 % by 50.3 ns. The window now
       starts at the later of the channel's delay plus 8 ns and 72 ns. The long channel's line
       starts at 0 V in the deck, and its common mode settles last there. That stays on the
       pending list.
     - ``make startup`` and its tests, and rows lane and lane_short at every corner.
   * - M4
     - The lane ran pid as the rounded circular mean of the logic's phase, which can be a code
       that the logic was not holding. On the short channel at tt the logic ended on pid 17,
       while the mean of 16.05 rounded to 16.
     - minor
     - The lane runs the pid and pie that the logic ended its training on, and prints the mean
       beside them.
     - Tests of trained_codes and of the lane bench's codes, and lane_short at tt on those
       codes (``signoff sim signoff/lane.toml lane_short --corner tt`` on commit e769817).
   * - M5
     - The offset trim at the crossed corners was closed on two samples each.
     - moderate
     - Twenty samples at ss_cold, ff_hot_low, ss_bcs and ff_wcs (``signoff sim
       benches/crossed.toml offset --corner C --samples 20`` on commit e05c6de, one corner after
       the other). The cover holds at all four. The residual misses at ss_bcs (2.44 mV, two
       samples of 20), because both data slicers share one trim. ss_high was not run again
       and still rests on two samples (1.36 mV at worst, commit b49650a).
     - The corners guide (Offset trim) and the pending list.
   * - M6
     - The logic bench read a stored parameter file; the calibration wrote table_code[boost]
       after the boost had moved on; training took 42 us and retraining 27 us, mostly fixed
       waits; the CDR's frequency limit stopped it short of 300 ppm.
     - moderate
     - The logic bench makes the typical corner's block runs itself. The trim is written only
       while the boost is the calibrated code. Shorter calibration windows, a +-8 code scan and
       a faster acquisition bring training to 28 to 29 us and retraining to 16.3 us at tt
       (``python3 -m benches.train`` on commit 2fcd574, Lane logic, Training on the model). The
       frequency limit is 450 ppm. A calibration trial still counts a word that was sampled
       before the DAC reached the trial's code; the fix moved two logic cases out on the CI's
       own block runs and is on the pending list.
     - Logic cases trim_kept_for_its_code, track_plus_300 and
       track_minus_300, rows training_long, training_short and retrain_time on the model
       bench, and the flow's slack rows.

Review of the interpolator and the fourth corner
------------------------------------------------

The interpolator was probed in the model bench's code-sweep decks at tt and ss_cold, and the
plan's second round read the fourth corner, the rebuilt interpolator and the CPU budget. The
rebuilt interpolator is not in the lane yet, so most lines below name a fix that is built and
a run that does not cover it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Binary weight groups of 8, 4, 2 and 1 units: at each major carry one 8-unit group turns
       one way and 7 units the other, the groups turning to Q move 45 ps (tt) to 85 ps
       (ss_cold) before those turning to I, and the first edge lands 49 to 51 ps early.
     - serious
     - Sixteen identical unit cells, one unit moved a code step, their weights a thermometer
       of the code folded to 0..15 (unit 15 carries the half-turn parity), held in one
       flip-flop a unit that drives its switch pair directly.
     - Row pi_step_excess at four corners. Not covered yet: the rebuilt interpolator's code
       sweep at tt stopped with a step that shows after the next one can (model bench on
       the schematic of the rebuilt interpolator), so the lane keeps the binary design and
       the row stays pending at 50.8 ps.
   * - P2
     - The weight and sign registers were clocked from the interpolator's own output, about
       0.45 ns after the falling crossing at tt, right on the rising one.
     - serious
     - Every register is clocked from the I input clock through its own AC-coupled
       converter, never from the output or from clk250.
     - The first piece of the code sweep (codes 0 to 32) run alone at tt and ss_cold on the
       rebuilt schematic before its pairs were widened: every step advanced by 15 to 23 ps
       and the clocks settled by about 12 ns. Not yet in a bench run of the lane.
   * - P3
     - TSPC registers are dynamic with no reset: outputs that hold a 1 dip to 0.65 V at each
       clock edge, and float when the clock stops.
     - serious
     - Static master-slave flip-flops (18 and 20 transistors) with a clear from rst_n.
     - pi_tail bench (registers held in reset) and the piece at ss_cold named under P2.
   * - P4
     - At ss_cold the registers powered up undefined, starved the mixer (0.10 Vppd), and the
       converter could not toggle the register clock: the lane could not start.
     - serious
     - Reset state code 0, register clock independent of the mixer.
     - The same piece at ss_cold (both outputs toggle from about 9 ns).
       Rows at ss_cold stand pending until the rebuilt interpolator is in the lane.
   * - P5
     - Four devices high under 500 ohm on 1.14 V: unit tails 30 to 50 mV in triode at
       ss_cold, 12 to 15 of 16 units delivered.
     - serious
     - The sign moves into each input buffer (tail, sign pair, input pair), the mixer is
       three high (tail, unit switch, mixing pair), and the pairs are widened (16 um inputs,
       24 um mixing pairs, 4 um unit switches).
     - pi_tail bench: 137, 72, 188 and 93 mV at tt, ss, ff and ss_cold against 50 mV
       (``signoff sim signoff/lane.toml pi_tail --corner C`` on the rebuilt schematic); the
       row pi_tail_margin comes into the lane with that interpolator.
   * - P6
     - A sign flip and a unit entering the same pair at once show the unit with the wrong
       sign while the buffer's slow output turns.
     - moderate
     - Sign registers change only while their pair's weight is zero, on the falling register
       clock, so they lead the units by at least half a period.
     - Not covered yet (code sweep of the rebuilt interpolator).
   * - P7
     - `make lane-live` ran without its logic from a path with a capital letter, and the run
       looked fine.
     - moderate
     - The logic image sits in the run folder under a lower-case name; co-simulator load
       failures fail the run.
     - tests/test_lane_cosim.py (a d_cosim deck run from a folder with capitals).
   * - P8
     - The long channel's line started at 0 V, so the input common mode still rose over the
       compared words.
     - minor
     - The line and its legs start at their operating point with the transmitter idle.
     - ``make startup STARTUP_CHANNEL=long`` at tt: centre tap within 1 % at 4.4 ns (was
       105.4 ns), 0.016 mV of movement from 72 ns; lane at tt 0 errors in 256 bits.
   * - R9
     - A fourth corner and the drawn blocks over the 200 CPU-minute budget.
     - serious
     - Not yet found: the rebuilt interpolator has about three times the devices of the
       binary one, and one piece of its code sweep takes 305 s at ss_cold and 323 s at tt
       against 160 s.
     - The clean-clone CI run of this change (README, Run time).
   * - R10
     - A register clock that is the interpolator's own output again (clk250), a decode after
       the last register, one latency for every code.
     - serious
     - Input-clock registers, decode before the weight bank, latency measured per code in
       the sweep and applied per code in the model.
     - Per-code latency: tests/test_pi_sweep.py, tests/test_model.py and the model bench at
       tt on the binary interpolator (data 2.23 to 3.34 ns, edge 2.48 to 3.54 ns). The rest
       waits for the rebuilt interpolator in the lane.
