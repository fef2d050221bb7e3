# FIGURES FOR flow/report.py
# Read on 6_final.odb with its extracted 6_final.spef and propagated clocks. Every line of 6_gavit.rpt
# is read. A check without a timed path prints none, which flow/report.py fails on.
set out [file join $::env(REPORTS_DIR) 6_gavit.rpt]
set paths_out [file join $::env(REPORTS_DIR) 6_gavit_paths.rpt]
set f [open $out w]
puts $f "# gavit_sar final report (flow/final_report.tcl), 6_final.odb with 6_final.spef, times in ns"

proc worst_slack {corner args} {
  set worst [lindex [find_timing_paths -scenes $corner -sort_by_slack {*}$args] 0]
  if {$worst eq ""} { return none }
  return [format %.4f [sta::time_sta_ui [$worst slack]]]
}

set updn [get_ports {up[*] dn[*]}]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $f [format "slack setup %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $f [format "slack hold %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]

  # dec against ready, by name, since a misspelt port in the SDC leaves it untimed
  puts $f "dec setup $corner [worst_slack $corner -from [get_ports dec] -path_delay max]"
  puts $f "dec hold $corner [worst_slack $corner -from [get_ports dec] -path_delay min]"

  # clks releasing the sequencer's reset
  puts $f "reset recovery $corner [worst_slack $corner -path_group asynchronous -path_delay max]"
  puts $f "reset removal $corner [worst_slack $corner -path_group asynchronous -path_delay min]"

  # clock to output, from ready at its pin to the latest up/dn edge at theirs
  set worst [lindex [find_timing_paths -path_delay max -scenes $corner -to $updn -sort_by_slack] 0]
  if {$worst eq ""} {
    puts $f "ready_to_updn $corner none"
  } else {
    puts $f [format "ready_to_updn %s %.4f" $corner [sta::time_sta_ui [[$worst path] arrival]]]
  }
}
puts $f "antenna_violations [check_antennas]"

# Every finding of check_setup (unconstrained endpoints, inputs without a delay, loops) goes into
# the report, each on its own line between the section's two marks.
check_setup -verbose > $paths_out
set handle [open $paths_out r]
set findings [read $handle]
close $handle
puts $f "check_setup begin"
foreach line [split $findings "\n"] {
  if {[string trim $line] ne ""} { puts $f "check_setup [string trim $line]" }
}
puts $f "check_setup end"
close $f

# PATHS BEHIND THEM
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $paths_out
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $paths_out
  report_checks -path_delay min_max -scenes $corner -from [get_ports dec] -format full_clock_expanded >> $paths_out
  report_checks -path_delay min_max -scenes $corner -path_group asynchronous -format full_clock_expanded >> $paths_out
  report_checks -path_delay max -scenes $corner -to $updn -format full_clock_expanded >> $paths_out
  report_checks -path_delay max -scenes $corner -from [all_registers] -to [all_registers] -format end >> $paths_out
}

# NETLIST FOR flow/gen_routed_spice.py
# Every cell, fill and tap included, with supply pins.
write_verilog -include_pwr_gnd [file join $::env(RESULTS_DIR) 6_final_pg.v]
