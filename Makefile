SIGNOFF ?= signoff
CONFIG := signoff/eldrail.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

BLOCKS := $(wildcard spice/*.spice)
BENCHES := $(wildcard benches/*.sp)

.PHONY: all build layout picture main test signoff crossings clean

all: build

# the sign-off configuration is read and checked and the core is drawn, nothing is simulated
build: build/netlists.ok layout

build/netlists.ok: $(BLOCKS) $(BENCHES) $(CONFIG) signoff/eldrail.limits.toml signoff/corners.toml
	@mkdir -p build
	$(SIGNOFF) validate $(CONFIG)
	@touch $@

# drawn core, from magic's unit devices
layout: build/gds/eldrail_core.gds

build/gds/eldrail_core.gds: layout/eldrail_core.py spice/eldrail_core.spice spice/eldrail_ea.spice spice/eldrail_fvf.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/eldrail_core.py

picture: doc/eldrail_core_layout.png

doc/eldrail_core_layout.png: build/gds/eldrail_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# the whole regulator at typical: power-up and the load step
main: build
	$(SIGNOFF) sim $(CONFIG) function --corner typical
	$(SIGNOFF) sim $(CONFIG) load_step --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	sweeps/crossings.sh; status=$$?; $(PYTHON) sweeps/crossings_table.py && exit $$status

clean:
	rm -rf build
