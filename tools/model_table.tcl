#!/usr/bin/env tclsh
# Parameter table of the model fits, one column a corner, from make model's run folders.

set units {_per_ua 1/uA _ua uA _ns ns _kohm kohm _mhz MHz _pct % _v V}

# Figures "name = value" of one parameters.txt, in file order
proc read_parameters {path} {
    if {![file isfile $path]} {
        error "no parameters file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "[file tail $path] line $number is not \"name = number\": $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "[file tail $path] holds no figures"
    }
    return $figures
}

proc split_unit {name} {
    foreach {suffix unit} $::units {
        if {[string match *$suffix $name]} {
            return [list [string range $name 0 end-[string length $suffix]] $unit]
        }
    }
    list $name ""
}

# Markdown table of the corners' figures; every corner must hold the same names.
proc parameter_table {corners tables} {
    set names [dict keys [lindex $tables 0]]
    foreach corner $corners table $tables {
        if {[lsort [dict keys $table]] ne [lsort $names]} {
            error "the figures of $corner differ from those of [lindex $corners 0]"
        }
    }
    set lines [list "# Model parameters, code 3" "" \
        "Written by tools/model_table.tcl from the model bench's runs (make model)." "" \
        "| Parameter | Unit | [join $corners { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"]
    foreach name $names {
        lassign [split_unit $name] label unit
        set row [list $label $unit]
        foreach table $tables {
            lappend row [format %.4g [dict get $table $name]]
        }
        lappend lines "| [join $row { | }] |"
    }
    join $lines "\n"
}

proc main {argv} {
    if {[llength $argv] < 2} {
        error "usage: model_table.tcl FOLDER CORNER ..."
    }
    set folder [lindex $argv 0]
    set corners [lrange $argv 1 end]
    set tables {}
    foreach corner $corners {
        lappend tables [read_parameters [file join $folder $corner spec model ${corner}_code_3.0 parameters.txt]]
    }
    puts [parameter_table $corners $tables]
}

if {[file tail $argv0] eq "model_table.tcl"} {
    main $argv
}
