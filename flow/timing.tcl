# ----------------------------------------------------------------------
# timing.tcl  routed sequencer timed at one corner
# ----------------------------------------------------------------------

set corner $::env(LV_CORNER)
set work   $::env(LV_TIMING_DIR)

# ---- design and library ------------------------------------------------
read_db      $::env(LV_ODB)
read_liberty $::env(LV_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(LV_SDC_FILE)

# Restated here, so the figure keeps its margin whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- parasitics --------------------------------------------------------
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(LV_RCX_RULES)
write_spef $work/$corner.spef
read_spef  $work/$corner.spef

# ---- checks ------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set setup [worst_slack -max]
set hold  [worst_slack -min]

# An empty path set gives an infinite slack, which must not pass.
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    puts stderr "no timed path at $corner"
    exit 1
  }
}

puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
