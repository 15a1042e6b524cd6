# LEPBRIDGE build and run targets

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lepbridge.toml

CELLS := lep_sf lep_core lep_omir lep_bias lep_dac lep_comp lep_ls lep_chop_in lep_chop_out lep_nov
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := lep_core lep_sf lep_omir
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlists rtl typ cal crossings pictures unit test layout model sta clean

all: netlists rtl $(LAYOUTS)

-include mk/logic.mk mk/model.mk mk/flow.mk

# schematic netlists
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# whole amplifier at typical: power-up, calibration by the logic, 1 kHz
typ: all
	signoff sim $(CONFIG) typ --corner tt

# power-up and calibration, ten fixed-seed mismatch runs at every corner
CORNERS := tt ss_cold ss_hot ss_hot_rlow ff_hot
cal: all
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) cal --corner $$corner || exit 1; \
	done

# the project's own measurement code
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# everything CI runs: builds, own tests, then signoff on each configuration
test: all unit logic
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(nothing)"; fi
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the drawn blocks, each by its Magic script, then their DRC, LVS and extraction
layout: netlists $(LAYOUTS)
	@for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only drc,lvs,pex --out build/layout/checks_$$cell || exit 1; \
	done

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@

# each block's short benches at the crossings that the sign-off corners leave out,
# kept out of CI; the figures go into the review table
CROSSINGS := ff_hot_lowv,ff_cold_rhigh,sf_hot,fs_cold,ss_cold_rlow,ff_cold_rlow
crossings: all
	signoff sim crossings/lepbridge.toml ac stb noise trim comp cal headroom \
	  --corner $(CROSSINGS) --out build/crossings

# schematic and layout pictures, then the curves and summary table of a whole
# signoff run, e.g. make pictures RUN_NAME=S7 (curves.py needs matplotlib)
pictures: RUN_FOLDER ?= build/signoff/lepbridge
pictures: $(LAYOUTS)
	@test -n "$(RUN_NAME)" || { echo "pictures: give RUN_NAME, the name of the run in $(RUN_FOLDER)" >&2; exit 1; }
	bash doc/schematics.sh
	@for cell in $(DRAWN); do $${PYTHON_EXE:-python3} doc/layout_png.py $$cell || exit 1; done
	python3 doc/curves.py $(RUN_FOLDER) $(RUN_NAME)
	python3 doc/summary_table.py $(RUN_FOLDER) $(RUN_NAME)

clean:
	rm -rf build
