# busk column in the routed block

# The column stands in the rows from COLUMN_ROW up, at COLUMN_SITE sites
# from the core's left edge. Bits from COLUMN_SHIFT_BIT up sit one site to
# the right, so that two neighbouring rows offset their spines by the
# distance between CLK and CLKB.
set column_row $::env(COLUMN_ROW)
set column_site $::env(COLUMN_SITE)
set shift_bit $::env(COLUMN_SHIFT_BIT)

set db [ord::get_db]
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# Sort the rows from the bottom
set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

# Add the end caps, which have no logic and so are not in the netlist
foreach name {cap_bottom cap_top} {
  set master [$db findMaster busk_endcap]
  if { $master == "NULL" } {
    error "column: busk_endcap is not in the LEF that the flow read"
  }
  if { [$block findInst $name] == "NULL" } {
    odb::dbInst_create $block $master $name
  }
}

# Stack end cap, driver, bits 0 to 7 and end cap
set stack [list cap_bottom driver]
for {set bit 0} {$bit < 8} {incr bit} {
  lappend stack bit$bit
}
lappend stack cap_top

set row_index $column_row
foreach name $stack {
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    error "column: instance $name is not in the netlist"
  }
  set row [lindex $rows $row_index]
  if { $row == "" } {
    error "column: row $row_index does not exist"
  }
  set site [$row getSite]
  set sites $column_site
  if { [string match bit* $name] && [string range $name 3 end] >= $shift_bit } {
    incr sites
  }
  set x [expr {[lindex [$row getOrigin] 0] + $sites * [$site getWidth]}]
  set y [lindex [$row getOrigin] 1]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "column: $name ([[$inst getMaster] getName]) in row $row_index at x [expr {double($x) / $units}] um, [$row getOrient]"
  incr row_index
}

# Keep CTS and the resizer off the clock pair, because CTS would buffer CLK
# and leave CLKB, which no timing check sees
foreach name {CLK CLKB} {
  set net [$block findNet $name]
  if { $net == "NULL" } {
    error "column: net $name is not in the netlist"
  }
  $net setDoNotTouch true
}
