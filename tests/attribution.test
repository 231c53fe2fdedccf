# tcltest suite for benches/attribution.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches attribution.tcl]
file mkdir $cases
set written {}

proc write_case {name text} {
    set path [file join $::cases $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lappend ::written $path
    return $path
}

proc values_csv {rows} {
    return "row,where,value,unit,netlist\n[join $rows \n]\n"
}

set sigma_row {trip_sigma,"typ code=3.0, sigma of 30 samples",1.8530769999695347,%,schematic}
set point_row {trip_point,"typ code=3.0, 3sigma of 30 samples",42.65310233342472,%,schematic}

test quiet-known {mm_ok=0 goes on MOS lines only} -body {
    ::vptattrib::quiet ".subckt c a b\nXM1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1\nCW1 a b 2f m=1\n.ends"
} -result ".subckt c a b\nXM1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0\nCW1 a b 2f m=1\n.ends"

test quiet-twice {a MOS that already sets mm_ok must fail} -body {
    ::vptattrib::quiet "XM1 a b a a sg13_hv_pmos w=1u l=1u mm_ok=1"
} -returnCodes error -match glob -result {quiet: mm_ok already set*}

test quiet-empty {a netlist without MOS must fail} -body {
    ::vptattrib::quiet ".subckt c a b\nCW1 a b 2f m=1\n.ends"
} -returnCodes error -match glob -result {quiet: no sg13_hv MOS*}

test prepare-known {only the kept cell keeps its mismatch} -body {
    foreach cell $::vptbudget::cells {
        write_case attribution_nets/$cell.spice ".subckt $cell a b\nXM1 a b a a sg13_hv_nmos w=1u l=1u ng=1 m=1\n.ends\n"
    }
    set out [file join $cases attribution_out]
    ::vptattrib::prepare buffer [file join $cases attribution_nets] $out
    set quiet {}
    foreach cell $::vptbudget::cells {
        set handle [open [file join $out netlist $cell.spice]]
        if {[string match "*mm_ok=0*" [read $handle]]} {
            lappend quiet $cell
        }
        close $handle
    }
    set handle [open [file join $out vinpowertrip.toml]]
    set config [read $handle]
    close $handle
    list $quiet [string match "*schematic = \"$out/netlist/{cell}.spice\"*" $config] \
        [string match {*include = "signoff/vinpowertrip.limits.toml"*} $config]
} -result {{bias squarer_pair subtractor comparator} 1 1}

test prepare-all {all keeps every cell's mismatch} -body {
    set out [file join $cases attribution_all]
    ::vptattrib::prepare all [file join $cases attribution_nets] $out
    set handle [open [file join $out netlist subtractor.spice]]
    set text [read $handle]
    close $handle
    string match "*mm_ok*" $text
} -result 0

test prepare-cell {an unknown cell must fail} -body {
    ::vptattrib::prepare mixer [file join $cases attribution_nets] [file join $cases attribution_x]
} -returnCodes error -match glob -result {prepare: unknown cell*}

test prepare-missing {a missing netlist must fail} -body {
    ::vptattrib::prepare bias [file join $cases no_such_dir] [file join $cases attribution_x]
} -returnCodes error -match glob -result {prepare: cannot read*}

test sigma-known {sample count and sigma of the trip_sigma row} -body {
    set path [write_case attribution_values.csv [values_csv [list $point_row $sigma_row]]]
    ::vptattrib::run_sigma $path
} -result {30 1.8530769999695347}

test sigma-garbled {a trip_sigma row without a number must fail} -body {
    set path [write_case attribution_bad.csv [values_csv {{trip_sigma,"typ code=3.0, sigma of 30 samples",nan?,%,schematic}}]]
    ::vptattrib::run_sigma $path
} -returnCodes error -match glob -result {run_sigma: bad trip_sigma row*}

test sigma-none {a run without the trip_sigma row must fail} -body {
    set path [write_case attribution_none.csv [values_csv [list $point_row]]]
    ::vptattrib::run_sigma $path
} -returnCodes error -match glob -result {run_sigma: 0 trip_sigma rows*}

proc flat_case {values} {
    set dir [file join $::cases flat]
    file delete -force $dir
    set index 0
    foreach value $values {
        incr index
        file mkdir [file join $dir trip typ_code_3.0_sample_$index]
        set handle [open [file join $dir trip typ_code_3.0_sample_$index post.log] w]
        puts $handle "trip_pct = $value\nhysteresis_pct = 4.9"
        close $handle
    }
    set path [file join $dir values.csv]
    set handle [open $path w]
    puts $handle "row,where,value,unit,netlist\nhysteresis,typ code=3.0,4.9,%,schematic"
    close $handle
    return $path
}

test run-sigma-flat {samples that all trip at one step give a sigma of 0} -body {
    ::vptattrib::run_sigma [flat_case [lrepeat 30 50.25]]
} -result {30 0.0}

test run-sigma-flat-differ {samples that differ but have no sigma row must fail} -body {
    ::vptattrib::run_sigma [flat_case [concat [lrepeat 29 50.25] 50.35]]
} -returnCodes error -match glob -result {*though its samples differ}

test run-sigma-flat-garbled {a sample without its trip figure must fail} -body {
    ::vptattrib::run_sigma [flat_case [concat [lrepeat 29 50.25] fifty]]
} -returnCodes error -match glob -result {run_sigma: no trip_pct in*}

test sigma-two {two trip_sigma rows must fail} -body {
    set path [write_case attribution_two.csv [values_csv [list $sigma_row $sigma_row]]]
    ::vptattrib::run_sigma $path
} -returnCodes error -match glob -result {run_sigma: 2 trip_sigma rows*}

test sigma-header {a file that is not a values table must fail} -body {
    set path [write_case attribution_header.csv "a,b\n$sigma_row\n"]
    ::vptattrib::run_sigma $path
} -returnCodes error -match glob -result {run_sigma: * is not a values table}

test sigma-missing {a missing run must fail} -body {
    ::vptattrib::run_sigma [file join $cases no_such.csv]
} -returnCodes error -match glob -result {run_sigma: cannot read*}

test compare-known {ratios of measured over budget, floor at 0.3 %} -body {
    set rows [::vptattrib::compare {bias 0.40 comparator 0.01} {bias 0.50 comparator 0.0}]
    lmap row $rows {lassign $row cell sigma line ratio judged; format "%s %.2f %d" $cell $ratio $judged}
} -result {{bias 0.80 1} {comparator 0.00 0}}

test compare-missing {a cell without a budget line must fail} -body {
    ::vptattrib::compare {bias 0.40} {buffer 0.50}
} -returnCodes error -match glob -result {compare: no budget line for bias}

test compare-zero {a judged cell with a zero budget line must fail} -body {
    ::vptattrib::compare {bias 0.40} {bias 0.0}
} -returnCodes error -match glob -result {compare: budget line of bias is zero}

# 0.7 is further from agreement than 1.2
test worst-order {the furthest cell whatever the order} -body {
    set a [::vptattrib::compare {bias 0.35 buffer 0.60} {bias 0.50 buffer 0.50}]
    set b [::vptattrib::compare {buffer 0.60 bias 0.35} {bias 0.50 buffer 0.50}]
    list [lindex [::vptattrib::worst $a] 0] [lindex [::vptattrib::worst $b] 0]
} -result {bias bias}

test worst-floor {cells below the floor are not judged} -body {
    set rows [::vptattrib::compare {bias 0.50 comparator 0.02} {bias 0.50 comparator 0.001}]
    lindex [::vptattrib::worst $rows] 0
} -result bias

test worst-none {no judged cell gives an empty answer} -body {
    ::vptattrib::worst [::vptattrib::compare {comparator 0.02} {comparator 0.01}]
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach path $written {
    file delete $path
}
foreach dir {attribution_nets attribution_out attribution_all attribution_x flat} {
    file delete -force [file join $cases $dir]
}
if {$failed > 0} {
    exit 1
}
