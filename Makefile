# PATRO: build the leaf-cell netlists, run the main job, the tests and sign-off.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

CELLS := patro_bias patro_ea patro_pass patro_fbdiv patro_pgood
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_LEAVES := patro_bias patro_ea patro_pass
CORE_SCHEMATIC := build/core/patro_core.spice
CORE_GDS := build/layout/patro_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
MODEL_OSDI := build/model/patro.osdi
SIM := build/sim
JOBS ?= 2

# Crossings of the specification's ranges, run outside CI
CROSSING_CONFIG := crossings/patro_crossings.toml
CROSSINGS := ss_hot ff_cold ff_hot_low ss_cold_high ff_hot_wcs ss_cold_bcs
CROSSING_BENCHES := bias wakeup loadstep loopgain pgood

# Load train and enable sequences on the Verilog-A model, run outside CI.
# FITS holds fit_CORNER/spec/model/CORNER/model_params.json for each corner.
SEQUENCE_CORNERS := tt ss_cold ff_hot
SEQUENCES := build/sequences
MODEL_SOURCE ?= model/patro.va
FITS ?= $(SEQUENCES)

.PHONY: all build model layout layout-plot schematics check-schematics sim test check crossings wake-mismatch \
	datasheet sequences sequence-fits sequence-runs clean

all: build

# Leaf cells: drawn xschem schematics, except the divider string, which
# xschem/patro_fbdiv.py types out
schematics:
	$(PYTHON) xschem/patro_fbdiv.py

build: $(NETLISTS) $(CORE_SCHEMATIC) $(CORE_GDS) $(MODEL_OSDI)

# The core's schematic for LVS and for the schematic runs: its three leaves and the level above
$(CORE_SCHEMATIC): $(CORE_LEAVES:%=build/xschem/%.spice) spice/patro_core.spice
	@mkdir -p build/core
	cat $^ > $@

# The Verilog-A model. The model bench compiles its own copy in each run folder.
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/patro.va
	@mkdir -p build/model
	openvaf $< -o $@

# The drawn core, from the one Magic script
layout: $(CORE_GDS)

$(CORE_GDS): layout/patro_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/patro_core.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -n 20 build/layout/magic.log; exit 1; }

# Plot of the drawn core for the docs, from the GDS
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(CORE_GDS) doc/plots/layout.png

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The committed divider schematic must be what its script writes.
check-schematics:
	@rm -rf build/regen && mkdir -p build/regen && cp xschem/patro_fbdiv.py build/regen/
	$(PYTHON) build/regen/patro_fbdiv.py
	cmp -s build/regen/patro_fbdiv.sch xschem/patro_fbdiv.sch && cmp -s build/regen/patro_fbdiv.sym xschem/patro_fbdiv.sym \
		|| { echo "xschem/patro_fbdiv.sch or .sym differs from what xschem/patro_fbdiv.py writes"; exit 1; }

# Main job: wake-up and load step at tt, figures printed, plots in build/plots.
# signoff sim exits 1 for a missed row as for a failed run, so both benches and
# the plots always run and the status is returned at the end.
sim: build
	status=0; \
	$(SIGNOFF) sim signoff/patro.toml wakeup --corner tt --out $(SIM)/wakeup || status=1; \
	$(SIGNOFF) sim signoff/patro.toml loadstep --corner tt --out $(SIM)/loadstep || status=1; \
	$(PYTHON) scripts/plot_main.py $(SIM)/wakeup/spec/wakeup/tt $(SIM)/loadstep/spec/loadstep/tt build/plots || status=1; \
	exit $$status

test: build
	$(PYTHON) -m pytest -q

# Everything CI runs: build, tests, sign-off on every configuration, then the open items
check: check-schematics build test
	status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		$(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
		cat build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
		[ $$code -eq 0 ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Each block's shortest bench once at each crossing. A missed row is listed in the
# table; a failed run or a crossing with no row fails the target.
crossings: build
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		cat build/crossings/$$corner.log; \
	done
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS:%=build/crossings/%.log) > build/crossings/table.rst; \
	status=$$?; cat build/crossings/table.rst; exit $$status

# Wake-up with 30 mismatch samples on ss_cold, from the mismatch rows of the crossings configuration
wake-mismatch: build
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSING_CONFIG) wakeup --corner ss_cold -j $(JOBS) \
		--out build/crossings/wake_mismatch > build/crossings/wake_mismatch.log 2>&1; \
	cat build/crossings/wake_mismatch.log
	$(PYTHON) scripts/crossings_table.py build/crossings/wake_mismatch.log > build/crossings/wake_mismatch.rst; \
	status=$$?; cat build/crossings/wake_mismatch.rst; \
	$(PYTHON) scripts/sample_summary.py build/crossings/wake_mismatch/spec/wakeup 30 || status=1; \
	exit $$status

