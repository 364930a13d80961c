Lane logic
==========

The lane logic trains the receiver from reset and then recovers the clock. It reads the 16
slicer lines of the lane at 250 MHz, sets the CTLE boost, the offset DAC and both phase
interpolators, and reports its state through a small register block. It is synthesisable
SystemVerilog in ``rtl/``.

Two clocks are used. The word logic runs on ``clk250`` (4 ns, from the lane's divider) and
assembles one 16-bit data word and 16 edge samples every second cycle (8 ns, 16 UI). The
register block and a watchdog run on ``clk_cfg`` (50 MHz, from the system), so you can read the
status even when ``clk250`` never starts. ``rst_n`` is asserted asynchronously and released
through a two-stage synchroniser in each domain.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Use
   * - ``clk250``
     - in
     - word clock from the lane
   * - ``clk_cfg``
     - in
     - register clock from the system, 50 MHz
   * - ``rst_n``
     - in
     - reset, active low, asynchronous assertion
   * - ``d0[3:0]``, ``d1[3:0]``, ``e0[3:0]``, ``e1[3:0]``
     - in
     - slicer lines, changing on the falling edge of ``clk250``; bit 0 is the oldest
   * - ``boost[2:0]``
     - out
     - CTLE code
   * - ``offset[5:0]``
     - out
     - offset DAC code, offset binary, 32 is zero
   * - ``pid[5:0]``, ``pie[5:0]``
     - out
     - data and edge interpolator codes, Gray-coded, straight from flip-flops
   * - ``cfg_we``, ``cfg_addr[3:0]``, ``cfg_wdata[15:0]``
     - in
     - register write, sampled on ``clk_cfg``
   * - ``cfg_rdata[15:0]``
     - out
     - register read data, from ``cfg_addr`` without a clock

Every code moves by at most one step a ``clk250`` cycle, so the lane never sees a jump.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Module
     - Clock
     - Function
   * - ``rx_logic``
     - both
     - top, register block, status handshake, clock-present bit and watchdog
   * - ``deser2``
     - clk250
     - pairs two cycles of lines into a data word and an edge word, oldest bit first
   * - ``sequencer``
     - clk250
     - training states and their time-outs, the boost and offset outputs
   * - ``offset_cal``
     - clk250
     - successive approximation of the DAC for each boost code, the check about the trim,
       and the table of 8 trims
   * - ``boost_search``
     - clk250
     - edge-margin scan at each boost code and the pick
   * - ``cdr``
     - clk250
     - Alexander phase detector, proportional and integral paths, phase accumulator,
       ``pid`` and ``pie``, the loss-of-signal windows
   * - ``prbs_check``
     - clk250
     - PRBS7 and PRBS31 checker, self-synchronising until lock and free-running after it,
       with an error counter
   * - ``reset_sync``, ``bit_sync``
     - either
     - reset release and two-flip-flop synchronisers

Training
--------

After reset the sequencer walks through the states below. Each time-out sets the state's code
as the fail code in the status register and stops in FAIL, where the CDR keeps tracking until a
retrain command or a reset. The budget column is the time that training on the model takes at
the typical corner (see Training on the model for the runs).

.. list-table::
   :header-rows: 1
   :widths: 6 12 50 14 18

   * - Code
     - State
     - Action
     - Time-out
     - Budget
   * - 1
     - BIAS
     - waits for the analog bias to settle, boost 0, DAC at zero
     - fixed 2 us
     - 2 us
   * - 2
     - CAL
     - trims the DAC at each of the 8 boost codes with the far end idle
     - 30 us
     - 9.8 us
   * - 3
     - WAIT_DATA
     - at boost 4 and its trim, waits until the line is no longer idle about the trim and
       carries transitions
     - 1 ms
     - under 1 us once data is present
   * - 4
     - ACQ
     - finds the phase, then the frequency offset at the fast integral gain until the
       integral path has settled
     - 20 us
     - 4.1 us, 5.1 us when one more window is needed
   * - 5
     - SEARCH
     - holds the integral path, scans the edge margin at each boost code and picks the widest
     - 60 us
     - 8 x 1.45 us
   * - 6
     - LOCK
     - sets the chosen boost and its trim, waits 32 words and for PRBS lock
     - 20 us
     - 0.3 us
   * - 7
     - MISSION
     - tracks; a PRBS loss only sets a status bit
     - none
     -
   * - 8
     - FAIL
     - the CDR keeps tracking; a retrain command leaves it
     - none
     -

A retrain command clears the fail code and the retrain count and is taken in every state.
In BIAS it starts the bias wait again. In CAL, or in FAIL after a calibration time-out, it
calibrates every boost code again and clears ``cal_fail``, so you should idle the far end
before you send it. Anywhere else it starts at WAIT_DATA and keeps the trims, so a retrain
takes about 16.5 us. The lane also retrains by itself after a loss of lock (see Mission and
retraining below).

The fail code in STATUS tells why the lane stopped in FAIL:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Fail code
     - Cause
   * - 0
     - none
   * - 2 to 6
     - the state of that code timed out
   * - 9
     - the integral path passed the frequency limit after the last retrain the bound allows
   * - 10
     - the signal was lost after the last retrain the bound allows

Offset calibration
~~~~~~~~~~~~~~~~~~

For each boost code the calibration first finds the DAC's sign from the ones at codes 0 and
63, unless an earlier code has already shown it. A successive approximation over the 6 bits
then looks for the highest code at which d0 reads no more than half ones, and a second one does
the same for d1. The trim is the code halfway between the two, rounded up, so that each slicer
keeps about half the spread of their flips instead of one of them keeping all of it. Each
decision counts 4 words (32 bits of each slicer) after the code has arrived and 2 words of
settling. The ones of a word are counted in the cycle after it, and the decision is taken a
cycle after the last word on the registered totals.

The trim is kept only if it passes a check. At the trim less 8 codes both d0 and d1 must read
at least 7/8 ones, and at the trim plus 8 at most 1/8 ones, or the reverse for a DAC of the
other sign. An idle line passes easily, because 8 codes are about 16 mV at the LA input. Live
data fails, because the signal swamps the DAC span. On a failed check the state waits 64 words
and calibrates the same code again, and the table entry keeps its reset value of 32. If the
check still fails when the 30 us time-out expires, ``cal_fail`` is set and the state stops in
FAIL.

A trim that ends at code 0 or 63 with both slicers still one-sided on both sides means that the
input offset lies beyond the DAC's range. The end code is kept, ``cal_fail`` is set and
calibration goes on with the next boost code.

The DAC code always follows the table entry of the current boost code, so every boost change
also loads that code's trim.

Waiting for data
~~~~~~~~~~~~~~~~

Acquisition starts only when the same check fails at the acquisition boost code and the line
has had transitions within the last 64 words. An idle line with noise toggles the slicers at
the trim, but it cannot toggle them 8 codes away, so it is never taken for data. A far end
that drives a steady level fails the check but has no transitions, so it is not taken for data
either.

Clock recovery
~~~~~~~~~~~~~~

The phase detector compares each edge sample with the data bits on either side of it. When the
two bits differ, an edge sample equal to the older bit votes early (move later) and one equal
to the newer bit votes late. The votes of a word are summed, and the sign of the sum steps the
loop.

The loop is pipelined for the 4 ns clock. The vote bits of a word are registered in the cycle
after ``deser2`` loads it, their counts in the next, the sign of the vote and the phase plus
the integral path in the third, and the proportional and integral steps in the fourth. A word
therefore moves the accumulator four ``clk250`` cycles (two words) after it is loaded. The
targets of ``pid`` and ``pie`` are loaded in the same cycle as the accumulator, from its next
value, and each code then steps towards its target. The edge target has a drift register of
its own that holds the 16 + scan, so that one adder follows the vote. Between the phase's steps
the edge target follows a change of the scan.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - phase accumulator
     - 20 bits, 6 integer bits of interpolator code and 14 fraction bits
   * - proportional step
     - 0.5 code a word
   * - integral step
     - 2^-10 code a word, each word, and 2^-7 in ACQ
   * - integral range
     - +-0.5 code a word (about +-980 ppm)
   * - frequency limit
     - integral path beyond +-450 ppm (0.230 code a word), tested in ACQ, SEARCH, LOCK and
       MISSION
   * - loss of signal
     - more than 64 strays in a window of 64 words, or 64 words without a transition
   * - ``pid``
     - integer part of the accumulator
   * - ``pie``
     - ``pid`` + 16 + scan offset

A frequency offset of 200 ppm is 0.1 code a word (1678 in the FREQ register). Acquisition
holds the integral path for its first 64 words, so that the phase is found by the proportional
path alone and the integral path is not wound up by the first phase error. The integral path
then runs at eight times its normal gain, and its mean is taken over windows of 128 words. From
word 256 on, acquisition ends at the first window whose mean lies within 96 (about 11 ppm) of
the window before, and the mean of these two windows is loaded into the integral path. At the
fast gain the integral path settles with a time constant of about 64 words (the proportional
step over the integral step), so on the model acquisition ends at word 512, or 640 when one
more window is needed, and leaves the integral path within 25 (1.5 % of 200 ppm) of the far
end's offset at +-200 and +-300 ppm. A gain of 2^-6 overshot the frequency limit at +-300 ppm,
and one of 2^-8 had not settled by word 256 (see the design notes).

The frequency range is set by the frequency limit, not by the loop. The proportional step alone
can follow 0.5 code a word (about 980 ppm), and the integral path takes the offset off it.
With the limit at +-450 ppm the lane trains and tracks at +-300 ppm on the model with margin
to spare for the integral path's ripple in acquisition.

The integral path is held at that value through the whole boost search. The votes still step
the proportional path while the loop settles at each boost code, and both codes keep turning
at the far end's rate while the votes are masked, so the scan stays on the same edge. An error
in the integral path would move the edge by its error times the 180 words of a scan, and the
margins would shrink with it. From LOCK on the integral path runs at its normal gain.

A stray is an edge sample between two equal data bits that differs from them. A live signal
with the loop in lock has almost none, because the edge samples inside a run lie well inside
the eye. An idle line with noise toggles every slicer at random, so about a quarter of the
edge samples are strays (some 250 in a window of 64 words). The stray windows restart while
the votes are masked, and only LOCK and MISSION act on them. Note that two data slicers held
apart by their offsets on an idle line read as a clock pattern without strays. The trim
brings d0 and d1 together to within the noise, so this is not seen on the model.

Boost search
~~~~~~~~~~~~

For each boost code the search lets the loop settle for 8 words with votes on. It then
masks the votes and steps the edge interpolator from 8 codes before the edge to 8 codes
after it. At each step it waits 1 word and until ``pie`` has arrived, then counts one PRBS7
period (8 words). A step at which the edge samples agree sometimes with the older and
sometimes with the newer bit lies in the crossing region. The margin of the code is 32 codes
less the number of such steps. The scan holds 17 steps, so a code whose crossing is wider
reads 15, which lies well below the long channel's widest margins of 26 to 28. The widest margin wins. When several codes share it, the middle
of the first and last of them is taken if it shares the margin too.
Each margin is ranked in the cycle after it is written, and the pick takes two more cycles
after the last one, so the search ends three cycles after its last window.

A window without any transition stops the search. It starts again from boost 0 once 16
words in a row carry transitions, within the state's own time-out.

PRBS checker
~~~~~~~~~~~~

While unlocked, the checker predicts each bit from the received bits (x^7 + x^6 + 1 or
x^31 + x^28 + 1), so it synchronises itself in one word. A word is clean when no bit disagrees
and the last 31 bits are not all zero, because a steady 0 satisfies either polynomial. Eight
clean words give lock. While unlocked it tries the other polynomial every 16 words.

At lock the last 31 bits are loaded into a generator that then runs free, and each received
bit is compared with it. An error in the stream is therefore counted once. A self-synchronising
checker would count it again at each tap, three times in all. PRBS7 is generated with
x^28 + x^24 + 1, the fourth power of its polynomial, so that all 16 bits of a word come from
bits already held. Four words in a row that are not clean lose lock, and the checker then tries
the other polynomial, so a slip of the stream costs at most four words of errors.

Errors are counted while the checker is locked and the lane is in mission. Writing bit 1 of
CONTROL clears the count. The count stops at 65535, which takes 33 ms at a bit error ratio of
1e-3 and 33 s at 1e-6.

Mission and retraining
~~~~~~~~~~~~~~~~~~~~~~

In mission the CDR keeps tracking whatever the far end sends. A loss of PRBS lock, from
payload or a change of pattern, only sets ``prbs_lost``. The lane retrains by itself only on a
loss that does not depend on the payload, and the integral path is cleared first:

.. list-table::
   :header-rows: 1
   :widths: 36 24 40

   * - Loss
     - Tested in
     - Retrain from
   * - integral path beyond the frequency limit
     - ACQ, SEARCH, LOCK, MISSION
     - WAIT_DATA
   * - 64 words without a transition
     - ACQ, MISSION
     - WAIT_DATA
   * - more than 64 strays in a window of 64 words
     - LOCK, MISSION
     - CAL

A line that carries strays is idle with noise, which is the line that calibration needs, so
the lane calibrates every boost code again and then waits in WAIT_DATA until the far end
sends. If the far end returns before calibration ends, the check about the trim fails, the
codes not yet done keep their earlier trims, and the lane goes on at WAIT_DATA. A line without
transitions may be a far end that drives a steady level, on which calibration would fail, so
that loss keeps the trims.

At most 3 of these retrains are made. The fourth loss stops the lane in FAIL with fail code 9
(frequency) or 10 (signal). The count is cleared by a reset, by the retrain command and after
65535 words (524 us) in mission, and it can be read at address 11. Near the frequency limit
the lane therefore stops within a few microseconds instead of retraining forever.

Registers
---------

The register block runs on ``clk_cfg``. The status fields come from the word clock through a
toggle handshake, so a read returns a consistent snapshot that is at most a few hundred
nanoseconds old.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 68

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - CONTROL
     - W
     - bit 0: retrain, bit 1: clear the error count (write 1)
   * - 1
     - STATUS
     - R
     - see below
   * - 2
     - CODES
     - R
     - [2:0] boost, [13:8] offset
   * - 3
     - PHASE
     - R
     - [5:0] pid, [13:8] pie, both binary
   * - 4
     - ERRORS
     - R
     - PRBS bit errors in mission, saturating at 65535
   * - 5 to 8
     - TRIMS
     - R
     - trims of boost codes 2n (bits [5:0]) and 2n + 1 (bits [13:8]) at address 5 + n
   * - 9
     - FREQ
     - R
     - integral path, signed, 2^-14 code a word
   * - 10
     - TRAIN_TIME
     - R
     - words of 8 ns from reset or from the last retrain to mission
   * - 11
     - RETRAINS
     - R
     - [1:0] retrains after a loss since reset, the last retrain command or 524 us of mission

.. list-table:: STATUS
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Name
     - Meaning
   * - [3:0]
     - state
     - state code from the training table
   * - [7:4]
     - fail_code
     - why the lane stopped in FAIL, 0 if it did not (see Training)
   * - 8
     - prbs_lock
     - checker locked
   * - 9
     - prbs31
     - polynomial in use is PRBS31
   * - 10
     - prbs_lost
     - lock was lost since mission was entered
   * - 11
     - cal_fail
     - a trim failed its check or ran out of range
   * - 12
     - clk250_present
     - ``clk250`` toggled within the last 16 ``clk_cfg`` cycles
   * - 13
     - watchdog
     - mission not reached within 120 us of reset or of the last retrain command, cleared by
       the retrain command
   * - 14
     - mission
     - in mission

Synthesis
---------

``make rtl`` synthesises the logic with Yosys to the kit's standard cells (typical Liberty)
and fails on a latch, a multiple driver or any warning. The netlist and the cell statistics
are left in ``build/rtl/``.

Place and route
---------------

``make flow`` takes the logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
``$FLOW_HOME``, platform ihp-sg13g2) from synthesis to detailed routing, and then times the
routed design with OpenSTA at the slow and fast corners, on parasitics that OpenRCX extracts
from the routed wires. Its work folder is ``build/flow/``. The command bench ``flow`` of the
sign-off configuration runs the same script once and prints ``route_violations`` (design-rule
violations after detailed routing plus nets with antenna violations), ``setup_slack_ns`` and
``hold_slack_ns``, each the worst of the two corners. The script fails when the flow stops or a
figure cannot be read. ``make logic-png`` draws the routed design into ``doc/logic_layout.png``.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - File
     - Contents
   * - ``flow/config.mk``
     - design, corners and flow settings
   * - ``flow/rx_logic.sdc``
     - clocks, derates, port delays and the crossings
   * - ``flow/run.py``
     - the flow, the timing run and the figures
   * - ``flow/timing.tcl``
     - extraction and the slack at each corner (``timing_corners.rpt``)
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``, ``flow/fill.tcl``
     - routing tracks, global routing layers and fillers

