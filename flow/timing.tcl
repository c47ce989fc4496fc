# One corner loaded alone, on the routed design and its extracted parasitics
set results $::env(DECODER_RESULTS)
set reports $::env(DECODER_REPORTS)
set corner $::env(DECODER_CORNER)

read_liberty $::env(DECODER_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
read_spef $results/6_final.spef

# REPORTS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} \
  > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -violators > $reports/electrical_$corner.rpt

# UNCONSTRAINED ENDPOINTS
# check_setup counts an endpoint with a hold check alone as constrained, so every output and
# register input is also asked for its own setup and hold path.
check_setup -verbose > $reports/check_setup_$corner.rpt
set endpoints [concat [get_ports {t[*] b[*]}] [all_registers -data_pins] [all_registers -async_pins]]
set unchecked 0
foreach endpoint $endpoints {
  foreach delay {max min} {
    if {[llength [find_timing_paths -to $endpoint -path_delay $delay]] == 0} {
      puts "no $delay check: [get_full_name $endpoint]"
      incr unchecked
    }
  }
}
set file [open $reports/check_setup_$corner.rpt]
set setup_warnings [regexp -all -line {^Warning} [read $file]]
close $file

# FIGURES
# Clock to output counts from the clkd fall at the clk port, so it holds the clock tree.
set clock_to_output 0
foreach port [get_ports {t[*] b[*]}] {
  set path [find_timing_paths -to $port -path_delay max]
  if {[llength $path] == 0} {
    continue
  }
  set arrival [get_property [lindex [get_property $path points] end] arrival]
  set delay [expr {$arrival - $period / 2 - $clkd_late}]
  if {$delay > $clock_to_output} {
    set clock_to_output $delay
  }
}

puts [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts [format "clock_to_output_ns = %.4f" $clock_to_output]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "unchecked_endpoints = $unchecked"
puts "check_setup_warnings = $setup_warnings"
