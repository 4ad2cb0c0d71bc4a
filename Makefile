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

.PHONY: all netlists test signoff divider_ac clean

all: netlists

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(XSCHEM_HOME)/.xschem
	@mkdir -p $(dir $@)
	$(XSCHEM) -o $(dir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt in $@"; rm -f $@; exit 1; }

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