Corners and settings
~~~~~~~~~~~~~~~~~~~~

The flow repairs and times two corners, the kit's slow Liberty (1.08 V, 125 C) and its fast
Liberty (1.32 V, -40 C), which lie outside the lane's 1.14 to 1.26 V and 0 to 105 C. The SDC
derates every cell and net delay by 5 % at both corners (0.95 early, 1.05 late), and the flow
repairs hold with a margin of 0.05 ns. The extraction has one set of rules, so both corners
use the same parasitics.

.. list-table::
   :header-rows: 1
   :widths: 34 18 48

   * - Setting
     - Value
     - Reason
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 50 %, 0.65
     - the die is 493 um square
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the kit's fanout limit of 8 holds on the clock tree too
   * - tracks on Metal1 to Metal5
     - 0.48 um in x, 0.42 um in y
     - the cells' site width and row pitch
   * - global routing adjustment
     - 0.3
     - room for detailed routing
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - no decaps, placed before detailed routing
   * - ``SKIP_INCREMENTAL_REPAIR``
     - 1
     - the repair after global routing stopped with a congestion error (see the design notes)

Constraints
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Ports
     - Constraint
     - Origin
   * - ``clk250``, ``clk_cfg``
     - 4 ns and 20 ns, 0.1 ns setup uncertainty
     - word clock and register clock
   * - ``d0``, ``d1``, ``e0``, ``e1``
     - -0.123 ns (min) and -0.057 ns (max) from the falling edge of ``clk250``
     - the transistor lane at ss and ff
   * - ``boost``, ``offset``, ``pid``, ``pie``
     - 1.5 ns output delay on ``clk250`` (max), 0 (min)
     - the interpolators' retiming
   * - ``cfg_we``, ``cfg_addr``, ``cfg_wdata``, ``cfg_rdata``
     - 8 ns on ``clk_cfg`` (max), 0 (min)
     - 40 % of the period for the system on each side
   * - ``rst_n``
     - 4 ns, no hold check
     - asynchronous assertion

