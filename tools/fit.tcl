# Fits and spectra for the behavioural model of vinpowertrip

package require Tcl 8.6

namespace eval ::vptfit {
    namespace export solve_linear least_squares poly_terms poly_fit poly_eval \
        line_fit interpolate decision_fit fold_offsets second_pole tau_from_bw \
        thd_pct limited floored gain_fit rise_fit
}

proc ::vptfit::Finite {what value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        return -code error "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

# Gaussian elimination with partial pivoting; matrix is a list of rows.
proc ::vptfit::solve_linear {matrix rhs} {
    set n [llength $rhs]
    if {[llength $matrix] != $n} {
        return -code error "solve_linear: [llength $matrix] rows for $n unknowns"
    }
    set rows {}
    foreach row $matrix value $rhs {
        if {[llength $row] != $n} {
            return -code error "solve_linear: a row holds [llength $row] of $n columns"
        }
        lappend rows [list {*}$row $value]
    }
    set scale 0.0
    foreach row $rows {
        foreach value [lrange $row 0 end-1] {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        return -code error "solve_linear: the matrix is zero"
    }

    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $col]) > abs([lindex $rows $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $rows $pivot $col]) < 1e-12 * $scale} {
            return -code error "solve_linear: the matrix is singular at column $col"
        }
        set top [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $col]
        lset rows $col $top
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $rows $r $col] / [lindex $top $col]}]
            if {$factor == 0.0} {
                continue
            }
            set row [lindex $rows $r]
            for {set c $col} {$c <= $n} {incr c} {
                lset row $c [expr {[lindex $row $c] - $factor * [lindex $top $c]}]
            }
            lset rows $r $row
        }
    }

    set solution [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $rows $r $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set sum [expr {$sum - [lindex $rows $r $c] * [lindex $solution $c]}]
        }
        lset solution $r [expr {$sum / [lindex $rows $r $r]}]
    }
    return $solution
}

# Least squares through the normal equations; each row of design holds the
# basis functions at one point.
proc ::vptfit::least_squares {design values} {
    if {[llength $design] != [llength $values]} {
        return -code error "least_squares: [llength $design] points but [llength $values] values"
    }
    set n [llength [lindex $design 0]]
    if {[llength $design] < $n} {
        return -code error "least_squares: [llength $design] points for $n unknowns"
    }
    set normal {}
    set rhs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend normal [lrepeat $n 0.0]
        lappend rhs 0.0
    }
    foreach row $design value $values {
        if {[llength $row] != $n} {
            return -code error "least_squares: a point holds [llength $row] of $n basis values"
        }
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            lset rhs $i [expr {[lindex $rhs $i] + $ri * $value}]
            for {set j 0} {$j < $n} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    solve_linear $normal $rhs
}

# Monomials u^i v^j for i, j from 0 to 3, in the order c00 c01 .. c33.
proc ::vptfit::poly_terms {u v} {
    set terms {}
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            lappend terms [expr {$u ** $i * $v ** $j}]
        }
    }
    return $terms
}

proc ::vptfit::poly_eval {coefficients u v} {
    if {[llength $coefficients] != 16} {
        return -code error "poly_eval: [llength $coefficients] coefficients, expected 16"
    }
    set sum 0.0
    foreach c $coefficients t [poly_terms $u $v] {
        set sum [expr {$sum + $c * $t}]
    }
    return $sum
}

# The model's input saturation: identity up to full scale, towards 2 beyond
# twice full scale
proc ::vptfit::limited {x} {
    set x [Finite "limited: x" $x]
    set q [expr {$x * $x / 4.0}]
    expr {$x / (1.0 + $q ** 4) ** 0.125}
}

# The model's IB: the pin current with a smooth floor at a tenth of ib
proc ::vptfit::floored {current ib} {
    set current [Finite "floored: current" $current]
    set least [expr {$ib / 10.0}]
    expr {0.5 * ($current + $least + sqrt(($current - $least) ** 2 + $ib * $ib / 1e4))}
}

