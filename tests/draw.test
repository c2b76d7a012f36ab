# ============================================================================
# draw.test   the leaf cell painter and its DRC gate
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set out [scratch draw]

proc draw {script {environment {}}} {
    set command [list magic -dnull -noconsole -rcfile $::magicrc cells/draw.tcl]
    return [run $command [concat [list SCRIPT $script OUT $::out] $environment]]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- area limit
test draw-1 {metal1 just above the minimum area is drawn} -body {
    lassign [draw tests/cases/draw/area_pass.tcl] code output
    list $code [last_line $output] [file exists $out/area_pass.mag]
} -result [list 0 "draw: area_pass: written $out/area_pass.mag" 1]

test draw-2 {metal1 just below the minimum area fails} -body {
    lassign [draw tests/cases/draw/area_fail.tcl] code output
    list $code [regexp {met1\.6} $output] [last_line $output] [file exists $out/area_fail.mag]
} -result {1 1 {draw: area_fail: 1 DRC errors} 0}

test draw-3 {the written cell has a fixed timestamp and names its script} -body {
    draw tests/cases/draw/area_pass.tcl
    set text [read_file $out/area_pass.mag]
    list [regexp -line {^timestamp 0$} $text] \
        [regexp -line {^string generator tests/cases/draw/area_pass.tcl$} $text]
} -result {1 1}

# ---------------------------------------------------------------- bad input
test draw-4 {an unknown layer fails} -body {
    lassign [draw tests/cases/draw/unknown_layer.tcl] code output
    list $code [last_line $output]
} -result {1 {draw: unknown_layer: unknown layer metl1}}

test draw-5 {an error in the drawing script fails} -body {
    lassign [draw tests/cases/draw/script_error.tcl] code output
    list $code [string match "draw: script_error: *" [last_line $output]]
} -result {1 1}

test draw-6 {a missing drawing script fails} -body {
    lassign [draw tests/cases/draw/nothere.tcl] code output
    list $code [last_line $output]
} -result {1 {draw: nothere: no drawing script tests/cases/draw/nothere.tcl}}

test draw-7 {a missing output folder variable fails} -body {
    lassign [draw tests/cases/draw/area_pass.tcl {OUT {}}] code output
    list $code [last_line $output]
} -result {1 {draw: SCRIPT and OUT must be set}}

cleanupTests
