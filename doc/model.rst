Link model
==========

The link model stands in for the lane wherever a transistor run would be too long: the logic
trains on it under cocotb, and it gives the BER estimate. Every number in it comes from block
runs at the same corner, so a model at ss has the ss CTLE, LA, slicer, DAC and interpolators.
The lane benches then run the whole transistor lane on the codes that the logic found on the
model and compare the two.

The model imports the channel and its own modules and nothing from ``benches/``. The eye and
bit comparison (``model/eye.py``) and the Gray codes (``model/codes.py``) are the model's, and
``benches/measure.py`` and ``benches/bench.py`` take them from there. The lane deck's clock start
and reset release are held in ``model.bitwise`` beside the bench's own, and a test holds the
two equal.

Parameters
----------

A corner run of ``benches/corner.py`` (the model, lane and lane_short benches) first runs the
block runs below and writes their results to ``params.json`` in its run folder.
``model.bitwise.load_params`` reads such a file and fails on a missing entry, a wrong shape, a
non-finite value or a file that is not JSON. The format is version 3. A file of version 1 has
no CTLE stage curves and one of version 2 no limited LA delay and output pole; both still load,
but any LA output from them (the eyes, the bit-by-bit lane) fails with a message that names the
missing block run.
``make params`` runs the model bench at tt and copies its file to ``tests/cases/params_tt.json``,
which the logic bench uses.

============================  ==========================================================
Block run                     Result in the parameter file
============================  ==========================================================
Front end AC, 8 boost codes   CTLE output and first-stage output over pad voltage, LA
                              response, input impedance, transmitter pad capacitance
                              (``ac``), with the four slicers as the LA's load
LA static transfer            LA output against LA input (``la_static``)
LA crossing delay             the chain into four slicers on a 1 GHz square wave of 60 ps
                              edges at 360 mVppd: the limited chain's crossing delay
                              over the model's linear path (``la_delay.limited_delay_s``),
                              and the single pole that the limited output settles with and
                              the delay after it (``output_tau_s``, ``output_delay_s``)
CTLE static transfer          each CTLE stage's output against its input at every boost
                              code (``ctle_static``), swept over +-0.8 V differential
DAC operating points          step in V a code at the LA input and the input at code 32,
                              per boost code (``dac``), read at codes 0, 32 and 63
Slicer ramps                  aperture delay and input offset (``slicer``)
Interpolator code sweep       rising-edge phase of clkd, clkdb, clke and clkeb at every
                              code, the code latency (``pi``), clk250 against clkd
                              (``word``)
============================  ==========================================================

The interpolator sweep runs the lane's own clock tree (both interpolators, the four slicers, the
demuxes and the divider, cut out of ``lane_rx`` with the lane's decap), fed through the same package
model as the lane deck. The other block runs take an ideal supply (Design notes, Supply and
package). Bench logic senses clkd without loading it and
steps pid one code every three clkd periods, with pie 16 codes ahead, as the logic's clk250 domain
would drive them. Each Gray bit reaches its pin through 100 ohm 200 ps plus 12 ps a bit after the
clkd edge that launches it, so the bits of a code spread over 60 ps. Because every code is
launched at one phase of the interpolators' own clocks, it shows on each output a fixed number of
edges after its launch. That number is taken from each piece's first step, before which the
start-up code stands still, as the first edge that moves later by a quarter of a nominal code.
At tt the weights switch within about 100 ps before a rising crossing of clkd and clke, so that
edge moves by part of the step, and the edge before the next code shows can move early by a few
ps. Each code is therefore read on the edge after the one that first shows it, which is a whole
edge away from both. The sweep is cut into two pieces that run side by side, codes 0 to 32 and 32
to 64 (the wrap back to code 0), each from its own start-up with its first code standing. Every
code is read after a one-code step, so a piece's first code is read where the other piece ends
on it. The latency in the parameter file is the median time from a code's arrival to the clkd (or
clke) edge that first shows it, less half a period, and the model applies a code from the first
edge at least that long after it arrives.

