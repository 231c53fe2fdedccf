# tcltest suite for tools/kit_rules.py on small layouts written here
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases kit_rules]
file mkdir $cases
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set; it must name a Python with the klayout module"
}
set python $::env(PYTHON_EXE)

# Writes NAME.gds from boxes {layer datatype x0 y0 x1 y1} in um.
proc layout {name boxes} {
    set script "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('$name')\n"
    foreach item $boxes {
        lassign $item layer datatype x0 y0 x1 y1
        append script "top.shapes(layout.layer($layer, $datatype)).insert(db.DBox($x0, $y0, $x1, $y1))\n"
    }
    append script "layout.write('[file join $::cases $name.gds]')\n"
    exec $::python -c $script
    file join $::cases $name.gds
}

# {exit-code lu_b wide_spacing}
proc check {path} {
    set status [catch {exec $::python [file join $::root tools kit_rules.py] $path 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    set lu -
    set spacing -
    regexp {lu_b_violations = (\d+)} $output -> lu
    regexp {wide_spacing_violations = (\d+)} $output -> spacing
    list $code $lu $spacing
}

set nplus {1 0 0 0 2 2}
proc tie {x} {
    list [list 1 0 $x 0 [expr {$x + 2}] 2] [list 14 0 [expr {$x - 0.2}] -0.2 [expr {$x + 2.2}] 2.2]
}

test lub-near {N+ 15 um from a tie passes} -body {
    check [layout near [list $nplus {*}[tie 15]]]
} -result {0 0 0}

test lub-far {N+ whose far corner lies 25 um from the tie fails} -body {
    check [layout far [list $nplus {*}[tie 23]]]
} -result {1 1 0}

test lub-part {a 30 um strip touching a tie fails on its far part} -body {
    check [layout strip [list {1 0 0 0 30 2} {*}[tie -2.5]]]
} -result {1 1 0}

test lub-nwell {N+ inside an n-well needs no tie} -body {
    check [layout well [list $nplus {31 0 -1 -1 3 3}]]
} -result {0 0 0}

test lub-ptap-in-well {p+ inside an n-well is no substrate tie} -body {
    check [layout welltie [list $nplus {*}[tie 10] {31 0 9 -1 13 3}]]
} -result {1 1 0}

test m2-wide-close {Metal2 0.2 um beside a 0.5 um line over 5 um fails} -body {
    check [layout m2close {{10 0 0 0 5 0.5} {10 0 0 0.7 5 1.0}}]
} -result {1 0 1}

test m2-wide-ok {Metal2 0.25 um beside a 0.5 um line passes} -body {
    check [layout m2ok {{10 0 0 0 5 0.5} {10 0 0 0.75 5 1.05}}]
} -result {0 0 0}

test m2-narrow {two 0.3 um Metal2 lines 0.22 um apart pass} -body {
    check [layout m2narrow {{10 0 0 0 5 0.3} {10 0 0 0.52 5 0.82}}]
} -result {0 0 0}

test m2-short-run {a 0.5 um run beside a wide line passes} -body {
    check [layout m2short {{10 0 0 0 5 0.5} {10 0 2 0.7 2.5 1.0}}]
} -result {0 0 0}

test m1-wide {Metal1 0.2 um beside a 0.35 um line fails, in either order} -body {
    list [lindex [check [layout m1a {{8 0 0 0 4 0.35} {8 0 0 0.55 4 0.8}}]] 2] \
        [lindex [check [layout m1b {{8 0 0 0.45 4 0.8} {8 0 0 0 4 0.25}}]] 2]
} -result {1 1}

test m3-ten {Metal3 0.5 um beside a 12 um plate over 12 um fails, 0.6 um passes} -body {
    list [lindex [check [layout m3a {{30 0 0 0 12 12} {30 0 0 12.5 12 13}}]] 2] \
        [lindex [check [layout m3b {{30 0 0 0 12 12} {30 0 0 12.6 12 13.1}}]] 2]
} -result {1 0}

test tm2 {TopMetal2 4 um beside a 6 um line over 60 um fails, 5 um passes} -body {
    list [lindex [check [layout tm2a {{134 0 0 0 60 6} {134 0 0 10 60 12}}]] 2] \
        [lindex [check [layout tm2b {{134 0 0 0 60 6} {134 0 0 11 60 13}}]] 2]
} -result {1 0}

test missing {a missing layout must fail} -body {
    lindex [check [file join $cases nosuch.gds]] 0
} -result 2

test garbled {a layout that is not GDS must fail} -body {
    set path [file join $cases garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    lindex [check $path] 0
} -result 2

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
