# tcltest suite for the Bandwidth and loop stability section (tools/datasheet/dynamics.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet dynamics.tcl]
use_suite dynamics

set corners {typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap}

# bandwidth {corner cold_high} and droop {corner cold_high} per corner, and
# the loop's margins {corner cold_high}, cold_high "" where it did not run
set bandwidths {typ {12.97 15.2} slow_cold {13.84 13.1} fast_hot {8.681 12.56} fast_hot_low {10.78 12.1} slow_cold_fast_cap {15.03 14.2}}
set droops {typ {0 0.4} slow_cold {1.2 0} fast_hot {0 0} fast_hot_low {0.3 0.2} slow_cold_fast_cap {0 2.5}}
set margins {typ {48.93 ""} slow_cold {47.94 ""} fast_hot {54.05 52.1} fast_hot_low {51.66 53.2} slow_cold_fast_cap {50.4 ""}}

proc least {values} {
    tcl::mathfunc::min {*}[lmap value $values {if {$value eq ""} continue; set value}]
}

# the run, its bench folders, and the row figures as the benches printed them
proc dynamics_run {{edit {}}} {
    set values {}
    foreach corner $::corners {
        lassign [dict get $::bandwidths $corner] bw_corner bw_cold
        lassign [dict get $::droops $corner] droop_corner droop_cold
        lassign [dict get $::margins $corner] pm_corner pm_cold
        set bw [least [list $bw_corner $bw_cold]]
        set pm [least [list $pm_corner $pm_cold]]
        set post "bw_corner_mhz = $bw_corner\ndroop_corner_pct = $droop_corner\nbw_cold_high_mhz = $bw_cold\ndroop_cold_high_pct = $droop_cold\nbw_mhz = $bw\nworst_droop_pct = [expr {max($droop_corner, $droop_cold)}]\n"
        set log "pm_sum_ix_zero_iy_zero_deg = 65.28\nphase_margin_corner_deg = $pm_corner\n"
        if {$pm_cold ne ""} {
            append log "pm_cold_high_sum_ix_zero_iy_zero_deg = 65.77\nphase_margin_cold_high_deg = $pm_cold\n"
        }
        append log "phase_margin_deg = $pm\nleast margin at sum_ix_plus_iy_plus\n"
        if {[dict exists $edit $corner]} {
            foreach {from to} [dict get $edit $corner] {
                set post [string map [list $from $to] $post]
                set log [string map [list $from $to] $log]
            }
        }
        lock_file bandwidth $corner 3 post.log $post
        lock_file loop $corner 3 command.log $log
        lappend values [list bandwidth "$corner code=3" $bw] [list loop_stability "$corner code=3" $pm]
    }
    lock_run {{bandwidth bandwidth.bw_mhz {at least 5} MHz 0 {}} {loop_stability loop.phase_margin_deg {at least 45} deg 0 {}}} $values
}

proc row_cells {text label} {
    set start [string first "   * - $label\n" $text]
    if {$start < 0} {
        error "no row $label"
    }
    set lines [split [string range $text $start end] \n]
    lmap line [lrange $lines 1 5] {string range $line 7 end}
}

test dynamics-bandwidth {bandwidth and droop at both conditions, and the least, at every corner} -setup fresh -body {
    set text [::vptdatasheet::dynamics_section [dynamics_run]]
    list [row_cells $text "bandwidth at the corner (MHz)"] [row_cells $text "bandwidth at -40 C, 3.6 V (MHz)"] \
        [row_cells $text "droop up to 1 MHz at -40 C, 3.6 V (%)"] [row_cells $text "bandwidth, least of both (row bandwidth, MHz)"]
} -result {{12.97 13.84 8.681 10.78 15.03} {15.2 13.1 12.56 12.1 14.2} {0.4 0 0 0.2 2.5} {12.97 13.1 8.681 10.78 14.2}}

test dynamics-loop {the margin at -40 C, 3.6 V in the fast process only, and the least} -setup fresh -body {
    set text [::vptdatasheet::dynamics_section [dynamics_run]]
    list [row_cells $text "phase margin at -40 C, 3.6 V (deg)"] [row_cells $text "phase margin, least (row loop_stability, deg)"]
} -result {{{not run (tt process)} {not run (ss process)} 52.1 53.2 {not run (ss process)}} {48.93 47.94 52.1 51.66 50.4}}

