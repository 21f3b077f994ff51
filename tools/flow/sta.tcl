# worst slack of the routed sequencer at one corner
foreach name {STA_LIB STA_ODB STA_SPEF STA_SDC STA_CHECK} {
  if {![info exists ::env($name)]} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Refuse a result with untimed paths, since its slack would flatter the design.
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]
if {!$clean} {
  puts stderr "sta.tcl: check_setup found untimed or looped paths"
  exit 1
}

if {$::env(STA_CHECK) eq "setup"} {
  report_checks -path_delay max -format full_clock_expanded -digits 3
  puts [format "setup_slack_ns = %s" [sta::format_time [sta::worst_slack_cmd max] 3]]
} else {
  report_checks -path_delay min -format full_clock_expanded -digits 3
  puts [format "hold_slack_ns = %s" [sta::format_time [sta::worst_slack_cmd min] 3]]
}
exit 0
