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
	$(SIGNOFF) sim signoff/nesvolt.toml startup --corner tt --at iload=1e-4 --at sel=0 | tee build/sim/startup_tt.txt
	gnuplot -e "wave='$$(ls $(STARTUP_RUN)/*/wave.txt | head -n 1)'; out='doc/plots/startup_tt.png'" tools/plot_startup.gp

# TESTS
# The drawn core, the routed controller and the d_cosim build are file targets of
# signoff, so make -j builds them side by side with the tool tests.
test: deps tcltest signoff

tcltest:
	tclsh tests/run.tcl

# The configurations run side by side, each into its own log, which is printed whole
# once both have ended.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/signoff.$$name.log 2>&1; echo $$? > build/signoff.$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config (exit $$(cat build/signoff.$$name.status))"; \
		cat build/signoff.$$name.log; \
		test "$$(cat build/signoff.$$name.status)" = 0 || failed=1; \
	done; exit $$failed

# ONE BLOCK BENCH, e.g. make unit BENCH=pump_unit CORNER=fast
unit:
	$(SIGNOFF) sim signoff/nesvolt.toml $(BENCH) --corner $(or $(CORNER),tt)

# CROSSINGS
# Outside CI. Each block bench runs at every block crossing and the start-up bench at
# 100 uA at its own two, two simulations at a time, e.g.
# make crossings CROSSING_BENCHES="comparator_unit divider_unit"
CROSSING_CONFIG = benches/crossings/crossings.toml
CROSSING_JOBS = 2
CROSSING_DIR = build/crossings
CROSSING_CORNERS = slow_cold slow_hot fast_hot_low_supply slow_passives_fast fast_passives_slow
CROSSING_BENCHES = comparator_unit divider_unit testload_unit clkgen_unit plates_unit pump_unit startup
CROSSING_CORNERS_startup = fast_cold typical_high_supply

# The block benches keep the schematic core, and the start-up bench runs on the extracted one
CROSSING_OPTIONS = --schematic
CROSSING_OPTIONS_startup = --at iload=1e-4

crossing_corners = $(or $(CROSSING_CORNERS_$(1)),$(CROSSING_CORNERS))
crossing_options = $(or $(CROSSING_OPTIONS_$(1)),$(CROSSING_OPTIONS))
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(call crossing_corners,$(bench)),$(CROSSING_DIR)/$(bench).$(corner)))

crossings: build/layout/pump_core.gds
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	$(MAKE) -j $(CROSSING_JOBS) $(addsuffix .txt,$(CROSSING_RUNS))
	tclsh benches/crossings/table.tcl $(CROSSING_DIR)/table.md $(CROSSING_RUNS)

# A failed run is recorded in its .status and reported by the table, not stopped here.
$(CROSSING_DIR)/%.txt:
	$(SIGNOFF) sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		$(call crossing_options,$(word 1,$(subst ., ,$*))) --out $(CROSSING_DIR)/$* > $@ 2>&1; \
		echo $$? > $(CROSSING_DIR)/$*.status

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

# CONTROLLER FOR D_COSIM
# The testmode bench runs the controller's RTL inside ngspice.
COSIM = build/ctrl/ctrl_cosim

sim unit signoff: $(COSIM)

$(COSIM): rtl/ctrl.sv benches/testmode/ctrl_cosim.sv
	mkdir -p build/ctrl
	iverilog -g2012 -o $@ rtl/ctrl.sv benches/testmode/ctrl_cosim.sv

# OUTPUT LEVELS
# Outside CI. Every row of the 3.3, 3.0 and 2.7 V levels at tt, slow and fast, and the
# level changed across a disable (benches/levels/levels.toml). The table is written
# whatever the rows gave, so it records failures too, and the target then exits with
# signoff's status.
LEVELS_RUN = build/signoff/levels

.PHONY: levels
levels: build/layout/pump_core.gds $(COSIM)
	mkdir -p build
	commit=$$(git rev-parse --short HEAD); \
		changes=$$(git status --porcelain -- spice benches tools signoff rtl); \
		echo "the design of commit $$commit$${changes:+ with uncommitted changes}" > build/levels_run.txt
	$(SIGNOFF) run benches/levels/levels.toml --only spec > build/levels.log 2>&1; echo $$? > build/levels.status
	tclsh tools/datasheet_tables.tcl -run $(LEVELS_RUN) -config benches/levels/levels.toml -out doc/levels_tables.rst
	@tail -n 1 build/levels.log
	@test "$$(cat build/levels.status)" = 0

# WELL BIPOLARS
# Outside CI. Start-up at slow and fast and 100 uA with the vertical bipolars of the pump
# switches, to compare with the startup rows of the sign-off run.
.PHONY: wells
wells: build/layout/pump_core.gds
	$(SIGNOFF) sim signoff/nesvolt.toml wells --corner slow,fast --at iload=1e-4 --out build/wells

