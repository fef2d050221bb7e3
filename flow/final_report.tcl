# FIGURES FOR flow/report.py
# Read on 6_final.odb with its extracted 6_final.spef and propagated clocks.
set out [file join $::env(REPORTS_DIR) 6_gavit.rpt]
set f [open $out w]
puts $f "# gavit_sar final report (flow/final_report.tcl), 6_final.odb with 6_final.spef, times in ns"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $f [format "slack setup %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]
  puts $f [format "slack hold %s %.4f" $corner [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}
# clock-to-output, from ready at its pin to the latest up/dn edge at theirs
set updn [get_ports {up[*] dn[*]}]
foreach corner $::env(CORNERS) {
  set worst [lindex [find_timing_paths -path_delay max -scenes $corner -to $updn -sort_by_slack] 0]
  if {$worst eq ""} { error "final_report.tcl: no timed path from ready to up/dn at $corner" }
  puts $f [format "ready_to_updn %s %.4f" $corner [sta::time_sta_ui [[$worst path] arrival]]]
}
puts $f "antenna_violations [check_antennas]"
close $f

# PATHS BEHIND THEM
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $out
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $out
  report_checks -path_delay max -scenes $corner -to $updn -format full_clock_expanded >> $out
  report_checks -path_delay max -scenes $corner -from [all_registers] -to [all_registers] -format end >> $out
}
check_setup -verbose >> $out

# NETLIST FOR flow/gen_routed_spice.py
# Every cell, fill and tap included, with supply pins.
write_verilog -include_pwr_gnd [file join $::env(RESULTS_DIR) 6_final_pg.v]
