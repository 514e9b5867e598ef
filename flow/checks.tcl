# Routing checks and size of the final database
read_db $::env(DUBLA_ODB)
set block [ord::get_db_block]

# Detailed-route DRC, run afresh on the final layout
drt::check_drc -output_file $::env(DUBLA_DRC_REPORT)
set drc 0
set report [open $::env(DUBLA_DRC_REPORT)]
while {[gets $report line] >= 0} {
  if {[string match "violation type:*" [string trim $line]]} {
    incr drc
  }
}
close $report

# Antenna
set antenna [check_antennas -report_file [file rootname $::env(DUBLA_DRC_REPORT)].antenna.rpt]

# Unrouted signal nets
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
set routed [design_is_routed -verbose]

# Logic cells, leaving out taps, fill, decap and antenna diodes
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE" || [string match "CORE_TIE*" [$master getType]]} {
    if {![regexp {__(decap|fill|tap|diode)} [$master getName]]} {
      incr cells
    }
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "checks drc = $drc"
puts "checks antenna = $antenna"
puts "checks unrouted = $unrouted"
puts "checks design_is_routed = $routed"
puts "checks cells = $cells"
puts [format "checks core_area_um2 = %.1f" $core_area]
