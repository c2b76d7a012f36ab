# ============================================================================
# layout.test   floorplan of the rectifier's leaf cell instances
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl
lappend auto_path lib
package require tandem

set folder [scratch layout]
set small [tandem::record::parse tests/cases/netlist/record.tcl]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc small_instances {} {
    tandem::layout::instances [tandem::netlist::rectifier $::small]
}

# ---------------------------------------------------------------- floorplan
test layout-1 {every instance of the small record is placed once, and none overlaps} -body {
    set instances [small_instances]
    set placements [tandem::layout::floorplan $instances]
    tandem::layout::check $placements
    list [llength $instances] [llength $placements] \
        [expr {[lsort [lmap p $placements {lindex $p 0}]] eq [lsort [lmap i $instances {lindex $i 0}]]}]
} -result {60 60 1}

# Two div_seg boxes (3.15 um by 1.21 um) a hair apart, abutted, and a
# hair into each other, each pair in both orders.
test layout-2 {boxes that overlap stop the tiler, boxes that abut do not, in both orders} -body {
    set result {}
    foreach x {3.151 3.150 3.149} {
        set a [list XMA0_1 div_seg 0.0 0.0]
        set b [list XMA0_2 div_seg $x 0.5]
        lappend result [failure {tandem::layout::check [list $a $b]}] [failure {tandem::layout::check [list $b $a]}]
    }
    set result
} -result {{0 {}} {0 {}} {0 {}} {0 {}} {1 {layout: the instances XMA0_1 and XMA0_2 overlap}} {1 {layout: the instances XMA0_1 and XMA0_2 overlap}}}

# div_seg is 3.15 um by 1.21 um and mim_unit 12.31 um by 11.31 um (their
# drawn boxes). With div_seg at the origin and mim_unit at (10, 5) the
# extent runs from (0, 0) to (22.31, 16.31): 363.8761 um2.
test layout-3 {the area figure against the bounding box by hand} -body {
    lassign [tandem::layout::extent {{XMA0_1 div_seg 0 0} {XC1_1 mim_unit 10 5}}] box area
    list [lmap v $box {format %.3f $v}] [format %.4f $area]
} -result {{0.000 0.000 22.310 16.310} 363.8761}

test layout-4 {an instance of no group the tiler places, a netlist without the rectifier and a line not an instance fail} -body {
    list [failure {tandem::layout::groups {{XQ1_1 div_seg {a b}}}}] \
        [failure {tandem::layout::instances ".subckt other a b\nX1 a b div_seg\n.ends other\n"}] \
        [failure {tandem::layout::instances ".subckt rectifier rf out vss\nR1 rf out 1k\n.ends rectifier\n"}]
} -result {{1 {layout: the instance XQ1_1 is of no group that the tiler places}} {1 {layout: the netlist has no instance in a subcircuit rectifier}} {1 {layout: 'R1 rf out 1k' is not an instance of a leaf cell}}}

# ---------------------------------------------------------------- swinging nets
# a joins rf through a capacitor and b joins a, so both swing; c joins
# vss and d joins rf through a transistor only, so neither does; vss
# never swings, though a capacitor joins it to rf.
test layout-11 {the nets that swing with rf are those joined to it through capacitors} -body {
    set caps {{XC1 mim_unit {a rf}} {XC2 mim_unit {b a}} {XC3 mim_unit {vss c}}
              {XM1 div_seg {rf d}} {XC4 mim_unit {rf vss}}}
    list [tandem::layout::swinging $caps] [tandem::layout::swinging [lreverse $caps]]
} -result {{a b rf} {a b rf}}

test layout-12 {a channel's tracks: the swinging nets first, each part in the channel's order} -body {
    list [tandem::layout::track_order {g1 n1 n2 rf vss} {n1 rf}] \
        [tandem::layout::track_order {g1 n1 n2 rf vss} {rf n1}] \
        [tandem::layout::track_order {vss n2 n1} {n1}] \
        [tandem::layout::track_order {g1 n2} {n1 rf}]
} -result {{n1 rf g1 n2 vss} {n1 rf g1 n2 vss} {n1 vss n2} {g1 n2}}