# DATASHEET
# The tables and pictures of doc/datasheet.rst come from the last sign-off run of
# signoff/nesvolt.toml, and the load curve also from make load-sweep.
DATASHEET_RUN = build/signoff/nesvolt
LOAD_SWEEP_DIR = build/load_sweep
LOADS = 2.5e-5 5e-5 7.5e-5

.PHONY: datasheet datasheet-tables plots load-sweep noise

datasheet: datasheet-tables plots

datasheet-tables:
	tclsh tools/datasheet_tables.tcl -run $(DATASHEET_RUN) -config signoff/nesvolt.toml -out doc/datasheet_tables.rst

# The inputs are checked before the layout is redrawn, because layout-png empties build/layout.
plots:
	tclsh tools/datasheet_plots.tcl -run $(DATASHEET_RUN)/spec -sweep $(LOAD_SWEEP_DIR) -loads "$(LOADS)" -out doc/plots
	$(MAKE) layout-png

# LOAD SWEEP
# Outside CI. The startup bench at tt at the loads between the sign-off run's no load
# and 100 uA, two simulations at a time, about 3 minutes each. signoff sim exits 1 when
# a row's limit is missed at a load it was not written for, so a run counts as done
# when the measurement printed its figures. The raw files are deleted after the run.
LOAD_SWEEP_RUNS = $(addprefix $(LOAD_SWEEP_DIR)/,$(LOADS))

load-sweep: build/layout/pump_core.gds
	rm -rf $(LOAD_SWEEP_DIR)
	mkdir -p $(LOAD_SWEEP_DIR)
	$(MAKE) -j 2 $(addsuffix .txt,$(LOAD_SWEEP_RUNS))
	@for run in $(LOAD_SWEEP_RUNS); do \
		log=$$(ls $$run/spec/startup/tt_iload_*/post.log 2>/dev/null | head -n 1); \
		figures=$$(grep -E '^(startup_us|vbias_mean_v|ripple_mv|efficiency_pct|idd_ua) = ' $$log 2>/dev/null | tr '\n' ' '); \
		echo "$$(basename $$run) A (exit $$(cat $$run.status)): $${figures:-no figures, see $$run.txt}"; \
		test -n "$$figures" || exit 1; \
	done

$(LOAD_SWEEP_DIR)/%.txt:
	$(SIGNOFF) sim signoff/nesvolt.toml startup --corner tt --at iload=$* --at sel=0 --out $(LOAD_SWEEP_DIR)/$* > $@ 2>&1; \
		echo $$? > $(LOAD_SWEEP_DIR)/$*.status; find $(LOAD_SWEEP_DIR)/$* -name '*.raw' -delete

# NOISE ESTIMATE
# Outside CI. benches/noise.sp in plain ngspice at each corner, run in a folder that
# holds the corner's model includes (corner.spice) and its own .spiceinit.
NOISE_DIR = build/noise
NOISE_CORNERS = tt slow fast
NOISE_FIGURES = idiv_ua tap_ratio pair_ua tint_ps band_ghz tap_density_nv poly_noise_ratio \
	divider_tap_uv divider_uv pair_density_nv pair_tap_uv pair_uv total_uv
KIT_MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined

# fet corner, res, cap, rescap file, temperature, vdd
noise_corner_tt = tt nom nom res_typical__cap_typical 27 1.8
noise_corner_slow = ss high low res_high__cap_low -40 1.71
noise_corner_fast = ff low high res_low__cap_high 105 1.89

noise:
	rm -rf $(NOISE_DIR)
	$(MAKE) $(foreach corner,$(NOISE_CORNERS),$(NOISE_DIR)/$(corner)/figures.txt)
	@for corner in $(NOISE_CORNERS); do echo "noise $$corner: $$(tr '\n' ' ' < $(NOISE_DIR)/$$corner/figures.txt)"; done

$(NOISE_DIR)/%/figures.txt: benches/noise.sp spice/divider.spice spice/comparator.spice
	test -d $(KIT_MODELS)
	mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set ngbehavior=hsa' > $(@D)/.spiceinit
	set -- $(noise_corner_$*); \
	{ echo "* $* corner of benches/noise.sp"; \
	  for name in MC_MM_SWITCH MC_PR_SWITCH; do echo ".param $$name=0"; done; \
	  for name in corner_factor process_mc_factor mismatch_factor; do echo ".param $$name=1"; done; \
	  echo ".include $(KIT_MODELS)/continuous/parameters_fet_$$1.spice"; \
	  echo ".include $(KIT_MODELS)/continuous/parameters_res_$$2.spice"; \
	  echo ".include $(KIT_MODELS)/continuous/parameters_cap_$$3.spice"; \
	  for part in global fet bjt diodes resistors capacitors; do echo ".include $(KIT_MODELS)/continuous/models_$$part.spice"; done; \
	  echo ".include $(KIT_MODELS)/corners/$$1.spice"; \
	  echo ".include $(KIT_MODELS)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(KIT_MODELS)/rescap/$$4.spice"; \
	  echo ".include $(KIT_MODELS)/rescap/$$4__lin.spice"; \
	  echo ".temp $$5"; echo ".csparam celsius=$$5"; echo ".param vdd=$$6"; echo ".param vref=1.2"; \
	} > $(@D)/corner.spice
	cd $(@D) && ngspice -b $(CURDIR)/benches/noise.sp > run.log 2>&1
	! grep -n '^Error\|^error' $(@D)/run.log
	for name in $(NOISE_FIGURES); do \
		grep -E "^$$name = [-+0-9.e]+$$" $(@D)/run.log || { echo "noise $*: no $$name in $(@D)/run.log" >&2; exit 1; }; \
	done > $@.part
	mv $@.part $@

