PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core tail_dac varactor band_bank amp_detector strongarm cml_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/rictanktrim.toml

.PHONY: all netlists cosim run test signoff clean
.DELETE_ON_ERROR:

all: netlists cosim

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

clean:
	rm -rf build
