# ============================================================================
# design.tcl   reads a design file as data
# ============================================================================
# A design file is a list of lines, each a key and its words. It is parsed
# as Tcl lists and never evaluated, so a bracket or dollar sign is just text
# and then fails the check of its value.

namespace eval tandem::design {
    variable scalars {
        kit          name
        band_hz      positive
        rload_ohm    positive
        pin_low_dbm  number
        pin_high_dbm number
    }
    variable corner_fields {process temp res cap}
    variable processes {tt ss ff sf fs}
    variable rescap {typical high low}
    variable unit_fields {w l}
    variable cells {rect_stage_p rect_stage_n div_seg div_seg_stack div_seg_long mim_unit}

    # The grids of the sweeps, each a key of its own with its kind and the
    # value a design file takes when it leaves the key out. The study's
    # powers are whole dBm a step apart: it starts at start, rises to top,
    # and falls from below start to bottom and on to floor until PCE drops
    # below the window's threshold. Coarse and fine are its compensation
    # steps in V, and M1's coarse search takes reach coarse steps each side
    # of its tracked value.
    variable grids {
        study_start_dbm   {level     -14}
        study_top_dbm     {level     -2}
        study_bottom_dbm  {level     -26}
        study_floor_dbm   {level     -40}
        study_step_db     {step      1}
        study_coarse_v    {positive  0.05}
        study_fine_v      {positive  0.0125}
        study_m1_reach    {count     4}
        chain_pmos_units  {counts    {1 2 3 4 6 8 10 12 16 20 24}}
        chain_pmos_l      {lengths   {0.35 0.5}}
        chain_nmos_units  {counts    {1 2 4}}
        chain_mim_units   {counts    {8 16 24}}
    }
}

# The value of grid KEY of DESIGN.
proc tandem::design::grid {design key} {
    if {![dict exists $design grids $key]} {
        tandem::fail "[dict get $design path]: no grid $key"
    }
    dict get $design grids $key
}

# A grid line's values of KIND: one whole dBm level, one positive number,
# one whole count, or a list of unit counts or of lengths in um, each above
# zero and rising.
proc tandem::design::grid_value {where kind words} {
    switch -- $kind {
        count {
            set value [lindex $words 0]
            if {[llength $words] != 1 || ![string is integer -strict $value] || $value < 1} {
                tandem::fail "$where: needs one whole count of at least 1, not '[join $words]'"
            }
            return $value
        }
        level - step {
            set value [lindex $words 0]
            if {[llength $words] != 1 || ![string is integer -strict $value] || ($kind eq "step" && $value < 1)} {
                tandem::fail "$where: needs one whole number of dB[expr {$kind eq "step" ? " of at least 1" : "m"}],\
                              not '[join $words]'"
            }
            return $value
        }
        positive {
            if {[llength $words] != 1} {
                tandem::fail "$where: needs one value"
            }
            check_value $where positive [lindex $words 0]
            return [lindex $words 0]
        }
        counts - lengths {
            if {[llength $words] == 0} {
                tandem::fail "$where: needs at least one value"
            }
            set previous ""
            foreach value $words {
                if {$kind eq "counts" && (![string is integer -strict $value] || $value < 1)} {
                    tandem::fail "$where: $value is not a whole count of at least 1"
                }
                check_value $where positive $value
                if {$previous ne "" && $value <= $previous} {
                    tandem::fail "$where: $value does not rise from $previous"
                }
                set previous $value
            }
            return $words
        }
    }
}

proc tandem::design::check_value {where kind value} {
    switch -- $kind {
        name {
            if {![regexp {^[A-Za-z0-9_.-]+$} $value]} {
                tandem::fail "$where: $value is not a name"
            }
        }
        number {
            if {![tandem::number $value]} {
                tandem::fail "$where: $value is not a number"
            }
        }
        positive {
            if {![tandem::number $value]} {
                tandem::fail "$where: $value is not a number"
            }
            if {$value <= 0} {
                tandem::fail "$where: $value is not above zero"
            }
        }
    }
}

# Reads FIELD VALUE pairs that must name each field once.
proc tandem::design::fields {where words names kinds} {
    if {[llength $words] % 2} {
        tandem::fail "$where: fields come in pairs ([join $names {, }])"
    }
    set result [dict create]
    foreach {field value} $words {
        set index [lsearch -exact $names $field]
        if {$index < 0} {
            tandem::fail "$where: unknown field $field"
        }
        if {[dict exists $result $field]} {
            tandem::fail "$where: field $field is given twice"
        }
        check_value "$where $field" [lindex $kinds $index] $value
        dict set result $field $value
    }
    foreach field $names {
        if {![dict exists $result $field]} {
            tandem::fail "$where: field $field is missing"
        }
    }
    return $result
}

