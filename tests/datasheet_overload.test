# tcltest suite for the Overload section (tools/datasheet/overload.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet overload.tcl]
use_suite overload

set corners {typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap}

# wrong points {code0 code3} at each corner
proc overload_run {counts {skip {}}} {
    set values {}
    foreach corner $::corners {
        foreach code {0 3} count [dict get $counts $corner] {
            if {"$corner $code" in $skip} {
                continue
            }
            lappend values [list overload "$corner code=$code" $count]
        }
    }
    set run [lock_run {{overload overload.wrong_flag_points {at most 0} points 0 {}}} $values]
    list $run [::vptdatasheet::rows_of $run]
}

set zeros {typ {0 0} slow_cold {0 0} fast_hot {0 0} fast_hot_low {0 0} slow_cold_fast_cap {0 0}}

test overload-table {one line a corner, one column a code, each count in its place} -setup fresh -body {
    lassign [overload_run {typ {0 0} slow_cold {0 2} fast_hot {0 0} fast_hot_low {0 0} slow_cold_fast_cap {5 0}}] run rows
    set text [::vptdatasheet::overload_section $run $rows]
    list [contains $text "   * - Corner\n     - code 0\n     - code 3\n"] \
        [contains $text "   * - slow_cold\n     - 0\n     - 2\n"] \
        [contains $text "   * - slow_cold_fast_cap\n     - 5\n     - 0\n"]
} -result {1 1 1}

test overload-tag {the tag and the verdict of the row} -setup fresh -body {
    lassign [overload_run $zeros] run rows
    contains [::vptdatasheet::overload_section $run $rows] "(schematic, squarer_pair and subtractor extracted, block run, met):"
} -result 1

test overload-missing {a corner without the figure of one code must fail} -setup fresh -body {
    lassign [overload_run $zeros {{slow_cold_fast_cap 3}}] run rows
    ::vptdatasheet::overload_section $run $rows
} -returnCodes error -result {the overload row has 0 figures at slow_cold_fast_cap, code 3}

test overload-none {a row without figures must fail} -setup fresh -body {
    set run [lock_run {{overload overload.wrong_flag_points {at most 0} points 0 {}}} {}]
    ::vptdatasheet::overload_section $run [::vptdatasheet::rows_of $run]
} -returnCodes error -result {the overload row has no figures in the block run}

finish
