#!/usr/bin/env tclsh
# Figures from the bench data that a deck wrote into its run folder.

set here [file dirname [file normalize [info script]]]
source [file join $here files.tcl]
source [file join $here measure.tcl]
namespace import ::vptmeasure::*

set ib 10e-6

proc run_dir {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

proc data {name ncols} {
    read_table [file join [run_dir] $name] $ncols
}

# Rows of a step-counter sweep (step first) after its settling steps, which
# hold the first input while ngspice's first solution settles.
set settling 5
proc swept {name} {
    set rows {}
    foreach row [data $name 4] {
        if {[lindex $row 0] >= $::settling} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "$name has no row after its $::settling settling steps"
    }
    return $rows
}

proc code_of {} {
    if {![info exists ::env(SIGNOFF_CODE)]} {
        error "SIGNOFF_CODE is not set"
    }
    set code $::env(SIGNOFF_CODE)
    if {![string is double -strict $code] || $code != round($code)} {
        error "SIGNOFF_CODE is not a whole number: $code"
    }
    return [expr {int(round($code))}]
}

proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

# ix ipmon from a nested sweep, Ix inner and Iy outer, nine points each
# from -FS to +FS
proc grid_error {name code} {
    set fs [expr {(1 + $code) * $::ib}]
    set table [data $name 2]
    if {[llength $table] != 81} {
        error "expected 81 points, read [llength $table]"
    }
    set rows {}
    set n 0
    foreach row $table {
        lassign $row ix ipmon
        set want [expr {$fs * (($n % 9) - 4) / 4.0}]
        if {abs($ix - $want) > 1e-3 * $fs} {
            error "point $n has Ix $ix, expected $want"
        }
        set iy [expr {$fs * (($n / 9) - 4) / 4.0}]
        lappend rows [list $ix $iy $ipmon]
        incr n
    }
    product_error_pct $rows $code
}

proc do_sweep {} {
    figure product_error_pct [grid_error sweep.txt [code_of]]
}

# the core alone sees the inputs already divided by 1 + m
proc do_core {} {
    figure product_error_pct [grid_error core_sweep.txt 0]
}

proc full_scale {} {
    expr {(1 + [code_of]) * $::ib}
}

proc vdd_of {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# trip_forward.txt, trip_reverse.txt: step ix step flag, one row per step
proc do_trip {} {
    set fs [full_scale]
    set level [expr {[vdd_of] / 2.0}]
    set forward [swept trip_forward.txt]
    set reverse [swept trip_reverse.txt]
    set fx [column $forward 1]
    set fy [column $forward 3]
    set rx [column $reverse 1]
    set ry [column $reverse 3]
    figure trip_pct [trip_pct $fx $fy $level $fs]
    figure hysteresis_pct [hysteresis_pct $fx $fy $rx $ry $level $fs]
}

# trip_low.txt at 2.7 V, trip_high.txt at 3.6 V: step ix step flag
proc do_supply {} {
    set fs [full_scale]
    set low [swept trip_low.txt]
    set high [swept trip_high.txt]
    set tlow [trip_pct [column $low 1] [column $low 3] 1.35 $fs]
    set thigh [trip_pct [column $high 1] [column $high 3] 1.8 $fs]
    figure trip_low_pct $tlow
    figure trip_high_pct $thigh
    figure trip_shift_pct [expr {abs($thigh - $tlow)}]
}

# bandwidth_CONDITION.txt: time vdd i(vpmon), a step of Ix from zero to 5 %
# of full scale at 12 us with Iy at full scale, at the corner and at -40 C,
# 3.6 V. The settled step must be the product's (within a quarter), and
# pmon before it near zero, or the run did not settle into the block's own
# state.
set bandwidth_step_at 12.0005e-6
set bandwidth_stop 18e-6

proc step_response {rows code vdd} {
    set last [lindex $rows end]
    if {abs([lindex $last 0] - $::bandwidth_stop) > 1e-9} {
        error [format "the record ends at %.4g s, not at %.4g s" [lindex $last 0] $::bandwidth_stop]
    }
    if {abs([lindex $last 1] - $vdd) > 1e-3} {
        error "the record ends with vdd at [lindex $last 1] V, not $vdd V"
    }
    set fs [expr {(1 + $code) * $::ib}]
    set before ""
    foreach row $rows {
        if {[lindex $row 0] < $::bandwidth_step_at} {
            set before [lindex $row 2]
        }
    }
    if {$before eq ""} {
        error "no sample before the step"
    }
    if {abs($before) > 0.02 * $::ib} {
        error [format "pmon reads %.3g A at zero Ix, not the block's settled state" $before]
    }
    set want [expr {0.05 * $fs / (5.0 * (1 + $code))}]
    set got [expr {abs([lindex $last 2] - $before)}]
    if {abs($got / $want - 1.0) > 0.25} {
        error [format "the step moved pmon by %.3g A, where the product asks %.3g A" $got $want]
    }
    set freqs {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend freqs [expr {10.0 ** (4.0 + $i / 40.0)}]
    }
    set mags [step_gain [column $rows 0] [column $rows 2] $::bandwidth_step_at $freqs]
    list [expr {[bw_hz $freqs $mags] / 1e6}] [droop_pct $freqs $mags 1e6]
}

proc do_bandwidth {} {
    set code [code_of]
    set temperatures [case_temperatures [slurp [file join [run_dir] run.log]] bandwidth]
    set least ""
    set droop 0.0
    foreach {condition vdd temp} [list corner [vdd_of] [need_env SIGNOFF_TEMP] cold_high 3.6 -40] {
        if {![dict exists $temperatures $condition]} {
            error "case $condition is not in the log"
        }
        if {abs([dict get $temperatures $condition] - $temp) > 0.01} {
            error "case $condition ran at [dict get $temperatures $condition] C, not $temp C"
        }
        if {[catch {step_response [data bandwidth_$condition.txt 3] $code $vdd} result]} {
            error "bandwidth_$condition.txt: $result"
        }
        lassign $result mhz pct
        figure bw_${condition}_mhz $mhz
        figure droop_${condition}_pct $pct
        if {$least eq "" || $mhz < $least} {
            set least $mhz
        }
        set droop [expr {max($droop, $pct)}]
    }
    figure bw_mhz $least
    figure worst_droop_pct $droop
}

# Flag of one point {ix iy flag}, inputs in full scales: 1 where it is
# wrong, 0 where it is right, "" where the product lies inside the trip
# window and either level is allowed. The flag must be high from the top
# of the window (60 %) up and low for every negative product, and counts
# as high above 90 % and low below 10 % of vdd.
proc flag_wrong {point vdd} {
    lassign $point ix iy flag
    set product [expr {$ix * $iy}]
    if {$product >= 0.6} {
        return [expr {$flag < 0.9 * $vdd}]
    }
    if {$product <= 0} {
        return [expr {$flag > 0.1 * $vdd}]
    }
    return ""
}

# Count of wrong points and the one furthest from the trip point
proc overload_verdict {points vdd} {
    set count 0
    set worst ""
    foreach point $points {
        if {[flag_wrong $point $vdd] ne "1"} {
            continue
        }
        incr count
        lassign $point ix iy
        set distance [expr {abs($ix * $iy - 0.5)}]
        if {$worst eq "" || $distance > $best} {
            set worst $point
            set best $distance
        }
    }
    list $count $worst
}

# overload_{ix,iy}_{pp,mm}.txt: one input swept from 0.6 FS to 2 FS (or
# both negative) with the other at FS, swept input and flag.
# overload_{mp,pm}.txt: Ix inner and Iy outer over one quadrant of negative
# product, five points each, ix and flag.
proc do_overload {} {
    set fs [full_scale]
    set vdd [vdd_of]
    set points {}
    foreach {name axis sign} {ix_pp ix 1 iy_pp iy 1 ix_mm ix -1 iy_mm iy -1} {
        set table [data overload_$name.txt 2]
        set swept [column $table 0]
        if {abs([lindex $swept 0] - 0.6 * $sign * $fs) > 1e-3 * $fs
                || abs([lindex $swept end] - 2 * $sign * $fs) > 1e-3 * $fs} {
            error [format "overload_%s.txt runs from %.3g FS to %.3g FS, not from 0.6 FS to 2 FS" \
                $name [expr {[lindex $swept 0] / $fs}] [expr {[lindex $swept end] / $fs}]]
        }
        set first ""
        foreach row $table {
            lassign $row value flag
            if {$axis eq "ix"} {
                set point [list [expr {$value / $fs}] $sign $flag]
            } else {
                set point [list $sign [expr {$value / $fs}] $flag]
            }
            if {$first eq "" && [flag_wrong $point $vdd] eq "1"} {
                set first $point
                puts [format "first wrong point of the %s sweep: Ix %.2f FS, Iy %.2f FS, flag %.3f V" \
                    $name {*}$point]
            }
            lappend points $point
        }
    }
    foreach {name ixlow iylow} {mp -1 0 pm 0 -1} {
        set table [data overload_$name.txt 2]
        if {[llength $table] != 25} {
            error "overload_$name.txt holds [llength $table] points, expected 25"
        }
        set n 0
        foreach row $table {
            lassign $row ix flag
            set want [expr {$ixlow + ($n % 5) / 4.0}]
            if {abs($ix / $fs - $want) > 1e-3} {
                error "overload_$name.txt point $n has Ix $ix, expected $want FS"
            }
            lappend points [list $want [expr {$iylow + ($n / 5) / 4.0}] $flag]
            incr n
        }
    }

    lassign [overload_verdict $points $vdd] count worst
    figure wrong_flag_points $count
    if {$worst ne ""} {
        lassign $worst ix iy flag
        puts [format "worst point: Ix %.2f FS, Iy %.2f FS, product %.0f %%, flag %.3f V, %s expected" \
            $ix $iy [expr {100 * $ix * $iy}] $flag [expr {$ix * $iy > 0 ? "high" : "low"}]]
    }
}

# powerup_tran_CASE.txt: time and the nodes after a supply ramp to 30 us;
# powerup_dc_CASE.txt: one row, a scale and the same nodes at DC. A case
# mismatches when a node differs from its DC value by more than 10 mV,
# still moves by more than that over the last 5 us, or the flag after the
# ramp or at DC is not at the level the product asks for.
set powerup_nodes {flag s1 s2s s2d es ed}
set powerup_cases {zero 0 0 pp 1 1 pm 1 -1 mp -1 1 mm -1 -1}

proc powerup_case {name sx sy vdd} {
    set tran [data powerup_tran_$name.txt 7]
    set dc [data powerup_dc_$name.txt 7]
    if {[llength $dc] != 1} {
        error "powerup_dc_$name.txt holds [llength $dc] rows, expected one"
    }
    set final [lindex $tran end]
    if {[lindex $final 0] < 29.9e-6} {
        error [format "powerup_tran_%s.txt ends at %.3g us, before 30 us" $name [expr {[lindex $final 0] * 1e6}]]
    }
    set earlier ""
    foreach row $tran {
        if {[lindex $row 0] <= 25e-6} {
            set earlier $row
        }
    }
    if {$earlier eq ""} {
        error "powerup_tran_$name.txt has no point before 25 us"
    }

    set worst -1.0
    set worst_node ""
    set drift 0.0
    set column 1
    foreach node $::powerup_nodes {
        set difference [expr {abs([lindex $final $column] - [lindex $dc 0 $column])}]
        if {$difference > $worst} {
            set worst $difference
            set worst_node $node
        }
        set drift [expr {max($drift, abs([lindex $final $column] - [lindex $earlier $column]))}]
        incr column
    }

    set high [expr {$sx * $sy > 0}]
    set flags [list [lindex $final 1] [lindex $dc 0 1]]
    set flag_ok 1
    foreach flag $flags {
        if {$high ? $flag < 0.9 * $vdd : $flag > 0.1 * $vdd} {
            set flag_ok 0
        }
    }
    set mismatch [expr {$worst > 10e-3 || $drift > 10e-3 || !$flag_ok}]
    puts [format "%s: largest difference %.3f mV (%s), drift %.3f mV, flag %.3f V after the ramp and %.3f V at DC, %s expected%s" \
        $name [expr {$worst * 1e3}] $worst_node [expr {$drift * 1e3}] {*}$flags \
        [expr {$high ? "high" : "low"}] [expr {$mismatch ? ", mismatch" : ""}]]
    list $worst $mismatch
}

proc do_powerup {} {
    set vdd [vdd_of]
    full_scale
    set largest 0.0
    set count 0
    foreach {name sx sy} $::powerup_cases {
        lassign [powerup_case $name $sx $sy $vdd] worst mismatch
        set largest [expr {max($largest, $worst)}]
        incr count $mismatch
    }
    figure max_difference_mv [expr {$largest * 1e3}]
    figure mismatched_states $count
}

# code_change.txt: time, flag, i(vpmon), code1 and code0. pmon carries a
# fifth of the product, as in the sweep. The change is taken where code1
# falls through vdd/2, and the settled product is the mean of the last 0.5 us.
proc do_code_change {} {
    set vdd [vdd_of]
    set table [data code_change.txt 5]
    set times [column $table 0]
    set flags [column $table 1]
    set products {}
    foreach value [column $table 2] {
        lappend products [expr {500.0 * $value / $::ib}]
    }
    set level [expr {$vdd / 2.0}]

    set edges [crossings $times [column $table 3] $level]
    if {[llength $edges] != 1 || [lindex $edges 0 1] ne "fall"} {
        error "code1 does not fall exactly once: $edges"
    }
    set step [lindex $edges 0 0]
    if {[worst_min [column $table 4]] < 0.9 * $vdd} {
        error "code0 leaves vdd, so the code does not go from 3 to 1"
    }
    set end [lindex $times end]
    if {$end - $step < 1e-6} {
        error "the run ends [expr {($end - $step) * 1e9}] ns after the change, under 1 us"
    }

    set before ""
    set peak ""
    set settled {}
    foreach time $times flag $flags product $products {
        if {$time <= $step} {
            set before $product
            if {$flag > $level} {
                error "flag high before the code change, at $time s"
            }
        } else {
            if {$peak eq "" || $product > $peak} {
                set peak $product
            }
            if {$time >= $end - 0.5e-6} {
                lappend settled $product
            }
        }
    }
    set after [expr {[tcl::mathop::+ {*}$settled] / [llength $settled]}]

    # high time of the flag after the change
    set width 0.0
    set pulses 0
    set rise ""
    foreach edge [crossings $times $flags $level] {
        lassign $edge time direction
        if {$time <= $step} {
            continue
        }
        if {$direction eq "rise"} {
            set rise $time
            incr pulses
        } elseif {$rise ne ""} {
            set width [expr {$width + $time - $rise}]
            set rise ""
        }
    }
    if {$rise ne ""} {
        error "flag still high at the end of the run"
    }

    figure product_before_pct $before
    figure product_after_pct $after
    figure peak_product_pct $peak
    figure overshoot_pct [expr {$peak - $after}]
    figure flag_pulses $pulses
    figure flag_pulse_ns [expr {$width * 1e9}]
}

# Reference-good leg. reference_CONDITION_RUN.txt holds time, vdd, flag and
# the leg's output lowref for the runs good (10 uA iref, zero inputs), open
# (open pin, zero inputs) and open_full (open pin, both inputs at full
# scale), each a supply ramp and 30 us long. reference_CONDITION_sweep.txt
# holds the DC sweep of the take-back from zero to 10 uA with zero inputs:
# take-back, vdd, flag and lowref.
set reference_conditions {corner cold_high hot_low}

# Supply and temperature of each condition: the corner's own, then the two
# that the deck sets itself
proc reference_settings {vdd temp} {
    dict create corner [list $vdd $temp] cold_high {3.6 -40} hot_low {2.7 125}
}

# 1 where the flag in the window from..to is not at the wanted level, 0
# where it is. High is above 90 % and low below 10 % of vdd everywhere in
# the window.
proc state_wrong {rows from to want vdd} {
    set flags {}
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            lappend flags [lindex $row 2]
        }
    }
    if {[llength $flags] < 2} {
        error [format "under two points from %.3g us to %.3g us" [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    switch -- $want {
        high {return [expr {[worst_min $flags] < 0.9 * $vdd}]}
        low {return [expr {[worst_max $flags] > 0.1 * $vdd}]}
    }
    error "wanted level must be high or low, not $want"
}

# Pin current in uA where the given column of the sweep rises through
# vdd/2 as the pin current falls. It must rise exactly once and never fall.
proc sweep_crossing {rows index vdd} {
    set pins [lmap row $rows {expr {10e-6 - [lindex $row 0]}}]
    set edges [crossings $pins [column $rows $index] [expr {$vdd / 2.0}]]
    if {[llength $edges] != 1 || [lindex $edges 0 1] ne "rise"} {
        set found [lmap edge $edges {format "%s at %.3f uA" [lindex $edge 1] [expr {[lindex $edge 0] * 1e6}]}]
        error "expected one rise on the way down, found [llength $edges] edges: [join $found {, }]"
    }
    expr {[lindex $edges 0 0] * 1e6}
}

# Temperature of the first analysis after each "BENCH case" line of the
# ngspice log
proc case_temperatures {log {bench reference}} {
    set temperatures [dict create]
    set case ""
    foreach line [split $log "\n"] {
        if {[regexp "^$bench case (\\S+)\\s*\$" $line -> name]} {
            if {$case ne ""} {
                error "case $case ran no analysis"
            }
            if {[dict exists $temperatures $name]} {
                error "case $name ran twice"
            }
            set case $name
        } elseif {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp] && $case ne ""} {
            if {![string is double -strict $temp]} {
                error "case $case has a garbled temperature: $temp"
            }
            dict set temperatures $case $temp
            set case ""
        }
    }
    if {$case ne ""} {
        error "case $case ran no analysis"
    }
    return $temperatures
}

proc do_reference {} {
    set settings [reference_settings [vdd_of] [need_env SIGNOFF_TEMP]]
    set temperatures [case_temperatures [slurp [file join [run_dir] run.log]]]

    # every run at its own supply and temperature
    set runs [dict create]
    foreach condition $::reference_conditions {
        lassign [dict get $settings $condition] vdd temp
        foreach {run stop} {good 30e-6 open 30e-6 open_full 30e-6 sweep 10e-6} {
            set case ${condition}_$run
            if {![dict exists $temperatures $case]} {
                error "case $case is not in the log"
            }
            if {abs([dict get $temperatures $case] - $temp) > 0.01} {
                error "case $case ran at [dict get $temperatures $case] C, not $temp C"
            }
            set rows [data reference_$case.txt 4]
            set last [lindex $rows end]
            if {abs([lindex $last 0] - $stop) > 0.01 * $stop} {
                error [format "reference_%s.txt ends at %.3g, not at %.3g" $case [lindex $last 0] $stop]
            }
            if {abs([lindex $last 1] - $vdd) > 1e-3} {
                error "case $case ends with vdd at [lindex $last 1] V, not $vdd V"
            }
            dict set runs $case $rows
        }
    }

    set count 0
    foreach condition $::reference_conditions {
        set vdd [lindex [dict get $settings $condition] 0]
        foreach {run label want} {
                good "good iref, zero inputs" low
                open "open iref, zero inputs" high
                open_full "open iref, full-scale inputs" high} {
            set wrong [state_wrong [dict get $runs ${condition}_$run] 25e-6 30e-6 $want $vdd]
            incr count $wrong
            puts [format "%s at %s V: %s, flag %s expected%s" $condition $vdd $label $want \
                [expr {$wrong ? ", wrong" : ""}]]
        }
    }
    figure wrong_states $count

    # the leg's output and the flag against the pin current
    foreach condition $::reference_conditions {
        set vdd [lindex [dict get $settings $condition] 0]
        set sweep [dict get $runs ${condition}_sweep]
        set suffix [expr {$condition eq "corner" ? "" : "_$condition"}]
        figure threshold${suffix}_ua [sweep_crossing $sweep 3 $vdd]
        figure flag_rise${suffix}_ua [sweep_crossing $sweep 2 $vdd]
    }
}

# THD and fundamental of i(vpmon) from ngspice's fourier report in the log.
# The fundamental must be at freq and near the fifth-scale full-scale
# product (IB/5), so that a run whose pmon is dead or at the wrong scale
# fails instead of reading a THD.
proc thd_from_log {text freq} {
    set lines [split $text "\n"]
    set heads [lsearch -all -regexp $lines {^Fourier analysis for i\(vpmon\):}]
    if {[llength $heads] != 1} {
        error "expected one fourier report of i(vpmon) in the log, found [llength $heads]"
    }
    set rest [lrange $lines [expr {[lindex $heads 0] + 1}] end]
    if {![regexp {^\s*No\. Harmonics: (\d+), THD: (\S+) %} [lindex $rest 0] -> count thd]
            || ![string is double -strict $thd] || [catch {expr {$thd >= 0 && $thd < Inf}} finite] || !$finite} {
        error "no THD in the fourier report: [string trim [lindex $rest 0]]"
    }
    set fundamental ""
    foreach line $rest {
        if {[regexp {^\s*1\s+(\S+)\s+(\S+)\s} $line -> frequency magnitude]} {
            set fundamental $magnitude
            break
        }
    }
    if {$fundamental eq "" || ![string is double -strict $frequency] || ![string is double -strict $fundamental]} {
        error "no fundamental in the fourier report"
    }
    if {abs($frequency / $freq - 1) > 1e-3} {
        error "the fourier report's fundamental is at $frequency Hz, not $freq Hz"
    }
    set expected [expr {$::ib / 5.0}]
    if {abs($fundamental / $expected - 1) > 0.2} {
        error [format "the fundamental at pmon is %.4g A, more than 20 %% from %.4g A" $fundamental $expected]
    }
    list $thd $fundamental
}

proc do_thd {} {
    set freq [need_env SIGNOFF_FREQ]
    if {![string is double -strict $freq] || $freq <= 0} {
        error "SIGNOFF_FREQ is not a frequency: $freq"
    }
    lassign [thd_from_log [slurp [file join [run_dir] run.log]] $freq] thd fundamental
    figure thd_pct $thd
    figure fundamental_ua [expr {$fundamental * 1e6}]
}

# comparator_forward.txt, comparator_reverse.txt: step isink step flag, the
# comparator alone with its input sinking current from ncmp
proc do_comparator {} {
    set level [expr {[vdd_of] / 2.0}]
    set sweeps {}
    foreach direction {forward reverse} {
        set rows [swept comparator_$direction.txt]
        lappend sweeps [column $rows 1] [column $rows 3]
    }
    set rise [trip_pct {*}[lrange $sweeps 0 1] $level $::ib]
    set hysteresis [hysteresis_pct {*}$sweeps $level $::ib]
    figure rise_pct $rise
    figure fall_pct [expr {$rise - $hysteresis}]
    figure hysteresis_pct $hysteresis
}

# bias_copies.txt: iref in in ip, the currents of the NMOS and PMOS unit
# copies at 10 uA into iref
proc do_bias {} {
    set rows [data bias_copies.txt 4]
    if {[llength $rows] != 1} {
        error "bias_copies.txt holds [llength $rows] rows, expected one"
    }
    lassign [lindex $rows 0] iref ncopy - pcopy
    if {abs($iref / $::ib - 1) > 1e-6} {
        error "bias_copies.txt is at iref = $iref, not $::ib"
    }
    set worst 0.0
    foreach {name current} [list ncopy $ncopy pcopy $pcopy] {
        set error [expr {100.0 * abs($current / $::ib - 1)}]
        figure ${name}_error_pct [expr {100.0 * ($current / $::ib - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    figure copy_error_pct $worst
}

# buffer_legs.txt: unit i(ves) unit i(ved), the Norton input swept from
# -FS to +FS in steps of FS/20 (unit = Iin / FS), each leg's current sunk
# from its held error node. Each leg should sink 2k Iin / (1 + m) =
# 2k unit IB at every code, with k = 1.25.
set buffer_points 41
set buffer_gain 2.5

proc leg_errors_pct {rows} {
    if {[llength $rows] != $::buffer_points} {
        error "expected $::buffer_points points, read [llength $rows]"
    }
    set half [expr {($::buffer_points - 1) / 2}]
    set scale [expr {$::buffer_gain * $::ib}]
    set worst {0 0}
    set n 0
    foreach row $rows {
        lassign $row unit es unit_again ed
        set want [expr {double($n - $half) / $half}]
        if {abs($unit - $want) > 1e-6 || abs($unit_again - $want) > 1e-6} {
            error "point $n is at [format %.4g $unit] of full scale, expected [format %.4g $want]"
        }
        set expected [expr {$scale * $unit}]
        set index 0
        foreach leg [list $es $ed] {
            lset worst $index [expr {max([lindex $worst $index], abs($leg - $expected) / $scale * 100)}]
            incr index
        }
        incr n
    }
    return $worst
}

proc do_buffer {} {
    lassign [leg_errors_pct [data buffer_legs.txt 4]] es ed
    figure es_error_pct $es
    figure ed_error_pct $ed
    figure leg_error_pct [expr {max($es, $ed)}]
}

set command [lindex $argv 0]
if {[info commands do_$command] eq ""} {
    puts stderr "post.tcl: unknown bench '$command'"
    exit 2
}
if {[catch {do_$command} message]} {
    puts stderr "post.tcl $command: $message"
    exit 1
}
