# cal_ctrl timing constraints

current_design cal_ctrl

# Clock
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derates of the sign-off timing, applied in the flow as well
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports {code1[*] code2[*] tap_sel[*]}]

# Port budgets count from the mean clock arrival at the registers, as the
# sign-off timing counts them. Before the tree is built this is the ideal
# clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision
# The StrongARM decides from each rising edge and its latch holds the decision
# while clk is low. The decision is taken to be valid 1 ns into the high
# phase, and cal_ctrl captures it on the falling edge. It changes no earlier
# than 0.2 ns after the next rising edge, which the hold check covers.
set_input_delay {*}$outside -max 1.0 [get_ports above]
set_input_delay {*}$outside -min 0.2 [get_ports above]

# Comparator decision register
# decision is loaded only on a falling edge in the first clock of a slot, and
# the search reads it only at the slot's end, the rising edge a clock and a
# half later, so its paths get two clocks for setup and keep their hold edge.
set decision_register [get_cells {decision$_DFF*}]
set_multicycle_path -setup 2 -from $decision_register
set_multicycle_path -hold 1 -from $decision_register

# Gain selection
# gain_sel comes from the beamformer's registers, timed here as if they were
# clocked by clk with 0.5 ns of clock to output and wire.
set_input_delay {*}$outside -max 0.5 [get_ports {gain_sel[*]}]
set_input_delay {*}$outside -min 0.1 [get_ports {gain_sel[*]}]

# Asynchronous inputs
# rst_n and pilot_ack enter through two-flop synchronisers, so only their wires
# are bounded, to half a period, and they keep no hold check.
set asynchronous [get_ports {rst_n pilot_ack}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 2.0
set_false_path -hold -from $asynchronous

# Codes and taps
# The detector and comparator need most of the 8 ns slot to settle after a
# code or tap changes, so each must reach its port within 1.5 ns.
set analog_outputs [get_ports {code1[*] code2[*] tap_sel[*]}]
set_output_delay {*}$outside -max [expr {$clk_period - 1.5}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Handshake and status
# The pilot source and the beamformer sample these with clk, and half a period
# is left to them.
set status_outputs [get_ports {pilot_en pilot_up cal_done cal_fail}]
set_output_delay {*}$outside -max [expr {$clk_period / 2}] $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
