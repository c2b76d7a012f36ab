# ============================================================================
# table.tcl   tab-separated sweep tables with their header
# ============================================================================

namespace eval tandem::table {}

# A ruled banner, the command that wrote the table and NOTES as comment
# lines, then the header of FIELDS and one line a row. Numbers after the
# first TEXT fields are rounded to four significant digits, except counts,
# and a word such as none is written as it is.
proc tandem::table::write {path title command notes fields rows {text 0} {counts {}}} {
    set lines [list "# [string repeat = 76]" "# [file tail $path]   $title" \
                   "# [string repeat = 76]" "# Written by: $command"]
    foreach note $notes {
        lappend lines "# $note"
    }
    lappend lines [join $fields \t]
    foreach row $rows {
        set words {}
        foreach field $fields value $row {
            if {[llength $words] < $text || $field in $counts || ![tandem::number $value]} {
                lappend words $value
            } else {
                lappend words [tandem::sig4 $value]
            }
        }
        lappend lines [join $words \t]
    }
    tandem::write_file $path [join $lines \n]\n
}

# The lines of the table in PATH that are neither empty nor comments, each
# {number cells} with its line number, the header first. LABEL names the
# table where the file cannot be read.
proc tandem::table::lines {path label} {
    if {![file isfile $path]} {
        tandem::fail "[tandem::shown $path]: cannot read the $label"
    }
    set result {}
    set number 0
    foreach line [split [tandem::read_file $path] \n] {
        incr number
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend result [list $number [split $line \t]]
        }
    }
    return $result
}

# The rows of a table whose header is FIELDS, each a list of words. The
# first TEXT fields and those named in WORDS are words, and the others must
# be numbers.
proc tandem::table::read {path fields text label {words {}}} {
    set shown [tandem::shown $path]
    set rows {}
    set header 0
    foreach line [lines $path $label] {
        lassign $line number cells
        if {!$header} {
            if {$cells ne [list {*}$fields]} {
                tandem::fail "$shown:$number: the header is not [join $fields {, }]"
            }
            set header 1
            continue
        }
        if {[llength $cells] != [llength $fields]} {
            tandem::fail "$shown:$number: [llength $cells] fields, [llength $fields] needed"
        }
        foreach field [lrange $fields $text end] value [lrange $cells $text end] {
            if {$field ni $words && ![tandem::number $value]} {
                tandem::fail "$shown:$number: $field '$value' is not a number"
            }
        }
        lappend rows [concat $cells [list $number]]
    }
    if {!$header} {
        tandem::fail "$shown: no header line"
    }
    return $rows
}
