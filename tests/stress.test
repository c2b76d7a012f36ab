# ============================================================================
# stress.test   peak voltages across devices, found by model name
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set cases tests/cases/stress

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no failure"
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Samples of one period, 120 a period, each a row of the voltages of NETS
# given as {net amplitude offset phase} sines.
proc sines {waves} {
    set samples {}
    for {set k 0} {$k <= 120} {incr k} {
        set angle [expr {2 * acos(-1) * $k / 120.0}]
        set row {}
        foreach wave $waves {
            lassign $wave amplitude offset phase
            lappend row [expr {$offset + $amplitude * sin($angle + $phase)}]
        }
        lappend samples $row
    }
    return $samples
}

# ---------------------------------------------------------------- devices
test stress-1 {devices are found by model name through subcircuits, with their parameters} -body {
    tandem::stress::devices [read_text $cases/pair.sp]
} -result {{xc1 mim sky130_fd_pr__cap_mim_m3_1 {a b} {w 11.03 l 11.03}} {xu.xm1 fet_1v8 sky130_fd_pr__pfet_01v8_lvt {c g a a} {w 5 l 0.35}}}

test stress-2 {a device of an unknown kind fails with one line} -body {
    failure {tandem::stress::devices [read_text $cases/unknown.sp]}
} -result {stress: device xr1 is of a kind it does not know: sky130_fd_pr__res_xhigh_po_0p35}

# ---------------------------------------------------------------- peaks
# Hand reading: a is 2 sin, b is 0.5 sin, so the capacitor peaks at 1.5 V.
# c sits at 1 V DC and g at 1 V DC with 0.2 V in antiphase. a against c is
# 2 sin - 1, which peaks at 3 V, and a against g is 2.2 sin - 1, which
# peaks at 3.2 V, so the device peaks at 3.2 V between g and a.
test stress-3 {a sine across a capacitor and across a device against a hand reading} -body {
    set devices [tandem::stress::devices [read_text $cases/pair.sp]]
    set nets [tandem::stress::nets $devices]
    set waves [dict create a {2 0 0} b {0.5 0 0} c {0 1 0} g {0.2 1 3.14159265358979}]
    set samples [sines [lmap net $nets {dict get $waves $net}]]
    set worst [tandem::stress::figures $devices $nets $samples]
    list $nets [format %.4f [dict get $worst mim value]] [format %.4f [dict get $worst fet_1v8 value]] \
        [dict get $worst fet_1v8 pair]
} -result {{a b c g} 1.5000 3.2000 {g a}}

test stress-4 {of two unequal devices the larger is named, in both orders} -body {
    set first {{x1 mim m {a b}} {x2 mim m {c d}} {x3 fet_1v8 m {a a a a}}}
    set second {{x2 mim m {c d}} {x1 mim m {a b}} {x3 fet_1v8 m {a a a a}}}
    set nets {a b c d}
    set samples [sines {{1.2 0 0} {0 0 0} {1.5 0 0} {0 0 0}}]
    list [dict get [tandem::stress::figures $first $nets $samples] mim device] \
        [dict get [tandem::stress::figures $second $nets $samples] mim device]
} -result {x2 x2}

test stress-5 {a wiring capacitor at 5.5 V leaves the MIM figure unchanged} -body {
    set devices [tandem::stress::devices [read_text $cases/pair.sp]]
    set nets [tandem::stress::nets $devices]
    set waves [dict create a {2 0 0} b {0.5 0 0} c {0 1 0} g {0 1 0}]
    set samples [sines [lmap net $nets {dict get $waves $net}]]
    list [lsearch $nets d] [format %.4f [dict get [tandem::stress::figures $devices $nets $samples] mim value]]
} -result {-1 1.5000}

test stress-6 {a netlist with no MIM capacitor fails with one line} -body {
    set devices [tandem::stress::devices [read_text $cases/nocap.sp]]
    set nets [tandem::stress::nets $devices]
    failure {tandem::stress::figures $devices $nets [sines [lmap net $nets {list 1 0 0}]]}
} -result {stress: the netlist has no cap_mim_m3_1 capacitor}

cleanupTests