The slicer deck drives one slicer with a differential ramp across its clock edge, rising in
even cycles and falling in odd ones, at a range of delays. The delay at which the decision
flips, averaged over both ramp directions, is the aperture delay, and half their difference
times the ramp's slope is the offset. All four slicers are the same cell clocked through the
same kind of driver, so they share the figure. It is the mismatch-free offset (under 0.1 mV),
and the offsets of a real lane are spread as the next section gives.

The CTLE static transfer drives every boost code's pair of stages from one swept source. The
first stage sits at the pads' common mode. The second sits at the first stage's output common
mode from the front end's operating point and is loaded by the offset DAC at code 32. At tt the
slope of each curve at zero agrees with the AC response's DC gain to 0.2 %, and both stages
limit at about +-0.5 V (0.46 V at code 7). The run costs about 9 CPU seconds.

Slicer offsets
--------------

The slicer's own offset is measured with the kit's mismatch by the slicer_offset bench
(``benches/slicer_offset.sp``), 20 samples at tt. The deck holds one slicer with the last two
stages of the interpolator's output driver and the edge clock's 15 fF of wire, driven at the
LA output common mode through two resistors of the LA output cell's load. Each probe is a
1.8 ns transient from the operating point that reads the StrongARM outputs on the second
evaluation, and the flip is bisected between +-100 mV to 0.05 mV in 14 probes. The post
script ``benches/slicer_offset.py`` checks that the decisions flip once, and prints the offset
as the model adds it at the slicer's input (the flip with its sign turned). The 20 samples
cost about 55 CPU seconds.

===================================  ==============================================
Figure at tt, 20 samples             Value
===================================  ==============================================
Offset sigma                         14.6 mV
Offset mean                          4.5 mV
Range over the samples               -20.7 to +31.0 mV
Mismatch-free offset                 -0.02 mV
===================================  ==============================================

These figures are from ``signoff sim signoff/lane.toml slicer_offset --corner tt`` at commit
92cccbe (``--samples 0`` for the mismatch-free run).

The model bench runs the same deck and reads it as the post script does, at its own corner.
Because a command bench builds its decks from the corner's header, it writes a copy of that
header for each seed, with the mismatch sections of the MOS, resistor, capacitor and HBT
libraries (``mos_ff_mismatch``, ``res_bcs_mismatch`` and so on at ff) and ``.option seed=N``
for seeds 1 to 20, exactly as ``signoff sim signoff/lane.toml slicer_offset --corner ff``
writes them. A header without one of the lines it replaces fails the bench. At ss seed 3
leaves the StrongARM 0.28 mV apart at the read for a probe 0.05 mV from the flip, because it
regenerates slowly at 105 C, which the post script refuses. The model bench drops such a probe
when the decided probes still bracket the flip to 0.5 mV with it inside, and fails otherwise.

===================================  ========  ========  ========
Slicer offset, 20 samples            tt        ss        ff
===================================  ========  ========  ========
Sigma (mV)                           14.58     15.56     14.07
===================================  ========  ========  ========

The figures are from the model bench's mismatch runs in ``make bathtub-plot`` at 2274626 (the
same sigmas at 99ca14a and e79406f). Seeds
1 and 2 at ff give the same offsets as signoff's slicer_offset run at ff (-3.442 and
+31.177 mV), and 20 seeds at tt give its 14.6 mV.

The model takes one offset for each slicer, so a study case can set them apart.
``python3 -m model.params --slicer-offsets-mv 0 0 43.7 -43.7 IN OUT`` writes a copy of a
parameter file with e0 at +3 sigma and e1 at -3 sigma, and ``python3 -m benches.train --params
OUT --channel long --ppm 0`` trains the logic on it. The table below compares it with the same
training on ``tests/cases/params_tt.json`` as committed at 1ee49fc, both with seed 1.

===================================  ===================  ===================
Training at tt, long channel, 0 ppm  Offsets 0            e0 +43.7, e1 -43.7 mV
===================================  ===================  ===================
Boost code picked                    4                    4
Edge margins by boost code 0 to 7    7 12 21 28 29 28     7 12 21 28 29 28
                                     26 27                27 27
Data phase, circular mean (code)     49.59                49.92
Training time                        34.46 us             34.45 us
===================================  ===================  ===================