# Bicubic fit of points {u v p}; returns the 16 coefficients and the
# largest residual.
proc ::vptfit::poly_fit {points} {
    if {[llength $points] < 16} {
        return -code error "poly_fit: [llength $points] points, at least 16 needed"
    }
    set design {}
    set values {}
    foreach point $points {
        if {[llength $point] != 3} {
            return -code error "poly_fit: a point must be {u v p}, got \"$point\""
        }
        lassign $point u v p
        set u [Finite "poly_fit: u" $u]
        set v [Finite "poly_fit: v" $v]
        lappend design [poly_terms $u $v]
        lappend values [Finite "poly_fit: p" $p]
    }
    set coefficients [least_squares $design $values]
    set worst 0.0
    foreach point $points {
        lassign $point u v p
        set worst [expr {max($worst, abs([poly_eval $coefficients $u $v] - $p))}]
    }
    list $coefficients $worst
}

# Straight line y = a + b x through points {x y}; returns {a b}.
proc ::vptfit::line_fit {points} {
    set design {}
    set values {}
    foreach point $points {
        lassign $point x y
        lappend design [list 1.0 [Finite "line_fit: x" $x]]
        lappend values [Finite "line_fit: y" $y]
    }
    if {[llength $points] < 2} {
        return -code error "line_fit: [llength $points] points, at least 2 needed"
    }
    least_squares $design $values
}