# HOLD CURRENTS
# Outside CI. Released hold currents over the skips of a no-load regulation at fast,
# on the schematic core, whose device names the bench reads.
.PHONY: holds
holds:
	$(SIGNOFF) sim signoff/nesvolt.toml holds --corner fast --schematic --out build/holds

clean:
	rm -rf build

# CONTROLLER FLOW AND EXTRACTION
# The stock flow reruns only when the RTL or a flow file changes. The off bench
# simulates the routed controller as extracted, and the flow bench times it.
CTRL_FLOW_FILES = rtl/ctrl.sv flow/ctrl.tcl flow/config.mk flow/ctrl.sdc

.PHONY: flow ctrl-extract

flow: build/ctrl/ctrl.gds

build/ctrl/ctrl.gds: $(CTRL_FLOW_FILES)
	tclsh flow/ctrl.tcl

ctrl-extract: build/ctrl/ctrl.spice

# Magic exits cleanly even when the script fails, so the netlist is the verdict
build/ctrl/ctrl.spice: build/ctrl/ctrl.gds flow/extract.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) flow/extract.tcl < /dev/null
	test -f $@

sim unit signoff reenable-sweep: build/ctrl/ctrl.spice

# REAL-NUMBER MODEL
# The model bench at tt, as CI runs it, with the model's parameters, its own figures
# and the transistor start-up in build/model/spec/model/tt.
.PHONY: model
model: build/layout/pump_core.gds
	$(SIGNOFF) sim signoff/nesvolt.toml model --corner tt --out build/model

# POWER BREAKDOWN
# Outside CI. The losses bench at one corner, e.g. make losses CORNER=slow, or at tt,
# slow and fast, two simulations at a time, for the datasheet's power breakdown
# (doc/power_breakdown.rst). The run is named by its commit, and as changed when
# spice/, benches/, tools/ or signoff/ differ from it as the runs start.
LOSSES_DIR = build/losses
LOSSES_CORNERS = tt slow fast

.PHONY: losses power-breakdown
losses power-breakdown: build/layout/pump_core.gds build/ctrl/ctrl.spice

losses:
	rm -f $(LOSSES_DIR)/$(or $(CORNER),tt).log
	$(MAKE) $(LOSSES_DIR)/$(or $(CORNER),tt).log
	@sed -n '/^Supply current over/,$$p' $(LOSSES_DIR)/$(or $(CORNER),tt).log

power-breakdown:
	rm -f $(addprefix $(LOSSES_DIR)/,$(addsuffix .log,$(LOSSES_CORNERS)))
	mkdir -p $(LOSSES_DIR)
	commit=$$(git rev-parse --short HEAD); \
		changes=$$(git status --porcelain -- spice benches tools signoff); \
		echo "the design of commit $$commit$${changes:+ with uncommitted changes}" > $(LOSSES_DIR)/run.txt
	$(MAKE) -j 2 $(addprefix $(LOSSES_DIR)/,$(addsuffix .log,$(LOSSES_CORNERS)))
	tclsh tools/losses.tcl document -out doc/power_breakdown.rst -run "$$(cat $(LOSSES_DIR)/run.txt)" \
		$(foreach corner,$(LOSSES_CORNERS),$(corner)=$(LOSSES_DIR)/$(corner).log)
	@for corner in $(LOSSES_CORNERS); do \
		echo "== $$corner"; sed -n '/^Supply current over/,$$p' $(LOSSES_DIR)/$$corner.log; \
	done

# The figures and the table are the post script's log, kept beside the run folder.
$(LOSSES_DIR)/%.log:
	rm -rf $(LOSSES_DIR)/$*
	mkdir -p $(LOSSES_DIR)
	$(SIGNOFF) sim signoff/nesvolt.toml losses --corner $* --out $(LOSSES_DIR)/$* > $(LOSSES_DIR)/$*.txt 2>&1 \
		|| { tail -n 20 $(LOSSES_DIR)/$*.txt; exit 1; }
	grep -q '^idd_ua = ' $(LOSSES_DIR)/$*/spec/losses/$*/post.log
	cp $(LOSSES_DIR)/$*/spec/losses/$*/post.log $@
