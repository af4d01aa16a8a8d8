# =============================================================================
# slack.tcl                       derated slack and antennas after routing
# =============================================================================
set derate 0.05

read_liberty $::env(CAL_LIB)
read_db      $::env(CAL_ODB)
read_sdc     $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(CAL_SPEF)

# ---------------------------------------------------------------- derate
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# ---------------------------------------------------------------- constraints
check_setup -verbose

# ---------------------------------------------------------------- slack
foreach delay {max min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 20 -sort_by_slack]
  foreach path $paths {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts [format "cal_flow path %s %s %.4f" $delay $endpoint [get_property $path slack]]
  }
  puts [format "cal_flow worst %s %.4f" $delay [worst_slack -$delay]]
  report_checks -path_delay $delay -format full_clock_expanded -digits 3 \
    > $::env(CAL_REPORT)_$delay.rpt
}

# ---------------------------------------------------------------- liberty limits
# The fanout count crashes OpenROAD 26Q2 in a fresh session until
# report_check_types has run, so the report comes first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(CAL_REPORT)_limits.rpt
set limits [expr {[sta::max_slew_violation_count] + [sta::max_fanout_violation_count] \
                  + [sta::max_capacitance_violation_count]}]
puts "cal_flow limit_violations $limits"

# ---------------------------------------------------------------- antennas
puts "cal_flow antenna_nets [check_antennas]"
