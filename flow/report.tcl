# SPDX-License-Identifier: Apache-2.0
# Timing, derate, area and power of the routed logic, one library set a session
read_db $::env(FLOW_ODB)
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

proc last_arrival {delay from to} {
  set ends [find_timing_paths -path_delay $delay -from $from -to $to]
  if {[llength $ends] == 0} {
    error "no $delay path from $from to $to"
  }
  set end [lindex $ends 0]
  return [list [get_property [lindex [get_property $end points] end] arrival] \
              [get_property $end startpoint] [get_property $end endpoint]]
}

if {$::env(FLOW_TASK) eq "timing"} {
  puts "flow_report setup_ps [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "flow_report hold_ps [sta::format_time [sta::worst_slack_cmd min] 4]"

  # The derate as applied: the register-to-register paths' arrivals with it, then without it
  set late [last_arrival max [all_registers -clock_pins] [all_registers -data_pins]]
  set early [last_arrival min [all_registers -clock_pins] [all_registers -data_pins]]
  set_timing_derate -early 1.0
  set_timing_derate -late 1.0
  set late_plain [last_arrival max [lindex $late 1] [lindex $late 2]]
  set early_plain [last_arrival min [lindex $early 1] [lindex $early 2]]
  puts "flow_report late_ratio [expr {[lindex $late 0] / [lindex $late_plain 0]}]"
  puts "flow_report early_ratio [expr {[lindex $early 0] / [lindex $early_plain 0]}]"
} else {
  # In lock both clocks run at 250 MHz; the switching activity is OpenSTA's default
  create_clock -name clk_fb -period 4000 [get_ports clk_fb]
  set_propagated_clock [all_clocks]
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set dbu [$block getDbUnitsPerMicron]
  puts "flow_report die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
  report_power
}
