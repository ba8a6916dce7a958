PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

JOBS ?= $(shell nproc)

CELLS := input_ring folded_cascode cmfb ptat_reference trim_dac comparator cal_switches level_up level_down
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test calibrate signoff clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/swale_cal.vvp

build/rtl/swale_cal.vvp: rtl/swale_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

test: all
	python3 -m unittest discover -s tests

# one calibration at tt: the offset before and after
calibrate: all
	signoff sim signoff/swale_quad.toml cal --corner tt --samples 0

signoff: all
	signoff run -j $(JOBS) signoff/swale_quad.toml

# xschem exits 0 on a missing symbol, so the subckt line is checked as well
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING\|symbol.*not found' $@ || { rm -f $@; exit 1; }

clean:
	rm -rf build

.DELETE_ON_ERROR:
