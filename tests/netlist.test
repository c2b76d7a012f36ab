# ============================================================================
# netlist.test   rectifier netlist writer
# ============================================================================
package require tcltest
namespace import ::tcltest::*
lappend auto_path lib
package require tandem

set cases tests/cases/netlist

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc written {name} {
    tandem::netlist::rectifier [tandem::record::parse $::cases/$name.tcl]
}

proc count {text pattern} {
    regexp -all -line $pattern $text
}

# ---------------------------------------------------------------- writer
test netlist-1 {every unit is its own instance, with no m=} -body {
    set text [written record]
    list [count $text {^XM1_\d+ vss n1 g1 vss rect_stage_n$}] \
        [count $text {^XM[2-8]_\d+ \S+ \S+ \S+ \S+ rect_stage_p_l050$}] \
        [count $text {^XC[1-7]_\d+ n\d (rf|vss) mim_unit$}] \
        [count $text {^XL\d_\d+ }] [count $text {m=}]
} -result {1 14 14 2 0}

test netlist-2 {divider A: two parallel segments from n2 to g2, then two stacks of three on their lower nodes} -body {
    set text [written record]
    list [count $text {^XMA0_[12] n2 g2 div_seg$}] \
        [count $text {^XMA1_1 g2 a1_1 a2 div_seg_stack$}] \
        [count $text {^XMA1_3 a1_2 a2 a2 div_seg_stack$}] \
        [count $text {^XMA2_3 a2_2 vss vss div_seg_stack$}]
} -result {2 1 1 1}

test netlist-3 {divider F compensates M1 with its last element, from g1 to vss} -body {
    set text [written record]
    list [count $text {^XMF0_[123] n4 g1 div_seg$}] \
        [count $text {^XMF1_1 g1 f1_1 vss div_seg_stack$}] \
        [count $text {^XMF1_2 f1_1 vss vss div_seg_stack$}]
} -result {3 1 1}

test netlist-8 {divider C: a long element of two div_seg_long cells on one gate, from g4 to vss} -body {
    set text [written record]
    list [count $text {^XMC0_1 n4 g4 div_seg$}] \
        [count $text {^XMC1_1 g4 c1_1 vss div_seg_long$}] \
        [count $text {^XMC1_2 c1_1 vss vss div_seg_long$}] [count $text {div_seg_long}]
} -result {1 1 1 2}

test netlist-4 {tap capacitors across the top element, and M1's to vss} -body {
    set text [written record]
    list [count $text {^XCA_1 g2 n2 mim_unit$}] [count $text {^XCB_1 g3 n3 mim_unit$}] \
        [count $text {^XCE_1 g6 n6 mim_unit$}] [count $text {^XCF_1 g1 vss mim_unit$}]
} -result {1 1 1 1}

test netlist-5 {M2 to M6 on their taps, M7 and M8 on their cathodes, the limiter from out to vss} -body {
    set text [written record]
    list [count $text {^XM3_\d n2 n3 g3 n3 }] [count $text {^XM7_\d n6 n7 n7 n7 }] \
        [count $text {^XM8_\d n7 out out out }] [count $text {^XL1_1 out l1 l1 out lim_stage_p$}] \
        [count $text {^XL2_1 l1 vss vss l1 lim_stage_p$}]
} -result {2 2 2 1 1}

test netlist-6 {a fractional element stops the writer} -body {
    failure {written fractional}
} -result {1 {divider: 'par 2.5' is not an element (par N, stack N or long N, N a whole number of at least 1)}}

test netlist-7 {a record without divider lines stops the netlist command with its name} -body {
    set folder build/tests/netlist-7
    file delete -force $folder
    file mkdir $folder/record
    tandem::write_file $folder/record/rect915_1meg.tcl "chain pmos_units 2\n"
    set code [catch {exec tclsh bin/tandem-sizer netlist --build $folder 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {tandem-sizer: netlist: build/tests/netlist-7/record/rect915_1meg.tcl has no divider lines}}

cleanupTests
