# tcltest suite for the Error budget section (tools/datasheet/budget.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet budget.tcl]
source [file join $here budget_cases.tcl]
use_suite budget
set written {}

# the trip-point sigma at the four corners that the row judges, and the
# 3 sigma row beside it at the same corners
proc sigma_run {{sigmas {typ 1.466 slow_cold 1.621 fast_hot 1.225 fast_hot_low 1.208}}} {
    set values {}
    dict for {corner sigma} $sigmas {
        lappend values [list trip_sigma "$corner code=3, sigma of 30 samples" $sigma] \
            [list trip_point "$corner code=3, 3sigma of 30 samples" [expr {50 - 3 * $sigma}]]
    }
    lock_run {
        {trip_point trip.trip_pct {at least 40, at most 60} % 0 {typ slow_cold fast_hot fast_hot_low}}
        {trip_sigma trip.trip_pct {at most 1.5} % 1 {typ slow_cold fast_hot fast_hot_low}}
    } $values
}

set lines {bias 0.38 buffer 0.72 squarer_pair 1.11 subtractor 1.0 comparator 0.0}
set budget [dict create \
    typ [dict create header "budget_op at typ" lines [concat $lines total 1.70]] \
    slow_cold [dict create header "budget_op at slow_cold" lines [concat [string map {1.11 1.21} $lines] total 1.86]]]

test budget-measured {the sigma of each corner that the row judges} -setup fresh -body {
    ::vptdatasheet::measured_sigma [sigma_run]
} -result {trip_sigma {typ 1.466 slow_cold 1.621 fast_hot 1.225 fast_hot_low 1.208}}

test budget-section {budget and measured totals, and the cells without a measured line} -setup fresh -body {
    set text [::vptdatasheet::budget_section [sigma_run] $budget]
    list [contains $text "   * - total (root sum of squares)\n     - 1.70\n     - 1.86\n     - 1.466, block\n     - 1.621, block\n"] \
        [contains $text "   * - squarer_pair\n     - 1.11\n     - 1.21\n     - not in this run\n"]
} -result {1 1}

test budget-others {the other corners' sigmas, and the fifth corner that the row does not judge} -setup fresh -body {
    set text [::vptdatasheet::budget_section [sigma_run] $budget]
    list [contains $text "The block run also measures a sigma of 1.225 % at fast_hot and 1.208 % at fast_hot_low (schematic, squarer_pair and subtractor extracted)."] \
        [contains $text "The row trip_sigma is not judged at slow_cold_fast_cap, so the block run has no sigma there."] \
        [contains $text "headed \"budget_op at typ\" and \"budget_op at slow_cold\"."]
} -result {1 1 1}

test budget-swapped {the typ and slow_cold sigmas land in their own columns} -setup fresh -body {
    set text [::vptdatasheet::budget_section [sigma_run {slow_cold 1.621 typ 1.466 fast_hot 1.225 fast_hot_low 1.208}] $budget]
    contains $text "     - 1.466, block\n     - 1.621, block\n"
} -result 1

test budget-no-typ {a sigma row without typ must fail} -setup fresh -body {
    set run [sigma_run]
    dict set run values [lmap value [dict get $run values] {
        if {[dict get $value corner] eq "typ"} continue
        set value
    }]
    ::vptdatasheet::budget_section $run $budget
} -returnCodes error -match glob -result {the last sign-off has 0 trip-point sigmas at typ, code 3}

test budget-no-sigma {a run without a sigma row must fail} -setup fresh -body {
    set run [lock_run {{trip_point trip.trip_pct {at least 40, at most 60} % 0 {}}} {{trip_point {typ code=3, 3sigma of 30 samples} 45.6}}]
    ::vptdatasheet::budget_section $run $budget
} -returnCodes error -result {the last sign-off has no trip-point sigma}

test budget-read {the operating points give each cell, a total that is their root sum of squares, and the header} -setup fresh -body {
    set netdir [file join $::cases netlist]
    write_netlists $netdir
    set typ [write_case op_typ.txt [string map {"# synthetic" "# budget_op at typ"} [op_table]]]
    set cold [write_case op_cold.txt [op_table {} {ids_xsub_xp1 2e-05}]]
    set read [::vptdatasheet::budget $netdir [list typ $typ slow_cold $cold]]
    set lines [dict get $read typ lines]
    set cells [lrange $lines 0 end-2]
    set rss [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap {cell sigma} $cells {expr {$sigma * $sigma}}]])}]
    list [dict get $read typ header] [lmap {cell sigma} $lines {set cell}] \
        [expr {abs([lindex $lines end] - $rss) < 1e-12}] \
        [expr {[dict get [dict get $read slow_cold lines] subtractor] > [dict get $lines subtractor]}]
} -result {{budget_op at typ} {bias buffer squarer_pair subtractor comparator total} 1 1}

test budget-read-missing {a missing operating point must fail} -setup fresh -body {
    set netdir [file join $::cases netlist]
    write_netlists $netdir
    ::vptdatasheet::budget $netdir [list typ [file join $::cases op_typ.txt]]
} -returnCodes error -match glob -result {cannot read the operating point*}

finish
