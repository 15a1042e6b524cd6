# LEPBRIDGE build and run targets

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lepbridge.toml

CELLS := lep_sf lep_core lep_omir lep_bias lep_dac lep_comp lep_ls
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl typ cal test clean

all: netlists rtl

-include mk/logic.mk

# schematic netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

clean:
	rm -rf build
