# tcltest suite for tools/budget.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools budget.tcl]
set cases [file join $here cases]
file mkdir $cases
set written {}
source [file join $here budget_cases.tcl]

proc write_case {name text} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lappend ::written $path
    return $path
}

proc term_of {terms key} {
    foreach term $terms {
        if {[lindex $term 1] eq $key} {
            return [format %.5f [lindex $term 2]]
        }
    }
    error "no term $key"
}

set netdir [file join $cases budget_nets]
write_netlists $netdir

# NMOS 10u x 10u at gm/I 5: A_VT gives 0.7 mV; beta 0.05 % and length
# 3 nm / 10 um = 0.03 % give 0.0583 %, which is 0.1166 mV at gm/I 5
test sigma-known {equivalent threshold sigma of a known NMOS} -body {
    format %.5f [expr {[::vptbudget::sigma_v n 10 10 5] * 1e3}]
} -result [format %.5f [expr {hypot(0.7, hypot(0.05, 0.03) / 5 * 10)}]]

test sigma-area {four times the area and twice the length halve the sigma} -body {
    set a [::vptbudget::sigma_v p 10 10 5]
    set b [::vptbudget::sigma_v p 20 20 5]
    format %.4f [expr {$a / $b}]
} -result 2.0000

test sigma-length {the length error stays when only the width grows} -body {
    set wide [::vptbudget::sigma_v n 1000 2 5]
    format %.5f [expr {$wide * 1e3}]
} -result [format %.5f [expr {hypot(7.0 / sqrt(2000), hypot(0.5 / sqrt(2000), 0.15) / 5 * 10)}]]

test sigma-type {PMOS matches better than NMOS at equal size} -body {
    expr {[::vptbudget::sigma_v p 10 10 5] < [::vptbudget::sigma_v n 10 10 5]}
} -result 1

test sigma-bad {a negative gm/I must fail} -body {
    ::vptbudget::sigma_v n 10 10 -5
} -returnCodes error -match glob -result {sigma_v: bad value*}

test sigma-kind {an unknown device type must fail} -body {
    ::vptbudget::sigma_v x 10 10 5
} -returnCodes error -match glob -result {sigma_v: unknown type*}

test rss-known {3-4-5} -body {
    format %.4f [::vptbudget::rss {3 4}]
} -result 5.0000

test rss-sign {a negative value counts like a positive one} -body {
    expr {[::vptbudget::rss {-3 4}] == [::vptbudget::rss {3 4}]}
} -result 1

test netlist-read {widths and lengths in micrometres} -body {
    set path [write_case budget_ok.spice ".subckt c a b\nXM1 a b a a sg13_hv_pmos w=8u l=2u ng=1 m=1\nXM2 b\n+ a b b sg13_hv_nmos w=16u l=4u ng=4 m=1\n.ends\n"]
    set devices [::vptbudget::read_netlist $path]
    list [dict get $devices xm1] [dict get $devices xm2]
} -result {{p 8 2} {n 16 4}}

test netlist-garbled {a MOS line without a length must fail} -body {
    set path [write_case budget_bad.spice ".subckt c a b\nXM1 a b a a sg13_hv_pmos w=8u ng=1\n.ends\n"]
    ::vptbudget::read_netlist $path
} -returnCodes error -match glob -result {read_netlist: no w or l*}

test netlist-missing {a missing netlist must fail} -body {
    ::vptbudget::read_netlist [file join $cases no_such.spice]
} -returnCodes error -match glob -result {read_netlist: cannot read*}

test op-read {names and values of an operating-point table} -body {
    set path [write_case budget_op_ok.txt "# header\ncode 3\nids_xsub_xi1 4.5E-05\n"]
    set op [::vptbudget::read_op $path]
    list [dict get $op code] [dict get $op ids_xsub_xi1]
} -result {3 4.5E-05}

test op-garbled {a value that is not a number must fail} -body {
    set path [write_case budget_op_bad.txt "ids_xsub_xi1 4.5E-05\ngm_xsub_xi1 five\n"]
    ::vptbudget::read_op $path
} -returnCodes error -match glob -result {read_op: bad line*}

