set corner $::env(FINAL_CORNER)
set results $::env(FINAL_RESULTS)

# ROUTED DESIGN
read_db $results/6_final.odb
read_liberty $::env(FINAL_LIBERTY)
read_spef $results/6_final.spef
puts "read $results/6_final.odb with OpenRCX parasitics $results/6_final.spef at $corner ([file tail $::env(FINAL_LIBERTY)])"

if {$corner eq "typical"} {
  # ANTENNAS
  set antennas [check_antennas]
  puts "antenna_violations = $antennas"

  # IDLE POWER
  # No clock is created, so every register holds and only leakage remains.
  set_power_activity -global -density 0.0 -duty 0.5
  set_power_activity -input -density 0.0 -duty 0.5
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "power_idle_nw = %.4f" [expr {$total * 1e9}]]

  # COUNT-MODE POWER
  # The clock runs at 100 MHz through a whole test sequence. Only the step counter toggles on most edges,
  # so the data nets are taken at 0.05 transitions a cycle, about two counter bits out of the design's nets.
  source $::env(FINAL_SDC)
  set_power_activity -global -activity 0.05 -duty 0.5
  set_power_activity -input -activity 0.05 -duty 0.5
  report_power
  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  puts [format "power_count_uw = %.4f" [expr {$total * 1e6}]]
  exit
}

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(FINAL_SDC)

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
