# mikosc build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
BUILD := build
LEAVES := v2i mirror integ rcc mikosc_timer
SCHEMATICS := $(wildcard xschem/*.sch)

export TMPDIR := /tmp

.PHONY: all netlist logic test clean crossings trim_reach layout noise area datasheet

all: netlist logic layout

# netlist each leaf
netlist: $(LEAVES:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: xschem/%.sch $(SCHEMATICS) | $(BUILD)/spice $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(BUILD)/spice -N $*.spice $*.sch > ../$(BUILD)/spice/$*.xschem.log 2>&1
	@test -s $@ || { cat $(BUILD)/spice/$*.xschem.log; echo "netlist of $* is missing"; exit 1; }
	@! grep -q -i "error" $(BUILD)/spice/$*.xschem.log || { cat $(BUILD)/spice/$*.xschem.log; exit 1; }

$(BUILD)/spice $(HOME)/.xschem:
	mkdir -p $@

# layout: cells drawn by Magic from the kit's device generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(BUILD)/layout/comp.mag

$(BUILD)/layout/comp.mag: layout/comp.tcl layout/place.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/comp.tcl > $(BUILD)/layout/comp.log 2>&1 || { cat $(BUILD)/layout/comp.log; exit 1; }
	@grep -q "comp: 0 Magic DRC errors" $(BUILD)/layout/comp.log || { grep "^drc\|^comp" $(BUILD)/layout/comp.log; exit 1; }

clean:
	rm -rf $(BUILD)

# project tests
test: netlist logic
	tclsh tests/all.tcl

# logic: synthesis to kit cells and their SPICE
logic: $(BUILD)/spice/mikosc_logic.spice

$(BUILD)/logic/mikosc_logic.v: rtl/mikosc_logic.sv scripts/synth_logic.tcl
	mkdir -p $(BUILD)/logic
	yosys -q -c scripts/synth_logic.tcl > $(BUILD)/logic/yosys.log 2>&1 || { cat $(BUILD)/logic/yosys.log; exit 1; }

$(BUILD)/spice/mikosc_logic.spice: $(BUILD)/logic/mikosc_logic.v scripts/logic_spice.tcl | $(BUILD)/spice
	tclsh scripts/logic_spice.tcl $< $@

# crossings of the specification's ranges: each block's shortest bench once at each corner
# that crossings/mikosc.toml adds, outside CI; logs in build/crossings/
crossings: netlist logic
	tclsh scripts/crossings.tcl

# trim reach: both trim ends of the whole oscillator, each from its own run, at the
# crossings of crossings/trim_reach.toml, outside CI; runs in build/signoff/trim_reach/
trim_reach: all
	signoff sim crossings/trim_reach.toml trim_reach -j 4

# noise: the period jitter at tt on the schematic, ESTIMATED from .noise of the blocks at
# their operating points (ngspice has no periodic noise analysis), outside CI; decks,
# logs and noise.log in build/noise/
noise: netlist
	tclsh benches/noise.tcl $(BUILD)/noise

# area: bounding boxes of the drawn comp and rcc (Magic), and the core's area estimated
# from the schematic netlists, outside CI; log in build/area/
area: netlist logic layout
	tclsh scripts/area.tcl

# datasheet plots (doc/datasheet_*.png) from the folder that signoff run
# signoff/mikosc.toml wrote and from the timed model over every trim code, outside CI;
# needs gnuplot (RUN names another run's folder)
RUN ?= $(BUILD)/signoff/mikosc
datasheet:
	tclsh scripts/datasheet.tcl $(RUN) doc

# layout of rcc: drawn by layout/rcc.tcl over comp (build/layout/comp.mag)
PYTHON_EXE ?= python3

.PHONY: layout_png
layout: $(BUILD)/layout/rcc.mag

$(BUILD)/layout/rcc.mag: layout/rcc.tcl layout/place_rcc.tcl $(BUILD)/layout/comp.mag
	$(MAGIC) layout/rcc.tcl > $(BUILD)/layout/rcc.log 2>&1 < /dev/null
	@grep -q "^rcc: " $(BUILD)/layout/rcc.log || { grep -i -B2 -A2 error $(BUILD)/layout/rcc.log; echo "rcc.tcl failed"; exit 1; }

# picture of the rcc layout for doc/
layout_png: doc/rcc_layout.png

doc/rcc_layout.png: $(BUILD)/layout/rcc.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/rcc.gds rcc $@ 1400
