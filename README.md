# flatgain_rx

flatgain_rx is a 2 Gb/s NRZ receiver lane in IHP SG13G2 1.2 V CMOS, from the pads to a 16-bit
word, for accelerator-to-accelerator links over board traces and copper cable. Its gain chain has
no inductor. A two-stage RC-degenerated CTLE sets the boost, and three limiting cells widen their
bandwidth with active feedback and negative-capacitance compensation. Clocking is half rate: two
CML phase interpolators turn 1 GHz I/Q clocks into a data clock and an edge clock, four StrongARM
slicers sample the LA output, and four 1:4 demuxes hand 16 lines at 250 MHz to the logic.

```
rxp/rxn - rx_term - ctle (2 stages) -+- la (3 cells) -+- slicer d0 - demux - d0[3:0]
                                     |                +- slicer d1 - demux - d1[3:0]
                        offset_dac --+                +- slicer e0 - demux - e0[3:0]
                                                      +- slicer e1 - demux - e1[3:0]
ckip/ckin/ckqp/ckqn -+- pi data - clkd/clkdb - d0, d1, demuxes, clkdiv - clk250
                     +- pi edge - clke/clkeb - e0, e1
iref - bias - every tail current
vdd - package (1 nH, 0.2 ohm) - decap (170 pF cmim, 146 pF behind 3.5 ohm rppd) - every block
```

## Results

Every figure below is from transistor-level netlists of every block, at the corners tt (1.2 V,
27 C), ss (1.14 V, 105 C) and ff (1.26 V, 0 C), and the worst corner is given. The lane configuration also holds ss_cold (ss, 1.14 V, 0 C, slow passives), the slowest corner of the CMOS logic, and the lane fails there: its interpolator does not start at ss_cold, so the lane cannot lock, the model bench and the lane bench stop in their code sweep, and every row that they print at ss_cold stands on the pending list. The CTLE, LA and offset rows hold at ss_cold. The rebuilt interpolator (unary weights, static registers on the I input clock) is described in the design notes under Phase interpolator and is not in the lane yet. The LA chain is
drawn (`layout/la.tcl`), and every run of signoff/lane.toml simulates it extracted from its
layout (capacitance only); the other blocks are their schematics. Rows marked extracted in the
Source column are judged on the extracted chain; signoff's own table calls every row of the lane
configuration "on the schematic", because the other blocks are. Each figure is from the bench
named in the last column, in the run of `.ci/run` (`signoff run signoff/la.toml` and
`signoff run signoff/lane.toml`) on a clean clone of the commit named beside it, whose cells and
benches are those of this tree. The lane trains itself: the logic (rtl/) trains on the
bit-by-bit model built from the same corner's block runs, at 0 ppm with the model's bits, clocks
and bulk delay aligned to the transistor deck, and the transistor lane runs on the boost, trim
and phases that it found. Rows not met or not built yet are listed in `signoff/pending`. That run took 23.8 minutes and
156 CPU minutes, within CI's budget of 30 minutes and 200 CPU minutes. With the fourth corner the clean-clone CI run of ce99e2c took 43.5 minutes and 296 CPU minutes, over that budget, and the pending list says so. The datasheet (`doc/datasheet.md`, written by `make datasheet`) gives every row at each corner, the long sweeps' results and the plots.

