# Measurements for the vinpowertrip benches

package require Tcl 8.6
package provide vptmeasure 1.0

namespace eval ::vptmeasure {
    namespace export read_table column product_error_pct crossings \
        trip_pct hysteresis_pct bw_hz phase_margin_deg delay_ns \
        worst_min worst_max step_gain droop_pct
}

# input checks (internal)

# Number: returns the finite double written in value. Accepts plain decimal
# notation only (no hex, no octal, no NaN, no Inf); a value that overflows
# to Inf is refused.
proc ::vptmeasure::Number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} \
              $value]} {
        return -code error "$what is not a number: \"$value\""
    }
    set d [scan $value %g]
    if {!(abs($d) < Inf)} {
        return -code error "$what is not finite: \"$value\""
    }
    return $d
}

# Positive: a finite number greater than zero.
proc ::vptmeasure::Positive {what value} {
    set d [Number $what $value]
    if {$d <= 0.0} {
        return -code error "$what must be greater than zero, got $value"
    }
    return $d
}

# Numbers: returns the list of finite doubles in values, which must hold at
# least minlen elements.
proc ::vptmeasure::Numbers {what values minlen} {
    if {![string is list $values]} {
        return -code error "$what is not a Tcl list"
    }
    set n [llength $values]
    if {$n < $minlen} {
        return -code error \
            "$what needs at least $minlen value(s), got $n"
    }
    set out {}
    set i 0
    foreach v $values {
        lappend out [Number "$what element $i" $v]
        incr i
    }
    return $out
}

# SameLength: the two lists must have the same length. whata carries the
# proc name, whatb is the bare name of the second list.
proc ::vptmeasure::SameLength {whata a whatb b} {
    if {[llength $a] != [llength $b]} {
        return -code error "$whata has [llength $a] values but $whatb has\
            [llength $b]"
    }
}

# Monotonic: xs must be strictly monotonic. want is "increasing",
# "decreasing" or "either". Returns +1 for increasing, -1 for decreasing.
proc ::vptmeasure::Monotonic {what xs want} {
    set dir [expr {[lindex $xs 1] > [lindex $xs 0] ? 1 : -1}]
    set prev [lindex $xs 0]
    set i 0
    foreach x [lrange $xs 1 end] {
        incr i
        if {($x - $prev) * $dir <= 0.0} {
            return -code error "$what is not strictly monotonic at element\
                $i ($prev then $x)"
        }
        set prev $x
    }
    if {$want eq "increasing" && $dir < 0} {
        return -code error "$what must be increasing but decreases"
    }
    if {$want eq "decreasing" && $dir > 0} {
        return -code error "$what must be decreasing but increases"
    }
    return $dir
}

