# tcltest suite for the comparator and bias benches' figures in tools/post.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases cell_run]
file mkdir $cases

proc write_case {name text} {
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle $text
    close $handle
}

# runs post.tcl in the case folder; returns {exit-code output}
proc post {bench {vdd 3.3}} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=0 SIGNOFF_VDD=$vdd]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] $bench 2>@1} output]
    list $status $output
}

# Forward and reverse sweeps (step, isink, step, flag) from -15 % to +10 % of
# IB in 0.05 % steps. The flag is high from rise upwards in the forward sweep
# and above fall in the reverse one; a negative high gives a flag that falls
# where it should rise.
proc comparator_case {rise fall {high 3.3}} {
    set low [expr {$high > 0 ? 0.0 : -$high}]
    set high [expr {max($high, 0.0)}]
    set forward ""
    set reverse ""
    for {set k 0} {$k <= 505} {incr k} {
        set n [expr {max($k - 5, 0)}]
        set up [expr {(-0.15 + 0.0005 * $n) * 10e-6}]
        set down [expr {(0.10 - 0.0005 * $n) * 10e-6}]
        append forward [format "%d %.9e %d %.4f\n" $k $up $k [expr {$up >= $rise * 10e-6 ? $high : $low}]]
        append reverse [format "%d %.9e %d %.4f\n" $k $down $k [expr {$down > $fall * 10e-6 ? $high : $low}]]
    }
    write_case comparator_forward.txt $forward
    write_case comparator_reverse.txt $reverse
}

# Each crossing is interpolated half a step inside its jump.
test comparator-known {rising at +0.3 % and falling at -5.2 % of IB reads 5.45 %} -body {
    comparator_case 0.003 -0.052
    lindex [post comparator] 1
} -result "rise_pct = 0.275\nfall_pct = -5.175\nhysteresis_pct = 5.45"

test comparator-supply {a 1.5 V flag crosses half of 2.7 V, not half of 3.3 V} -body {
    comparator_case 0.003 -0.052 1.5
    list [lindex [post comparator 2.7] 1] [lindex [post comparator 3.3] 0]
} -match glob -result {*hysteresis_pct = 5.45* 1}

test comparator-swapped {a flag that falls in the forward sweep must fail} -body {
    comparator_case 0.003 -0.052 -3.3
    post comparator
} -match glob -result {1 *expected a rise*}

test comparator-negative {a falling threshold above the rising one must fail} -body {
    comparator_case -0.052 0.003
    post comparator
} -match glob -result {1 *negative*}

test comparator-missing {a missing reverse sweep must fail} -body {
    comparator_case 0.003 -0.052
    file delete [file join $cases comparator_reverse.txt]
    lindex [post comparator] 0
} -result 1

test comparator-garbled {a line with a word in it must fail} -body {
    comparator_case 0.003 -0.052
    set handle [open [file join $cases comparator_forward.txt] a]
    puts $handle "506 1.0e-06 506 nan"
    close $handle
    lindex [post comparator] 0
} -result 1

# one DC point: iref, then the NMOS and the PMOS copy, each after its sweep value
proc bias_case {ncopy pcopy {iref 10e-6}} {
    write_case bias_copies.txt [format "%.9e %.9e %.9e %.9e\n" $iref $ncopy $iref $pcopy]
}

test bias-known {copies at 10.3 uA and 9.9 uA read 3 %} -body {
    bias_case 10.3e-6 9.9e-6
    lindex [post bias] 1
} -result "ncopy_error_pct = 3\npcopy_error_pct = -1\ncopy_error_pct = 3"

test bias-order {the worse copy wins in either place, on either side} -body {
    set result {}
    foreach {ncopy pcopy} {10.1e-6 9.7e-6 9.7e-6 10.1e-6 10.2e-6 10.1e-6 10.1e-6 10.2e-6} {
        bias_case $ncopy $pcopy
        lappend result [lindex [split [lindex [post bias] 1] \n] end]
    }
    set result
} -result {{copy_error_pct = 3} {copy_error_pct = 3} {copy_error_pct = 2} {copy_error_pct = 2}}

test bias-sign {a copy read with the wrong sign reads 200 %} -body {
    bias_case -10e-6 10e-6
    lindex [split [lindex [post bias] 1] \n] end
} -result {copy_error_pct = 200}

test bias-reference {a run at another reference current must fail} -body {
    bias_case 10e-6 10e-6 5e-6
    post bias
} -match glob -result {1 *not 10e-6*}

test bias-missing {a missing file must fail} -body {
    file delete [file join $cases bias_copies.txt]
    lindex [post bias] 0
} -result 1

test bias-garbled {a row with a missing column must fail} -body {
    write_case bias_copies.txt "1e-05 1e-05 1e-05\n"
    lindex [post bias] 0
} -result 1

test bias-rows {two points in place of one must fail} -body {
    bias_case 10e-6 10e-6
    set handle [open [file join $cases bias_copies.txt] a]
    puts $handle "2e-05 2e-05 2e-05 2e-05"
    close $handle
    post bias
} -match glob -result {1 *2 rows*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
