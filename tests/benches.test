# tcltest suite for the bench scripts: tools/post.tcl and tools/loop.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bench_run]
file mkdir $cases

proc write_case {name text} {
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle $text
    close $handle
}

# runs post.tcl in the case folder; returns {exit-code output}
proc post {bench code {vdd 3.3}} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=$code SIGNOFF_VDD=$vdd]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] $bench 2>@1} output]
    list $status $output
}

# nested sweep, Ix inner and Iy outer, pmon at a fifth of the product plus an error
proc sweep_case {code error_at_fs_fs} {
    set fs [expr {(1 + $code) * 10e-6}]
    set text ""
    for {set j 0} {$j < 9} {incr j} {
        for {set i 0} {$i < 9} {incr i} {
            set ix [expr {$fs * ($i - 4) / 4.0}]
            set iy [expr {$fs * ($j - 4) / 4.0}]
            set product [expr {$ix * $iy / (10e-6 * (1 + $code) ** 2)}]
            if {$i == 8 && $j == 8} {
                set product [expr {$product + $error_at_fs_fs}]
            }
            append text [format "%.9e %.9e\n" $ix [expr {$product / 5.0}]]
        }
    }
    write_case sweep.txt $text
}

test sweep-known {one point 0.3 uA off reads 3 % of IB} -body {
    sweep_case 3 0.3e-6
    post sweep 3.0
} -result {0 {product_error_pct = 3}}

test sweep-code {data of code 3 read as code 1 must fail on its grid} -body {
    sweep_case 3 0
    post sweep 1
} -match glob -result {1 *point 0 has Ix*}

test sweep-code1 {a clean sweep at code 1 reads 0 %} -body {
    sweep_case 1 0
    lassign [post sweep 1] status output
    list $status [expr {[lindex $output end] < 1e-9}]
} -result {0 1}

