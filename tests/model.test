# tcltest suite for tools/fit.tcl and the readers of benches/model.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
file mkdir $cases

set argv0 tests
source [file join $root benches model.tcl]

proc write_case {name text} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# a bicubic product with every kind of term, on the bench's 9 x 9 grid
set known {0.01 -0.02 0.003 0.004 0.005 1.03 -0.006 -0.012 0.007 -0.015 0.002 0.001 -0.004 0.02 0.009 -0.003}
proc known_points {coefficients} {
    set points {}
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -4} {$i <= 4} {incr i} {
            set u [expr {$i / 4.0}]
            set v [expr {$j / 4.0}]
            lappend points [list $u $v [poly_eval $coefficients $u $v]]
        }
    }
    return $points
}

test poly-known {a known bicubic is recovered from its grid} -body {
    lassign [poly_fit [known_points $::known]] coefficients residual
    set worst 0.0
    foreach a $coefficients b $::known {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [expr {$worst < 1e-9}] [expr {$residual < 1e-9}]
} -result {1 1}

proc residual_with {big small} {
    set points [known_points $::known]
    lset points $big 2 [expr {[lindex $points $big 2] + 0.01}]
    lset points $small 2 [expr {[lindex $points $small 2] + 0.004}]
    lindex [poly_fit $points] 1
}

test poly-residual-first {the larger of two errors sets the residual when it comes first} -body {
    expr {[residual_with 30 50] > 0.008}
} -result 1

test poly-residual-last {and when it comes last} -body {
    list [expr {[residual_with 50 30] > 0.008}] [near [residual_with 30 50] [residual_with 50 30] 1e-9]
} -result {1 1}

test poly-few {fifteen points cannot fit sixteen terms} -body {
    poly_fit [lrange [known_points $::known] 0 14]
} -returnCodes error -match glob -result {*15 points*}

test poly-garbled {a product that is not a number must fail} -body {
    set points [known_points $::known]
    lset points 5 2 nan
    poly_fit $points
} -returnCodes error -match glob -result {*not a finite number*}

test line-known {input pin of 6.2 kohm to 1.686 V} -body {
    lassign [line_fit {{-40e-6 1.438} {0.0 1.686} {40e-6 1.934}}] vin rin
    list [near 1.686 $vin 1e-9] [near 6200 $rin 1e-6]
} -result {1 1}

# Fold points of s = tanh(g + a (1 + s)) found on a fine grid of s, as a
# check on the closed form
proc folds_by_grid {a} {
    set up -Inf
    set down Inf
    for {set i 1} {$i < 200000} {incr i} {
        set s [expr {-1.0 + $i / 100000.0}]
        set g [expr {0.5 * log((1.0 + $s) / (1.0 - $s)) - $a * (1.0 + $s)}]
        if {$s < 0} {
            set up [expr {max($up, $g)}]
        } else {
            set down [expr {min($down, $g)}]
        }
    }
    list $up $down
}

test fold-known {the closed-form folds agree with a grid search} -body {
    lassign [fold_offsets 20] up down
    lassign [folds_by_grid 20] grid_up grid_down
    list [near $grid_up $up 1e-6] [near $grid_down $down 1e-6]
} -result {1 1}

test fold-monostable {no fold at a = 1} -body {
    fold_offsets 1.0
} -returnCodes error -match glob -result {*no bistable state*}

test decision-known {limit, hysteresis and k come back from the crossings they give} -body {
    set ilim 5.2e-6
    set ihys 0.57e-6
    set k [expr {40.0 / $ihys}]
    lassign [fold_offsets 20] up down
    lassign [decision_fit [expr {$ilim + $up / $k}] [expr {$ilim + $down / $k}] 40] fit_ilim fit_ihys fit_k
    list [near $ilim $fit_ilim 1e-15] [near $ihys $fit_ihys 1e-15] [near $k $fit_k 1e-3]
} -result {1 1 1}

test decision-symmetric {a limit in the middle of the window (Ihys s) is not what is fitted} -body {
    lassign [decision_fit 5.0e-6 4.44e-6 40] ilim ihys
    expr {$ilim > 5.0e-6 && $ilim < 5.05e-6}
} -result 1

test decision-swapped {a falling crossing above the rising one must fail} -body {
    decision_fit 4.44e-6 5.0e-6 40
} -returnCodes error -match glob -result {*not above the falling one*}

test pole-known {two equal poles at 10 MHz give 6.436 MHz} -body {
    set bw [expr {10e6 * sqrt(sqrt(2.0) - 1.0)}]
    near 10e6 [second_pole $bw 10e6] 1.0
} -result 1

test pole-low {an input pole below the bandwidth cannot be fitted} -body {
    second_pole 13e6 12e6
} -returnCodes error -match glob -result {*alone is below the bandwidth*}

# 100 kHz fundamental of 1, 0.4 % second and 0.8 % third harmonic, on
# uneven steps, with a start-up swing before 10 us that must be left out
proc thd_record {second third} {
    set times {}
    set values {}
    set t 0.0
    set i 0
    set w [expr {2 * acos(-1.0) * 100e3}]
    while {$t <= 30e-6} {
        set y [expr {0.2 + sin($w * $t) + $second * cos(2 * $w * $t + 0.4) + $third * sin(3 * $w * $t - 1.1)}]
        if {$t < 8e-6} {
            set y [expr {$y + 0.5 * exp(-$t / 2e-6)}]
        }
        lappend times $t
        lappend values $y
        set t [expr {$t + ($i % 3 == 0 ? 7e-9 : 13e-9)}]
        incr i
    }
    list $times $values
}

test thd-known {0.4 % and 0.8 % harmonics read 0.894 %} -body {
    lassign [thd_record 0.004 0.008] times values
    near 0.8944 [thd_pct $times $values 100e3 10e-6] 0.05
} -result 1

test thd-factor {twice the harmonics are not read as the same THD} -body {
    lassign [thd_record 0.008 0.016] times values
    near 0.8944 [thd_pct $times $values 100e3 10e-6] 0.05
} -result 0

test thd-short {a record without a whole period after settling must fail} -body {
    lassign [thd_record 0.004 0.008] times values
    thd_pct $times $values 100e3 25e-6
} -returnCodes error -match glob -result {*no whole period*}

test thd-garbled {a time that goes back must fail} -body {
    thd_pct {0 1e-6 0.5e-6 2e-6} {0 1 0 -1} 100e3 0
} -returnCodes error -match glob -result {*does not increase*}

# trip sweeps in the bench's columns {ix flag vx vy}, crossing at the given
# fractions of full scale
set fs 40e-6
proc trip_columns {map edge_at high_after} {
    set xs {}
    set flags {}
    set vxs {}
    set vys {}
    set steps [lindex $map end-1]
    for {set step [lindex $map 0]} {$step <= $steps} {incr step} {
        set x [expr {$::fs * [interpolate [dict keys $map] [dict values $map] $step]}]
        lappend xs $x
        set high [expr {($x > $edge_at * $::fs) == $high_after}]
        lappend flags [expr {$high ? 3.3 : 0.0}]
        lappend vxs [expr {1.686 + 6200 * $x}]
        lappend vys 1.934
    }
    list $xs $flags $vxs $vys
}

test trip-rise {a rise between 50 % and 50.05 % reads 50.025 %} -body {
    set columns [trip_columns $forward_map 0.5002 1]
    lassign [trip_crossing $columns rise 1.65 $fs $forward_map] x vx vy
    list [near 50.025 [expr {100 * $x / $fs}] 1e-6] [near [expr {1.686 + 6200 * $x}] $vx 1e-9] $vy
} -result {1 1 1.934}

test trip-fall {a fall of the reverse sweep between 45.05 % and 45 % reads 45.025 %} -body {
    set columns [trip_columns $reverse_map 0.4502 1]
    lassign [trip_crossing $columns fall 1.65 $fs $reverse_map] x
    near 45.025 [expr {100 * $x / $fs}] 1e-6
} -result 1

test trip-swapped {a reverse sweep whose flag rises must fail} -body {
    set columns [trip_columns $reverse_map 0.45 0]
    trip_crossing $columns fall 1.65 $fs $reverse_map
} -returnCodes error -match glob -result {*expected one fall*rise*}

test trip-coarse {a crossing in the coarse steps must fail} -body {
    set columns [trip_columns $forward_map 0.3 1]
    trip_crossing $columns rise 1.65 $fs $forward_map
} -returnCodes error -match glob -result {*outside the fine steps*}

proc trip_file {name columns map} {
    set lines {}
    set step [lindex $map 0]
    foreach x [lindex $columns 0] flag [lindex $columns 1] vx [lindex $columns 2] vy [lindex $columns 3] {
        lappend lines "$step $x $step $flag $step $vx $step $vy"
        incr step
    }
    write_case $name [join $lines "\n"]\n
}

test trip-file {a forward sweep file reads back its columns} -body {
    trip_file forward.txt [trip_columns $forward_map 0.5 1] $forward_map
    llength [lindex [read_trip [file join $cases forward.txt] $forward_map] 0]
} -result [expr {[lindex $forward_map end-1] - [lindex $forward_map 0] + 1}]

test trip-file-short {a sweep that stops early must fail} -body {
    set path [trip_file short.txt [trip_columns $forward_map 0.5 1] $forward_map]
    set text [split [string trim [slurp $path]] "\n"]
    write_case short.txt [join [lrange $text 0 end-1] "\n"]\n
    read_trip $path $forward_map
} -returnCodes error -match glob -result {*stops before step*}

test trip-file-missing {a missing sweep must fail} -body {
    read_trip [file join $cases no_such_sweep.txt] $forward_map
} -returnCodes error -match glob -result {*no such file*}

test trip-file-garbled {a garbled flag must fail} -body {
    write_case garbled.txt "5 0 5 0.0 5 1.6 5 1.9\n6 1e-7 6 x 6 1.6 6 1.9\n"
    read_trip [file join $cases garbled.txt] $forward_map
} -returnCodes error -match glob -result {*not a number*}

proc sweep_file {name {skip -1} {shift 0.0}} {
    set lines {}
    set step 0
    foreach point [known_points $::known] {
        lassign $point u v p
        if {$step == $skip} {
            incr step
            continue
        }
        set ix [expr {($u + $shift) * $::fs}]
        set iy [expr {$v * $::fs}]
        lappend lines [join [list [expr {$step + $::sweep_start}] $ix 0 $iy 0 1.7 0 1.7 0 [expr {$p * 2e-6}] 0 -2.549e-4 0 1.0488] " "]
        incr step
    }
    write_case $name [join [lreverse $lines] "\n"]\n
}

test sweep-file {the grid reads back in order, whatever the order of the file} -body {
    set points [read_sweep [sweep_file sweep.txt] $fs]
    lassign [lindex $points 0] ix0 iy0
    lassign [lindex $points 9] ix9 iy9
    list [llength $points] [near -4e-5 $ix0 1e-12] [near -4e-5 $iy0 1e-12] [near -4e-5 $ix9 1e-12] [near -3e-5 $iy9 1e-12]
} -result {81 1 1 1 1}

test sweep-file-short {a grid short of a point must fail} -body {
    read_sweep [sweep_file short_sweep.txt 40] $fs
} -returnCodes error -match glob -result {*80 of 81 grid points*}

test sweep-file-off {a grid read at the wrong code must fail} -body {
    read_sweep [sweep_file sweep.txt] 10e-6
} -returnCodes error -match glob -result {*off the grid*}

test sweep-file-missing {a missing sweep must fail} -body {
    read_sweep [file join $cases no_such_grid.txt] $fs
} -returnCodes error -match glob -result {*no such file*}

test sweep-start {supply current and reference pin voltage at step 0} -body {
    write_case start.txt "0 0 0 0 0 1.7 0 1.7 0 1e-10 0 -2.549e-4 0 1.0488\n1 0 1 0 1 1.7 1 1.7 1 1e-10 1 -2.55e-4 1 1.0488\n"
    read_start [file join $cases start.txt]
} -result {0.0002549 1.0488}

test sweep-start-late {a sweep that does not start at step 0 must fail} -body {
    write_case start.txt "1 0 1 0 1 1.7 1 1.7 1 1e-10 1 -2.55e-4 1 1.0488\n"
    read_start [file join $cases start.txt]
} -returnCodes error -match glob -result {*does not start at step 0}

# Grid with Norton losses at the pins: the fit must work on the pin
# currents, saturated, with pmon at a fifth of the product
set rn_x 20e6
set rn_y 20e6
set pmon_scale 5.0
proc lossy_grid {coefficients full_scale ib} {
    set points {}
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -4} {$i <= 4} {incr i} {
            set vx [expr {1.686 + 0.01 * $i}]
            set vy [expr {1.686 - 0.01 * $j}]
            set ix [expr {$i / 4.0 * $full_scale + $vx / 20e6}]
            set iy [expr {$j / 4.0 * $full_scale + $vy / 20e6}]
            set p [poly_eval $coefficients [limited [expr {$i / 4.0}]] [limited [expr {$j / 4.0}]]]
            lappend points [list $ix $iy $vx $vy [expr {$p * $ib / 5.0}]]
        }
    }
    return $points
}

