# Error budget: the predicted trip-point sigma beside the block run's own

source [file join $::vptdatasheet::tools budget.tcl]

# Budget lines at typ and slow_cold from the committed operating points
proc ::vptdatasheet::budget {netdir opfiles} {
    set devices [::vptbudget::load $netdir]
    set result [dict create]
    foreach {corner path} $opfiles {
        set header [string trim [string trimleft [lindex [split [slurp $path "operating point"] \n] 0] #]]
        set lines [::vptbudget::cell_lines [::vptbudget::terms $devices [::vptbudget::read_op $path]]]
        lappend lines total [::vptbudget::total $lines]
        dict set result $corner [dict create header $header lines $lines]
    }
    return $result
}

# The row of the trip-point sigma and its figure at each corner that it
# judges, code 3
proc ::vptdatasheet::measured_sigma {block} {
    set sigma_row ""
    foreach row [dict get $block config rows] {
        if {[dict get $row figure] eq "trip.trip_pct"} {
            foreach value [values_of $block [dict get $row name]] {
                if {[dict get $value statistic] eq "sigma"} {
                    set sigma_row $row
                }
            }
        }
    }
    if {$sigma_row eq ""} {
        error "the last sign-off has no trip-point sigma"
    }
    set corners [dict get $sigma_row corners]
    if {[llength $corners] == 0} {
        set corners [dict get $block config corners]
    }
    set measured [dict create]
    foreach corner $corners {
        set found [figure_at $block [dict get $sigma_row name] $corner 3 sigma]
        if {[llength $found] != 1} {
            error "the last sign-off has [llength $found] trip-point sigmas at $corner, code 3"
        }
        dict set measured $corner [lindex $found 0]
    }
    list [dict get $sigma_row name] $measured
}

proc ::vptdatasheet::budget_section {block budget} {
    lassign [measured_sigma $block] sigma_row measured
    foreach corner {typ slow_cold} {
        if {![dict exists $measured $corner]} {
            error "the row $sigma_row is not judged at $corner, where the budget is"
        }
    }

    set text {
Error budget
------------

The error budget predicts the sigma of the untrimmed trip point at code 3 from the mismatch of every device on the way to the comparator node (Error budget page, How the budget is computed). It is printed here by ``tools/budget.tcl`` from the netlists of the block run and from the committed operating points of the budget bench, which ``make budget`` makes and the sign-off does not. The measured sigma is the trip-point sigma of the block run, 30 samples with mismatch on every cell. The sign-off does not run one cell at a time (``make attribution``), so the cells have no measured line here.

}
    set rows {}
    set typ [dict get $budget typ lines]
    set cold [dict get $budget slow_cold lines]
    foreach {cell sigma} $typ {
        if {$cell eq "total"} {
            lappend rows [list "total (root sum of squares)" [format %.2f $sigma] [format %.2f [dict get $cold $cell]] \
                "[fmt [dict get $measured typ]], block" "[fmt [dict get $measured slow_cold]], block"]
        } else {
            lappend rows [list $cell [format %.2f $sigma] [format %.2f [dict get $cold $cell]] \
                "not in this run" "not in this run"]
        }
    }
    append text [list_table {Cell "Budget, typ (%)" "Budget, slow_cold (%)" "Measured, typ (%)" "Measured, slow_cold (%)"} $rows]
    set others {}
    dict for {corner sigma} $measured {
        if {$corner ni {typ slow_cold}} {
            lappend others "[fmt $sigma] % at $corner"
        }
    }
    append text \n
    if {[llength $others] > 0} {
        append text "The block run also measures a sigma of [join_words $others] ([block_tag $block]). "
    }
    set unjudged [lmap corner [dict get $block config corners] {
        if {[dict exists $measured $corner]} continue
        set corner
    }]
    if {[llength $unjudged] > 0} {
        append text "The row $sigma_row is not judged at [join_words $unjudged], so the block run has no sigma there. "
    }
    append text "The operating points are headed \"[dict get $budget typ header]\" and \"[dict get $budget slow_cold header]\".\n"
    return $text
}