The sampling point moves by 0.33 of a code (5.2 ps), about the CDR's own dither. An offset of
43.7 mV moves the crossings of the model's LA output (long channel, boost code 4, PRBS7) by
1.1 ps, early on rising edges and late on falling ones for a positive offset, because the LA
output crosses zero at about 29 mV/ps. The shift is from ``model.link.crossing_shift`` on the
block runs of the model bench at 53a49b4 named under Eyes. Either figure is well under the
10 ps at which the latch pair would need enlarging.

Bit-by-bit model
----------------

``model.bitwise.Lane`` has the lane's interface. Each ``step(boost, offset, pid_gray,
pie_gray)`` is one clk250 period with the codes that the logic presents at its rising edge, and
returns the 16 lines in the order of ``model.bitwise.LINES`` (the lane's port order, the same
as ``benches.bench.WORD_LINES``) as the logic reads them at the next rising edge.

The LA input is a sum over the last 128 bits sent,

.. math::

   v_{in}(t) = \sum_{j=0}^{127} a_{n-j}\, p_b(t - t_{n-j}) + v_{dac}(b, c) + v_{os},

where a is +1, -1 (or 0 on an idle line), t_k is the transmitter's crossing into bit k
(1 ns + k UI, with the UI shortened by ppm), and p_b is the pulse response of channel, pads, CTLE
at boost b and the LA's normalised response. p_b is computed once per channel and boost code by
an inverse FFT and kept on a grid of 1/32 UI, so a step costs a few dot products (about 0.4 ms).
The DAC adds its measured step times (c - 32) plus its value at code 32, and v_os is the input
offset of the failed-calibration case. The LA's static curve then gives the LA output, and each
slicer decides on the sign of that output plus its own offset (given in V at the slicer's
input).

With the CTLE stage curves in the parameter file, the sum gives the first stage's input
instead, with p_b the pulse response of channel, pads and the first stage's normalised
response. Its curve, the second stage's normalised response as FIR taps, its curve and the
LA's taps then follow on the same grid of 1/32 UI, over as many earlier points as the taps
reach (about 8 ns), and the LA input at each instant is interpolated from that grid. A step
then costs about 1.2 ms on the short channel. The taps are scaled to unit sum, because the
response below the AC sweep's first point (10 MHz) is held flat and leaves a slow tail of
under 1 %.

The LA's taps carry the limited delay: a limited cell switches its feedback pair and its inner
nodes settle from the rail, so the limited chain crosses about 0.1 ns later than its linear
response does (design notes, LA output crossing late when limited), and a delay before the
static curve gives the same decision as one after it. The LA output waveform of the eyes is the
linear response, the static curve, a single pole of the limited output (about 0.1 ns) and the
delay after it, both fitted to the same square wave: the pole's time constant is the one whose
limited square wave, moved to the transistors' crossings, is nearest theirs in rms. The
bit-by-bit lane decides on signs at the sampling instants and takes the pole only through its share of
the crossing delay.

The sampling instants follow the clocks of the transistor lane. The I clock rises at
100 ps + n ns. clkd rises at that time plus the table phase of the data interpolator's code,
unwrapped as the code turns, so a drifting code adds or drops a clkd edge as the lane does.
d1 samples on clkdb, e0 on the first clke edge after clkd and e1 on clkeb, each plus the
aperture delay. A code takes effect on the first edge at least its latency after it arrives,
0.2 ns after clk250's rising edge.

The demux shifts each slicer's decision in on the data clock and loads four of them at once.
The word that the logic reads at a clk250 rising edge holds the four clkd cycles up to the one
that made the previous rising edge, oldest in line 0. The clkd edge that makes clk250's first
rising edge after reset is taken from the interpolator sweep, so the model's clk250 edges fall
on the transistor lane's.

==================  =====================================================================
Option              Meaning
==================  =====================================================================
channel             "short" or "long"; ``set_channel`` swaps it at once
ppm                 transmitter against the I/Q clock
slicer_offset_v     added offset of d0, d1, e0 and e1, V at each slicer's input
input_offset_v      offset at the LA input, beside the DAC
noise_v, jitter_ui  rms noise at the pads (white to 2 GHz, referred through the chain) and
                    rms random jitter of each sampling instant, both from ``seed``
