# lep_cal timing constraints, in ns and pF

current_design lep_cal

set period 20000.0
set half [expr {$period / 2}]
set chop_period 2000.0

# 50 kHz calibration clock
create_clock -name clk -period $period [get_ports clk]

# 500 kHz chopping clock
# chop_clk comes from its own pin with no phase relation to clk. The only
# crossing is chop and done into the synchroniser on chop_clk.
create_clock -name chop_clk -period $chop_period [get_ports chop_clk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks chop_clk]

# Port drivers and loads
# Every port goes through a sky130_fd_sc_hd__buf_2 at the top level.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n dec chop chop_clk}]
set_load 0.005 [get_ports {cal strobe trim[*] done chop_ph chop_gd}]

# Comparator decision
# The latch is strobed at the falling edge and dec is taken at the next rising
# edge. We give the comparator 2 us after the falling edge to decide. dec must
# then hold for 5 ns past the rising edge, where the latch only resets after
# strobe has fallen and passed the level shifter.
set_input_delay -clock clk -clock_fall -max 2000.0 [get_ports dec]
set_input_delay -clock clk -min 5.0 -add_delay [get_ports dec]

# Reset
# rst_n is released asynchronously. Its release is timed for recovery and
# removal as if it came a quarter period after a rising edge, so that the reset
# net is timed at every flop. A release close to an edge is made safe by the
# logic itself (design review, case C1) and is simulated in the testbench. The
# flops on chop_clk are left untimed against it because they hold their reset
# value until done rises.
set_input_delay -clock clk [expr {$period / 4}] [get_ports rst_n]

# Chopped mode select
# chop is asynchronous and only reaches the synchroniser, so it is not timed.
# The input delay is there only so that the flow finds every input constrained.
set_input_delay -clock chop_clk 0.0 [get_ports chop]
set_false_path -from [get_ports chop]

# Outputs to the analog side
# cal, trim and done move at the rising edge and the comparator strobes at the
# falling edge. The amplifier needs all but 200 ns of that half period to
# settle, so the logic gets 200 ns.
set_output_delay -clock clk -clock_fall -max [expr {$half - 200.0}] [get_ports {cal trim[*] done}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {cal trim[*] done}]

# strobe rises from the falling edge and falls from the rising edge. Taken
# against the rising edge, its rise gets the same 200 ns and its fall only has
# to come before the next strobe.
set_output_delay -clock clk -max [expr {$half - 200.0}] [get_ports strobe]
set_output_delay -clock clk -min 0.0 [get_ports strobe]

# chop_ph and chop_gd move at the rising edge of chop_clk, and the phase
# generator gets all but 200 ns of the chop_clk period, as the clk outputs do.
set_output_delay -clock chop_clk -max [expr {$chop_period - 200.0}] [get_ports {chop_ph chop_gd}]
set_output_delay -clock chop_clk -min 0.0 [get_ports {chop_ph chop_gd}]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
