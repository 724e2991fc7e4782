SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN = build/signoff/nesvolt.sim.startup/spec/startup

.PHONY: all deps sim test tcltest signoff unit clean

all: sim

deps:
	bash tools/install_deps.sh

# MAIN JOB
sim: deps
	mkdir -p build/sim
	$(SIGNOFF) sim signoff/nesvolt.toml startup --corner tt --at iload=1e-4 | tee build/sim/startup_tt.txt
	gnuplot -e "wave='$$(ls $(STARTUP_RUN)/*/wave.txt | head -n 1)'; out='doc/plots/startup_tt.png'" tools/plot_startup.gp

# TESTS
test: deps tcltest signoff

tcltest:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

# ONE BLOCK BENCH, e.g. make unit BENCH=pump_unit CORNER=fast
unit:
	$(SIGNOFF) sim signoff/nesvolt.toml $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
