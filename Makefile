# cuatracksram
PYTHON ?= python3
CONFIG := signoff/cuatracksram.toml
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes each preprocessed module to a fixed name in the temporary
# directory and removes it after loading, so two KLayout runs at once (the two faults that
# redraw the core) can take each other's file. Each run gets its own temporary directory.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$(mktemp -d) klayout

.PHONY: all generated test pattern sim crossings timing energy-split signoff clean layout layout-png bist flow plots

all: generated test

# Regenerate the macro's top levels and the whole-macro benches
generated:
	$(PYTHON) scripts/make_top.py
	$(PYTHON) scripts/make_benches.py
	$(PYTHON) scripts/make_variant.py
	$(PYTHON) tests/cases/measure/make_cases.py
	$(PYTHON) tests/cases/model/make_cases.py
	$(PYTHON) tests/cases/timing/make_cases.py

# Draw the array core (build/gds/array.gds, bitcell.gds, trackcell.gds)
layout:
	$(KLAYOUT) -zz -r scripts/draw_array.py

# Picture of the drawn core for the README and datasheet
layout-png: layout
	$(KLAYOUT) -zz -r scripts/plot_layout.py

# Datasheet plots (build/plots) from the whole sign-off run's folders, after make signoff
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/cuatracksram --out build/plots

# Run the unit tests of the measurements
test:
	$(PYTHON) -m unittest discover -s tests -v

# Run the March C- engine's testbench and reset test around the macro model
bist:
	$(PYTHON) scripts/bist.py

# Run the stock ORFS flow on the March C- engine (build/flow)
flow:
	$(PYTHON) scripts/flow.py

# Run the pattern at the typical corner, the main job
pattern: layout
	signoff sim $(CONFIG) pattern --corner tt

# Run any bench at one corner: make sim BENCH=read CORNER=slow
BENCH ?= read
CORNER ?= tt
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the blocks' shortest benches at the crossings of the supply, temperature and passive ranges
CROSSINGS := slow,fast_low,slow_bcs,fast_wcs
crossings: layout
	signoff sim bench/crossings.toml offset snm --corner $(CROSSINGS) --samples 50 --out build/crossings/blocks
	signoff sim bench/crossings.toml track standby --corner $(CROSSINGS) --samples 0 --out build/crossings/macro

# Search the set-up and hold of the input latches at slow, tt and fast, one corner after the other on two cores
TIMING_CORNERS := slow,tt,fast
timing: layout
	signoff sim bench/timing.toml timing --corner $(TIMING_CORNERS) -j 1 --out build/timing/signoff
	$(PYTHON) scripts/timing.py table build/timing/signoff --corners $(TIMING_CORNERS) --out build/timing/timing.csv

# Split the energy bench's read and write energy by block, at tt
# The sim exits 1 while the energy row is missed, so the split goes on once the run has written its waves.
ENERGY_RUN := build/signoff/cuatracksram.sim.energy/spec/energy/tt
energy-split: layout
	rm -rf $(ENERGY_RUN)
	signoff sim $(CONFIG) energy --corner tt || test -s $(ENERGY_RUN)/energy.txt
	$(PYTHON) scripts/energy_split.py $(ENERGY_RUN)/run.sp --instances

# Run the whole sign-off of every configuration, going on past a failed one
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
