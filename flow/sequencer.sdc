# Timing constraints of the sequencer
# 100 MHz on CLK. The flops run on CLK through the AND gate clock_gate; RX_EN
# opens it and must move only while CLK is low. TEST_EN and RST_N are
# asynchronous and reach the design through synchronisers.
current_design sequencer

set clk_period 10.0
# RX_EN window after the falling edge of CLK, in ns: it may start to move
# rx_en_hold after the edge and must have settled rx_en_late after it
set rx_en_hold 0.5
set rx_en_late 3.0
# bound on the wires of the asynchronous inputs into their first flops
set async_max 2.0

create_clock -name clk -period $clk_period [get_ports CLK]

# The flops take clk through the AND gate clock_gate (CLK on A, the enable on
# B). No generated clock on its output: OpenSTA traces clk through the gate's
# A input, and with one it infers no clock gating check on B; the sign-off
# timing turns the checks on (sta_gated_clock_checks_enabled), so that the
# enable (RX_EN and the awake flag) is timed against both edges of CLK.

# Drivers and loads
# Inputs from kit buffers; each output drives the input of the channel's
# sg13g2_buf_2 (about 4 fF) and some wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# RX_EN launches from the falling edge of CLK: the gate's enable (the clock
# gating check on clock_gate/A) and the state flops both take it from there.
set_input_delay -clock clk -clock_fall -min $rx_en_hold [get_ports RX_EN]
set_input_delay -clock clk -clock_fall -max $rx_en_late [get_ports RX_EN]

# Asynchronous inputs: TEST_EN into its synchroniser, RST_N onto the reset
# pins of the reset synchroniser. Their delay is bounded, their hold is not
# a requirement (the synchronisers take either level).
set_input_delay -clock clk 0 [get_ports {TEST_EN RST_N}]
set_max_delay -ignore_clock_latency -from [get_ports {TEST_EN RST_N}] $async_max
set_false_path -hold -from [get_ports {TEST_EN RST_N}]

# Outputs: levels for the analog blocks, registered; timed against the next
# edge of CLK with no outside delay
set_output_delay -clock clk 0 [all_outputs]

# Five percent on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
