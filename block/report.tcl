# busk routed block facts

# Load the final database with the flow's libraries and the extracted RC
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Time the design before asking for arrivals, because get_property on a pin
# crashes OpenROAD while the timing graph is not yet built
set worst_slack [sta::worst_slack_cmd max]

set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
set out [open $::env(BLOCK_FACTS) w]
puts $out "# busk_block facts, written by block/report.tcl from the final database"

proc um { value } {
  global units
  return [format %.3f [expr {$value / $units}]]
}

proc box { rect } {
  return "[um [$rect xMin]] [um [$rect yMin]] [um [$rect xMax]] [um [$rect yMax]]"
}

# Write the die, the core and the rows
puts $out "die [box [$block getDieArea]]"
puts $out "core [box [$block getCoreArea]]"
foreach row [$block getRows] {
  puts $out "row [$row getName] [um [lindex [$row getOrigin] 1]] [$row getOrient]"
}

# Write the met4 stripes of the power grid
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    continue
  }
  set stripes {}
  foreach swire [$net getSWires] {
    foreach wire [$swire getWires] {
      if { [$wire isVia] || [[$wire getTechLayer] getName] ne "met4" } {
        continue
      }
      set stripe "[um [$wire xMin]] [um [$wire xMax]]"
      if { $stripe ni $stripes } {
        lappend stripes $stripe
      }
    }
  }
  foreach stripe $stripes {
    puts $out "stripe [$net getName] met4 $stripe"
  }
}

# Write every master in use and every instance of the project's cells
set masters {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { ![dict exists $masters $name] } {
    dict set masters $name [list [um [$master getWidth]] [um [$master getHeight]] [$master getType] 0]
  }
  dict set masters $name [lreplace [dict get $masters $name] 3 3 [expr {[lindex [dict get $masters $name] 3] + 1}]]
  if { [string match busk_* $name] } {
    set origin [$inst getLocation]
    puts $out "inst [$inst getName] $name [um [lindex $origin 0]] [um [lindex $origin 1]] [$inst getOrient]"
    foreach iterm [$inst getITerms] {
      set pin [[$iterm getMTerm] getName]
      if { $pin in {CLK CLKB} } {
        set net [$iterm getNet]
        puts $out "slicepin [$inst getName] $name $pin [expr {$net eq "NULL" ? "-" : [$net getName]}]"
        if { $name ne "busk_clkdrv" } {
          set vertex [get_pins [$inst getName]/$pin]
          puts $out "arrival [$inst getName] $pin [get_property $vertex arrival_max_rise] [get_property $vertex arrival_max_fall]"
        }
      }
    }
  }
}
dict for {name facts} $masters {
  puts $out "master $name [join $facts]"
}

# Write what joins the clock pair
foreach name {CLK CLKB} {
  set net [$block findNet $name]
  if { $net eq "NULL" } {
    continue
  }
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    puts $out "netpin $name [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName] [$iterm getIoType]"
  }
  foreach bterm [$net getBTerms] {
    puts $out "netport $name [$bterm getName]"
  }
  puts $out "netcap $name [[get_nets $name] capacitance [sta::cmd_scene] max]"
}

# Write the worst setup slack at the SDC period
puts $out "slack [sta::format_time $worst_slack 3]"
puts $out "end"
close $out
