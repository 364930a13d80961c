Design notes
============

Each entry records a design that did not work on the way, its cause and its fix.

Commits named here between e05c6de and e724275 were folded into commit e724275 and are not in
the repository's history. Their figures are given as those runs printed them.

Channels
--------

Coarse fit grid
   A uniform 25 MHz grid gave a vector-fit error of 0.06 on the long channel, because the
   skin effect starts near 0.6 MHz and S21 falls from 0.958 at DC to 0.85 by 10 MHz. The
   fit now runs on a log grid from 100 kHz to 100 MHz plus 50 MHz steps to 20 GHz, with
   log-spaced starting poles, and its rms error is about 1e-4 at order 22.

Bulk delay too long
   Taking out 20 ps more than the wavefront delay left a non-causal remainder and raised
   the short channel's fit error to 0.17. The bulk delay is now the wavefront delay, from
   the infinite-frequency permittivity and the external inductance.

Fitted reflections
   A constant DC reflection added to S11 and S22 made the fit marginally non-passive at
   DC, passivity enforcement failed, and the long fit diverged. Only transmission is
   fitted, so the channel subcircuit is exact between 50 ohm ends and reads 1.2 % (short)
   and 4.2 % (long) low at DC into a high impedance. Both lane ends are 50 ohm a side.

A broken deck that ngspice accepts
   A resistor with no value does not stop ngspice, so a channel test with such a fault
   passed. The broken-subcircuit test now names an unknown subcircuit, and the runner
   also fails when the data stop short of the requested time.

CTLE and offset DAC
-------------------

Switch resistance left out
   The first Rs segments were sized as if their switches were ideal, and the code-0 Rs came
   out near 80 ohm instead of 62 ohm. The switch resistance (about 750 ohm um at 1 V of
   gate drive) is now taken out of each segment's rppd, and each switch is sized at about
   15 % of its segment.

Cs too small for the low codes
   With Cs of 0.4 to 1.0 pF the Rs Cs pole of codes 1 to 3 sat near 2 GHz, so their gain
   at 1 GHz fell to about 1.4 dB and peaked near 3 GHz. Cs of 1.6 to 2.0 pF gives 9 to
   11 dB at 1 GHz for every code.

Input pair too small
   A 30u/0.13u pair needed so much Vgs at 0.85 V of input common mode that the tails left
   saturation and gm/Id fell to about 8. A 60u/0.13u pair (7.8 um2 a device, more than the
   4 um2 the offset budget asks for) raises the source node by 60 mV and the code-0 DC gain
   to 9 dB. The stage-1 tail at ss is still at the edge of saturation.

Peak search in the CTLE bench
   An exact-match `meas ... when` on sampled AC data found nothing and voided the run. The
   bench now reads the response at fixed points and takes its maximum with vecmax.

DAC step too large
   A unit source of w=1u l=2u gave 1.97 mV steps at the LA input. At l=2.7u the step is
   1.52 mV at tt.

Tails out of saturation at full swing
   At ss the stage-1 tails sat 9 mV below their saturation voltage (0.24 V) with the line
   at 0.85 V, 41 mV below with the line idle at the 0.808 V of the termination, and 103 mV
   below on the low side at code 7 with a long run of +-0.39 V at the pad. The second stage
   was 52 mV below. The tails ran at the current density of vbn, and the 60u/0.13u pair
   needed about 0.6 V of Vgs. At code 7 the large Rs makes the low-side source follow its
   gate down. Each stage now has a local bias at a quarter of that density (vdsat 0.17 V at
   ss), and the pair is 120u/0.2u, whose threshold is about 70 mV lower. The least margin
   is 65 mV at ss, 97 mV at tt and 130 mV at ff (row ctle_tail_margin).

Local bias current low at ss
   A 2u/0.5u device taking half a unit from vbn gave 10 % less than half at ss, because of
   its narrow width, and the LA chain gain at ss with low-resistance passives fell to
   16.5 dB. Each local bias now takes one whole vbn unit and halves it in its PMOS mirror.

Bench without the termination
   The CTLE bench fed the pair through 50 ohm at 0.85 V with no termination, so it could
   not show the idle line. It now holds the termination and the bench transmitter, reads
   the tail margins with the line idle and at +-0.39 V on the pad, and refers the gain to
   the pad.

Bottom plates of the switched Cs
   The bottom plates of the Cs segments have no path but their own switch when it is off.
   The off switch's channel and drain junction hold them at vss, the level they have when
   the switch is on, so no bleeder was added. A transient at ss (105 C), code 0, with
   1 us runs of +-0.39 V at the pad keeps every plate between -85 and +72 mV, and the
   ss boost figures include the off switches' leakage. Cold junctions leak least, so the
   same check was run at ss_cold (0 C) for codes 4, 5 and 6, where one or two segments
   of each stage are off: the CTLE bench's circuit with its pad sources swapped for 1 us
   runs of +-0.39 V, 4.5 us at a 1 ns step, on the cells of commit c7ed535. The floating
   plates follow the source node (0.20 to 0.23 V of movement in stage 1) and stay between
   -0.22 and +0.23 V, far inside the 1.2 V rating of the switch, and their drain junctions
   never forward-bias.

Tails that follow the supply
   A supply step from 1.14 to 1.26 V at ss raised the local bias unit from 24.9 to 27.2 uA
   and the tails by 13 to 14 %, and the stage-1 tail margin at code 7 with a long run fell
   from 65 to 58 mV (ss_high). Every copying device had its drain on a node that moves with
   vdd: 5 % came from the bias cell's copies, 4 % from the local NMOS copy of vbn and the
   PMOS mirror, and 4 to 5 % from the tails' own drains, which follow the common mode.
   Longer channels help little in this kit (3.3 % of current per 0.1 V of drain at
   l=0.5u, 1.7 % at l=2u), so each copy now has a wide device stacked on its gate
   (see Supply steps under Bias). The unit moves 2.0 % over the same step and the tails
   8 %, and the stage-1 margin is 70 mV at ss_high against 66 mV at ss (crossed corners,
   commit 8437d69).

DAC range short of the chain's offset
   With the CTLE in the offset bench, the offset before trim at boost code 0 came to 11.1 to
   11.8 mV sigma at the LA input, mostly from the rppd loads, against 4.7 to 5.0 mV for the
   LA, DAC and one slicer alone. The 1.52 mV steps gave only 44 to 48 mV on the DAC's positive
   side (31 steps), and mean plus 3 sigma reached 0.80 of that half range against 0.75. Unit
   sources of w=1u l=1.9u gave 2.0 mV steps and 62 mV up at tt, but the trim can stop a
   whole step from a flip (below), and three of 17 samples at tt then kept 2.15 to 2.36 mV.
   The unit sources are now w=1u l=2.4u: 1.67 mV steps and 52 mV up at tt, and at most
   1.80 mV a step at ss and ff, for 0.03 mA more than at first. One ff sample of 20 still
   keeps 2.06 mV at boost code 7, trimmed to code 31 where the step to code 32 is 1.84 mV
   on average and wider at the carry, and the ramp reads to 0.13 mV. The offset before trim
   is 7.1 to 7.7 mV sigma in the offset bench, which leaves room for steps near 1.5 mV.

Trim one step from a flip, not half
   A successive approximation on slicer decisions stops on the last code below a flip, so
   the residual after trim can reach a whole step and not half of one. With d0 and d1
   counted together, keeping a bit while fewer than half the decisions were ones stopped the
   search below the slicer that flips first, and the other slicer kept the step plus the
   difference of the two (2.2 mV with 1.5 mV steps). A bit is now kept unless more than half
   the decisions are ones, so the search stops below the slicer that flips last and the
   difference of the two pulls the other one back toward zero.

DAC step following the resistor corner
   The unit sources were mirrored from vbn, whose current does not follow the passives, so
   the step at the LA input (a unit times the CTLE's rppd load) ran from 1.34 mV at ss_bcs to
   2.20 mV at ff_wcs, and one ff_wcs sample kept 2.12 mV after trim. The unit is now set by
   vdd/2 over an rppd segment, the material of the load. An amplifier holds the top of that
   segment at the midpoint of an rppd divider, and the PMOS that feeds it is copied 2:6 into a
   diode of nine units, on which every unit gate hangs. The step is then a ratio of rppd
   resistors times the supply, so it moves by 5 % with the supply and by 2 to 3 % more from
   the drain voltages of the mirrors. Over the signed-off and crossed corners the step now runs
   from 1.33 to 1.81 mV, and ss and ss_bcs, which differ only in their passives, step by 1.33 to
   1.40 and 1.38 to 1.43 mV at boost code 0. The worst residual is 1.51, 1.56 and 1.68 mV at
   tt, ss and ff (20 samples each) and 1.50 mV at ff_wcs (two samples).

   The other remedy, a trim that ends within half a step by taking whichever of the two codes
   around the flip has its ones count nearer 50 %, was not used. It tells the two codes apart
   only when the noise at the LA input is a fair part of a step, which nothing in the lane
   sets, and the offset bench could not show it, because its slicers are noiseless. There
   both codes read 0 or 100 % and the rule falls back to the lower code. The step, and with
   it the residual, would also still follow the resistor corner.

   The reference has its own start-up. The first version copied 3.8 uA into a diode of six
   units and compensated the amplifier across a 160 kohm rref, and after the supply ramp the
   DAC output rang for about 100 ns (10 ns when the unit gates hung on vbn). A 53 kohm rref
   and nine units in the diode bring the output within 2 % of its final value 40 ns after
   the ramp at every corner, after one overshoot of at most 6 %. The DAC with its reference
   draws 321 uA at tt, 31 uA more than before, of which the diode's 34 uA is there for that
   start-up. These start-up and current figures are from a deck of the bias cell and the DAC
   alone, into two 215 ohm rppd loads with the supply ramped over 1 ns, which is not kept in
   the project. The offset bench is no slower: four ss_bcs runs of each DAC, run in pairs side
   by side, took 245 Newton iterations an analysis against 252, at 2.7 ms an iteration for
   both.

Slicer offsets left over at ss_bcs
   With the step fixed, offset_residual still misses at ss_bcs, in one of two samples (2.12 mV)
   and in four of 40 over two seeds, where the DAC mirrored from vbn missed in six. In each
   miss d0 and d1 flip 2.2 to 3.7 mV apart at the LA input, up to 2.7 steps, and the trim
   stops below the slicer that flips last, so the other keeps nearly the whole difference. The
   low-resistance passives cut the LA chain gain to 22.2 dB, so the slicers' own offsets count
   for more at the LA input than at ss. No trim rule can mend it with one DAC, because the best
   code for both slicers still leaves 2.17 mV in one of the 40 samples. The fix is open: a
   smaller offset in the data slicers, or a trim for each.

Trim at the slicer that flips last
   With the LA's tapped loads and the stacked bias copies the mismatch samples are drawn
   anew, and at ss 3 of 20 samples kept more than 2 mV (2.68 mV at worst), because the trim
   stopped below the slicer that flipped last and the other kept the whole spread of their
   flips. The calibration now runs its successive approximation once on d0 and once on d1 and
   trims halfway between the two codes, rounded up, so each slicer keeps about half the
   spread and at most a step more. The logic (offset_cal), the offset bench's search and its
   replay in the post script follow the same rule.

Offset bench too slow for CI
   The offset bench took 1.1 to 1.7 CPU minutes a run, about 93 CPU minutes for its 60 runs
   against the 200 that the whole of CI may take. At each boost code it ran six 2.7 ns
   transients for the search and a 40 ns ramp at 0.25 mV/ns for the flips, and each of its
   25 operating points spent 100 iterations on a direct Newton attempt that never converged
   before gmin stepping, which itself takes three to four times as many iterations as source
   stepping at ff. The flips are now bracketed to 0.24 mV by bisection on DC line levels,
   starting from the bracket that the search's own decisions give, with one transient of 1.2
   or 1.7 ns from the operating point a probe (three to eight probes a code). A search step
   whose LA output at DC is more than 100 mV from zero takes its decisions from the sign,
   operating points go straight to source stepping, and each decision is read on the
   StrongARM outputs, because the SR output takes up to 0.47 ns at ss. A run takes about 6000
   to 8000 Newton iterations against 22000 to 26000, and 0.41 to 0.49 CPU minutes (Run time).
   On the same 20 samples the trims are unchanged at tt and at 38 of 40 codes at ss, and the
   residuals differ from the ramp's by -0.05 mV on average and by 0.24 mV at most, within the
   ramp's 0.25 mV decision spacing. At the other two ss codes the slicer that flips last sat
   about 0.1 mV above the next code's input, where the ramp bench's search, which also counted
   first evaluations (below), had dropped the bit, and the trim is now one code higher.

First decision after the operating point
   The first version of the faster bench read each slicer's first evaluation after the
   operating point. At ss that evaluation flips up to 0.3 mV lower at the LA input than with
   the clocks running, and the residuals read up to 0.33 mV below the ramp's. A slicer that
   evaluated 0.5 ns earlier does not start from the fully reset state of the operating point,
   and the other slicer's reset edge at each sampling edge moves the flip by another 0.13 mV.
   Every transient now starts with a clkd phase of about 0.2 ns, and each slicer decides on its
   second evaluation, with the other slicer's reset edge at its sampling edge.

Smooth clocks and looser tolerances in the offset bench
   The tanh clocks that cut the lane's run time let ngspice step across a clock edge in one
   50 ps step in these short transients. That moved a flip by 0.1 mV and stopped one of 20 tt
   samples with a timestep too small, and a 10 ps step limit that resolves the edges took
   nearly twice the time of pulse clocks. reltol=3e-3 saved 8 to 10 % of the iterations and
   moved flips by up to 0.2 mV at ss, and KLU saved about 1 %, because device evaluation takes
   nearly nine tenths of each iteration. The bench keeps pulse-edged clocks and the default
   tolerances.

Limiting amplifier
------------------

Tails in triode
   In the first cell the gain-pair node sat at 0.71 V and the tails were below their
   saturation voltage, because 8 um input devices needed about 0.7 V of Vgs with body
   effect and a shared common-mode resistor added to the drop. The pairs are now 24 and
   28 um wide, the shared resistor is gone, and each load drops about 0.27 V.

Negative-capacitance tails in triode at ss
   With 2 um devices and 0.2 mA a side the negative-capacitance tails were in triode, and
   their current through the gain-pair loads cut the ss chain gain to 20.9 dB. The pair is
   now 6 um wide with 50 uA tails, and the ss gain is 22.5 dB.

Loop bench without a crossover
   A phase-margin measurement that looked for the 0 dB point failed the run, because the
   active-feedback loop gain stays below 0 dB at every corner. The loop benches guard the
   measurement on the maximum loop gain, and report the gain margin instead.

Tails at the edge of saturation behind the CTLE
   Driven from the CTLE's own output common mode (0.85 V at ss), the first cell's gain-pair
   tail had 3 mV of margin, the other tails of the chain 33 to 40 mV, and the
   negative-capacitance tails were 59 mV below their saturation voltage once a long run
   limited the chain. The tails ran at the vbn density (vdsat 0.24 V at ss) and the
   6u/0.13u cross-coupled pair needed a high Vgs. Each cell now has a local bias at a
   quarter of that density, and the cross-coupled pair is 10u/0.35u. The least margin is
   70 mV at ss (row la_tail_margin).

LA bench at a fixed common mode
   The LA bench drove the chain at 0.9 V through 300 ohm, while the CTLE delivers 0.85,
   0.91 and 0.95 V at ss, tt and ff, so it hid most of the headroom loss. The bench now has
   the termination and the CTLE at code 0 ahead of the chain, and measures the gain from
   the LA input.

Gain with low-resistance passives at ss
   With ss transistors and bcs resistors the chain gain was 19.9 dB before the change
   above and 16.5 dB after it, because the loads are resistors and the tail currents do
   not follow them. The pairs are now 32 and 36 um wide, the loads 1.9 squares long and the
   two large tails an eighth smaller. The chain takes 6.1 mA at tt and gives 22.2 dB with
   ss transistors and bcs resistors.

Swing read on the edges
   With the CTLE ahead of the chain, its 0.2 ns of added delay put the swing windows on the
   output edges and the swing read 539 mVppd at ss. The windows now start 0.72 ns into
   each half period, and the swing reads 1058 mVppd.

Negative-capacitance pairs in triode when a cell limits
   The margin row now also reads the active-feedback pairs (M7, M8) and the
   negative-capacitance pairs (M10, M11) of every cell, with the offset DAC at codes 0,
   32 and 63. Every cell that limits puts its negative-capacitance device 55 to 63 mV
   below saturation at ss. That is cell 3 with the line idle and the DAC at either end,
   cells 2 and 3 in every long run, and cell 1 in a long run at code 0 (4 mV below at
   code 7 with the DAC at code 63). The device's margin is its Vgs less vdsat (288 mV at
   ss) less the limited x to y swing (351 mV), and its tail's margin falls by every mV
   that a larger Vgs gives it, so both can hold 50 mV only if the x and y swing falls by
   about 90 mV in every cell. The active-feedback pairs kept at least 74 mV. The row was
   not met.

