PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup rtl lock test pytest signoff bench crossings clean

all: rtl

# SET-UP
setup:
	bash tools/setup.sh

# BUILD
rtl: build/rtl/pescal_seq.vvp

build/rtl/pescal_seq.vvp: rtl/pescal_seq.sv rtl/pescal_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# MAIN JOB
# Whole circuit at typical: lock time, and a plot of output frequency against time.
lock: setup rtl
	signoff sim signoff/pescal.toml lock --corner $(CORNER) | tee build/lock_$(CORNER).log
	$(PYTHON) -m pescal.lockplot build/signoff/pescal.sim.lock/spec/lock/$(CORNER)/lock.txt build/lock_$(CORNER).png

# One bench at one corner while designing: make bench BENCH=cellratio CORNER=ss_hot
bench: rtl
	signoff sim signoff/pescal.toml $(BENCH) --corner $(CORNER)

# Design testbenches at tt and where the corners cross, two runs at a time (not part of make test)
crossings: rtl
	bash crossings/run.sh

# TESTS
test: setup rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
