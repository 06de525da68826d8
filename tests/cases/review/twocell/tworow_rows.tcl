# Rows of CoreSite and a two-row cell: where OpenROAD allows it, placed FIXED by this script and then by dpl
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set here [file dirname [info script]]
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $here/tworow_cell.lef
read_verilog $here/tworow_rows.v
link_design review_rows
initialize_floorplan -die_area {0 0 40 40} -core_area {4.8 7.56 34.56 34.02} -site CoreSite

puts "rows:"
foreach row [[ord::get_db_block] getRows] {
  puts "  [$row getName] y [expr [lindex [$row getOrigin] 1] / 1000.0] [$row getOrient]"
}

proc try {label x y orient} {
  set block [ord::get_db_block]
  set tall [$block findInst tall]
  $tall setPlacementStatus "PLACED"
  $tall setOrient $orient
  $tall setLocation [expr int($x * 1000)] [expr int($y * 1000)]
  $tall setPlacementStatus "FIRM"
  foreach {name cx cy corient} {inverter_low 20.16 7.56 R0 inverter_high 20.16 11.34 MX} {
    set inst [$block findInst $name]
    $inst setOrient $corient
    $inst setLocation [expr int($cx * 1000)] [expr int($cy * 1000)]
    $inst setPlacementStatus "PLACED"
  }
  puts "case $label: two-row cell at y $y $orient"
  if {[catch {check_placement -verbose} message]} {
    puts "  check_placement fails: $message"
  } else {
    puts "  check_placement passes"
  }
}

# bottom in the first row (R0), and in the second row (MX)
try "first row R0" 9.6 7.56 R0
try "first row MX" 9.6 7.56 MX
try "second row R0" 9.6 11.34 R0
try "second row MX" 9.6 11.34 MX

# detailed placement from a position in the second row
set tall [[ord::get_db_block] findInst tall]
$tall setPlacementStatus "PLACED"
$tall setLocation 9600 11340
$tall setOrient MX
if {[catch {detailed_placement} message]} { puts "detailed_placement fails: $message" }
puts "dpl put the two-row cell at y [expr [lindex [$tall getLocation] 1] / 1000.0] [$tall getOrient]"
if {[catch {check_placement -verbose} message]} { puts "  check_placement fails: $message" } else { puts "  check_placement passes" }

# detailed placement from off-grid positions near each row
foreach start {8.3 11.9 12.5 16.0 19.4} {
  $tall setPlacementStatus "PLACED"
  $tall setLocation 9600 [expr int($start * 1000)]
  $tall setOrient R0
  if {[catch {detailed_placement} message]} { puts "detailed_placement fails: $message" }
  set y [expr [lindex [$tall getLocation] 1] / 1000.0]
  puts "from y $start dpl put the two-row cell at y $y [$tall getOrient]"
}
