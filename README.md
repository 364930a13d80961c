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

RESULTS_TABLE

## Getting started

Two commands do all the set-up on a fresh machine and run the lane and the tests:

```
make lane CORNER=tt CHANNEL=long
make test
```

`make lane` netlists the xschem cells, builds the channel models with scikit-rf, and runs the
whole transistor lane through the long channel at the typical corner. `make test` runs the
project's own tests (pytest) on the measurement code, the channels and the transmitter.

You need the tools that the machine image provides: ngspice, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`. `signoff` is the
project's sign-off tool, and the project needs it. `signoff run signoff/lane.toml` judges every
row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. What is not met yet is listed in `signoff/pending`, which CI prints.

## Make targets

| Target | What it does |
|---|---|
| `make netlist` | netlists every cell in `cells/` into `build/sch/` |
| `make channels` | writes the short and long channel subcircuits into `build/channel/` |
| `make lane CORNER=tt CHANNEL=long` | block runs, model, code pick and the whole transistor lane at one corner (`CHANNEL=short` runs the short channel) |
| `make model CORNER=tt` | block runs and the model alone |
| `make test` | the project's own tests |
| `make signoff` | `signoff run signoff/lane.toml`, every row at every corner |
| `make plots` | the channel loss plot |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | hand-written levels above them (`ctle`, `la`, `lane_rx`) |
| `benches/` | ngspice block benches |
| `model/` | channels, transmitter, block runs, link model, lane deck and measurements |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `tests/` | project tests; `tests/cases/` holds inputs the project writes |
| `doc/` | design review, design notes and plots |