test dynamics-header {one column a lock corner, and the run's tag} -setup fresh -body {
    set text [::vptdatasheet::dynamics_section [dynamics_run]]
    list [contains $text "   * - Figure\n     - typ\n     - slow_cold\n     - fast_hot\n     - fast_hot_low\n     - slow_cold_fast_cap\n"] \
        [contains $text "(schematic, squarer_pair and subtractor extracted):"]
} -result {1 1}

test dynamics-bw-larger {a bandwidth figure that is the larger of the two conditions must fail} -setup fresh -body {
    ::vptdatasheet::bandwidth_figures [dynamics_run {fast_hot {"bw_mhz = 8.681" "bw_mhz = 12.56"}}] fast_hot
} -returnCodes error -match glob -result {*gives bw_mhz = 12.56, not the least of its two conditions (8.681)}

test dynamics-bw-cold-least {the least at -40 C, 3.6 V is taken as well as at the corner} -setup fresh -body {
    dict get [::vptdatasheet::bandwidth_figures [dynamics_run] {slow_cold typ}] slow_cold bw_mhz
} -result 13.1

test dynamics-droop {a worst droop that is not the larger must fail} -setup fresh -body {
    ::vptdatasheet::bandwidth_figures [dynamics_run {slow_cold_fast_cap {"worst_droop_pct = 2.5" "worst_droop_pct = 0"}}] slow_cold_fast_cap
} -returnCodes error -match glob -result {*gives worst_droop_pct = 0, not the most of its two conditions (2.5)}

test dynamics-row-half {a row figure half the bench's must fail} -setup fresh -body {
    set run [dynamics_run]
    dict set run values [lmap value [dict get $run values] {
        if {[dict get $value row] eq "bandwidth" && [dict get $value corner] eq "typ"} {
            dict set value value 6.485
        }
        set value
    }]
    ::vptdatasheet::bandwidth_figures $run typ
} -returnCodes error -match glob -result {*gives bw_mhz = 12.97, but the row bandwidth reads 6.485 at typ}

test dynamics-pm-larger {a phase margin that is the larger of the two conditions must fail} -setup fresh -body {
    ::vptdatasheet::loop_figures [dynamics_run {fast_hot_low {"phase_margin_deg = 51.66" "phase_margin_deg = 53.2"}}] fast_hot_low
} -returnCodes error -match glob -result {*gives phase_margin_deg = 53.2, not the least of its conditions (51.66)}

test dynamics-pm-cold-least {the least margin at -40 C, 3.6 V is taken} -setup fresh -body {
    dict get [::vptdatasheet::loop_figures [dynamics_run] fast_hot] fast_hot phase_margin_deg
} -result 52.1

test dynamics-pm-no-cold {a fast corner without its -40 C, 3.6 V margin must fail} -setup fresh -body {
    ::vptdatasheet::loop_figures [dynamics_run {fast_hot {"phase_margin_cold_high_deg = 52.1\n" ""}}] fast_hot
} -returnCodes error -match glob -result {*command.log has no phase_margin_cold_high_deg}

test dynamics-missing {a corner without its bandwidth run must fail} -setup fresh -body {
    set run [dynamics_run]
    file delete -force [file join $::cases lock spec bandwidth slow_cold_fast_cap_code_3]
    ::vptdatasheet::dynamics_section $run
} -returnCodes error -match glob -result {expected one bandwidth run at slow_cold_fast_cap, code 3*}

test dynamics-garbled {a droop that is not a number must fail} -setup fresh -body {
    ::vptdatasheet::bandwidth_figures [dynamics_run {typ {"droop_corner_pct = 0" "droop_corner_pct = -"}}] typ
} -returnCodes error -match glob -result {unparsed figure in *post.log: droop_corner_pct = -}

test dynamics-no-figure {a bandwidth run without its droop must fail} -setup fresh -body {
    ::vptdatasheet::bandwidth_figures [dynamics_run {typ {"droop_cold_high_pct = 0.4\n" ""}}] typ
} -returnCodes error -match glob -result {*post.log has no droop_cold_high_pct}

finish
