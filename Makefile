PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
SHELL := /bin/bash

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco_core tail_dac varactor band_bank amp_detector strongarm cml_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
JOINED := $(DRAWN:%=build/merged/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/rictanktrim.toml
RUN_MINUTES := 60

.PHONY: all netlists layout extracted rules cosim run test signoff crossings hold-sweep clean

VENV := build/venv
PYTHON := $(VENV)/bin/python
.DELETE_ON_ERROR:

all: netlists layout extracted cosim

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

layout: $(LAYOUTS)

# one Magic script a drawn cell, run in the output folder; it writes CELL.gds there
# Magic exits 0 when its script stops on an error, so the old GDS goes first and the new one is checked
# Magic leaves the resistor marker layers out, so they are added afterwards
build/gds/%.gds: layout/%.tcl layout/procs/drawing.tcl layout/resistor_layers.py $(VENV)/.done
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; tail -20 $(@D)/$*.log; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@

# the drawn blocks as the models configuration simulates them: signoff's extraction of each, with the
# fingers of every schematic transistor joined into one multi-finger instance
extracted: $(JOINED)

build/merged/%.spice: build/gds/%.gds build/xschem/%.spice layout/merge_fingers.py signoff/%.toml
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice build/xschem/$*.spice $@

# latch-up tie distance and wide-line space, measured by the project's own script
rules: $(LAYOUTS) $(VENV)/.done
	@test -n "$(LAYOUTS)" || { echo "no layout to measure"; exit 1; }
	@status=0; for gds in $(LAYOUTS); do echo "$$gds"; \
	  $(PYTHON) layout/rules.py $$gds || status=1; done; exit $$status

# whole-circuit trim at typical with the shielded coil
run: all
	@echo "trim at typ with the shielded coil: one ngspice run of about $(RUN_MINUTES) minutes"
	signoff sim $(CONFIG) trim --corner typ --at pgs=1 --out build/signoff/run

test: $(VENV)/.done cosim
	$(PYTHON) -m pytest -q tests

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest klayout
	touch $@

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

# block benches at the crossings of the supply and temperature ranges, and the start-up at every
# crossing, run by hand and not in CI; JOBS=2 limits the simulations that signoff runs at once
crossings: all
	@status=0; for config in crossings/crossings.toml crossings/startup.toml; do \
	  signoff run $(if $(JOBS),-j $(JOBS)) $$config || status=1; \
	done; exit $$status

# the held tail code with both coils at band codes 3, 15 and 31 (VTUNE 0.6 V) at the three corners, 18 runs of
# about 40 minutes (CI run of commit 466acc2) and more where a held run is run again for 2000 ns, run by hand
# and not in CI (record in doc/held_code.rst); each run takes two cores in its held part
HOLD_BANDS := 3,15,31
hold-sweep: all
	signoff sim $(CONFIG) hold --corner typ,slow_cold,fast_hot --at pgs=0,1 --at band=$(HOLD_BANDS) \
	  --at vtune=0.6 --at temp=27 --at vdd=1.2 -j $(or $(JOBS),4) --out build/signoff/hold_sweep

clean:
	rm -rf build

cosim: build/rtl/tail_sar.vvp

build/rtl/tail_sar.vvp: rtl/tail_sar_cosim.sv rtl/tail_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^
