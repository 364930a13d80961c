# flatgain_rx

CORNER ?= tt
CHANNEL ?= long
SOURCE ?= schematic
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS = $(wildcard cells/*.sch)
NETLISTS = $(patsubst cells/%.sch,build/sch/%.spice,$(SCHEMATICS))
CHANNELS = build/channel/short.sp build/channel/long.sp

.PHONY: all netlist channels lane model params eye test signoff plots crossed clean rtl train logic training-plot

all: netlist channels

netlist: $(NETLISTS)

# xschem needs its user folder even with an empty HOME
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/sch $<
	@test -s $@

channels: $(CHANNELS)

$(CHANNELS): channel/rlgc.py channel/prbs.py
	$(PYTHON) -m channel.rlgc build/channel

# the whole lane on transistors at one corner
lane: all
	@case "$(CHANNEL)" in long) bench=lane ;; short) bench=lane_short ;; \
	  *) echo "CHANNEL must be long or short"; exit 2 ;; esac; \
	signoff sim signoff/lane.toml $$bench --corner $(CORNER)

model: all
	signoff sim signoff/lane.toml model --corner $(CORNER)

# model parameters of the typical corner, from the model bench's block runs
PARAMS_RUN = build/signoff/lane.sim.model/spec/model/tt/params.json
params: all
	rm -f $(PARAMS_RUN)
	signoff sim signoff/lane.toml model --corner tt; status=$$?; \
	$(PYTHON) -m model.params $(PARAMS_RUN) tests/cases/params_tt.json && exit $$status

# LA output eye of the last lane or model run at CORNER
eye:
	@case "$(CHANNEL)" in long) bench=lane ;; short) bench=lane_short ;; \
	  *) echo "CHANNEL must be long or short"; exit 2 ;; esac; \
	case "$(SOURCE)" in \
	  schematic) folder=build/signoff/lane.sim.$$bench/spec/$$bench/$(CORNER) ;; \
	  model) folder=build/signoff/lane.sim.model/spec/model/$(CORNER) ;; \
	  *) echo "SOURCE must be model or schematic; the extracted LA is not drawn yet"; exit 2 ;; \
	esac; \
	$(PYTHON) -m benches.plot_eye $(SOURCE) $$folder $(CHANNEL) build/eye_$(SOURCE)_$(CHANNEL)_$(CORNER).png

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/lane.toml

# every block's bench at the crossed corners, outside CI: the model bench holds the interpolator
# rows, the offset bench takes two mismatch samples, and the lane runs where the interpolator was
# weakest (ss_cold); CROSSED_JOBS runs go side by side, each in a folder of its own
CROSSED_CORNERS = ss_cold ff_hot_low ss_bcs ff_wcs ss_high
CROSSED_BENCHES = ctle la model offset
CROSSED_LANE = ss_cold
CROSSED_JOBS = 4

crossed: all
	@mkdir -p build/crossed
	@{ for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    echo "$$bench $$corner"; done; done; \
	  for corner in $(CROSSED_LANE); do echo "lane $$corner"; done; } | \
	xargs -P $(CROSSED_JOBS) -L 1 sh -c 'case $$0 in offset) samples="--samples 2" ;; *) samples="" ;; esac; \
	  echo "crossed corner $$1, bench $$0"; \
	  signoff sim benches/crossed.toml $$0 --corner $$1 $$samples --out build/crossed/$$0.$$1 \
	    > build/crossed/$$0.$$1.log 2>&1; status=$$?; \
	  grep -E "^row " build/crossed/$$0.$$1.log; exit $$status'

# synthesis to the kit's cells, failing on a latch, a multiple driver or a warning
# ABC's note that a network it was handed holds no flip-flop is not about the design
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl:
	@mkdir -p build/rtl
	cp $(STDCELL_LIB) build/rtl/cells.lib
	yosys -q -l build/rtl/yosys.log rtl/synth.ys
	@! grep -n 'Warning' build/rtl/yosys.log | grep -v 'ABC: Warning: The network is combinational'
	@! grep -n 'Latch inferred' build/rtl/yosys.log
	@! grep -n 'sg13g2_dl' build/rtl/rx_logic.v
	@grep 'Chip area' build/rtl/stat.txt
	@echo "rtl: synthesised with no latch, no multiple driver and no warning"

# the sequencer against the model at tt, both signs of the frequency offset
train:
	$(PYTHON) -m benches.train --channel $(CHANNEL)

# training trace of the long channel at tt and +200 ppm, for the documents
TRAINING_TRACE = build/train/long_train_+200ppm/trace.csv

training-plot:
	$(PYTHON) -m benches.train --channel long --ppm 200
	$(PYTHON) -m benches.plot_training $(TRAINING_TRACE) doc/training_long_tt.png

# the logic bench, every case
logic:
	$(PYTHON) tests/logic/run.py

plots: all
	$(PYTHON) -m channel.plot_loss doc/channel_loss.png

clean:
	rm -rf build
