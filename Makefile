# polarbias-sram build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
TOOLS := xschem ngspice signoff python3

.PHONY: all netlists stimulus split setup check-tools check-kit test checkerboard mismatch-split clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := $(patsubst %,build/stimulus/%.sp,macro short calibrated calibrated_full)
SPLIT := $(patsubst %,build/split/%.spice,slice column polarbias_sram)

all: netlists stimulus split

setup:
	@bash scripts/setup.sh

check-tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

check-kit:
	@test -f $(XSCHEMRC) || { echo "missing kit file: $(XSCHEMRC) (set PDK_ROOT)" >&2; exit 1; }
	@test -f $(HD_SPICE) || { echo "missing kit file: $(HD_SPICE) (set PDK_ROOT)" >&2; exit 1; }

netlists: $(NETLISTS)

# xschem exits 0 without a netlist when its HOME has no .xschem, so the output is checked
build/xschem/%.spice: xschem/%.sch | check-tools check-kit
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $<, see build/xschem/$*.log" >&2; exit 1; }

stimulus: $(STIMULUS)

build/stimulus/%.sp: scripts/stimulus.py | check-tools
	@mkdir -p build/stimulus
	python3 scripts/stimulus.py $* $@

# the macro's levels with each block's supply on a global net, for the standby bench
split: $(SPLIT)

$(SPLIT) &: scripts/split_supplies.py $(wildcard spice/*.spice) | check-tools
	python3 scripts/split_supplies.py --source spice --out build/split

# the checkerboard and its inverse on the whole macro at the typical corner
checkerboard: setup all
	signoff sim signoff/polarbias.toml macro --corner tt

# minimum-swing spread by device group at fs, 1.45 V, at both temperature ends
# It takes about two hours of CPU on two cores, so it is not part of test.
SPLIT_OUT ?= build/mismatch_split
mismatch-split: setup all
	python3 scripts/mismatch_split.py --corner fs --vdd 1.45 --temp -40 --samples 30 --jobs 2 --out $(SPLIT_OUT)
	python3 scripts/mismatch_split.py --corner fs --vdd 1.45 --temp 105 --samples 30 --jobs 2 --out $(SPLIT_OUT)

# sign-off on every configuration and the script tests side by side, then the open items
# The tests run beside sign-off, because they fill the cores that the last
# whole-macro runs leave idle.
test: setup all
	@status=0; \
	python3 -m pytest -q tests >build/pytest.log 2>&1 & tests=$$!; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	wait $$tests || status=1; \
	echo "Script tests (python3 -m pytest -q tests):"; cat build/pytest.log; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
