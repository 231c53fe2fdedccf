# tcltest suite for the reference bench's figures in tools/post.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases reference_run]
file mkdir $cases

proc write_case {name text} {
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle $text
    close $handle
}

# runs post.tcl in the case folder at a corner of 3.3 V and 27 C; returns {exit-code output}
proc post {{vdd 3.3} {temp 27}} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=3 SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] reference 2>@1} output]
    list $status $output
}

# Level that crosses vdd/2 exactly where the pin current passes at (uA),
# rising as the pin current falls; a negative at gives the swapped edge.
proc edge {pin at vdd} {
    set sign [expr {$at < 0 ? -1.0 : 1.0}]
    set at [expr {abs($at) * 1e-6}]
    set level [expr {$vdd / 2.0 + $sign * ($at - $pin) / 0.1e-6 * $vdd / 2.0}]
    expr {min($vdd, max(0.0, $level))}
}

# The twelve runs and the log of a corner at 3.3 V and 27 C, the leg rising
# at 1.5 uA and the flag at 2.7 uA in every condition. Changes go in
# settings: {condition {vdd temp threshold rise open_flag}}, with open_flag
# the flag level of the open pin at full-scale inputs.
proc reference_case {{settings {}}} {
    set conditions [dict create \
        corner {3.3 27 1.5 2.7 3.3} cold_high {3.6 -40 1.5 2.7 3.6} hot_low {2.7 125 1.5 2.7 2.7}]
    foreach {name values} $settings {
        dict set conditions $name $values
    }
    set log "Circuit: vinpowertrip reference\n"
    dict for {condition values} $conditions {
        lassign $values vdd temp threshold rise open_flag

        foreach {run flag_level lowref_level} [list good 0.0 0.02 open $vdd $vdd open_full $open_flag $vdd] {
            set text ""
            for {set k 0} {$k <= 60} {incr k} {
                set time [expr {$k * 0.5e-6}]
                set supply [expr {min($vdd, $vdd * $time / 10e-6)}]
                set flag [expr {$time < 10e-6 ? 0.0 : $flag_level}]
                set lowref [expr {$time < 10e-6 ? 0.0 : $lowref_level}]
                append text [format "%.9e %.6e %.6e %.6e\n" $time $supply $flag $lowref]
            }
            write_case reference_${condition}_$run.txt $text
        }

        set text ""
        for {set k 0} {$k <= 100} {incr k} {
            set cut [expr {$k * 0.1e-6}]
            set pin [expr {10e-6 - $cut}]
            append text [format "%.9e %.6e %.6e %.6e\n" $cut $vdd [edge $pin $rise $vdd] [edge $pin $threshold $vdd]]
        }
        write_case reference_${condition}_sweep.txt $text

        foreach run {good open open_full sweep} {
            append log "reference case ${condition}_$run\nDoing analysis at TEMP = [format %.6f $temp] and TNOM = 27.000000\n"
        }
    }
    write_case run.log $log
}