Third cell sized for the slicers
   The third cell hands the slicers about 1.05 Vppd at ss. Halving its output tail
   (M6 at 0.44 mA) gives 456 mVppd and 23.6 dB at ss, but 18.6 dB with low-resistance
   passives (ss_bcs). Pairs M4 and M5 of 72 um bring ss_bcs back to 20.0 dB and cut its
   bandwidth from 2.58 to 2.16 GHz, and the negative-capacitance pair still limits at
   -7 mV there. These were trial netlists with a separate third cell, and the cells were
   left unchanged until a third-cell variant could be sized for gain and bandwidth together.

Pairs' drains on the full internal swing
   The negative-capacitance device whose gate is high had its drain on the low node, so its
   Vds was its Vgs less the whole x to y swing, and the off active-feedback device had its
   drain on the low node with its source set by the on device. At ff_hot_low the
   negative-capacitance device was 130 mV and the active-feedback device 3 mV below
   saturation, because the local bias gives 15 to 20 % more tail current there and the
   threshold is low. Each load is now two 0.84 um pieces (572 ohm at tt), and the four pair
   drains sit at the tap, so they see about half the swing. The tap halves the effect of both
   pairs, so the feedback tail is 0.2 mA into 8 um devices, the negative-capacitance pair is
   14 um on 75 uA tails and C1 is 24 fF. The current that the feedback pair steers into the
   high side also narrows the limited swing. The least margin is 64 mV at ff_hot_low.

Output cell at half current
   In trial netlists, halving the third cell's output tail on the tapped cell gave 549 mVppd
   at ss but 20.0 dB at ss_bcs. Halving its feedback tail as well gave 21.2 dB at ss_bcs but
   2.23 GHz at ss, and a stronger negative capacitance in that cell added only 0.03 GHz,
   because its output node is set by the slicers and the feedback. The output cell
   (la_cell_out) has 36 tail units (0.45 mA) into pairs of 48 um and keeps the inner cells'
   feedback, which gives 574 mVppd, 25.4 dB and 2.36 GHz at ss and 20.8 dB at ss_bcs.

Active feedback below 0 dB
   The active-feedback loop of every cell stayed below 0 dB (-3.4 dB in the inner cells and
   -5.6 dB in the output cell at tt), so the feedback gave only a small part of the chain's
   bandwidth. Its loop gain is the feedback pair's gm into the 286 ohm upper half of the
   first load, times the second pair's gm into a 560 ohm output load, and a 4-finger pair on
   0.2 mA gave about 0.6 of that. The inner cells' output loads are now 4.8 squares
   (1.3 kohm) on half the tail current (36 units), and the freed current goes to the
   feedback tail (26 units, 0.325 mA) into 6-finger devices. The loop reaches 2.8 dB at tt
   and crosses 0 dB near 1.2 GHz with more than 100 degrees of phase margin.

One cell at the output cell's sizes
   The output cell's sizes in all three places (36 tail units, 48 um pairs, 1.9 squares) gave
   22.5 dB and 2.11 GHz at ss, with the loop at -6.5 dB, because half the tail current into
   the same load halves the second stage's gain in the inner cells. The longer loads above
   are the fix.

Feedback drains on x and y
   With the feedback pair's drains on x and y instead of the taps, the loop doubled and the
   chain gave 20.1 dB and 3.13 GHz at ss. The closed-loop gain was limited by the cells'
   open-loop gain, not by the feedback's share, so more feedback only traded gain for
   bandwidth. The pair stays at the taps, where its drains see half the swing.

More first-stage current
   M3 at 64 and 72 units gave 28.4 and 30.2 dB at ss but left the negative-capacitance tails
   28 mV and -16 mV from saturation, because the larger drop puts x and y lower. M3 has 60
   units, and the negative-capacitance pair is 8 fingers on 4-unit tails (50 uA), which
   lowers its Vgs. The least margin is 70 mV at ss.

Feedback peaking at ss_cold
   A stronger loop (M9 at 28 units, 7-finger pair, 5.4-square loads) gave 2.84 GHz at ss but
   2.0 dB of chain peaking at ss_cold, where the loop gain is highest (5.6 dB), and C1 at
   4 um square gave 1.7 dB there. M9 has 26 units, the pair 6 fingers, and C1 is 3.5 um
   square, which gives 1.2 dB at ss_cold.

Feedback peaking at ff_wcs
   The crossed corners on the extracted chain (``make crossed``'s la bench on commit 0a2900b)
   found 1.64 dB of chain peaking at ff_wcs (fast devices, high-resistance passives, 0 C), and
   the schematic 1.75 dB, where the loop reaches 5.2 dB: the corner was not among those the cell
   was sized at. C1 of 3.0 and 2.5 um square gave 1.40 and 1.08 dB there on the schematic, and
   2.75 and 2.72 GHz at ss. C1 is 2.5 um square.

Wider input pair
   M1 and M2 of 20 fingers gave 1.8 dB more gain at ss but 2.39 GHz, because their gate load
   sits on the previous cell's 1.3 kohm output. They stay at 16 fingers. The finger counts in
   this section are those of the 2 um pair fingers and 8 um tail fingers before the LA layout's
   wider fingers (LA layout).

One cell too slow into the slicers
   The new cell in all three places met the LA rows, but the lane at tt missed the model's
   eye-height agreement (25.4 %: 1248 mVppd in the model against 996 in the transistors) and
   the sampling offset (0.173 UI). With the feedback pair switched, the 1.3 kohm output with
   the four slicers settles with a time constant near 0.2 ns, so a 1 GHz square reached
   918 of the 1248 mVppd of the static curve, while the model limits on the static curve.
   The output cell (la_cell_out) keeps the inner cells' devices but has 2.3-square loads on
   72 tail units (0.9 mA) and 48 um pairs, which gives 1152 of 1241 mVppd at tt.
   The current does not allow those sizes in all three cells (about 6.5 mA at tt).

Limited delay longer than the small-signal delay
   With either output cell, the lane at tt misses the sampling-offset row (0.179 UI with the
   output cell of its own). The chain's small-signal group delay at 0.5 GHz is 184 ps (191 ps
   before the loads were lengthened), but the 50 % crossing of a limited 1 GHz square comes
   276 ps after the input's (227 ps before). Once a cell limits, its feedback pair is switched
   and no longer widens the 1.3 kohm output's bandwidth, so the limited edges are later than
   the model's, which limits on the static curve after the small-signal response. The
   sampling point that the logic trains on the model is then about 0.1 UI early at the
   transistors. Not fixed yet: the model would need the chain's limited delay, or the inner
   loads would have to be shorter, at the cost of gain.

Negative capacitance and active feedback, each taken out
   The table gives the chain with C1 taken out, with the feedback pair's gates on the output
   common mode (a replica of the pair keeps its gate load on the outputs), and with both.
   The loop gain is the middle cell's at DC, and the phase margin is the least of the three
   cells'. The figures are from ``signoff sim benches/la_variants.toml la_variants --corner C
   --schematic``, the command that ``make la-variants`` runs, on commit 291f90b (C1 2.5 um
   square, the wider fingers of LA layout), driven through the termination, the CTLE at code 0
   and the DAC at code 32, and loaded with the four slicers, on the schematic. Before the wider
   fingers (commit bdbc82f, the same figures as on 34ea5a6), the chain as built gave 26.3 dB,
   2.72 GHz, 0.19 dB of peaking, a 2.07 dB loop and 126 degrees at ss, and 27.3 dB, 3.02 GHz,
   0.26 dB, 2.83 dB and 118 degrees at tt.

   ======= ============ ========= ========= ========== =========== ============
   Corner  Variant      Gain (dB) BW (GHz)  Peak (dB)  Loop (dB)   Margin (deg)
   ======= ============ ========= ========= ========== =========== ============
   ss      as built     27.7      2.66      0.22       1.98        127
   ss      C1 out       27.7      2.49      0.00       1.98        129
   ss      feedback off 48.5      0.605     0.00       none        none
   ss      both off     48.5      0.573     0.00       none        none
   tt      as built     28.9      2.94      0.26       2.68        119
   tt      C1 out       28.9      2.75      0.01       2.68        121
   tt      feedback off 50.9      0.606     0.00       none        none
   tt      both off     50.9      0.580     0.00       none        none
   ======= ============ ========= ========= ========== =========== ============

   On commit 5f62048 (C1 3.5 um square) the least phase margin at ff, ss_cold and ff_hot_low
   was 113, 103 and 152 degrees, and on commit 34ea5a6 it is 97 degrees at ff_wcs, where the
   loop reaches 5.2 dB. At ff_hot_low the output cell's loop stays below 0 dB (-0.10 dB at DC), and the inner cells'
   reaches 0.5 dB, because the low-resistance passives shorten both loads and the hot
   devices have less gm. The output cell's loop is the lowest at every corner, because its
   load is half the inner cells'.

LA layout
---------

The chain is drawn by ``layout/la.tcl`` with the kit's Magic generators (``make la-gds``). One
table at the top of the script holds every device's terminals and w, l, ng and m for la_cell and
la_cell_out, and one procedure draws either cell: devices in rows, one metal-2 track a net in the
channels between the rows, metal-1 stubs down to the tracks and metal-3 spines across the
channels, supplies on 3 um metal-4 rails. A pair is drawn in units of four, two or one fingers,
the largest that gives each half an even number of units, so M1/M2, M4/M5, M7/M8 and M10/M11
are all common-centroid. Both cells are sized before either is drawn, and each row is as tall as
the taller cell's, so that their rails abut. ``signoff run signoff/la.toml`` on commit 291f90b
passed drc (the kit's KLayout deck), lvs (netgen against build/sch/la.spice) and pex
(capacitance only) and caught the planted strap-via fault, with la.area_um2 = 17323 and
la.wiring_fF = 1010 (every net, supplies included).

The pairs are drawn in fingers of 3 to 4.5 um and the tails in fingers of 16 um, against 2 and
8 um before, because every bench that holds the extracted chain simulates each finger as a
transistor. The chain now extracts to 317 transistors instead of 558. Every device keeps its
total width, length and multiplier, and the schematics carry the same finger counts:

========== ============================ ============================
Device     la_cell                      la_cell_out
========== ============================ ============================
M1/M2      8 fingers of 4 um            as la_cell
M4/M5      8 fingers of 4.5 um          12 fingers of 4 um
M7/M8      4 fingers of 3 um            as la_cell
M10/M11    4 fingers of 4 um            as la_cell
M3         15 fingers of 16 um          as la_cell
M6         9 fingers of 16 um           18 fingers of 16 um
M9         8 fingers of 13 um           as la_cell
M12/M13    1 finger of 16 um            as la_cell
M17        1 finger of 16 um, 50 uA     as la_cell
========== ============================ ============================

M7/M8 take 3 um fingers so that each drain is still shared by two fingers, and la_cell's M4/M5
take 4.5 um so that the pair can be common-centroid in units of four. The reference M17 follows
from the tails' current and M9 from the peaking at ff_wcs (the notes below). Each pair drain
keeps its junction area (6.08 um2 on x1_x) with an 8 % smaller perimeter (35.0 against
38.1 um), and the junction capacitance that the model gives the fewer devices was not measured
apart. The wiring on the signal nets is 14 to 41 % lower, with fewer finger columns and stubs
in narrower rows. The extracted chain is about 6 % faster, while the schematic, which now
models the wider fingers, is about 3 % slower, and the gain is 1.4 to 1.6 dB higher on both
(not traced further). The table gives each figure before (commit bdbc82f)
and after (commit 291f90b), from ``signoff run signoff/la.toml`` for the chain alone extracted,
``signoff sim signoff/la.toml la --corner tt,ss,ff --schematic`` for the chain alone on the
schematic, and ``signoff sim signoff/lane.toml la --corner C`` for bench la of the lane (behind
the CTLE, extracted):

================================== ======================== ========================
Figure                             tt, ss, ff before        tt, ss, ff after
================================== ======================== ========================
Chain alone, extracted (GHz)       2.25, 1.98, 2.48         2.38, 2.11, 2.61
Chain alone, schematic (GHz)       3.09, 2.78, 3.32         3.00, 2.72, 3.22
Lane bench la bandwidth (GHz)      2.22, 1.95, 2.45         2.34, 2.07, 2.57
Lane bench la peaking (dB)         0.25, 0.14, 0.32         0.25, 0.17, 0.30
Lane bench la gain (dB)            27.3, 26.3, 27.8         28.9, 27.7, 29.3
Lane bench la swing (mVppd)        882, 794, 983            977, 908, 1064
Lane bench la tail margin (mV)     173, 71, 159             159, 79, 141
Lane bench la supply (mA)          5.57, 5.22, 6.16         5.67, 5.33, 6.25
Lane bench la run (CPU s)          82, 73, 84               53, 51, 54
x1_x, mid1n, outp, inp wiring (fF) 26.6, 30.4, 23.6, 6.3    20.8, 21.6, 20.4, 3.7
================================== ======================== ========================

The wiring row is from the extraction at tt. The supply rises by 75 uA because the three
references now carry 50 uA each instead of 25. At the crossed corners (``signoff sim
benches/crossed.toml la --corner C``), the peaking is 1.07 dB against 1.14 at ff_wcs and 0.57
against 0.61 at ss_cold, and the bandwidth 2.67 against 2.55 GHz and 2.34 against 2.23 GHz. The
offset bench at tt (``signoff sim signoff/lane.toml offset --corner tt`` under
``/usr/bin/time``, 20 samples, user and system time) took 10.3 CPU minutes against 14.3 on
bdbc82f in the same hour, with a worst residual of 1.57 mV against 1.61, a pre-trim sigma of
6.93 mV against 7.44 and a DAC cover of 0.46 against 0.50. The samples draw one error a
finger, so the two layouts draw different errors from the same seeds, and 20 samples give a
sigma only to about 16 %: on commit a864c7d, whose layout differed only in M9, the same run
gave 8.92 mV.

The lane at tt (``signoff sim signoff/lane.toml lane --corner tt`` under ``/usr/bin/time``)
took 15.0 CPU minutes against 15.2 on bdbc82f in the same hour, because its own blocks and the
interpolator sweep take most of its time. It gave 0 errors in 256 bits on both, an LA eye of
1047 mVppd and 0.875 UI against 995.6 mVppd and 0.859 UI, a model eye agreement of 7.5 %
against 8.4 %, a sampling offset of 0.041 UI against 0.065 and 9.98 against 9.95 pJ/bit.

With 2 um fingers (before commit c1ba94f), each signal net carried 24 to 30 fF of wiring
(x1_x 26.6, mid1p 27.7, mid1n 30.4, outp 23.6, inp 6.3 fF), most of it coupling to the tail
nodes s1 and s2 between finger columns, and 3.6 to 5 fF between the two halves of a pair. The
rest of this paragraph was written before the wider fingers, and its figures are of the 2 um
fingers. The interstage estimates that the schematic chain carried
before (10 fF a node) were low by a factor of about 2.5, and the fingers as extracted carry
more drain junction capacitance than the schematic's multi-finger devices (Joined fingers give
less drain capacitance, under Run time). On the chain alone (bench la of signoff/la.toml, an
ideal CTLE-like source into the chain and the four slicers), with C1 at 2.5 um square, the -3 dB
bandwidth falls from 3.09, 2.78 and 3.32 GHz on the schematic (``signoff sim signoff/la.toml la
--corner C --schematic`` on commit 3a8a76c) to 2.25, 1.98 and 2.48 GHz extracted at tt, ss and ff
(clean-clone CI run of 078b284), and the peaking at ss from 0.20 to 0.15 dB; the gain is
unchanged. Behind the CTLE (bench la of the lane, same CI run), the ss bandwidth is 1.95 GHz
against 2.72 GHz on the schematic (``make la-variants`` on 34ea5a6), and the limited swing of a
1 GHz square 791 mVppd against 1140 on the schematic with C1 at 3.5 um square (commit 5910cf1),
with the gain at 26.3 dB. The lane on the extracted chain: see the README.

