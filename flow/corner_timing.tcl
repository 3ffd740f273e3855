# ==============================================================================
# corner_timing.tcl              Routed decoder slack at one corner
# ==============================================================================

foreach name {LIBERTY ODB SDC SPEF} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts stderr "corner_timing: $name not found"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC)
read_spef    $::env(SPEF)

# ------------------------------------------------------------------------------
# Slack at each output
# ------------------------------------------------------------------------------
# Every output is listed, so a port that lost its constraint shows up as
# unconstrained instead of dropping out of the worst slack.
foreach port [get_ports -quiet [all_outputs]] {
  set name [get_full_name $port]
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -to $port -path_delay $delay]
    if {[llength $ends] == 0} {
      puts "slack $check $name unconstrained"
    } else {
      puts [format "slack %s %s %.4f" $check $name [get_property [lindex $ends 0] slack]]
    }
  }
}

# ------------------------------------------------------------------------------
# Paths and design rules
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
