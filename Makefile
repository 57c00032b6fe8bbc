PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mamdle.toml
BENCH ?= ac
CORNER ?= tt
JOBS ?= $(shell nproc)

GENERATED := benches/channel.spice benches/prbs7_5g.inc benches/prbs7_6g.inc benches/prbs7_overdrive_5g.inc \
             benches/prbs7_codestep_5g.inc benches/prbs7_wake_5g.inc \
             benches/headroom_copies.inc

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
# one GDS a drawn block, from its own script in layout/; procs.tcl holds what the scripts share
BLOCKS := $(basename $(notdir $(filter-out layout/procs.tcl,$(wildcard layout/*.tcl))))
LAYOUT := $(BLOCKS:%=build/layout/%.gds)
# Magic's extraction of each block with each transistor's fingers merged back into one instance
EXTRACTED := $(BLOCKS:%=build/extracted/%.merged.spice)
SCHEMATIC_core := circuits/core.spice circuits/buffer.spice circuits/tap.spice circuits/tail_dac.spice

.PHONY: all setup build layout extracted plot test signoff sim runtime crossings mismatch overdrive codestep powerdown current-density channel-range levers pad noise-budget model-budget touchstone datasheet clean

all: build test

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

build: $(GENERATED) $(LAYOUT) $(EXTRACTED)

benches/channel.spice: benches/gen_channel.py
	$(PYTHON) benches/gen_channel.py

benches/prbs7_5g.inc benches/prbs7_6g.inc benches/prbs7_overdrive_5g.inc benches/prbs7_codestep_5g.inc \
  benches/prbs7_wake_5g.inc &: benches/gen_stimulus.py measure/prbs.py
	$(PYTHON) benches/gen_stimulus.py

benches/headroom_copies.inc: benches/gen_headroom.py $(wildcard circuits/*.spice)
	$(PYTHON) benches/gen_headroom.py

layout: $(LAYOUT)

# Magic reports a script error and still exits 0, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(dir $@)$*.log 2>&1 \
		&& test -s $@ || { tail -5 $(dir $@)$*.log; echo "layout: no $@, see $(dir $@)$*.log" >&2; exit 1; }

extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

.PRECIOUS: build/extracted/%.spice
.SECONDEXPANSION:
build/extracted/%.merged.spice: build/extracted/%.spice layout/merge_fingers.py $$(or $$(SCHEMATIC_$$*),circuits/$$*.spice)
	$(PYTHON) layout/merge_fingers.py $< $(or $(SCHEMATIC_$*),circuits/$*.spice) -o $@

plot: $(BLOCKS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Summed simulation time of the last whole run in build/signoff, by configuration and bench
runtime:
	$(PYTHON) runs/runtime.py build/signoff

# RUNS OUTSIDE CI
# Each writes its section of doc/crossings.md; they use at most RUNJOBS ngspice runs at a time.
RUNJOBS ?= 3

crossings: build
	$(PYTHON) runs/crossings.py -j $(RUNJOBS)

mismatch: build
	$(PYTHON) runs/mismatch.py -j $(RUNJOBS)

overdrive: build
	$(PYTHON) runs/overdrive.py -j $(RUNJOBS)

codestep: build
	$(PYTHON) runs/codestep.py -j $(RUNJOBS)

powerdown: build
	$(PYTHON) runs/powerdown.py -j $(RUNJOBS)

channel-range: build
	$(PYTHON) runs/channel_range.py -j $(RUNJOBS)

current-density: build
	$(PYTHON) runs/current_density.py

levers: build
	$(PYTHON) runs/levers.py -j $(RUNJOBS)

pad: build
	$(PYTHON) runs/pad.py

noise-budget: build
	$(PYTHON) runs/noise_budget.py

model-budget: build
	$(PYTHON) runs/model_budget.py -j $(RUNJOBS)

# The datasheet's curves and tables, drawn from a whole signoff run (make signoff or CI)
datasheet:
	$(PYTHON) -m model.datasheet build/signoff doc

# Generated two-ports of the model at tt for every code pair, in build/touchstone (not committed)
touchstone: build
	rm -rf build/touchstone
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/touchstone/sim
	$(PYTHON) -m model.touchstone build/touchstone/sim/spec/model/tt tt build/touchstone

clean:
	rm -rf build
