# ==============================================================================
# corner_timing.tcl               Routed logic slack at one corner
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

foreach clock [all_clocks] {
  if {[llength [get_property $clock sources]] > 0} {
    set_propagated_clock $clock
  }
}

# ------------------------------------------------------------------------------
# Slack at each endpoint
# ------------------------------------------------------------------------------
# Every output and every register data and reset pin is listed, so an
# endpoint that lost its constraint shows up as unconstrained instead of
# dropping out of the worst slack. Reset pins carry recovery and removal. A
# latch's reset pin is also among its data pins, and is listed once.
set endpoints [dict create]
foreach pin [concat \
    [get_ports -quiet [all_outputs]] \
    [all_registers -data_pins] \
    [all_registers -async_pins]] {
  dict set endpoints [get_full_name $pin] $pin
}

dict for {name endpoint} $endpoints {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -to $endpoint -path_delay $delay]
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
