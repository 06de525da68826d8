# Power grid and routing of elvane_lane: openroad -exit -no_init blocks/elvane_lane/route.tcl
# Run from the project's root, after the tiler has written build/block/elvane_lane_floorplan.def.

proc fail {message} {
  puts stderr "route.tcl: $message"
  exit 1
}

if {![info exists ::env(FLOW_HOME)]} {
  fail "FLOW_HOME is not set, so the ihp-sg13g2 platform cannot be found"
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set design elvane_lane
set out build/block
set floorplan $out/${design}_floorplan.def
set lefs [lsort [glob -nocomplain build/lef/*.lef]]

foreach path [list $platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef $floorplan] {
  if {![file isfile $path]} {
    fail "$path is missing"
  }
}
if {$lefs eq ""} {
  fail "no Elvane LEF in build/lef"
}

# The spine's shapes, one line each, so that later steps can be compared against them
proc spine_shapes {net} {
  set shapes {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia]} {
        set via [$box getTechVia]
        if {$via eq "NULL"} { set via [$box getBlockVia] }
        lappend shapes "via [$via getName] [join [$box getViaXY]]"
      } else {
        lappend shapes "[[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
      }
    }
  }
  return [lsort $shapes]
}

proc check_spine {block step} {
  set net [$block findNet VBN]
  if {$net eq "NULL"} {
    fail "$step: there is no net VBN, so the floorplan's spine was dropped"
  }
  if {![$net isSpecial]} {
    fail "$step: VBN is no longer a special net"
  }
  foreach inst [$block getInsts] {
    set iterm [$inst findITerm VBN]
    if {$iterm eq "NULL"} { continue }
    if {[$iterm getNet] eq "NULL" || [[$iterm getNet] getName] ne "VBN"} {
      fail "$step: VBN of [$inst getName] is not on net VBN"
    }
  }
  set shapes [spine_shapes $net]
  if {[lsearch -glob $shapes "Metal4 *"] < 0 || [lsearch -glob $shapes "via Via3*"] < 0} {
    fail "$step: VBN has no Metal4 spine with Via3 landings: $shapes"
  }
  return $shapes
}

# design and floorplan
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $lefs { read_lef $lef }
read_verilog blocks/elvane_lane/$design.v
link_design $design
read_def -floorplan_initialize $floorplan

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] ne "FIRM"} {
    fail "[$inst getName] is not placed by the floorplan"
  }
}
check_placement -verbose

# check_placement passes a two-row cell in a flipped row, which puts its VSS rails on VDD, so
# each one must start on an unflipped row with a flipped row above it
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] [$row getOrient]]
}
set row_height [[lindex [$block getRows] 0] getSite]
set row_height [$row_height getHeight]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getHeight] == $row_height} { continue }
  if {[$master getHeight] != 2 * $row_height} {
    fail "[$inst getName] ([$master getName]) is neither one nor two rows high"
  }
  set y [lindex [$inst getOrigin] 1]
  set lower [lsearch -inline -index 0 $rows $y]
  set upper [lsearch -inline -index 0 $rows [expr {$y + $row_height}]]
  if {$lower eq "" || $upper eq "" || [lindex $lower 1] ne "R0" || [lindex $upper 1] ne "MX"
      || [$inst getOrient] ni {R0 MY}} {
    fail "[$inst getName] ([$master getName]) is two rows high and must stand unflipped on an unflipped row below a flipped one"
  }
}

# read_def skips a special net that the netlist lacks with no more than a warning
set spine [check_spine $block "read_def"]
foreach inst [$block getInsts] {
  set iterm [$inst findITerm VBN]
  if {$iterm ne "NULL"} { $iterm setSpecial }
}

# The platform's make_tracks.tcl puts Metal2 and Metal4 on a 0.42 um pitch, off the
# 0.48 um grid of the tech LEF and of our cells' Metal2 pins, so every layer takes the tech LEF's pitch.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} { make_tracks $layer }

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

filler_placement {sg13g2_fill_2 sg13g2_fill_1}
global_connect
if {[check_spine $block "global_connect"] ne $spine} {
  fail "global_connect changed the VBN spine"
}

# power grid
# pdngen lays stripes along the layer's routing direction, and Metal5 is horizontal, so it is
# turned vertical for the grid alone and back before routing.
set metal5 [[ord::get_db_tech] findLayer Metal5]
$metal5 setDirection VERTICAL

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
# Each pair is a VSS stripe centred on the offset and a VDD stripe 4 um to its right. The via
# stacks land where no cell has Metal2 or Metal3 near its rails: elvane_bias has both from
# x = 24.9 to 116.2 um, the two-row latch has Metal2 near all three of its rails from 114.24
# to 143.52 um, and the buffers' pins sit at 143.4 to 145.5 um. No stripe fits between the
# two pairs, so the Metal1 rails carry the supply across the 136 um between them.
# Each via stack puts a Metal4 pad 1.43 um wide on the rails that the VBN spine crosses at
# x = 128.16 um, so a stripe's centre must stay at least 1.03 um from the spine.
foreach offset {6 146} {
  add_pdn_stripe -grid core -layer Metal5 -width 1.6 -spacing 2.4 -pitch 8 -offset $offset -number_of_straps 1
}
add_pdn_connect -grid core -layers {Metal1 Metal5}
pdngen

$metal5 setDirection HORIZONTAL
if {[check_spine $block "pdngen"] ne $spine} {
  fail "pdngen changed the VBN spine"
}

# routing
set_thread_count 2
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/${design}_drc.rpt -verbose 1

set violations [detailed_route_num_drvs]
if {$violations > 0} {
  write_def $out/${design}_failed.def
  fail "detailed routing left $violations violations, listed in $out/${design}_drc.rpt;\
    the routed block is in $out/${design}_failed.def"
}

set open {}
foreach net [$block getNets] {
  if {[$net isSpecial] || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { lappend open [$net getName] }
}
if {$open ne ""} {
  fail "nets left without wires: [join $open {, }]"
}

if {[check_spine $block "routing"] ne $spine} {
  fail "the routers changed the VBN spine"
}
if {[[$block findNet VBN] getWire] ne "NULL"} {
  fail "the routers added wires to VBN"
}

write_def $out/$design.def
write_db $out/$design.odb
