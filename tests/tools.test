# ============================================================================
# tools.test   the check for tools and kit before CI runs
# ============================================================================
package require tcltest
namespace import ::tcltest::*
source tests/common.tcl

set root [file normalize [scratch tools]]
set tools {magic netgen klayout ngspice signoff tclsh make rsync patch git}

# Stub tools in a folder of their own, so that PATH holds nothing else.
proc toolbox {name missing} {
    set folder $::root/$name/bin
    file mkdir $folder
    file link -symbolic $folder/bash [auto_execok bash]
    foreach tool $::tools {
        if {$tool ne $missing} {
            set handle [open $folder/$tool w]
            puts $handle "#!/bin/sh"
            close $handle
            file attributes $folder/$tool -permissions 0755
        }
    }
    return $folder
}

proc kit {name files} {
    set folder $::root/$name/pdk
    foreach file $files {
        file mkdir [file dirname $folder/sky130A/$file]
        close [open $folder/sky130A/$file w]
    }
    return $folder
}

set complete [toolbox complete ""]
set nomagic  [toolbox nomagic magic]
set fullkit  [kit full {libs.tech/magic/sky130A.magicrc libs.tech/combined/sky130.lib.spice}]
set halfkit  [kit half {libs.tech/combined/sky130.lib.spice}]

proc need {path pdkroot pdk} {
    return [run [list [file normalize bin/need-tools]] \
        [list PATH $path PDK_ROOT $pdkroot PDK $pdk]]
}

# ---------------------------------------------------------------- cases
test tools-1 {every tool and the kit present} -body {
    need $complete $fullkit sky130A
} -result {0 {}}

test tools-2 {a missing tool is named} -body {
    need $nomagic $fullkit sky130A
} -result {1 {need-tools: magic is not on PATH and cannot be installed here}}

test tools-3 {PDK_ROOT unset} -body {
    need $complete "" sky130A
} -result {1 {need-tools: PDK_ROOT is not set}}

test tools-4 {a kit that is not on this machine} -body {
    need $complete $fullkit nokit
} -result {1 {need-tools: PDK is nokit, but the rectifier is drawn for sky130A}}

test tools-5 {a kit without its Magic set-up} -body {
    need $complete $halfkit sky130A
} -result [list 1 "need-tools: $halfkit/sky130A/libs.tech/magic/sky130A.magicrc is missing"]

cleanupTests
