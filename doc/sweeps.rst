Sweeps
======

Transistor sweeps
-----------------

``make sweeps-lane`` runs the long transistor sweeps of the lane outside CI and records their
results, failures too, as small CSV files in ``doc/sweeps/`` and the LA output eyes as plots in
``doc/``. Every run is one ``signoff sim`` of a bench at one corner, in a folder of its own under
``build/sweeps/``, with one ngspice thread a deck. ``SWEEP_JOBS`` (8 by default) sets how many
job slots the runs share.

Most of the sweeps are built from two command benches of ``benches/sweep_lane.toml``, which
includes the crossed corners' configuration and through it ``signoff/lane.toml``:

============ ==============================================================================
Bench        Run
============ ==============================================================================
lane_train   the corner's block runs, then the logic trained on the model at 0 ppm on one
             channel; prints ``boost_code``, ``offset_code``, ``pid_code`` and ``pie_code``
lane_point   one lane deck on the codes given, with the compared words, the pattern
             (PRBS7 or PRBS31) and the first bit of the transmitter given; prints ``errors``,
             ``bits`` and, on PRBS7, the LA output eye
============ ==============================================================================

A sweep is not a bench, so one training serves all the points of its sweep at its corner: the
sweep reads the codes that lane_train printed and passes them to every lane_point run with
``-D codes=BOOST,OFFSET,PID,PIE``. A training is never shared between two sweeps. The crossed
corners and the short channel's eyes are whole runs of the lane and lane_short benches, with
their own block runs and training.

===================================== ================================================ ===========
File                                  Runs                                             CPU min
===================================== ================================================ ===========
``doc/sweeps/bathtub_transistor.csv`` a training at tt and at ss on the long channel,  194
                                      then lane_point at every pid offset from -12 to
                                      +12 codes, 40 bits a point (256 at offset 0)
``doc/sweeps/prbs31_long_tt.csv``     a training at tt, then four lane_point pieces of 68
                                      504 bits of PRBS31 side by side (2016 bits)
``doc/sweeps/lane_crossed.csv``       the lane bench at ss_cold, ff_hot_low, ss_bcs,   83
                                      ff_wcs and ss_high, 256 bits each
``doc/sweeps/offset_tt.csv``          the offset bench at tt, 100 mismatch samples     50
``doc/sweeps/eyes.csv`` and the four  the bathtub's offset 0 runs (long channel) and   32
``doc/la_eye_*.png`` plots            the lane_short bench at tt and ss, 256 bits each
===================================== ================================================ ===========

The bathtub moves the data interpolator by the offset from the trained pid, and the edge
interpolator follows it as the logic sets it (pie = pid + 16). The PRBS31 pieces follow the lane
deck's piece scheme: piece k's transmitter starts k x 504 bits into the PRBS31 stream, so its
window holds the bits that one long deck would compare k x 504 bits later. Their codes come from
a PRBS7 training, as in the lane bench. Each offset sample is read from the post log that the
offset bench leaves in the sample's folder (``residual_mv`` and ``pretrim_mv``).

Each CSV file begins with comment lines that give the command and commit of the run, the
corners, the channel, the bits a point and the trained codes, then the header row. The bits
column is the count that each run compared.

Failed runs
-----------

A row whose run failed has the status ``failed:`` and the reason, which is the last error line
of the run, and the sweep exits 1 once every run has ended. A run has failed when ``signoff sim``
ends with a code other than 0 or 1, when the command's log is missing, or when any figure that
the row needs is missing, not a finite number, or printed twice with two values. ``signoff sim``
also exits 1 when a figure misses a row's limit at that corner, which is a result and not a failed
run, so each bench's last figure is required as well: lane_point and lane_train print all their
figures at the end, and the lane and lane_short benches print ``sampling_offset_ui`` last.
Errors in a row whose status is ``ok`` are results of the lane and do not fail the sweep. Every
point of a failed training fails with the training's reason.

Job slots and cost
------------------

A training runs the two halves of the interpolator code sweep side by side for most of its time,
so it takes two slots. A lane or lane_short run takes one, although its block runs also run the
two halves side by side, for about its first four minutes of twelve, so at those times one deck
more than its slot runs for each lane run in its block runs. The offset bench takes half the slots and runs as many samples
side by side (``-j``). Trainings start first, then the lane benches and the offset bench, then the
points, the longest first.

The costs in the table above are estimates from trial runs at tt on this project's 8-core machine
while other runs shared it (CPU time of each run, user and system). The example command of A
smaller run (below), run on commit 60664cd, gave the trainings, the 4-word point and the offset
samples below. The 32-word point at tt and the 8-word point at ss ran before that commit on the
same lane deck
(``signoff sim benches/sweep_lane.toml lane_point --corner C -D codes=4,31,61,13 -D words=N``,
with the codes of the tt training).