# In the small record's plan each channel changes from swinging nets to
# quiet ones once, and every column of a capacitor whose plates both
# swing lies right of every other column.
test layout-13 {the small record's channels and capacitor columns by swing} -body {
    set instances [small_instances]
    set plan [tandem::layout::plan $instances]
    set swing [tandem::layout::swinging $instances]
    set changes {}
    foreach channel {lower upper} {
        set flags [lmap net [dict get $plan $channel] {expr {$net in $swing}}]
        lappend changes [regexp -all {10} [join $flags ""]] [regexp -all {01} [join $flags ""]]
    }
    set quiet_right 0.0
    set swung_left 1e9
    foreach placement [dict get $plan placements] {
        lassign $placement name cell x
        if {$cell ne "mim_unit"} {
            continue
        }
        set nets [lindex [lsearch -index 0 -inline $instances $name] 2]
        if {[lindex $nets 0] in $swing && [lindex $nets 1] in $swing} {
            set swung_left [expr {min($swung_left, $x)}]
        } else {
            set quiet_right [expr {max($quiet_right, $x)}]
        }
    }
    list $swing $changes [expr {$quiet_right < $swung_left}]
} -result {{g3 g5 n1 n3 n5 n7 rf} {1 0 1 0} 1}

# ---------------------------------------------------------------- command
proc small_build {name text} {
    set build [file join $::folder $name]
    file mkdir $build/record
    tandem::write_file $build/record/rect915_1meg.tcl $text
    return $build
}

# Magic places a cell by the lower-left corner of its drawn box, so the
# transform of each use is the placement less that corner, in the file's
# units: 0.01 um times the ratio of its magscale line.
test layout-5 {the command writes every instance at its placement} -body {
    set build [small_build command [tandem::read_file tests/cases/netlist/record.tcl]]
    lassign [run [list [info nameofexecutable] bin/tandem-sizer layout --build $build]] code output
    set text [tandem::read_file $build/mag/rectifier.mag]
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / double($denominator)}]
    }
    set placements [tandem::layout::floorplan [small_instances]]
    set wrong {}
    foreach placement $placements {
        lassign $placement name cell x y
        lassign [tandem::layout::box $cell] x1 y1
        set expected [list [expr {round(($x - $x1) / $unit)}] [expr {round(($y - $y1) / $unit)}]]
        if {![regexp "use $cell +$name\[^\n\]*\ntimestamp \[0-9\]+\ntransform 1 0 (-?\\d+) 0 1 (-?\\d+)" $text -> tx ty]
            || [list $tx $ty] ne $expected} {
            lappend wrong $name
        }
    }
    list $code [regexp -all -line {^use } $text] $wrong [regexp -line {^layout.area_um2 = \d+\.\d$} $output]
} -result {0 60 {} 1}

test layout-6 {a record with a garbled element stops the command with one line} -body {
    set text [string map {"divider C        lower              long 2 1" "divider C        lower              long two 1"} \
                  [tandem::read_file tests/cases/netlist/record.tcl]]
    set build [small_build garbled $text]
    run [list [info nameofexecutable] bin/tandem-sizer layout --build $build]
} -result {1 {tandem-sizer: divider: 'long two' is not an element (par N, stack N or long N, N a whole number of at least 1)}}

# ---------------------------------------------------------------- lvs
# The tiler's layout of RECORD judged by signoff's lvs against the netlist
# of the same record, in a configuration of this test's own; returns the
# status and text of the rectifier's item.
proc lvs_of {name record} {
    package require json
    set build [small_build $name [tandem::read_file $record]]
    lassign [run [list [info nameofexecutable] bin/tandem-sizer layout --build $build]] code output
    if {$code} {
        return [list layout $output]
    }
    tandem::write_file $build/rectifier.spice \
        "* rectifier  netlist of $record\n[tandem::netlist::rectifier [tandem::record::parse $record]]"
    tandem::write_file $build/$name.toml [join [list \
        {include = "signoff/rectifier.limits.toml"} "name = \"layout_$name\"" "" "\[library\]" \
        {cells     = ["rect_stage_p_l050", "lim_stage_p", "rect_stage_n", "div_seg", "div_seg_stack", "div_seg_long", "mim_unit"]} \
        {layout    = "cells/{cell}.mag"} {schematic = "cells/{cell}.spice"} {mag_path  = ["cells"]} "" \
        "\[\[cell\]\]" {name      = "rectifier"} "layout    = \"$build/mag/rectifier.mag\"" \
        "schematic = \"$build/rectifier.spice\""] \n]\n
    lassign [run [list signoff run $build/$name.toml --only lvs -j 1]] code output
    set report build/signoff/layout_$name/report.json
    if {![file exists $report]} {
        return [list signoff [last_line $output]]
    }
    set handle [open $report r]
    set data [json::json2dict [read $handle]]
    close $handle
    foreach item [dict get $data checks lvs items] {
        if {[dict get $item name] eq "rectifier"} {
            return [list [dict get $item status] [dict get $item text]]
        }
    }
    return [list signoff "no lvs item for the rectifier"]
}

