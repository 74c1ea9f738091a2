# Sequencer constraints

current_design sequencer

set clk_period 100.0

# Clocks
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name clk_inj -period $clk_period [get_ports clk_inj]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The crossings are cut because each crossing signal is stable whenever the other clock runs.
# ring_closed is set on clk_ref before CLK_INJ starts, and the TIA holds CLK_REF low from
# TIA_HOLD on, long before done changes on clk_inj.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_inj]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Sampler bank
# The bank samples each stage at least one CLK_REF period before the edge that decodes it, so q
# has long settled. We still budget 30 ns for the samplers' clock-to-Q and wiring.
set_input_delay 30.0 -clock clk_ref [get_ports {q[*]}]

# Outputs
# Every output drives an analog block through a kit buffer, which gets 20 ns of each period.
set_output_delay 20.0 -clock clk_ref [all_outputs]
set_output_delay 20.0 -clock clk_inj -add_delay [all_outputs]

# START and PD are left untimed. START clocks the started flop, and PD clears every flop. PD
# falls before START, and CLK_REF appears only after START has turned the TIA on, so neither
# clock runs while the reset is released or while started rises.
