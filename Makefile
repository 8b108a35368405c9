# lagoon-gain build, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := lna_core lna_mirror lna_dac lna_pd lna_esd
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BENCH ?= sp
CORNER ?= tt

.PHONY: all build netlists ctrl layout model model-sweep venv test bench signoff check decoupling-check ls-runs crossing-runs dac-compliance core-views clamp-ramp plots clean logic flow

all: build

build: netlists ctrl layout model

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# xschem runs one at a time with a HOME of their own: started together, or
# without a .xschem folder, some exit 1 and write no netlist
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem build/home/.xschem
	rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

# Drawn blocks: one Magic script each, run in its own folder, which gets the
# .mag of the block and of the kit's generated devices; the GDS lands beside it
DRAWN := lna_core lna_mirror lna_dac lna_pd lna_esd
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 build/layout/$*/magic.log; echo "magic wrote no $@"; exit 1; }

# Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Model records outside the sign-off: a power sweep and a spectrum, with the
# parameters of the last sign-off run at tt
model-sweep: venv model
	$(VENV)/bin/python scripts/model_sweep.py build/signoff/lna/spec/model/tt build/model

ctrl: build/ctrl/lna_ctrl.spice

build/ctrl/lna_ctrl.spice: rtl/lna_ctrl.sv scripts/synth_ctrl.tcl scripts/netlist_to_spice.py
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/ctrl/lna_ctrl.json -o build/ctrl/lna_ctrl.spice

test: venv build
	$(VENV)/bin/python -m pytest -q tests

bench: venv build
	signoff sim signoff/lna.toml $(BENCH) --corner $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# lna.toml on seven cores; the blocks' own configurations, a minute or two in
# all, run one at a time on the eighth beside it, their output kept apart
BLOCK_CONFIGS := $(filter-out signoff/lna.toml,$(CONFIGS))

signoff: venv build
	mkdir -p build/signoff
	status=0; \
	( blocks=0; for config in $(BLOCK_CONFIGS); do \
	    signoff run -j 1 $$config > build/signoff/$$(basename $$config .toml).log 2>&1 || blocks=1; \
	  done; exit $$blocks ) & others=$$!; \
	signoff run -j 7 signoff/lna.toml || status=1; \
	wait $$others || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

check: test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# Design runs outside the sign-off. signoff sim also holds rows that belong to
# tt alone (trim_target) to the forced corner and exits 1 for them, so each run
# is judged by the bench's own output instead: the figures must be there.
define design_run
	signoff sim $(1) $(2) --corner $(3) --samples 0 $(4) --out build/signoff/$(5) \
	  > build/signoff/$(5).log 2>&1 || true
	for bench in $(2); do \
	  for corner in $$(echo $(3) | tr , ' '); do \
	    grep -q "^$$bench $$corner: [a-z0-9_]*=" build/signoff/$(5).log \
	      || { tail -n 20 build/signoff/$(5).log; echo "$$bench gave no figures at $$corner"; exit 1; }; \
	  done; \
	done
	grep -E "^($(subst $(space),|,$(2))) [a-z_]+:|^row " build/signoff/$(5).log
endef
space := $(subst ,, )
comma := ,

# sp with ten times the core's vdd decoupling, at the corners where the supply
# resonance matters most; compare with the plain runs of the sign-off
decoupling-check: venv build
	mkdir -p build/signoff
	$(call design_run,signoff/lna.toml,sp,tt$(comma)ss_hot$(comma)ff_cold,-D decoupling=378p,decoupling)

# The DAC's output compliance and the reference pin's voltage at code 15, at
# every corner of the DAC's configuration
dac-compliance: venv build
	mkdir -p build/signoff
	$(call design_run,signoff/lna_dac.toml,compliance,tt$(comma)ss_hot$(comma)ss_cold$(comma)ff_cold,,compliance)

# sp with Ls at 0.3 and 0.5 nH beside the design's 0.4 nH, at tt and ss_hot:
# what a shared return in the source's ground would do to the match
ls-runs: venv build
	mkdir -p build/signoff
	$(call design_run,signoff/lna.toml,sp,tt$(comma)ss_hot,-D source_inductance=0.3n,ls_0p3)
	$(call design_run,signoff/lna.toml,sp,tt$(comma)ss_hot,-D source_inductance=0.5n,ls_0p5)

# The tran bench with the supply rising in 100 ns instead of 10 us: the
# protection's clamp fires, holds vdd down for about a microsecond and lets go,
# and the macro must work afterwards
clamp-ramp: venv build
	mkdir -p build/signoff
	$(call design_run,signoff/lna.toml,tran,tt,-D supply_ramp=100e-9,clamp_ramp)

# Every bench, the blocks' own included, at the crossings the specification's
# ranges allow beyond the sign-off's corners (fast and hot at low supply,
# passives against transistors both ways)
CROSSINGS := ff_hot_lowv$(comma)ss_caplow$(comma)ff_caphigh

crossing-runs: venv build
	mkdir -p build/signoff
	$(call design_run,benches/crossings_lna.toml,sp dac tran,$(CROSSINGS),,crossings)
	$(call design_run,benches/crossings_lna_core.toml,core,$(CROSSINGS),,crossings_core)
	$(call design_run,benches/crossings_lna_mirror.toml,mirror,$(CROSSINGS),,crossings_mirror)
	$(call design_run,benches/crossings_lna_dac.toml,dac,$(CROSSINGS),,crossings_dac)

# The core bench in both views at tt and ss_hot: the schematic's estimated
# loads must stand for the extraction
core-views: venv build
	mkdir -p build/signoff
	$(call design_run,signoff/lna_core.toml,core,tt$(comma)ss_hot,--schematic,core_schematic)
	$(call design_run,signoff/lna_core.toml,core,tt$(comma)ss_hot,,core_extracted)
	$(VENV)/bin/python scripts/view_gap.py core build/signoff/core_schematic.log build/signoff/core_extracted.log \
	  --within s11_db=0.3 --within s21_db=0.1

# datasheet plots from the sp runs of the last sign-off, and the drawn blocks
# from their GDS with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

plots: venv layout model-sweep
	$(VENV)/bin/pip install --quiet -e '.[plot]'
	$(VENV)/bin/python scripts/plot_results.py build/signoff/lna/spec build/model/sweep.csv doc/plots
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# Touchstone files of the trimmed LNA at the sign-off corners, from the sp runs
# of the last sign-off
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: touchstone
touchstone:
	mkdir -p build/touchstone
	for corner in $(TOUCHSTONE_CORNERS); do \
	  $(PYTHON) scripts/touchstone.py build/signoff/lna/spec/sp/$$corner/s_parameters.csv \
	    build/touchstone/lna_$$corner.s2p || exit 1; \
	done

clean:
	rm -rf build

# lna_ctrl's testbench and reset test in Icarus, the reset test on the netlist too
logic: ctrl
	mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic $(PYTHON) benches/logic.py

# lna_ctrl through the stock OpenROAD flow, with its slack at the slow and fast corners
flow:
	flow/run_flow.sh build/flow
