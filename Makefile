SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN = build/signoff/nesvolt.sim.startup/spec/startup

.PHONY: all deps sim test tcltest signoff unit clean layout layout-png crossings

all: sim

deps:
	bash tools/install_deps.sh

# MAIN JOB
# gnuplot crashes (segmentation fault) when HOME is set but empty, as in a bare CI
# environment, so an empty or unset HOME gets a fresh folder.
ifeq ($(strip $(HOME)),)
export HOME := $(shell mktemp -d)
endif

sim: deps
	mkdir -p build/sim
	$(SIGNOFF) sim signoff/nesvolt.toml startup --corner tt --at iload=1e-4 | tee build/sim/startup_tt.txt
	gnuplot -e "wave='$$(ls $(STARTUP_RUN)/*/wave.txt | head -n 1)'; out='doc/plots/startup_tt.png'" tools/plot_startup.gp

# TESTS
test: deps tcltest layout signoff

tcltest:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

# ONE BLOCK BENCH, e.g. make unit BENCH=pump_unit CORNER=fast
unit:
	$(SIGNOFF) sim signoff/nesvolt.toml $(BENCH) --corner $(or $(CORNER),tt)

# CROSSINGS
# Outside CI. Each block bench runs at every crossing, two simulations at a time, e.g.
# make crossings CROSSING_BENCHES="comparator_unit divider_unit"
CROSSING_CONFIG = benches/crossings/crossings.toml
CROSSING_JOBS = 2
CROSSING_DIR = build/crossings
CROSSING_CORNERS = slow_cold slow_hot fast_hot_low_supply slow_passives_fast fast_passives_slow
CROSSING_BENCHES = comparator_unit divider_unit testload_unit clkgen_unit pump_unit
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(CROSSING_DIR)/$(bench).$(corner)))

crossings:
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	$(MAKE) -j $(CROSSING_JOBS) $(addsuffix .txt,$(CROSSING_RUNS))
	tclsh benches/crossings/table.tcl $(CROSSING_DIR)/table.md $(CROSSING_RUNS)

# A failed run is recorded in its .status and reported by the table, not stopped here.
$(CROSSING_DIR)/%.txt:
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out $(CROSSING_DIR)/$* > $@ 2>&1; echo $$? > $(CROSSING_DIR)/$*.status

# RE-ENABLE SWEEP
# Outside CI. The reenable bench with the re-enable at three points of the output
# discharge, at slow and fast, two simulations at a time. The deck's own treen is the
# worst of these and is what CI runs. A missed row makes signoff sim exit 1, and the
# figures are printed either way.
REENABLE_DELAYS = 20n 90n 170n
REENABLE_CORNERS = slow fast
REENABLE_DIR = build/reenable
REENABLE_RUNS = $(foreach corner,$(REENABLE_CORNERS),$(foreach delay,$(REENABLE_DELAYS),$(REENABLE_DIR)/$(corner).$(delay)))

.PHONY: reenable-sweep
reenable-sweep:
	rm -rf $(REENABLE_DIR)
	mkdir -p $(REENABLE_DIR)
	$(MAKE) -j 2 $(addsuffix .txt,$(REENABLE_RUNS))
	@for run in $(REENABLE_RUNS); do \
		figures=$$(grep '^reenable ' $$run.txt | tail -n 1 | tr ',' '\n' | sed 's/^.*: //; s/^ *//' \
			| grep -E '^(stress_v|restart_us)=' | tr '\n' ' '); \
		echo "$$(basename $$run) (exit $$(cat $$run.status)): $${figures:-no figures, see $$run.txt}"; \
	done

$(REENABLE_DIR)/%.txt:
	$(SIGNOFF) sim signoff/nesvolt.toml reenable --corner $(word 1,$(subst ., ,$*)) \
		--at treen=$(word 2,$(subst ., ,$*)) --out $(REENABLE_DIR)/$* > $@ 2>&1; echo $$? > $(REENABLE_DIR)/$*.status

# LAYOUT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# nesvolt.toml simulates the extracted core, and the GDS is not committed.
# Only a changed script remakes it, so that a run in progress keeps its GDS.
sim unit signoff reenable-sweep: build/layout/pump_core.gds

build/layout/pump_core.gds: layout/pump_core.tcl
	$(MAKE) layout

# Magic exits cleanly even when the script fails, so the GDS is the verdict
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl < /dev/null
	test -f build/layout/pump_core.gds

layout-png: layout
	mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=build/layout/pump_core.gds -rd png=doc/plots/pump_core_layout.png

clean:
	rm -rf build