M2.b notches
   Via pads 0.01 um taller than 0.3 um tracks at a 0.51 um pitch left notches. Pads are no
   wider than their track.

M1.b and V1.b
   Stubs of one net from the rows above and below landed 0.255 um apart. They share one pad
   and one via.

M4.d
   The capacitor stack's metal-4 pads were below the minimum area. They are 0.4 um square.

LU.b
   NMOS in 30 to 40 um rows sat more than 20 um from a tie. Ties go after every group and in
   the middle of groups wider than 15 um.

No rppd in LVS
   Magic leaves EXTBlock out of the GDS, so the kit's deck saw no resistors. layout/add_extblock.py
   adds it over PolyRes, grown 0.18 um as the kit's cells draw it.

First extracted bandwidth
   The first layout (cells before the feedback was resized) reached 1.67 GHz at tt, so ss would
   have missed the row. Source stubs ran beside the drains and p and n tracks lay side by side.
   Sources are now on the outer columns, a pair's sources are strapped on metal 2 with one stub
   at each end, signal tracks are nearest their rows with twice the space between two signal
   tracks, and each unit of four fingers has one gate stub. That layout gave 1.80 GHz at ss on
   the old cells.

Tails over their current in 16 um fingers
   With the tails in 16 um fingers and the reference M17 still one 8 um finger, each cell drew
   22 % more current at tt (2.27 against 1.86 mA), the limited swing grew to 1230 mVppd and the
   tail margin fell to 58 mV. The kit's model gives a 16 um finger 30 % more current a micron
   than an 8 um one at the tails' bias (0.34 V gate, 0.3 V drain, tt), so the mirror ratio
   follows the finger width. M17 is now one 16 um finger on 50 uA (M16 and M20 with m = 2).

Peaking at ff_wcs with M9 in 17.3 um fingers
   M9's 104 um does not divide into 16 um fingers. As 6 fingers of 17.3 um it copied the
   reference within 1.5 %, but the middle cell's feedback loop on the schematic rose from 5.2
   to 5.7 dB at ff_wcs (bench la_variants), and bench la of the crossed corners gave 1.57 dB of
   peaking on the extracted chain, over its 1.5 dB row (1.14 dB before the wider fingers). Why
   the loop follows the finger widths was not traced further. As 8 fingers of 13 um, M9 copies
   about 10 % less than the reference, and the loop (5.05 dB) and the peaking (1.07 dB) are
   back near their values with 8 um fingers.

Rails of the two cells apart
   The resized output cell's loads (2.3 squares) are shorter than the inner cells' (4.8), so the
   resistor row, and every rail above it, sat lower in la_cell_out and the chain would not abut.
   Both cells are sized first and drawn with the taller row.

Slicer
------

NAND latch straight on the StrongARM outputs
   Every 10 mV decision repeated the previous one. The Miller capacitance of a NAND input
   depends on the latch state, so the two StrongARM outputs were loaded unequally while
   they fell together. Inverters now sit between the StrongARM and the latch.

Slow latch at ss
   A buffer and a NAND latch decided correctly but took 466 ps at ss, leaving d1 almost no
   setup, and a NOR latch took 442 ps with q rising 100 ps after it fell. High-threshold
   inverters drive a latch whose two outputs are set at once and held by a weak keeper, and
   the worst clock-to-output is now 357 ps at ss.

Wider cross-coupled pairs
   Cross-coupled pairs of 4 and 6 um made the slicer slower at ss (up to 520 ps), and
   0.5 um reset devices left the reset incomplete so 10 mV decisions failed. The pairs are
   2 um and the reset devices 1 um.

Data slicers' own offsets left in the trim
   Each slicer's own offset is about 14 mV sigma at its input (20 samples at tt), set by the
   0.26 um2 latch pairs more than by the 1 um2 input pair. Through the LA's gain of about 13
   that is about 1 mV at the LA input, so d0 and d1 differ there by about 1.4 mV sigma and one
   trim can't zero both. A 4 um latch pair, an 8 um input pair, both together, wider output
   inverters, and stronger tails and reset devices gave 11 to 15 mV sigma in the same 20
   samples, and every version below 12 mV was 3 to 5 ps slower at ss. The cell is unchanged.
   At ss two of 20 samples keep 2.5 and 2.9 mV after trim, where d0 and d1 differ by 2.6 and
   3.9 mV at the LA input. A common trim can split such a difference only if each data
   slicer's own offset comes down to about 8 mV sigma, or if each data slicer gets a trim
   of its own. Those runs were made on the front end before the tail-headroom repair, which
   raised the LA chain gain at ss from 22.6 to 26.9 dB and divides the slicers' offsets by
   more. On the current front end the worst residual of 20 samples is 1.73, 1.53 and 1.77 mV
   at tt, ss and ff (1.85, 1.89 and 1.83 mV with the earlier ramp bench).

Edge slicers left untrimmed
   e0 and e1 are not trimmed and feed the boost search. At ss the LA output crosses zero at
   about 10 mV/ps, so 3 sigma of a slicer's own offset (46 mV) moves the measured crossing
   by about 5 ps, a third of one interpolator step. Their latch pairs were not enlarged.

Demux and divider
-----------------

Standard-cell flip-flops too costly to simulate
   Built from the kit's reset flip-flops (34 devices each) and mux cells, the four demuxes
   and the divider held 1362 devices, more than the rest of the lane, and the whole lane ran
   at about 26 CPU seconds a nanosecond. Clocked-inverter master-slave flip-flops of 8
   devices bring them to 440 devices with the same bit order and timing. Their slave
   outputs are dynamic and refreshed every 1 ns, so the demux needs its clocks running.

clk250 falling too late
   Three inverters from the counter to clk250 made the lines change 104 to 157 ps before
   clk250 fell at tt. One inverter from the counter state brings the lines to 29 to 81 ps
   before the fall over the corners, with 50 % duty.

Uneven line edges at ss
   A slave's rising output waits for the locally inverted clock, so at ss the rising lines
   and clk250's fall came 50 to 70 ps after the falling lines. A stronger local clock
   inverse and line buffers skewed toward the rising edge even them out.

Lane simulation
---------------

Operating point of the whole lane
   The DC operating point of the lane took about 4900 Newton iterations, more CPU time than
   20 ns of the transient, because of the many bistable flip-flop nodes. Every lane
   transient now starts from zero with the supply ramped (uic), over 1 ns at first and over
   5 ns since the package (Supply and package), and the reset and the first words fall well
   before the compared window.

Phase interpolator
------------------

Standard-cell flip-flops in the code path
   With the kit's reset flip-flops (34 transistors each) one 276 ns turn of the
   interpolator bench took 13 CPU minutes, most of it in device evaluation. Single-phase
   flip-flops of 11 transistors cut it to 3.8 minutes.

Square I and Q at the mixer
   Buffer outputs loaded only by gates (about 30 ps time constant) fed near-square I and Q
   to the mixer, so steps ranged from 2.3 to 11.7 degrees and INL was 11.9 degrees. 180 fF
   on each buffer output rounds the edges so the signals mix like sines, and INL is about
   6 degrees.

Code-0 phase drift
   A 6 ns time constant in the coupling network of the CML-to-CMOS converter (40 kohm,
   150 fF) left the phase 2 to 4 degrees off after start-up. It is now 20 kohm and 100 fF
   (2 ns).

Wrap never exercised
   The bench computed the Gray code of step 64 without taking it modulo 64, so the wrap
   back to code 0 never ran. The step is now taken modulo 64.

Clock stuck at ss
   Weak cross-coupled keepers between the clk and clkb paths latched at ss and 105 C, where
   the self-biased stage swings only about 0.2 V either way, and the clock stopped. The
   keepers are gone and the first two converter stages are twice as wide.

Clock collapse at ss
   The code flip-flops were first clocked from the self-biased stage, which does not swing
   rail to rail at ss. The weight bits decayed, the tail current was lost and the clock
   collapsed. The flip-flops now take their clock from a later stage that swings rail to
   rail.

Ideal clock loads in the bench
   The interpolator bench loaded clk and clkb with an ideal 60 fF each and judged only
   clk's rising edge, while in the lane clkd carries about 130 fF of gates and wire and
   clkdb about 46 fF, and slicer d1 and the e1 demux sample on clkdb's rising edge. The
   bench now loads the outputs with the lane's own slicers, demuxes, divider and clock
   wire capacitors, and judges the rising edges of both. The d0, d1 and e0 demuxes load
   clk alike, so one demux of multiplicity 3 stands for them. At tt the INL is 6.0 degrees
   on clk and 5.0 degrees on clkb.

Bench run time
   Four turns of 64 codes (1075 ns of transient) took about 18 CPU minutes a corner with
   the 60 fF loads. The real loads raise the cost of a nanosecond about 2.5 times, so the
   bench now runs one turn of 4.25 ns steps (290 ns). Successive codes arrive 0, 0.25,
   0.5 and 0.75 ns into the input period, and since the output turns once over the 64
   codes, the arrivals also sweep the whole period of the interpolator's own clock. The
   run takes 8.4 to 12.4 CPU minutes a corner on a shared machine (296 ns of transient,
   about 2.5 CPU seconds a nanosecond), against 6 minutes aimed for. A shorter step does
   not leave a settled edge, because the first moved edge comes 2.5 to 4.4 ns after a code
   arrives and the phase is read from the edge 1 ns after the next code arrives.

One run for the rows and the model's tables
   The pi bench and the model's phase tables simulated nearly the same clock tree, about 26
   and 45 CPU minutes of every CI. The tables now run one turn of 4.25 ns steps with 60 ps
   of skew between the code bits, in two halves side by side, and the pi bench reads its
   rows from that run. INL and steps that do not advance come from the phase tables of all
   four outputs (clkd, clkdb, clke and clkeb). Edges gained or lost, and pulses shorter
   than 250 ps, are counted on each output from where the jump from a half's start-up code
   has settled to the end of the half, without the phase tables, so that a run which loses
   edges is still counted. The jump is not a step of the turn and is left out, and the two
   halves hold every step once, the wrap included.
   The pi bench costs nothing more where the model or lane bench of its corner has already
   run the sweep.

Table read on the edge before a change
   At ss the edge before a change comes up to 35 ps early. The tables were read on the last
   edge before the next code could act, which is that early edge wherever the next change
   comes at the shortest latency. Three codes of the clkd table at ss then stepped back,
   and its INL read 8.3 degrees against 6.7. A latency sample also took such an edge for a
   change (2.93 ns against 3.38 ns on clke at ss). A change now counts only where the edge
   moves later, it is dated from the edge two before it, and each code is read two edges
   before the next change.

Codes that change late
   A code's change can come up to two edges after its earliest place (at ff), so a read two
   edges before the next code's earliest change could still fall on a settling edge, and the
   first code of each piece settles slowly after the start-up jump. Each code is now read two
   edges before the next change where that change is seen, and each piece's first code is
   taken from the end of the piece before. With the sweep then in four pieces, the INL at tt
   went from 7.41 to 5.99 degrees, against 5.97 on the pi bench's own turn before the two
   runs were joined.

Latency anchor after the jump of 16 codes
   At tt the jump into code 32 threw three edges about before they settled (one 125 ps and
   two about 545 ps early), and the first step larger than 1/8 period anchored the search
   there, 2.3 ns too early. A 1.7 ns latency sample followed, which left too few edges
   between codes and stopped the read. The anchor is now the first two edges that settle
   within 1/16 period of the new phase.

No operating point with the loads at ss_cold
   With the demuxes and the divider on its outputs, the bench's DC operating point failed
   at ss_cold (gmin and source stepping both gave up), and the control section then
   printed figures of zero from no transient. The bench now ramps its supplies over 1 ns
   and starts without an operating point, as the lane does, steps the code from 16 ns,
   where the clock has run since about 8 ns at ss_cold, and voids every figure when the
   transient stops short.

