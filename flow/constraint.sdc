# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the test logic gauq_test
# ----------------------------------------------------------------------------

current_design gauq_test

# ---- Clocks -----------------------------------------------------------------

# The tester's reference at the fastest rate the test mode is specified for.
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# PH0 at 25 MHz, about twice its fastest running rate (12.63 MHz at ff_hot,
# code 31). With a 50 % duty the negedge registers get half a period.
create_clock -name ph0 -period 40.0 -waveform {0.0 20.0} [get_ports ph0]

# The domains cross only through two-stage synchronisers (the window gate into
# PH0's domain, the result bus back after the SETTLE wait), so no path between
# them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks ph0]

# ---- Inputs -----------------------------------------------------------------

# Tester drive, 30 % of the clk_ref period
set_input_delay -clock clk_ref -max 6.0 [get_ports rst_n]
set_input_delay -clock clk_ref -min 0.0 [get_ports rst_n]

# Static during a run, but timed as tester drives
set_input_delay -clock clk_ref -max 6.0 [get_ports {test_en lim_lo[*] lim_hi[*]}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {test_en lim_lo[*] lim_hi[*]}]

# PH90 switches 0.2 to 0.3 of a period after each PH0 edge (81 to 104 degrees).
set_input_delay -clock ph0 -max 12.0 [get_ports ph90]
set_input_delay -clock ph0 -min 8.0 [get_ports ph90]
set_input_delay -clock ph0 -clock_fall -max 12.0 -add_delay [get_ports ph90]
set_input_delay -clock ph0 -clock_fall -min 8.0 -add_delay [get_ports ph90]

# ---- Outputs ----------------------------------------------------------------

# Tester capture, 30 % of the clk_ref period
set_output_delay -clock clk_ref -max 6.0 [get_ports {done pass count[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {done pass count[*]}]

# ---- On-chip variation ------------------------------------------------------

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
