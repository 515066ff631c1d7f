export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
CONFIGS ?= prims varactor_acc vco cp
FULL ?= vco_full

# the project's own environment inside the checkout; its bin goes first on PATH so that the python3 of the
# signoff configurations' build and post commands, which signoff starts, is the venv's as well
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export VIRTUAL_ENV := $(VENV)
export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup gds decks netlists rules check balance characterised test signoff full clean

setup: $(VENV)/.installed

$(PYTHON):
	python3 -m venv $(VENV)

$(VENV)/.installed: $(PYTHON) pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: setup
	$(PYTHON) -m opaltank.build signoff/prims.toml
	$(PYTHON) -m opaltank.build signoff/varactor_acc.toml
	$(PYTHON) -m opaltank.tile --out build/tile/vco.gds
	$(PYTHON) -m opaltank.fill build/tile/vco.gds build/gds/vco.gds

decks: setup
	$(PYTHON) -m opaltank.decks signoff/prims.toml signoff/varactor_acc.toml

# the project's own script for LU.b and the wide-line spacings, on every built cell
rules: gds
	$(PYTHON) -m opaltank.rules build/gds/*.gds

# the GDS checker: common centroids, closed rings and no NMOS over NWell, on every built cell
check: gds
	$(PYTHON) -m opaltank.check build/gds/*.gds

# the tank nets' capacitance balance, on Magic's extraction of the cells that carry both
BALANCED ?= tankpair_w4375_f24_l130_s5300 swcell_s5300_w12000_f4_l130 bank4

balance: gds
	status=0; \
	signoff extract signoff/prims.toml $(BALANCED) --out build/signoff/balance --to build/balance || status=1; \
	$(PYTHON) -m opaltank.check --balance $(BALANCED:%=build/balance/%.spice) || status=1; \
	exit $$status

# the VCO's xschem schematic, its netlist and the inductor model, from design/vco.toml
netlists: setup
	$(PYTHON) -m opaltank.vco

test: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: gds netlists
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || exit 1; \
	done

# the full characterisation at every point of the specification range, outside CI
full: gds netlists
	@for config in $(FULL); do \
	  signoff run signoff/$$config.toml || exit 1; \
	done

# the primitives' figures regenerated from the last prims run, against the committed ones
characterised: setup
	$(PYTHON) -m opaltank.characterised --out build/characterised.toml --compare design/characterised.toml

clean:
	rm -rf build spec