| Row | Limit | Result | Worst at | Source | Run |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 errors in 256 bits | tt, ss and ff | transistors, LA extracted | lane, 6253be8 |
| PRBS7 errors, short channel | 0 | 0 errors in 256 bits | tt | transistors, LA extracted | lane_short, 6253be8 |
| Eye height at the LA output, long channel | at least 150 mVppd | 1059 mVppd | tt | transistors, LA extracted | lane, 6253be8 |
| Eye width at the LA output, long channel | at least 0.5 UI | 0.859 UI | ss | transistors, LA extracted | lane, 6253be8 |
| Lane energy on the analog supply | at most 30 pJ/bit | 10.01 pJ/bit | tt | transistors, LA extracted | lane, 6253be8 |
| Model against transistors, eye height at the LA output | at most 20 % | 7.8 % | ff | model and transistors, LA extracted | lane, 6253be8 |
| Model against transistors, eye height at the CTLE output (project row) | at most 20 % | 0.7 % | ss | model and transistors, LA extracted | lane, 6253be8 |
| Model against transistors, CTLE eye height, short channel (project row) | at most 20 % | 0.4 % | tt | model and transistors, LA extracted | lane_short, 6253be8 |
| Model's data lines against the lane's (project row) | 0 | 0 lines | tt, ss and ff | model and transistors, LA extracted | lane, 6253be8 |
| Sampling point from the eye centre (stretch) | at most 0.15 UI | 0.053 UI | ff | model and transistors, LA extracted | lane, 6253be8 |
| Training from reset to PRBS lock, long channel, +-200 ppm | at most 100 us | 28.08 us | ff | model | model, 6253be8 |
| Training from reset to PRBS lock, short channel, +-200 ppm | at most 100 us | 29.10 us | tt | model | model, 6253be8 |
| Retraining after a channel swap (stretch) | at most 40 us | 17.38 us | ss | model | model, 6253be8 |
| BER estimate, long channel, 1 mV rms and 0.02 UI rms (stretch) | log10 at most -12 | log10 -199.6 | ff | model, an estimate | model, 6253be8 |
| Bathtub width at 1e-12, long channel, each data slicer at 3 sigma of its mismatch runs | at least 0.4 UI | 0.4712 UI | ff | model, an estimate | model, 6253be8 |
| Logic bench failures | 0 | 0 of 24 cases |  | RTL in Icarus | logic, 6253be8 |
| LA gain | at least 20 dB | 27.7 dB | ss | extracted | la, 6253be8 |
| LA -3 dB bandwidth | at least 1.6 GHz | 2.07 GHz | ss | extracted | la, 6253be8 |
| LA -3 dB bandwidth, the chain alone into the slicers (signoff/la.toml) | at least 1.6 GHz | 2.11 GHz | ss | extracted | la of signoff/la.toml, 6253be8 |
| LA peaking | at most 1.5 dB | 0.30 dB | ff | extracted | la, 6253be8 |
| LA limited swing | at least 300 mVppd | 908 mVppd | ss | extracted | la, 6253be8 |
| LA margin above saturation, tails and feedback and negative-capacitance pairs (project row) | at least 50 mV | 79.0 mV | ss | extracted (node voltages), with saturation replicas | la, 6253be8 |
| CTLE boost, lowest code | at most 3 dB | 0.63 dB | ss | schematic | ctle, 6253be8 |
| CTLE boost, highest code | at least 12 dB | 16.7 dB | ff | schematic | ctle, 6253be8 |
| CTLE boost steps that do not rise | 0 | 0 | every corner | schematic | ctle, 6253be8 |
| CTLE tail margin above saturation (project row) | at least 50 mV | 66 mV | ss | schematic | ctle, 6253be8 |
| Interpolator INL, rising edges of both interpolators' outputs | at most 15 deg | 7.79 deg | tt | schematic | model, 6253be8 |
| Interpolator steps that do not advance | 0 | 0 | tt, ss and ff | schematic | model, 6253be8 |
| Clock edges gained or lost while stepping codes | 0 | 0 | tt, ss and ff | schematic | model, 6253be8 |
| First edge after a code step beyond the step's own move (not met, pending) | at most 8 ps | 50.8 ps | tt | schematic | model, 6253be8 |
| Residual offset after trim, LA input, 20 mismatch samples | at most 2 mV | 1.72 mV | ff | LA extracted | offset, 6253be8 |
| Offset before trim over the DAC half range, mean +-3 sigma | within +-0.75 | 0.46 | tt | LA extracted | offset, 6253be8 |
| Offset before trim at the LA input, sigma (stretch) | reported | 6.1 to 7.1 mV | every corner | LA extracted | offset, 6253be8 |
| Slicer input offset, sigma, 20 mismatch samples (stretch) | reported | 14.6 mV | tt | schematic | slicer_offset, 6253be8 |
| Demux lines to clk250 rising edge, setup | at least 1 ns | 2.08 ns | ff | transistors, LA extracted | lane, 6253be8 |
| Demux lines to clk250 rising edge, hold | at least 1 ns | 1.84 ns | ss | transistors, LA extracted | lane, 6253be8 |
| Logic, detailed-route violations in the stock flow | 0 | 0 |  | routed logic, kit's slow and fast Liberty | flow, 6253be8 |
| Logic, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.018 ns | slow | routed logic | flow, 6253be8 |
| Logic, worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.059 ns | fast | routed logic | flow, 6253be8 |

