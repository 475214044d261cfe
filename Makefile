PYTHON ?= python3
CORNER ?= tt

.PHONY: all setup rtl layout lock seqcurrent test pytest signoff bench crossings offsets clean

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

# The sequencer's supply current at tt, which the lock testbench draws through an include
seqcurrent:
	signoff sim signoff/pescal.toml seqcurrent --corner tt --samples 0 -j 1 --out build/seqcurrent
	$(PYTHON) -m pescal.seqcurrent include build/seqcurrent/spec/seqcurrent/tt/command.log benches/seqcurrent.inc

# One bench at one corner while designing: make bench BENCH=cellratio CORNER=ss_hot
bench: rtl layout
	signoff sim signoff/pescal.toml $(BENCH) --corner $(CORNER)

# Design testbenches at tt and where the corners cross, two runs at a time or JOBS (not part of make test)
crossings: rtl
	bash crossings/run.sh

# Lock testbench at tt and ss_hot from four divider phases and with the ring 8% fast and slow,
# three runs at a time or JOBS (not part of make test)
offsets: rtl
	bash offsets/run.sh

# TESTS
test: setup rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The array's configuration runs beside the whole circuit's on two cores, since its DRC,
# LVS and extraction are single-threaded, and the whole circuit's gets the rest, so the two
# never start more simulations than there are cores. Its report is printed after the other's.
signoff:
	@mkdir -p build
	@cores=$$(nproc); array_cores=2; [ $$cores -ge 4 ] || array_cores=1; \
	pescal_cores=$$((cores - array_cores)); [ $$pescal_cores -ge 1 ] || pescal_cores=1; \
	status=0; \
	signoff run signoff/array.toml -j $$array_cores > build/signoff_array.log 2>&1 & array=$$!; \
	signoff run signoff/pescal.toml -j $$pescal_cores || status=1; \
	wait $$array || status=1; \
	cat build/signoff_array.log; exit $$status

clean:
	rm -rf build
