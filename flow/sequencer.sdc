# ----------------------------------------------------------------------------
# sequencer.sdc -- 1 MHz carrier clock and sequencer ports
# ----------------------------------------------------------------------------

current_design sequencer

set clk_period 1000.0

create_clock -name carrier -period $clk_period [get_ports CLK]

# Jitter of the bench clock
# It moves the next edge, not the launching one, so hold carries none. The
# carrier outputs follow CLK through one gate and would otherwise fail hold
# by the uncertainty alone.
set_clock_uncertainty -setup 0.5 [get_clocks carrier]
set_clock_uncertainty -hold  0.0 [get_clocks carrier]

set_input_transition 1.0 [all_inputs]

# Asynchronous inputs
# RST_N, POR_N and TEST are synchronised inside the sequencer, so no input
# timing applies to them.
set_false_path -from [get_ports {RST_N POR_N TEST}]

# Outputs into the front end
set_output_delay 0.0 -clock carrier [get_ports {CAR RST CLP TDP TDN DEM DEN}]
set_load 0.02 [get_ports {CAR RST CLP TDP TDN DEM DEN}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