Commits named in this guide and in `doc/` between e05c6de and e724275 (287d177 and 99ca14a among
them) were folded into commit e724275 and are not in the repository's history. Their figures are
given as those runs printed them.

The BER is a model estimate with PRBS7 intersymbol interference, 1 mV rms of input noise and
0.02 UI rms of random jitter, and nothing else. On the short channel each CTLE stage of the model
limits on its static curve from a DC block run. The crossed corners are in `doc/corners.rst`.

Each lane run carries PRBS7 from the bench transmitter through pads, ESD and channel, and
compares 256 bits (32 words) after the channel delay and settling, in one deck. A short transient
proves no low error rate, and ngspice's devices are silent in transient, so the bit count is the
result.

The lane's supply comes through a package model of one bond wire and its pad (1 nH, 0.2 ohm) from
a source that rises as a raised cosine over 5 ns, and the lane holds its own decap of 170 pF of
MIM, 146 pF of it behind 3.5 ohm of rppd, which damps the wire's 385 MHz resonance from a Q of 12 to 0.8 to 1.0.
The lane benches print the die rail's ripple and lowest value over the compared window and its
highest value from the rise on; these are project figures, not rows. The interpolator code sweep
runs on the same package and decap.

Every bench simulates each figure that it prints, in its own run folder: no bench reads a block
run that another bench made, and nothing is cached between runs. The model, lane and lane_short
benches each run the corner's block runs (front-end AC, the CTLE and LA static transfers, the
slicer aperture and the interpolator code sweep) before they train, and the interpolator rows are
printed by the model bench from its own sweep.

![LA output eye, long channel, tt](doc/la_eye_long_tt.png)

The eye above was drawn by the eye part of the transistor sweeps (`make sweeps SWEEP_JOBS=8` on
commit e79406f, `doc/sweeps.rst`) from one lane deck of 32 words from 72 ns, once the CTLE's output has settled, at
the trained codes, with the package model, the decap and the LA chain extracted from its layout:
1059 mVppd and 0.875 UI over 256 bits with 0 errors. The same run drew the eyes at ss and on the
short channel (`doc/la_eye_*.png`, figures in `doc/sweeps/eyes.csv`).
`make eye SOURCE=extracted CORNER=tt` draws the same from the last `make lane` run. The channel loss plot
(`doc/channel_loss.png`) is drawn by `make plots`.

![LA chain layout](doc/la_layout.png)

The LA chain above (three cells, the output cell on the right; inputs on the left, outputs on
the right, supplies on the top and bottom rails) was drawn by `make la-png` from the GDS that
`make la-gds` writes, on commit 291f90b: 17323 um2, DRC clean on the kit's deck and matched by
netgen against its schematic (`signoff run signoff/la.toml`).

![Training trace, long channel, tt, +200 ppm](doc/training_long_tt.png)

The training trace above was drawn by `make training-plot` on commit 2fcd574, and again unchanged
on commit e79406f: the logic trains against the model
with the committed tt parameters on the long channel at +200 ppm, through calibration of all
eight trims, CDR acquisition, the boost search and PRBS lock.

The logic also runs inside the transistor lane (`make lane-live`): the RTL in Icarus through
ngspice's d_cosim, loaded with the trained state after reset, tracks with its own CDR while the
words it assembles are compared with the bits sent. At tt, on commit 71dc64b (before the package
model and decap), the long and the short channel each gave 0 errors in 1024 bits, with the logic's
own PRBS checker locked and counting 0, and pid moving over 3 and 4 codes; on commit 057f985 the
long channel with the transmitter at +200 ppm gave 0 errors in 1024 bits while pid moved over 9
codes across the wrap. The records are `doc/sweeps/lane_live_*.csv`. They predate the package
model, the shorter training and the window from 72 ns, and were not run again. These runs are outside CI,
and 1024 bits prove no low error rate.

![Lane logic, routed](doc/logic_layout.png)

