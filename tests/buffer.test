# tcltest suite for the buffer bench's figures (tools/post.tcl buffer)
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases buffer_run]
file mkdir $cases

proc post {} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=3 SIGNOFF_VDD=3.3]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] buffer 2>@1} output]
    list $status $output
}

# exit code and the three figures, rounded to 1e-6 %
proc figures {} {
    lassign [post] status output
    set values {}
    foreach {name equals value} $output {
        lappend values $name [expr {round($value * 1e6) / 1e6}]
    }
    list $status $values
}

# Ideal legs from -FS to +FS, 2.5 IB at full scale; es_off and ed_off are
# added to each leg at the point given by its unit.
proc legs_case {es_at es_off ed_at ed_off {gain 2.5} {points 41}} {
    set half [expr {($points - 1) / 2}]
    set text ""
    for {set n 0} {$n < $points} {incr n} {
        set unit [expr {double($n - $half) / $half}]
        set es [expr {$gain * 10e-6 * $unit}]
        set ed $es
        if {abs($unit - $es_at) < 1e-9} {
            set es [expr {$es + $es_off}]
        }
        if {abs($unit - $ed_at) < 1e-9} {
            set ed [expr {$ed + $ed_off}]
        }
        append text [format "%.6e %.9e %.6e %.9e\n" $unit $es $unit $ed]
    }
    set handle [open [file join $::cases buffer_legs.txt] w]
    puts -nonewline $handle $text
    close $handle
}

test buffer-known {es 0.5 uA off at full scale reads 2 % of 2k IB} -body {
    legs_case 1.0 0.5e-6 0 0
    figures
} -result {0 {es_error_pct 2.0 ed_error_pct 0.0 leg_error_pct 2.0}}

test buffer-worst-ed {the worse leg sets the figure, ed worse} -body {
    legs_case -0.5 -0.25e-6 0.5 0.75e-6
    figures
} -result {0 {es_error_pct 1.0 ed_error_pct 3.0 leg_error_pct 3.0}}

test buffer-worst-es {the worse leg sets the figure, es worse} -body {
    legs_case 0.5 0.75e-6 -0.5 -0.25e-6
    figures
} -result {0 {es_error_pct 3.0 ed_error_pct 1.0 leg_error_pct 3.0}}

test buffer-sign {legs that source where they should sink read 200 %} -body {
    legs_case 0 0 0 0 -2.5
    figures
} -result {0 {es_error_pct 200.0 ed_error_pct 200.0 leg_error_pct 200.0}}

test buffer-double {legs at twice the gain read 100 %} -body {
    legs_case 0 0 0 0 5.0
    figures
} -result {0 {es_error_pct 100.0 ed_error_pct 100.0 leg_error_pct 100.0}}

test buffer-short {a sweep with a point missing must fail} -body {
    legs_case 0 0 0 0 2.5 40
    post
} -match glob -result {1 *expected 41 points, read 40*}

test buffer-grid {a sweep over half the range must fail on its grid} -body {
    set text ""
    for {set n 0} {$n < 41} {incr n} {
        set unit [expr {($n - 20) / 40.0}]
        append text "$unit [expr {25e-6 * $unit}] $unit [expr {25e-6 * $unit}]\n"
    }
    set handle [open [file join $cases buffer_legs.txt] w]
    puts -nonewline $handle $text
    close $handle
    post
} -match glob -result {1 *point 0 is at -0.5 of full scale*}

test buffer-garbled {a value that is not a number must fail} -body {
    legs_case 0 0 0 0
    set handle [open [file join $cases buffer_legs.txt] a]
    puts $handle "1.0 nan 1.0 2.5e-05"
    close $handle
    post
} -match glob -result {1 *not a number*}

test buffer-missing {no leg data must fail} -body {
    file delete [file join $cases buffer_legs.txt]
    post
} -match glob -result {1 *no such file*}

cleanupTests
