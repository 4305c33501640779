# huia-front build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
CTRL := $(BUILD)/ctrl/huia_ctrl.spice

# figures shown by the typical run
TYPICAL := rx_ac rx_noise rx_tran loopback power

.PHONY: all build netlists ctrl typical test check detector-scale clean

all: build typical

build: netlists ctrl

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, even for a batch run
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*" >&2; exit 1; }

ctrl: $(CTRL)

$(BUILD)/ctrl/huia_ctrl.v: rtl/huia_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/synth.log -c scripts/synth_ctrl.tcl

$(CTRL): $(BUILD)/ctrl/huia_ctrl.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(KIT_CELLS) $@

# the whole chain at the typical corner
typical: build
	@for bench in $(TYPICAL); do signoff sim signoff/huia_front.toml $$bench --corner tt --samples 0 || exit 1; done

test: build
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the detector's one scale constant, at tt and 27 C
detector-scale: build
	$(PYTHON) scripts/detector_scale.py

clean:
	rm -rf $(BUILD)/netlist $(BUILD)/ctrl $(BUILD)/signoff