# one flag sample of a run set to a level
proc rewrite_flag {name index level} {
    set handle [open [file join $::cases $name]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    lset rows $index [lreplace [lindex $rows $index] 2 2 $level]
    write_case $name [join $rows \n]\n
}

proc figures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test reference-known {leg at 1.5 uA, flag at 2.7 uA, every state right} -body {
    reference_case
    lassign [post] status output
    set values [figures $output]
    list $status [dict get $values wrong_states] [dict get $values threshold_ua] \
        [dict get $values flag_rise_ua] [dict get $values threshold_hot_low_ua]
} -result {0 0 1.5 2.7 1.5}

test reference-corner {the corner's own supply and temperature come from signoff} -body {
    reference_case {corner {2.7 -40 1.5 2.7 2.7}}
    list [lindex [post 2.7 -40] 0] [lindex [post 2.7 27] 0] [lindex [post 3.3 -40] 0]
} -result {0 1 1}

test reference-scale {a leg at 0.75 uA reads half as much} -body {
    reference_case {cold_high {3.6 -40 0.75 2.7 3.6}}
    set values [figures [lindex [post] 1]]
    list [dict get $values threshold_ua] [dict get $values threshold_cold_high_ua]
} -result {1.5 0.75}

test reference-open-low {a flag held by leakage with the pin open is one wrong state} -body {
    reference_case {hot_low {2.7 125 1.5 2.7 2.2}}
    lassign [post] status output
    list $status [dict get [figures $output] wrong_states] \
        [regexp {hot_low at 2.7 V: open iref, full-scale inputs, flag high expected, wrong} $output]
} -result {0 1 1}

test reference-good-high {a flag high with a good reference is a wrong state} -body {
    reference_case
    rewrite_flag reference_corner_good.txt 55 3.3
    lassign [post] status output
    list $status [dict get [figures $output] wrong_states] \
        [regexp {corner at 3.3 V: good iref, zero inputs, flag low expected, wrong} $output]
} -result {0 1 1}

test reference-open-zero {a flag low with the pin open and zero inputs is a wrong state} -body {
    reference_case
    rewrite_flag reference_cold_high_open.txt 58 0.2
    lassign [post] status output
    list $status [dict get [figures $output] wrong_states] \
        [regexp {cold_high at 3.6 V: open iref, zero inputs, flag high expected, wrong} $output]
} -result {0 1 1}

test reference-dip-early {a dip of the open flag at the start of its window is wrong} -body {
    reference_case
    rewrite_flag reference_corner_open_full.txt 50 2.8
    dict get [figures [lindex [post] 1]] wrong_states
} -result 1

test reference-dip-late {the same dip at the end of its window is wrong too} -body {
    reference_case
    rewrite_flag reference_corner_open_full.txt 60 2.8
    dict get [figures [lindex [post] 1]] wrong_states
} -result 1

test reference-dip-outside {a dip just before the window is not counted} -body {
    reference_case
    rewrite_flag reference_corner_open_full.txt 49 2.8
    dict get [figures [lindex [post] 1]] wrong_states
} -result 0

# lowref of the corner's sweep rewritten row by row, {index level} pairs
proc rewrite_lowref {levels} {
    set handle [open [file join $::cases reference_corner_sweep.txt]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    foreach {index level} $levels {
        lset rows $index [lreplace [lindex $rows $index] 3 3 $level]
    }
    write_case reference_corner_sweep.txt [join $rows \n]\n
}

test reference-no-rise {a leg that never takes over must fail} -body {
    reference_case
    set levels {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend levels $k 0.03
    }
    rewrite_lowref $levels
    post
} -match glob -result {1 *expected one rise on the way down, found 0 edges*}

test reference-chatter {a leg output that falls back and rises again must fail} -body {
    reference_case
    rewrite_lowref {92 0.0}
    post
} -match glob -result {1 *found 3 edges: rise at 1.500 uA, fall at *, rise at *}

test reference-missing {a missing run must fail} -body {
    reference_case
    file delete [file join $cases reference_cold_high_open_full.txt]
    lindex [post] 0
} -result 1

test reference-garbled {a garbled number must fail} -body {
    reference_case
    set handle [open [file join $cases reference_hot_low_sweep.txt]]
    set text [read $handle]
    close $handle
    write_case reference_hot_low_sweep.txt [regsub {\n(\S+) (\S+)} $text "\n\\1 nan"]
    lindex [post] 0
} -result 1

test reference-temperature {a condition run at the corner's temperature must fail} -body {
    reference_case {cold_high {3.6 27 1.5 2.7 3.6}}
    post
} -match glob -result {1 *case cold_high_good ran at 27.000000 C, not -40 C*}

test reference-supply {a condition run at the wrong supply must fail} -body {
    reference_case {hot_low {3.3 125 1.5 2.7 3.3}}
    post
} -match glob -result {1 *case hot_low_good ends with vdd at 3.3 V, not 2.7 V*}

test reference-log {a case without its analysis in the log must fail} -body {
    reference_case
    set handle [open [file join $cases run.log]]
    set text [read $handle]
    close $handle
    write_case run.log [regsub {(reference case corner_open\n)Doing analysis[^\n]*\n} $text {\1}]
    post
} -match glob -result {1 *case corner_open ran no analysis*}

test reference-short {a run that stops early must fail} -body {
    reference_case
    set handle [open [file join $cases reference_corner_open.txt]]
    set rows [lrange [split [string trim [read $handle]] \n] 0 50]
    close $handle
    write_case reference_corner_open.txt [join $rows \n]\n
    post
} -match glob -result {1 *reference_corner_open.txt ends at 2.5e-05, not at 3e-05*}

test reference-sweep-short {a sweep that stops before the pin is open must fail} -body {
    reference_case
    set handle [open [file join $cases reference_hot_low_sweep.txt]]
    set rows [lrange [split [string trim [read $handle]] \n] 0 90]
    close $handle
    write_case reference_hot_low_sweep.txt [join $rows \n]\n
    post
} -match glob -result {1 *reference_hot_low_sweep.txt ends at 9e-06, not at 1e-05*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