proc tandem::design::read {path} {
    variable grids
    variable scalars
    variable corner_fields
    variable processes
    variable rescap
    variable unit_fields
    variable cells

    set file $path
    set path [tandem::shown $file]
    if {![file isfile $file] || ![file readable $file]} {
        tandem::fail "$path: cannot read the design file"
    }
    set design [dict create path $path name [file rootname [file tail $path]] \
                    corners [dict create] units [dict create] grids [dict create]]

    set number 0
    foreach line [split [tandem::read_file $file] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            tandem::fail "$path:$number: the line is not a list of words"
        }
        set key [lindex $line 0]
        set words [lrange $line 1 end]
        set where "$path:$number: key $key"

        if {[dict exists $scalars $key]} {
            if {[dict exists $design $key]} {
                tandem::fail "$where: given twice"
            }
            if {[llength $words] != 1} {
                tandem::fail "$where: needs one value"
            }
            check_value $where [dict get $scalars $key] [lindex $words 0]
            dict set design $key [lindex $words 0]
            continue
        }
        switch -- $key {
            corner {
                set name [lindex $words 0]
                check_value $where name $name
                set where "$where $name"
                if {[dict exists $design corners $name]} {
                    tandem::fail "$where: given twice"
                }
                set corner [fields $where [lrange $words 1 end] $corner_fields \
                                {name number name name}]
                if {[dict get $corner process] ni $processes} {
                    tandem::fail "$where process: [dict get $corner process] is not one of $processes"
                }
                foreach field {res cap} {
                    if {[dict get $corner $field] ni $rescap} {
                        tandem::fail "$where $field: [dict get $corner $field] is not one of $rescap"
                    }
                }
                dict set design corners $name $corner
            }
            grid {
                set name [lindex $words 0]
                if {![dict exists $grids $name]} {
                    tandem::fail "$where: $name is not a grid ([join [dict keys $grids] {, }])"
                }
                set where "$where $name"
                if {[dict exists $design grids $name]} {
                    tandem::fail "$where: given twice"
                }
                dict set design grids $name [grid_value $where [lindex [dict get $grids $name] 0] \
                                                 [lrange $words 1 end]]
            }
            unit {
                set name [lindex $words 0]
                if {$name ni $cells} {
                    tandem::fail "$where: $name is not a leaf cell ([join $cells {, }])"
                }
                set where "$where $name"
                if {[dict exists $design units $name]} {
                    tandem::fail "$where: given twice"
                }
                dict set design units $name \
                    [fields $where [lrange $words 1 end] $unit_fields {positive positive}]
            }
            default {
                tandem::fail "$path:$number: unknown key $key"
            }
        }
    }

    # missing keys
    foreach key [dict keys $scalars] {
        if {![dict exists $design $key]} {
            tandem::fail "$path: key $key is missing"
        }
    }
    if {[dict size [dict get $design corners]] == 0} {
        tandem::fail "$path: key corner is missing"
    }
    foreach cell $cells {
        if {![dict exists $design units $cell]} {
            tandem::fail "$path: key unit $cell is missing"
        }
    }
    dict for {name spec} $grids {
        if {![dict exists $design grids $name]} {
            dict set design grids $name [lindex $spec 1]
        }
    }
    set order [lmap key {study_floor_dbm study_bottom_dbm study_start_dbm study_top_dbm} {
        dict get $design grids $key}]
    if {$order ne [lsort -integer $order] || [llength [lsort -unique $order]] != 4} {
        tandem::fail "$path: key grid: the study's floor, bottom, start and top must rise,\
                      not [join $order {, }] dBm"
    }
    if {[dict get $design pin_low_dbm] >= [dict get $design pin_high_dbm]} {
        tandem::fail "$path: key pin_low_dbm: [dict get $design pin_low_dbm] is not below\
                      pin_high_dbm [dict get $design pin_high_dbm]"
    }

    # kit on this machine
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        tandem::fail "$path: key kit: PDK_ROOT is not set"
    }
    set kit [dict get $design kit]
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        tandem::fail "$path: key kit: $kit is not under PDK_ROOT ($::env(PDK_ROOT)),\
                      no libs.tech/combined/sky130.lib.spice"
    }
    dict set design library $library
    return $design
}
