# ============================================================================
# proof.test   device finder, deck and error of the proof bench
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set cases tests/cases/proof

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc found {name} {
    set text "[tandem::read_file $::cases/$name.spice]\nxdut rf out 0 rectifier\n"
    tandem::proof::find [tandem::stress::devices $text]
}

# ---------------------------------------------------------------- finder
test proof-1 {each main device by its anode and cathode, with its gate and units} -body {
    set result {}
    dict for {main found} [found small] {
        lappend result $main [dict get $found gate] [dict get $found units]
    }
    set result
} -result {M1 xdut.g1 2 M2 xdut.g2 2 M3 xdut.g3 1 M4 xdut.g4 1 M5 xdut.g5 1 M6 xdut.g6 1}

test proof-2 {gates swapped between M2 and M3 are seen} -body {
    set mains [found swapped]
    list [dict get $mains M2 gate] [dict get $mains M3 gate]
} -result {xdut.g3 xdut.g2}

test proof-3 {a unit of M2 on another gate fails} -body {
    failure {found split}
} -result {1 {proof: the units of M2 sit on 2 gate nets (xdut.g2, xdut.n2)}}

test proof-4 {a main device missing from the netlist fails} -body {
    failure {found missing}
} -result {1 {proof: no sky130_fd_pr__pfet_01v8_lvt runs from xdut.n3 to xdut.n4 for M4}}

test proof-5 {an instance short of a node fails} -body {
    failure {found garbled}
} -result {1 {stress: xdut.xm1_1 has 3 nodes, rect_stage_n takes 4}}

# ---------------------------------------------------------------- deck
test proof-6 {the deck forces every chain node and prints every gate at each power} -body {
    set voltages [dict create]
    foreach level {-20 -5} scale {1.0 2.0} {
        foreach node $tandem::proof::forced k {1 2 3 4 5 6 7 8} {
            dict set voltages $level $node [expr {$scale * $k * 0.5}]
        }
    }
    set body [tandem::proof::body net.spice $voltages {-20 -5} {M1 xdut.g1 M3 xdut.n3} {1e-16 1e-15}]
    list [regexp -all -line {^V(n\d|out) } $body] [regexp -all -line {^alter } $body] \
        [regexp -all -line {^op$} $body] [regexp -line {^Vn3 xdut.n3 0 1.5$} $body] \
        [regexp -line {^let m3_2 = v\(xdut.n3\)$} $body] [regexp -line {^\.option gmin=1e-16 abstol=1e-15 itl1=5000$} $body] \
        [tandem::proof::names {-20 -5} {M1 xdut.g1 M3 xdut.n3}]
} -result {8 16 2 1 1 1 {m1_1 m3_1 m1_2 m3_2}}

test proof-7 {compensation of a PMOS below its cathode, of M1 above vss} -body {
    list [tandem::proof::compensation M3 0.8 1.0] [tandem::proof::compensation M1 0.3 0.5]
} -result {0.19999999999999996 0.3}

# ---------------------------------------------------------------- error
test proof-8 {the worst error of two unequal rows, in both orders} -body {
    set small {M2 -20 0.20 0.21}
    set large {M5 -5 0.10 0.08}
    list [lrange [tandem::proof::worst [list $small $large]] 1 2] \
        [lrange [tandem::proof::worst [list $large $small]] 1 2] \
        [format %.4g [lindex [tandem::proof::worst [list $small $large]] 0]]
} -result {{M5 -5} {M5 -5} 20}

test proof-9 {a gate on its own cathode reads 0 V, an error of 100 %} -body {
    format %.4g [lindex [tandem::proof::worst [list [list M3 -20 0.15 [tandem::proof::compensation M3 1.0 1.0]]]] 0]
} -result 100

test proof-10 {a prediction of 0 V, a garbled value and no rows fail} -body {
    list [failure {tandem::proof::worst {{M2 -20 0 0.1}}}] \
        [failure {tandem::proof::worst {{M2 -20 0.1 nan}}}] \
        [failure {tandem::proof::worst {}}]
} -result {{1 {proof: M2 at -20 dBm has a predicted compensation of 0 V}} {1 {proof: M2 at -20 dBm has no number to compare (0.1, nan)}} {1 {proof: nothing to compare}}}

test proof-11 {the bench fails when signoff's variables are missing} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh benches/proof.tcl designs/rect915_1meg.tcl 2>@1} output]
    array set ::env $saved
    list $code [lindex [split $output \n] 0]
} -result {1 {SIGNOFF_CORNER is not set}}

cleanupTests
