# tcltest suite for tools/lef.py on small layouts written here
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases lef]
file mkdir $cases
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set; it must name a Python with the klayout module"
}
set python $::env(PYTHON_EXE)

# Writes NAME.gds from boxes {layer datatype x0 y0 x1 y1} and labels {layer text x y}, in um.
proc layout {name boxes labels} {
    set script "import klayout.db as db\nlayout = db.Layout()\nlayout.dbu = 0.001\ntop = layout.create_cell('$name')\n"
    foreach item $boxes {
        lassign $item layer datatype x0 y0 x1 y1
        append script "top.shapes(layout.layer($layer, $datatype)).insert(db.DBox($x0, $y0, $x1, $y1))\n"
    }
    foreach item $labels {
        lassign $item layer text x y
        append script "top.shapes(layout.layer($layer, 25)).insert(db.DText('$text', db.DTrans($x, $y)))\n"
    }
    append script "layout.write('[file join $::cases $name.gds]')\n"
    exec $::python -c $script
    file join $::cases $name.gds
}

# {exit-code lef-text}
proc abstract {gds} {
    set lef [file rootname $gds].lef
    file delete $lef
    set status [catch {exec $::python [file join $::root tools lef.py] $gds $lef 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    set text ""
    if {[file exists $lef]} {
        set handle [open $lef]
        set text [read $handle]
        close $handle
    }
    list $code $text
}

proc section {text start end} {
    set first [string first $start $text]
    set last [string first $end $text $first]
    string range $text $first $last
}

# a metal4 track with its port, a metal3 wire and a metal1 shape that is no port
set track {50 0 -2 1 8 1.4}
set pin {50 2 -2 1 -1.6 1.4}
set wire {30 0 0 5 4 5.4}
set local {8 0 1 -3 2 -2}
set cell [layout small [list $track $pin $wire $local] {{50 out -1.8 1.2} {8 D 1.5 -2.5}}]

test size {SIZE and ORIGIN follow the bounding box, lower left at (-2, -3)} -body {
    lassign [abstract $cell] code text
    list $code [regexp -inline {SIZE [0-9.]+ BY [0-9.]+} $text] [regexp -inline {ORIGIN \S+ \S+} $text]
} -result {0 {{SIZE 10.000 BY 8.400}} {{ORIGIN 2.000 3.000}}}

test pin-shape {the port is the whole Metal4 track under its label, in the layout's own coordinates} -body {
    lassign [abstract $cell] code text
    set pin [section $text "PIN out" "END out"]
    list [regexp -inline {LAYER \S+} $pin] [regexp -inline {RECT [-0-9. ]+} $pin]
} -result {{{LAYER Metal4}} {{RECT -2.000 1.000 8.000 1.400 }}}

test obs {every other metal is under an OBS, and the generator label D makes no pin} -body {
    lassign [abstract $cell] code text
    set obs [section $text "  OBS" "  END\n"]
    list [regexp -all {PIN } $text] [regexp -all {RECT} $obs] \
        [string match "*LAYER Metal1 ;*RECT 1.000 -3.000 2.000 -2.000*" $obs] \
        [string match "*LAYER Metal3 ;*RECT 0.000 5.000 4.000 5.400*" $obs] [string match "*Metal4*" $obs]
} -result {1 2 1 1 0}

test supply-use {vdd is a power pin, vss a ground pin} -body {
    set gds [layout supplies {{50 0 0 0 4 1} {50 2 0 0 1 1} {50 0 0 2 4 3} {50 2 0 2 1 3}} {{50 vdd 0.5 0.5} {50 vss 0.5 2.5}}]
    lassign [abstract $gds] code text
    list $code [regexp -inline {PIN vdd\s+DIRECTION INOUT ;\s+USE \S+} $text] [regexp -inline {PIN vss\s+DIRECTION INOUT ;\s+USE \S+} $text]
} -result {0 {{PIN vdd
    DIRECTION INOUT ;
    USE POWER}} {{PIN vss
    DIRECTION INOUT ;
    USE GROUND}}}

test no-layout {a missing layout fails and writes nothing} -body {
    abstract [file join $cases missing.gds]
} -result {2 {}}

test label-off-metal {a port label beside its metal fails} -body {
    abstract [layout offmetal {{50 0 0 0 4 1} {50 2 5 5 6 6}} {{50 out 5.5 5.5}}]
} -result {1 {}}

test no-ports {a layout without a port fails} -body {
    abstract [layout noports [list $track $local] {{8 D 1.5 -2.5}}]
} -result {1 {}}

test garbled {a file that is no GDS fails} -body {
    set path [file join $cases garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    lindex [abstract $path] 0
} -result 1

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