=============================== =================================================
Run                             CPU minutes
=============================== =================================================
lane_train, long channel, tt    6.0 and 6.4 (3.3 and 3.5 minutes on two cores)
lane_point, long channel, tt    2.9 with 4 words, 8.9 with 32 words
lane_point, long channel, ss    4.0 with 8 words
offset bench, tt                1.4 for 3 samples
=============================== =================================================

A lane deck costs about 2.25 CPU minutes of start-up (measured with its words from 44 ns, where
they now begin at 72 ns, behind the CTLE's settling, which adds about 11 % to a deck) and 0.21 CPU minutes a word, and runs at ss about 5 % slower than
at tt. A lane bench is a training and a deck of 32 words, about 15.8 CPU minutes, against the
15.0 measured for the lane at tt (Design notes, Run time). Taking 6.6 CPU minutes a
training and 0.5 a sample, the whole sweep is about 430 CPU minutes, and a list schedule of
these costs on 8 slots, as above, ends it in about 58 minutes. The start-up makes a bathtub
point of 5 words cost 3.3 CPU minutes, so the bathtub, with 48 points at 5 words and two at 32,
is about 194 CPU minutes. At 16 words a point (a whole PRBS7 period) it would be about 310 and
the sweep about 71 minutes, which is why the bathtub compares 40 bits a point. Each run's wall
and CPU time are written to ``build/sweeps/jobs.csv``, and the sweep prints its total at the end.

The whole sweep (``make sweeps SWEEP_JOBS=8`` on commit 99ca14a, whose compared words begin at
72 ns) took 78.9 minutes and 472.5 CPU minutes for its 65 transistor runs on 8 slots, after
the model's sweep. The same command on commit e79406f took 58.6 minutes in all, the model's
sweep about 11 minutes of it with ``make bathtub-plot`` beside it, and 47.6 minutes and 343.8
CPU minutes for the 65 transistor runs. The uncommitted changes that the transistor sweep's CSV
files name are the model sweep's and the bathtub plot's own result files, written in the same
tree before the transistor runs began.

Results
-------

The results are those of ``make sweeps SWEEP_JOBS=8`` on commit e79406f. Every point of the
transistor bathtub is error-free from -12 to +12 codes at tt and at ss. One code is 1/32 UI, so
the error-free span is at least 0.75 UI at both corners, where the sweep's own range bounds it.
The run on commit 99ca14a, whose logic carried a settle-word change of the offset calibration
that was taken out afterwards (Design notes, Settle word sampled on the old code), trained pid 61
at tt and had 3 errors in 40 bits at +12 there. The four PRBS31 pieces gave 0
errors in 2016 bits. Over the 100 offset samples at tt the offset before trim has a mean of
-0.13 mV and a sigma of 8.42 mV, and the largest residual after trim is 1.85 mV, under the 2 mV
of the specification in every sample.

At the crossed corners ff_hot_low, ss_bcs, ff_wcs and ss_high the lane gave 0 errors in 256 bits
each, with eye heights of 941 to 1250 mVppd and widths of 0.77 to 0.88 UI, and the model's LA
eye within 2.6 to 7.1 % of the transistors'. The run at ss_cold failed in its interpolator code
sweep: the start-up code does not stand still over the three clkd edges before the first code
step, because through the package clke at ss_cold drifts up to 50 ns. That run is listed in
``signoff/pending``.

The LA eyes at tt and ss on both channels (``doc/la_eye_*.png``, ``doc/sweeps/eyes.csv``) come from
the bathtub's zero-offset runs and from lane_short runs of the same sweep: 1059 and 1072 mVppd
and 0.875 and 0.859 UI on the long channel, 1087 and 1125 mVppd and 0.969 and 0.922 UI on the
short channel, each over 256 bits with 0 errors. The model's sweep trained the logic 40 times
at each corner and channel (seeds 1 to 20 at +200 and -200 ppm) and locked every time, in 27.1
to 29.2 us.

A smaller run
-------------

The sweep's options choose fewer points, and ``--out`` and ``--doc`` keep the results away from
``doc/``. A run with any option other than ``--jobs``, ``--out`` and ``--doc`` marks its CSV
files as a trial. For example, one bathtub point of 4 words at tt, one PRBS31 piece of 4 words,
3 offset samples and one eye, on two slots::

    python3 -m benches.sweep_lane --jobs 2 --parts bathtub,prbs31,offset,eyes --corners tt \
        --offsets 0 --words 4 --eye-words 4 --pieces 1 --piece-words 4 --samples 3 \
        --eyes long_tt --out build/sweeps/trial/run --doc build/sweeps/trial/doc

Give a negative offset range as ``--offsets=-2:2``.
