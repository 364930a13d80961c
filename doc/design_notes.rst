Design notes
============

Each entry records a design that did not work on the way, its cause and its fix.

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
   transient now starts from zero with the supply ramped over 1 ns (uic), and the reset
   and the first words fall well before the compared window.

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

No operating point with the loads at ss_cold
   With the demuxes and the divider on its outputs, the bench's DC operating point failed
   at ss_cold (gmin and source stepping both gave up), and the control section then
   printed figures of zero from no transient. The bench now ramps its supplies over 1 ns
   and starts without an operating point, as the lane does, steps the code from 16 ns,
   where the clock has run since about 8 ns at ss_cold, and voids every figure when the
   transient stops short.

Lost clkb edges at the largest weight change
   At ss_cold and ss_bcs clkb lost a rising edge at the steps from code 7 to 8, 23 to 24,
   39 to 40 and 55 to 56 (four a turn at ss_cold, two at ss_bcs), and clk moved about
   20 degrees for one cycle. There the 8-unit group turns toward Q while the three smaller
   groups turn back, and the weights switched only 40 ps before clk's rising edge at
   ss_cold. The group's sel line came from a minimum inverter loaded by 16 um of steering
   gates and rose slowly, so for a while neither half of that steering pair conducted
   fully. The select inverters are now sized with their groups (8, 4, 2 and 1 times). A
   probe of the 7 to 8 step at ss_cold then keeps every edge, with clkb about 25 degrees
   early for that one cycle, but the whole turn at ss_cold still loses two clkb edges, so
   this failure is not yet fixed. The weights should switch further from the mixer's
   crossings at the slow corners.

Measure inside a crossing
   An ngspice measure of the form "when v=level rise=1 td=t" returned a time of about
   -0.9 s when t fell in the time step that holds the crossing. Each phase measure is now
   repeated 60 ps later when its result comes before its start, and the run is voided
   when a turn's first or last edge still does.

Bias start-up
-------------

Slow bias lines at power-up
   From a ramped supply the interpolators' clocks did not start for about 30 ns. The vbp
   line (600 fF of decoupling against vdd plus the PMOS gates) followed the supply up and
   was pulled down by 50 uA, and the vbn line (about 6 pF of tail gates) was charged by
   another 50 uA. The two regenerating branches of the bias cell are now four units wide
   (200 uA each), so vbp settles in about 3 ns and vbn in about 12 ns.