The demux lines are loaded so that they change near the falling edge of ``clk250``, half a
period from the logic's capture on the rising edge. The lane bench measures, from each falling
edge of ``clk250`` at the logic's clock input, the nearest change of any of the 16 lines over
the compared words (``word_change_min_ns`` and ``word_change_max_ns``). The lines change just
ahead of the edge: from -0.123 to -0.102 ns at ss and from -0.071 to -0.057 ns at ff
(``signoff sim signoff/lane.toml lane --corner ss`` and ``--corner ff`` on commit a47ccf4,
32 words each). The SDC takes the least and the greatest of these as its input delays, against
the ideal falling edge at 2 ns. With ``word_setup_ns`` and ``word_hold_ns`` of the same runs,
the edge fell 1.96 ns (ss) and 1.97 ns (ff) after the rising edge, so the ideal edge places the
lines about 40 ps later than they are, against margins of about 2 ns on either side.

Each interpolator retimes its Gray code in two flip-flops on its own 1 GHz clock, so the codes
need not meet any edge of ``clk250``. A code must only hold still for one interpolator period
before it steps again, so that one of its edges takes every code, and 0.5 ns more covers the
retiming flip-flop and the skew between the bits. With one step at most a ``clk250`` period,
a code must therefore settle within 2.5 ns of its ``clk250`` edge, which is the 1.5 ns output
delay. ``boost`` and ``offset`` get the same budget.

