# Sequencer constraints

current_design sequencer

set clk_period 100.0

# Clocks
# Both clocks follow the 10 MHz crystal, one through the TIA and one from the closed ring.
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name clk_inj -period $clk_period [get_ports clk_inj]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks never run together with data in flight, so their crossings are cut. CLK_INJ
# stays quiet until ring_closed is set in the clk_ref domain and holds there, and the TIA
# forces CLK_REF low once TIA_HOLD is asserted, before done is ever set on clk_inj.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_inj]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Delay-line taps
# The taps are latched by the line a whole stage period before the CLK_REF edge that samples
# them, so 30 ns of the 100 ns period is a safe budget for their arrival.
set_input_delay 30.0 -clock clk_ref [get_ports {q[*]}]

# Outputs
# Every output goes to an analog block through a kit buffer, which settles well inside 20 ns.
set_output_delay 20.0 -clock clk_ref [all_outputs]
set_output_delay 20.0 -clock clk_inj -add_delay [all_outputs]

# START and PD are left untimed. START clocks the started flop itself, PD clears it, and the
# released reset of both clock domains settles before CLK_REF starts, because CLK_REF only
# appears once START has turned the TIA on.