Lost clkb edges at the largest weight change
   At ss_cold and ss_bcs clkb lost a rising edge at the steps from code 7 to 8, 23 to 24,
   39 to 40 and 55 to 56, where the 8-unit group turns toward Q while the three smaller
   groups turn back. Sizing the select inverters with their groups (8, 4, 2 and 1 times)
   mended ss_bcs, but a turn at ss_cold still lost two clkdb and two clkeb edges. A probe
   of the 7-8-7 steps at ss_cold showed why. Every weight register had the same 1 um
   devices, so the register of the 8-unit group drove eight times the load of the 1-unit
   one, and its sel line switched up to 300 ps after the small groups' lines (8 to 7).
   For that time the groups were neither in the old code nor in the new one, the mixer
   phase swung by up to seven codes, and sel3 switched 5 ps before the mixer's falling
   crossing, which is clkb's rising edge. The weight registers of the 8-, 4- and 2-unit
   groups are now 8, 4 and 2 units wide, so each unit of drive carries the load of one unit
   and the groups switch together. The same probe then keeps every edge at ss_cold, and no
   edge of the group turn lies more than 43 ps from its final place (clkeb, against 96 ps
   before).

   The switching cannot be kept midway between the mixer's crossings at every corner.
   From the mixer crossing, through the converter, the register's tap and the register,
   the weights switch 266 to 296 ps later at ff, 417 to 460 ps at tt and 706 to 767 ps at
   ss_cold, a ratio of 2.6 that no single tap fits within a 500 ps half period. At tt
   the switching falls within 90 ps before the mixer's rising crossing, as it did before.
   This was taken as safe while the groups seemed to move together, but the step excess
   later showed the small groups a stage ahead of the 8-unit group at its turns (First edges
   of a step).

Weight register of unequal stages
   The first attempt widened only the last two stages of the group registers. At ss_cold
   the minimum first stage could not hold its node against the eight-times larger second
   stage, and seln3 toggled on every clock cycle, so clkd alternated between two phases
   95 ps apart. The whole register is now widened with its group.

Measure inside a crossing
   An ngspice measure of the form "when v=level rise=1 td=t" returned a time of about
   -0.9 s when t fell in the time step that holds the crossing. Each phase measure is now
   repeated 60 ps later when its result comes before its start, and the run is voided
   when a turn's first or last edge still does.

Code sweep in every bench
   With no block run shared between benches, the code sweep runs in the model, lane and
   lane_short benches at every corner, ten times a CI with the planted model fault, and at
   4.25 ns a code (16 CPU minutes a corner) it would have taken about 160 CPU minutes alone.
   A code needed four periods because it arrived at a different phase of the interpolator's
   own clock each time, so the edge that showed it came 2.5 to 4.4 ns later. Bench logic now
   senses clkd without loading it and launches every code on a clkd edge (bits 200 to 260 ps
   later), one code every three periods, so each code shows a fixed number of edges after its
   launch, three on clkd at tt. Two periods a code were tried first and read wrong codes by up
   to 58 ps at tt, because a code's first edge and the edge before the next code shows are both
   disturbed (below), leaving no clean edge. At tt the three-period sweep gives tables within
   3.2 ps of the 4.25 ns sweep on the same circuit (1.7 ps on the falling edges), INL 8.0 and
   8.3 degrees on clkd and clke against 8.3 and 8.1. The sweep's relative tolerance of 1e-2
   saves 29 % of its run time and moves the tables by 1.7 ps at most against 3e-3.

First edges of a step
   The weights switch a fixed time after a crossing of the mixer output, because their
   register is clocked from the converter behind it. With one register a group and the
   select inverter behind it, a group turning toward I switched one stage later than a group
   turning toward Q. At the 8-unit group's turns (codes 23 to 24 and 55 to 56) the small
   groups moved a stage before the large one, and at tt that fell within about 90 ps before
   the mixer's rising crossing (probe below), so the first edge came up to 51 ps early
   (50.8 ps on clkd and clke, 8.2 ps on clkdb and clkeb, the step excess of commit ef745dd
   applied to the sweep of the model bench at tt on commit e05c6de). The sweep takes the
   number of edges from each piece's first step, as the first edge that moves by a quarter of
   a code from where the start-up code stands, and reads each code on the edge after it.
   Where the phase still moves more into that edge than out of it, the code is read on the
   last edge before the next code shows.

