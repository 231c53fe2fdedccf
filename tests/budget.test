# tcltest suite for tools/budget.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools budget.tcl]
set cases [file join $here cases]
file mkdir $cases

proc write_case {name text} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# NMOS 10u x 10u at gm/I 5: 7 mV um / 10 um = 0.7 mV, times 5 /V = 0.35 %;
# beta term 0.5 % um / 10 um = 0.05 %, so sqrt(0.35^2 + 0.05^2)
test sigma-known {device sigma of a known NMOS} -body {
    format %.4f [::vptbudget::device_sigma_pct n 10 10 5]
} -result [format %.4f [expr {sqrt(0.35**2 + 0.05**2)}]]

test sigma-area {four times the area halves the sigma} -body {
    set a [::vptbudget::device_sigma_pct p 10 10 5]
    set b [::vptbudget::device_sigma_pct p 20 20 5]
    format %.4f [expr {$a / $b}]
} -result 2.0000

test sigma-type {PMOS matches better than NMOS at equal size} -body {
    expr {[::vptbudget::device_sigma_pct p 10 10 5] < [::vptbudget::device_sigma_pct n 10 10 5]}
} -result 1

test sigma-bad {a negative gm/I must fail} -body {
    ::vptbudget::device_sigma_pct n 10 10 -5
} -returnCodes error -match glob -result {device_sigma_pct: bad value*}

test rss-known {3-4-5 with weights} -body {
    format %.4f [::vptbudget::rss {{1 3} {2 2}}]
} -result 5.0000

test rss-sign {a negative weight counts like a positive one} -body {
    expr {[::vptbudget::rss {{-1 3} {2 2}}] == [::vptbudget::rss {{1 3} {2 2}}]}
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

test gm-garbled {a gm/I line that is not a number must fail} -body {
    set path [write_case budget_bad_gm.txt "# header\ngmi_bias_mn0 4.8\ngmi_sq_m1 five\n"]
    ::vptbudget::read_gm $path
} -returnCodes error -match glob -result {read_gm: bad line*}

test gm-empty {an empty gm/I table must fail} -body {
    set path [write_case budget_empty_gm.txt "# only a header\n"]
    ::vptbudget::read_gm $path
} -returnCodes error -match glob -result {read_gm: no entries*}

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach name {budget_ok.spice budget_bad.spice budget_bad_gm.txt budget_empty_gm.txt} {
    file delete [file join $cases $name]
}
if {$failed > 0} {
    exit 1
}