Every crossing between the clocks is constrained by its kind. The SDC names the registers, and
it stops with an error when a name matches none.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Crossing
     - Registers
     - Constraint
   * - single-bit synchroniser
     - ``retrain_toggle``, ``clear_toggle`` and ``request`` into ``clk250``;
       ``acknowledge`` and ``word_divider[3]`` into ``clk_cfg``; each into its
       ``*_sync.stage``
     - 4 ns max delay without clock latency, no hold check
   * - status handshake
     - ``snapshot`` (131 bits, ``clk250``) into ``status`` (``clk_cfg``)
     - 20 ns max delay without clock latency, no hold check
   * - reset
     - ``rst_n`` into both ``reset_sync`` instances
     - 4 ns max delay, no hold check

The snapshot is loaded with the acknowledge toggle and then held, and ``status`` takes it no
sooner than two ``clk_cfg`` periods later, once the toggle has passed its synchroniser, so one
``clk_cfg`` period bounds its path. The reset synchronisers' release is timed as a recovery and
removal check in each domain.

Results
~~~~~~~

The figures below are from ``make flow`` on commit c71143a, which runs the same script as the
flow bench. The run took 9.8 minutes of wall time and 18.0 CPU minutes on two cores, and the
design area is 123836 um2 at 55 % utilisation. The flow now runs its tools on eight threads,
because in CI it starts late and its detailed route ran alone at the end for about 8 minutes.
On a quiet machine ``make flow`` then took 305 s of wall time and 20 CPU minutes, with the same
slack (0.018 ns setup at the slow corner, 0.059 ns hold at the fast) and no violation. That
run was made on the tree of commit 4727694 before it was committed, whose logic and flow script
are those of c71143a with the thread count raised to eight. ``make flow`` on commit e79406f gave
the same slack and no violation in 261 s of wall time and 17.4 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - setup slack (ns)
     - 0.018
     - 1.509
     - at least 0
   * - hold slack (ns)
     - 0.175
     - 0.059
     - at least 0
   * - route violations
     - 0
     -
     - 0