test grid-known {a bicubic comes back from a grid with Norton losses} -body {
    lassign [grid_fit [lossy_grid $known 39.9e-6 9.99e-6] 39.9e-6 9.99e-6] coefficients residual
    set worst 0.0
    foreach a $coefficients b $known {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [expr {$worst < 1e-6}] [expr {$residual < 1e-6}]
} -result {1 1}

test grid-scale {a product read at the wrong IB is off by the ratio} -body {
    lassign [grid_fit [lossy_grid $known 39.9e-6 9.99e-6] 39.9e-6 4.995e-6] coefficients
    near [expr {2 * 1.03}] [lindex $coefficients 5] 1e-6
} -result 1

test limited-known {identity within 0.05 % at full scale, towards 2 beyond} -body {
    list [near 0.99951 [limited 1.0] 1e-5] [near 0.5 [limited 0.5] 1e-6] \
        [near 1.99903 [limited 4.0] 1e-5] [near -1.99903 [limited -4.0] 1e-5] [expr {[limited 50.0] < 2.0}]
} -result {1 1 1 1 1}

test limited-garbled {a value that is not a number must fail} -body {
    limited 1,5
} -returnCodes error -match glob -result {*not a finite number*}

test floored-known {the pin current above a tenth of ib, the floor below} -body {
    list [near 10e-6 [floored 10e-6 10e-6] 1e-9] [near 1e-6 [floored 0.0 10e-6] 0.02e-6] \
        [near 1e-6 [floored -5e-6 10e-6] 0.01e-6] [expr {[floored -5e-6 10e-6] >= 1e-6}]
} -result {1 1 1 1}

proc gain_points {alpha} {
    set points {}
    for {set ratio 1.0} {$ratio > 0.29} {set ratio [expr {$ratio - 0.025}]} {
        lappend points [list $ratio [expr {$ratio ** -$alpha}]]
    }
    return $points
}

test gain-known {a gain rising as (IB/ib)^-0.1 reads 0.1} -body {
    near 0.1 [gain_fit [gain_points 0.1]] 1e-9
} -result 1

test gain-factor {twice the exponent reads twice as much} -body {
    near 0.2 [gain_fit [gain_points 0.2]] 1e-9
} -result 1

test gain-sign {a gain that falls with IB reads negative} -body {
    near -0.05 [gain_fit [gain_points -0.05]] 1e-9
} -result 1

test gain-garbled {a negative gain must fail} -body {
    gain_fit {{1.0 1.0} {0.5 -1.07}}
} -returnCodes error -match glob -result {*must be positive*}

test gain-narrow {points that barely span IB must fail} -body {
    gain_fit {{1.0 1.0} {0.99 1.001}}
} -returnCodes error -match glob -result {*too little*}

# Rises of a comparator whose limit 0.52 IB falls as 1 - exp((2.8 uA - IB) / 0.25 uA)
proc rise_at {product} {
    set lambda 0.52
    set at_rise 0.516
    expr {2.8e-6 - 0.25e-6 * log(($at_rise - $product) / $lambda)}
}

test rise-known {limit falling from 2.8 uA with a 0.25 uA width} -body {
    lassign [rise_fit [rise_at 0.001] 0.001 [rise_at 0.26] 0.26 0.52 0.516] irise w
    list [near 2.8e-6 $irise 1e-12] [near 0.25e-6 $w 1e-12] [expr {[rise_at 0.26] > [rise_at 0.001]}]
} -result {1 1 1}

test rise-swapped {rises in the wrong order must fail} -body {
    rise_fit [rise_at 0.26] 0.001 [rise_at 0.001] 0.26 0.52 0.516
} -returnCodes error -match glob -result {*not above*}

test rise-above {a product above the full limit must fail} -body {
    rise_fit 2.8e-6 0.001 3.0e-6 0.6 0.52 0.516
} -returnCodes error -match glob -result {*do not lie below*}

# check sweeps: Ix and flag
test check-rise {a rise between 26 % and 26.2 % of 12 uA} -body {
    set xs {}
    set flags {}
    for {set n 0} {$n <= 375} {incr n} {
        lappend xs [expr {12e-6 * 0.002 * $n}]
        lappend flags [expr {$n > 130 ? 3.3 : 0.0}]
    }
    near 26.1 [expr {100 * [check_trip [list $xs $flags] 1.65] / 12e-6}] 1e-6
} -result 1

test check-high {a flag high from zero input reads the first Ix} -body {
    check_trip {{0.0 1e-7 2e-7} {3.3 3.3 3.3}} 1.65
} -result 0.0

test check-high-fall {a flag that starts high and falls must fail} -body {
    check_trip {{0.0 1e-7 2e-7} {3.3 0.0 0.0}} 1.65
} -returnCodes error -match glob -result {*starts high*}

test check-never {a flag that never rises must fail} -body {
    check_trip {{0.0 1e-7 2e-7} {0.0 0.0 0.0}} 1.65
} -returnCodes error -match glob -result {*expected one rise*}

# pin sweeps: take-back, then flag, v(iref), i(vpmon), Ix, v(ix), Iy, v(iy), lowref
set iref_set 10e-6
set rn_ref 100e6
proc pin_file {name rise leg {reverse 0}} {
    set lines {}
    for {set n 0} {$n <= 380} {incr n} {
        set take [expr {25e-9 * $n}]
        set pin [expr {10e-6 - $take - 0.9 / 100e6}]
        set flag [expr {$pin < $rise ? 3.3 : 0.0}]
        set lowref [expr {1.65 * (1 + tanh(($leg - $pin) / 0.2e-6))}]
        set row {}
        foreach value [list $flag 0.9 2e-7 0.0 1.6 0.0 1.6 $lowref] {
            lappend row $take $value
        }
        lappend lines [join $row " "]
    }
    if {$reverse} {
        set lines [lreverse $lines]
    }
    write_case $name [join $lines "\n"]\n
}

test pin-known {flag rise at 2.8 uA, leg at 1.5 uA 0.2 uA wide} -body {
    pin_file pin.txt 2.8e-6 1.5e-6
    set rows [read_pin [file join $cases pin.txt] 8]
    lassign [leg_fit $rows 8 3.3 10e-6] leg width
    list [near 2.8e-6 [pin_rise $rows 1 1.65] 0.025e-6] [near 1.5e-6 $leg 0.01e-6] [near 0.2e-6 $width 0.01e-6] \
        [near 9.991e-6 [lindex $rows 0 0] 1e-12]
} -result {1 1 1 1}

test pin-rising {a pin current that rises along the sweep must fail} -body {
    pin_file pin.txt 2.8e-6 1.5e-6 1
    read_pin [file join $cases pin.txt] 8
} -returnCodes error -match glob -result {*does not fall*}

test pin-columns {a sweep read with the wrong columns must fail} -body {
    pin_file pin.txt 2.8e-6 1.5e-6
    read_pin [file join $cases pin.txt] 7
} -returnCodes error -match glob -result {*expected 14 columns*}

test pin-missing {a missing pin sweep must fail} -body {
    read_pin [file join $cases no_such_pin.txt] 8
} -returnCodes error -match glob -result {*no such file*}

test pin-no-rise {a flag that never rises must fail} -body {
    pin_file pin.txt 0.0 1.5e-6
    pin_rise [read_pin [file join $cases pin.txt] 8] 1 1.65
} -returnCodes error -match glob -result {*found 0 edges*}

test pin-gains {gains from pmon rising as (IB/ib)^-0.1 give back 0.1} -body {
    set rows {}
    set products {}
    foreach pin {9.99e-6 8e-6 6e-6 4e-6 3e-6} {
        set scale [floored $pin 9.99e-6]
        lappend rows [list $pin 0 0.9 [expr {0.5 * $scale * ($scale / 9.99e-6) ** -0.1 / 5.0}]]
        lappend products 0.5
    }
    near 0.1 [gain_fit [pin_gains $rows $products 9.99e-6]] 1e-4
} -result 1

test product-at {the polynomial at the pin currents, the Norton loss taken off} -body {
    set ix [expr {0.5 * 40e-6 + 1.7 / 20e6}]
    set iy [expr {40e-6 + 1.7 / 20e6}]
    near [expr {[limited 0.5] * [limited 1.0]}] [product_at {0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0} $ix 1.7 $iy 1.7 40e-6] 1e-9
} -result 1

test pin-products {IB from each row's pin current, floored, so 5 uA reads 5.0006 uA} -body {
    set rows [list [list 10e-6 0 0.9 0 [expr {10e-6 + 1.6 / 20e6}] 1.6 [expr {40e-6 + 1.6 / 20e6}] 1.6] \
        [list 5e-6 0 0.9 0 [expr {5e-6 + 1.6 / 20e6}] 1.6 [expr {20e-6 + 1.6 / 20e6}] 1.6]]
    lmap p [pin_products $rows {0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0} 3 10e-6] {format %.4f $p}
} -result {0.2499 0.2498}

test check-lines {a check sets the reference and the scale, and puts both back} -body {
    set iref_set 10e-6
    set lines [check_lines run 3e-6]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 5] [lindex $lines end-1] [lindex $lines end]
} -result {{alter iiref dc = 3e-6} {alter vscale dc = 0.3} {wrdata run_check_3.txt i(vcheck) v(flag) v(ix) v(iy)} {alter vscale dc = 1} {alter iiref dc = 10e-6}}

