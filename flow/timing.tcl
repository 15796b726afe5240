# Routed sequencer timing at one corner

set results $::env(SEQ_RESULTS)
set corner $::env(SEQ_CORNER)
set libraries [dict create \
  slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# Load one corner only
# A forwarded clock's latency mixes corners when both are loaded in one session.
read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# Measure the comparator clocks from the falling edge of clk
proc clock_out_delay {port path_delay} {
  set ends [find_timing_paths -unconstrained -path_delay $path_delay \
              -from [get_ports clk] -rise_to [get_ports $port]]
  if {[llength $ends] == 0} {
    error "no path from clk to $port"
  }
  set points [get_property [lindex $ends 0] points]
  set start [get_property [lindex $points 0] arrival]
  set end [get_property [lindex $points end] arrival]
  return [expr {$end - $start}]
}

set out_max 0.0
set out_min 1e9
foreach port {cmp1clk cmp2clk} {
  set max [clock_out_delay $port max]
  set min [clock_out_delay $port min]
  puts [format "seq_timing %s %s clock out max %.3f min %.3f ns" $corner $port $max $min]
  set out_max [expr {max($out_max, $max)}]
  set out_min [expr {min($out_min, $min)}]
}

# Time the comparator inputs from the routed clock path
set ::cmp_clock_out_max $out_max
set ::cmp_clock_out_min $out_min
read_sdc $::env(SEQ_SDC)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report register-to-register paths apart from the ports
set ends [find_timing_paths -path_delay max -sort_by_slack \
            -from [all_registers -clock_pins] -to [all_registers -data_pins]]
puts [format "seq_timing %s setup between registers %.3f" $corner [get_property [lindex $ends 0] slack]]

puts [format "seq_timing %s %d setup and %d hold endpoints violated" $corner \
        [sta::endpoint_violation_count max] [sta::endpoint_violation_count min]]
puts [format "seq_timing %s %d slew, %d capacitance and %d fanout limits exceeded" $corner \
        [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] \
        [sta::max_fanout_violation_count]]

puts [format "seq_timing %s setup %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "seq_timing %s hold %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
