# Constraints of the channel's logic (rtl/skim_ctrl.sv) for the stock flow.
# Read twice: at the flow's start (ideal clock) and again after the clock tree
# is built (flow/post_cts.tcl sets ::clock_tree_built), when the clock is
# propagated and the port budgets count from the registers' mean clock arrival.
source /opt/signoff/sdc.tcl

# The frame clock: 16 kHz.
set period_ns 62500.0
create_clock -name clk -period $period_ns [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. The inputs come from a pad (CLK, RST_N, TRIM) and from
# the comparator's SR latch (CMP); the outputs drive the kit's inverters in
# front of the mirror array's switches and the CODE/DONE pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
# CMP: the comparator's SR latch takes its decision at the strobe (cycle 33)
# and holds it; the SAR reads it at the end of the decide cycle (34). Timed
# against the clock with a fifth of the period as its budget.
set_input_delay {*}$outside -max [expr {0.2 * $period_ns}] [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]
set_output_delay {*}$outside -max [expr {0.2 * $period_ns}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N and TRIM are asynchronous to the clock. RST_N asserts every register
# at once and its release is retimed by the two-register synchroniser
# (rst_sync), whose output drives the other registers' resets (timed as
# recovery and removal from the clock); TRIM enters through a three-register
# synchroniser (trim_sync). Each port keeps a bound on its path into its
# synchroniser and no hold check (the max delay stands in for the clock's
# budget, which their input delay only anchors).
set async_inputs [get_ports {rst_n trim}]
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency [expr {0.2 * $period_ns}] -from $async_inputs
set_false_path -hold -from $async_inputs