Every deep path of the word logic is cut by registers that work in the free cycle of the word,
so each path has one ``clk250`` period and the SDC needs no multicycle exception. The stages and
the slack of each attempt are listed in the design notes (Lane logic, word logic too deep for
the word clock).

.. image:: logic_layout.png
   :width: 50 %

The picture was drawn by ``make logic-png LOGIC_RESULTS=build/flow/results/ihp-sg13g2/rx_logic/base``
from ``make flow`` on commit c71143a, and drawn again unchanged from ``make flow`` on e79406f: the power ring and the Metal5 stripes of the stock grid, and the
routing on Metal2 and Metal3.

Training on the model
---------------------

``make train CHANNEL=long`` (or ``short``) runs the logic in Icarus against the bit-by-bit model
with the typical corner's parameters (``tests/cases/params_tt.json``) at +200 and -200 ppm, and
prints the codes found and the training time. The far end stays idle until calibration ends.
The benches of the model and the lane call the same driver from Python:

.. code-block:: python

   from benches import train
   result = train.train(params_path, "long", 0.0, folder)

The result holds ``locked``, ``train_us`` (reset release to PRBS lock, model time),
``boost``, ``trims``, ``offset``, ``pid``, ``pie``, ``pid_mean`` (circular mean of the phase
accumulator over 64 words after lock), ``margins``, ``retrain_us`` and ``trace`` (a CSV of
time, state and codes). With ``case="retrain"`` the lane trains on the short channel, the
channel is swapped to the long one after lock, and ``retrain_us`` runs from the retrain
command to lock again.

The figures below are from ``python3 -m benches.train --channel long --ppm 200 -200`` (the same
with ``--channel short``, and ``--case retrain --channel long``) on commit 2fcd574 and, for
comparison, on commit e05c6de, model time, with the seed of 1 and no noise. The specification
allows 100 us for training and 40 us for retraining, and the design aims at 30 us and 20 us.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - +200 ppm
     - -200 ppm
     - boost, +200
     - boost, -200
   * - training, long channel
     - 28.06 us
     - 28.04 us
     - 5
     - 4
   * - training, short channel
     - 29.11 us
     - 28.03 us
     - 4
     - 1
   * - retraining, short to long channel
     - 16.28 us
     - 16.31 us
     - 5
     - 4

Each phase of the long channel's training at +200 ppm took the time below. On e05c6de the
training took 42.2 us on both channels, because the waits are counts of words that do not
depend on the line, and the retrain 26.8 us.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 48

   * - State
     - e05c6de
     - 2fcd574
     - Change
   * - BIAS
     - 2.02 us
     - 2.02 us
     - none; the bias wait belongs to the analog start-up, which the model does not hold
   * - CAL
     - 13.40 us
     - 9.75 us
     - 4 counted words a decision in place of 8
   * - WAIT_DATA
     - 0.30 us
     - 0.24 us
     - the check's 4 words
   * - ACQ
     - 6.15 us
     - 4.10 us
     - integral gain 2^-7 in place of 2^-8, the end tested from word 256 in place of 768
   * - SEARCH
     - 20.09 us
     - 11.68 us
     - 8 words of relock in place of 32, a scan of +-8 codes in place of +-12, and 1 word of
       settling at each step in place of 2
   * - LOCK
     - 0.26 us
     - 0.26 us
     - none

Acquisition ends on the first pair of windows whose means agree, so it takes 512 or 640 words
(4.1 or 5.1 us), which is the spread between the runs above.

