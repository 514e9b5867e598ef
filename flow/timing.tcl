# Worst slack of the routed tune_fsm at one Liberty corner, with the committed SDC and the flow's SPEF
set corner $::env(DUBLA_CORNER)
read_db $::env(DUBLA_ODB)
read_liberty $::env(DUBLA_LIB)
read_sdc $::env(DUBLA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DUBLA_SPEF)

# Reports for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_tns

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

# Derate as applied: the same clock pins and register-to-register paths timed with and
# without it. Clock pins see clk alone, so no input delay, which is never derated, dilutes the ratio.
set clock_pins [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set probe_paths {}
foreach min_max {max min} {
  set worst [lindex [find_timing_paths -from $clock_pins -to $data_pins -path_delay $min_max] 0]
  lappend probe_paths [list [get_property $worst startpoint] [get_property $worst endpoint] $min_max]
}

proc arrival_sums {} {
  set late 0.0
  set early 0.0
  foreach pin $::clock_pins {
    set late [expr {$late + [get_property $pin arrival_max_rise]}]
    set early [expr {$early + [get_property $pin arrival_min_rise]}]
  }
  foreach probe $::probe_paths {
    lassign $probe start end min_max
    set arrival [[lindex [find_timing_paths -from $start -to $end -path_delay $min_max] 0] data_arrival_time]
    if {$min_max eq "max"} {
      set late [expr {$late + $arrival}]
    } else {
      set early [expr {$early + $arrival}]
    }
  }
  return [list $late $early]
}

lassign [arrival_sums] late_derated early_derated
unset_timing_derate
lassign [arrival_sums] late_plain early_plain
set late_pct [expr {100.0 * ($late_derated / $late_plain - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $early_derated / $early_plain)}]

puts [format "timing %s setup_slack_ns = %.4f" $corner $setup]
puts [format "timing %s hold_slack_ns = %.4f" $corner $hold]
puts [format "timing %s derate_late_pct = %.3f" $corner $late_pct]
puts [format "timing %s derate_early_pct = %.3f" $corner $early_pct]
