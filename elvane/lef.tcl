# Writes the LEF abstract of one cell from its GDS with Magic.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc elvane/lef.tcl GDS CELL CLASS OUTDIR

set gds [lindex $argv end-3]
set cell [lindex $argv end-2]
set class [lindex $argv end-1]
set outdir [lindex $argv end]

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

if {![file exists $gds]} { fail "no layout $gds" }

gds readonly true
gds rescale false
if {[catch {gds read $gds} message]} { fail "cannot read $gds: $message" }
if {[lsearch [cellname list allcells] $cell] < 0} { fail "$gds has no cell $cell" }
load $cell
select top cell

# port directions from the cell's Verilog model
set verilog [file join [file dirname [info script]] .. cells $cell $cell.v]
if {![file exists $verilog]} { fail "no Verilog model $verilog" }
set handle [open $verilog]
set model [read $handle]
close $handle
array set direction {}
foreach {match kind name} [regexp -all -inline {\m(input|output|inout)\s+(?:wire\s+)?(\w+)} $model] {
    set direction($name) $kind
}

# pin labels become ports; labels of inner nets (TAIL) do not
port makeall
set names {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    lappend names [port $index name]
}
foreach name $names {
    if {![info exists direction($name)]} {
        port $name remove
        continue
    }
    port $name class $direction($name)
    switch -- $name {
        VDD { port $name use power }
        VSS { port $name use ground }
        default { port $name use signal }
    }
}
property LEFclass $class
if {$class eq "CORE"} {
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

file mkdir $outdir
if {[catch {lef write [file join $outdir $cell.lef] -pinonly} message]} { fail "lef write: $message" }
quit -noprompt
