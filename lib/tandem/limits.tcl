# ============================================================================
# limits.tcl   rows of the locked specification, read as data
# ============================================================================
# Reads the [[spec]] tables of a limits file: plain keys with a number, a
# quoted string, true or false, a list of strings, or an inline table of
# such values. Nothing else of TOML is needed here, and anything else fails.

namespace eval tandem::limits {}

proc tandem::limits::value {text where} {
    set text [string trim $text]
    if {[tandem::number $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [value $item $where]
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach pair [split $inner ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $pair -> key item]} {
                tandem::fail "$where: '$pair' is not a key and a value"
            }
            dict set table $key [value $item $where]
        }
        return $table
    }
    tandem::fail "$where: '$text' is not a value this reader takes"
}

# The [[spec]] rows of PATH, a dict by row name of dicts by key.
proc tandem::limits::rows {path} {
    set shown [tandem::shown $path]
    if {![file isfile $path]} {
        tandem::fail "$shown: cannot read the limits file"
    }
    set rows [dict create]
    set inside ""
    set number 0
    foreach line [split [tandem::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            set inside $table
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            tandem::fail "$shown:$number: not a key and a value"
        }
        regsub {\s+#.*$} $text "" text
        set value [value $text "$shown:$number"]
        if {$inside eq "spec"} {
            dict set current $key $value
            if {[dict exists $current name]} {
                dict set rows [dict get $current name] $current
            }
        }
    }
    if {[dict size $rows] == 0} {
        tandem::fail "$shown: no \[\[spec\]\] rows"
    }
    return $rows
}

# The bound of ROW in ROWS, {min value} or {max value}.
proc tandem::limits::bound {rows row} {
    if {![dict exists $rows $row]} {
        tandem::fail "limits: no row $row"
    }
    foreach side {min max} {
        if {[dict exists $rows $row $side]} {
            return [list $side [dict get $rows $row $side]]
        }
    }
    tandem::fail "limits: row $row has no min or max"
}
