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

.PHONY: all cells layouts plots datasheet-plots sequencer stage solver-sweep crossings test pytest signoff pending clean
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

# LAYOUT PLOTS
# Committed in doc/; remade by hand after a layout change.
plots: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

# DATASHEET PLOTS
# Drawn from the records that the last run left in PLOT_RUN (signoff run, or
# signoff sim --out with the stage, mismatch and adc benches); nothing is
# simulated again. Committed in doc/ with the datasheet.
PLOT_RUN ?= build/signoff/metmdac

datasheet-plots:
	$(PYTHON) tools/plots.py $(PLOT_RUN) --out doc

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

# SOLVER SWEEP
# Held-input stage runs of five conversions at every corner, outside CI, with the
# present solver setting and a candidate (trapezoidal integration, or reltol 2e-3
# with SWEEP_CANDIDATE=stage_hold_reltol). Every run must finish; a stopped run is
# listed with the time it stopped. tools/solver_compare.py pairs the two settings'
# residues level by level.
SWEEP_LEVELS := -0.395,-0.370,-0.330,-0.290,-0.210,-0.175,-0.120,-0.090,-0.030,0.000,0.020,0.070,0.090,0.110,0.120,0.200,0.230,0.290,0.330,0.370
SWEEP_FINE := $(shell seq -f '%.4f' 0.130 0.0005 0.1400 | paste -sd, -)
SWEEP_JOBS ?= 5
SWEEP_CORNERS ?= tt,ss_cold,ff_hot
SWEEP_CANDIDATE ?= stage_hold_trap

SOLVER_EDIT_stage_hold_trap := s/method=gear/method=trap/
SOLVER_EDIT_stage_hold_reltol := s/reltol=1e-3/reltol=2e-3/

build/sweeps/stage_hold_%.sp: benches/stage_hold.sp
	@mkdir -p build/sweeps
	@[ -n "$(SOLVER_EDIT_stage_hold_$*)" ] || { echo "no solver setting named stage_hold_$*"; exit 1; }
	sed '$(SOLVER_EDIT_stage_hold_$*)' $< > $@
	@! cmp -s $< $@ || { echo "no solver option to change in $<"; rm -f $@; exit 1; }

solver-sweep: all build/sweeps/$(SWEEP_CANDIDATE).sp
	-signoff sim sweeps/metmdac_sweeps.toml stage_hold $(SWEEP_CANDIDATE) --corner $(SWEEP_CORNERS) \
	  --at level=$(SWEEP_LEVELS),$(SWEEP_FINE) -j $(SWEEP_JOBS) --out build/sweeps/solver \
	  > build/sweeps/solver.log 2>&1
	@for run in build/sweeps/solver/spec/stage_hold*/*/; do \
	  name=$$(basename $$(dirname $$run))/$$(basename $$run); cpu=$$(sed -n 's/^Total analysis time (seconds) = *//p' $$run/run.log | tail -1); \
	  if grep -q 'Timestep too small' $$run/run.log; then \
	    echo "$$name stopped $$(grep -o 'time = [0-9.e+-]*' $$run/run.log | head -1)"; \
	  elif grep -q '^residue_mv' $$run/run.log; then echo "$$name finished $$cpu s $$(grep '^code\|^residue_mv' $$run/run.log | tr '\n' ' ')"; \
	  else echo "$$name failed"; fi; \
	done | tee build/sweeps/solver.txt
	@echo "$$(grep -c finished build/sweeps/solver.txt) finished, $$(grep -vc finished build/sweeps/solver.txt) stopped or failed"
	$(PYTHON) tools/solver_compare.py build/sweeps/solver.txt stage_hold $(SWEEP_CANDIDATE)

# CROSSINGS
# Each block's shortest bench at the crossings that the ranges allow, outside CI.
# Slow devices and passives at 85 C and the low supply are the slowest case for
# settling, so the stage bench runs there too.
CROSSING_BENCHES := ota_gbw loop switch_ron clockgen comparator

crossings: all
	@mkdir -p build/sweeps
	-signoff sim sweeps/metmdac_sweeps.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.32 \
	  -j $(SWEEP_JOBS) --out build/sweeps/slow_high > build/sweeps/slow_high.log 2>&1
	-signoff sim sweeps/metmdac_sweeps.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.08 \
	  -j $(SWEEP_JOBS) --out build/sweeps/fast_low > build/sweeps/fast_low.log 2>&1
	-signoff sim sweeps/metmdac_sweeps.toml $(CROSSING_BENCHES) --corner ss_bcs,ff_wcs \
	  -j $(SWEEP_JOBS) --out build/sweeps/passives > build/sweeps/passives.log 2>&1
	-signoff sim sweeps/metmdac_sweeps.toml $(CROSSING_BENCHES) stage --corner ss_cold --at temp=85 \
	  -j $(SWEEP_JOBS) --out build/sweeps/slow_hot > build/sweeps/slow_hot.log 2>&1
	@grep -h "^row" build/sweeps/slow_high.log build/sweeps/fast_low.log build/sweeps/passives.log \
	  build/sweeps/slow_hot.log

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