Weight update near the mixer's crossing
   From the mixer's falling crossing to the select lines the weights switch 263 to 353 ps
   later at ff, 410 to 532 ps at tt (from about 90 ps before to 30 ps after the rising
   crossing) and 694 to 854 ps at ss_cold (probe of codes 5 to 10 in the lane's clock tree on
   the schematic of commit e05c6de). The spread over corners is wider than the 500 ps between
   crossings, so no tap keeps the switching away from both crossings at every corner. The
   attempts below aim at groups that switch together instead, since a weight change near a
   crossing then moves that edge only part way along its step. All but the last were run as
   the code sweep alone (the model bench's two pieces, run outside the benches) on variants
   of the schematic of commit e05c6de that were not committed.

   * A weight clock from b1 (1 um, then 4 um), with the weight register alone on it, moved
     the switching at tt to 40 to 140 ps before the rising crossing and removed the early
     edge on the probed codes. At ss_cold b1 swings only 0.38 to 0.76 V, the tap's second
     stage never reached mid-rail and the weights never loaded.
   * Two registers a group, one on the data and one on its inverse, each followed by an
     inverter, turn both halves of a group on two stages and off three stages after the
     clock whichever way the group turns. With the sign registers doubled as well, the
     piece starting at code 32 never started at ss_cold: both sign copies powered up equal,
     both sign pairs conducted, the mixer had no output and no clock came to load them.
   * With single sign registers again the sweep ran at ss_cold (no edge lost, INL 6.0
     degrees) but pi_step_excess_ps was 85 at codes 23 to 24. The synchroniser, clocked two
     stages after the weight clock, left the decode less than a period, and the 1-unit
     group switched a period after the 8-unit group. At tt clke showed its codes 3 or 4
     edges after arrival, and the tables could not be read.
   * With the synchroniser's clock back on b2, tt gave 17.7 ps (clkd, codes 19 to 20),
     5.3 ps on the falling edges and an INL of 5.6 degrees, but at ss_cold d0 still settled
     70 ps after the weight clock.
   * A decode two levels deep (d0 = d2 ^ (g1 ^ g0)), the inverted data from a second XOR
     chain beside the first, and the g3 synchroniser stage four units wide settle d0 225 ps
     before the weight clock at ss_cold, and every group then switches within 10 ps of the
     others. The clocks did not start until 58 to 65 ns there, because a group with two
     registers could power up with both halves off, and with every group off the mixer
     has no output.
   * With the I half driven by a NAND of the second register's output and sel, a group
     whose Q half is off always has its I half on, and the clocks ran from about 23 ns at
     ss_cold. Committed as 6f25c24 with the sweep stepping from 60 ns, the code sweep alone
     gave 19.1 ps at tt, and the model bench gave pi_step_excess_ps 19.3 at tt and 20.6 at ss
     (4.5 and 7.3 ps on the falling edges, INL 5.4 and 6.5 degrees, no edge lost). It is the
     only attempt whose sweep could be read at both tt and a slow corner, and so the best
     recorded, but at ff clkd showed its codes 2 edges after arrival in one piece and 3 in the
     other, the tables could not be read and the bench stopped. With the synchroniser clocked
     two stages behind the weight clock the code sweep at ff stopped the same way. The
     schematic and the sweep's start were returned to their earlier form, and the row stays
     unmet. On that form the model bench gives 50.8 ps at tt, 9.7 ps at ff and 9.4 ps at ss
     (8.2, 2.9 and 13.8 ps on the falling edges), so the two-register design was better at tt
     but worse at ss (``signoff sim signoff/lane.toml model --corner C`` on commit 7f5fd92).

Binary weights on the interpolator's own clock
   The interpolator of the lane has binary weight groups of 8, 4, 2 and 1 units on TSPC
   registers clocked from its own output. At each major carry the groups turning to Q moved
   45 ps (tt) to 85 ps (ss_cold) before those turning to I, so for that time the mixer held a
   code 7 steps away, and where that stood across a rising crossing the first edge came 49 to
   51 ps early (pi_step_excess_ps 50.8 at tt). At ss_cold the registers powered up undefined,
   the mixer was starved, the converter behind it could not clock the registers, and the lane
   could not start. The four-high stack (tail, weight switch, sign switch, mixing pair) left
   the unit tails 30 to 50 mV in triode there.

   The rebuilt interpolator moves one unit a code step: 16 unit cells steer 50 uA each to the
   I or Q mixing pair, the sign sits in each input buffer (tail, sign pair, two input pairs),
   and every register is a static flip-flop with a clear, clocked from the I input clock
   through its own AC-coupled converter. The Gray code is synchronised, the units take a
   thermometer of the code folded to 0..15 (the lower four Gray bits) with unit 15 on the
   half-turn parity, so no XOR chain lies in the decode, and one flip-flop a unit drives its
   switch pair. The sign registers change only while their pair carries no weight, on the
   falling register clock, half a period or more ahead of the units. Its tails keep 137, 72,
   188 and 93 mV above saturation at tt, ss, ff and ss_cold (pi_tail bench, registers in
   reset, input clocks held at 16 phases), and the first piece of the code sweep ran at tt and
   ss_cold with every step advancing. With the kit's reset flip-flops one piece took 537 s at
   ss_cold, with the 18- and 20-transistor flip-flops 305 s (tt 323 s), against 160 s for the
   binary design. After its pairs were widened for headroom, the model bench at tt stopped in
   the sweep (a step that shows only after the next one can), and at ss_cold in the slicer's
   block run (slicer undecided at 12.5 mV). The rebuilt interpolator is kept on the branch
   interpolator-unary, with its tail bench, until its sweep reads at every corner and the
   benches find the CPU time it costs; the lane keeps the binary design, and the rows that do
   not hold at ss_cold stand on the pending list.

Sweep piece started before the clock settled
   The second piece of the sweep started stepping at 12 ns. At ss_cold the interpolators'
   phase was still moving by 14 ps an edge there, and the first step could not be told from
   the start-up drift. With the stacked bias copies and their start-up path the clocks run
   from about 12 ns at ss_cold and ss_bcs, the code pipeline fills a few edges later, and at
   ss_bcs the phase still crept by 2 to 3 ps a ns at 16 ns. Both pieces then started stepping
   at 22 ns, and a start-up code that moves by more than a quarter of a code over its last
   three edges fails the run.

   With the supply rising through the package over 5 ns, the start-up code of clke at code
   16 stood still at no point before 50 ns at ss_cold, drifting by 1 to 4 ps a ns, and from
   48 ns on it did not follow its code steps (code sweep alone from 40 ns on the schematic of
   commit e05c6de). A later start does not mend that, so the sweep still starts stepping at
   22 ns. With the two registers a group of commit 6f25c24 the phase stood within 1 ps from
   about 52 ns at ss_cold.

Word clock read during start-up
   At ff_hot_low the first clk250 edge after reset came 83 ps after its clkd edge, against
   125 ps for the later ones, because the clocks were still starting, and the sweep failed on
   a word clock without one steady delay. The delay is now taken from the last three clk250
   edges before the first step.

Bias start-up
-------------

Slow bias lines at power-up
   From a ramped supply the interpolators' clocks did not start for about 30 ns. The vbp
   line (600 fF of decoupling against vdd plus the PMOS gates) followed the supply up and
   was pulled down by 50 uA, and the vbn line (about 6 pF of tail gates) was charged by
   another 50 uA. The two regenerating branches of the bias cell are now four units wide
   (200 uA each), so vbp settles in about 3 ns and vbn in about 12 ns.

Supply steps
   From 1.14 to 1.26 V at ss the bias cell's copy of iref and its PMOS copy gained 4 % and
   1 %, because their drains sit on vbp and vbn while the devices that they copy are
   diodes. Each copy, and the diode that it copies where that diode is internal, now has a
   device ten times wider stacked on the same gate (NMOS 40u/1u, PMOS 40u/0.5u), which
   holds the copy's drain near 0.2 V. vbn moves 1.1 % over the step, and in a 2 ns supply
   ramp of the LA bench's circuit at ss vbn comes within 1 % in 5.4 ns against 10 ns. The local bias of
   each CTLE stage and LA cell has the same stack. Its NMOS copy of vbn runs at 0.19 V of
   drain against the 0.5 V of the vbn diode, so it is 4.6 um wide to carry the unit
   (24.6, 24.9 and 25.5 uA at ss, tt and ff). vbp is no longer the gate voltage of a lone
   8u/0.5u PMOS, and no cell uses it.

Slow start-up behind the stacked mirrors
   The stacked devices of the supply-step fix put about 210 um2 of gate on the iref line and
   190 um2 on vbp. From the ramped supply of the lane decks, iref (driven by 50 uA alone)
   settled with a time constant near 4 ns, and vbp had to be pulled from vdd by the copy of
   that slow iref. In the clock tree at tt, vbn then stayed near 0.15 V until about 7 ns and
   came within 1 % only at 16.8 ns, and clkd ran regularly from 13.5 ns (20.3 ns and 16.7 ns
   at ss). The bias cell now has a start-up path that is off once vbn is up. A 4 um vbn unit
   against a weak PMOS holds a start-up net (su) high while vbn is below 0.21 to 0.37 V,
   depending on the corner. While su is high, a 2u/0.13u NMOS pulls vbp down and a 0.5u/1u
   follower from vdd adds charge to the iref gates. The mirrors and the supply step are unchanged (vbn 0.5030 and 0.5045 V, local
   unit 24.56 and 25.06 uA at 1.14 and 1.26 V at ss, 2.0 %).

   The table gives the time from t = 0 at which vbn, averaged over one clock period, stays
   within 1 % of its final value, and the first clkd rising edge after which every period is
   within 50 ps of 1 ns. Each figure is from a 40 ns transient of the lane_clocks subcircuit
   (the interpolator sweep's clock tree) with the lane bench's ramped supply, reference,
   clocks and reset, pid at code 0 and pie at code 16. The unstacked bias cell is that of the
   parent of commit c7ed535, the stacked one that of c7ed535, and the start-up one that of
   715afbf. Every run uses the other cells of 715afbf.

   ========== =============== =============== =============== =============== =============== ===============
   Corner     vbn, unstacked  vbn, stacked    vbn, start-up   clkd, unstacked clkd, stacked   clkd, start-up
   ========== =============== =============== =============== =============== =============== ===============
   tt         8.7 ns          16.8 ns         8.9 ns          7.5 ns          13.5 ns         6.5 ns
   ss         11.2 ns         20.3 ns         14.0 ns         11.7 ns         16.7 ns         10.7 ns
   ff         7.5 ns          14.9 ns         8.8 ns          5.4 ns          10.5 ns         5.4 ns
   ss_cold    10.4 ns         17.3 ns         9.6 ns          12.7 ns         20.7 ns         11.7 ns
   ff_hot_low                                 14.3 ns                                         7.5 ns
   ss_bcs                                     14.7 ns                                         11.6 ns
   ff_wcs                                     10.0 ns                                         4.4 ns
   ss_high                                    7.3 ns                                          8.6 ns
   ========== =============== =============== =============== =============== =============== ===============

   The clock now starts as early as it did before the stacks, or earlier, at tt, ss, ff and
   ss_cold.
   vbn does not yet settle as early at ss (2.8 ns later) and ff (1.3 ns later), and ss_bcs and
   ff_hot_low are as slow as ss. su falls at a lower vbn when hot, and the rest of the iref
   charge then comes from 50 uA through the slow iref line. With a 1u/1u follower ss settles
   at 11.2 ns but tt at 10.6 ns, because iref overshoots, so the iref line itself must carry
   less gate before every corner matches.

Start-up net kicked in the offset transients
   With the start-up path in place, samples 16 and 20 of the offset bench at ff stopped in
   their first transients with a time step too small at vbp (sample 16) and at iref (sample
   20), about 150 ps after the first clock edge. In the operating point su sits near 20 mV,
   held by the triode 4 um vbn unit against the weak PMOS, and carries only the gates of the
   two start-up devices. Every clock edge couples into vbn, and the nearly bare su node
   passes the kick to the gates of the pull-down on vbp and the follower on iref, whose
   steps the integrator then could not resolve. Removing either device, or adding any
   capacitance to su, let sample 16 run. A 5u x 5u MIM capacitor from su to vdd is now
   placed. It holds su still against the kicks, and it lifts su with the supply ramp, so
   the path is on from the first picosecond. It draws no DC current, so vbn, vbp and the
   supply step are unchanged.

   With the capacitor, every one of the 20 samples of the offset bench runs at ff (residual
   0.54 to 1.71 mV, worst at sample 6), from `signoff sim signoff/lane.toml offset --corner
   ff -j 3` on commit 739322f. At ss all 20 samples run as well (residual 0.25 to 2.53 mV,
   worst at sample 8, which misses the 2 mV limit), and so do they at tt (0.30 to 2.03 mV,
   worst at sample 8, also a miss). The start-up deck above, run on the cells of this commit,
   gives the following times. It is a rebuilt copy of that deck and reads the 715afbf cell
   about 2 ns later at tt than the table above, so the two columns here come from the same
   deck.

   ======= ================ ================ ================ ================
   Corner  vbn, 715afbf     vbn, capacitor   clkd, 715afbf    clkd, capacitor
   ======= ================ ================ ================ ================
   tt      8.6 ns           8.5 ns           8.5 ns           7.5 ns
   ss                       12.8 ns                           10.7 ns
   ff                       8.3 ns                            5.3 ns
   ======= ================ ================ ================ ================

Supply and package
------------------

The lane decks and the interpolator code sweep feed vdd through a package model of one bond wire
with its pad and lead, 1 nH and 0.2 ohm (``PACKAGE_L`` and ``PACKAGE_R`` in
``benches/bench.py``). The source sits on the board side, and the die's rail behind the wire
carries the lane, its decap, the receive pads' ESD diodes, the reference and the logic's input
gates, so the slicers' and clock drivers' current shows on the CTLE and LA supply. vss stays the
bench's ground (see Ground wire below). The lane benches print the die rail's ripple
(``vdd_ripple_mvpp``) and lowest value (``vdd_min_v``) over the compared window, and its highest
value from the supply's rise on (``vdd_peak_v``). These are project figures, not rows.

Rail on the bond wire alone
   On an ideal source the lane at tt draws 16.6 mA with current lines of 0.14, 0.11 and 0.06 mA at
   250 MHz, 500 MHz and 1 GHz (divider, demuxes, clocks and slicers) and its largest lines at 2 and
   4 GHz (0.38 and 0.55 mA), where the edges of the four slicer clocks fall. Behind the bond wire
   with nothing but the blocks' own capacitance, the rail rang with 5.9 and 11.2 mV lines at 2 and
   4 GHz, 47.4 mVpp of ripple over the compared window and a lowest value of 1.174 V, and the LA
   eye fell from 1047 to 1025 mVppd and from 0.875 to 0.859 UI. These figures are from the tt deck
   of ``signoff sim signoff/lane.toml lane --corner tt`` on commit d3718ce (the cells and benches
   of b0dfe32), run again outside the benches with the package added and the trained codes of
   that run (boost 4, offset 31, pid 61). That deck is not kept.

   The decap cell (``cells/decap.sch``) now sits between the lane's vdd and vss. It holds 56 cmim
   units of 45 um square, 3.04 pF each at the kit's 1.5 fF/um2 and 40 aF/um of edge, so 170 pF.
   With the 1 nH wire that makes a resonance at 385 MHz, between the 250 and 500 MHz lines, with
   Z0 = 2.4 ohm and Q = 12 on the wire's 0.2 ohm, which would peak at 29 ohm. 48 of the units
   (146 pF) sit behind 48 rppd units of 168 ohm (2 x 1.03 um), 3.5 ohm together and 3.2 to 3.8 ohm
   over the resistor corners. This damps the resonance to Q = 0.8 to 1.0 over the cap and resistor
   corners and 0 to 20 pF of the blocks' own capacitance, with a highest impedance of 3.8 to
   4.7 ohm between 470 and 670 MHz, and 2.1, 4.0 and 3.6 ohm at 250 MHz, 500 MHz and 1 GHz at
   nominal values. The other 8 units (24 pF) are bare, because the largest current lines lie at 2
   and 4 GHz, where the damping resistor would pass them on. With 12 or 16 bare units Q rose to
   1.07 and 1.33, and 100 pF in all would have put the resonance on the 500 MHz line. Q and the
   impedance are computed from the element values, and the split was chosen on the rail that the tt
   current above gives through each network (7.0 mVpp for this one). On the same deck with the
   decap, the rail's ripple is 6.8 mVpp, its lowest value 1.193 V, its lines from 250 MHz to 4 GHz
   0.2 to 0.8 mV, and the LA eye 1048 mVppd and 0.875 UI.

   The decap takes 113400 um2 of MIM, about 0.12 mm2 with the kit's 0.6 um spacing, or about 6.5
   times the drawn LA chain. The kit's MIM lies between Metal5 and TopMetal1, so the decap can be
   placed over the lane's blocks where their wiring leaves Metal5 free. It is not drawn yet. It
   draws no DC current, so the lane's energy is unchanged apart from the wire's drop of 3.3 mV at
   tt (9.96 against 9.98 pJ/bit).

Start-up overshoot through the package
   With the 1 ns linear supply ramp of the lane decks, the source charged the decap through the
   bond wire in less than half a period of the resonance, and the rail rang up to 1.456 V at 1.6 ns
   at tt and 1.367 V at ss. The rail is held below 1.32 V, 10 % above nominal and the highest
   supply of the kit's 1.2 V standard-cell libraries, and at ff it starts from 1.26 V. A damped
   network cannot hold this, because a 1 ns ramp acts as a step on a 385 MHz resonance. The supply
   now rises as a raised cosine over 5 ns (``SUPPLY_RAMP``), and the peak is 1.231, 1.173 and
   1.288 V at tt, ss and ff. A 6 ns rise gave 1.221 V at tt.

   The slower rise puts the clocks and the DAC's reference about 2 ns later. In 60 ns decks of the
   lane at the trained codes (package and decap, 5 ns against 1 ns rise), clkd ran regularly from
   9.5 against 7.5 ns at tt and from 12.5 against 10.5 ns at ss, and the DAC's reference came
   within 1 % at 23.8 against 21.8 ns at tt and at 34.0 against 31.9 ns at ss. vbn came within 1 %
   at 13.0 against 11.1 ns at tt and at 15.5 against 17.5 ns at ss. The lane without the package
   gave the same ss times as the 1 ns rise with it. Every one is well before the first compared
   word, then at 44 ns. The decks with the 1 ns and 6 ns rises and the 60 ns decks of this note
   were run outside the benches and are not kept.

Ground wire
   vss stays the bench's ground, because the line, the clocks, the codes, the reset and the logic's
   inputs all refer to node 0, and a die ground behind its own wire would move the lane against all
   of them. The tt deck of the lane run on 55744d7 (below), at its trained codes, was run with a
   second wire of 1 nH and 0.2 ohm in the lane's vss, so the loop was 2 nH: 0 errors in 256 bits,
   an LA eye of 1043 mVppd and 0.859 UI, a CTLE eye of 364.8 mVppd, setup 2.104 ns and hold
   1.879 ns, and 8.5 mVpp of ripple across the die's vdd and vss with a lowest value of 1.189 V.
   The decap then damps to Q = 1.1 to 1.5 at 260 to 310 MHz. The start-up peak rose to 1.271 V at
   tt, because the 5 ns rise still has content there, and scaled to the 1.26 V of ff it would come
   near 1.33 V, which a board supply rising over microseconds would not excite.

Block runs and the package
   The interpolator code sweep runs in the lane's own clock tree, and so it takes the package and
   the decap too. At tt they moved its phase tables by 0.8, 0.3, 1.7 and 1.0 ps rms and 2.5 ps at
   most (data and edge interpolators, rising and falling), the latencies by +0.3 and +3.9 ps and
   clk250's delay by +0.4 ps, with the same clk250 phase, and took as many time points as without
   them (6524 in the first piece, against 6489 with the 1 ns rise). The 5 ns rise alone moved the
   tables by 0.35 ps at most. These are from the sweep's two pieces run outside the benches,
   with and without the package, on the header of the d3718ce tt run. The interpolator rows,
   read with the model bench's own functions from the sweeps of the lane runs below, give an INL
   of 7.79, 5.99 and 6.34 degrees at tt, ss and ff (8.00 and 5.98 before at tt and ss), no step
   that does not advance and no clock edge lost. The model bench itself was not run with the
   package.

   The front end's decks (operating point, AC, CTLE and LA static transfers, LA crossing delay and
   slicer aperture) stay on an ideal source. Their circuits draw a steady current, so the wire only
   drops its DC. With the package at tt the CTLE's and LA's output common modes fell by 2.2 to
   2.7 mV, the AC responses moved by 0.17 % (CTLE) and 0.65 % (LA) at most, the DAC levels by
   0.14 mV and the static transfers by 2.2 mV (CTLE) and 0.75 mV (LA) at most.

Lane rows with the package
   Each figure below is from ``signoff sim signoff/lane.toml BENCH --corner C --out DIR``. The
   columns before are the README's results (the clean-clone CI run of b0dfe32, worst corner), and
   the lane at tt and ss on commit d3718ce, whose cells and benches are those of b0dfe32. The
   columns after are the lane at tt, ss and ff and lane_short at tt on commit 55744d7.

   ================================== ========== ============== ======= ======= ======= ======= ======= =======
   Figure                             Limit      README         tt      tt      ss      ss      ff      short tt
                                                 (b0dfe32)      before  after   before  after   after   after
   ================================== ========== ============== ======= ======= ======= ======= ======= =======
   errors in 256 bits                 0          0, every       0       0       0       0       0       0
   eye height (mVppd)                 150 min    1044, ff       1047    1047    1077    1058    1044    1066
   eye width (UI)                     0.5 min    0.80, ff       0.875   0.844   0.875   0.875   0.797   0.953
   energy (pJ/bit)                    30 max     9.98, tt       9.979   9.958   8.813   8.816   11.5    10.04
   model eye height (%)               20 max     10.8, ff       7.509   7.477   5.245   7.18    10.87   8.15
   model CTLE eye height (%)          20 max     0.5, ss        0.123   0.326   0.485   1.264   0.45    1.182
   model CTLE eye width (%)           20 max                    1.818   1.818   1.818   1.818   1.852   0
   model LA eye width (%)             20 max                    1.786   1.852   1.786   1.786   7.843   1.639
   model data-line mismatches         0          0, every       0       0       0       0       0       0
   edge-order violations              0                         0       0       0       0       0       0
   word setup (ns)                    1 min      2.08, ff       2.103   2.104   2.136   2.138   2.085   2.104
   word hold (ns)                     1 min      1.84, ss       1.879   1.879   1.840   1.838   1.898   1.881
   sampling offset (UI, stretch)      0.15 max   0.043, ss      0.041   0.039   0.043   0.063   0.027   0.026
   trained pid                                                  61      61      53      52      2       16
   rail ripple (mVpp)                                                   7.6             6.6     9.2     8.5
   rail lowest (V)                                                      1.192           1.133   1.251   1.192
   rail highest from the rise (V)                                       1.231           1.173   1.288   1.231
   ================================== ========== ============== ======= ======= ======= ======= ======= =======

   Every lane row holds. The runs before had an ideal supply, so they print no rail figures. The
   short channel's CTLE eye agreement is its own row (1.18 % against 0.6 %). At ss the training's
   circular mean of pid moved from 52.52 to 52.19 and its code from 53 to 52, one code (0.031 UI)
   earlier, which accounts for the sampling offset of 0.063 against 0.043 UI. Each lane run took
   about as long as before (the tt deck 8.5 against 8.0 minutes of wall time on a shared machine).

Link model
----------

Interpolator table read before settling
   The first model read each code's phase on the last clkd edge before a 5 ns dwell ended.
   The code's retiming delays it by about 4.3 ns, so that edge was the first one after the
   change, before the phase had settled (837 ps against 776 ps settled for code 8 at ss,
   339 ps against about 290 ps for code 40), and the lane's pid landed up to 60 ps off the
   eye centre. The sweep now covers all 64 codes on both edges of both interpolators and
   reads each code on the last edge before the next code can take effect, at least two
   edges after its own change.

Interpolator latency not one number
   Reading each code a fixed time after it arrives failed on the lane's clock tree, because
   the change comes 2.5 to 4.5 ns after the arrival at tt depending on the code, and some
   codes (8 and 24 of the data interpolator) put out one edge 70 to 110 ps early on the change.
   The sweep now starts from code 48, so the first step marks where to look, takes the
   shortest arrival-to-change over the codes that step by more than 2/3 of a code, and
   reads every code before the next can take effect.

Eye height at the limited swing
   The model's agreement was judged on the eye height at the LA output, which is the
   limited swing (902 to 999 mVppd) in every run with an open eye, so it passed whenever the
   eye was open. The lane benches now also compare the eye height and width at the LA input
   (the CTLE output) and the eye width at the LA output.


LA output crossing late when limited
   After the LA was resized and drawn, the trained sampling point at tt stood 0.179 (schematic)
   to 0.236 UI (extracted) from the transistor eye centre. The model took the LA as its linear
   response and static curve, which crosses 262.6 ps after its input, while the extracted chain
   into four slicers crosses 369.6 ps after a 360 mVppd input at tt (262 ps at 10 mVppd): a
   limited cell switches its feedback pair and its 1.3 kohm inner nodes settle from the rail. The
   logic, which trains on the model, placed the sampling point early by the difference. A block
   run now drives the chain with a 1 GHz square wave of 60 ps edges at both amplitudes, and the
   model delays its LA by the limited chain's crossing delay less its own (107.0 ps at tt, 104.0
   ps at ss): 0.040 UI at tt and 0.064 UI at ss (lane bench on the model's branch, commit
   7c75da2). The second chain at 10 mVppd only printed the linear delay against the model's
   (263.1 against 263.8 ps at tt) and gated nothing, so the block run now drives the limited
   chain alone, which halves it.

