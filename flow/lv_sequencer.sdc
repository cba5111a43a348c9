# ----------------------------------------------------------------------
# lv_sequencer.sdc  constraints of the wake-up sequencer
# ----------------------------------------------------------------------

# ---- clock -------------------------------------------------------------
# The period is written as a number because the flow reads it from this
# line for ABC.
create_clock -name clk -period 20.000 [get_ports clk]
set_clock_uncertainty -setup 0.200 [get_clocks clk]
set_clock_uncertainty -hold  0.050 [get_clocks clk]
set_clock_transition         0.150 [get_clocks clk]

# The file is read again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ---- derate ------------------------------------------------------------
# Same derate as the routed timing, so repair works to the same margin
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drivers and loads -------------------------------------------------
set data_inputs  [get_ports {rst_n en wait_cycles[*] phase[*]}]
set data_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $data_inputs

# Each output fans out to a few decode gates across the analog core.
set gate_load [get_property [lindex [get_lib_pins */sky130_fd_sc_hd__inv_4/A] 0] capacitance]
set_load [expr {4 * $gate_load}] $data_outputs

# ---- port budgets ------------------------------------------------------
# The budgets count from the mean clock arrival at the registers, as the
# clock at the macro pin is balanced against the outside registers. Before
# the tree this is the ideal clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# EN and RST_N are asynchronous to CLK. EN meets only the synchroniser's
# first stage and RST_N is released while EN is low, when the gated
# registers have no clock. Both still get the budget of a registered
# source, so their skew into the synchroniser and the reset pins stays
# bounded. PHASE and WAIT are quasi-static but are timed the same way.
set_input_delay {*}$outside -max 6.000 $data_inputs
set_input_delay {*}$outside -min 0.500 $data_inputs

set_output_delay {*}$outside -max 6.000 $data_outputs
set_output_delay {*}$outside -min 0.000 $data_outputs
