# Calibration logic: d_cosim build and Icarus testbench

.PHONY: logic

COSIM_SOURCES := rtl/lep_cal_cosim.sv rtl/lep_cal.sv

rtl: build/rtl/lep_cal_cosim.vvp

build/rtl/lep_cal_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lep_cal_cosim -o $@ $(COSIM_SOURCES)

logic:
	bash tests/logic/run.sh
