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
```

## Results

Every figure below comes from one run of `signoff run signoff/lane.toml` (the CI command) on
the transistor-level schematics of every block, at the corners tt (1.2 V, 27 C), ss (1.14 V,
105 C) and ff (1.26 V, 0 C). The worst corner is given. No layout is drawn yet, so nothing below
is extracted. The lane's boost and phase codes are picked on the project's first model (Python,
from block runs at the same corner), with the offset DAC at zero. Rows that are not built yet are
listed in `signoff/pending`.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 errors in 256 bits | every corner | transistors |
| PRBS7 errors, short channel | 0 | 0 errors in 256 bits | tt | transistors |
| Eye height at the LA output, long channel | at least 150 mVppd | 922 mVppd | ss | transistors |
| Eye width at the LA output, long channel | at least 0.5 UI | 0.86 UI | tt | transistors |
| Lane energy on the analog supply | at most 30 pJ/bit | 10.1 pJ/bit | tt | transistors |
| Model against transistors, eye height | at most 20 % | 6.8 % | ss | model and transistors |
| Sampling point from the eye centre (stretch) | at most 0.15 UI | 0.11 UI | ss | model and transistors |
| LA gain | at least 20 dB | 22.6 dB | ss | schematic |
| LA -3 dB bandwidth | at least 1.6 GHz | 3.15 GHz | ss | schematic |
| LA peaking | at most 1.5 dB | 0.01 dB | ss | schematic |
| LA limited swing | at least 300 mVppd | 968 mVppd | ss | schematic |
| CTLE boost, lowest code | at most 3 dB | 0.96 dB | ss | schematic |
| CTLE boost, highest code | at least 12 dB | 16.5 dB | ss | schematic |
| CTLE boost steps that do not rise | 0 | 0 | every corner | schematic |
| Interpolator INL | at most 15 deg | 6.9 deg | ss | schematic |
| Interpolator steps that do not advance | 0 | 0 | every corner | schematic |
| Data-clock edges lost while stepping codes | 0 | 0 | every corner | schematic |
| Demux lines to clk250 rising edge, setup | at least 1 ns | 1.97 ns | ss | transistors |
| Demux lines to clk250 rising edge, hold | at least 1 ns | 2.00 ns | ff | transistors |

Each lane run carries PRBS7 from the bench transmitter through pads, ESD and channel, and
compares 256 bits after the channel delay and settling. A short transient proves no low error
rate, and ngspice's devices are silent in transient, so the bit count is the result.

![LA output eye, long channel, tt](doc/la_eye_long_tt.png)

The eye above was drawn by `python3 -m benches.plot_eye schematic RUN long doc/la_eye_long_tt.png` from the
tt lane folder of that run (`build/signoff/lane/spec/lane/tt`); a `make lane CORNER=tt
CHANNEL=long` run leaves the same files in its own folder. The channel loss plot
(`doc/channel_loss.png`) is drawn by `make plots`.

## Getting started

Two commands do all the set-up on a fresh machine and run the lane and the tests:

```
make lane CORNER=tt CHANNEL=long
make test
```

`make lane` netlists the xschem cells, builds the channel models with scikit-rf, and runs the
whole transistor lane through the long channel at the typical corner. `make test` runs the
project's own tests (pytest) on the measurement code, the channels and the transmitter.

You need the tools that the machine image provides: ngspice, xschem, Icarus Verilog, Yosys, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (cocotb
among them), and `signoff`. `signoff` is the
project's sign-off tool, and the project needs it. `signoff run signoff/lane.toml` judges every
row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. What is not met yet is listed in `signoff/pending`, which CI prints.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every cell in `cells/` into `build/sch/` |
| `make channels` | writes the short and long channel subcircuits into `build/channel/` |
| `make lane CORNER=tt CHANNEL=long` | block runs, training of the logic on the model at 0 ppm, and the whole transistor lane on the trained codes at one corner (`CHANNEL=short` runs the short channel) |
| `make model CORNER=tt` | block runs, training at +-200 ppm on both channels, retraining after a channel swap and the BER estimate, all on the model |
| `make params` | the model bench at tt, then a copy of its parameter file to `tests/cases/params_tt.json` |
| `make eye SOURCE=model\|schematic CORNER=tt` | LA output eye of the last model or lane run at that corner, drawn into `build/` (`CHANNEL=short` for the short channel) |
| `make rtl` | synthesis of the logic to the kit's standard cells with Yosys, failing on a latch, a multiple driver or a warning |
| `make train CHANNEL=short\|long` | the logic's sequencer against the model at tt (`tests/cases/params_tt.json`), at +200 and -200 ppm, printing the codes found and the training time |
| `make logic` | the logic bench (cocotb on Icarus), every case |
| `make training-plot` | a training at tt on the long channel, and its trace as `doc/training_long_tt.png` |
| `make test` | the project's own tests |
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner |
| `make plots` | the channel loss plot |
| `make crossed` | each block's shortest bench at the crossed corners (slow and cold, fast and hot at low supply, passives against transistors), outside CI |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | hand-written levels above them (`ctle`, `la`, `lane_rx`) |
| `channel/` | scikit-rf channels and the bench transmitter |
| `benches/` | ngspice block benches, and the lane script with its block runs and measurements |
| `model/` | the link model: linear chain, bit-by-bit and statistical |
| `rtl/` | the training logic in SystemVerilog |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | project tests, the logic bench under `tests/logic/`, planted faults under `tests/faults/`; `tests/cases/` holds inputs the project writes |
| `doc/` | design review, design notes, crossed corners, the logic's and the model's guides, and plots |
