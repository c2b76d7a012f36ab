# ============================================================================
# draw.tcl   paints one leaf cell with box and paint
# ============================================================================
# Run as: magic -dnull -noconsole -rcfile sky130A.magicrc cells/draw.tcl
# with SCRIPT naming the drawing script (cells/CELL.tcl) and OUT the folder
# for CELL.mag.

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    known $layer
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    known $layer
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc fail {message} {
    puts stderr "draw: $::cell: $message"
    exit 1
}

# Magic only prints a warning for an unknown layer and paints nothing.
proc known {layer} {
    if {[tech layers $layer] eq ""} {
        fail "unknown layer $layer"
    }
}

# ---------------------------------------------------------------- cell
if {![info exists ::env(SCRIPT)] || ![info exists ::env(OUT)]} {
    puts stderr "draw: SCRIPT and OUT must be set"
    exit 1
}
set script $::env(SCRIPT)
set cell [file rootname [file tail $script]]
if {![file exists $script]} {
    fail "no drawing script $script"
}

drc off
units microns
snap internal
load $cell
select top cell
erase *
property generator $script
if {[catch {source $script} message]} {
    fail $message
}

# ---------------------------------------------------------------- full rules
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set count [drc list count total]
if {$count != 0} {
    foreach {why boxes} [drc listall why] {
        puts stderr "draw: $cell: [llength $boxes] x $why"
    }
    fail "$count DRC errors"
}

# ---------------------------------------------------------------- save
# The timestamp is fixed so that a redraw gives the committed file exactly.
file mkdir $::env(OUT)
set path [file join $::env(OUT) $cell.mag]
save $path
set handle [open $path r]
set text [read $handle]
close $handle
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "draw: $cell: written $path"
exit 0
