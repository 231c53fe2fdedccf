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

# ix ipmon from a nested sweep, Ix inner and Iy outer, nine points each
# from -FS to +FS
proc grid_error {name code} {
    set fs [expr {(1 + $code) * $::ib}]
    set table [data $name 2]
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
    product_error_pct $rows $code
}

proc do_sweep {} {
    figure product_error_pct [grid_error sweep.txt [code_of]]
}

# the core alone sees the inputs already divided by 1 + m
proc do_core {} {
    figure product_error_pct [grid_error core_sweep.txt 0]
}

proc full_scale {} {
    expr {(1 + [code_of]) * $::ib}
}

proc vdd_of {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# trip_forward.txt, trip_reverse.txt: ix flag
proc do_trip {} {
    set fs [full_scale]
    set level [expr {[vdd_of] / 2.0}]
    set forward [data trip_forward.txt 2]
    set reverse [data trip_reverse.txt 2]
    set fx [column $forward 0]
    set fy [column $forward 1]
    set rx [column $reverse 0]
    set ry [column $reverse 1]
    figure trip_pct [trip_pct $fx $fy $level $fs]
    figure hysteresis_pct [hysteresis_pct $fx $fy $rx $ry $level $fs]
}

# trip_low.txt at 2.7 V, trip_high.txt at 3.6 V: ix flag
proc do_supply {} {
    set fs [full_scale]
    set low [data trip_low.txt 2]
    set high [data trip_high.txt 2]
    set tlow [trip_pct [column $low 0] [column $low 1] 1.35 $fs]
    set thigh [trip_pct [column $high 0] [column $high 1] 1.8 $fs]
    figure trip_low_pct $tlow
    figure trip_high_pct $thigh
    figure trip_shift_pct [expr {abs($thigh - $tlow)}]
}

# bandwidth.txt: frequency |i(vpmon)|
proc do_bandwidth {} {
    set table [data bandwidth.txt 2]
    figure bw_mhz [expr {[bw_hz [column $table 0] [column $table 1]] / 1e6}]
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
