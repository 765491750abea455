# khora-strobe build
HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM ?= xschem
IVERILOG ?= iverilog
CORNER ?= tt

LEAVES := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
LEVELS := $(patsubst spice/%.spice,build/spice/%.spice,$(wildcard spice/*.spice))
PDK_ROOT ?= /opt/pdk
KIT_CDL := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.cdl
KIT_CELLS := build/kit/BUFx2_ASAP7_75t_R.spice
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl venv test loop signoff clean
all: venv netlists rtl

# Python environment of the tests, benches and plots, pinned in requirements.txt
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# signoff starts the benches as python3, so the environment goes first on the PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

netlists: $(LEAVES) $(LEVELS) $(KIT_CELLS)

# Leaf schematics: xschem netlist, then the wire load on every internal net.
# xschem still writes a netlist when a symbol is missing, so its log is checked too.
build/cells/%.spice: cells/%.sch xschemrc $(wildcard xschem/*.sym) tools/wireload.py | $(VENV)/ready
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@if grep -q "IS MISSING" build/xschem/$*.log; then cat build/xschem/$*.log; exit 1; fi
	@mkdir -p build/cells
	$(PYTHON) tools/wireload.py build/xschem/$*.spice $@

# Hand-written levels above the leaves
build/spice/%.spice: spice/%.spice tools/wireload.py | $(VENV)/ready
	@mkdir -p build/spice
	$(PYTHON) tools/wireload.py $< $@

# Kit cells from the kit's CDL, whose devices carry no extracted parasitics
build/kit/%.spice: $(KIT_CDL) tools/kitcell.py tools/wireload.py | $(VENV)/ready
	@mkdir -p build/kit
	$(PYTHON) tools/kitcell.py $(KIT_CDL) $* build/kit/$*.raw
	$(PYTHON) tools/wireload.py build/kit/$*.raw $@

rtl: build/rtl/ctrl

build/rtl/ctrl: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $(RTL)

test: all
	$(PYTHON) -m pytest -q tests

# Closed loop at one corner, figures printed
loop: all
	signoff sim signoff/strobe.toml loop --corner $(CORNER)

# Model bench at one corner: block decks, the record, cold lock and relock with the RTL
.PHONY: model
model: all
	signoff sim signoff/strobe.toml model --corner $(CORNER)

signoff: all
	signoff run signoff/strobe.toml

# Logic bench: the controller's RTL around the loop model, every case printed
.PHONY: logic
logic: all
	signoff sim signoff/strobe.toml rtl --corner tt

# The line over 32 mismatch seeds at one corner, figures printed
.PHONY: line-mismatch-32
line-mismatch-32: all
	LINE_MISMATCH_SEEDS=32 signoff sim signoff/strobe.toml line_mismatch --corner $(CORNER)

# Seeds FIRST_SEED to LAST_SEED of that run alone, one ngspice run at a time.
# Seed n draws the same offsets here as in the whole run.
.PHONY: line-mismatch-seeds
FIRST_SEED ?= 22
LAST_SEED ?= 32
line-mismatch-seeds: all
	LINE_MISMATCH_SEEDS=$(FIRST_SEED)-$(LAST_SEED) LINE_MISMATCH_JOBS=1 signoff sim signoff/strobe.toml line_mismatch \
	  --corner $(CORNER) -j 1 --out build/signoff/line-mismatch-$(FIRST_SEED)-$(LAST_SEED)

# Line bench with the fine sweeps at both lock points, DNL and the largest fine step,
# at both temperature ends of one corner, one end at a time
.PHONY: line-fine
line-fine: all
	LINE_FINE=1 signoff sim signoff/strobe.toml line --corner $(CORNER) -j 1 --out build/signoff/line-fine-$(CORNER)

# Duty loop and control stage at one corner. make duty runs the sign-off set with its 12 seeds.
.PHONY: duty control-stage duty-fast-lock-off duty-presets
duty: all
	signoff sim benches/blocks.toml duty --corner $(CORNER)

# Middle presets at 3.2 GHz, every preset at 2.4 GHz and 48 seeds, for the duty loop notes
duty-presets: all
	DUTY_SET=presets signoff sim benches/blocks.toml duty --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# The duty bench at tt with fl_en low, for the comparison of relock with fast lock on.
# Its lock segment is longer and it runs no seeds.
duty-fast-lock-off: all
	DUTY_FAST_LOCK=0 DUTY_SEEDS=0 signoff sim benches/blocks.toml duty --corner tt --out build/signoff/$@

control-stage: all
	signoff sim benches/blocks.toml control_stage --corner $(CORNER)

# Receiver, detector and divider with the section loads
.PHONY: clocking
clocking: all
	signoff sim benches/blocks.toml clocking --corner $(CORNER)

# WIRE LOADS
# Every transistor bench with cwire doubled to 0.3 fF at tt, ss and ff, each row judged as in sign-off.
# WIRE_BENCHES picks some of them, each set into its own WIRE_OUT; the figures land in WIRE_OUT/spec/table.md.
WIRE_BENCHES ?= loop model duty line line_mismatch
WIRE_JOBS ?= 3
WIRE_OUT ?= build/signoff/wire-loads
.PHONY: wire-loads
wire-loads: all
	signoff sim signoff/strobe.toml $(WIRE_BENCHES) --corner tt,ss,ff --at cwire=0.3e-15 -j $(WIRE_JOBS) --out $(WIRE_OUT)

# CROSSINGS
# Corners the specification's ranges allow beyond the sign-off three, one at a time:
# make crossing-duty CROSSING=ss-cold. The duty bench runs only the lock of its run 3g2_40.
CROSSING ?= ss-cold
AT_ss-cold := --corner ss --at temp=-40
AT_ff-hot := --corner ff --at temp=125 --at vdd=0.665
AT_ss-passives := --corner ss --at rfac=0.8 --at cfac=0.8
AT_ff-passives := --corner ff --at rfac=1.2 --at cfac=1.2
CROSSING_AT = $(or $(AT_$(CROSSING)),$(error CROSSING is one of ss-cold ff-hot ss-passives ff-passives))
CROSSING_OUT = build/signoff/$@-$(CROSSING)

.PHONY: crossing-clocking crossing-control-stage crossing-duty
crossing-clocking: all
	signoff sim benches/blocks.toml clocking $(CROSSING_AT) -j 1 --out $(CROSSING_OUT)

crossing-control-stage: all
	signoff sim benches/blocks.toml control_stage $(CROSSING_AT) -j 1 --out $(CROSSING_OUT)

crossing-duty: all
	DUTY_RUNS=3g2_40 DUTY_PRESETS=none DUTY_SEEDS=0 DUTY_JOBS=1 signoff sim benches/blocks.toml duty $(CROSSING_AT) -j 1 --out $(CROSSING_OUT)

clean:
	rm -rf build