test pin-lines {the gain sweep stops at 3 uA in coarse steps, the others run to 0.5 uA} -body {
    list [lindex [pin_lines run gain ""] 2] [lindex [pin_lines run fraction ""] 0 4] [lindex [pin_lines run zero ""] 2]
} -result {{dc vtake 0 7e-6 250e-9} 0.25 {dc vtake 0 9.5e-6 25e-9}}

test card-names {the card carries both fits and the reference parameters} -body {
    set parameters [dict create coefficients $known coefficients0 $known]
    foreach name {ib alpha rin_x vin_x rin_y vin_y rin_ref vin_ref ilim ihys k tau_p tau_s irise wrise igood wgood gdd} {
        dict set parameters $name 1.5
    }
    set card [model_card $parameters]
    list [regexp {\+ c3_11 = 1.03\n} $card] [regexp {\+ c0_33 = -0.003\n} $card] [regexp {\+ irise = 1.5\n} $card] \
        [regexp {\+ c11 } $card]
} -result {1 1 1 0}

test compare-first {the largest difference wins when it comes first} -body {
    largest_difference {1.0 2.0 3.0} {1.5 2.1 3.2}
} -result 0.5

test compare-last {and when it comes last} -body {
    largest_difference {1.0 2.0 3.0} {1.1 2.2 3.5}
} -result 0.5