pattern             prbs7, prbs31, idle, zeros or payload; ``set_pattern`` changes it from
                    the next bit that the transmitter sends
==================  =====================================================================

Eyes
----

``model.link.eye_at`` gives the model's eye at the CTLE output or the LA output over a
repeated pattern. Each stage is its normalised linear response followed by its static curve:
the first CTLE stage from the pads, the second from the first stage's output (the CTLE's
response over the first stage's), then the LA. Each filter is one FFT over two periods of the
pattern, which is exact for a periodic waveform.

==============================  =================  =================
Model eye at tt, PRBS7          Straight curves    Stage curves
==============================  =================  =================
CTLE, short channel, code 1     1320 mVppd         921 mVppd
CTLE, long channel, code 4      375 mVppd          366 mVppd
LA, either channel              1027 mVppd         1027 mVppd
==============================  =================  =================

The figures are from the block runs of ``signoff sim signoff/lane.toml model --corner tt`` at
53a49b4, whose run stopped after them in the interpolator code sweep. Straight curves keep each
stage's slope at zero. The transistor lane gave 848 mVppd at the CTLE output on the short channel
in the CI run of 7df9fdc, on earlier cells.

BER estimate
------------

``model.statistical.ber_estimate`` takes a Lane at its trained codes and gives log10 of the bit
error rate of the two data slicers. The LA input is evaluated at each data sampling instant over
one PRBS7 period, which holds every ISI pattern that PRBS7 makes at that phase. The noise is
1 mV rms at the pads, white up to the bit rate and referred to the LA input through the chain,
and the sampling instant spreads by 0.02 UI rms in a Gaussian over +-8 sigma. Each slicer decides on the LA input against its own threshold, the
LA input at which the LA output plus that slicer's offset crosses zero. Each bit's error
probability is the Gaussian tail of its signed distance from that threshold over the noise,
averaged over the bits, the jitter and both slicers. It is an estimate under those assumptions. It holds no slicer noise, no
supply noise and no crosstalk.

``model.statistical.bathtub`` gives the same estimate against a sampling phase offset from
the lane's codes. Each data slicer's instant moves by the offset and keeps the bit that it
decides at offset 0, so the curve rises into the neighbouring bits past the eye's edges, and
the point at offset 0 is the estimate above. Each slicer's threshold comes from its own offset
in the lane (``slicer_offset_v``). ``model.statistical.slicer_bathtubs`` gives the curves of d0
and d1 on their own, and the bathtub is the mean of their rates. The sweep of ``make
sweeps-model`` leaves both slicers at the mismatch-free offset of the slicer ramps.
``model.statistical.bathtub_width`` takes the widest span of phases at or below a level (an
estimated BER of 1e-12 in the sweep), each edge interpolated linearly in log10 BER. On a clean
eye of rectangular 0.8 V bits with 0.02 UI rms jitter the width at 1e-12 is 0.7215 UI, against
1 - 2 x 0.02 x 6.94 = 0.7225 UI by hand (64/127 Q(6.94) = 1e-12 for PRBS7).

Bathtub with offsets
--------------------

The model bench prints ``bathtub_width_ui`` for the model_bathtub_width row. It takes the codes
of its own training at 0 ppm on the long channel, the slicer offset sigma of its own 20
mismatch runs (see Slicer offsets) and the BER estimate's noise and jitter. Each data slicer's
offset is set to its mismatch-free offset plus or minus 3 sigma, and the curves of d0 and d1 are
computed at both signs. Of the four pairs the one whose joint bathtub is narrowest at 1e-12 is
taken (``model.statistical.narrowest_signs``). The bench prints the sigma, each slicer's width
and centre at either sign, the chosen signs and the joint width before the figure.

=========================  ===============  ===============  ===============
Model bathtub, long        tt               ss               ff
=========================  ===============  ===============  ===============
Boost code, pid            5, 60            5, 52            5, 0
Offset at 3 sigma (mV)     43.7             46.7             42.2
Worse signs d0, d1         -, -             -, -             -, -
d0 width, centre (UI)      0.506, -0.058    0.503, -0.078    0.500, -0.018
d1 width, centre (UI)      0.506, -0.043    0.503, -0.052    0.500, +0.016
Joint width (UI)           0.4950           0.4814           0.4712
=========================  ===============  ===============  ===============

