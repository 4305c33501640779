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
CTRL_HOLD := $(BUILD)/ctrl/huia_ctrl_rx_hold.inc

# the RECEIVE state of rtl/huia_ctrl.sv, held for the trim search of the benches with the logic
RX_LEVELS := tx_on=0 txsh_on=1 rx_on=1 rxsh_on=0 lb_on=0 det_en=0 dwell=0 leaving=0

# figures shown by the typical run
TYPICAL := rx_ac rx_noise rx_tran loopback power

# corners at the crossings of the specified ranges, and the shortest bench of each block
CROSSINGS := ss_cold_hv,ff_hot_wcs,ss_cold_bcs,ss_hot_bcs,tt_lv,tt_hv
CROSSING_BENCHES := sw_sp rx_ac rx_noise tank_kick startup bias_kick det_law rx_tran

.PHONY: all build netlists ctrl typical crossings test check detector-scale clean

all: build typical

build: netlists ctrl

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, even for a batch run
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*" >&2; exit 1; }

ctrl: $(CTRL) $(CTRL_HOLD)

$(BUILD)/ctrl/huia_ctrl.v: rtl/huia_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/synth.log -c scripts/synth_ctrl.tcl

$(CTRL): $(BUILD)/ctrl/huia_ctrl.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(KIT_CELLS) $@

$(CTRL_HOLD): $(CTRL) scripts/ctrl_hold.py
	$(PYTHON) scripts/ctrl_hold.py $< xdut.xctrl $@ $(RX_LEVELS)

# Run benches with signoff sim and print every figure: $(1) configuration, $(2) benches,
# $(3) corners, $(4) name of the run. signoff sim exits non-zero on a missed row too, so make
# stops only where a run gave no value or signoff sim failed for another reason.
define simulate
	@mkdir -p $(BUILD)
	@signoff sim $(1) $(2) --corner $(3) --samples 0 --out $(BUILD)/signoff/$(4) \
		> $(BUILD)/$(4).log 2>&1; status=$$?; cat $(BUILD)/$(4).log; \
	if grep -q ', not measured' $(BUILD)/$(4).log; then echo "a bench gave no value" >&2; exit 1; fi; \
	if [ $$status -ne 0 ] && ! grep -q ', missed' $(BUILD)/$(4).log; then echo "signoff sim failed" >&2; exit 1; fi
endef

# the whole chain at the typical corner
typical: build
	$(call simulate,signoff/huia_front.toml,$(TYPICAL),tt,typical)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: build
	$(call simulate,crossings/huia_front_crossings.toml,$(CROSSING_BENCHES),$(CROSSINGS),crossings)

test: build
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# the detector's one scale constant, at tt and 27 C
detector-scale: build
	$(PYTHON) scripts/detector_scale.py

clean:
	rm -rf $(BUILD)/netlist $(BUILD)/ctrl $(BUILD)/signoff