test spice-number {20meg, 1p and 10u} -body {
    list [near 20e6 [spice_number 20meg] 1e-6] [near 1e-12 [spice_number 1p] 1e-24] \
        [near 10e-6 [spice_number 10u] 1e-18] [spice_number 1.5e3]
} -result {1 1 1 1500.0}

test spice-number-garbled {a value with a unit we do not know must fail} -body {
    spice_number 20mohm
} -returnCodes error -match glob -result {not a SPICE number*}

test fixture-missing {an element the fixture lacks must fail} -body {
    fixture_value "rix ix 0 20meg\n" riy
} -returnCodes error -match glob -result {no element riy*}

test echoed-missing {a figure the deck did not print must fail} -body {
    echoed [write_case echo.txt "idd_a = 2.5e-4\niref_v = \n"] iref_v
} -returnCodes error -match glob -result {no number for iref_v*}

test echoed-known {a printed figure reads back} -body {
    echoed [write_case echo.txt "idd_a = 2.5e-4\n"] idd_a
} -result 2.5e-4

test log-aborted {an aborted analysis fails the run} -body {
    check_log "Note: Starting dynamic gmin stepping\ndc simulation(s) aborted\n" deck.sp
} -returnCodes error -match glob -result {*aborted}

test log-recovered {a singular matrix that gmin stepping clears is no failure} -body {
    check_log "Warning: singular matrix:  check node n1\nNote: Dynamic gmin stepping completed\n" deck.sp
} -result {}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
