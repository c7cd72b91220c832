package require json
source $::env(SCRIPTS_DIR)/util.tcl

proc read_text {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc count {value what} {
  if {![string is integer -strict $value] || $value < 0} {
    error "$what is not a count: '$value'"
  }
  return $value
}

# routed layout at both corners
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

if {![check_setup -verbose]} {
  error "the constraints leave paths untimed"
}

# slack
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  lappend setup [worst_slack -corner $corner -max]
  lappend hold [worst_slack -corner $corner -min]
}
foreach slack [concat $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no timed path gives a slack: '$slack'"
  }
}

# violations
set route [json::json2dict [read_text $::env(LOG_DIR)/5_2_route.json]]
set routing [count [dict get $route detailedroute__route__drc_errors] "routing violations"]
set antenna [count [dict get $route detailedroute__antenna__violating__nets] "antenna violations"]
set drc [count [string trim [read_text $::env(REPORTS_DIR)/6_drc_count.rpt]] "DRC violations"]
puts "routing $routing, antenna $antenna, DRC $drc"

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "violations = [expr {$routing + $antenna + $drc}]"