LA eye at the static swing
   With the delay alone, the model's LA eye was its static swing (1241 mVppd at tt, 1267 at ss)
   against 1023 and 996 mVppd on the transistors, so model_eye_agreement missed (21.4 and 27.2 %):
   the limited output stands at 558 mV a side 250 ps after its crossing at tt, against 620 mV
   static. The model's LA output now settles through a single pole fitted to the same square
   wave (105 ps at tt and 115 ps at ss, 25 and 28 mV rms from the transistors' wave), then the
   delay that is left (31 and 21 ps). The lane at tt and ss gives 8.4 and 8.6 % and a sampling
   offset of 0.065 and 0.064 UI (``signoff sim signoff/lane.toml lane --corner C`` on commit
   3b69c92).

Training seeds that changed nothing
   The model's training lane had no input noise and no random jitter, and its seed draws
   only those and the payload pattern, so seeds 1 and 2 trained to the same codes and the same
   41.387 us at tt (long channel, +200 ppm, ``tests/cases/params_tt.json``). The training over
   seeds of ``make sweeps-model`` now adds the BER estimate's 1 mV rms input noise and 0.02 UI
   rms random jitter, drawn from the seed, and seeds 1 to 3 then gave 41.419 to 41.427 us
   (commit eb079f8). The benches' own trainings keep no noise and no jitter.

Slicer undecided beside its flip at ss
   The model bench's slicer mismatch runs failed at ss on seed 3: the probe at 10.254 mV, 0.05 mV
   from the flip, left 0.28 mV across the StrongARM at the read, under the post script's 1 mV,
   because the latch regenerates slowly at 1.14 V and 105 C. The bench now drops an undecided
   probe that lies inside a bracket of decided probes no wider than 0.5 mV, here 10.156 to
   10.303 mV, and fails on any other.

Bathtub at ff under 0.4 UI
   With each data slicer's offset at 3 sigma the model bathtub at ff is 0.370 UI against the
   row's 0.4 (tt 0.4455, ss 0.4789; ``make bathtub-plot`` at 2274626). The offsets cost only
   0.004 UI. The miss comes from the trained boost code, 4, whose ISI closure at ff is 0.330 UI
   against 0.279 at tt, and from clkdb standing 19.1 ps short of half a period after clkd at
   pid 2, which puts d1's eye centre 0.037 UI from d0's and costs 0.034 UI (Link model, Bathtub
   with offsets). Three changes were studied on the model with the ff block runs and codes of
   that run (``python3 -m benches.bathtub_study``). None is in the design yet, so the row
   stays unmet at ff.

   1. Boost choice. The edge margins at ff are 24, 28, 27, 28 and 26 for codes 3 to 7. The
      widest margin ties at codes 4 and 6, which are not one run, and the search keeps the
      first. Boost 5 gives 0.467 UI and boost 6 0.490 UI at ff. Taking the highest of equal
      widest margins would pick 6 at ff and 5 at tt (margins 27 at codes 4 and 5, 0.497 UI),
      and leave ss at 5 (0.479 UI). This is a change to the boost search of the training logic.
   2. Data clock duty. With clkdb exactly half a period after clkd at every code the width is
      0.404 UI at ff, 0.455 at tt and 0.503 at ss, so ff meets with 0.004 UI to spare. Together
      with boost 5 at ff it is 0.500 UI. This is a change to the data interpolator's output
      stage, whose clkdb stands 12 to 24 ps short of half a period after clkd at ff over the
      codes.
   3. CTLE noise bandwidth. With no input noise at all the width at ff is 0.377 UI, so no
      narrowing of the CTLE's noise bandwidth can meet the row.

   The shorter training of commit 0167a6a scans +-8 codes about the crossing, so the margins
   of the low boost codes change and the search picks boost 5 at tt, ss and ff on the long
   channel at 0 ppm. On the same block runs and sigmas as above, ``python3 -m benches.train
   --params P --channel long --ppm 0`` followed by ``benches.corner.offset_bathtub`` on its
   codes (commit 97dde61) gives 0.495 UI at tt, 0.481 at ss and 0.471 at ff, with the worse
   signs -,- at each. The model bench itself, in the clean-clone CI run of commit 4727694,
   printed model_bathtub_width 0.495 UI at tt, 0.4814 at ss and 0.4712 at ff. The row is met
   without either change above. The clock's duty error at ff still costs about 0.03 UI.

   The choice between boost 4 and 5 is close. At tt the long channel's training picks 5 at
   +200 ppm and 4 at -200 ppm (Lane logic, Training on the model), and on boost 4 the width
   at ff was 0.370 UI.

Lane logic
----------

Edge margin one bit short
   The first boost search kept each code's margin in 5 bits. A code with no step in the
   crossing region has a margin of 32, which wrapped to 0, so the cleanest code would have
   lost the search. The margins are now 6 bits wide. The fault was found by reading the code
   before the first run of the bench.

Synthesis check without the cell library
   ``make rtl`` first reported every flip-flop output of the mapped netlist as undriven,
   because Yosys did not know the direction of the kit's cell pins. The script now reads the
   Liberty file as a library before the design, and the check after mapping passes.

Word clock driven from Python
   The first closed-loop bench toggled ``clk250`` from the test itself, with two wake-ups a
   cycle, and one training took 19 s of CPU. The bench now runs ``clk250`` from a cocotb
   clock and steps the model once on each falling edge, which brought the same training to
   12 s and the whole bench within about 3 CPU minutes.

Logic in the transistor lane never reset
   The first run of the logic inside the transistor lane (``make lane-live``) wrote not one word.
   Icarus starts every input of the ``d_cosim`` instance at 0 without an event, so a ``rst_n``
   held low from time zero had no falling edge, and ``clk250`` only runs after the release. No
   flip-flop was reset, and the word logic stayed unknown. The logic's ``rst_n`` source now
   starts high and is asserted at 0.5 ns. The product RTL was not changed, since a chip's reset
   is not a simulator's first value.

Transient tolerance cut by the XSPICE devices
   ngspice lowers ``trtol`` from 7 to 1 in any deck with XSPICE devices ("Reducing trtol to 1
   for xspice 'A' devices"), so the first deck with the logic ran on finer time steps than the
   lane bench's deck. The deck now sets ``xtrtol=7``, the lane bench's value.

PRBS checker unlocked in the first compared words
   In a trial of 4 words on the short channel the logic's checker was unlocked in all 4, because
   it needs 8 clean words after the channel has settled, and the run was marked failed on that.
   The checker's view now counts from its own lock, and a loss of lock after it fails the run.

Word logic too deep for the word clock
   In the stock flow at the kit's slow corner (1.08 V, 125 C, 5 % derate) the routed logic
   first missed setup by 7.6 ns on its 4 ns clock, with 332 failing endpoints, and by 0.7 ns at the
   fast corner. The worst path was the boost search's pick of the widest margin, about 50 cells
   from ``margin`` to ``best``, and the paths from ``deser2``'s word and from the loop filter
   into ``loop.phase``, ``calibration.trims`` and the sequencer needed about 8 ns. The word
   logic took each word in the cycle after ``deser2`` loaded it, so no multicycle constraint
   applied, and the flow settings below moved the worst slack by less than 0.4 ns. The five
   flow runs were made on the tree ahead of commit 3c82285, whose RTL is that of d3718ce, with
   ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk route`` and then OpenSTA on the
   stage named:

   ======================================= ===================== ==========================
   Settings                                Routing               Setup slack, slow / fast
   ======================================= ===================== ==========================
   kit's settings, 45 %, density 0.60      stopped, GRT-0116     -8.83 (global route) /
                                                                 -0.98 (clock tree)
   arithmetic swap, hierarchical, 35 %     stopped, DRT-0307     -7.51 (clock tree)
   flat, 35 %, density 0.55                stopped, GRT-0116     -8.79 (global route)
   as above, no repair on global routes    0 violations          -7.83 / -0.78 (routed)
   50 %, density 0.65 (committed)          0 violations          -7.62 / -0.70 (routed)
   ======================================= ===================== ==========================

   The fix is in the RTL. Each deep path is cut by registers, and every new stage works in the
   free cycle that a word every second ``clk250`` cycle leaves, so the paths keep one period and
   the SDC has no multicycle exception. The boost search ranks each margin as it is written and
   picks the code two cycles after the last one, instead of comparing all 8 margins in one
   cycle. The CDR registers the vote bits of a word, then their counts, then the sign of the
   vote and the phase plus the integral path, and the filter loads in the cycle after that.
   The offset calibration registers each word's ones and decides a cycle after its window on
   the registered totals. The sequencer decides the end of acquisition on the registered
   change of the mean, and the PRBS checker adds a word's errors a cycle after the word. Each
   attempt was run with ``make rtl``, ``make logic`` and ``make flow`` on its commit:

   ============================================== ======== ================== ==============
   RTL change                                     Commit   Setup slack (ns),  Logic bench
                                                           slow / fast
   ============================================== ======== ================== ==============
   none                                           3c82285  -7.617 / -0.703    not rerun
   boost pick ranked a margin at a time, CDR      0caf28c  -1.989 / +1.524    0 failures
   vote bits, counts and vote registered                                      of 21
   calibration, end of acquisition and error      c131688  +0.064 / +1.492    0 failures
   count registered as well                                                   of 21
   shorter training (constants and the            0167a6a  -0.059 / +1.563    0 failures
   calibration's table write)                                                 of 24
   interpolator targets loaded with the phase     12c38ec  -0.015 / +1.511    0 failures
                                                                              of 24
   edge target from its own drift register        c71143a  +0.018 / +1.509    see the logic
                                                                              document
   ============================================== ======== ================== ==============

   After the first change 290 endpoints still failed at the slow corner (OpenSTA
   ``report_checks -group_path_count 400 -endpoint_path_count 1`` on the routed design and its
   extracted parasitics). The worst were the calibration's decision (``rising_known``, ``code``
   and ``result_code``, -2.0 ns), the PRBS checker's ``error_count`` (-1.8 ns), the trims
   (-1.5 ns), the sequencer's ``timer`` and ``freq_load`` (-1.4 and -1.2 ns) and the phase
   drift ``loop.drift`` (-0.9 ns). The second change closes setup at both corners with 0 route
violations and a hold slack of 0.068 ns at the fast corner.

Interpolator walk from the phase accumulator
   After the training was shortened (commit 0167a6a, which changes only constants and the
   calibration's table write), ``make flow`` missed setup at the slow corner by 0.059 ns on
   the path from ``loop.phase`` through the sum of ``pid`` + 16 + scan, the step towards it and
   the Gray code into ``loop.pie_gray`` (setup slack 1.563 ns at the fast corner, hold 0.234 and
   0.085 ns, 0 route violations). Registering the targets from the accumulator cost the loop a
   cycle, and the integral path at -200 ppm then held 1621 of 1678 in the search, outside the
   bench's 50. The targets are now loaded in the cycle that loads the phase, from the phase's
   next value, which keeps the loop delay. On commit 12c38ec that path, from the sequencer's
   state through the vote mask, the phase adder and the sum with 16 + scan into
   ``loop.pie_target``, missed setup by 0.015 ns at the slow corner. The edge target now has a
   drift register of its own that already holds the 16 + scan, so a single adder follows the
   vote, as for the phase.

Unit-buffer chains from the setup repair (with the settle-word fix, taken out)
   The calibration's settle-word fix (commit fd7a457) changes no path near the CDR, but
   ``make flow`` then missed setup at the slow corner by 0.071 ns, on ``loop.freq`` into the
   integral path's sum ``loop.freq_sum``. The setup repair at the clock tree had put a chain of
   8 unit buffers (``rebuffer*``, one sink each) in the middle of that adder, and routing took
   back more than the estimate had given. Each variant below is ``make flow`` on the RTL of
   fd7a457 with the change named, outside the committed tree:

   ============================================== ====================== ==================
   Change                                         Setup slack, slow (ns)  Worst path
   ============================================== ====================== ==================
   none (the flow's settings of c71143a)          -0.071                 freq into freq_sum
   freq summed a cycle late                       -0.096                 phase into
                                                                         drift_edge, 16
                                                                         buffers
   setup margin 0.2 ns                            -0.029                 freq_sum
   sum in two halves, carry select, margin 0.2    -0.372                 drift_edge, 21
                                                                         buffers
   the same, margin 0.05                          -0.601                 drift_edge
   no buffer moves in the setup repair, 0.05      +0.010                 met
   no buffer moves, margin 0.2                    +0.031                 met
   ============================================== ====================== ==================

   The sum a cycle late also moved the integral path at +200 ppm to -1627 in the search, one
   outside the bench's 50, so it was dropped, and the carry select changed no figure of the
   logic bench but made the chains longer. The setup repair now runs without its buffer moves
   and aims 0.2 ns past the SDC. The committed settings give 0.031 ns of setup slack at the slow
   corner and 1.569 at the fast, a hold slack of 0.101 ns, 0 route violations and 123958 um2 of
   cells at 55 % utilisation.

Timing repair on the global routes stopped
   At 45 % and at 35 % utilisation the flow stopped in global routing with GRT-0116 after the
   repair that follows it, while the congestion report showed no overflow on any layer (32 %
   use of Metal2 at most). That repair cannot close the slack above either, so the flow now
   skips it (``SKIP_INCREMENTAL_REPAIR``), and the design routes with no violation.

Adder swap needs the hierarchical netlist
   ``SWAP_ARITH_OPERATORS`` lets the resizer change adder architectures on critical paths, but
   it requires ``OPENROAD_HIERARCHICAL``, and on that netlist global routing stopped with
   DRT-0307 on a supply pin inside an operator module. It also gained only 0.3 ns at the clock
   tree, so the flow stays flat without it.

Lane codes from the rounded mean of pid
   The lane bench ran pid as the circular mean of the phase accumulator over the 64 words after
   lock, rounded to a code, and pie 16 codes on. A rounded mean can be a code that the logic was
   not holding when its training ended. On the short channel at tt the logic ended on pid 17
   and pie 33, while the mean was 16.05 and rounded to 16. The lane bench now runs pid and pie
   as the logic left them (``trained_codes``), prints the mean and its code beside them, and
   takes the model's words at the same codes. The single code carries one sample of the loop's
   dither, which the timing budget allows for (about 2 codes in mission). On those codes,
   lane_short at tt gives 0 errors in 256 bits, 0 model data-line mismatches and a CTLE eye of
   910 against 922 mVppd from the model (1.25 %), with the words still from 44 ns (``signoff
   sim signoff/lane.toml lane_short --corner tt`` on commit e769817).

Trim written to a code that was not calibrated
   The calibration dropped its trials when the boost left the calibrated code, but the table
   write was a separate statement on ``table_code[boost]``. A retrain command whose boost step
   fell on the decision cycle of the check wrote the result of code 2 into code 1 (trims 5, 5
   before and 5, 6 after, with a 40 mV input offset), and ``retrain_during_trim`` did not see
   it, because it watches the ``done`` pulse that the drop suppresses. The write now waits for
   the boost to be the calibrated code and goes to that code's entry. The case
   ``trim_kept_for_its_code`` pulses the synchronised command so that the boost steps on the
   decision cycle, and it failed before the fix.

Settle word sampled on the old code (open)
   When the word counts were registered a cycle after their word, a word that came in the
   cycle in which the DAC reached its code was counted as the first settle word, although it
   was sampled on the old code. In 40 of 116 calibration trials on the typical corner's stored
   parameters only one settle word followed the move. Counting a word only when it came outside
   the move (commit fd7a457, with a case ``settle_words_on_new_code`` that failed before it)
   passed all cases on the stored parameters, but in the clean-clone CI run of 965184a, on the
   block runs that the logic bench makes, two cases failed: ``track_minus_300`` held the
   integral path at 2457 of 2517 in the search, outside the bench's 50, and
   ``zeros_during_search`` stopped in FAIL before the search. Both pass on the same parameters
   with the word counted as before. The fix also moved the routed logic's setup slack to -0.071
   ns (next note). It was taken out again, with its case, and the item is on the pending list.

Integral path short of the offset after a shorter acquisition
   With acquisition cut from 768 to 256 words and windows of 64 words, the integral path held
   -1459 of -1678 at +200 ppm and 2206 of 2517 at -300 ppm when the search began, because at
   2^-8 it settles with a time constant of 128 words (the proportional step over the integral
   step). At 2^-6 it settled in time, but the mean of 64 words was still 60 to 100 off, and at
   +-300 ppm the integral path overshot the frequency limit of 450 ppm in acquisition, so the
   lane retrained until it stopped in FAIL. Acquisition now runs at 2^-7 with windows of 128
   words, and the integral path comes within 25 at +-200 and +-300 ppm
   (``train_long_plus``, ``train_long_minus``, ``track_plus_300``, ``track_minus_300``). The
   figures at 2^-8 and 2^-6 are from variants of the logic tried before commit 0167a6a, which
   were not committed.

Echoed value broken by an ngspice note
   The first logic bench that made its own block runs (``signoff sim signoff/lane.toml logic
   --corner tt`` on commit c71143a) stopped with "front end operating point missing: dac_4_0".
   The log held a lone "d" followed by ngspice's notes on dynamic gmin stepping, because ngspice
   wrote its fully buffered stdout and its unbuffered stderr into the same file, and a block of
   stdout ended inside the echoed line. Where the blocks end depends on the bytes before them,
   paths of the run folder included, so another bench with the same deck could pass. ngspice now
   runs under ``stdbuf -oL``, so each echoed line is written whole.

Run time
--------

Every bench simulates each block run that it uses, in its own run folder, so the corner's block
runs (front-end AC, the CTLE and LA static transfers, the slicer aperture and the interpolator
code sweep) run in each of the model, lane and lane_short benches, and again in the planted
model fault's three model runs. The clean-clone CI run of commit 9252018 (``env -u HOME CI=true
bash .ci/run`` under ``/usr/bin/time`` on this project's 8-core machine) took 187 CPU minutes
and 29.7 minutes of wall time while one crossed-corner lane run shared the machine for its first
15 minutes, and the run of 88783c0, with the same benches on a quiet machine, 176 CPU minutes
and 28.0 minutes (rows 998 s, the three planted faults 656 s). That run gives no figure for each bench. The model, lane, lane_short and
logic figures below are from single runs at tt (``signoff sim signoff/lane.toml BENCH --corner
tt`` under ``/usr/bin/time``, user and system time of the whole command, commits e47d842 to
4b9d891, and 2fcd574 for the logic bench, which now makes its own block runs) on a machine
shared with other runs. The offset figure is the 18.3 CPU minutes of 60
runs at commit 9f13976, before the second search, which adds six decisions a boost code and was
not timed again. The slicer_offset figure is from its 20 samples at commit 92cccbe (about 55 CPU
seconds), and the ctle and la figures were not timed again since the table before this one.

================= ============== ============ ===================================================
Bench             Runs in CI     CPU min a    Where the time goes
                                 run
================= ============== ============ ===================================================
ctle              3              0.2          AC at eight codes and twelve operating points
la                3              0.2          AC, 486 operating points and a 6 ns transient
offset            60             0.3          two searches and the flip brackets at two codes
slicer_offset     20             0.05         one slicer, its flip bisected
logic             1              9.2          block runs of tt, 24 cases
model             3              10.9         code sweep 6.9 (two pieces), six trainings, rest
lane              3              16.5         block runs and sweep 7.5, training, deck 8.4
lane_short        1              16.8         as lane, on the short channel
================= ============== ============ ===================================================

The model figure was timed before the model bench took the step excess of the code sweep
(commit ef745dd) and its 20 slicer mismatch runs with the bathtub at 3 sigma (commit f4b649b).
On the tree of commit e724275, ``signoff sim signoff/lane.toml BENCH --corner tt`` under
``/usr/bin/time`` gave 5.8 CPU minutes for the model bench and 11.8 for the lane bench (its LA
from the schematic), with the two side by side, and 8.0 for the offset bench's 20 samples beside
two lane decks.

The clean-clone CI run of 4727694 (words from 52 ns) passed in 28.7 minutes and 184 CPU minutes,
with the lane benches at 808 to 895 s, the model benches at 289 to 326 s, and the logic and flow
benches starting 12.8 minutes into the rows and the flow ending them at 20.2 minutes. The run
of 287d177, with the words from 72 ns and two more minutes of tests, passed in 34.0 minutes and
221 CPU minutes (13107 s of user and 171 s of system time), over CI's 30 minutes and 200 CPU
minutes; the rows took 24.4 minutes and the faults 7.1. The run of 965184a, with the same
benches, showed the whole machine slower than in the run of 4727694: its model benches, which the
window does not touch, took 354 to 404 s.

In the runs of 4727694 and 287d177 the logic and flow benches started last and the flow ended the
rows. The lane configuration now lists its benches longest first. In the run below the lane
benches started with the rows, and the logic and flow benches 12.0 minutes in, after the offset
and slicer samples. The planted fault in the phase detector's votes reruns the whole logic bench,
whose cases then mostly run to their limits (440 s of case time, four groups of about 110 s), and
this was the last fault to end. Its 24 cases now run in six groups balanced on their run times
with and without that fault. ``signoff run signoff/lane.toml`` under ``/usr/bin/time`` on commit
3ea2eac, on this project's quiet 8-core machine, took 23.8 minutes and 167 CPU minutes (9959 s of
user and 81 s of system time): rows 1111 s, with the lane benches at 807 to 875 s, the model
benches at 257 to 297 s, the logic bench at 205 s and the flow at 387 s, ending the rows at 18.5
minutes, and faults 317 s, with the logic fault at 230 s. Its figures were those of the run of
287d177. The clean-clone CI run of 6253be8 (``env -u HOME CI=true bash .ci/run`` under
``/usr/bin/time``) then passed in 23.8 minutes and 156 CPU minutes (9250 s of user and 121 s of
system time), within CI's 30 minutes and 200 CPU minutes, with 533 tests in 96 s, rows in 1028 s
and faults in 290 s. The clean-clone CI run of 6fff7b4 (``CI=true bash .ci/run`` in a clone
beside the project) passed in 26.4 minutes and 173 CPU minutes, rows in 1170 s and faults in
306 s, with the same figures.

Interpolator code sweep at 4.25 ns a code
   The clock tree with its slicers, demuxes and divider simulates at about 3 CPU seconds a
   nanosecond, and a code needed a little over 4 ns to take effect and settle, so the 64 codes
   cost about 16 CPU minutes a corner. This sweep was replaced by the one launched on clkd
   (Code sweep in every bench). The turn is cut in two halves that run side by side
   from their own start-up. The latency is taken over both halves, as one whole turn gives
   it. Until commit 7479e4d the pi bench ran its own turn of nearly the same clock tree (8.7
   CPU minutes a corner) beside the halves for the model. That commit cut the sweep in four
   pieces (19 CPU minutes a corner at tt), but with the pi bench gone the six halves of the
   three corners and the offset samples fill the 8 cores as the twelve pieces did, so the
   lane decks start about as early (9 minutes into the rows of a clean-clone run of d2da5fe)
   and the halves save 15 % of the sweep's CPU time. The halves gave the same INL as the
   quarters within 0.1 degree at tt, ss and ff.

Compared window before the lane had settled
   The short channel's compared words began at 24 ns, a floor set when the front end settled in
   about 10 ns. In the lane_short deck of the clean-clone CI run of 88783c0 the CTLE eye over words
   from 24 ns was 672 mVppd, against 774 from 32 ns and 827 from 40 ns on, while the model gave
   822, so the short channel's CTLE eye agreement missed at 22.3 %. The words then began at 44 ns
   at the earliest, on the belief that the offset DAC's reference settled last.

   A start-up run of the lane deck shows that the CTLE output settles last, behind the CTLE's own
   tail lines, and not behind the DAC. ``make startup`` writes the lane bench's deck (the supply
   rising over 5 ns through the package, the short channel, boost 1, offset 31, pid 17 and pie 33,
   the codes that the lane_short bench trained at tt), runs it from 0 to 60 ns and prints the time
   after which each signal stays within 1 % and 0.2 % of its final value, the mean over the last
   8 ns. Levels are averaged over a trailing window of 4 ns (one clk250 period), and the
   differential signals are taken as their envelope, the largest magnitude over a trailing window
   of 8 ns (16 UI). The final spread is the span of that average or envelope over the last 8 ns,
   the ripple of the data and clocks that the average leaves, so a band narrower than it is never
   met. A signal that leaves its band within the last 8 ns has no settling time, so a 60 ns run
   gives none later than 52 ns. The table is from ``make startup CORNER=tt`` on commit 1a45f44,
   and the same command on commit 140aa8d gave the same table. The run takes about 2.7 CPU
   minutes.

   =========== ================================================ ========= ====== ====== =======
   Signal      Node                                             Final     Spread 1 %    0.2 %
   =========== ================================================ ========= ====== ====== =======
   ctle        CTLE differential output, envelope               487 mV    0.50 % 47.3   not met
   dac_current offset DAC output current, both outputs          250.4 uA  1.68 % 42.4   not met
   ctle_mid_cm first CTLE stage's output common mode            0.973 V   0.36 % 40.2   46.1
   ctle_cm     CTLE output common mode, the LA input            0.928 V   0.23 % 39.8   50.3
   vbl2        second CTLE stage's tail gate line               0.339 V   0.16 % 39.4   49.9
   la          LA differential output, envelope                 684 mV    0.48 % 39.4   not met
   vbl1        first CTLE stage's tail gate line                0.340 V   0.21 % 39.0   46.3
   la_cm       LA output common mode                            0.880 V   0.71 % 29.5   not met
   dac_vbr     offset DAC reference, its unit tails' gate line  0.460 V   0.03 % 26.0   42.4
   vcm         termination centre tap                           0.835 V   0.10 % 21.9   43.2
   vbn         bias cell output, every tail's gate line         0.469 V   0.00 % 15.0   19.5
   vbp         bias cell PMOS mirror line                       0.516 V   0.05 % 13.6   17.0
   iref        reference input of the bias cell                 0.488 V   0.01 % 10.1   14.7
   slicer      data slicer d0 output, envelope                  1.307 V   0.15 % 8.0    22.5
   rail        die supply behind the package                    1.197 V   0.02 % 7.6    9.5
   =========== ================================================ ========= ====== ====== =======

   Times are in ns from t = 0. Each CTLE stage mirrors one vbn unit into its own diode (8u/0.5u,
   24.6 uA and 0.38 mS in an operating point of one stage with the bias cell at tt), and that diode
   holds the gates of both 328 um tails, 0.79 pF each (a deck not kept in the project). vbn is
   within 1 % at 15 ns, but vbl is still 13 to 17 % low at 20 ns, and from 36 ns on its distance to
   the final value falls by about 1.85 times every 4 ns, a time constant near 6.5 ns at tt and at
   ss. The tail current follows vbl, so the CTLE's output common mode, its gain and its output
   envelope follow it too. The DAC's output current follows the CTLE's output common mode, which
   sets the drain voltage of its tails. Its reference is within 1 % at 26 ns and overshoots by 0.6
   % near 32 ns. The LA, which limits, settles earlier than the CTLE ahead of it.

   The same run at ss and ff (``make startup CORNER=ss`` and ``CORNER=ff`` on commit 1a45f44, on
   the same codes) gives these 1 % times. At ss vbl still moves by about 0.2 % over the last 8 ns,
   so it has no 0.2 % time within the run. The DAC current's ripple over the last 8 ns (2.3 %) is
   wider than its 1 % band, so it has no 1 % time there either.

   ====== ============ ===== ===== ======== =======
   Corner ctle         vbl1  vbl2  ctle_cm  dac_vbr
   ====== ============ ===== ===== ======== =======
   tt     47.3         39.0  39.4  39.8     26.0
   ss     50.9         45.7  46.7  46.7     36.2
   ff     47.3         34.4  35.5  35.9     23.1
   ====== ============ ===== ===== ======== =======

   The slow tail line is not a fault of the product. After reset the logic waits 2 us in its bias
   state before calibration, 40 times the settling time, and a faster line would need a wider diode
   at more current in every stage. The cell is therefore unchanged.

   A 60 ns run cannot give a settling time later than 52 ns, the start of its last 8 ns, and the
   first window start of 52 ns was set from those runs. The same command to 100 ns (``make startup
   CORNER=C STARTUP_STOP_NS=100`` on commit 9606a0a, and again on e724275 with the same times)
   gives these 1 % and 0.2 % times. The tail
   lines are within 1 % by 50.3 ns at every corner. The CTLE envelope at ss is still 2.5 % below
   its final value at 52 ns, 1.0 to 1.2 % below it from 60 to 70 ns, and within 1 % from 70.4 ns.
   The LA envelope's own spread over the last 8 ns is 0.7 to 1.0 %, as wide as its 1 % band, so
   its 1 % time (79 to 88 ns) follows the pattern in the last 8 ns and not the lane's settling.

   ====== ============ ============ ============ ============ ========== ==========
   Corner ctle 1 %     ctle 0.2 %   vbl1 1 %     vbl2 1 %     ctle_cm 1 % la 1 %
   ====== ============ ============ ============ ============ ========== ==========
   tt     53.4         not in run   40.1         40.2         40.6       88.4
   ss     70.4         81.9         47.9         50.3         50.1       78.9
   ff     47.3         not in run   34.7         35.9         36.2       85.8
   ====== ============ ============ ============ ============ ========== ==========

   The lane deck compares no word before ``CTLE_SETTLED``, 72 ns, the slowest corner's 1 % time of
   the CTLE envelope rounded up to a word, nor before the channel's delay and 8 ns of the pattern
   behind the transmitter's start (``compare_window``). Both channels begin at 72 ns, where the
   long channel's delay alone would put its first word at 39.9 ns. The 256 compared bits end at
   200 ns, and each lane deck runs about 11 % longer than with words from 52 ns.

   On the long channel the line's own common mode comes last. ``make startup STARTUP_CHANNEL=long
   STARTUP_CODES="4 31 61 13" STARTUP_STOP_NS=150`` at tt on commit 140aa8d (the codes that the
   lane bench trained at tt) gives the termination's centre tap within 1 % of its final 0.800 V
   only at 105.4 ns and within 0.2 % at 135.3 ns. The deck starts every node at 0 V, and the 6 m
   line charges to the transmitter's common mode only when that step arrives after the channel's
   delay, with the slow tail of its skin-effect loss. The first CTLE stage's tail line, which the
   input common mode kicks as it rises, is within 1 % at 53.4 ns (39.0 ns on the short channel),
   the CTLE output common mode at 48.2 ns and the LA envelope at 108.1 ns. The CTLE envelope over 8
   ns spreads by 8 % with the pattern on this channel, so it gives no settling time. Over the long
   channel's compared words, then from 52 to 180 ns, the centre tap therefore still rose by about
   50 mV (0.750 V at 52 ns, 0.801 V at 150 ns); from 72 ns on it rises by less than that. A line
   that starts at its common mode is a matter of the bench and not of the lane, and the lane
   bench's deck is unchanged.

   With the words from 52 ns, lane_short at tt gives 0 errors in 256 bits and a CTLE eye of 913
   against 922 mVppd from the model (0.93 %), against 910 mVppd (1.25 %) from 44 ns on the same
   codes (``signoff sim signoff/lane.toml lane_short --corner tt`` on commits bb59667 and e769817).
   The lane bench at tt on the long channel (``signoff sim signoff/lane.toml lane --corner tt`` on
   commit bb59667, boost 4, offset 31, pid 61 and pie 13) meets every row: 0 errors in 256 bits, an
   LA eye of 1047 mVppd and 0.844 UI, a CTLE eye of 365 against 366 mVppd from the model (0.33 %),
   the LA eye within 7.5 % of the model's, 0 model data-line mismatches, 0.039 UI of sampling
   offset and 9.96 pJ/bit.

Lane deck in two pieces
   The lane decks were the last runs of the rows. At ff the deck of about 170 ns took 14.5 CPU
   minutes after 9 minutes of code sweep, while the other cores had run out of work. The 32
   compared words now run as two decks of 16 words side by side (108 ns each on the long
   channel). The second deck's transmitter starts 128 bits into the PRBS7 stream, so its
   window holds the bits that one long deck compares 16 words later, on the same word clock.
   Each piece repeats the channel delay and the settling, which costs about 30 % more CPU
   (about 4 CPU minutes a lane run). The eye is taken over both pieces at one centre, and
   the errors, bits, lines and edge-order counts are summed. On the lane runs of commit
   5f665d5 every lane row held at tt, ss and ff, with the eye height within 6 mVppd and the
   model agreement within 0.7 % of one long deck. In CI the eight pieces share the cores
   with the offset samples, the model benches and the logic bench, so the rows end only
   about a minute sooner (below). The pieces keep the lane deck off the end of the rows
   should it grow, at the cost of CPU time.

   Once every bench simulated its own block runs, the two pieces' repeated channel delay and
   settling cost about 7.5 CPU minutes a lane run more than one deck (8.4 CPU minutes for the
   deck of 32 words at tt), 30 CPU minutes of each CI, so the lane deck is one piece again.

Clock sources and tolerance
   Every corner of a pulse source is a transient breakpoint, after which ngspice restarts with a
   small step, and the four clock sources put eight of them into every nanosecond. The clocks of
   the lane deck and the interpolator code sweep are a tanh of a sine with the crossing slope of
   the former 60 ps edges, which cut the lane deck's run time by 26 %. A relative tolerance of
   3e-3 with the KLU solver cut another 19 %, and moved the edges of clkd, the CTLE output and
   the LA output by less than 0.5 ps over 40 ns of the lane (tt, short channel). With both, a
   lane deck of about 170 ns took 11 to 14.5 CPU minutes.

Largest time step
   ngspice takes the transient's print step (20 ps) as its largest time step, and the code
   sweep and the lane deck run at about that step throughout (5080 points over 99 ns in a
   piece of the sweep). A piece run at tt with a largest step of 50 ps took 25 % less CPU, but
   its clkd and clkdb edges moved by up to 83 and 111 ps (13 and 14 ps rms), so the tolerance
   alone does not hold the edges and the 20 ps step stays.

Training that reaches FAIL
   The crossed CTLE outputs (a planted fault) rerun the model bench at every corner, where
   every training ran out its 150 us window although the logic had stopped in FAIL at about
   54 us. FAIL holds until a reset or a retrain, so a training now stops when the logic
   reaches it and prints the window as before, which took that model run at tt from 268 to
   160 CPU seconds.

Logic bench
   The 14 cases run in four fixed groups side by side on one Icarus build, which takes the
   bench from 222 s to 72 s of wall time on four free cores for about 15 % more CPU time. The
   planted fault on the phase detector reruns this bench at the end of CI.

Joined fingers give less drain capacitance
   To cut the extracted chain's run time, its fingers were joined into multi-finger devices
   (width and ng their sums, junction areas and perimeters summed, each finger's drain and source
   in the joined device's order). The LA bench at tt then gave 3.00 GHz against 2.22 GHz on the
   fingers as extracted. Four 2 um by 0.13 um fingers at 0.9 V drain, 0.6 V gate, each with its
   extracted ad and pd, show 5.23 fF at the drain at 1 GHz, and one device of ng 4 with their sums
   4.00 fF: the kit's model takes a multi-finger device's junctions otherwise. The joined
   netlist was not used, and the schematic, whose devices are multi-finger, carries that
   difference on every pair drain too, so part of the bandwidth that the extraction takes is
   junction and not wiring capacitance.

Fingers joined with a multiplier
   Joined instead into one device of m copies (each copy one finger's width and length, with the
   fingers' mean junction areas and perimeters), the extracted chain gave the LA bench's figures
   at tt to the digit (2.22115 GHz, 0.251398 dB, 172.904 mV) in 45 s against about 170 s. But in
   mismatch runs the kit draws one width and one length error a device, so the m copies share
   them where separate fingers draw their own: the offset bench's 20 samples gave a pre-trim
   sigma of 9.4 mV at tt and ff against 7.4 and 7.5 mV on the fingers, and at ss one sample ended
   with d1 undecided (0.26 mV across its StrongARM at DAC code 33), which the replay refuses. The
   joined netlist was not used; the schematic's single multi-finger devices share one width and
   length error the same way. That an offset sample can end undecided is a weakness of the
   offset bench that other draws could meet on the fingers too.

Second search from the first one's decisions
   The trim's second search, on d1, tries the first search's DAC codes for as long as d1 decided
   as d0 did, and each step of the first search had already logged d1's decision at its code. The
   second search now takes those decisions and simulates, and logs, only the steps after the two
   searches part; the replay reads them back the same way and refuses a log with a step too many
   or too few. In the 20 offset samples at tt every trim, residual and pre-trim figure is the same
   as before (``signoff sim signoff/lane.toml offset --corner tt`` on 17691c7 against the CI run
   of e3b7298), with 20 to 24 decisions a run in place of 32 to 35 and 23 % less run time.

Trtol in the code sweep
   ngspice lowers trtol from 7 to 1 in every deck that holds XSPICE devices, which the code
   sweep's sequencer does. Setting it back to 7 (``set xtrtol=7``) cut a piece of the sweep at
   tt from 216 to 193 CPU seconds and moved the phase tables by 0.4 to 0.8 ps rms, 1.6 ps at
   most. The INL at tt moved by up to 0.2 degree (clkdb 5.14 to 5.35 degrees), and every other
   model figure by less than its last digit but the BER estimate's log (model bench at tt on
   f33c358 against the CI run of e3b7298). A largest step of 40 ps moved the tables by 3 to 5 ps
   rms and stays out.

Front end's operating point first
   The AC deck (eight boost codes, three DAC operating points each) ran for about 45 s before
   the other block runs could start, because they take the CTLE's and the LA's common modes from
   its operating point. A deck of the operating point alone (3 s) now gives them, and the AC deck
   runs beside the code sweep without an operating point of its own beyond its DAC levels. The
   model bench at tt took 3.6 in place of 4.5 minutes with the same figures.

Bit history of the model
   Each batch of sampling instants took its bit history as one index for every bit of every
   instant (the instants times 128 bits). It is now one window over the bits, which gives the
   same levels: a training at +200 ppm on the long channel took 11.6 in place of 16.3 s with the
   same trace, and the logic bench about 1.3 in place of 3 minutes in CI.

LA bench and block runs
   The LA bench's swing transient ran in 2 ps steps; 10 ps steps give 881.9 against 880.3 mVppd
   at tt in 37 % less run time of the bench. The LA crossing-delay block run drove a second chain
   at 10 mVppd that only printed a linear delay, and now drives the limited chain alone.

Tried and not used
   The lane deck with a largest step of 40 ps wrote 40 % fewer points, but its LA output moved by
   up to 45 mV and its demux lines by whole edges against 20 ps. A relative tolerance of 6e-3 in
   place of 3e-3 did not run the lane deck faster. The code sweep started from an operating point
   in place of the supply ramp, so that its start-up could be shorter, found no operating point.

Wider fingers in the LA layout
   The LA layout now draws its pairs in 3 to 4.5 um fingers and its tails in 16 um fingers (LA
   layout), so the extracted chain has 317 transistors in place of 558. The offset bench's 20
   samples at tt took 10.3 in place of 14.3 CPU minutes, and each la run 51 to 54 in place of 73
   to 84 CPU seconds, but the lane at tt only 15.0 in place of 15.2, so the chain is a small part
   of the lane deck's time (runs of commits bdbc82f and 291f90b).

Continuous integration
   Clean-clone runs of ``.ci/run`` on this machine's 8 cores (``/usr/bin/time``, user and
   system time of the whole run, HOME unset):

   ========= ====================================== ======= ========= ======== ========
   Commit    What had changed                       Rows    Faults    Wall     CPU
   ========= ====================================== ======= ========= ======== ========
   1c91b1d   shared block runs, smooth clocks       24.9    4.8       30.3     183
   4cbf27c   a training stops at FAIL               27.6    4.8       33.4     184
   17fb11d   two review mends, no change of run     30.5    5.1       36.4     198
   d2da5fe   pi rows from the sweep in quarters,    24.6    2.9       28.1     178
             logic cases side by side
   ca72fcc   sweep in halves, lane deck in two      23.8    2.7       27.1     181
             pieces
   8094e7c   model parameters of the typical        24.1    2.4       27.0     179
             corner regenerated, docs
   7df9fdc   three review mends of the sweep        24.2    2.7       27.4     180
             reader and the deck launcher
   9252018   no shared block runs, sweep launched   20.1    9.1       29.7     187
             on clkd, one lane deck, LA, bias,
             offset DAC, trim and logic repairs
   88783c0   a pending row that no longer failed,   16.6    10.9      28.0     176
             off the list, docs
   6cd972e   sweep pieces read once, lane words     14.2    6.5       21.1     137
             from 44 ns
   70af3a6   LA resized, drawn and extracted in     20.3    8.6       29.4     191
             every lane run, model's limited LA
   078b284   logic cases' scan reference read       20.9    8.4       29.8     203
             again on the new parameters
   d5d6b35   documents only since 078b284           22.9    8.4       32.6     221
   e3b7298   review mends: LA path written once,    24.1    10.1      34.7     227
             replica sizes tested, bias included
   bdbc82f   second search from the first's,        20.2    7.5       28.4     196
             sweep trtol 7, AC beside the sweep,
             model's bit history, LA swing step
   d008209   LA in wider fingers (317               15.9    6.5       23.0     154
             transistors), one LA step chain
   7aa6691   model parameters of tt regenerated     15.2    5.7       21.4     147
   b0dfe32   AC deck without its own operating      16.4    6.3       23.2     159
             point
   ========= ====================================== ======= ========= ======== ========

   Rows, faults and wall are in minutes, CPU in CPU minutes; each run took about 0.6 minutes
   of set-up and tests besides. Up to 7df9fdc the rows started with the corners' code sweeps
   (about 9 minutes, the six halves and the offset samples on the 8 cores) and ended with the
   lane decks, and the faults ended with the crossed CTLE outputs' model benches. From 9252018
   every model, lane and lane_short run makes its own sweep, and the planted model fault's
   three model runs make theirs too, which is most of the faults' 9.1 and 10.9 minutes. The run
   of 9252018 failed only on a pending row under which nothing failed any more, and shared the
   machine with a crossed-corner lane run for its first 15 minutes. The run of 88783c0 passed
   (SIGNOFF OPEN, 35 of 39 rows, the flow rows and the short channel's CTLE eye on the pending
   list, 3 of 3 faults caught, 206 tests) in 9855 s of user time and 720 s of system time. The
   run of 6cd972e (``git clone . ../ci-clone && cd ../ci-clone && CI=true bash .ci/run``)
   passed with 36 of 39 rows, only the flow rows open, in 7640 s of user and 577 s of system
   time. It ran the same benches as 88783c0 but for a sweep reader that takes its edges once and
   4 to 20 ns more of lane deck; the 39 CPU minutes between the two runs were not traced, and
   this machine's speed has varied from run to run before. The runs of 70af3a6 and 078b284
   (``git clone . ../ci-clone``, then ``.ci/run`` under ``env -i`` with an empty HOME) also ran
   signoff/la.toml (under 20 s), and every LA in the lane configuration was the extracted chain:
   558 transistors, one a finger, and 481 capacitors in place of 60 transistors. The offset
   bench's 60 runs took about 50 s each (51 CPU minutes, against 18 before), and each la run about
   2.7 minutes; that is most of the growth. The run of 70af3a6 failed on one logic case
   (train_long_zero's scan reference, read again for 078b284) and caught 2 of 3 faults; while it
   ran, three logic cases ran beside it for about 100 s. The run of 078b284 passed (SIGNOFF PASS
   la, SIGNOFF OPEN lane with only the flow rows open, 3 of 3 faults and the layout fault
   caught, 264 tests) in 11605 s of user and 597 s of system time, on a quiet machine: 29.8
   minutes and 203 CPU minutes with system time, 193 without, at the edge of CI's 30 minutes
   and 200 CPU minutes. The run of d5d6b35, whose benches and cells are those of 078b284, passed
   the same way but took 32.6 minutes and 221 CPU minutes (12616 s of user and 656 s of system
   time) on a quiet machine: CI is over its budget, and the item is on the pending list. The run
   of e3b7298 (``git clone . ../ci-clone && cd ../ci-clone && CI=true bash .ci/run``, beside the
   shared folder, with HOME set), whose rows and figures equal those of 078b284, took 34.7
   minutes and 227 CPU minutes (12852 s of user and 747 s of system time). The run of bdbc82f
   (``git clone main ci-clone``, then ``.ci/run`` under ``env -i`` with an empty HOME and
   ``/usr/bin/time``) passed in 28.4 minutes, 11685 s of user and 85 s of system time, with every
   change of the paragraphs above except the wider LA fingers and the single LA step chain; the
   run of d008209, with those too, passed in 23.0 minutes, 9136 s of user and 72 s of system
   time (SIGNOFF PASS la, SIGNOFF OPEN lane with only the three flow rows open, 3 of 3 faults
   and the layout fault caught, 281 tests), within CI's 30 minutes and 200 CPU minutes. In that
   run the lane benches took 14.6 to 15.9 minutes, the offset bench's 60 runs 28.6 minutes of
   run time together (47.2 in the run of bdbc82f), and the crossed CTLE outputs' three model
   runs, two at a time, most of the faults' 6.5 minutes. The run of 7aa6691, whose only change
   is the typical corner's model parameters that the logic bench reads, gave the same figures in
   21.4 minutes, 8752 s of user and 70 s of system time, and the run of b0dfe32 (``git clone .
   ../ci-clone && cd ../ci-clone && CI=true bash .ci/run`` beside the shared folder, with HOME
   set) the same figures again in 23.2 minutes, 9461 s of user and 72 s of system time. The
   machine's own
   speed varies: 17fb11d ran the same decks as 4cbf27c in 3 more minutes and 14 more CPU
   minutes, and the host took up to 10 % of the machine's time during the run of ca72fcc.
