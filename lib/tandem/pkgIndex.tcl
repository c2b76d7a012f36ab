# ============================================================================
# pkgIndex.tcl   package index of the sizer
# ============================================================================
package ifneeded tandem 0.1 [list apply {{dir} {
    foreach file {tandem.tcl design.tcl ngspice.tcl spice.tcl newton.tcl power.tcl steady.tcl table.tcl equation1.tcl fit.tcl study.tcl chain.tcl record.tcl stress.tcl limiter.tcl divider.tcl netlist.tcl proof.tcl limits.tcl rectifier.tcl states.tcl match.tcl pce.tcl step.tcl layout.tcl flow.tcl} {
        source [file join $dir $file]
    }
    package provide tandem 0.1
}} $dir]
