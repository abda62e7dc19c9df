# miyo-vernier build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl setup test convert reference ramp ramp-corners v2d-gain signoff extract clean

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

# timing logic onto kit cells, and both logic blocks for co-simulation
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_TYP   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl: $(BUILD)/rtl/adc_timing.spice $(BUILD)/rtl/adc_logic_cosim.vvp

$(BUILD)/rtl/adc_timing.spice: rtl/adc_timing.sv flow/synth_timing.ys scripts/json2spice.py
	@mkdir -p $(BUILD)/rtl $(BUILD)/lib
	cp $(KIT_TYP) $(BUILD)/lib/typ.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log flow/synth_timing.ys
	python3 scripts/json2spice.py $(BUILD)/rtl/adc_timing.json adc_timing $(KIT_SPICE) $@

$(BUILD)/rtl/adc_logic_cosim.vvp: rtl/adc_timing.sv rtl/adc_encoder.sv tb/adc_logic_cosim.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ tb/adc_logic_cosim.sv rtl/adc_timing.sv rtl/adc_encoder.sv

# project set-up: the Python packages that the benches, the layout script, the datasheet and the tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib

test: setup all
	python3 -m pytest -q tests

# a few conversions through the transistor converter at the typical corner, codes printed
convert: setup all extract
	MIYO_STANDALONE=1 MIYO_RUN=$(abspath $(BUILD))/convert python3 benches/ramp.py --trim 16 --codes 127 128 --chunks 2 --check

# the CI solver setting against a tight reference, at each corner (not part of CI)
REFERENCE_CORNERS ?= tt ss_cold ff_hot
reference: setup all extract
	for corner in $(REFERENCE_CORNERS); do \
	    MIYO_STANDALONE=1 MIYO_CORNER=$$corner MIYO_RUN=$(abspath $(BUILD))/reference/$$corner \
	        python3 benches/reference.py || exit 1; \
	done

# the whole typical ramp outside signoff
ramp: all extract
	MIYO_STANDALONE=1 python3 benches/ramp.py --trim 16

# the ramp after trim at every corner, too long for CI
RAMP_CORNERS ?= tt ss_cold ff_hot
ramp-corners: all layout
	for corner in $(RAMP_CORNERS); do \
	    signoff sim benches/long/long.toml ramp --corner $$corner --out $(BUILD)/long/$$corner || exit 1; \
	done

# the V2D's gain over the whole trim range at every corner, outside CI
v2d-gain: all layout
	for corner in $(RAMP_CORNERS); do \
	    signoff sim benches/long/long.toml v2d_gain --corner $$corner --out $(BUILD)/long/v2d_gain_$$corner || exit 1; \
	done

signoff: all layout
	signoff run signoff/adc.toml
	signoff run signoff/v2d.toml

# the V2D layout, drawn by a Magic script from the schematic's sizes
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(BUILD)/layout/v2d.gds

$(BUILD)/layout/v2d.gds: layout/v2d.tcl layout/rowcell.tcl layout/stage.tcl layout/extblock.py \
        $(BUILD)/xschem/v2d.spice $(BUILD)/xschem/vdl_cell.spice $(BUILD)/xschem/dcmp.spice
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/v2d.tcl) </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@grep '^layout:' $(BUILD)/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

# the drawn V2D's extracted netlist, for runs outside signoff
extract: layout
	signoff extract signoff/v2d.toml v2d

# the model and the logic's flow
include $(wildcard mk/*.mk)
