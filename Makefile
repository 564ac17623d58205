# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of the Spelk DAC
# ------------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

BUILD     := build
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/xschem/%.spice)
STIMULI   := $(addprefix $(BUILD)/stim/,function.spice sfdr.spice glitch.spice glitch_short.spice carries.spice settling.spice power.spice)
DECODER   := $(BUILD)/rtl/spelk_decoder.spice
CONFIG    := signoff/spelk.toml
CORNER    := tt_3v3_27c

.PHONY: all xschem decoder stimuli generated array layout extract layout-png test main sfdr model signoff \
        plots plots-doc glitch-vb-avdd vb-range crossings carries glitch-mismatch-record logic flow clean

all: xschem decoder stimuli generated layout extract

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
xschem: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

decoder: $(DECODER)

$(BUILD)/rtl/spelk_decoder.v: rtl/spelk_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c scripts/synth_decoder.tcl

# The synthesised netlist serves the DAC: the routed one would put the stock
# flow on the path of every build.
$(DECODER): $(BUILD)/rtl/spelk_decoder.v scripts/decoder_spice.tcl
	openroad -no_init -no_splash -exit scripts/decoder_spice.tcl > $(@D)/decoder_spice.log 2>&1 \
	    || { cat $(@D)/decoder_spice.log; exit 1; }
	@test -s $@ || { echo "openroad wrote no $@ (see $(@D)/decoder_spice.log)"; exit 1; }

stimuli: $(STIMULI)

# the committed array netlist must be what its generator writes
generated:
	@mkdir -p $(BUILD)
	tclsh scripts/array_netlist.tcl $(BUILD)/spelk_array.spice
	cmp $(BUILD)/spelk_array.spice spice/spelk_array.spice

array:
	tclsh scripts/array_netlist.tcl spice/spelk_array.spice

$(BUILD)/stim/%.spice: scripts/stimulus.tcl
	tclsh scripts/stimulus.tcl $* $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(BUILD)/layout/spelk_array.gds

$(BUILD)/layout/spelk_array.gds: layout/spelk_array.tcl scripts/array_netlist.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/spelk_array.tcl) \
	    < /dev/null > spelk_array.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(@D)/spelk_array.log)"; exit 1; }

# flat extraction, slice copies merged for the benches
extract: $(BUILD)/extracted/spelk_array.spice

$(BUILD)/layout/spelk_array.magic.spice: $(BUILD)/layout/spelk_array.gds layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(BUILD)/layout/extract.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/extract.log)"; exit 1; }

$(BUILD)/extracted/spelk_array.spice: $(BUILD)/layout/spelk_array.magic.spice spice/spelk_array.spice scripts/extracted_netlist.tcl
	tclsh scripts/extracted_netlist.tcl $< spice/spelk_array.spice spelk_array $@

layout-png: $(BUILD)/layout/spelk_array.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< doc/spelk_array.png

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test:
	tclsh tests/all.tcl

# JOBS caps the cores of the main job and of the records
JOBS ?=

# transfer, full scale and glitch at the typical corner, side by side, each
# bench's progress as it starts and ends, then its rows
MAIN_BENCHES := dac_function dac_fullscale dac_glitch
main: all
	tclsh scripts/main.tcl $(CONFIG) $(CORNER) $(or $(JOBS),3) $(BUILD)/signoff/main $(MAIN_BENCHES)

# the spectrum at the typical corner, the longest transient of the benches
sfdr: all
	signoff sim $(CONFIG) dac_sfdr --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/sfdr

# the real-number model against the transistors, its transfer and its
# 4096-point spectrum over the mismatch samples, at the typical corner
model: all
	signoff sim $(CONFIG) dac_model_static dac_model dac_model_spectrum --corner $(CORNER) -j 3

signoff: all
	signoff run $(CONFIG)

# Plots of the runs present, each from the first spec folder that holds its
# bench, into build/plots. MODEL names the model's dac_sfdr waveform, LABEL
# the run.
SPEC  ?= $(BUILD)/signoff/spelk/spec $(MAIN_BENCHES:%=$(BUILD)/signoff/main/%/spec) $(BUILD)/signoff/sfdr/spec
MODEL ?=
LABEL ?=
PLOT_OPTIONS = $(if $(MODEL),--model $(MODEL)) $(if $(LABEL),--label '$(LABEL)')
plots:
	tclsh scripts/plots.tcl $(PLOT_OPTIONS) --output $(BUILD)/plots $(SPEC)

# The committed plots of the datasheet come from one full sign-off run, so
# every figure must be there before doc/ is touched.
DOC_SPEC ?= $(BUILD)/signoff/spelk/spec
plots-doc:
	rm -rf $(BUILD)/plots-doc
	tclsh scripts/plots.tcl $(PLOT_OPTIONS) --complete --output $(BUILD)/plots-doc $(DOC_SPEC)
	cp $(BUILD)/plots-doc/spelk_*.png doc/

# the glitch run with the switch gates swinging to AVDD, for comparison
glitch-vb-avdd: all
	signoff sim $(CONFIG) dac_glitch --corner $(CORNER) --samples 0 --at vb_level=3.3

# short benches at the crossings: passives against transistors, fast and hot at low supply
crossings: all
	signoff sim bench/crossings.toml dac_fullscale dac_glitch dac_settling \
	    --corner ss_3v0_m20c_passive_bcs,ff_3v6_85c_passive_wcs,ff_3v0_85c_low_supply,ss_3v0_m20c_vb_high,ss_3v0_m20c_vb_low --samples 0

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
RECORDS        := $(BUILD)/records
CORNERS        := tt_3v3_27c,ss_3v0_m20c,ff_3v6_85c
VB_LEVELS      := 1.08 1.2 1.32
RECORD_SAMPLES := 30

# glitch of every major carry both ways at the three corners
carries: all
	signoff sim bench/records.toml dac_carries --corner $(CORNERS) --samples 0 $(if $(JOBS),-j $(JOBS))

# glitch and spectrum across the VB range, a run folder for each level
vb-range: all
	for level in $(VB_LEVELS); do \
	    signoff sim $(CONFIG) dac_glitch dac_sfdr --corner $(CORNER) --samples 0 --at vb_level=$$level \
	        $(if $(JOBS),-j $(JOBS)) --out $(RECORDS)/vb_range/vb_$$level || exit 1; \
	done

# fixed-seed mismatch samples of dac_glitch at the three corners, then their
# statistics from the figures that each sample printed
glitch-mismatch-record: all
	signoff sim $(CONFIG) dac_glitch --corner $(CORNERS) --samples $(RECORD_SAMPLES) \
	    $(if $(JOBS),-j $(JOBS)) --out $(RECORDS)/glitch_mismatch
	tclsh scripts/glitch_record.tcl --samples $(RECORD_SAMPLES) --corners $(CORNERS) \
	    $(RECORDS)/glitch_mismatch/spec | tee $(RECORDS)/glitch_mismatch/record.txt

# decoder testbenches in Icarus and the decoder through the stock flow
logic: decoder
	signoff sim $(CONFIG) logic_bench logic_reset logic_reset_gates --corner $(CORNER)

flow:
	signoff sim $(CONFIG) logic_flow --corner $(CORNER)

clean:
	rm -rf $(BUILD)
