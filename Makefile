ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK = ihp-sg13g2

BUILD = build
VENV = $(BUILD)/venv
PYTHON = $(VENV)/bin/python
BENCHES = npn_dvbe rppd_ratio mirror core_tc core_vce core_loop core_iptat core_startup core_control core_mc core_offset \
  core_trim
XSCHEM = xschem --rcfile benches/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all setup layouts cores benches mc centroid fingers structure kitrules analysis core study test signoff clean

all: layouts cores benches

setup: $(PYTHON)

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

layouts: $(PYTHON)
	$(PYTHON) -m antrim.build signoff/primitives.toml --out $(BUILD)

benches: $(BENCHES:%=$(BUILD)/bench/%.spice)

cores: $(BUILD)/netlist/core_a.spice $(BUILD)/netlist/core_b.spice

$(BUILD)/netlist/core_%.spice: blocks/bandgap/core_%.sch benches/xschemrc
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(BUILD)/netlist -N core_$*.spice $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi

# the hand analysis and the core schematics it sizes; both write committed, generated files
analysis: $(PYTHON)
	$(PYTHON) -m analysis.hand --run $(BUILD)/analysis --out analysis/tables
	$(PYTHON) blocks/bandgap/core.py

# single-core benches on the schematic, tables into the build folder; ramp runs core_mc's deck without mismatch
CORE_BENCHES = tc vce loop iptat startup control mc ramp

core: $(PYTHON) $(patsubst %,$(BUILD)/bench/core_%.spice,$(sort $(patsubst ramp,mc,$(CORE_BENCHES)))) \
  $(BUILD)/bench/core_offset.spice $(BUILD)/bench/core_trim.spice
	for kind in $(CORE_BENCHES); do \
	  deck=$$kind; if [ $$kind = ramp ]; then deck=mc; fi; \
	  $(PYTHON) -m analysis.core_bench $$kind --deck $(BUILD)/bench/core_$$deck.spice --run $(BUILD)/core \
	    --out $(BUILD)/tables || exit 1; \
	done
	$(PYTHON) -m analysis.mismatch study --deck $(BUILD)/bench/core_offset.spice --run $(BUILD)/core --out $(BUILD)/tables \
	  --jobs 2
	@for table in mismatch_units mismatch_budget; do \
	  cmp -s $(BUILD)/tables/$$table.csv analysis/tables/$$table.csv || \
	    { echo "analysis/tables/$$table.csv differs from this build's; make study rewrites it"; exit 1; }; \
	done
	$(PYTHON) -m analysis.mismatch trim --deck $(BUILD)/bench/core_trim.spice --run $(BUILD)/core --out $(BUILD)/tables \
	  --samples 4 --jobs 2

# mismatch study of the core's folded stage; writes the committed, generated budget tables
study: $(PYTHON) cores $(BUILD)/bench/core_offset.spice
	$(PYTHON) -m analysis.mismatch study --deck $(BUILD)/bench/core_offset.spice --run $(BUILD)/study --out analysis/tables \
	  --jobs $(MC_JOBS)

# xschem exits 0 on a missing symbol, so the deck is read back for the marker it leaves
$(BUILD)/bench/%.spice: benches/%.sch benches/*.sym benches/xschemrc blocks/bandgap/*.sch blocks/bandgap/*.sym
	@mkdir -p $(BUILD)/bench $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/bench -N $*.spice $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi

# start-up of core A at 3.0 V over 40 mismatch samples, with the 10 us and the 1 ms ramp, at three temperatures,
# iptat over 40 samples at tt, and the trimmed tc of both cores over 200 samples at tt and 3.0 V; make core runs
# the first 4 and the first 1 start-up samples at 27 C and the first 4 trimmed-tc samples
MC_JOBS = 2

mc: $(PYTHON) $(patsubst %,$(BUILD)/bench/core_%.spice,mc iptat trim)
	$(PYTHON) -m analysis.core_bench mc --deck $(BUILD)/bench/core_mc.spice --run $(BUILD)/mc --out $(BUILD)/mc_tables \
	  --fast 40 --slow 40 --temps -40 27 100 --jobs $(MC_JOBS)
	$(PYTHON) -m analysis.core_bench iptat --deck $(BUILD)/bench/core_iptat.spice --run $(BUILD)/mc --out $(BUILD)/mc_tables \
	  --samples 40 --jobs $(MC_JOBS)
	$(PYTHON) -m analysis.mismatch trim --deck $(BUILD)/bench/core_trim.spice --run $(BUILD)/mc --out $(BUILD)/mc_tables \
	  --samples 200 --jobs $(MC_JOBS)

centroid: layouts
	$(PYTHON) -m antrim.centroid signoff/primitives.toml --build $(BUILD)

# lvs drops shorted dummies and treats taps as wires, so rings and dummies are checked here
structure: layouts
	$(PYTHON) -m antrim.structure signoff/primitives.toml --build $(BUILD)

# rules LU.b and the wide-line spaces, measured apart from the kit's deck
kitrules: layouts
	$(PYTHON) -m antrim.kitrules signoff/primitives.toml --build $(BUILD)

# signoff's lvs merges parallel fingers, so the finger count is checked here
fingers: layouts
	$(PYTHON) -m antrim.fingers signoff/primitives.toml --build $(BUILD)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/bandgap.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
