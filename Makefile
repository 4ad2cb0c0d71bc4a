PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

# xschem needs a writable ~/.xschem; keep it inside the build folder so CI
# runs with an empty HOME
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists run test unit signoff divider_ac crossings clean layout layout_png \
	model_load model_trim model_bursts

PYTHON ?= python3
COMBINED := $(PDK_ROOT)/$(PDK)/libs.tech/combined
# the typical model set, as signoff loads it
TT_MODELS := continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
	continuous/parameters_cap_nom.spice continuous/models_global.spice \
	continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
	continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice \
	corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice \
	rescap/res_typical__cap_typical__lin.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STARTUP_RUN := $(BUILD)/signoff/coolpump.sim.startup/spec/startup/typical

all: netlists

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(XSCHEM_HOME)/.xschem
	@mkdir -p $(dir $@)
	$(XSCHEM) -o $(dir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt in $@"; rm -f $@; exit 1; }

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# supply from enable at typical, its figures and doc/startup.png
run: setup netlists layout
	signoff sim signoff/coolpump.toml startup --corner typical
	$(PYTHON) benches/plot_startup.py $(STARTUP_RUN)/startup.txt benches/startup.sp doc/startup.png

unit: setup
	$(PYTHON) -m pytest -q tests

# unit tests, then every configuration whole; only SIGNOFF PASS on the last
# line is a sign-off
test: unit netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

divider_ac: netlists
	mkdir -p $(BUILD)/divider_ac
	printf '%s\n' $(foreach f,$(TT_MODELS),'.include $(COMBINED)/$(f)') > $(BUILD)/divider_ac/models.spice
	printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' > $(BUILD)/divider_ac/.spiceinit
	cd $(BUILD)/divider_ac && ngspice -b $(abspath benches/divider_ac.sp) > divider_ac.log
	grep -E 'v\(vfb\)|flat_|phase_' $(BUILD)/divider_ac/divider_ac.log

# LAYOUT
# pump core drawn by Magic from its script, and the picture in doc/
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PUMP_CORE_GDS := $(BUILD)/gds/pump_core.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(PUMP_CORE_GDS)

$(PUMP_CORE_GDS): layout/pump_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	PUMP_CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/gds/pump_core.log 2>&1
	@test -s $@ || { echo "no GDS from layout/pump_core.tcl, see $(BUILD)/gds/pump_core.log"; exit 1; }

layout_png: $(PUMP_CORE_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(PUMP_CORE_GDS) doc/pump_core_layout.png

# each block's shortest bench at the four crossings, outside CI; a missed
# row is a result here, so the log is kept whatever the exit status
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,ss_passives_low,ff_passives_high
CROSSING_BENCHES := bias_start limit_loop clamp_loop ldo_loop startup startup_no_load no_load pump_alone trimmed

crossings: netlists layout
	@mkdir -p $(BUILD)
	signoff sim signoff/crossings/coolpump.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 2 -j 4 --out $(BUILD)/crossings 2>&1 | tee $(BUILD)/crossings.log

# MODEL RECORDS
# long runs of the real-number model, outside CI (doc/model_records.rst),
# from the parameters that the model bench writes at typical unless PARAMS
# names another file
PARAMS ?= $(BUILD)/signoff/coolpump.sim.model/spec/model/typical/model.params
MODEL_RECORDS := $(BUILD)/model_records

model_load model_trim model_bursts: model_%: setup
	@test -f $(PARAMS) || { echo "no $(PARAMS): run signoff sim signoff/coolpump.toml model --corner typical, or give PARAMS=FILE"; exit 1; }
	@mkdir -p $(MODEL_RECORDS)
	$(PYTHON) model/run.py $* --params $(PARAMS) --folder $(MODEL_RECORDS)/$* > $(MODEL_RECORDS)/$*.txt
	@cat $(MODEL_RECORDS)/$*.txt
	$(if $(filter bursts,$*),$(PYTHON) model/plot_records.py $(MODEL_RECORDS)/bursts/bursts.txt doc/model_bursts.png)

clean:
	rm -rf $(BUILD)