test op-twice {a name given twice must fail} -body {
    set path [write_case budget_op_twice.txt "ids_xsub_xi1 4.5E-05\nids_xsub_xi1 4.6E-05\n"]
    ::vptbudget::read_op $path
} -returnCodes error -match glob -result {read_op: ids_xsub_xi1 given twice}

test op-empty {a table with no entries must fail} -body {
    set path [write_case budget_op_empty.txt "# only a header\n"]
    ::vptbudget::read_op $path
} -returnCodes error -match glob -result {read_op: no entries*}

test op-missing {a missing table must fail} -body {
    ::vptbudget::read_op [file join $cases no_such.txt]
} -returnCodes error -match glob -result {read_op: cannot read*}

test extract-known {the echoed lines of a log become a table} -body {
    set log [write_case budget_run.log "Circuit: * budget\nDoing analysis at TEMP = 27\ncode = 3\nids_xsub_xi1 = 4.52349E-05\ngm_xsub_xi1 = 3.1E-04\nNote: done\n"]
    set table [file join $cases budget_extracted.txt]
    lappend ::written $table
    set count [::vptbudget::extract $log $table "from a test"]
    set op [::vptbudget::read_op $table]
    list $count [dict get $op code] [dict get $op gm_xsub_xi1]
} -result {3 3 3.1E-04}

test extract-unresolved {an echo whose value did not resolve must fail} -body {
    set log [write_case budget_run_bad.log "code = 3\nids_xsub_xi1 = \n"]
    ::vptbudget::extract $log [file join $cases budget_never.txt] "from a test"
} -returnCodes error -match glob -result {extract: ids_xsub_xi1 has no value*}

test extract-none {a log without an operating point must fail} -body {
    set log [write_case budget_run_none.log "Error: no such vector\n"]
    ::vptbudget::extract $log [file join $cases budget_never.txt] "from a test"
} -returnCodes error -match glob -result {extract: no operating point*}

test extract-missing {a missing log must fail} -body {
    ::vptbudget::extract [file join $cases no_such.log] [file join $cases budget_never.txt] "x"
} -returnCodes error -match glob -result {extract: cannot read*}

# Known terms of the synthetic point. XI1 carries the I3d term (10 uA) into
# the comparator node: 50 uA/V times 0.7096 mV of NMOS sigma over IB. C3d
# takes half of I3d through the loop (0.5 of 10 uA), and D3d nets XI1
# against C3d. M3d acts through g3 || g4 = 25 uS on the PMOS sigma. The two
# loops are equal, so the shared M1 cancels.
test terms-known {single terms of a known operating point} -body {
    set op [::vptbudget::read_op [write_case budget_op_known.txt [op_table]]]
    set terms [::vptbudget::terms [::vptbudget::load $netdir] $op]
    set nmos [::vptbudget::sigma_v n 10 10 5]
    set pmos [::vptbudget::sigma_v p 10 10 5]
    set want [list \
        [format %.5f [expr {50e-6 * $nmos / 1e-5 * 100}]] \
        [format %.5f [expr {25e-6 * $nmos / 1e-5 * 100}]] \
        [format %.5f [expr {25e-6 * $nmos / 1e-5 * 100}]] \
        [format %.5f [expr {25e-6 * $pmos / 1e-5 * 100}]] \
        0.00000]
    set got [list [term_of $terms xsub.xi1] [term_of $terms xsq.xc3d] \
        [term_of $terms xsq.xd3d] [term_of $terms xsq.xm3d] [term_of $terms xsq.xm1]]
    expr {$got eq $want ? "ok" : "got $got, want $want"}
} -result ok

test terms-scale {twice the comparator-node current doubles its copy's term} -body {
    set base [::vptbudget::read_op [write_case budget_op_base.txt [op_table]]]
    set more [::vptbudget::read_op [write_case budget_op_more.txt \
        [op_table {} {ids_xsub_xp1 2e-05}]]]
    set devices [::vptbudget::load $netdir]
    format %.3f [expr {[term_of [::vptbudget::terms $devices $more] xsub.xi1]
                       / [term_of [::vptbudget::terms $devices $base] xsub.xi1]}]
} -result 2.000