The trained result is as good as before. The margins of the scan at each boost code are listed
below. The chosen code has the widest margin in every run, and the widest margins are as wide
as on e05c6de or one to two codes wider. A code whose crossing is wider than the scan reads 15 on 2fcd574, so only codes 0 and 1
read differently.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Margins at boost 0 to 7 (codes), chosen boost
   * - long channel, +200 ppm, e05c6de
     - 7, 11, 21, 25, 27, 27, 25, 24; boost 4
   * - long channel, +200 ppm, 2fcd574
     - 15, 18, 23, 26, 28, 29, 27, 25; boost 5
   * - long channel, -200 ppm, e05c6de
     - 7, 13, 22, 25, 26, 26, 27, 25; boost 6
   * - long channel, -200 ppm, 2fcd574
     - 15, 20, 22, 28, 29, 28, 27, 27; boost 4
   * - short channel, +200 ppm, e05c6de
     - 29, 30, 30, 29, 29, 28, 27, 26; boost 1
   * - short channel, +200 ppm, 2fcd574
     - 28, 29, 30, 30, 31, 27, 29, 27; boost 4
   * - short channel, -200 ppm, e05c6de
     - 28, 30, 30, 29, 28, 26, 27, 26; boost 1
   * - short channel, -200 ppm, 2fcd574
     - 28, 30, 29, 30, 30, 29, 28, 27; boost 1

The calibration counts half as many bits a decision. Without input offset and noise the trims
are 31 at every boost code on both commits, and with the 40 mV input offset of the case
``trim_reload`` they are 5, 5, 6, 6, 6, 6, 6, 7 on both (the case run alone on each commit), so
the offset residuals are the same.

In the transistor lane
----------------------

``make lane-live CHANNEL=long`` (or ``short``) runs this logic in Icarus inside the whole
transistor lane, where the lane bench holds the trained codes in static sources. It is a long run
outside CI. The command first makes the corner's block runs and trains the logic on the model at
0 ppm as the lane bench does (``CORNER=tt`` by default). It then builds the lane bench's deck
with one ``d_cosim`` instance (``simulation="ivlng"``) in place of the code sources, and
compares the words that the logic receives with the bits sent. The run folder is
``build/lane_live/``, and the record of the run is written to
``doc/sweeps/lane_live_CHANNEL_CORNER.csv`` (``_PPMppm`` is added for a frequency offset), a
failure too. ``PPM=200`` stretches the transmitter's bit period by 200 ppm, and ``WORDS`` sets the
number of compared words (64 by default, 1024 bits).

The logic sits in ``benches/lane_live_top.sv``, a wrapper that holds ``rx_logic`` with its
register port tied off, so that the ``d_cosim`` instance has one input vector (``clk250``,
``clk_cfg``, ``rst_n`` and the 16 lines) and one output vector (``boost``, ``offset``, ``pid``,
``pie``). The bridges stand only where the logic meets the lane:

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Connection
     - Element
     - Setting
   * - ``clk250`` and the 16 lines into the logic
     - ``adc_bridge``
     - threshold at vdd/2 (``in_low`` = ``in_high``, so no unknown state), 1 ps delay, plus up
       to one time step (20 ps) at which the crossing is seen
   * - logic
     - ``d_cosim``
     - 100 ps from a clock edge to its outputs
   * - codes into the lane
     - ``dac_bridge``, then 100 ohm into each code input
     - 0 V and vdd, 100 ps edges
   * - ``clk_cfg``
     - ``d_osc``
     - 50 MHz, 1 ps delays
   * - ``rst_n`` of the logic
     - ``d_source``
     - high at 0, asserted at 0.5 ns, released at 6 ns with the lane's own reset

The lane keeps its own ``rst_n`` source of the lane bench. The deck sets ``xtrtol=7``, because
ngspice lowers the transient tolerance ``trtol`` from 7 to 1 in any deck with XSPICE devices,
and the lane bench runs at 7.

The logic does not train in the transistor lane, which would take about 40 us of lane time. The
trained state is loaded by hierarchical assignment in the wrapper, which is part of the bench and
not of the product RTL. Once ``clk250``'s reset synchroniser has released, on the next falling
edge of ``clk250``, the wrapper sets the sequencer to MISSION with the trained boost and that
boost's trim, all eight trims of the calibration table, and the CDR's phase accumulator to the
circular mean of the trained phase (``pid_mean``) with ``pid`` and ``pie`` = ``pid`` + 16 from
it. Unlike the lane bench, which runs the ``pid`` and ``pie`` that the logic ended its training
on, the live lane does not yet start from the logic's final code, so its first ``pid`` (the
whole part of the mean) can differ from it. The integral path starts at 0, the trained value at
0 ppm. From then on the logic runs by itself: the CDR tracks, the codes move one step a cycle,
and the PRBS checker finds the pattern on its own. The wrapper writes every word (data, edges,
codes, state, checker) to ``words.csv`` in the run folder.

