# miyo-vernier build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl setup test convert ramp signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder, and several at once need undo in memory
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# timing logic onto kit cells, and the encoder for co-simulation
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_TYP   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl: $(BUILD)/rtl/adc_timing.spice $(BUILD)/rtl/adc_encoder_cosim.vvp

$(BUILD)/rtl/adc_timing.spice: rtl/adc_timing.sv flow/synth_timing.ys scripts/json2spice.py
	@mkdir -p $(BUILD)/rtl $(BUILD)/lib
	cp $(KIT_TYP) $(BUILD)/lib/typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log flow/synth_timing.ys
	python3 scripts/json2spice.py $(BUILD)/rtl/adc_timing.json adc_timing $(KIT_SPICE) $@

$(BUILD)/rtl/adc_encoder_cosim.vvp: rtl/adc_encoder.sv tb/adc_encoder_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ tb/adc_encoder_cosim.sv rtl/adc_encoder.sv

# project set-up: the Python packages that the benches and tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

test: setup all
	python3 -m pytest -q tests

# a short ramp through the transistor converter at the typical corner, codes printed
convert: all
	MIYO_STANDALONE=1 python3 benches/ramp.py --trim 16 --codes 124 131 --chunks 2

# the whole typical ramp outside signoff
ramp: all
	MIYO_STANDALONE=1 python3 benches/ramp.py --trim 16

signoff: all
	signoff run signoff/adc.toml