# Datasheet from a sign-off run folder. RUN_NAME names the run in the text, for
# example "signoff run of commit 5b71e77". The psrr and pgood curves can come
# from runs of their own (PSRR_RUN, PGOOD_RUN with their names and commands).
RUN ?= build/signoff/patro
RUN_NAME ?=
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_COMMAND ?= signoff run signoff/patro.toml
PSRR_RUN ?= $(RUN)
PSRR_NAME ?= $(RUN_NAME)
PSRR_COMMAND ?= $(RUN_COMMAND)
PGOOD_RUN ?= $(RUN)
PGOOD_NAME ?= $(RUN_NAME)
PGOOD_COMMAND ?= $(RUN_COMMAND)

datasheet: $(CORE_GDS)
	@test -n "$(RUN_NAME)" || { echo "datasheet: RUN_NAME is not set"; exit 1; }
	@test -n "$(RUN_COMMIT)" || { echo "datasheet: RUN_COMMIT is not set"; exit 1; }
	@test -d "$(RUN)/spec" || { echo "datasheet: no sign-off run folder at $(RUN)"; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $(CORE_GDS) doc/plots/layout.png
	$(PYTHON) scripts/plot_main.py $(RUN)/spec/wakeup/tt $(RUN)/spec/loadstep/tt doc/plots
	$(PYTHON) scripts/plot_curves.py $(RUN)/spec/loopgain $(PSRR_RUN)/spec/psrr/tt $(PGOOD_RUN)/spec/pgood/tt doc/plots
	$(PYTHON) scripts/datasheet.py $(RUN) --name "$(RUN_NAME)" --commit "$(RUN_COMMIT)" --command "$(RUN_COMMAND)" \
		--curve psrr $(PSRR_RUN) "$(PSRR_NAME)" "$(PSRR_COMMAND)" \
		--curve pgood $(PGOOD_RUN) "$(PGOOD_NAME)" "$(PGOOD_COMMAND)"

# Fits of the model at each corner, then the train and sequences on it
sequences: build
	$(MAKE) --no-print-directory sequence-fits
	$(MAKE) --no-print-directory sequence-runs

# The model bench at each corner. A missed row is listed; a failed run fails the target.
sequence-fits: build
	@mkdir -p $(SEQUENCES)
	for corner in $(SEQUENCE_CORNERS); do \
		rm -rf $(SEQUENCES)/fit_$$corner; \
		$(SIGNOFF) sim signoff/patro.toml model --corner $$corner --samples 0 -j $(JOBS) \
			--out $(SEQUENCES)/fit_$$corner > $(SEQUENCES)/fit_$$corner.log 2>&1; \
		cat $(SEQUENCES)/fit_$$corner.log; \
	done
	$(PYTHON) scripts/crossings_table.py $(SEQUENCE_CORNERS:%=$(SEQUENCES)/fit_%.log) > $(SEQUENCES)/fit.rst; \
	status=$$?; cat $(SEQUENCES)/fit.rst; exit $$status

# Train and sequences at each corner from the fitted parameters, then the table and the plot
sequence-runs:
	@mkdir -p $(SEQUENCES)
	for corner in $(SEQUENCE_CORNERS); do \
		$(PYTHON) scripts/sequences.py run --model $(MODEL_SOURCE) \
			--params $(FITS)/fit_$$corner/spec/model/$$corner/model_params.json \
			--corner $$corner --out $(SEQUENCES)/$$corner -j $(JOBS) || exit 1; \
	done
	$(PYTHON) scripts/sequences.py table $(SEQUENCE_CORNERS:%=$(SEQUENCES)/%) > $(SEQUENCES)/table.rst
	$(PYTHON) scripts/sequences.py plot $(SEQUENCES)/tt $(SEQUENCES)/sequences.png
	cat $(SEQUENCES)/table.rst

clean:
	rm -rf build
