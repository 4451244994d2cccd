# trim_sar timing constraints

# Times are in ns and loads in pF, as in the sky130_fd_sc_hd Liberty.

# search clock
# CLK comes from outside at 100 kHz.
create_clock -name clk -period 10000 [get_ports clk]

# Period jitter of the outside 100 kHz source, taken generously as 1 ns.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
# Tree skew beyond what the propagated clock already shows.
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# port drive and load
# inv_2 stands in for every driver: CMP leaves the latch through an inverter of about that strength.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# About 12 fF of gates at the pr_ls input and the wire into the core.
set_load 0.02 [all_outputs]

# comparator decision
# The latch fires on the falling edge and resolves in tens of ns (27 ns typical, under 80 ns for 1 mV at every
# corner). The 500 ns maximum covers that many times over and still leaves 4.5 us before the sampling edge.
set_input_delay -clock clk -clock_fall -max 500 [get_ports cmp]
# The NAND latch behind the comparator holds CMP through the rising edge and moves only after the falling one.
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# asynchronous reset
# EN and PGOOD only clear the release synchroniser, whose output RST_N is timed as a recovery and removal path.
set_false_path -from [get_ports {en pgood}]

# level shifter inputs
# The analog core needs TRIM, EQ, TRIM_MODE and READY settled 1 us after the rising edge: 10 us less 1 us.
set_output_delay -clock clk -max 9000 [all_outputs]
# The level shifters latch nothing, so the outputs may move right after the edge.
set_output_delay -clock clk -min 0 [all_outputs]

# edge rate
# Slow edges into the level shifters draw crowbar current from VAUX.
set_max_transition 1.0 [current_design]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
