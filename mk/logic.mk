# Calibration logic: d_cosim build and the logic bench

.PHONY: logic

COSIM_SOURCES := rtl/lep_cal_cosim.sv rtl/lep_cal.sv

rtl: build/rtl/lep_cal_cosim.vvp

build/rtl/lep_cal_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lep_cal_cosim -o $@ $(COSIM_SOURCES)

# RTL and synthesised netlist around the model; any failure or unknown output
# fails the target
logic:
	@mkdir -p build/logic
	set -o pipefail; python3 benches/logic.py | tee build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt || { echo "logic: failed checks"; exit 1; }
	@grep -qx 'unknown_outputs = 0' build/logic/figures.txt || { echo "logic: unknown outputs"; exit 1; }
