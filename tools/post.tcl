#!/usr/bin/env tclsh
# Figures from the bench data that a deck wrote into its run folder.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::vptmeasure::*

set ib 10e-6

proc run_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc data {name ncols} {
    read_table [file join [run_dir] $name] $ncols
}

proc code_of {} {
    if {![info exists ::env(SIGNOFF_CODE)]} {
        error "SIGNOFF_CODE is not set"
    }
    set code $::env(SIGNOFF_CODE)
    if {![string is double -strict $code] || $code != round($code)} {
        error "SIGNOFF_CODE is not a whole number: $code"
    }
    return [expr {int(round($code))}]
}

proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

# sweep.txt: ix ipmon from a nested sweep, Ix inner and Iy outer, nine
# points each from -FS to +FS
proc do_sweep {} {
    set code [code_of]
    set fs [expr {(1 + $code) * $::ib}]
    set table [data sweep.txt 2]
    if {[llength $table] != 81} {
        error "expected 81 points, read [llength $table]"
    }
    set rows {}
    set n 0
    foreach row $table {
        lassign $row ix ipmon
        set want [expr {$fs * (($n % 9) - 4) / 4.0}]
        if {abs($ix - $want) > 1e-3 * $fs} {
            error "point $n has Ix $ix, expected $want"
        }
        set iy [expr {$fs * (($n / 9) - 4) / 4.0}]
        lappend rows [list $ix $iy $ipmon]
        incr n
    }
    figure product_error_pct [product_error_pct $rows $code]
}

set command [lindex $argv 0]
if {[info commands do_$command] eq ""} {
    puts stderr "post.tcl: unknown bench '$command'"
    exit 2
}
if {[catch {do_$command} message]} {
    puts stderr "post.tcl $command: $message"
    exit 1
}
