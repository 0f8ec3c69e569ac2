# ---------------------------------------------------------------------------
# Makefile   builds netlists, runs the loop and the checks
# ---------------------------------------------------------------------------
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
PYTHON          ?= /usr/bin/python3

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all packages netlists model loop loop-full power startup bands logic logic-lint flow crossings outputs-long behavioural plots layout extracted layout-plot test check clean

all: packages netlists model loop

# Debian packages of the scripts, installed where one is missing
packages:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2> /dev/null || \
	    { apt-get update -q && apt-get install -y -q python3-numpy python3-pytest python3-matplotlib; }

# xschem netlists, one leaf at a time
# xschem can exit 1 without a netlist when its user folder is missing, so
# a private HOME with that folder is made first.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

.NOTPARALLEL: $(NETLISTS)

# ---------------------------------------------------------------------------
# Typical corner runs
# ---------------------------------------------------------------------------
model: netlists extracted
	signoff sim signoff/argontxclock.toml model --corner tt --out build/sim/model

loop: netlists extracted
	signoff sim signoff/argontxclock.toml loop --corner tt --out build/sim/loop

bands: netlists extracted
	signoff sim signoff/argontxclock.toml bands --corner tt --out build/sim/bands

# whole transistor loop at the typical corner, outside CI
loop-full: netlists extracted
	$(PYTHON) benches/loop_full.py build/loop_full --corner tt

# supply power by block in lock at N = 24, outside CI
power: netlists extracted
	$(PYTHON) benches/power.py build/power --corner tt

# supply-ramp start-up at ss and -40 C, 1 us and 10 us ramps, outside CI
startup: netlists extracted
	$(PYTHON) benches/startup.py --ramp ramp_1us --ramp ramp_10us

# output path with 8 mismatch samples at tt and through standby at ff,
# 125 C and 1.71 V, outside CI
outputs-long: netlists extracted
	signoff sim benches/outputs_long.toml outputs_mismatch --corner tt --samples 8 --out build/outputs_long/mismatch
	signoff sim benches/outputs_long.toml outputs_hold --corner ff --samples 0 --out build/outputs_long/hold

# block benches at the crossings, outside CI
CROSSINGS := ss_cold,ff_hot,ss_low_rc,ff_high_rc

crossings: netlists extracted
	signoff sim benches/crossings.toml bands pushing transconductor divider detector pfdcp outputs \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings

# ---------------------------------------------------------------------------
# Control logic
# ---------------------------------------------------------------------------
logic:
	signoff sim signoff/argontxclock.toml logic --out build/sim/logic

logic-lint:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv

# control logic through OpenROAD-flow-scripts into build/flow
flow:
	flow/run.sh

# development loop; TRANSISTOR=lpf,gm,... swaps blocks for their leaves
TRANSISTOR ?=
DEV_CODES  ?=

behavioural: netlists
	$(PYTHON) benches/dev/loop_dev.py build/dev/$(or $(subst $(comma),_,$(TRANSISTOR)),behavioural) \
	    --transistor "$(TRANSISTOR)" $(DEV_CODES)

comma := ,

# plots from the last full run, or RUN=folder of another
RUN ?= build/signoff/argontxclock/spec

plots:
	$(PYTHON) benches/plot_bands.py $(RUN)/bands/tt doc/tuning_curves.png
	$(PYTHON) benches/plot_loop.py $(RUN)/loop/tt/loop doc/lock_transient.png 1.8
	$(PYTHON) budget/plot_noise.py $(RUN)/model/tt/model/budget doc/phase_noise.png

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Magic in batch mode can exit 0 after a script error, so the log is
# searched and a fresh GDS is required.
layout: layout/cco.tcl
	@mkdir -p build/layout
	@rm -f build/layout/cco.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/cco.tcl < /dev/null > build/layout/cco.log 2>&1 || \
	    { tail -20 build/layout/cco.log; exit 1; }
	@! grep -E '^(Error|.*invalid command|.*can.t read)' build/layout/cco.log || { echo "magic failed, see build/layout/cco.log"; exit 1; }
	@test -s build/layout/cco.gds || { echo "no build/layout/cco.gds"; exit 1; }

# the drawn cco as the models configuration simulates it, parallel devices merged
extracted: netlists layout
	signoff extract signoff/cco.toml cco
	$(PYTHON) layout/merge.py build/extracted/cco.spice build/extracted/cco_merged.spice

layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot_layout.py build/layout/cco.gds doc/cco_layout.png

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test: packages
	$(PYTHON) -m pytest -q tests

# signoff runs a bench a core, and the loop and model benches run two
# stages of their own at once, so signoff takes half the cores, and every
# core of a machine of three or fewer. With three eighths of the cores a
# CI run ran past its 120-minute limit.
JOBS := $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : n )))

check: netlists extracted logic-lint test
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "------------------------------------------------------------------"; \
	echo "signoff/pending"; \
	echo "------------------------------------------------------------------"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
