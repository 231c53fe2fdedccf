#!/usr/bin/env tclsh
# Table of the corner runs from each run's spec/values.csv

set corner_order {typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap}

# One CSV line into fields; quoted fields may hold commas and doubled quotes
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in \"$line\""
    }
    lappend fields $field
    return $fields
}

# Entries {row corner code note value unit} of one values.csv
proc read_values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values.csv header"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path: [llength $fields] fields in \"$line\""
        }
        lassign $fields row where value unit
        # a bench swept over another parameter names it after the code
        # ("typ code=3 freq=100000.0"); it goes into the note
        if {![regexp {^(\S+) code=([0-9.]+)((?: [a-z_]+=[^ ,]+)*)(?:, (.*))?$} $where -> corner code extra note]} {
            error "$path: no corner and code in \"$where\""
        }
        set extra [string trim $extra]
        if {$extra ne ""} {
            set note [expr {$note eq "" ? $extra : "$extra, $note"}]
        }
        if {![string is double -strict $value]} {
            error "$path: value \"$value\" of $row is not a number"
        }
        lappend entries [list $row $corner [expr {int($code)}] $note $value $unit]
    }
    return $entries
}

proc corners_of {entries} {
    global corner_order
    set found {}
    foreach entry $entries {
        set corner [lindex $entry 1]
        if {$corner ni $found} {
            lappend found $corner
        }
    }
    set ordered {}
    foreach corner $corner_order {
        if {$corner in $found} {
            lappend ordered $corner
        }
    }
    foreach corner [lsort $found] {
        if {$corner ni $ordered} {
            lappend ordered $corner
        }
    }
    return $ordered
}

# Markdown table, one line per row, code and note. A pair of values from a
# 3sigma row reads "low to high".
proc table {entries} {
    set corners [corners_of $entries]
    set cells [dict create]
    set keys {}
    foreach entry $entries {
        lassign $entry row corner code note value unit
        set key [list $row $code $note $unit]
        if {$key ni $keys} {
            lappend keys $key
        }
        dict lappend cells [list $key $corner] [format %.4g $value]
    }
    set lines [list "| Row | Code | Unit | [join $corners { | }] |" \
        "|---|---|---|[string repeat ---| [llength $corners]]"]
    foreach key [lsort -index 0 [lsort -index 1 -integer $keys]] {
        lassign $key row code note unit
        set label [expr {$note eq "" ? $row : "$row ($note)"}]
        set line "| $label | $code | $unit |"
        foreach corner $corners {
            set values {}
            if {[dict exists $cells [list $key $corner]]} {
                set values [dict get $cells [list $key $corner]]
            }
            append line " [join $values { to }] |"
        }
        lappend lines $line
    }
    join $lines "\n"
}

proc main {folder} {
    set runs [lsort [glob -nocomplain -type d -directory $folder *]]
    if {[llength $runs] == 0} {
        error "no runs in $folder"
    }
    set entries {}
    set empty {}
    foreach run $runs {
        set path [file join $run spec values.csv]
        if {![file exists $path]} {
            lappend empty [file tail $run]
            continue
        }
        set found [read_values $path]
        if {[llength $found] == 0} {
            lappend empty [file tail $run]
        }
        lappend entries {*}$found
    }
    puts "# Corner runs\n"
    puts "Each run reports every row of its bench at the corner and code it was given,"
    puts "so a row can show up outside its own corners and codes.\n"
    if {[llength $entries] > 0} {
        puts [table $entries]
    }
    if {[llength $empty] > 0} {
        puts "\nRuns that gave no value: [join $empty {, }]"
    }
    return [llength $empty]
}

if {[file tail $argv0] eq "corners_table.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/corners_table.tcl FOLDER"
        exit 2
    }
    if {[catch {main [lindex $argv 0]} empty]} {
        puts stderr "corners_table.tcl: $empty"
        exit 1
    }
    if {$empty > 0} {
        exit 1
    }
}