The routed logic above was drawn by `make logic-png` from `make flow` on commit c71143a, and again
unchanged on commit e79406f, whose
word logic is pipelined in the free cycle of each word: 123836 um2 of cells at 55 % utilisation,
routed with no violation, setup met by 0.018 ns at the kit's slow corner and 1.509 ns at the fast,
and hold by 0.059 ns, with a 5 % derate (`doc/logic.rst`).

## Run time by bench

The clean-clone CI run of ce99e2c, the first with the fourth corner, gave the times below: each
bench's run folder from its start to its last file, in seconds, with every bench sharing the 8
cores, so a figure is wall time under load and not the bench's own CPU time. The lane and model
benches at ss_cold stop in the interpolator code sweep. The whole run took 43.5 minutes and 296
CPU minutes, over CI's budget of 30 minutes and 200 CPU minutes (pending row ci_run_time).

| Bench | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| lane (block runs, code sweep, training, long-channel deck) | 1368 | 1305 | 1411 | 373, stopped |
| lane_short | 1352 | | | |
| model (block runs, code sweep, slicer mismatch, trainings) | 507 | 455 | 463 | 375, stopped |
| offset (20 samples, summed) | 860 | 726 | 670 | 818 |
| ctle | 112 | 107 | 145 | 141 |
| la | 154 | 148 | 153 | 126 |
| slicer_offset (20 samples, summed) | 77 | | | |
| logic, flow (once) | 285, 481 | | | |
| faults (three, their rows' corners) | 499 in all | | | |

## Getting started

Two commands do all the set-up on a fresh machine and run the lane and the tests:

```
make lane CORNER=tt CHANNEL=long
make test
```

`make lane` netlists the xschem cells, builds the channel models with scikit-rf, and runs the
whole transistor lane through the long channel at the typical corner. `make test` runs the
project's own tests (pytest) on the measurement code, the channels and the transmitter.

You need the tools that the machine image provides: ngspice, xschem, Magic, netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (cocotb
among them), and `signoff`. `signoff` is the
project's sign-off tool, and the project needs it. `signoff run signoff/lane.toml` judges every
row of the specification at every corner, with the LA chain extracted from its layout, and
`signoff run signoff/la.toml` judges the drawn chain itself (DRC, LVS, extraction and its
bandwidth). Its last line is the verdict, and only SIGNOFF PASS is
signed off. What is not met yet is listed in `signoff/pending`, which CI prints.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every cell in `cells/` into `build/sch/` |
| `make channels` | writes the short and long channel subcircuits into `build/channel/` |
| `make lane CORNER=tt CHANNEL=long` | block runs, training of the logic on the model at 0 ppm, and the whole transistor lane on the trained codes at one corner (`CHANNEL=short` runs the short channel), with the LA chain extracted from its layout (`SOURCE=schematic` takes its schematic), in `build/lane/SOURCE.CHANNEL.CORNER/` |
| `make model CORNER=tt` | block runs, training at +-200 ppm on both channels, retraining after a channel swap and the BER estimate, all on the model |
| `make params` | the model bench at tt, then a copy of its parameter file to `tests/cases/params_tt.json` |
| `make eye SOURCE=model\|schematic\|extracted CORNER=tt` | LA output eye of the last model run, or of the last `make lane` with that SOURCE, at that corner, drawn into `build/` (`CHANNEL=short` for the short channel) |
| `make la-gds` | draws the LA chain with Magic (`layout/la.tcl`, the kit's device generators) into `build/layout/la.gds`; `make all` draws it when the script has changed |
| `make la-layout` | the drawing, then `signoff run signoff/la.toml` (the kit's DRC, netgen LVS, capacitance extraction and the chain's bandwidth at tt, ss and ff) and the lane at tt on the long channel with the extracted chain |
| `make la-png` | the layout plot `doc/la_layout.png`, drawn by KLayout in batch |
| `make la-variants` | the LA chain as built, with its negative capacitance out, with its active feedback out and with both, and each cell's feedback loop broken for its loop gain and phase margin, at tt, ss, ff, ss_cold and ff_hot_low, on the schematic, outside CI |
| `make rtl` | synthesis of the logic to the kit's standard cells with Yosys, failing on a latch, a multiple driver or a warning |
| `make train CHANNEL=short\|long` | the logic's sequencer against the model at tt (`tests/cases/params_tt.json`), at +200 and -200 ppm, printing the codes found and the training time |
| `make logic` | the logic bench through signoff at tt: the typical corner's block runs, then every case (cocotb on Icarus) in four Icarus runs side by side on one build |
| `make startup CORNER=tt` | the lane bench's deck on the short channel from 0 to 100 ns with the bias lines, the offset DAC, the common modes and the CTLE and LA outputs saved, and the time each comes within 1 % and 0.2 % of its final value (`STARTUP_CHANNEL=long`, `STARTUP_CODES="boost offset pid pie"`, `STARTUP_STOP_NS`), outside CI, about 5 CPU minutes |
| `make bathtub-plot` | the model's bathtub on the long channel with each data slicer's offset at 3 sigma of its corner's own 20 mismatch runs, at tt, ss and ff one after another, into `doc/sweeps/bathtub_offsets.csv` and `doc/bathtub_model.png`, outside CI |
| `make training-plot` | a training at tt on the long channel, and its trace as `doc/training_long_tt.png` |
| `make flow` | the logic through the kit's stock OpenROAD flow to detailed routing, then OpenSTA at the slow and fast corners with a 5 % derate, in `build/flow/` (the flow bench of `signoff/lane.toml` runs the same script) |
| `make logic-png` | the picture of the routed logic, `doc/logic_layout.png`, from the last `make flow` (or `LOGIC_RESULTS=`) |
| `make lane-live CHANNEL=long CORNER=tt` | block runs and training on the model at 0 ppm, then the whole transistor lane with the logic live in Icarus (ngspice's d_cosim), loaded with the trained state after reset and tracking with its own CDR, 64 words (1024 bits) compared with those sent and counted by the logic's PRBS checker (`CHANNEL=short`; `PPM=200` stretches the transmitter's bit period; `WORDS=N`); record in `doc/sweeps/lane_live_CHANNEL_CORNER[_PPMppm].csv`, outside CI, about 50 minutes |
| `make sweeps` | every long run outside CI, `make sweeps-model` and then `make sweeps-lane`, `SWEEP_JOBS` runs side by side (`doc/sweeps.rst`) |
| `make sweeps-model` | the model's bathtub and BER estimate on both channels, and training at +-200 ppm over seeds 1 to 20 with 1 mV rms noise and 0.02 UI rms jitter, at tt, ss and ff, one job for each corner and channel, into `doc/sweeps/` (bathtub_model.csv, ber_model.csv, training_seeds.csv), failures too; about 16 CPU minutes a job |
| `make sweeps-lane` | the transistor sweeps: the bathtub against the pid offset at tt and ss on the long channel, PRBS31 at tt, the lane at the crossed corners, the offset before and after trim over 100 mismatch samples at tt, and the LA eyes on both channels at tt and ss, as CSV files in `doc/sweeps/` and plots in `doc/`, failures too (about 430 CPU minutes, about an hour on 8 cores) |
| `make datasheet RUN="clean-clone CI run of abc1234"` | `doc/datasheet.md` and its two bathtub plots from `build/signoff/lane/spec/values.csv`, `build/signoff/la/spec/values.csv`, `doc/sweeps/` and the plots in `doc/`; it fails with a list of any missing input |
| `make test` | the project's own tests |
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner (CI also runs `signoff/la.toml`) |
| `make plots` | the channel loss plot |
| `make crossed` | the ctle, la, model and offset benches at the crossed corners (fast and hot at low supply, passives against transistors, slow at high supply), and the whole lane at ss_bcs, outside CI, several runs side by side (`CROSSED_JOBS=4`) |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | hand-written levels above them (`ctle`, `la`, `lane_rx`) |
| `channel/` | scikit-rf channels and the bench transmitter |
| `benches/` | ngspice block benches, and the lane script with its block runs and measurements |
| `model/` | the link model: linear chain, bit-by-bit and statistical |
| `rtl/` | the training logic in SystemVerilog |
| `layout/` | the Magic script that draws the LA chain, and its GDS and plot helpers |
| `flow/` | the stock-flow configuration, constraints and script of the logic, and its report readers |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | project tests, the logic bench under `tests/logic/`, planted faults under `tests/faults/`; `tests/cases/` holds inputs the project writes |
| `doc/` | the datasheet and its generator, design review, design notes, crossed corners, the logic's and the model's guides, the sweeps' guide and their results in `doc/sweeps/`, and plots |