# with y's o2n leg at 20 uA the copies of gny no longer cancel
test terms-code {code 0 puts the whole group weight on the one diode unit} -body {
    set heavy {ids_xby_xo2n 2e-05}
    set text [string map {"code 3" "code 0"} [op_table {} $heavy]]
    set op [::vptbudget::read_op [write_case budget_op_code0.txt $text]]
    set terms [::vptbudget::terms [::vptbudget::load $netdir] $op]
    set three [::vptbudget::terms [::vptbudget::load $netdir] \
        [::vptbudget::read_op [write_case budget_op_code3.txt [op_table {} $heavy]]]]
    format %.3f [expr {[term_of $terms xby.xd11] / [term_of $three xby.xd11]}]
} -result 4.000

# Ib of y's NMOS low-voltage diode, 1 uA into four units of 10 uA: its
# relative error moves the copies by a tenth of what a unit's does per
# relative error of the group, so its term is a tenth of one unit's times
# the PMOS over NMOS sigma at the same size and gm/I
test terms-ib {the follower current of a low-voltage diode enters through the units} -body {
    set heavy {ids_xby_xo2n 2e-05}
    set text "[op_table {} $heavy]ids_xby_xnb 1e-06\ngm_xby_xnb 5e-06\n"
    set op [::vptbudget::read_op [write_case budget_op_ib.txt $text]]
    set terms [::vptbudget::terms [::vptbudget::load $netdir] $op]
    set want [expr {0.1 * [::vptbudget::sigma_v p 10 10 5] / [::vptbudget::sigma_v n 10 10 5]}]
    set ratio [expr {[term_of $terms xby.xnb] / [term_of $terms xby.xd11]}]
    list [expr {abs($ratio - $want) < 5e-4}] [catch {term_of $terms xbx.xpb}]
} -result {1 1}

test terms-missing {an operating point without a device must fail} -body {
    set op [::vptbudget::read_op [write_case budget_op_short.txt [op_table gm_xsub_xi1]]]
    ::vptbudget::terms [::vptbudget::load $netdir] $op
} -returnCodes error -match glob -result {operating point has no gm_xsub_xi1}

test terms-dead {a device without current must fail} -body {
    set op [::vptbudget::read_op [write_case budget_op_dead.txt [op_table {} {ids_xsub_xs1 0}]]]
    ::vptbudget::terms [::vptbudget::load $netdir] $op
} -returnCodes error -match glob -result {xsub.xs1 carries no current}

test terms-code-bad {an operating point at no valid code must fail} -body {
    set text [string map {"code 3" "code 5"} [op_table]]
    set op [::vptbudget::read_op [write_case budget_op_code5.txt $text]]
    ::vptbudget::terms [::vptbudget::load $netdir] $op
} -returnCodes error -match glob -result {operating point has code 5}

test cells-known {cell lines are root sums of their terms, other cells zero} -body {
    set lines [::vptbudget::cell_lines {{bias a 3} {bias b 4} {buffer c 1}}]
    lmap {name sigma} $lines {format "%s %.3f" $name $sigma}
} -result {{bias 5.000} {buffer 1.000} {squarer_pair 0.000} {subtractor 0.000} {comparator 0.000}}

test largest-order {the largest term comes first whatever the input order} -body {
    set up [::vptbudget::largest {{bias a 0.1} {buffer b 0.9} {subtractor c 0.5}} 2]
    set down [::vptbudget::largest {{subtractor c 0.5} {buffer b 0.9} {bias a 0.1}} 2]
    list [lmap term $up {lindex $term 1}] [lmap term $down {lindex $term 1}]
} -result {{b c} {b c}}

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach path $written {
    file delete $path
}
file delete $netdir
if {$failed > 0} {
    exit 1
}
