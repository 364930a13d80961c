# flatgain_rx

CORNER ?= tt
CHANNEL ?= long
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS = $(wildcard cells/*.sch)
NETLISTS = $(patsubst cells/%.sch,build/sch/%.spice,$(SCHEMATICS))
CHANNELS = build/channel/short.sp build/channel/long.sp

.PHONY: all netlist channels lane model test signoff plots crossed clean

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

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/lane.toml

# every block's shortest bench at the crossed corners, outside CI
CROSSED_CORNERS = ss_cold ff_hot_low ss_bcs ff_wcs
CROSSED_BENCHES = ctle la pi offset

crossed: all
	@mkdir -p build/crossed
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "crossed corner $$corner, bench $$bench"; \
	  signoff sim benches/crossed.toml $$bench --corner $$corner \
	    > build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -E '^row |^$$bench ' build/crossed/$$bench.$$corner.log; \
	done; done; exit $$status

plots: all
	$(PYTHON) -m channel.plot_loss doc/channel_loss.png

clean:
	rm -rf build
