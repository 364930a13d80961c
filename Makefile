# flatgain_rx

CORNER ?= tt
CHANNEL ?= long
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS = $(wildcard cells/*.sch)
NETLISTS = $(patsubst cells/%.sch,build/sch/%.spice,$(SCHEMATICS))

.PHONY: all netlist channels lane test clean

all: netlist channels

netlist: $(NETLISTS)

# xschem needs its user folder even with an empty HOME
build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -q -x -o build/sch $<
	@test -s $@

clean:
	rm -rf build
