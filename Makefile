SIGNOFF ?= signoff
CONFIG := signoff/eldrail.toml
PYTHON ?= python3

BLOCKS := $(wildcard spice/*.spice)
BENCHES := $(wildcard benches/*.sp)

.PHONY: all build main test signoff crossings clean

all: build

# the sign-off configuration is read and checked, nothing is simulated
build: build/netlists.ok

build/netlists.ok: $(BLOCKS) $(BENCHES) $(CONFIG) signoff/eldrail.limits.toml signoff/corners.toml
	@mkdir -p build
	$(SIGNOFF) validate $(CONFIG)
	@touch $@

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
	sweeps/crossings.sh

clean:
	rm -rf build
