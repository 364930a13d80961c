Link model
==========

The link model stands in for the lane wherever a transistor run would be too long: the logic
trains on it under cocotb, and it gives the BER estimate. Every number in it comes from block
runs at the same corner, so a model at ss has the ss CTLE, LA, slicer, DAC and interpolators.
The lane benches then run the whole transistor lane on the codes that the logic found on the
model and compare the two.

Parameters
----------

A corner run of ``benches/corner.py`` (the model, lane and lane_short benches) first runs the
block runs below and writes their results to ``params.json`` in its run folder.
``model.bitwise.load_params`` reads such a file and fails on a missing entry, a wrong shape, a
non-finite value or a file that is not JSON. ``make params`` runs the model bench at tt and
copies its file to ``tests/cases/params_tt.json``, which the logic bench uses.

============================  ==========================================================
Block run                     Result in the parameter file
============================  ==========================================================
Front end AC, 8 boost codes   CTLE output over pad voltage, LA response, input impedance,
                              transmitter pad capacitance (``ac``), with the four slicers
                              as the LA's load
LA static transfer            LA output against LA input (``la_static``)
DAC operating points          step in V a code at the LA input and the input at code 32,
                              per boost code (``dac``), read at codes 0, 32 and 63
Slicer ramps                  aperture delay and input offset (``slicer``)
Interpolator code sweep       rising-edge phase of clkd, clkdb, clke and clkeb at every
                              code, the code latency (``pi``), clk250 against clkd
                              (``word``)
============================  ==========================================================

The interpolator sweep runs the lane's own clock tree (both interpolators, the four slicers, the
demuxes and the divider, cut out of ``lane_rx``). Bench logic senses clkd without loading it and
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
same kind of driver, so they share the figure.

Bit-by-bit model
----------------

``model.bitwise.Lane`` has the lane's interface. Each ``step(boost, offset, pid_gray,
pie_gray)`` is one clk250 period with the codes that the logic presents at its rising edge, and
returns the 16 lines in the order of ``benches.bench.WORD_LINES`` as the logic reads them at the
next rising edge.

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

BER estimate
------------

``model.statistical.ber_estimate`` takes a Lane at its trained codes and gives log10 of the bit
error rate of the two data slicers. The LA input is evaluated at each data sampling instant over
one PRBS7 period, which holds every ISI pattern that PRBS7 makes at that phase. The noise is
1 mV rms at the pads, white up to the bit rate and referred to the LA input through the chain,
and the sampling instant spreads by 0.02 UI rms in a Gaussian over +-8 sigma. Each bit's error
probability is the Gaussian tail of its signed level over the noise, averaged over the bits, the
jitter and both slicers. It is an estimate under those assumptions. It holds no slicer noise, no
supply noise and no crosstalk.
