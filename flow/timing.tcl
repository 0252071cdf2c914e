foreach name {LIBERTY ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "timing: $name is not set or not readable"
    exit 1
  }
}
if {![info exists ::env(REPORT)]} {
  puts stderr "timing: REPORT is not set"
  exit 1
}

if {[catch {
  read_liberty $::env(LIBERTY)
  read_db $::env(ODB)
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(SPEF)
  sta::set_recovery_removal_checks_enabled 1

  set_timing_derate -early 0.95
  set_timing_derate -late 1.05

  if {[llength [get_clocks phi1]] != 1 || [llength [all_registers]] == 0} {
    error "no phi1 clock or no register"
  }

  report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORT)
  report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORT)
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)

  set setup [worst_slack -max]
  set hold [worst_slack -min]
} message]} {
  puts stderr "timing: $message"
  exit 1
}

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