The received bits are the logic's own 16-bit data words, oldest bit first, from the first word
16 ns after the lane bench's first compared word (72 ns, once the CTLE has settled, or the
channel delay and 8 ns of settling where that is later). One alignment with the PRBS7 period holds for the whole run, so a
bit that the clock recovery slips counts as errors from there on. As a second view the logic's
PRBS checker counts its own errors from its lock, which needs 8 clean words. A run passes with
no error, the checker locked with no error and no loss of lock, and the logic in MISSION in
every compared word. The record holds one row a word (word, time, ``pid``, ``pie``, errors so
far and the checker's errors so far) and ends with a summary or the failure.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 14 14 28

   * - Run
     - Errors
     - Bits
     - Checker
     - ``pid``
     - Trained codes
   * - long channel, 0 ppm
     - 0
     - 1024
     - 0 errors, locked from word 7
     - 60 to 63
     - boost 4, every trim 31, ``pid`` 61 (mean 61.01)
   * - short channel, 0 ppm
     - 0
     - 1024
     - 0 errors, locked from word 5
     - 15 to 19
     - boost 1, every trim 31, ``pid`` 16 (mean 16.47)
   * - long channel, +200 ppm
     - 0
     - 1024
     - 0 errors, locked from word 7
     - 61 to 4, across the wrap
     - as at 0 ppm

The runs above are transistor level with the LA extracted from its layout, at tt, with the
logic in Icarus, made by ``make lane-live CHANNEL=long`` and ``make lane-live CHANNEL=short`` on
commit 71dc64b, side by side on two cores. Their records are ``doc/sweeps/lane_live_long_tt.csv``
and ``doc/sweeps/lane_live_short_tt.csv``. Each logic stayed in MISSION and its CDR moved ``pid``
over 3 (long) and 4 (short) codes about the trained code, with ``pie`` at ``pid`` + 16 throughout.
The 16 lines kept at least 2.08 ns of setup and 1.88 ns of hold to ``clk250`` while the codes
moved. Each deck ran 584 ns of lane time (1168 bits) in 27 minutes of wall time, and each whole
run took about 48 minutes with signoff's preparation, the block runs and the training. A run of
1024 bits proves no low error rate.

The +200 ppm run (``make lane-live CHANNEL=long PPM=200`` on commit 057f985, record
``doc/sweeps/lane_live_long_tt_200ppm.csv``) starts from the codes trained at 0 ppm with the
integral path at 0. Over the 520 ns of compared words the transmitter drifts by 104 ps (6.7
codes), and ``pid`` followed it from 61 through the wrap to 4, a span of 9 codes with the
dither. The proportional path carried the drift: the integral path rose to 256 of the 1678 that
200 ppm needs (0.1 code a word), so a longer run would show it settling.

Logic bench
-----------

``make logic`` runs the logic bench, and the command bench ``logic`` of the sign-off
configuration runs the same script once. The bench closes the loop around the model: at each
``clk250`` cycle it reads the codes from the logic, steps the model by 8 UI and drives the 16
lines for the next rising edge. It prints ``cases`` and ``failures``. A case fails on any
failed check in it and counts as one failure.

The bench first makes the typical corner's block runs, as the model bench does, and runs its
cases on the parameter file that they write in its run folder, so the cases see the lane of
the same commit. A stored parameter file holds the lane of the commit that wrote it, and a
comparison with the current block runs would cost the same runs and only report that the file
is stale. The command bench therefore has the model bench's cells, and ``make logic`` runs it
through signoff at tt (``signoff sim signoff/lane.toml logic --corner tt --out build/logic``).
Outside signoff the bench stops unless ``LOGIC_PARAMS`` names a parameter file, which it then
takes and names in its log. Inside a signoff run a ``LOGIC_PARAMS`` setting stops the bench, so
that the rows are never judged on a stored file. The training cases require a margin of 24 codes at the chosen boost
on the long channel, which was read from the scan at 0 ppm on the parameters of ``make params``
(``tests/cases/params_tt.json``). Block runs that give narrower margins fail those cases.

The logic is compiled once, and the cases run in six fixed groups side by side, each an Icarus
run with its own ``results.xml`` and ``sim.log`` in ``group1`` to ``group6`` of the run folder.
Each group selects its cases by their whole names. A group that crashes or writes no results,
or a case that is missing or run twice, fails the bench. On commit 2fcd574 the whole bench,
block runs and 24 cases, took 3.5 minutes of wall time and 9.2 CPU minutes
(``signoff sim signoff/lane.toml logic --corner tt`` under ``/usr/bin/time``, one run on a
machine shared with other runs), and it printed ``cases = 24`` and ``failures = 0``. With
the six groups it took 205 s in the sign-off run of commit 3ea2eac, beside the flow.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - What it checks
   * - ``train_long_plus``, ``train_long_minus``, ``train_long_zero``
     - long channel at +200, -200 and 0 ppm: PRBS lock within 100 us of reset, no fail code,
       cal_fail clear, offset equal to the trim of the chosen boost, ``pie`` = ``pid`` + 16,
       no PRBS error after lock, the integral path held in the search within 50 (3 % of
       200 ppm) of the far end's offset, and a margin of at least 24 codes at the chosen boost
       (26 at 0 ppm, less one code that the interpolator's steps cost at 200 ppm and one of
       spread)
   * - ``train_short_plus``, ``train_short_minus``
     - the same on the short channel
   * - ``cal_out_of_range``
     - an input offset of 0.12 V at the LA input, beyond the DAC: cal_fail set, every trim kept
       at an end code, no calibration time-out, training goes on
   * - ``cal_live_data``
     - the far end sends from reset: calibration retries at least twice, no trim other than 32
       is kept, and the time-out sets cal_fail and the calibration code and stops in FAIL
   * - ``idle_then_late_far_end``
     - 1 mV rms noise on an idle line after the trim: no acquisition for 10 us, then training
       once the far end sends
   * - ``steady_zero``
     - a steady 0 in mission: no PRBS lock and no boost search on it, mission left, and lock
       again when PRBS7 returns
   * - ``zeros_during_search``
     - a steady 0 for 5 us in the middle of the boost search: the search starts again once
       data returns, no boost code scores the full margin, and the lane locks
   * - ``payload_and_prbs31``
     - payload after lock sets prbs_lost and keeps mission; after a change to PRBS31 the
       checker relocks with the PRBS31 bit set, with no retrain at +200 ppm
   * - ``retrain``
     - a silent far end in mission restarts at acquisition with the integral path cleared and
       locks again without calibration; a swap from the short to the long channel and the
       retrain command lock again within 40 us, starting at acquisition
   * - ``no_word_clock``
     - clock-present bit set while ``clk250`` runs and clear after it stops; from reset with no
       ``clk250`` the status reads without X and the watchdog fires by 130 us
   * - ``trim_reload``
     - with a 40 mV input offset the trims differ between boost codes, and after every boost
       change outside calibration the DAC code equals that code's trim
   * - ``reset_outputs``
     - no X or Z on any output, every register address included, while reset is asserted and
       for 4 us after its release
   * - ``error_count``
     - 80 single bit errors, 8 words apart, count 80 on PRBS7 and again on PRBS31 with lock and
       mission kept, and the clear command sets the count to 0
   * - ``watchdog_after_retrain``
     - the watchdog fires without ``clk250``; once it runs, the retrain command clears the bit
       and it stays clear when mission is reached
   * - ``retrain_bound``
     - long channel at -600 ppm, beyond the frequency limit: FAIL within 100 us of reset with
       fail code 9, 3 retrains counted and 4 waits for data
   * - ``idle_noise_loss``
     - 1 mV rms noise throughout, the far end idle after lock: mission left for CAL within 3 us,
       calibration passes and the lane waits for data, and lock again within 40 us of the far
       end's return
   * - ``retrain_in_calibration``
     - 1 mV rms noise and live data from reset: the command in BIAS starts calibration 2 us
       later, the command in CAL restarts its 30 us time-out, and the command after that
       time-out, with the far end idle, calibrates again with cal_fail and the fail code
       cleared, then trains
   * - ``retrain_during_trim``
     - a retrain command while code 7 is trimmed: calibration restarts at code 0, and a
       calibration whose boost moved returns no result
   * - ``trim_kept_for_its_code``
     - with a 40 mV input offset, the synchronised retrain command is pulsed so that the boost
       steps on the decision cycle of the check at a code whose result differs from the trim
       below it: no trim changes
   * - ``track_plus_300``, ``track_minus_300``
     - long channel at +300 and -300 ppm: the checks of the training cases, then 20 us of
       mission with PRBS lock held, no error, no retrain, and the integral path's mean over
       the last 4 us within 50 of the far end's offset

Design notes
------------

Each note gives what failed on the model at the typical corner, its cause and its fix, and
names the bench case that covers it. Every case named failed on the logic before the fix and
passes after it, except ``train_long_zero``, the 0 ppm reference for the margins.

Unsettled integral path at the boost search
  At +200 ppm the integral path held -928 of the 1678 that the offset needs after the 512 words
  of acquisition, and it kept moving by up to 150 during the search. The scan margin at the
  chosen boost fell from 29 codes at 0 ppm to 24 at +200 ppm and 26 at -200 ppm. The integral
  gain of 2^-10 has a time constant of 512 words, so 512 words cannot settle it. Acquisition now
  holds the integral path while the phase is found, runs it at 2^-8 until its mean has settled,
  loads that mean, and holds it through the search. The margins are now 28 and 29 codes at +200
  and -200 ppm, with boost 4 at both and at 0 ppm (``train_long_plus``, ``train_long_minus``,
  ``train_long_zero``). With the LA's limited delay and output pole in the parameters
  (tests/cases/params_tt.json of commit 70af3a6), whose limited edges are slower, the scan gives
  26 codes at 0 ppm and 28 and 27 at +200 and -200 ppm, boost 4 in all three, and the cases'
  0 ppm reference is 26.

Each bit error counted three times
  80 single errors counted 240 on PRBS7 and on PRBS31, because the self-synchronising checker
  sees each received error again at both taps. Once locked, the checker now compares against a
  free-running generator, and 80 errors count 80 (``error_count``). The count gained a clear.

Watchdog bit stuck after a retrain
  The bit was only cleared by a reset, so it stayed set after a retrain command had reached
  mission. The retrain command now clears it (``watchdog_after_retrain``).

Endless retraining near the frequency limit
  At -300 ppm the lane retrained every 24.5 us and never stopped, because the limit was tested
  in ACQ and MISSION only and each retrain restarted every time-out. Retrains after a loss are
  now bounded at 3, the limit is tested in every tracking state, and at -300 ppm the lane stops
  in FAIL with fail code 9 within 24 us of reset (``retrain_bound``). The limit has since been
  raised to 450 ppm, so that the lane tracks +-300 ppm, and the case runs at -600 ppm.

Trim written to a code that was not calibrated
  A retrain command whose boost step fell on the decision cycle of the check wrote the result
  of one code into the trim of the next code down. The write now waits for the boost to be the
  calibrated code (``trim_kept_for_its_code``).

Idle line with noise taken for a signal
  With 1 mV rms of noise on an idle line after lock the lane stayed in MISSION with the checker
  unlocked, because noise keeps toggling the slicers and the quiet detector never fires.
  Strays now detect the loss, and the lane calibrates again on the idle line and retrains when
  the far end returns (``idle_noise_loss``).

Retrain command lost in calibration
  A retrain command in BIAS or CAL was dropped, and one after a calibration time-out went to
  WAIT_DATA with cal_fail still set and the trims at their reset value. The command is now
  taken in every state and calibrates again where calibration has not finished
  (``retrain_in_calibration``).
