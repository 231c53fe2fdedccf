# Bandwidth and loop stability: each condition that the bandwidth and loop benches run, beside their rows

namespace eval ::vptdatasheet {
    variable bandwidth_figures {bw_corner_mhz bw_cold_high_mhz droop_corner_pct droop_cold_high_pct bw_mhz worst_droop_pct}
    # the loop bench runs -40 C, 3.6 V in this process only
    variable cold_high_process ff
}

# Two figures must agree to the four digits that the benches print.
proc ::vptdatasheet::agree {a b} {
    expr {abs($a - $b) <= 1e-3 * max(abs($a), abs($b), 1e-9)}
}

# The row's figure at a corner, code 3, which must equal the bench's own
proc ::vptdatasheet::check_row_figure {block figure corner printed path} {
    set row [row_of_figure $block $figure]
    if {$row eq ""} {
        error "the block configuration has no row of $figure"
    }
    set found [figure_at $block $row $corner 3]
    if {[llength $found] != 1} {
        error "the row $row has [llength $found] figures at $corner, code 3"
    }
    if {![agree [lindex $found 0] $printed]} {
        error "$path gives [lindex [split $figure .] 1] = $printed, but the row $row reads [lindex $found 0] at $corner"
    }
}

# post.log of the bandwidth bench at each corner, checked against its row
proc ::vptdatasheet::bandwidth_figures {block corners} {
    variable bandwidth_figures
    set result [dict create]
    foreach corner $corners {
        set path [file join [bench_run [dict get $block folder] bandwidth $corner 3] post.log]
        set figures [need_figures [read_figures $path "bandwidth figures"] $path $bandwidth_figures]
        dict with figures {
            set least [expr {min($bw_corner_mhz, $bw_cold_high_mhz)}]
            set droop [expr {max($droop_corner_pct, $droop_cold_high_pct)}]
        }
        if {![agree $least [dict get $figures bw_mhz]]} {
            error "$path gives bw_mhz = [dict get $figures bw_mhz], not the least of its two conditions ($least)"
        }
        if {![agree $droop [dict get $figures worst_droop_pct]]} {
            error "$path gives worst_droop_pct = [dict get $figures worst_droop_pct], not the most of its two conditions ($droop)"
        }
        check_row_figure $block bandwidth.bw_mhz $corner [dict get $figures bw_mhz] $path
        dict set result $corner $figures
    }
    return $result
}

# command.log of the loop bench at each corner: the margin at the corner,
# at -40 C, 3.6 V in the fast process, and the least of them
proc ::vptdatasheet::loop_figures {block corners} {
    variable cold_high_process
    set processes [dict get $block config processes]
    set result [dict create]
    foreach corner $corners {
        set path [file join [bench_run [dict get $block folder] loop $corner 3] command.log]
        set figures [need_figures [read_figures $path "loop figures"] $path {phase_margin_corner_deg phase_margin_deg}]
        set both [list [dict get $figures phase_margin_corner_deg]]
        if {[dict exists $processes $corner] && [dict get $processes $corner] eq $cold_high_process} {
            need_figures $figures $path phase_margin_cold_high_deg
        }
        if {[dict exists $figures phase_margin_cold_high_deg]} {
            lappend both [dict get $figures phase_margin_cold_high_deg]
        }
        set least [tcl::mathfunc::min {*}$both]
        if {![agree $least [dict get $figures phase_margin_deg]]} {
            error "$path gives phase_margin_deg = [dict get $figures phase_margin_deg], not the least of its conditions ($least)"
        }
        check_row_figure $block loop.phase_margin_deg $corner [dict get $figures phase_margin_deg] $path
        dict set result $corner $figures
    }
    return $result
}

proc ::vptdatasheet::dynamics_section {block} {
    set corners [dict get $block config corners]
    set processes [dict get $block config processes]
    set bandwidth [bandwidth_figures $block $corners]
    set loop [loop_figures $block $corners]
    set rows {}
    foreach {label name} {
        "bandwidth at the corner (MHz)" bw_corner_mhz
        "droop up to 1 MHz at the corner (%)" droop_corner_pct
        "bandwidth at -40 C, 3.6 V (MHz)" bw_cold_high_mhz
        "droop up to 1 MHz at -40 C, 3.6 V (%)" droop_cold_high_pct
        "bandwidth, least of both (row bandwidth, MHz)" bw_mhz
    } {
        lappend rows [concat [list $label] [lmap corner $corners {fmt [dict get $bandwidth $corner $name]}]]
    }
    foreach {label name} {
        "phase margin at the corner (deg)" phase_margin_corner_deg
        "phase margin at -40 C, 3.6 V (deg)" phase_margin_cold_high_deg
        "phase margin, least (row loop_stability, deg)" phase_margin_deg
    } {
        set row [list $label]
        foreach corner $corners {
            if {[dict exists $loop $corner $name]} {
                lappend row [fmt [dict get $loop $corner $name]]
            } else {
                set process [expr {[dict exists $processes $corner] ? [dict get $processes $corner] : "other"}]
                lappend row "not run ($process process)"
            }
        }
        lappend rows $row
    }
    set text "
Bandwidth and loop stability
----------------------------

The bandwidth bench steps Ix from zero to 5 % of full scale after a supply ramp, with Iy at full scale and code 3, and takes the frequency response of pmon from the step. It runs at the corner's own supply and temperature and again at -40 C, 3.6 V in the corner's process, and the bandwidth row judges the lower of the two. The droop is how far the response falls below its low-frequency value up to 1 MHz. The loop bench breaks the s2 servo of each squarer and the low-voltage diode loop of each side of each buffer over the input plane, and the comparator's input loop, and its row judges the least phase margin. In the fast process it runs again at -40 C, 3.6 V. The bandwidth is taken about Ix = 0. It is lower toward the ends of the Ix range, and with Ix at -FS and Iy at +FS it falls below 5 MHz at fast_hot and fast_hot_low. Figures from the bandwidth and loop runs of the block run ([block_tag $block]):

"
    append text [list_table [list Figure {*}$corners] $rows]
    return $text
}
