CELLS := gm_dd leak bias rect follower follower_supply dig_buf seq_power seq_hold pin_switch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

# Every Python step runs in a virtual environment under build/, because the system Python refuses pip installs.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv all netlists layout rtl flow test check channel-typ long-runs long-records crossings mismatch wake-rails wake-long-sleep plots clean

all: venv netlists layout rtl flow

# PYTHON
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no subcircuit $*"; rm -f $@; exit 1)

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/gm_dd.gds build/extracted/gm_dd_merged.spice

build/layout/gm_dd.gds: layout/gm_dd.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# The channel simulates the extraction with the parallel fingers of each device merged, which runs about
# ten times faster than 158 single fingers in every copy and keeps every wiring capacitor.
build/extracted/gm_dd_merged.spice: build/layout/gm_dd.gds build/xschem/gm_dd.spice layout/merge_fingers.py | venv
	signoff extract signoff/gm_dd.toml gm_dd
	$(PYTHON) layout/merge_fingers.py build/extracted/gm_dd.spice $@

# LOGIC
rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s wake_seq -o $@ $<

# the sequencer placed and routed by the stock OpenROAD flow; seq_flow times it, and the wake bench simulates
# its routed netlist for the sequencer's share of the active power
ROUTED := build/flow/results/ihp-sg13g2/wake_seq/base/6_final.v

flow: $(ROUTED)

$(ROUTED): rtl/wake_seq.sv flow/config.mk flow/constraint.sdc flow/run_flow.py | venv
	$(PYTHON) flow/run_flow.py --build

# TESTS AND SIGN-OFF
test: venv
	$(PYTHON) -m pytest -q tests

check: all test
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one run of the channel at typical, without the mismatch samples of its rows
channel-typ: all
	signoff sim signoff/dorvox.toml channel --corner typ --samples 0

# LONG RUNS, outside CI; their results are recorded in doc/long_runs.md
long-runs: crossings mismatch wake-rails wake-long-sleep

# the envelope's baseline over 30 fixed-seed mismatch samples at typ, where CI runs ten
mismatch: all
	signoff sim signoff/dorvox.toml channel --corner typ --samples 30 --out build/signoff/mismatch_channel

# every process corner at both ends of supply and temperature, and the process corners against the other end
# of the passives; each bench writes its own folder under build/crossings
CROSSINGS := signoff/crossings/dorvox.crossings.toml
CROSSING_CORNERS := typ,slow_cold,fast_hot,fs,sf,slow_best_passives,fast_worst_passives
CROSSING_AT := --at temp=0,70 --at vdd=1.08,1.32 --samples 0

# every bench runs even when a row misses in an earlier one; the target fails if any does
crossings: all
	@status=0; \
	for bench in sleep wake levels dynamic_range; do \
		signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) $(CROSSING_AT) \
			--out build/crossings/$$bench || status=1; \
	done; \
	signoff sim $(CROSSINGS) sampler --corner $(CROSSING_CORNERS) $(CROSSING_AT) --at reset_high=0,1 \
		--out build/crossings/sampler || status=1; \
	signoff sim $(CROSSINGS) startup --corner $(CROSSING_CORNERS) $(CROSSING_AT) --at stop_at=3m \
		--out build/crossings/startup || status=1; \
	exit $$status

wake-rails: all
	signoff sim signoff/dorvox.toml wake --corner typ,slow_cold,fast_hot --at state_start=0 --out build/signoff/wake_rails
	signoff sim signoff/dorvox.toml wake --corner typ --at state_start=1.2 --out build/signoff/wake_rails
	signoff sim signoff/dorvox.toml wake --corner slow_cold --at state_start=1.08 --out build/signoff/wake_rails
	signoff sim signoff/dorvox.toml wake --corner fast_hot --at state_start=1.32 --out build/signoff/wake_rails

wake-long-sleep: all
	signoff sim signoff/dorvox.toml wake --corner fast_hot --at enable_at=100m --at tone_stop=108m --at stop_at=112m --out build/signoff/wake_long_sleep

# audio through the channel model on one core, with its speed against real time
long-records: venv
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.long_records

# the layout picture needs a Python with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots: layout venv
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check 'matplotlib>=3.8'
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/layout_plot.py

clean:
	rm -rf build