The figures are from ``make bathtub-plot`` at e79406f, which runs the block runs, the training
at 0 ppm and the mismatch runs of the model bench at each corner and writes
``doc/sweeps/bathtub_offsets.csv`` and the plot ``doc/bathtub_model.png``. The model bench in
the clean-clone CI runs of 4727694, 287d177 and 6253be8 printed the same joint widths. The run at 99ca14a,
whose logic carried a settle-word change that was taken out afterwards, trained pid 61 at tt and 1
at ff and gave 0.4967 and 0.4684 UI there. The sign barely matters:
+3 sigma gives each slicer about 0.007 UI more than -3 sigma, because the LA's static curve is
not quite odd.

The closure from 1 UI splits as below. Each term is the loss of the mean width of d0 and d1 as it
is added to the ones above it, and the last is the joint bathtub's loss against that mean.
``python3 -m benches.bathtub_study`` prints it from the runs of ``make bathtub-plot`` (here those
of e79406f).

==================================================  =======  =======  =======
Closure at 1e-12 (UI)                               tt       ss       ff
==================================================  =======  =======  =======
ISI, no noise and no jitter                         0.230    0.232    0.234
Random jitter, 0.02 UI rms                          0.256    0.256    0.256
Input noise, 1 mV rms at the pads                   0.005    0.005    0.006
Offsets at 3 sigma, worse signs                     0.003    0.004    0.003
d0 and d1 instants apart                            0.011    0.022    0.029
Joint width                                         0.495    0.481    0.471
==================================================  =======  =======  =======

The jitter costs 0.256 UI rather than the 2 x 6.94 x 0.02 = 0.278 UI of a clean eye, because
only the few PRBS7 patterns that set each ISI edge stand that close to it. The input noise is
2.6 to 3.0 mV rms at the LA input, against edges of the worst ISI pattern that cross at 570 to
790 mV/UI. On its own it would close about 2 x 7 x 2.8 / 600 = 0.065 UI, but next to the jitter
it adds only 0.005 to 0.006 UI. An offset of 44 mV at the slicer is about 1.8 mV at the LA
input, taken through the LA chain's small-signal gain at ss, 27.7 dB or x24 (la bench, clean-clone
CI run of f0b9649). Against those edges it moves each crossing by 0.002 to 0.003 UI, and next to
the jitter the offsets cost 0.003 to 0.004 UI.

The widest term after ISI and jitter is the data slicers' instants. d1 samples on clkdb, which
the data interpolator puts 16.6 ps less than half a period after clkd at pid 0 at ff (7.6 ps at
tt, 13.0 ps at ss), so d1's eye centre sits 0.033 UI from d0's and the joint bathtub is 0.029
UI narrower than the mean of the two. With the data clock at even duty the ff width would be
0.500 UI. The training picks boost 5 at every corner; at ff boost 4 would give 0.375 UI, near
the 0.370 UI that the longer training of 2274626 picked (Design notes, Bathtub at ff under
0.4 UI).

Failures and fixes
------------------

The model's four slicer offsets were the mismatch-free value from the slicer ramps, and no
mismatch run stood behind the edge slicers' offset. The slicer_offset bench now measures it
(see Slicer offsets).

On the short channel the model's CTLE eye was 1420 mVppd against 848 mVppd on transistors,
because the model's CTLE was linear while the first stage limits on the 0.39 V peak. Each
stage now limits on its own static curve, in the eyes of ``model.link`` and in the bit-by-bit
lane.

The BER estimate left out the slicer offsets that the bit-by-bit lane adds. It now takes each
data slicer's threshold at the LA input from its offset.

The model bench's BER estimate took one mismatch-free offset for every slicer and said
nothing about margin. The bench now runs the slicer mismatch deck at its own corner and prints
the bathtub width with each data slicer at 3 sigma (see Bathtub with offsets).
