# ---------------------------------------------------------------------------
# hakpuf_seq.sdc    sequencer constraints at 50 MHz
# ---------------------------------------------------------------------------

current_design hakpuf_seq

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]

# ---------------------------------------------------------------------------
# Port budgets, from the mean clock arrival at the registers
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set system_inputs  [get_ports {req rst_n}]
set system_outputs [get_ports {ready busy done id_valid id_bits[*] ones_count[*] health_fail wake_timeout}]
set macro_inputs   [get_ports {puf_pwr puf_ren puf_addr[*]}]
set macro_outputs  [get_ports {puf_dout[*]}]

set_input_delay  {*}$outside -max 10.0 $system_inputs
set_input_delay  {*}$outside -min 0.2  $system_inputs
set_output_delay {*}$outside -max 10.0 $system_outputs
set_output_delay {*}$outside -min 0.0  $system_outputs

# DOUT settles within 4 ns of the falling edge and holds until the next one
set_input_delay  {*}$outside -max 14.0 $macro_outputs
set_input_delay  {*}$outside -min 10.0 $macro_outputs

# A and REN must settle before CLK falls, and the macro's address hold delay
# covers a move no earlier than 0.5 ns after the rising edge.
set_output_delay {*}$outside -max 12.0 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs

# WAKE is asynchronous and enters only the synchroniser's first stage, so its
# wire is bounded and has no hold check.
set_input_delay  {*}$outside 0.0 [get_ports puf_wake]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports puf_wake]
set_false_path -hold -from [get_ports puf_wake]
