PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORE_NETLISTS := netlist/core.spice netlist/ref.spice netlist/chg.spice netlist/cmp.spice netlist/buf.spice
LAYOUT := build/layout/core.gds build/lvs/core.spice

.PHONY: all setup osc test signoff pytest tables rdac

all: osc

# packages that the benches, tools and tests import
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync coreutils >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# main job: whole oscillator at typical, plain ngspice on the schematic
osc: setup
	$(PYTHON) tools/osc.py

# tests: the main job, signoff on every configuration, then the project's own tests
test: setup
	$(PYTHON) tools/osc.py
	$(MAKE) signoff pytest

signoff: $(LAYOUT)
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "pending rows:"; cat signoff/pending; \
	exit $$status

pytest: build/tables/resistor_fits.csv build/tables/switches.csv
	$(PYTHON) -m pytest -q tests layout/test_core.py tb flow

tables:
	$(PYTHON) tools/tables.py

build/tables/resistor_fits.csv: tools/tables.py netlist/res_xhigh_tc.spice
	$(PYTHON) tools/tables.py --only res

build/tables/switches.csv: tools/tables.py
	$(PYTHON) tools/tables.py --only switch

# drawn core and its lvs schematic
build/layout/core.gds: layout/core.py
	$(PYTHON) layout/core.py --out build/layout/core.gds

build/lvs/core.spice: $(CORE_NETLISTS)
	mkdir -p build/lvs
	cat $(CORE_NETLISTS) > $@

rdac: build/tables/resistor_fits.csv build/tables/switches.csv
	$(PYTHON) tools/rdac.py

# period against time step and reltol, outside CI
.PHONY: convergence
convergence:
	$(PYTHON) tools/convergence.py

# supply-dip grid at every corner, outside CI; tables in build/brownout_grid
# GRID_FLAGS = --schematic simulates the schematic of core, BROWNOUT_GRID=quick only the 0 V dips and slow ramps, BROWNOUT_GRID=a,b the points named
.PHONY: brownout-grid
brownout-grid: $(LAYOUT)
	@for corner in tt ss_cold ff_hot; do \
	  BROWNOUT_GRID=$(BROWNOUT_GRID) signoff sim tools/brownout_grid.toml brownout_grid --corner $$corner $(GRID_FLAGS) \
	    || exit 1; \
	done

# reachable (R, TC) set of the rdac at every corner, card and bare res_xhigh_po TC, and the
# period model's drift over the trim space from the trim runs of TRIM_RUN; outside CI
TRIM_RUN ?= build/signoff/osc32k
.PHONY: trim-map
trim-map: $(LAYOUT)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim tools/trim_map.toml reach --corner $$corner || exit 1; \
	done
	$(PYTHON) tools/trim_map.py --plot --run $(TRIM_RUN)

# period jitter estimated from .noise at every corner on the extracted core, outside CI
.PHONY: jitter
jitter: $(LAYOUT)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim tools/jitter.toml jitter --corner $$corner || exit 1; \
	done
