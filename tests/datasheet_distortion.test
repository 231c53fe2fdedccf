# tcltest suite for the Distortion section (tools/datasheet/distortion.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet distortion.tcl]
use_suite distortion

set corners {typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap}

proc thd_run {} {
    set values {}
    foreach corner $::corners transistors {0.478 0.368 0.756 0.789 0.394} model {0.345 0.2287 0.7404 0.7134 0.2287} {
        lappend values [list thd_transistors "$corner code=3 freq=100000" $transistors] [list thd "$corner code=3" $model]
    }
    set run [lock_run {{thd model.thd_pct {at most 1} % 1 {}} {thd_transistors thd.thd_pct {at most 1} % 0 {}}} $values]
    list $run [::vptdatasheet::rows_of $run]
}

proc thd_curve {{rows {{10 0.335 2.011} {100 0.478 2.011} {2000 5.056 2.078}}} {columns {{Frequency (kHz)} {THD (%)} {Fundamental at pmon (uA)}}}} {
    set text "$::vptdatasheet::thd_curve_head\n\n.. list-table:: THD of pmon on transistors\n   :header-rows: 1\n\n"
    foreach row [concat [list $columns] $rows] {
        append text "   * - [lindex $row 0]\n"
        foreach cell [lrange $row 1 end] {
            append text "     - $cell\n"
        }
    }
    write_case doc/thd_curve.rst $text
    write_case doc/thd_curve.png png
}

test distortion-rows {transistors and model at every corner, each with its tag} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve
    set text [::vptdatasheet::distortion_section $run $rows [file join $::cases doc]]
    list [contains $text "   * - transistors, row thd_transistors\n     - 0.478\n     - 0.368\n     - 0.756\n     - 0.789\n     - 0.394\n     - schematic, squarer_pair and subtractor extracted\n"] \
        [contains $text "   * - model, row thd\n     - 0.345\n     - 0.2287\n     - 0.7404\n     - 0.7134\n     - 0.2287\n     - model\n"]
} -result {1 1}

test distortion-curve {the curve's table, its image, and its 100 kHz point beside the block run's} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve {{10 0.335 2.011} {100 0.452 2.011} {2000 5.056 2.078}}
    set text [::vptdatasheet::distortion_section $run $rows [file join $::cases doc]]
    list [contains $text "   * - Frequency (kHz)\n     - THD (%)\n     - Fundamental at pmon (uA)\n   * - 10\n     - 0.335\n     - 2.011\n"] \
        [contains $text ".. image:: thd_curve.png\n"] \
        [contains $text "At 100 kHz the curve reads 0.452 % and the block run 0.478 % at typ."]
} -result {1 1 1}

test distortion-missing {a missing curve must fail and name its target} -setup fresh -body {
    lassign [thd_run] run rows
    ::vptdatasheet::distortion_section $run $rows [file join $::cases doc]
} -returnCodes error -match glob -result {*thd_curve.rst is missing; run make thd_curve first}

test distortion-no-image {a curve without its plot must fail} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve
    file delete [file join $::cases doc thd_curve.png]
    ::vptdatasheet::distortion_section $run $rows [file join $::cases doc]
} -returnCodes error -match glob -result {*thd_curve.png is missing; run make thd_curve first}

test distortion-columns {a curve with other columns must fail} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve {{10 0.335}} {{Frequency (kHz)} {THD (%)}}
    ::vptdatasheet::distortion_section $run $rows [file join $::cases doc]
} -returnCodes error -match glob -result {*thd_curve.rst has the columns*}

test distortion-garbled {a THD that is not a number must fail} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve {{10 0.335 2.011} {100 n/a 2.011}}
    ::vptdatasheet::distortion_section $run $rows [file join $::cases doc]
} -returnCodes error -match glob -result {*has a row that is not a frequency, a THD or none, and a fundamental: 100 n/a 2.011}

test distortion-collapsed {a point without THD is listed with its fundamental} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve {{10 0.335 2.011} {100 0.452 2.011} {1000 none 0.158}}
    set text [::vptdatasheet::distortion_section $run $rows [file join $::cases doc]]
    list [contains $text "   * - 1000\n     - none\n     - 0.158\n"] \
        [contains $text "At 1000 kHz (0.158 uA) the fundamental at pmon fell more than 20 % below"]
} -result {1 1}

test distortion-none-fundamental {a point without a fundamental must fail} -setup fresh -body {
    lassign [thd_run] run rows
    thd_curve {{10 0.335 2.011} {1000 none none}}
    ::vptdatasheet::distortion_section $run $rows [file join $::cases doc]
} -returnCodes error -match glob -result {*has a row that is not a frequency*: 1000 none none}

finish
