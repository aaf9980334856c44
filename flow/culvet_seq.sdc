# Culvet wake-up sequencer, clocked by the host's 32.768 kHz sleep clock on VCCD

current_design culvet_seq
source /opt/signoff/sdc.tcl

create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# The loads on the analog pins are gate and wire capacitance read from the
# analog netlist; the bench that runs the flow writes them to this file.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
source $::env(CULVET_FLOW_LOADS)

# host budgets
# The host on VCCD launches PD and the trim codes from CLK and captures
# VREF_RDY on CLK, with a third of the period for its own logic each way. Its
# fastest launch is a register's clock-to-output at the fast library, and its
# capturing register needs 50 ps of hold.
set host_inputs [get_ports {pd trim1[*] trim2[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10000 $host_inputs
set_input_delay {*}$outside -min 0.2 $host_inputs
set_output_delay {*}$outside -max 10000 [all_outputs]
set_output_delay {*}$outside -min -0.05 [all_outputs]

# loop_ok comes from the analog start-up and is asynchronous to CLK. It enters
# the loop_ok synchroniser, and its release of restart_request and vref_rdy
# falls on a register whose D input either equals its asynchronous value or
# is kept from the phase for two edges by that synchroniser. Only a bound on
# its delay is kept, so that every register sees it within the same few ns.
set_input_delay -clock clk 0 [get_ports loop_ok]
set_max_delay 5 -ignore_clock_latency -from [get_ports loop_ok]
set_false_path -hold -from [get_ports loop_ok]