test sweep-short {a sweep with a missing point must fail} -body {
    sweep_case 3 0
    set handle [open [file join $cases sweep.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-1]
    close $handle
    write_case sweep.txt [join $lines \n]\n
    lindex [post sweep 3] 0
} -result 1

test sweep-code-garbled {a code that is not a whole number must fail} -body {
    sweep_case 3 0
    lindex [post sweep 2.5] 0
} -result 1

# forward and reverse sweeps with a rising edge at 50 % and a falling one at 44.4 %
proc trip_case {rise fall} {
    set fs 40e-6
    set forward ""
    for {set k 0} {$k <= 400} {incr k} {
        set ix [expr {$k * 0.005 * $fs}]
        append forward [format "%.9e %.4f\n" $ix [expr {$ix >= $rise * $fs ? 3.3 : 0.0}]]
    }
    set reverse ""
    for {set k 200} {$k >= 0} {incr k -1} {
        set ix [expr {$k * 0.005 * $fs}]
        append reverse [format "%.9e %.4f\n" $ix [expr {$ix > $fall * $fs ? 3.3 : 0.0}]]
    }
    write_case trip_forward.txt $forward
    write_case trip_reverse.txt $reverse
}

test trip-known {rising at 50 %, falling near 44.4 %} -body {
    trip_case 0.5 0.444
    lindex [post trip 3] 1
} -match regexp -result {trip_pct = 49.7\d*\nhysteresis_pct = 5\.\d+}

test trip-missing {a missing reverse sweep must fail} -body {
    trip_case 0.5 0.444
    file delete [file join $cases trip_reverse.txt]
    lindex [post trip 3] 0
} -result 1

# loop.tcl netlist edits
set argv0 tests
source [file join $root tools loop.tcl]
set netlist ".subckt other a b\nXF2s b a vdd vdd sg13_hv_pmos w=1u l=1u\n.ends\n.subckt squarer_pair vdd vss s2s f2s c2\nXF2s s2s f2s vdd vdd sg13_hv_pmos w=40u l=1u ng=1 m=1\nXB f2s f2s vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1\nXRs s2s c2 vss rppd w=0.5u l=78u m=1 b=0\n.ends\n"

test break-gate {only the feed of the named cell moves onto brk} -body {
    set out [break_gate $netlist squarer_pair s2s f2s vdd]
    list [regexp {XF2s s2s brk vdd vdd} $out] [regexp {XF2s b a vdd vdd} $out] \
        [regexp {XB f2s f2s vdd vdd} $out] [regexp {lbrk f2s brk 1e9} $out]
} -result {1 1 1 1}

test break-gate-shadow {the moved gate leaves a shadow load on its old net} -body {
    set out [break_gate $netlist squarer_pair s2s f2s vdd]
    list [regexp {XF2s_shadow shadow_XF2s_d f2s shadow_XF2s_s shadow_XF2s_s sg13_hv_pmos w=40u l=1u} $out] \
        [regexp {eXF2s_d shadow_XF2s_d 0 s2s 0 1} $out] [regexp {eXF2s_s shadow_XF2s_s 0 vdd 0 1} $out] \
        [llength [regexp -all -inline {_shadow } $out]]
} -result {1 1 1 1}

test break-gate-missing {a device that is not there must fail} -body {
    break_gate $netlist squarer_pair s2s nosuchnet vdd
} -returnCodes error -match glob -result {no device in squarer_pair*}

test device-by-nets {finds the instance by its drain, gate and source} -body {
    device_by_nets $netlist squarer_pair f2s f2s vdd
} -result xb

test device-by-nets-resistor {a resistor on the same nets is not a transistor} -body {
    device_by_nets $netlist squarer_pair s2s c2 vss
} -returnCodes error -match glob -result {no device in squarer_pair*}

test plane-points {nine points, Iy outer, each input at -FS, 0 and +FS} -body {
    set points [plane_points sum 40e-6]
    list [llength $points] [lindex $points 0] [lindex $points 4] [lindex $points 5] [lindex $points 8]
} -result {9 {sum_ix_minus_iy_minus -4e-5 -4e-5} {sum_ix_zero_iy_zero 0.0 0.0} {sum_ix_plus_iy_zero 4e-5 0.0} {sum_ix_plus_iy_plus 4e-5 4e-5}}

test plane-deck {one op and one ac per point, plots cleared after each} -body {
    set header /h.spice
    set root /r
    set deck [plane_deck title /c.spice xdut.xsq f2s [plane_points sum 40e-6] /d]
    list [llength [regexp -all -inline {\nac dec 40 1k 1g\n} $deck]] \
        [llength [regexp -all -inline {\nop\n} $deck]] \
        [llength [regexp -all -inline {destroy all} $deck]] \
        [regexp {alter iix dc = 4e-5\nalter iiy dc = -4e-5\n} $deck] \
        [regexp {wrdata /d/loop_sum_ix_plus_iy_plus.txt real\(loopgain\) imag\(loopgain\)\ndestroy all\n\.endc} $deck] \
        [regexp {let loopgain = -v\(xdut.xsq.f2s\) / v\(xdut.xsq.brk\)} $deck]
} -result {9 9 18 1 1 1}

# return ratio of a known loop, written as ngspice wrdata does (f re f im),
# 1 kHz to 1 GHz at 40 points a decade
proc loop_case {name gain poles {count 241}} {
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        set re 1.0
        set im 0.0
        foreach p $poles {
            set a [expr {1.0 / (1.0 + ($f / $p) ** 2)}]
            lassign [list [expr {($re + $im * $f / $p) * $a}] [expr {($im - $re * $f / $p) * $a}]] re im
        }
        append text [format "%.9e %.9e %.9e %.9e\n" $f [expr {$gain * $re}] $f [expr {$gain * $im}]]
    }
    write_case loop_$name.txt $text
}

