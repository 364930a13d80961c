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
     - Pair size and DAC span are in the first-cut cells. The trim table and the offset
       bench (CTLE, LA, DAC and both data slicers at the lowest and highest codes, rows
       offset_residual and offset_dac_cover) are not built yet and stand on the pending
       list, as does the logic case that checks the table is loaded.
   * - R2
     - After lock the far end sends payload or changes from PRBS7 to PRBS31. The checker
       loses lock, the boost search restarts with the CDR frozen, lock never returns, and
       the lane times out into FAIL while the frequency offset walks the eye away.
     - serious
     - A mission state keeps the CDR tracking and turns a PRBS loss into a status bit only.
       The checker tries the other polynomial. Retraining starts only on command or on a
       loss that does not depend on the payload, and the CDR keeps running in FAIL.
     - Logic cases with payload after lock and with a pattern change (not built yet,
       pending).
   * - R3
     - Reset while the far end sends: the ones count stays near 50 % at every DAC code, the
       successive approximation follows the pattern to any code with cal_fail clear, and a
       large wrong trim closes the eye for good.
     - serious
     - After the search, d0 and d1 must read near 0 % ones at the trim less 8 codes and
       near 100 % at the trim plus 8, or the state waits and retries and sets cal_fail on
       its time-out.
     - Logic case with the far end sending during calibration (not built yet, pending).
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
     - Rows model_eye_agreement and sampling_offset (stretch), printed at every corner by
       the lane bench.
   * - R5
     - A binary phase code stepping from 31 to 32 with skew between its bits briefly selects
       63 or 0, half a period away, and a runt clock makes the divider slip.
     - moderate
     - The code crosses into each interpolator Gray-coded, is synchronised by two
       flip-flops on the interpolator's own output clock, decoded, and registered again on
       the edge opposite the active one (see also C1).
     - Row pi_step_glitches: every code stepped with the wrap, 60 ps of skew between the
       bits, clock edges counted.
   * - R6
     - Walking the edge interpolator out and back with a full freeze takes 4.5 to 5.6 us a
       boost code, so a retrain takes 41 to 50 us against 40 us.
     - moderate
     - Only the phase detector's votes are masked during the scan while the integral path
       keeps both codes turning, and each code is swept once from -12 to +12: about 2.4 us
       a code.
     - Rows training_long, training_short and retrain_time (not built yet, pending).
   * - R7
     - With iref open there is no data clock and so no clk250, so the sequencer, its
       time-outs and the register block all stop and no status can be read.
     - moderate
     - The register block and a watchdog run on clk_cfg from the system, with a
       clk250-present status bit.
     - Logic case with no word clock (not built yet, pending).
   * - R8
     - Trimming on d0 alone leaves d1's own offset divided by the LA gain, about 1.8 mV sigma
       with small slicer pairs, so a quarter of lanes exceed 2 mV on half the bits.
     - moderate
     - Calibration counts d0 and d1 together, and the slicer input pairs are about 1 um2 a
       device.
     - Slicer pair size is in the first-cut cell. Row offset_residual, worst of both data
       slicers, comes with the offset bench (pending).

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
     - Row pi_step_glitches: four full turns of the code, each arriving 0.25 ns later in
       the 1 ns clock period, with 60 ps of skew across the bits. No edge is gained or lost
       at any corner.
   * - C2
     - After the trim an idle line with 1 mV rms of input noise, or a trim between the d0
       and d1 thresholds, toggles the slicers, so acquisition starts before the far end
       sends, the boost search runs on noise, and the lane stops in FAIL.
     - serious
     - Rule for the sequencer: acquisition starts only when ones still appear at the trim
       less 8 codes and zeros at the trim plus 8, which idle noise cannot produce.
     - Logic case with a noisy idle line and a late far end (not built yet, pending).
   * - C3
     - A far end that resets and drives a steady 0 keeps a self-synchronising PRBS7 checker
       locked, and scores every boost code the full margin because there is no crossing to
       measure, so a wrong code can win and stay.
     - serious
     - Rule for the logic: a scan window without transitions is rejected and the search
       restarts when data returns, and a word never counts as clean while the checker's
       history is all zeros.
     - Logic case with a steady 0 after lock (not built yet, pending).
   * - C4
     - A loss of lock through the integral path beyond 300 ppm restarts at the boost
       search, which keeps the integral path turning both codes at the old rate, so the
       scan drifts nearly a UI and the chosen boost is meaningless.
     - moderate
     - Rule for the sequencer: every retrain restarts at CDR acquisition, and the integral
       path is cleared first when the cause was a loss of lock.
     - Logic case with a loss of lock and a new far end at 0 ppm (not built yet, pending).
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
       every corner: the lines change about 2 ns from either rising edge of clk250. The
       flow's constraints come with the logic (pending).
