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
  core_trim bandgap_tc bandgap_vce bandgap_supply bandgap_startup bandgap_switch \
  bandgap_loop bandgap_tap bandgap_line bandgap_psrr bandgap_noise bandgap_exit
# xschem keeps only the last --tcl, so each rule gives its settings in one
XSCHEM = xschem --rcfile benches/xschemrc -n -s -q -x

.PHONY: all setup layouts cores benches mc centroid fingers structure kitrules analysis core block study test signoff clean

all: layouts cores benches

setup: $(PYTHON)

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

layouts: $(PYTHON)
	$(PYTHON) -m antrim.build signoff/primitives.toml --out $(BUILD)

benches: $(BENCHES:%=$(BUILD)/bench/%.spice)

cores: $(BUILD)/netlist/core_a.spice $(BUILD)/netlist/core_b.spice $(BUILD)/netlist/bandgap.spice \
  $(BUILD)/bench/bandgap_control.spice

$(BUILD)/netlist/%.spice: blocks/bandgap/%.sch blocks/bandgap/*.sch blocks/bandgap/*.sym benches/xschemrc
	@mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD)/netlist -N $*.spice $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi

# the block's control run, both cores' start-up legs dropped; xschem exits 10 on the nets that the dropped legs
# leave with labels only
$(BUILD)/bench/bandgap_control.spice: benches/bandgap_control.sch benches/xschemrc blocks/bandgap/*.sch blocks/bandgap/*.sym
	@mkdir -p $(BUILD)/bench $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set startup_removed true' -o $(BUILD)/bench -N bandgap_control.spice $< \
	  || [ $$? -eq 10 ]
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing"; rm -f $@; exit 1; fi
	@if grep -q 'PSU1' $@; then echo "$@: the start-up legs are still in"; rm -f $@; exit 1; fi

# the hand analysis and the core schematics it sizes; both write committed, generated files
analysis: $(PYTHON)
	$(PYTHON) -m analysis.hand --run $(BUILD)/analysis --out analysis/tables
	$(PYTHON) -m analysis.codes --design analysis/tables/design.csv --out analysis/tables
	$(PYTHON) blocks/bandgap/core.py
	$(PYTHON) blocks/bandgap/block.py
	cd benches && ../$(PYTHON) bandgap_benches.py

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

# own checks of the two-core block on the schematic: start-up source currents and the control run at every corner
# and -40, 27 and 100 C, the trim and balance switches' on-resistance and leakage with lone switches as the second
# simulation, the exit from each test mode, the loop where both cores drive VREF, each core's tap forced 200 mV
# high, the long-L sources' headroom at 3.0 V and 100 C with PSRR at 0.1 Hz against the line slope, and the noise
# contributors against a hand estimate
BLOCK_JOBS = 2

block: $(PYTHON) cores $(patsubst %,$(BUILD)/bench/%.spice,bandgap_startup bandgap_switch switch_unit bandgap_loop \
  bandgap_tap bandgap_line bandgap_psrr bandgap_noise bandgap_exit)
	$(PYTHON) -m analysis.block_bench startup --deck $(BUILD)/bench/bandgap_startup.spice --run $(BUILD)/block \
	  --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.block_bench control --deck $(BUILD)/bench/bandgap_control.spice --run $(BUILD)/block \
	  --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.switches --deck $(BUILD)/bench/bandgap_switch.spice \
	  --unit $(BUILD)/bench/switch_unit.spice --run $(BUILD)/block --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.exit_transient --deck $(BUILD)/bench/bandgap_exit.spice --run $(BUILD)/block \
	  --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.handover --deck $(BUILD)/bench/bandgap_loop.spice --run $(BUILD)/block --out $(BUILD)/tables \
	  --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.tap_forcing --deck $(BUILD)/bench/bandgap_tap.spice --run $(BUILD)/block \
	  --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.rejection --line $(BUILD)/bench/bandgap_line.spice --psrr $(BUILD)/bench/bandgap_psrr.spice \
	  --run $(BUILD)/block --out $(BUILD)/tables --jobs $(BLOCK_JOBS)
	$(PYTHON) -m analysis.noise --deck $(BUILD)/bench/bandgap_noise.spice --run $(BUILD)/block --out $(BUILD)/tables

# mismatch study of the core's folded stage; writes the committed, generated budget tables
study: $(PYTHON) cores $(BUILD)/bench/core_offset.spice
	$(PYTHON) -m analysis.mismatch study --deck $(BUILD)/bench/core_offset.spice --run $(BUILD)/study --out analysis/tables \
	  --jobs $(MC_JOBS)

# xschem exits 0 on a missing symbol, so the deck is read back for the marker it leaves
$(BUILD)/bench/%.spice: benches/%.sch benches/*.sym benches/xschemrc blocks/bandgap/*.sch blocks/bandgap/*.sym
	@mkdir -p $(BUILD)/bench $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(BUILD)/bench -N $*.spice $<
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

# second simulations of two figures of the core page, of the block's loop margin and of the exit from a test mode,
# each beside the bench that gave the figure first; the probe runs on bandgap_loop's deck with the block closed, and
# the exit check reads make block's table
SECOND_BENCHES = core_gain_dc pmos_leak switch_unit bandgap_exit_check

.PHONY: second

second: $(PYTHON) $(SECOND_BENCHES:%=$(BUILD)/bench/%.spice) $(BUILD)/bench/core_loop.spice \
  $(BUILD)/bench/core_startup.spice $(BUILD)/bench/bandgap_loop.spice
	$(PYTHON) -m analysis.second gain --deck $(BUILD)/bench/core_gain_dc.spice --first $(BUILD)/bench/core_loop.spice \
	  --run $(BUILD)/second --out $(BUILD)/tables
	$(PYTHON) -m analysis.second leak --deck $(BUILD)/bench/pmos_leak.spice --first $(BUILD)/bench/core_startup.spice \
	  --run $(BUILD)/second --out $(BUILD)/tables
	$(PYTHON) -m analysis.second margin --deck $(BUILD)/bench/bandgap_loop.spice \
	  --first $(BUILD)/bench/bandgap_loop.spice --run $(BUILD)/second --out $(BUILD)/tables
	$(PYTHON) -m analysis.second exit --deck $(BUILD)/bench/bandgap_exit_check.spice \
	  --first $(BUILD)/tables/block_exit.csv --run $(BUILD)/second --out $(BUILD)/tables

clean:
	rm -rf $(BUILD)
