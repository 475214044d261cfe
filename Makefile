PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup rtl layout lock test pytest signoff bench crossings offsets clean

all: rtl layout

# SET-UP
setup:
	bash tools/setup.sh

# BUILD
rtl: build/rtl/pescal_seq.vvp

build/rtl/pescal_seq.vvp: rtl/pescal_seq.sv rtl/pescal_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The drawn array: GDS, the schematic that LVS reads, and a picture for the datasheet.
layout: build/layout/pescal_array.gds

build/layout/pescal_array.gds: layout/array.py cells/pescal_array.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/array.py

doc/pescal_array.png: build/layout/pescal_array.gds
	cp build/layout/pescal_array.png $@

# MAIN JOB
# Whole circuit at typical: lock time, and a plot of output frequency against time.
lock: setup rtl
	signoff sim signoff/pescal.toml lock --corner $(CORNER) | tee build/lock_$(CORNER).log
	$(PYTHON) -m pescal.lockplot build/signoff/pescal.sim.lock/spec/lock/$(CORNER)/lock.txt build/lock_$(CORNER).png

# One bench at one corner while designing: make bench BENCH=cellratio CORNER=ss_hot
bench: rtl layout
	signoff sim signoff/pescal.toml $(BENCH) --corner $(CORNER)

# Design testbenches at tt and where the corners cross, two runs at a time (not part of make test)
crossings: rtl
	bash crossings/run.sh

# Lock testbench at tt and ss_hot from four divider phases and with the ring 8% fast and slow,
# three runs at a time (not part of make test)
offsets: rtl
	bash offsets/run.sh

# TESTS
test: setup rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
