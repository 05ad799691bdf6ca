SIGNOFF ?= signoff
CONFIG := signoff/eldrail.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

BLOCKS := $(wildcard spice/*.spice)
BENCHES := $(wildcard benches/*.sp)

.PHONY: all build layout picture main model test signoff bench_times crossings datasheet characteristics spectrum clean

all: build

# the sign-off configuration is read and checked and the core is drawn, nothing is simulated
build: build/netlists.ok layout

build/netlists.ok: $(BLOCKS) $(BENCHES) $(CONFIG) signoff/eldrail.limits.toml signoff/corners.toml
	@mkdir -p build
	$(SIGNOFF) validate $(CONFIG)
	@touch $@

# drawn blocks, from magic's unit devices
layout: build/gds/eldrail_core.gds build/gds/eldrail_pass.gds build/gds/eldrail_cout.gds build/gds/eldrail_divider.gds

build/gds/eldrail_core.gds: layout/eldrail_core.py layout/units.py spice/eldrail_core.spice spice/eldrail_ea.spice spice/eldrail_fvf.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/eldrail_core.py

build/gds/eldrail_pass.gds: layout/eldrail_pass.py layout/units.py spice/eldrail_pass.spice spice/eldrail.spice benches/pass_block.sp
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/eldrail_pass.py

build/gds/eldrail_cout.gds: layout/eldrail_cout.py layout/units.py spice/eldrail_cout.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/eldrail_cout.py

build/gds/eldrail_divider.gds: layout/eldrail_divider.py layout/units.py spice/eldrail_divider.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/eldrail_divider.py

picture: doc/eldrail_core_layout.png doc/eldrail_pass_layout.png doc/eldrail_cout_layout.png doc/eldrail_divider_layout.png

doc/eldrail_%_layout.png: build/gds/eldrail_%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# the whole regulator at typical: power-up and the load step
main: build
	$(SIGNOFF) sim $(CONFIG) function --corner typical
	$(SIGNOFF) sim $(CONFIG) load_step --corner typical

# the model's self-checking testbench in both simulators, with the parameters of the typical corner
MODEL_SOURCES := model/eldrail.sv model/eldrail_tb.sv

model: build/model/eldrail_parameters.svh
	cd build/model && iverilog -g2012 -I . -o eldrail_tb.vvp $(abspath $(MODEL_SOURCES)) && vvp -n eldrail_tb.vvp
	cd build/model && verilator --binary --timing -j 1 -I. --top-module eldrail_tb -o eldrail_tb \
	  $(abspath $(MODEL_SOURCES)) > verilator.log && ./obj_dir/eldrail_tb

build/model/eldrail_parameters.svh: model/eldrail_typical.svh
	@mkdir -p build/model
	cp $< $@

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# runs and processor time of each bench of the last sign-off run
TIMES_RUN ?= build/signoff/eldrail

bench_times:
	$(PYTHON) sweeps/bench_times.py $(TIMES_RUN)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	sweeps/crossings.sh; status=$$?; $(PYTHON) sweeps/crossings_table.py && exit $$status

# typical curves of the datasheet, plotted from copies of each bench's typical run folder
DATASHEET_BENCHES := power load_step stability psrr dc

datasheet: build
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	for bench in $(DATASHEET_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner typical --samples 0 -j 3 --out build/datasheet/$$bench || exit 1; \
	done
	$(PYTHON) sweeps/datasheet.py

# the datasheet's table from a sign-off run, for example
# make characteristics RUN=build/signoff/eldrail COMMIT=de6f629 RUN_NAME=CI
RUN_NAME ?= sign-off

characteristics:
	@test -n "$(RUN)" && test -n "$(COMMIT)" || { echo "usage: make characteristics RUN=folder COMMIT=hash [RUN_NAME=name]"; exit 1; }
	$(PYTHON) sweeps/characteristics.py $(RUN)/spec/values.csv $(COMMIT) "$(RUN_NAME)"

# a long seeded noise record of the model beside the transistors' .noise curve
SPECTRUM_RUN := build/spectrum/run/spec/model/typical

spectrum: build
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) model --corner typical --out build/spectrum/run
	@mkdir -p build/spectrum/record
	cd build/spectrum/record && verilator --binary --timing -j 1 -I$(abspath $(SPECTRUM_RUN)) \
	  --top-module eldrail_noise_tb -o noise_tb $(abspath model/eldrail.sv model/eldrail_noise_tb.sv) > verilator.log \
	  && ./obj_dir/noise_tb +seconds=4
	$(PYTHON) sweeps/spectrum.py build/spectrum/record/noise_record.txt $(SPECTRUM_RUN)/noise.txt \
	  doc/datasheet/noise_density.png

clean:
	rm -rf build