# y at x on the piecewise-linear curve through xs, ys (xs monotonic).
proc ::vptfit::interpolate {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        return -code error "interpolate: needs two or more points of x and y alike"
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        if {($x - $x0) * ($x - $x1) <= 0.0 && $x0 != $x1} {
            set y0 [lindex $ys $i]
            set y1 [lindex $ys [expr {$i + 1}]]
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    return -code error "interpolate: $x lies outside [lindex $xs 0] .. [lindex $xs end]"
}

# Where the model's DC state folds over. With s = tanh(g + a (1 + s)),
# g = k (Ip - Ilim) and a = k Ihys / 2, the low branch ends at g_up and
# the high branch at g_down; both exist only for a > 1.
proc ::vptfit::fold_offsets {a} {
    set a [Finite "fold_offsets: a" $a]
    if {$a <= 1.0} {
        return -code error "fold_offsets: a = $a gives no bistable state"
    }
    set t [expr {sqrt(1.0 - 1.0 / $a)}]
    set atanh [expr {0.5 * log((1.0 + $t) / (1.0 - $t))}]
    list [expr {-$atanh - $a * (1.0 - $t)}] [expr {$atanh - $a * (1.0 + $t)}]
}

# Limit, hysteresis and steepness from the product at the block's rising
# and falling crossings. loop_gain is k Ihys, held the same at every
# corner, so the fold offsets scale with Ihys and the fit is closed-form.
proc ::vptfit::decision_fit {p_rise p_fall loop_gain} {
    set p_rise [Finite "decision_fit: rising product" $p_rise]
    set p_fall [Finite "decision_fit: falling product" $p_fall]
    set loop_gain [Finite "decision_fit: loop gain" $loop_gain]
    if {$p_rise <= $p_fall} {
        return -code error "decision_fit: the rising crossing ($p_rise) is not above the falling one ($p_fall)"
    }
    lassign [fold_offsets [expr {$loop_gain / 2.0}]] g_up g_down
    set width [expr {$p_rise - $p_fall}]
    set ihys [expr {$width * $loop_gain / ($g_up - $g_down)}]
    set k [expr {$loop_gain / $ihys}]
    set ilim [expr {$p_rise - $g_up / $k}]
    list $ilim $ihys $k
}

# Second pole p2 of a two-pole low pass whose -3 dB point is bw when its
# first pole is p1: (1 + (bw/p1)^2) (1 + (bw/p2)^2) = 2.
proc ::vptfit::second_pole {bw p1} {
    set bw [Finite "second_pole: bw" $bw]
    set p1 [Finite "second_pole: p1" $p1]
    if {$bw <= 0.0 || $p1 <= 0.0} {
        return -code error "second_pole: frequencies must be positive"
    }
    set first [expr {1.0 + ($bw / $p1) ** 2}]
    if {$first >= 2.0} {
        return -code error "second_pole: the first pole ($p1 Hz) alone is below the bandwidth ($bw Hz)"
    }
    expr {$bw / sqrt(2.0 / $first - 1.0)}
}

proc ::vptfit::tau_from_bw {bw p1} {
    expr {1.0 / (2.0 * acos(-1.0) * [second_pole $bw $p1])}
}

# THD in % of the fundamental, from harmonics 2 to top, over the last
# whole periods of the record after settle. The Fourier integrals are
# trapezoidal on the samples as they are, so the step may vary.
proc ::vptfit::thd_pct {times values frequency settle {top 10}} {
    set n [llength $times]
    if {$n < 3 || [llength $values] != $n} {
        return -code error "thd_pct: needs three or more samples of time and value alike"
    }
    set frequency [Finite "thd_pct: frequency" $frequency]
    if {$frequency <= 0.0} {
        return -code error "thd_pct: frequency must be positive"
    }
    set previous -Inf
    foreach t $times y $values {
        set t [Finite "thd_pct: time" $t]
        Finite "thd_pct: value" $y
        if {$t <= $previous} {
            return -code error "thd_pct: time does not increase at $t"
        }
        set previous $t
    }
    set period [expr {1.0 / $frequency}]
    set stop [lindex $times end]
    set count [expr {int(floor(($stop - $settle) / $period * (1 + 1e-9)))}]
    if {$count < 1} {
        return -code error "thd_pct: no whole period between $settle and $stop"
    }
    set start [expr {$stop - $count * $period}]
    if {$start < [lindex $times 0]} {
        return -code error "thd_pct: the record starts after $start"
    }

    set window [list [list $start [interpolate $times $values $start]]]
    foreach t $times y $values {
        if {$t > $start} {
            lappend window [list $t $y]
        }
    }

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set amplitudes {}
    for {set h 1} {$h <= $top} {incr h} {
        set re 0.0
        set im 0.0
        lassign [lindex $window 0] t0 y0
        foreach point [lrange $window 1 end] {
            lassign $point t1 y1
            set dt [expr {$t1 - $t0}]
            set re [expr {$re + 0.5 * $dt * ($y0 * cos($h * $omega * $t0) + $y1 * cos($h * $omega * $t1))}]
            set im [expr {$im + 0.5 * $dt * ($y0 * sin($h * $omega * $t0) + $y1 * sin($h * $omega * $t1))}]
            set t0 $t1
            set y0 $y1
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / ($count * $period)}]
    }
    set fundamental [lindex $amplitudes 0]
    if {$fundamental == 0.0} {
        return -code error "thd_pct: the record has no fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    expr {100.0 * sqrt($sum) / $fundamental}
}

# Exponent alpha of the product's gain (IB/ib)^-alpha, from points
# {ratio gain} with ratio = IB/ib and the gain relative to that at ib.
# Least squares on logarithms, through ratio 1.
proc ::vptfit::gain_fit {points} {
    set top 0.0
    set bottom 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            return -code error "gain_fit: a point must be {ratio gain}, got \"$point\""
        }
        lassign $point ratio gain
        set ratio [Finite "gain_fit: ratio" $ratio]
        set gain [Finite "gain_fit: gain" $gain]
        if {$ratio <= 0.0 || $gain <= 0.0} {
            return -code error "gain_fit: ratio and gain must be positive, got $ratio and $gain"
        }
        set top [expr {$top + log($ratio) * log($gain)}]
        set bottom [expr {$bottom + log($ratio) ** 2}]
    }
    if {$bottom < 0.01} {
        return -code error "gain_fit: the points span too little of IB"
    }
    expr {-$top / $bottom}
}

# Where the comparator's limit falls away as IB falls: limit = lambda
# (1 - exp((irise - IB) / w)). The flag rises at IB = first with the
# normalised product p_first, and at IB = second with p_second > p_first;
# at_rise is the product at which the flag rises at full IB (the limit plus
# the fold). Returns {irise w}.
proc ::vptfit::rise_fit {first p_first second p_second lambda at_rise} {
    foreach name {first p_first second p_second lambda at_rise} {
        set $name [Finite "rise_fit: $name" [set $name]]
    }
    if {$lambda <= 0.0} {
        return -code error "rise_fit: the limit must be positive"
    }
    if {$second <= $first} {
        return -code error "rise_fit: the flag rises at $second with the larger product, not above $first"
    }
    set e_first [expr {($at_rise - $p_first) / $lambda}]
    set e_second [expr {($at_rise - $p_second) / $lambda}]
    if {$e_second <= 0.0 || $e_second >= $e_first} {
        return -code error "rise_fit: products $p_first and $p_second do not lie below the rise at $at_rise in order"
    }
    set w [expr {($second - $first) / log($e_first / $e_second)}]
    list [expr {$first + $w * log($e_first)}] $w
}