test layout-9 {the layout of one unit a device and one segment a divider element passes lvs} -body {
    lvs_of unit tests/cases/layout/unit_record.tcl
} -result {pass {35 devices and 3 ports match}}

test layout-10 {the layout of dividers with parallel elements of two and three cells passes lvs} -body {
    lvs_of small tests/cases/netlist/record.tcl
} -result {pass {60 devices and 3 ports match}}

# ---------------------------------------------------------------- picture
# tests/cases/layout/two.mag holds div_seg at (0, 0) to (3.15, 1.21) um,
# mim_unit at (10, 5) to (22.31, 16.31) um and a metal4 rect at (0, -1) to
# (5, -0.6) um: the extent is 22.31 um by 17.31 um, 386.1861 um2.
test layout-7 {the picture of a cell: a rectangle a shape and its extent by hand} -body {
    set text [tandem::layout::svg tests/cases/layout/two.mag]
    list [regexp -all {<rect } $text] [regexp -inline {rectifier [^<(]*} $text] \
        [regexp -all {fill="#31a354"|fill="#a1d99b"} $text] [regexp -all {fill="#9ecae1"} $text]
} -result {4 {{rectifier 22.31 um by 17.31 um, 386.2 um2 }} 1 1}

test layout-8 {a rotated instance, a cell with nothing to draw and a missing cell fail} -body {
    set empty [file join $folder empty.mag]
    tandem::write_file $empty "magic\ntech sky130A\n<< end >>\n"
    list [failure {tandem::layout::svg tests/cases/layout/rotated.mag}] [failure {tandem::layout::svg $empty}] \
        [lindex [failure {tandem::layout::svg tests/cases/layout/nosuch.mag}] 0]
} -result [list {1 {layout: tests/cases/layout/rotated.mag holds a rotated or mirrored instance, which the picture does not draw}} [list 1 "layout: $folder/empty.mag has nothing to draw"] 1]

# ---------------------------------------------------------------- labels
set default_record designs/rect915_1meg/record.tcl
set default_netlist [tandem::netlist::rectifier [tandem::record::parse $default_record]]

# Tiles the default record under a build of NAME, with the product's tiler
# or with a copy of layout.tcl sourced over it; returns the build.
proc tiled {name {copy ""}} {
    set build [small_build $name [tandem::read_file $::default_record]]
    set command [list [info nameofexecutable] bin/tandem-sizer layout --build $build]
    if {$copy ne ""} {
        tandem::write_file $build/tile.tcl [join [list "lappend auto_path lib" "package require tandem" \
            {source [lindex $argv 0]} {tandem::main [lrange $argv 1 end]}] \n]\n
        set command [list [info nameofexecutable] $build/tile.tcl $copy layout --build $build]
    }
    lassign [run $command] code output
    if {$code} {
        error "tiler: [last_line $output]"
    }
    return $build
}

# The tiled layout of BUILD extracted flat by Magic from the written cell.
# Its nets keep the layout's labels, and a net without one takes the name
# of a leaf cell's pin or its position.
proc magic_netlist {build} {
    set folder [file normalize $build/magic]
    file mkdir $folder
    set kit [dict get [tandem::design::read designs/rect915_1meg.tcl] kit]
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    tandem::write_file $folder/extract.tcl [join [list "drc off" "locking disable" \
        "addpath [file normalize cells]" "load [file normalize $build/mag/rectifier]" "select top cell" \
        "extract path $folder" "extract all" "ext2spice lvs" "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" "ext2spice -p $folder -o $folder/rectifier.spice" "quit -noprompt"] \n]\n
    lassign [run [list magic -dnull -noconsole -rcfile $rc $folder/extract.tcl]] code output
    if {$code || ![file exists $folder/rectifier.spice]} {
        error "magic: [last_line $output]"
    }
    tandem::read_file $folder/rectifier.spice
}

# The tiled layout of BUILD as `signoff extract` writes it, in a
# configuration of this test's own whose schematic is the netlist of the
# default record. Signoff names every net as the schematic does, once
# the layout matches it.
proc signoff_netlist {build} {
    tandem::write_file $build/rectifier.spice "* rectifier  netlist of $::default_record\n$::default_netlist"
    tandem::write_file $build/labels.toml [join [list \
        {include = "signoff/rectifier.limits.toml"} {name = "layout_labels"} "" "\[library\]" \
        {cells     = ["rect_stage_p_l050", "lim_stage_p", "rect_stage_n", "div_seg", "div_seg_stack", "div_seg_long", "mim_unit"]} \
        {layout    = "cells/{cell}.mag"} {schematic = "cells/{cell}.spice"} {mag_path  = ["cells"]} "" \
        "\[\[cell\]\]" {name      = "rectifier"} "layout    = \"$build/mag/rectifier.mag\"" \
        "schematic = \"$build/rectifier.spice\""] \n]\n
    lassign [run [list signoff extract $build/labels.toml rectifier --to $build/extracted --out $build/signoff -j 1]] \
        code output
    if {$code || ![file exists $build/extracted/rectifier.spice]} {
        error "signoff: [last_line $output]"
    }
    tandem::read_file $build/extracted/rectifier.spice
}

test layout-14 {every net of the default record's netlist is named in its tiled layout's extraction} -body {
    set build [tiled labels]
    list [failure {tandem::layout::check_labels [signoff_netlist $build] $default_netlist}] \
        [failure {tandem::layout::check_labels [magic_netlist $build] $default_netlist}]
} -result {{0 57} {0 57}}

# tests/faults/label_dropped.patch leaves the label of b3_2, between
# XMB3_2 and XMB3_3, out of a copy of layout.tcl in the scratch folder.
test layout-15 {a layout without the label of the divider node b3_2 fails the label check} -body {
    set copy [file join $folder layout_dropped.tcl]
    file copy -force lib/tandem/layout.tcl $copy
    lassign [run [list patch -s $copy tests/faults/label_dropped.patch]] code output
    if {$code} {
        error "patch: [last_line $output]"
    }
    set build [tiled dropped $copy]
    failure {tandem::layout::check_labels [magic_netlist $build] $default_netlist}
} -result {1 {layout: the extracted netlist lacks the net b3_2, which the record's netlist names}}

# Five nets, each named in the extracted text below.
set hand_record [join {
    {.subckt rectifier rf out vss}
    {XM1_1 vss n1 g1 vss rect_stage_n}
    {XM8_1 n1 out out out rect_stage_p}
    {XC1_1 n1 rf mim_unit}
    {.ends rectifier}
} \n]
set hand_extracted [join {
    {* rectifier, extracted by Magic}
    {.subckt rectifier rf out vss}
    {X0 vss g1 n1 vss sky130_fd_pr__nfet_01v8 ad=2.6 pd=11.04 as=2.6 ps=11.04 w=5 l=0.5}
    {X1 out out n1 out sky130_fd_pr__pfet_01v8_lvt ad=2.6 pd=11.04 as=2.6 ps=11.04 w=5 l=0.5}
    {X2 n1 rf sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03}
    {Cw0 g1 vss 1.42e-18}
    {.ends rectifier}
} \n]

test layout-16 {a missing net, a net named by its position, no subcircuit and a garbled line fail the label check} -body {
    set cases [list $hand_extracted [string map {g1 n1} $hand_extracted] \
                   [string map {".ends" "Cw1 a_1203_n88# vss 2.1e-18\n.ends"} $hand_extracted] \
                   [string map {"subckt rectifier" "subckt flat"} $hand_extracted] \
                   [string map {"Cw0 g1 vss 1.42e-18" "Cw0 g1 vss"} $hand_extracted]]
    lmap text $cases {failure {tandem::layout::check_labels $text $hand_record}}
} -result {{0 5} {1 {layout: the extracted netlist lacks the net g1, which the record's netlist names}} {1 {layout: the extracted netlist has the net a_1203_n88#, which the record's netlist lacks}} {1 {layout: the extracted netlist has no subcircuit rectifier}} {1 {layout: the extracted netlist holds 'Cw0 g1 vss', which is not an element line of the subcircuit rectifier}}}

cleanupTests
