# ============================================================================
# design.test   the design file reader and its error lines
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl

set folder [scratch design]
set default designs/rect915_1meg.tcl

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Writes the default design with one change and runs the fit on it. The
# design is read before any run starts, so no simulation is made.
proc variant {name from to} {
    set text [read_text $::default]
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in the default design"
    }
    set path $::folder/$name.tcl
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return [sizer $path]
}

proc sizer {path} {
    set command [list [info nameofexecutable] bin/tandem-sizer fit --corner tt \
                     --design $path --build $::folder/build]
    return [run $command]
}

proc reason {name} {
    return "tandem-sizer: $::folder/$name.tcl"
}

# ---------------------------------------------------------------- default
test design-1 {the default design is read} -body {
    lappend ::auto_path lib
    package require tandem
    set design [tandem::design::read $default]
    list [dict get $design kit] [dict get $design band_hz] [dict get $design rload_ohm] \
        [dict keys [dict get $design corners]] [dict get $design corners ss_cold] \
        [dict get $design units div_seg]
} -result {sky130A 915e6 1e6 {tt ss_cold ff_hot} {process ss temp -40 res high cap high} {w 0.42 l 1}}

test design-2 {the unit sizes are those of the cell netlists} -body {
    set design [tandem::design::read $default]
    set wrong {}
    foreach cell [dict keys [dict get $design units]] {
        set text [read_text cells/$cell.spice]
        regexp {w=(\S+) l=(\S+)} $text -> w l
        if {[list w $w l $l] ne [dict get $design units $cell]} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

# ---------------------------------------------------------------- bad keys
test design-3 {an unknown key stops the sizer} -body {
    variant unknown "band_hz       915e6" "bandwidth_hz  915e6"
} -result [list 1 "[reason unknown]:8: unknown key bandwidth_hz"]

test design-4 {a missing key stops the sizer} -body {
    variant missing "rload_ohm     1e6\n" ""
} -result [list 1 "[reason missing]: key rload_ohm is missing"]

test design-5 {a key given twice stops the sizer} -body {
    variant twice "kit           sky130A" "kit sky130A\nkit sky130A"
} -result [list 1 "[reason twice]:8: key kit: given twice"]

test design-6 {a missing leaf cell unit stops the sizer} -body {
    variant nounit "unit  mim_unit       w 11.03  l 11.03\n" ""
} -result [list 1 "[reason nounit]: key unit mim_unit is missing"]

test design-7 {a missing corner field stops the sizer} -body {
    variant nocap "temp 85   res low      cap low" "temp 85   res low"
} -result [list 1 "[reason nocap]:16: key corner ff_hot: field cap is missing"]

# ---------------------------------------------------------------- bad values
test design-8 {a value that is not a number stops the sizer} -body {
    variant units "915e6" "915MHz"
} -result [list 1 "[reason units]:8: key band_hz: 915MHz is not a number"]

test design-9 {a corner temperature that is not a number stops the sizer} -body {
    variant cold "temp -40" "temp cold"
} -result [list 1 "[reason cold]:15: key corner ss_cold temp: cold is not a number"]

test design-10 {a load of zero stops the sizer} -body {
    variant zero "rload_ohm     1e6" "rload_ohm     0"
} -result [list 1 "[reason zero]:9: key rload_ohm: 0 is not above zero"]

test design-11 {a unit width of NaN stops the sizer} -body {
    variant nan "w 0.42   l 1" "w NaN   l 1"
} -result [list 1 "[reason nan]:21: key unit div_seg w: NaN is not a number"]

test design-12 {an inverted power range stops the sizer} -body {
    variant inverted "pin_high_dbm  -5" "pin_high_dbm  -25"
} -result [list 1 "[reason inverted]: key pin_low_dbm: -20 is not below pin_high_dbm -25"]

test design-13 {a process the kit has no section for stops the sizer} -body {
    variant process "process ff" "process fff"
} -result [list 1 "[reason process]:16: key corner ff_hot process: fff is not one of tt ss ff sf fs"]

# ---------------------------------------------------------------- kit
test design-14 {a kit that is not on this machine stops the sizer} -body {
    variant nokit "kit           sky130A" "kit           nokit"
} -result [list 1 "[reason nokit]: key kit: nokit is not under PDK_ROOT ($env(PDK_ROOT)), no libs.tech/combined/sky130.lib.spice"]

# ---------------------------------------------------------------- not code
test design-15 {a command in the file is read as text, never run} -body {
    set mark [file normalize $folder/ran]
    lassign [variant code "kit           sky130A" "kit \[exec touch $mark\]"] code output
    list $code $output [file exists $mark]
} -result [list 1 "[reason code]:7: key kit: needs one value" 0]

test design-16 {a line that is not a list stops the sizer} -body {
    variant brace "kit           sky130A" "kit \x7bsky130A"
} -result [list 1 "[reason brace]:7: the line is not a list of words"]

test design-17 {a missing design file stops the sizer} -body {
    sizer $folder/nothere.tcl
} -result [list 1 "tandem-sizer: $folder/nothere.tcl: cannot read the design file"]

# ---------------------------------------------------------------- grids
lappend auto_path lib
package require tandem

# A design without grid lines takes today's grids; lines replace them.
test design-18 {the grids of the sweeps: defaults and lines that replace them} -body {
    set default_design [tandem::design::read $default]
    set text [read_text $default]
    set path $folder/grids.tcl
    tandem::write_file $path "$text\ngrid study_start_dbm -12\ngrid chain_pmos_units 2 8 16\ngrid chain_pmos_l 0.5\ngrid study_m1_reach 1\n"
    set short [tandem::design::read $path]
    list [tandem::design::grid $default_design study_start_dbm] [tandem::design::grid $default_design chain_pmos_units] \
        [tandem::design::grid $short study_start_dbm] [tandem::design::grid $short chain_pmos_units] \
        [llength [tandem::chain::candidates $default_design]] [llength [tandem::chain::candidates $short]] \
        [tandem::design::grid $default_design study_m1_reach] [tandem::design::grid $short study_m1_reach]
} -result {-14 {1 2 3 4 6 8 10 12 16 20 24} -12 {2 8 16} 198 27 4 1}

test design-19 {a garbled grid line stops the sizer with its line and key} -body {
    list [variant grid_level "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_top_dbm -2.5"] \
        [variant grid_counts "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid chain_mim_units 8 x 24"] \
        [variant grid_falling "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid chain_nmos_units 4 2"] \
        [variant grid_name "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid chain_width 1"] \
        [variant grid_twice "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_fine_v 0.01\ngrid study_fine_v 0.02"] \
        [variant grid_order "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_bottom_dbm -10"] \
        [variant grid_step "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_step_db 0"] \
        [variant grid_reach "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_m1_reach 0"] \
        [variant grid_reach_two "pin_high_dbm  -5" "pin_high_dbm  -5\ngrid study_m1_reach 1 2"]
} -result [list \
    [list 1 "[reason grid_level]:12: key grid study_top_dbm: needs one whole number of dBm, not '-2.5'"] \
    [list 1 "[reason grid_counts]:12: key grid chain_mim_units: x is not a whole count of at least 1"] \
    [list 1 "[reason grid_falling]:12: key grid chain_nmos_units: 2 does not rise from 4"] \
    [list 1 "[reason grid_name]:12: key grid: chain_width is not a grid (study_start_dbm, study_top_dbm, study_bottom_dbm, study_floor_dbm, study_step_db, study_coarse_v, study_fine_v, study_m1_reach, chain_pmos_units, chain_pmos_l, chain_nmos_units, chain_mim_units)"] \
    [list 1 "[reason grid_twice]:13: key grid study_fine_v: given twice"] \
    [list 1 "[reason grid_order]: key grid: the study's floor, bottom, start and top must rise, not -40, -10, -14, -2 dBm"] \
    [list 1 "[reason grid_step]:12: key grid study_step_db: needs one whole number of dB of at least 1, not '0'"] \
    [list 1 "[reason grid_reach]:12: key grid study_m1_reach: needs one whole count of at least 1, not '0'"] \
    [list 1 "[reason grid_reach_two]:12: key grid study_m1_reach: needs one whole count of at least 1, not '1 2'"]]

cleanupTests
