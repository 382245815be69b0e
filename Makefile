PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/cells/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells layouts sequencer stage test pytest signoff pending clean
all: cells layouts sequencer

# LEAVES
cells: $(NETLISTS)

build/cells/%.spice: xschem/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

# CORE LAYOUT
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# SEQUENCER
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v: rtl/sequencer.sv tools/synth.ys
	@mkdir -p build/sequencer
	cp $(STDCELL_LIB) build/sequencer/typ.lib
	yosys -q -l build/sequencer/synth.log -s tools/synth.ys

build/sequencer/sequencer.spice: build/sequencer/sequencer.v tools/verilog2spice.py
	$(PYTHON) tools/verilog2spice.py $< $(STDCELL_SPICE) $@

# BENCHES
stage: all
	signoff sim signoff/metmdac.toml stage --corner tt

# CHECKS
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