# Crossings: like crossings but on checked lists of doubles, and each entry
# is {x direction i}: the crossing lies on the segment from sample i to
# sample i+1.
#
# A crossing is a change of side of the level. Samples exactly on the level
# do not change the side; a signal that touches the level and returns has
# no crossing. The crossing is interpolated on the segment from the last
# sample strictly on the old side to the next sample, which is the first
# sample on the level when the signal dwells on it.
proc ::vptmeasure::Crossings {xs ys level} {
    set result {}
    set side 0
    set last -1
    set j 0
    foreach y $ys {
        if {$y > $level} {
            set s 1
        } elseif {$y < $level} {
            set s -1
        } else {
            incr j
            continue
        }
        if {$side != 0 && $s != $side} {
            set k [expr {$last + 1}]
            set x0 [lindex $xs $last]
            set y0 [lindex $ys $last]
            set x1 [lindex $xs $k]
            set y1 [lindex $ys $k]
            set x [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            lappend result [list $x [expr {$s > 0 ? "rise" : "fall"}] $last]
        }
        set side $s
        set last $j
        incr j
    }
    return $result
}

# SingleEdge: the list of crossings of a DC sweep must start with one edge of
# kind want and hold no other. Returns the x of that edge.
proc ::vptmeasure::SingleEdge {cross want sweep} {
    if {[llength $cross] == 0} {
        return -code error "no crossing of the level in the $sweep"
    }
    lassign [lindex $cross 0] x dir
    if {$dir ne $want} {
        return -code error "the first crossing of the $sweep is a $dir\
            at $x, expected a $want (flag starts on the wrong side)"
    }
    if {[llength $cross] > 1} {
        lassign [lindex $cross 1] x2 dir2
        return -code error "fold-back: the flag has a $dir2 at $x2 after\
            the $want at $x in the $sweep"
    }
    return $x
}

# Sweep: checks a sweep axis and its signal for proc caller; returns them
# as doubles.
proc ::vptmeasure::Sweep {caller xname xs yname ys want} {
    set xs [Numbers "$caller: $xname" $xs 2]
    set ys [Numbers "$caller: $yname" $ys 2]
    SameLength "$caller: $xname" $xs $yname $ys
    Monotonic "$caller: $xname" $xs $want
    return [list $xs $ys]
}

# public procs

# read_table path ncols
#   Reads an ngspice wrdata file: whitespace-separated numbers, one row per
#   line. Blank lines are skipped. Returns a list of rows, each a list of
#   ncols doubles. Every other line must hold exactly ncols numbers.
proc ::vptmeasure::read_table {path ncols} {
    if {![regexp {^[1-9][0-9]*$} $ncols]} {
        return -code error "read_table: ncols must be a positive integer,\
            got \"$ncols\""
    }
    if {![file isfile $path]} {
        return -code error "read_table: no such file: $path"
    }
    if {[catch {open $path r} chan]} {
        return -code error "read_table: cannot open $path: $chan"
    }
    set rows {}
    set lineno 0
    try {
        while {[gets $chan line] >= 0} {
            incr lineno
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            if {[llength $fields] != $ncols} {
                return -code error "read_table: $path line $lineno:\
                    expected $ncols columns, got [llength $fields]"
            }
            set row {}
            set col 0
            foreach f $fields {
                incr col
                if {[catch {Number "column $col" $f} d]} {
                    return -code error "read_table: $path line $lineno: $d"
                }
                lappend row $d
            }
            lappend rows $row
        }
    } finally {
        close $chan
    }
    if {[llength $rows] == 0} {
        return -code error "read_table: $path holds no data rows"
    }
    return $rows
}

# column rows index
#   Returns element index (0-based) of every row as a list.
proc ::vptmeasure::column {rows index} {
    if {![regexp {^[0-9]+$} $index]} {
        return -code error "column: index must be a non-negative integer,\
            got \"$index\""
    }
    if {![string is list $rows] || [llength $rows] == 0} {
        return -code error "column: no rows"
    }
    set out {}
    set r 0
    foreach row $rows {
        if {![string is list $row] || $index >= [llength $row]} {
            return -code error "column: row $r has no column $index"
        }
        lappend out [Number "column: row $r column $index" \
                         [lindex $row $index]]
        incr r
    }
    return $out
}

# product_error_pct rows code ?ib? ?gain?
#   rows are {ix iy ipmon} in A. The expected product is
#   ix*iy/(ib*(1+code)^2) and the measured product is gain*ipmon.
#   Returns the largest |gain*ipmon - expected| over the rows, in % of ib.
proc ::vptmeasure::product_error_pct {rows code {ib 10e-6} {gain 5.0}} {
    if {![regexp {^[0-3]$} $code]} {
        return -code error "product_error_pct: code must be an integer\
            0..3, got \"$code\""
    }
    set ib [Positive "product_error_pct: ib" $ib]
    set gain [Positive "product_error_pct: gain" $gain]
    if {![string is list $rows] || [llength $rows] == 0} {
        return -code error "product_error_pct: no rows"
    }
    set scale [expr {$ib * (1 + $code) ** 2}]
    set worst -1.0
    set r 0
    foreach row $rows {
        if {![string is list $row] || [llength $row] != 3} {
            return -code error "product_error_pct: row $r must be\
                {ix iy ipmon}, got \"$row\""
        }
        lassign [Numbers "product_error_pct: row $r" $row 3] ix iy ipmon
        set expected [expr {$ix * $iy / $scale}]
        set err [expr {abs($gain * $ipmon - $expected) / $ib * 100.0}]
        if {$err > $worst} {
            set worst $err
        }
        incr r
    }
    return $worst
}

# crossings xs ys level
#   Returns the list of {x direction} where the piecewise-linear y(x)
#   crosses level, in sample order. direction is "rise" when y goes from
#   below to above the level in sample order, "fall" otherwise; x is
#   linearly interpolated. xs must be strictly monotonic (either way).
#   Returns an empty list when y never crosses the level.
proc ::vptmeasure::crossings {xs ys level} {
    lassign [Sweep crossings xs $xs ys $ys either] xs ys
    set level [Number "crossings: level" $level]
    set out {}
    foreach c [Crossings $xs $ys $level] {
        lappend out [lrange $c 0 1]
    }
    return $out
}

# trip_pct xs flags level fs
#   Forward DC sweep (xs increasing) of the flag voltage. Returns 100*x/fs
#   at the rising crossing of level. The flag must start below the level,
#   rise once and stay up: a fall after the rise (fold-back), a fall before
#   it, or no rise at all is an error.
proc ::vptmeasure::trip_pct {xs flags level fs} {
    lassign [Sweep trip_pct xs $xs flags $flags increasing] xs flags
    set level [Number "trip_pct: level" $level]
    set fs [Positive "trip_pct: fs" $fs]
    if {[catch {SingleEdge [Crossings $xs $flags $level] rise \
                    "forward sweep"} x]} {
        return -code error "trip_pct: $x"
    }
    return [expr {100.0 * $x / $fs}]
}

# hysteresis_pct fxs fflags rxs rflags level fs
#   Rising crossing of the forward sweep (fxs increasing, checked as in
#   trip_pct) minus the falling crossing of the reverse sweep (rxs
#   decreasing; the flag must start above the level, fall once and stay
#   down), in % of fs. A negative result is an error.
proc ::vptmeasure::hysteresis_pct {fxs fflags rxs rflags level fs} {
    lassign [Sweep hysteresis_pct fxs $fxs fflags $fflags increasing] \
        fxs fflags
    lassign [Sweep hysteresis_pct rxs $rxs rflags $rflags decreasing] \
        rxs rflags
    set level [Number "hysteresis_pct: level" $level]
    set fs [Positive "hysteresis_pct: fs" $fs]
    if {[catch {SingleEdge [Crossings $fxs $fflags $level] rise \
                    "forward sweep"} xrise]} {
        return -code error "hysteresis_pct: $xrise"
    }
    if {[catch {SingleEdge [Crossings $rxs $rflags $level] fall \
                    "reverse sweep"} xfall]} {
        return -code error "hysteresis_pct: $xfall"
    }
    set h [expr {100.0 * ($xrise - $xfall) / $fs}]
    if {$h < 0.0} {
        return -code error "hysteresis_pct: the falling crossing ($xfall)\
            is above the rising crossing ($xrise); hysteresis $h % is\
            negative"
    }
    return $h
}

# bw_hz freqs mags
#   -3 dB frequency (magnitude 1/sqrt(2) of the one at the lowest
#   frequency) of linear magnitudes mags over increasing freqs. The first
#   falling crossing is interpolated with dB linear in log10(f).
proc ::vptmeasure::bw_hz {freqs mags} {
    lassign [Sweep bw_hz freqs $freqs mags $mags increasing] freqs mags
    set lf {}
    foreach f $freqs {
        if {$f <= 0.0} {
            return -code error "bw_hz: frequency $f is not positive"
        }
        lappend lf [expr {log10($f)}]
    }
    set db {}
    foreach m $mags {
        if {$m <= 0.0} {
            return -code error "bw_hz: magnitude $m is not positive"
        }
        lappend db [expr {20.0 * log10($m)}]
    }
    set level [expr {[lindex $db 0] - 10.0 * log10(2.0)}]
    set cross [Crossings $lf $db $level]
    if {[llength $cross] == 0} {
        return -code error "bw_hz: the magnitude never drops 3 dB below\
            its value at [lindex $freqs 0] Hz"
    }
    # The first crossing is a fall: the first sample lies above the level.
    return [expr {10.0 ** [lindex $cross 0 0]}]
}

# phase_margin_deg freqs re im
#   T = re + j*im is the return ratio over increasing freqs, positive at
#   the lowest frequency. The phase is unwrapped from the lowest frequency.
#   At the first frequency where |T| falls through 1 (dB linear in
#   log10(f)), returns 180 + the unwrapped phase in degrees (phase linear
#   in log10(f)).
proc ::vptmeasure::phase_margin_deg {freqs re im} {
    lassign [Sweep phase_margin_deg freqs $freqs re $re increasing] \
        freqs re
    set im [Numbers "phase_margin_deg: im" $im 2]
    SameLength "phase_margin_deg: re" $re im $im
    set pi [expr {acos(-1.0)}]
    set lf {}
    set db {}
    set ph {}
    set prev {}
    foreach f $freqs a $re b $im {
        if {$f <= 0.0} {
            return -code error "phase_margin_deg: frequency $f is not\
                positive"
        }
        set m [expr {hypot($a, $b)}]
        if {$m == 0.0} {
            return -code error "phase_margin_deg: |T| is zero at $f Hz"
        }
        set p [expr {atan2($b, $a)}]
        if {$prev ne ""} {
            set p [expr {$p + 2.0 * $pi * round(($prev - $p) / (2.0 * $pi))}]
        }
        set prev $p
        lappend lf [expr {log10($f)}]
        lappend db [expr {20.0 * log10($m)}]
        lappend ph $p
    }
    if {[lindex $re 0] <= 0.0} {
        return -code error "phase_margin_deg: Re(T) is not positive at the\
            lowest frequency ([lindex $freqs 0] Hz): the return ratio has\
            the wrong sign or the sweep starts too high"
    }
    if {[lindex $db 0] <= 0.0} {
        return -code error "phase_margin_deg: |T| is not above 1 at the\
            lowest frequency ([lindex $freqs 0] Hz)"
    }
    set cross [Crossings $lf $db 0.0]
    if {[llength $cross] == 0} {
        return -code error "phase_margin_deg: |T| never falls through 1"
    }
    lassign [lindex $cross 0] xc dir i
    set k [expr {$i + 1}]
    set x0 [lindex $lf $i]
    set x1 [lindex $lf $k]
    set p0 [lindex $ph $i]
    set p1 [lindex $ph $k]
    set p [expr {$p0 + ($xc - $x0) * ($p1 - $p0) / ($x1 - $x0)}]
    return [expr {180.0 + $p * 180.0 / $pi}]
}

# delay_ns times vs level t0
#   Time from t0 to the first rising crossing of level by v after t0, in
#   ns. t0 must lie inside the time range and v must be below the level at
#   t0 (linearly interpolated).
proc ::vptmeasure::delay_ns {times vs level t0} {
    lassign [Sweep delay_ns times $times vs $vs increasing] times vs
    set level [Number "delay_ns: level" $level]
    set t0 [Number "delay_ns: t0" $t0]
    if {$t0 < [lindex $times 0] || $t0 >= [lindex $times end]} {
        return -code error "delay_ns: t0 = $t0 is outside the time range\
            [lindex $times 0] .. [lindex $times end]"
    }
    set i 0
    while {[lindex $times [expr {$i + 1}]] <= $t0} {
        incr i
    }
    set ta [lindex $times $i]
    set tb [lindex $times [expr {$i + 1}]]
    set va [lindex $vs $i]
    set vb [lindex $vs [expr {$i + 1}]]
    set v0 [expr {$va + ($t0 - $ta) * ($vb - $va) / ($tb - $ta)}]
    if {$v0 >= $level} {
        return -code error "delay_ns: v = $v0 at t0 = $t0 is already at or\
            above the level $level"
    }
    foreach c [Crossings $times $vs $level] {
        lassign $c t dir
        if {$dir eq "rise" && $t > $t0} {
            return [expr {($t - $t0) * 1e9}]
        }
    }
    return -code error "delay_ns: no rising crossing of $level after\
        t0 = $t0"
}

# worst_min values
#   The smallest number of a non-empty list.
proc ::vptmeasure::worst_min {values} {
    set values [Numbers "worst_min: values" $values 1]
    return [tcl::mathfunc::min {*}$values]
}

# worst_max values
#   The largest number of a non-empty list.
proc ::vptmeasure::worst_max {values} {
    set values [Numbers "worst_max: values" $values 1]
    return [tcl::mathfunc::max {*}$values]
}

# step_gain times values t0 freqs
#   Frequency response |H(f)| at each of freqs from the response values(t)
#   to a step applied at t0, normalised to the settled step, so that
#   |H| -> 1 at low frequency:
#       s(t) = (v(t) - v(t0)) / (v_end - v(t0))
#       H(f) = 1 + j 2 pi f * integral from t0 of (s(t) - 1) exp(-j 2 pi f (t - t0)) dt
#   v(t0) is interpolated, v_end is the mean of the last tenth of the record
#   after t0, and the integral is trapezoidal over the samples. The record
#   must have settled: the means of the last two tenths must agree within
#   1 % of the step.
proc ::vptmeasure::step_gain {times values t0 freqs} {
    lassign [Sweep step_gain times $times values $values increasing] times values
    set t0 [Number "step_gain: t0" $t0]
    set freqs [Numbers "step_gain: freqs" $freqs 1]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 <= $first || $t0 >= $last} {
        return -code error "step_gain: t0 = $t0 lies outside the record"
    }

    # value at t0, then the samples after it with t0 first
    set after [list [list $t0 0.0]]
    set prev_t ""
    foreach t $times v $values {
        if {$t <= $t0} {
            set prev_t $t
            set prev_v $v
            continue
        }
        if {[llength $after] == 1} {
            lset after 0 1 [expr {$prev_v + ($v - $prev_v) * ($t0 - $prev_t) / ($t - $prev_t)}]
        }
        lappend after [list $t $v]
    }
    set base [lindex $after 0 1]
    set span [expr {$last - $t0}]

    set tails {0.0 0.0}
    set counts {0 0}
    foreach sample $after {
        lassign $sample t v
        if {$t >= $t0 + 0.9 * $span} {
            lset tails 1 [expr {[lindex $tails 1] + $v}]
            lset counts 1 [expr {[lindex $counts 1] + 1}]
        } elseif {$t >= $t0 + 0.8 * $span} {
            lset tails 0 [expr {[lindex $tails 0] + $v}]
            lset counts 0 [expr {[lindex $counts 0] + 1}]
        }
    }
    if {[lindex $counts 0] == 0 || [lindex $counts 1] == 0} {
        return -code error "step_gain: too few samples at the end of the record"
    }
    set end [expr {[lindex $tails 1] / [lindex $counts 1]}]
    set before [expr {[lindex $tails 0] / [lindex $counts 0]}]
    set step [expr {$end - $base}]
    if {$step == 0.0} {
        return -code error "step_gain: the response does not move"
    }
    if {abs($end - $before) > 0.01 * abs($step)} {
        return -code error [format "step_gain: not settled, the last two tenths\
            differ by %.3g %% of the step" [expr {100.0 * abs($end - $before) / abs($step)}]]
    }

    set pi [expr {acos(-1.0)}]
    set mags {}
    foreach f $freqs {
        if {$f <= 0.0} {
            return -code error "step_gain: frequency $f is not positive"
        }
        set w [expr {2.0 * $pi * $f}]
        set re 0.0
        set im 0.0
        set pt ""
        foreach sample $after {
            lassign $sample t v
            set e [expr {($v - $base) / $step - 1.0}]
            set c [expr {$e * cos($w * ($t - $t0))}]
            set d [expr {-$e * sin($w * ($t - $t0))}]
            if {$pt ne ""} {
                set re [expr {$re + 0.5 * ($c + $pc) * ($t - $pt)}]
                set im [expr {$im + 0.5 * ($d + $pd) * ($t - $pt)}]
            }
            set pt $t
            set pc $c
            set pd $d
        }
        # H = 1 + j w (re + j im)
        lappend mags [expr {hypot(1.0 - $w * $im, $w * $re)}]
    }
    return $mags
}

# droop_pct freqs mags fmax
#   How far the magnitude falls below its value at the lowest frequency, in
#   per cent, up to fmax: 100 (1 - min(mags up to fmax) / mags(first)).
proc ::vptmeasure::droop_pct {freqs mags fmax} {
    lassign [Sweep droop_pct freqs $freqs mags $mags increasing] freqs mags
    set fmax [Number "droop_pct: fmax" $fmax]
    set first [lindex $mags 0]
    if {$first <= 0.0} {
        return -code error "droop_pct: magnitude $first is not positive"
    }
    if {[lindex $freqs 0] > $fmax} {
        return -code error "droop_pct: no frequency at or below $fmax"
    }
    set least $first
    foreach f $freqs m $mags {
        if {$f <= $fmax} {
            set least [expr {min($least, $m)}]
        }
    }
    return [expr {100.0 * (1.0 - $least / $first)}]
}
