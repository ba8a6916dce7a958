PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)

JOBS ?= $(shell nproc)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := input_ring folded_cascode cmfb ptat_reference trim_dac comparator cal_switches level_up level_down
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/xschem/ota_core.spice
CORE_PARTS := input_ring folded_cascode cmfb
# every other script in layout/ draws a leaf of its own
LEAVES := $(filter-out $(CORE_PARTS) ota_core,$(basename $(notdir $(wildcard layout/*.tcl))))
SYMBOLS := build/xschem/symbols

.PHONY: all netlists rtl layout rules plots test calibrate signoff crossings clean

all: netlists rtl layout

netlists: $(NETLISTS)

rtl: build/rtl/swale_cal.vvp

build/rtl/swale_cal.vvp: rtl/swale_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

test: all
	python3 -m unittest discover -s tests

# one calibration at tt from the operating point, with no supply ramp: the
# offset before and after
calibrate: all
	signoff sim signoff/swale_quad.toml cal --corner tt --samples 0 --at ramp_us=0 --at rst_us=20

signoff: all
	signoff run -j $(JOBS) signoff/swale_quad.toml

# each block's short benches at the crossings of the specification's ranges,
# outside CI; a missed row or a failed run is recorded, not stopped on
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,slow_cold_high,fast_hot_low,fast_mos_slow_passives,slow_mos_fast_passives
CROSSING_BENCHES := ac cmloop noise startup ready dac level overdrive comparator cal
crossings: all
	@mkdir -p build/crossings
	-signoff sim -j $(JOBS) benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log
	-signoff sim -j $(JOBS) benches/crossings.toml level --corner sf_cold,sf_hot,fs_cold,fs_hot \
	  --at vdd=3.0,3.6 --at vddd=1.08,1.32 --out build/crossings/level 2>&1 | tee build/crossings/level.log
	cat build/crossings/blocks/spec/table.md build/crossings/level/spec/table.md > build/crossings/table.md

# xschem exits 0 on a missing symbol, so the subckt line is checked as well
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING\|symbol.*not found' $@ || { rm -f $@; exit 1; }

# the core's parts get their symbols from xschem, beside copies of their schematics,
# and a label that misses a moved pin shows up as an unnamed net
$(SYMBOLS)/%.sym: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cp $< $(@D)/$*.sch
	rm -f $@
	cd $(@D) && $(XSCHEM) --tcl '$(XSCHEM_TCL)' --command 'xschem make_symbol; xschem exit closewindow' $*.sch
	@test -s $@

build/xschem/ota_core.spice: cells/ota_core.sch $(CORE_PARTS:%=cells/%.sch) $(CORE_PARTS:%=$(SYMBOLS)/%.sym)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL); append XSCHEM_LIBRARY_PATH :$(abspath $(SYMBOLS))' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt ota_core ' $@ || { echo "no subckt ota_core in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING\|symbol.*not found\|\bnet[0-9]' $@ || { rm -f $@; exit 1; }

# a layout script runs in a folder of its own, because magic reads any .mag
# left in its working folder ahead of the script's cells; magic's poly
# resistors then get the implant layers that it leaves out
build/gds/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	@mkdir -p $(@D) build/layout/$*
	rm -f build/layout/$*/*.mag $@
	cd build/layout/$* && ROOT=$(CURDIR) GDS_OUT=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 build/layout/$*/magic.log; exit 1; }
	python3 layout/resistor_layers.py $@

build/gds/ota_core.gds: $(CORE_PARTS:%=build/gds/%.gds)

layout: build/gds/ota_core.gds $(LEAVES:%=build/gds/%.gds)

# two of the kit's rules measured on the drawn core, printed and not judged
rules: layout
	for cell in ota_core $(LEAVES); do python3 layout/kit_rules.py build/gds/$$cell.gds || exit 1; done

# the committed pictures: the drawn core, a sheet of the other drawn leaves,
# and the datasheet's curves from the run folders of the last signoff run of
# swale_quad
plots: layout
	python3 layout/plot.py build/gds/ota_core.gds doc/plots/ota_core_layout.png
	python3 layout/plot.py $(LEAVES:%=build/gds/%.gds) doc/plots/leaves_layout.png --width 1200 --height 500
	python3 doc/plot_datasheet.py build/signoff/swale_quad doc/plots

# the calibration logic to a routed layout; prints violations and the worst slacks
.PHONY: flow
flow:
	flow/run.sh

clean:
	rm -rf build

.DELETE_ON_ERROR:
