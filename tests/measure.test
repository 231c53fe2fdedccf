# measure.test -- tcltest suite for tools/measure.tcl (package vptmeasure).
#
# Run: tclsh tests/measure.test
# Exits with status 1 when any test fails.

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*
configure -verbose e

set testDir [file dirname [file normalize [info script]]]
set caseDir [file join $testDir cases]
file mkdir $caseDir

source [file join $testDir .. tools measure.tcl]
package require vptmeasure 1.0
namespace import ::vptmeasure::*

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# writeCase: writes text byte for byte to tests/cases/name and returns the
# path. The files are deleted at the end of the run.
set caseFiles {}
proc writeCase {name text} {
    set path [file join $::caseDir $name]
    set fh [open $path w]
    fconfigure $fh -translation binary
    puts -nonewline $fh $text
    close $fh
    lappend ::caseFiles $path
    return $path
}

# "within" match: the expected result is {value tolerance}; the actual
# result must be a number within tolerance of value.
proc withinMatch {expected actual} {
    lassign $expected value tol
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tol}]
}
customMatch within withinMatch

set PI [expr {acos(-1.0)}]
proc deg {rad} {
    return [expr {$rad * 180.0 / $::PI}]
}

# grid: n points evenly spaced from a to b (both included).
proc grid {a b n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$a + ($b - $a) * $i / ($n - 1.0)}]
    }
    return $out
}

# logGrid: frequencies from 10^da to 10^db, perdec points per decade.
proc logGrid {da db perdec} {
    set out {}
    set n [expr {($db - $da) * $perdec}]
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {10.0 ** ($da + double($i) / $perdec)}]
    }
    return $out
}

# pwl: piecewise-linear function through knots {x y x y ...} (x increasing),
# evaluated at every element of xs; constant outside the knots.
proc pwl {knots xs} {
    set out {}
    foreach x $xs {
        set kx [lindex $knots 0]
        set ky [lindex $knots 1]
        set y $ky
        foreach {x1 y1} [lrange $knots 2 end] {
            if {$x <= $kx} {
                break
            }
            if {$x <= $x1} {
                set y [expr {$ky + ($x - $kx) * ($y1 - $ky) / ($x1 - $kx)}]
                break
            }
            set kx $x1
            set ky $y1
            set y $y1
        }
        lappend out $y
    }
    return $out
}

# ramp: 0 below xlo, vhi above xhi, linear in between.
proc ramp {xs xlo xhi vhi} {
    return [pwl [list $xlo 0.0 $xhi $vhi] $xs]
}

# Loop gains, return {re im} lists.
proc poles {freqs A plist} {
    set re {}
    set im {}
    foreach f $freqs {
        # T = A / prod(1 + j f/p)
        set tr $A
        set ti 0.0
        foreach p $plist {
            set a 1.0
            set b [expr {$f / $p}]
            set d [expr {$a * $a + $b * $b}]
            set nr [expr {($tr * $a + $ti * $b) / $d}]
            set ni [expr {($ti * $a - $tr * $b) / $d}]
            set tr $nr
            set ti $ni
        }
        lappend re $tr
        lappend im $ti
    }
    return [list $re $im]
}

# polar: re/im lists from magnitude (dB) and phase (deg) lists.
proc polar {dbs degs} {
    set re {}
    set im {}
    foreach d $dbs p $degs {
        set m [expr {10.0 ** ($d / 20.0)}]
        set r [expr {$p * $::PI / 180.0}]
        lappend re [expr {$m * cos($r)}]
        lappend im [expr {$m * sin($r)}]
    }
    return [list $re $im]
}

# ipmon for a product row with an error of dev (fraction of ib).
proc pmonRow {ix iy code dev {ib 10e-6} {gain 5.0}} {
    set expected [expr {$ix * $iy / ($ib * (1 + $code) ** 2)}]
    return [list $ix $iy [expr {($expected + $dev * $ib) / $gain}]]
}

# ---------------------------------------------------------------------------
# package
# ---------------------------------------------------------------------------

test package-1.1 {package version} -body {
    package present vptmeasure
} -result 1.0

# ---------------------------------------------------------------------------
# read_table
# ---------------------------------------------------------------------------

test read_table-1.1 {wrdata file with two vectors (four columns)} -body {
    set p [writeCase wrdata4.txt \
" 0.000000000000000e+00  1.000000000000000e-06  0.000000000000000e+00  2.500000000000000e-07 \n\
 1.000000000000000e-06  2.000000000000000e-06  1.000000000000000e-06 -5.000000000000000e-07 \n\
 2.000000000000000e-06  3.000000000000000e-06  2.000000000000000e-06  7.500000000000000e-07 \n"]
    read_table $p 4
} -result {{0.0 1e-6 0.0 2.5e-7} {1e-6 2e-6 1e-6 -5e-7} {2e-6 3e-6 2e-6 7.5e-7}}

test read_table-1.2 {blank lines, tabs and CRLF are accepted} -body {
    set p [writeCase blanks.txt "\n1 2\r\n\n\t3\t4  \r\n\n"]
    read_table $p 2
} -result {{1.0 2.0} {3.0 4.0}}

test read_table-1.3 {leading zeros read as decimal, not octal} -body {
    set p [writeCase octal.txt "010 09\n"]
    read_table $p 2
} -result {{10.0 9.0}}

test read_table-2.1 {missing file} -body {
    read_table [file join $caseDir no_such_file.txt] 2
} -returnCodes error -match glob -result {read_table: no such file:*}

test read_table-2.2 {directory instead of file} -body {
    read_table $caseDir 2
} -returnCodes error -match glob -result {read_table: no such file:*}

test read_table-2.3 {empty file} -body {
    read_table [writeCase empty.txt ""] 2
} -returnCodes error -match glob -result {*holds no data rows}

test read_table-2.4 {only blank lines} -body {
    read_table [writeCase blankonly.txt "\n  \n\t\n"] 2
} -returnCodes error -match glob -result {*holds no data rows}

test read_table-2.5 {a line with too few columns} -body {
    read_table [writeCase short.txt "1 2 3 4\n5 6 7\n"] 4
} -returnCodes error -match glob -result {*line 2: expected 4 columns, got 3}

test read_table-2.6 {a line with too many columns} -body {
    read_table [writeCase long.txt "1 2\n3 4 5\n"] 2
} -returnCodes error -match glob -result {*line 2: expected 2 columns, got 3}

test read_table-2.7 {a non-number} -body {
    read_table [writeCase text.txt "1 2\n3 abc\n"] 2
} -returnCodes error -match glob -result {*line 2: column 2 is not a number*}

test read_table-2.8 {NaN} -body {
    read_table [writeCase nan.txt "1 nan\n"] 2
} -returnCodes error -match glob -result {*line 1: column 2 is not a number*}

test read_table-2.9 {Inf} -body {
    read_table [writeCase inf.txt "inf 1\n"] 2
} -returnCodes error -match glob -result {*line 1: column 1 is not a number*}

test read_table-2.10 {a number that overflows} -body {
    read_table [writeCase huge.txt "1 1e999\n"] 2
} -returnCodes error -match glob -result {*line 1: column 2 is not finite*}

test read_table-2.11 {hexadecimal} -body {
    read_table [writeCase hex.txt "0x10 1\n"] 2
} -returnCodes error -match glob -result {*not a number*}

test read_table-2.12 {garbled number} -body {
    read_table [writeCase garbled.txt "1.0.0 1\n"] 2
} -returnCodes error -match glob -result {*not a number*}

test read_table-2.13 {ncols zero} -body {
    read_table [writeCase ok0.txt "1 2\n"] 0
} -returnCodes error -match glob -result {read_table: ncols must be*}

test read_table-2.14 {ncols not an integer} -body {
    read_table [writeCase ok1.txt "1 2\n"] two
} -returnCodes error -match glob -result {read_table: ncols must be*}

# ---------------------------------------------------------------------------
# column
# ---------------------------------------------------------------------------

test column-1.1 {pick a column} -body {
    column {{1 2 3} {4 5 6}} 1
} -result {2.0 5.0}

test column-2.1 {index out of range} -body {
    column {{1 2} {3 4}} 2
} -returnCodes error -match glob -result {column: row 0 has no column 2}

test column-2.2 {no rows} -body {
    column {} 0
} -returnCodes error -result {column: no rows}

test column-2.3 {non-number} -body {
    column {{1 2} {x 4}} 0
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------------------
# product_error_pct
# ---------------------------------------------------------------------------

test product_error_pct-1.1 {ideal four-quadrant rows give zero} -body {
    set rows {}
    foreach ix {-10e-6 -5e-6 0 5e-6 10e-6} {
        foreach iy {-10e-6 0 10e-6} {
            lappend rows [pmonRow $ix $iy 3 0.0]
        }
    }
    product_error_pct $rows 3
} -match within -result {0.0 1e-9}

test product_error_pct-1.2 {largest error, worst row last} -body {
    product_error_pct [list \
        [pmonRow 10e-6 10e-6 3 0.01] \
        [pmonRow 5e-6 -10e-6 3 0.02] \
        [pmonRow -10e-6 10e-6 3 -0.03]] 3
} -match within -result {3.0 1e-9}

test product_error_pct-1.3 {largest error, worst row first} -body {
    product_error_pct [list \
        [pmonRow -10e-6 10e-6 3 -0.03] \
        [pmonRow 5e-6 -10e-6 3 0.02] \
        [pmonRow 10e-6 10e-6 3 0.01]] 3
} -match within -result {3.0 1e-9}

test product_error_pct-1.4 {code scales the expected product} -body {
    # Rows ideal for code 1 read as code 3: error is
    # ix*iy/ib * (1/4 - 1/16) / ib * 100 = 18.75 % at ix = iy = 10 uA.
    product_error_pct [list [pmonRow 10e-6 10e-6 1 0.0]] 3
} -match within -result {18.75 1e-9}

test product_error_pct-1.5 {code 0 ideal} -body {
    product_error_pct [list [pmonRow 10e-6 -10e-6 0 0.0] \
                           [pmonRow 3e-6 7e-6 0 0.0]] 0
} -match within -result {0.0 1e-9}

test product_error_pct-1.6 {gain scales the measured product} -body {
    # Rows made with gain 5 read with gain 2: measured is 0.4 of the
    # expected 10 uA, i.e. 60 % of ib off.
    product_error_pct [list [pmonRow 10e-6 10e-6 0 0.0]] 0 10e-6 2.0
} -match within -result {60.0 1e-9}

test product_error_pct-1.7 {ib other than the default} -body {
    product_error_pct [list [pmonRow 20e-6 20e-6 3 0.04 20e-6]] 3 20e-6
} -match within -result {4.0 1e-9}

test product_error_pct-2.1 {code 4} -body {
    product_error_pct [list [pmonRow 1e-6 1e-6 3 0.0]] 4
} -returnCodes error -match glob -result {product_error_pct: code must be*}

test product_error_pct-2.2 {code -1} -body {
    product_error_pct [list [pmonRow 1e-6 1e-6 3 0.0]] -1
} -returnCodes error -match glob -result {product_error_pct: code must be*}

test product_error_pct-2.3 {code 1.5} -body {
    product_error_pct [list [pmonRow 1e-6 1e-6 3 0.0]] 1.5
} -returnCodes error -match glob -result {product_error_pct: code must be*}

test product_error_pct-2.4 {code not a number} -body {
    product_error_pct [list [pmonRow 1e-6 1e-6 3 0.0]] x
} -returnCodes error -match glob -result {product_error_pct: code must be*}

test product_error_pct-2.5 {no rows} -body {
    product_error_pct {} 3
} -returnCodes error -result {product_error_pct: no rows}

test product_error_pct-2.6 {row with two values} -body {
    product_error_pct {{1e-6 1e-6}} 3
} -returnCodes error -match glob -result {product_error_pct: row 0 must be*}

test product_error_pct-2.7 {row with a non-number} -body {
    product_error_pct {{1e-6 1e-6 1e-7} {1e-6 abc 1e-7}} 3
} -returnCodes error -match glob -result {*row 1 element 1 is not a number*}

test product_error_pct-2.8 {row with NaN} -body {
    product_error_pct {{1e-6 1e-6 NaN}} 3
} -returnCodes error -match glob -result {*not a number*}

test product_error_pct-2.9 {ib zero} -body {
    product_error_pct {{1e-6 1e-6 1e-7}} 3 0
} -returnCodes error -match glob -result {*ib must be greater than zero*}

test product_error_pct-2.10 {gain not a number} -body {
    product_error_pct {{1e-6 1e-6 1e-7}} 3 10e-6 four
} -returnCodes error -match glob -result {*gain is not a number*}

# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------

test crossings-1.1 {rise then fall, interpolated} -body {
    crossings {0 1 2} {0 4 0} 1
} -result {{0.25 rise} {1.75 fall}}

test crossings-1.2 {fall then rise} -body {
    crossings {0 1 2} {4 0 4} 1
} -result {{0.75 fall} {1.25 rise}}

test crossings-1.3 {decreasing axis: direction follows sample order} -body {
    crossings {2 1 0} {0 4 0} 1
} -result {{1.75 rise} {0.25 fall}}

test crossings-1.4 {touching the level is no crossing} -body {
    crossings {0 1 2} {0 1 0} 1
} -result {}

test crossings-1.5 {passing through a sample on the level} -body {
    crossings {0 1 2} {0 1 2} 1
} -result {{1.0 rise}}

test crossings-1.6 {dwelling on the level: crossing where it is reached} -body {
    crossings {0 1 2 3} {0 1 1 2} 1
} -result {{1.0 rise}}

test crossings-1.7 {no crossing gives an empty list} -body {
    crossings {0 1 2} {0 0.5 0.2} 1
} -result {}

test crossings-1.8 {negative level} -body {
    crossings {0 1e-6 2e-6} {0 -2 0} -0.5
} -result {{2.5e-7 fall} {1.75e-6 rise}}

test crossings-2.1 {non-monotonic axis} -body {
    crossings {0 2 1 3} {0 1 2 3} 1.5
} -returnCodes error -match glob -result {crossings: xs is not strictly monotonic*}

test crossings-2.2 {repeated axis value} -body {
    crossings {0 1 1 2} {0 1 2 3} 1.5
} -returnCodes error -match glob -result {crossings: xs is not strictly monotonic*}

test crossings-2.3 {length mismatch} -body {
    crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {crossings: xs has 3 values but ys has 2}

test crossings-2.4 {a single point} -body {
    crossings {0} {0} 0.5
} -returnCodes error -match glob -result {crossings: xs needs at least 2*}

test crossings-2.5 {non-number in ys} -body {
    crossings {0 1 2} {0 x 2} 0.5
} -returnCodes error -match glob -result {crossings: ys element 1 is not a number*}

test crossings-2.6 {NaN in xs} -body {
    crossings {0 NaN 2} {0 1 2} 0.5
} -returnCodes error -match glob -result {crossings: xs element 1 is not a number*}

test crossings-2.7 {level not a number} -body {
    crossings {0 1 2} {0 1 2} high
} -returnCodes error -match glob -result {crossings: level is not a number*}

# ---------------------------------------------------------------------------
# trip_pct
# ---------------------------------------------------------------------------

# Ix from 0 to 10 uA in 34 points (steps of 0.303 uA, so no sample falls on
# the crossing).
set fwd [grid 0.0 10e-6 34]

test trip_pct-1.1 {trip at exactly 50 %} -body {
    trip_pct $fwd [ramp $fwd 4e-6 6e-6 3.3] 1.65 10e-6
} -match within -result {50.0 1e-9}

test trip_pct-1.2 {trip at 25 %} -body {
    trip_pct $fwd [ramp $fwd 2e-6 3e-6 3.3] 1.65 10e-6
} -match within -result {25.0 1e-9}

test trip_pct-1.3 {full scale divides} -body {
    trip_pct $fwd [ramp $fwd 4e-6 6e-6 3.3] 1.65 20e-6
} -match within -result {25.0 1e-9}

test trip_pct-2.1 {fold-back: the flag falls after the rise} -body {
    trip_pct $fwd [pwl {4e-6 0 6e-6 3.3 8e-6 3.3 9e-6 0} $fwd] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: fold-back:*fall*after the rise*}

test trip_pct-2.2 {the flag starts high, falls, then rises} -body {
    trip_pct $fwd [pwl {1e-6 3.3 2e-6 0 4e-6 0 6e-6 3.3} $fwd] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: the first crossing of the forward sweep is a fall*}

test trip_pct-2.3 {swapped edge: the flag only falls} -body {
    trip_pct $fwd [pwl {4e-6 3.3 6e-6 0} $fwd] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: the first crossing*is a fall*}

test trip_pct-2.4 {the flag stays low} -body {
    trip_pct $fwd [ramp $fwd 4e-6 6e-6 1.0] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: no crossing*}

test trip_pct-2.5 {the flag stays high} -body {
    trip_pct $fwd [pwl {0 3.3} $fwd] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: no crossing*}

test trip_pct-2.6 {decreasing sweep} -body {
    set rev [lreverse $fwd]
    trip_pct $rev [ramp $rev 4e-6 6e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: xs must be increasing*}

test trip_pct-2.7 {non-monotonic sweep} -body {
    trip_pct {0 2e-6 1e-6 3e-6} {0 0 3.3 3.3} 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: xs is not strictly monotonic*}

test trip_pct-2.8 {fs zero} -body {
    trip_pct $fwd [ramp $fwd 4e-6 6e-6 3.3] 1.65 0
} -returnCodes error -match glob -result {trip_pct: fs must be greater than zero*}

test trip_pct-2.9 {NaN in the flag} -body {
    trip_pct {0 1e-6 2e-6} {0 NaN 3.3} 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: flags element 1 is not a number*}

test trip_pct-2.10 {length mismatch} -body {
    trip_pct {0 1e-6 2e-6} {0 3.3} 1.65 10e-6
} -returnCodes error -match glob -result {trip_pct: xs has 3 values but flags has 2}

# ---------------------------------------------------------------------------
# hysteresis_pct
# ---------------------------------------------------------------------------

set rev [lreverse $fwd]

test hysteresis_pct-1.1 {rise at 52.8 %, fall at 47.2 %: 5.6 %} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [ramp $rev 3.72e-6 5.72e-6 3.3] 1.65 10e-6
} -match within -result {5.6 1e-9}

test hysteresis_pct-1.2 {full scale divides} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [ramp $rev 3.72e-6 5.72e-6 3.3] 1.65 20e-6
} -match within -result {2.8 1e-9}

test hysteresis_pct-1.3 {no hysteresis gives zero} -body {
    hysteresis_pct $fwd [ramp $fwd 4e-6 6e-6 3.3] \
        $rev [ramp $rev 4e-6 6e-6 3.3] 1.65 10e-6
} -match within -result {0.0 1e-9}

test hysteresis_pct-2.1 {falling crossing above the rising one} -body {
    hysteresis_pct $fwd [ramp $fwd 3.72e-6 5.72e-6 3.3] \
        $rev [ramp $rev 4.28e-6 6.28e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: the falling crossing*negative}

test hysteresis_pct-2.2 {forward and reverse swapped} -body {
    hysteresis_pct $rev [ramp $rev 3.72e-6 5.72e-6 3.3] \
        $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: fxs must be increasing*}

test hysteresis_pct-2.3 {reverse sweep given increasing} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $fwd [ramp $fwd 3.72e-6 5.72e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: rxs must be decreasing*}

test hysteresis_pct-2.4 {no rising crossing in the forward sweep} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 1.0] \
        $rev [ramp $rev 3.72e-6 5.72e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: no crossing*forward sweep}

test hysteresis_pct-2.5 {no falling crossing in the reverse sweep} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [pwl {0 3.3} $rev] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: no crossing*reverse sweep}

test hysteresis_pct-2.6 {reverse flag starts low and rises} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [pwl {3.72e-6 3.3 5.72e-6 0} $rev] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: the first crossing of the reverse sweep is a rise*}

test hysteresis_pct-2.7 {reverse flag falls, then rises again} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [pwl {0.5e-6 3.3 1.5e-6 0 3.72e-6 0 5.72e-6 3.3} $rev] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: fold-back:*rise*reverse sweep}

test hysteresis_pct-2.8 {forward fold-back} -body {
    hysteresis_pct $fwd [pwl {4.28e-6 0 6.28e-6 3.3 8e-6 3.3 9e-6 0} $fwd] \
        $rev [ramp $rev 3.72e-6 5.72e-6 3.3] 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: fold-back:*forward sweep}

test hysteresis_pct-2.9 {garbled reverse flag} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        {1e-6 0} {3.3 low} 1.65 10e-6
} -returnCodes error -match glob -result {hysteresis_pct: rflags element 1 is not a number*}

test hysteresis_pct-2.10 {fs negative} -body {
    hysteresis_pct $fwd [ramp $fwd 4.28e-6 6.28e-6 3.3] \
        $rev [ramp $rev 3.72e-6 5.72e-6 3.3] 1.65 -10e-6
} -returnCodes error -match glob -result {hysteresis_pct: fs must be greater than zero*}

# ---------------------------------------------------------------------------
# bw_hz
# ---------------------------------------------------------------------------

set bwf [logGrid 3 10 100]

test bw_hz-1.1 {first-order low-pass, fp = 7.3 MHz, DC gain 2.5} -body {
    set fp 7.3e6
    set mags {}
    foreach f $bwf {
        lappend mags [expr {2.5 / sqrt(1.0 + ($f / $fp) ** 2)}]
    }
    expr {[bw_hz $bwf $mags] / $fp}
} -match within -result {1.0 2e-4}

test bw_hz-1.2 {second-order low-pass with peaking: relative to the lowest frequency} -body {
    # |H|^2 = 1/((1-u)^2 + u/Q^2), u = (f/f0)^2; |H|^2 = 1/2 at
    # u = (b + sqrt(b^2 + 4))/2 with b = 2 - 1/Q^2.
    set f0 2e6
    set Q 2.0
    set b [expr {2.0 - 1.0 / $Q ** 2}]
    set f3 [expr {$f0 * sqrt(($b + sqrt($b * $b + 4.0)) / 2.0)}]
    set mags {}
    foreach f [logGrid 3 10 200] {
        set u [expr {($f / $f0) ** 2}]
        lappend mags [expr {1.0 / sqrt((1.0 - $u) ** 2 + $u / $Q ** 2)}]
    }
    expr {[bw_hz [logGrid 3 10 200] $mags] / $f3}
} -match within -result {1.0 2e-4}

test bw_hz-1.3 {first of two dips, the deep one first} -body {
    # dB linear in log f: 0, -6.02, 0, 0, -6.02 at 1k .. 10M.
    set h [expr {20.0 * log10(0.5)}]
    set mags {}
    foreach d [list 0.0 $h 0.0 0.0 $h] {
        lappend mags [expr {10.0 ** ($d / 20.0)}]
    }
    expr {log10([bw_hz {1e3 1e4 1e5 1e6 1e7} $mags])}
} -match within -result {3.5 1e-9}

test bw_hz-1.4 {first of two dips, the shallow one first} -body {
    set h [expr {20.0 * log10(0.5)}]
    set mags {}
    foreach d [list 0.0 -2.0 0.0 $h 0.0] {
        lappend mags [expr {10.0 ** ($d / 20.0)}]
    }
    expr {log10([bw_hz {1e3 1e4 1e5 1e6 1e7} $mags])}
} -match within -result {5.5 1e-9}

test bw_hz-2.1 {never drops 3 dB} -body {
    bw_hz {1e3 1e4 1e5} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {bw_hz: the magnitude never drops 3 dB*}

test bw_hz-2.2 {frequencies decreasing} -body {
    bw_hz {1e5 1e4 1e3} {1.0 0.5 0.1}
} -returnCodes error -match glob -result {bw_hz: freqs must be increasing*}

test bw_hz-2.3 {frequency zero} -body {
    bw_hz {0 1e4 1e5} {1.0 0.5 0.1}
} -returnCodes error -match glob -result {bw_hz: frequency 0.0 is not positive}

test bw_hz-2.4 {magnitude zero} -body {
    bw_hz {1e3 1e4 1e5} {1.0 0 0.1}
} -returnCodes error -match glob -result {bw_hz: magnitude 0.0 is not positive}

test bw_hz-2.5 {negative magnitude} -body {
    bw_hz {1e3 1e4 1e5} {1.0 -0.5 0.1}
} -returnCodes error -match glob -result {bw_hz: magnitude -0.5 is not positive}

test bw_hz-2.6 {length mismatch} -body {
    bw_hz {1e3 1e4 1e5} {1.0 0.5}
} -returnCodes error -match glob -result {bw_hz: freqs has 3 values but mags has 2}

test bw_hz-2.7 {NaN magnitude} -body {
    bw_hz {1e3 1e4 1e5} {1.0 NaN 0.1}
} -returnCodes error -match glob -result {bw_hz: mags element 1 is not a number*}

test bw_hz-2.8 {a single point} -body {
    bw_hz {1e3} {1.0}
} -returnCodes error -match glob -result {bw_hz: freqs needs at least 2*}

# ---------------------------------------------------------------------------
# phase_margin_deg
# ---------------------------------------------------------------------------

set pmf [logGrid 0 9 50]

test phase_margin_deg-1.1 {single pole, A = 1000: PM close to 90} -body {
    # |T| = 1 at fc = fp*sqrt(A^2-1); PM = 180 - atan(fc/fp).
    lassign [poles $pmf 1000.0 {1e3}] re im
    expr {[phase_margin_deg $pmf $re $im] - (180.0 - [deg [expr {atan(sqrt(1000.0**2 - 1))}]])}
} -match within -result {0.0 0.01}

test phase_margin_deg-1.2 {single pole, A = 1000: about 90 degrees} -body {
    lassign [poles $pmf 1000.0 {1e3}] re im
    phase_margin_deg $pmf $re $im
} -match within -result {90.06 0.02}

test phase_margin_deg-1.3 {single pole, A = 10} -body {
    lassign [poles $pmf 10.0 {1e3}] re im
    expr {[phase_margin_deg $pmf $re $im] - (180.0 - [deg [expr {atan(sqrt(99.0))}]])}
} -match within -result {0.0 0.01}

# Two poles: |T|^2 = A^2 / ((1 + u/p1^2)(1 + u/p2^2)), u = f^2. |T| = 1 at
# u^2/(p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - A^2 = 0.
proc twoPolePM {A p1 p2} {
    set a [expr {1.0 / ($p1 * $p2) ** 2}]
    set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
    set c [expr {1.0 - $A ** 2}]
    set u [expr {(-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a)}]
    set fc [expr {sqrt($u)}]
    return [expr {180.0 - [deg [expr {atan($fc / $p1) + atan($fc / $p2)}]]}]
}

test phase_margin_deg-1.4 {two poles, A = 1000, 1 kHz and 1 MHz} -body {
    lassign [poles $pmf 1000.0 {1e3 1e6}] re im
    set pm [phase_margin_deg $pmf $re $im]
    list [expr {abs($pm - [twoPolePM 1000.0 1e3 1e6]) < 0.05}] \
        [expr {$pm > 45 && $pm < 60}]
} -result {1 1}

test phase_margin_deg-1.5 {two poles, A = 1000, 1 kHz and 200 kHz} -body {
    lassign [poles $pmf 1000.0 {1e3 2e5}] re im
    set pm [phase_margin_deg $pmf $re $im]
    list [expr {abs($pm - [twoPolePM 1000.0 1e3 2e5]) < 0.05}] \
        [expr {$pm > 15 && $pm < 30}]
} -result {1 1}

test phase_margin_deg-1.6 {three poles: unwrapped past -180, negative PM} -body {
    # (1 + x^2)^(3/2) = 1000 gives x = sqrt(99); PM = 180 - 3 atan(x).
    lassign [poles $pmf 1000.0 {1e3 1e3 1e3}] re im
    expr {[phase_margin_deg $pmf $re $im] - (180.0 - 3.0 * [deg [expr {atan(sqrt(99.0))}]])}
} -match within -result {0.0 0.05}

# Two crossovers: dB = 20 cos(pi x) on x = log10(f) = 0 .. 4, so |T| falls
# through 1 at x = 0.5 and x = 2.5. The phase is piecewise linear in x.
set xs2 {}
for {set i 0} {$i <= 80} {incr i} {
    lappend xs2 [expr {$i / 20.0}]
}
set f2 {}
set db2 {}
foreach x $xs2 {
    lappend f2 [expr {10.0 ** $x}]
    lappend db2 [expr {20.0 * cos($PI * $x)}]
}

test phase_margin_deg-1.7 {first crossover taken: PM 70 there, 30 later} -body {
    lassign [polar $db2 [pwl {0 0 0.5 -110 2.5 -150} $xs2]] re im
    phase_margin_deg $f2 $re $im
} -match within -result {70.0 1e-6}

test phase_margin_deg-1.8 {first crossover taken: PM 30 there, 70 later} -body {
    lassign [polar $db2 [pwl {0 0 0.5 -150 2.5 -110} $xs2]] re im
    phase_margin_deg $f2 $re $im
} -match within -result {30.0 1e-6}

test phase_margin_deg-2.1 {wrong sign: negative at the lowest frequency} -body {
    lassign [poles $pmf -1000.0 {1e3}] re im
    phase_margin_deg $pmf $re $im
} -returnCodes error -match glob -result {phase_margin_deg: Re(T) is not positive*}

test phase_margin_deg-2.2 {|T| below 1 at the lowest frequency} -body {
    lassign [poles $pmf 0.5 {1e3}] re im
    phase_margin_deg $pmf $re $im
} -returnCodes error -match glob -result {phase_margin_deg: |T| is not above 1*}

test phase_margin_deg-2.3 {|T| never falls through 1} -body {
    set f [logGrid 0 4 20]
    lassign [poles $f 1e6 {1e3}] re im
    phase_margin_deg $f $re $im
} -returnCodes error -result {phase_margin_deg: |T| never falls through 1}

test phase_margin_deg-2.4 {frequencies not monotonic} -body {
    phase_margin_deg {1 100 10 1000} {10 1 0.1 0.01} {0 0 0 0}
} -returnCodes error -match glob -result {phase_margin_deg: freqs is not strictly monotonic*}

test phase_margin_deg-2.5 {im shorter than re} -body {
    phase_margin_deg {1 10 100} {10 1 0.1} {0 0}
} -returnCodes error -match glob -result {phase_margin_deg: re has 3 values but im has 2}

test phase_margin_deg-2.6 {NaN in im} -body {
    phase_margin_deg {1 10 100} {10 1 0.1} {0 NaN 0}
} -returnCodes error -match glob -result {phase_margin_deg: im element 1 is not a number*}

test phase_margin_deg-2.7 {frequency zero} -body {
    phase_margin_deg {0 10 100} {10 1 0.1} {0 -1 -1}
} -returnCodes error -match glob -result {phase_margin_deg: frequency 0.0 is not positive}

# ---------------------------------------------------------------------------
# delay_ns
# ---------------------------------------------------------------------------

# 0 .. 2 us in 10 ns steps.
set tt {}
for {set i 0} {$i <= 200} {incr i} {
    lappend tt [expr {$i * 1e-8}]
}

test delay_ns-1.1 {flag rises through 1.65 V at 1.2 us, t0 = 1 us} -body {
    delay_ns $tt [ramp $tt 1.1e-6 1.3e-6 3.3] 1.65 1e-6
} -match within -result {200.0 1e-6}

test delay_ns-1.2 {t0 between samples} -body {
    delay_ns $tt [ramp $tt 1.1e-6 1.3e-6 3.3] 1.65 1.055e-6
} -match within -result {145.0 1e-6}

test delay_ns-1.3 {a pulse before t0 is ignored} -body {
    delay_ns $tt [pwl {0.2e-6 0 0.4e-6 3.3 0.5e-6 3.3 0.6e-6 0 1.1e-6 0 1.3e-6 3.3} $tt] 1.65 1e-6
} -match within -result {200.0 1e-6}

test delay_ns-1.4 {first of two rises after t0} -body {
    delay_ns $tt [pwl {1.05e-6 0 1.15e-6 3.3 1.2e-6 3.3 1.3e-6 0 1.6e-6 0 1.7e-6 3.3} $tt] 1.65 1e-6
} -match within -result {100.0 1e-6}

test delay_ns-2.1 {flag already high at t0} -body {
    delay_ns $tt [ramp $tt 0.5e-6 0.7e-6 3.3] 1.65 1e-6
} -returnCodes error -match glob -result {delay_ns: v = * is already at or above the level*}

test delay_ns-2.2 {only a falling edge after t0} -body {
    delay_ns $tt [pwl {0.9e-6 1.0 1.1e-6 0} $tt] 1.65 1e-6
} -returnCodes error -match glob -result {delay_ns: no rising crossing*}

test delay_ns-2.3 {no edge at all} -body {
    delay_ns $tt [pwl {0 0} $tt] 1.65 1e-6
} -returnCodes error -match glob -result {delay_ns: no rising crossing*}

test delay_ns-2.4 {t0 before the first sample} -body {
    delay_ns $tt [ramp $tt 1.1e-6 1.3e-6 3.3] 1.65 -1e-6
} -returnCodes error -match glob -result {delay_ns: t0 = * is outside the time range*}

test delay_ns-2.5 {t0 at the end} -body {
    delay_ns $tt [ramp $tt 1.1e-6 1.3e-6 3.3] 1.65 2e-6
} -returnCodes error -match glob -result {delay_ns: t0 = * is outside the time range*}

test delay_ns-2.6 {times not increasing} -body {
    delay_ns {0 2e-9 1e-9 3e-9} {0 0 3.3 3.3} 1.65 0
} -returnCodes error -match glob -result {delay_ns: times is not strictly monotonic*}

test delay_ns-2.7 {t0 not a number} -body {
    delay_ns $tt [ramp $tt 1.1e-6 1.3e-6 3.3] 1.65 start
} -returnCodes error -match glob -result {delay_ns: t0 is not a number*}

# ---------------------------------------------------------------------------
# worst_min / worst_max
# ---------------------------------------------------------------------------

test worst_min-1.1 {smallest last} -body {
    worst_min {3 2 -2.5}
} -result -2.5

test worst_min-1.2 {smallest first} -body {
    worst_min {-2.5 2 3}
} -result -2.5

test worst_min-1.3 {one value, scientific notation} -body {
    list [worst_min {4.5e-7}] [worst_min {1e-6 2e-7}] [worst_min {2e-7 1e-6}]
} -result {4.5e-7 2e-7 2e-7}

test worst_max-1.1 {largest last} -body {
    worst_max {-2.5 2 3}
} -result 3.0

test worst_max-1.2 {largest first} -body {
    worst_max {3 2 -2.5}
} -result 3.0

test worst_max-1.3 {negative values} -body {
    list [worst_max {-4 -1.5}] [worst_max {-1.5 -4}]
} -result {-1.5 -1.5}

test worst_min-2.1 {empty list} -body {
    worst_min {}
} -returnCodes error -match glob -result {worst_min: values needs at least 1*}

test worst_max-2.1 {empty list} -body {
    worst_max {}
} -returnCodes error -match glob -result {worst_max: values needs at least 1*}

test worst_min-2.2 {non-number} -body {
    worst_min {1 abc 2}
} -returnCodes error -match glob -result {worst_min: values element 1 is not a number*}

test worst_max-2.2 {NaN} -body {
    worst_max {1 NaN 2}
} -returnCodes error -match glob -result {worst_max: values element 1 is not a number*}

test worst_max-2.3 {Inf} -body {
    worst_max {1 Inf}
} -returnCodes error -match glob -result {worst_max: values element 1 is not a number*}

test worst_min-2.3 {not a list} -body {
    worst_min "\{1 2"
} -returnCodes error -result {worst_min: values is not a Tcl list}

# ---------------------------------------------------------------------------
# From a wrdata file to a figure
# ---------------------------------------------------------------------------

test chain-1.1 {read a sweep from a file, trip at 50 %} -body {
    set text ""
    foreach x $fwd v [ramp $fwd 4e-6 6e-6 3.3] {
        append text [format " %.15e  %.15e  %.15e  %.15e \n" $x $v $x $x]
    }
    set rows [read_table [writeCase sweep.txt $text] 4]
    trip_pct [column $rows 0] [column $rows 1] 1.65 10e-6
} -match within -result {50.0 1e-9}

test chain-1.2 {a truncated last line fails the read} -body {
    set p [writeCase truncated.txt " 0.0 0.0 0.0 0.0\n 1e-6 0.0 1e-6\n"]
    read_table $p 4
} -returnCodes error -match glob -result {*line 2: expected 4 columns, got 3}

# ---------------------------------------------------------------------------

foreach path $caseFiles {
    file delete $path
}
set failed $::tcltest::numTests(Failed)
# ---------------------------------------------------------------------------
# step_gain, droop_pct
# ---------------------------------------------------------------------------

# Step response of (1 + s tz)/((1 + s tp)(1 + s tf)) sampled every dt from
# 0 to stop, the step at t0, offset and scale as a pmon current would have.
proc stepWave {t0 stop dt tp tz tf scale offset} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 0.5 * $dt} {set t [expr {$t + $dt}]} {
        set u [expr {$t - $t0}]
        if {$u <= 0.0} {
            set s 0.0
        } elseif {$tp == 0.0} {
            set s [expr {1.0 - exp(-$u / $tf)}]
        } else {
            # partial fractions of the doublet behind the fast pole
            set a [expr {($tp - $tz) / ($tp - $tf)}]
            set b [expr {($tz - $tf) / ($tp - $tf)}]
            set s [expr {1.0 - $a * exp(-$u / $tp) - $b * exp(-$u / $tf)}]
        }
        lappend times $t
        lappend values [expr {$offset + $scale * $s}]
    }
    list $times $values
}

test step_gain-1.1 {first-order step response: the -3 dB point at 1/(2 pi tau)} -body {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * 12e6)}]
    lassign [stepWave 2e-6 8e-6 0.5e-9 0.0 0.0 $tau -1e-7 3e-8] times values
    set freqs [logGrid 4 8 40]
    expr {[bw_hz $freqs [step_gain $times $values 2e-6 $freqs]] / 12e6}
} -match within -result {1.0 0.01}

test step_gain-1.2 {a falling step reads the same magnitudes} -body {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * 12e6)}]
    lassign [stepWave 2e-6 8e-6 0.5e-9 0.0 0.0 $tau 1e-7 3e-8] times values
    set freqs [logGrid 4 8 40]
    expr {[bw_hz $freqs [step_gain $times $values 2e-6 $freqs]] / 12e6}
} -match within -result {1.0 0.01}

test step_gain-1.3 {a doublet at 0.3 MHz with a 5 % lower zero, up to 3 MHz: 5 % and the fast pole's 1 %} -body {
    set tp [expr {1.0 / (2.0 * acos(-1.0) * 0.3e6)}]
    set tz [expr {0.95 * $tp}]
    set tf [expr {1.0 / (2.0 * acos(-1.0) * 20e6)}]
    lassign [stepWave 1e-6 12e-6 1e-9 $tp $tz $tf 2e-7 0.0] times values
    set freqs [logGrid 4 8 40]
    droop_pct $freqs [step_gain $times $values 1e-6 $freqs] 3e6
} -match within -result {5.98 0.1}

test step_gain-1.4 {the doublet's droop up to 1 MHz, against the exact response} -body {
    set tp [expr {1.0 / (2.0 * acos(-1.0) * 0.3e6)}]
    set tz [expr {0.95 * $tp}]
    set tf [expr {1.0 / (2.0 * acos(-1.0) * 20e6)}]
    lassign [stepWave 1e-6 12e-6 1e-9 $tp $tz $tf 2e-7 0.0] times values
    set freqs [logGrid 4 8 40]
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    set exact [expr {100.0 * (1.0 - hypot(1.0, $w * $tz) / hypot(1.0, $w * $tp) / hypot(1.0, $w * $tf))}]
    expr {[droop_pct $freqs [step_gain $times $values 1e-6 $freqs] 1e6] - $exact}
} -match within -result {0.0 0.1}

test step_gain-2.1 {a record that has not settled must fail} -body {
    set tau 2e-6
    lassign [stepWave 2e-6 8e-6 1e-9 0.0 0.0 $tau 1e-7 0.0] times values
    step_gain $times $values 2e-6 {1e5 1e6}
} -returnCodes error -match glob -result {step_gain: not settled*}

test step_gain-2.2 {a flat record must fail} -body {
    step_gain {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6 11e-6 12e-6} \
        {1 1 1 1 1 1 1 1 1 1 1 1 1} 2e-6 {1e6}
} -returnCodes error -match glob -result {step_gain: the response does not move}

test step_gain-2.3 {the step outside the record must fail} -body {
    step_gain {0 1e-6 2e-6} {0 1 1} 3e-6 {1e6}
} -returnCodes error -match glob -result {step_gain: t0 = * lies outside the record}

test step_gain-2.4 {a garbled value must fail} -body {
    step_gain {0 1e-6 2e-6} {0 x 1} 0.5e-6 {1e6}
} -returnCodes error -match glob -result {step_gain: values element 1 is not a number*}

test step_gain-2.5 {times out of order must fail} -body {
    step_gain {0 2e-6 1e-6} {0 1 1} 0.5e-6 {1e6}
} -returnCodes error -match glob -result {step_gain: times is not strictly monotonic*}

test droop_pct-1.1 {least magnitude up to fmax, not past it} -body {
    droop_pct {1e4 1e5 1e6 1e7} {2.0 1.9 1.96 1.0} 1e6
} -match within -result {5.0 1e-9}

test droop_pct-1.2 {the same dip later in the list} -body {
    droop_pct {1e4 1e5 1e6 1e7} {2.0 1.96 1.9 1.0} 1e6
} -match within -result {5.0 1e-9}

test droop_pct-1.3 {peaking is no droop} -body {
    droop_pct {1e4 1e5 1e6} {1.0 1.05 1.1} 1e6
} -match within -result {0.0 1e-9}

test droop_pct-2.1 {no frequency up to fmax must fail} -body {
    droop_pct {2e6 3e6} {1.0 0.9} 1e6
} -returnCodes error -match glob -result {droop_pct: no frequency at or below*}

cleanupTests
if {$failed > 0} {
    exit 1
}
exit 0