# margin of gain / ((1 + j f/p1) (1 + j f/p2)) by bisection on |T| = 1
proc two_pole_margin {gain p1 p2} {
    set lo 1e3
    set hi 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set mag [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$mag > 1} {set lo $f} else {set hi $f}
    }
    expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}
}

test loop-margin-known {two poles, 1 kHz and 5 MHz, gain 1e4: 38.7 degrees} -body {
    loop_case known 1e4 {1e3 5e6}
    set pm [margin_of [gain_table $cases known]]
    list [expr {abs($pm - [two_pole_margin 1e4 1e3 5e6]) < 0.2}] [expr {$pm > 36 && $pm < 41}]
} -result {1 1}

test loop-margin-lower {the second pole twice as low: 28.0 degrees} -body {
    loop_case low 1e4 {1e3 2.5e6}
    set pm [margin_of [gain_table $cases low]]
    list [expr {abs($pm - [two_pole_margin 1e4 1e3 2.5e6]) < 0.2}] [expr {$pm > 26 && $pm < 30}]
} -result {1 1}

test loop-table-short {an ac sweep with a missing frequency must fail} -body {
    loop_case short 1e4 {1e3 5e6} 240
    gain_table $cases short
} -returnCodes error -match glob -result {*240 of 241*}

test loop-table-missing {a point whose ac wrote nothing must fail} -body {
    file delete [file join $cases loop_gone.txt]
    gain_table $cases gone
} -returnCodes error -match glob -result {*no such file*}

test loop-table-garbled {a garbled number must fail} -body {
    loop_case garbled 1e4 {1e3 5e6}
    set path [file join $cases loop_garbled.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    write_case loop_garbled.txt [regsub {^(\S+) \S+} $text {\1 nan}]
    gain_table $cases garbled
} -returnCodes error -match glob -result {*not a number*}

test least-margin-order {the least margin and its point, in both orders} -body {
    list [least_margin {sum_a 61.5 difference_b 48.25}] [least_margin {difference_b 48.25 sum_a 61.5}]
} -result {{48.25 difference_b} {48.25 difference_b}}

test least-margin-empty {no margin at all must fail} -body {
    least_margin {}
} -returnCodes error -match glob -result {no loop margin*}

test comparator-open {a loop below unit gain is reported by its peak and left out} -body {
    loop_case comparator_quiet 0.5 {1e6}
    lassign [comparator_figures [gain_table $cases comparator_quiet] low] lines pair
    list $lines $pair
} -result {{{comparator_low_peak_loop_gain = 0.5} {comparator_low_loop_closed = 0}} {}}

test comparator-closed {a loop above unit gain gives its margin} -body {
    loop_case comparator_loud 1e4 {1e3 5e6}
    lassign [comparator_figures [gain_table $cases comparator_loud] high] lines pair
    list [lindex $pair 0] [expr {abs([lindex $pair 1] - [two_pole_margin 1e4 1e3 5e6]) < 0.2}] [lindex $lines 1]
} -result {comparator_high 1 {comparator_high_loop_closed = 1}}

test flag-levels {flag levels by point from the deck log} -body {
    write_case flags.log "flag_comparator_low = 1.2E-09\nDoing analysis\nflag_comparator_high = 3.3\n"
    flag_levels [file join $cases flags.log] {comparator_low comparator_high}
} -result {comparator_low 1.2E-09 comparator_high 3.3}

test flag-levels-garbled {a level split by another message is missing and must fail} -body {
    write_case flags.log "flag_comparator_low = 1.2E-09\nflag_comparator_high = 3.3Note: vc0\n"
    flag_levels [file join $cases flags.log] {comparator_low comparator_high}
} -returnCodes error -match glob -result {no operating point at comparator_high*}

test vdd-of {the supply comes from the corner header} -body {
    write_case header.spice "* slow_cold\n.temp -40\n.param vdd=2.7\n.param code=3.0\n"
    list [vdd_of [file join $cases header.spice]] \
        [catch {vdd_of [file join $cases flags.log]}]
} -result {2.7 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
