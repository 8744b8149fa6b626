# PATRO: build the leaf-cell netlists, run the main job, the tests and sign-off.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

CELLS := patro_bias patro_ea patro_pass patro_fbdiv patro_pgood
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIM := build/signoff/patro.sim

.PHONY: all build schematics check-schematics sim test check clean

all: build

# Leaf cells: generator -> xschem schematic -> netlist
schematics:
	for cell in $(CELLS); do $(PYTHON) xschem/$$cell.py || exit 1; done

build: $(NETLISTS)

xschem/%.sch xschem/%.sym: xschem/%.py xschem/schgen.py
	$(PYTHON) $<

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The committed schematics must be what their generators write.
check-schematics:
	@rm -rf build/regen && mkdir -p build/regen && cp xschem/*.py build/regen/
	for cell in $(CELLS); do $(PYTHON) build/regen/$$cell.py || exit 1; \
		cmp -s build/regen/$$cell.sch xschem/$$cell.sch && cmp -s build/regen/$$cell.sym xschem/$$cell.sym \
		|| { echo "xschem/$$cell.sch or .sym differs from what xschem/$$cell.py writes"; exit 1; }; done

# Main job: wake-up and load step at tt, figures printed, plots in build/plots
sim: build
	$(SIGNOFF) sim signoff/patro.toml wakeup --corner tt
	$(SIGNOFF) sim signoff/patro.toml loadstep --corner tt
	$(PYTHON) scripts/plot_main.py $(SIM).wakeup/spec/wakeup/tt $(SIM).loadstep/spec/loadstep/tt build/plots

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

clean:
	rm -rf build
