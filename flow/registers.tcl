# Registers that cmp and rst_n reach through logic alone, in the routed netlist
read_db $::env(DUBLA_ODB)
read_liberty $::env(DUBLA_LIB)
set block [ord::get_db_block]

set registers [dict create]
set instances [dict create]
foreach cell [all_registers -cells] {
  dict set registers [get_full_name $cell] 1
}
if {[dict size $registers] == 0} {
  error "no registers in [ord::get_db_block]"
}

# STA names are plain, odb escapes the brackets of a bus bit
proc register_name {inst} {
  return [string map {\\ {}} [$inst getName]]
}

# Registers reached from a port, each with the pins reached. The walk goes forward through
# every cell that is not a register and stops at registers.
proc reached_registers {port} {
  global block registers
  set bterm [$block findBTerm $port]
  if {$bterm eq "NULL" || [$bterm getNet] eq "NULL"} {
    error "no net on port $port"
  }
  set queue [list [$bterm getNet]]
  set seen [dict create]
  set found [dict create]
  while {[llength $queue] > 0} {
    set net [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if {[dict exists $seen [$net getName]]} {
      continue
    }
    dict set seen [$net getName] 1
    foreach iterm [$net getITerms] {
      if {![$iterm isInputSignal]} {
        continue
      }
      set inst [$iterm getInst]
      if {[dict exists $registers [register_name $inst]]} {
        dict lappend found [register_name $inst] [[$iterm getMTerm] getName]
        dict set ::instances [register_name $inst] $inst
        continue
      }
      foreach output [$inst getITerms] {
        if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
          lappend queue [$output getNet]
        }
      }
    }
  }
  return $found
}

# What drives a net, looking back through buffers: a register's name, "constant", or ""
proc source_of {net} {
  global registers
  for {set depth 0} {$depth < 8} {incr depth} {
    set driver ""
    foreach iterm [$net getITerms] {
      if {[$iterm isOutputSignal]} {
        set driver $iterm
      }
    }
    if {$driver eq ""} {
      return ""
    }
    set inst [$driver getInst]
    set master [[$inst getMaster] getName]
    if {[dict exists $registers [register_name $inst]]} {
      return [register_name $inst]
    }
    if {[regexp {__conb_} $master]} {
      return constant
    }
    if {![regexp {__(buf|clkbuf)_} $master]} {
      return ""
    }
    set net [[$inst findITerm A] getNet]
  }
  return ""
}

# cmp may reach the one flip-flop that samples it
set cmp_reached [reached_registers cmp]

# rst_n may reach the reset pins of a two-flop synchroniser alone: the first stage takes a
# constant, the second the first stage's output
set reset_reached [reached_registers rst_n]
set reset_pins {}
dict for {name pins} $reset_reached {
  if {[llength [lsearch -all -inline -not -regexp $pins {^(RESET_B|SET_B)$}]] == 0} {
    lappend reset_pins $name
  }
}
set first ""
foreach name $reset_pins {
  set d [[[dict get $instances $name] findITerm D] getNet]
  if {$d ne "NULL" && [source_of $d] eq "constant"} {
    set first $name
  }
}
set synchroniser {}
if {$first ne ""} {
  foreach name $reset_pins {
    set d [[[dict get $instances $name] findITerm D] getNet]
    if {$name ne $first && $d ne "NULL" && [source_of $d] eq $first} {
      set synchroniser [list $first $name]
    }
  }
}

foreach {label reached} [list cmp $cmp_reached rst_n $reset_reached] {
  dict for {name pins} $reached {
    puts "$label reaches $name at [join $pins {, }]"
  }
}
puts "rst_n synchroniser: $synchroniser"
puts "checks cmp_registers = [dict size $cmp_reached]"
puts "checks rst_n_unsynchronised_registers = [expr {[dict size $reset_reached] - [llength $synchroniser]}]"
