PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mamdle.toml
BENCH ?= ac
CORNER ?= tt
JOBS ?= $(shell nproc)

GENERATED := benches/channel.spice benches/prbs7_5g.inc benches/prbs7_6g.inc benches/prbs7_overdrive_5g.inc \
             benches/headroom_copies.inc

.PHONY: all setup build test signoff sim crossings mismatch overdrive clean

all: build test

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

build: $(GENERATED)

benches/channel.spice: model/channel.py
	$(PYTHON) -m model.channel

benches/prbs7_5g.inc benches/prbs7_6g.inc benches/prbs7_overdrive_5g.inc &: benches/gen_stimulus.py measure/prbs.py
	$(PYTHON) benches/gen_stimulus.py

benches/headroom_copies.inc: benches/gen_headroom.py $(wildcard circuits/*.spice)
	$(PYTHON) benches/gen_headroom.py

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# RUNS OUTSIDE CI
# Each writes its section of doc/crossings.md; they use at most RUNJOBS ngspice runs at a time.
RUNJOBS ?= 3

crossings: build
	$(PYTHON) runs/crossings.py -j $(RUNJOBS)

mismatch: build
	$(PYTHON) runs/mismatch.py -j $(RUNJOBS)

overdrive: build
	$(PYTHON) runs/overdrive.py -j $(RUNJOBS)

clean:
	rm -rf build
