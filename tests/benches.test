# tcltest suite for the bench scripts: tools/post.tcl and benches/loop.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bench_run]
file mkdir $cases

proc write_case {name text} {
    set handle [open [file join $::cases $name] w]
    puts -nonewline $handle $text
    close $handle
}

# runs post.tcl in the case folder; returns {exit-code output}
proc post {bench code {vdd 3.3}} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=$code SIGNOFF_VDD=$vdd]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] $bench 2>@1} output]
    list $status $output
}

# nested sweep, Ix inner and Iy outer, pmon at a fifth of the product plus an error
proc sweep_case {code error_at_fs_fs} {
    set fs [expr {(1 + $code) * 10e-6}]
    set text ""
    for {set j 0} {$j < 9} {incr j} {
        for {set i 0} {$i < 9} {incr i} {
            set ix [expr {$fs * ($i - 4) / 4.0}]
            set iy [expr {$fs * ($j - 4) / 4.0}]
            set product [expr {$ix * $iy / (10e-6 * (1 + $code) ** 2)}]
            if {$i == 8 && $j == 8} {
                set product [expr {$product + $error_at_fs_fs}]
            }
            append text [format "%.9e %.9e\n" $ix [expr {$product / 5.0}]]
        }
    }
    write_case sweep.txt $text
}

test sweep-known {one point 0.3 uA off reads 3 % of IB} -body {
    sweep_case 3 0.3e-6
    post sweep 3.0
} -result {0 {product_error_pct = 3}}

test sweep-code {data of code 3 read as code 1 must fail on its grid} -body {
    sweep_case 3 0
    post sweep 1
} -match glob -result {1 *point 0 has Ix*}

test sweep-code1 {a clean sweep at code 1 reads 0 %} -body {
    sweep_case 1 0
    lassign [post sweep 1] status output
    list $status [expr {[lindex $output end] < 1e-9}]
} -result {0 1}

test sweep-short {a sweep with a missing point must fail} -body {
    sweep_case 3 0
    set handle [open [file join $cases sweep.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-1]
    close $handle
    write_case sweep.txt [join $lines \n]\n
    lindex [post sweep 3] 0
} -result 1

test sweep-code-garbled {a code that is not a whole number must fail} -body {
    sweep_case 3 0
    lindex [post sweep 2.5] 0
} -result 1

# the core grid: x and y from -IB to +IB, pmon a fifth of the product
proc core_case {error_at_corner} {
    set text ""
    for {set j 0} {$j < 9} {incr j} {
        for {set i 0} {$i < 9} {incr i} {
            set x [expr {10e-6 * ($i - 4) / 4.0}]
            set y [expr {10e-6 * ($j - 4) / 4.0}]
            set product [expr {$x * $y / 10e-6}]
            if {$i == 0 && $j == 0} {
                set product [expr {$product + $error_at_corner}]
            }
            append text [format "%.9e %.9e\n" $x [expr {$product / 5.0}]]
        }
    }
    write_case core_sweep.txt $text
}

test core-known {a corner 0.45 uA off reads 4.5 %, whatever the code} -body {
    core_case 0.45e-6
    post core 3
} -result {0 {product_error_pct = 4.5}}

test core-sign {a product of the wrong sign at one corner reads 200 %} -body {
    core_case -20e-6
    post core 0
} -result {0 {product_error_pct = 200}}

test core-missing {no core data must fail} -body {
    file delete [file join $cases core_sweep.txt]
    lindex [post core 0] 0
} -result 1

# forward and reverse sweeps (step, ix, step, flag) with a rising edge at 50 % and a falling one at 44.4 %
proc trip_case {rise fall {lead_flag 0.0} {stuck 0}} {
    set fs 40e-6
    set forward ""
    for {set k 0} {$k < 5} {incr k} {
        append forward [format "%d %.9e %d %.4f\n" $k 0.0 $k [expr {$k == 0 ? $lead_flag : 0.0}]]
    }
    for {set k 0} {$k <= 400} {incr k} {
        set ix [expr {$k * 0.005 * $fs}]
        set high [expr {$ix >= $rise * $fs || $k < $stuck}]
        append forward [format "%d %.9e %d %.4f\n" [expr {$k + 5}] $ix [expr {$k + 5}] [expr {$high ? 3.3 : 0.0}]]
    }
    set reverse ""
    for {set k 0} {$k < 5} {incr k} {
        append reverse [format "%d %.9e %d %.4f\n" $k $fs $k 3.3]
    }
    for {set k 200} {$k >= 0} {incr k -1} {
        set ix [expr {$k * 0.005 * $fs}]
        append reverse [format "%d %.9e %d %.4f\n" [expr {205 - $k}] $ix [expr {205 - $k}] [expr {$ix > $fall * $fs ? 3.3 : 0.0}]]
    }
    write_case trip_forward.txt $forward
    write_case trip_reverse.txt $reverse
}

# supply sweeps (step, ix, step, flag) rising at low and high fractions of full scale
proc supply_case {low high} {
    set fs 40e-6
    foreach {name fraction level} [list trip_low.txt $low 2.7 trip_high.txt $high 3.6] {
        set text ""
        for {set k 0} {$k < 5} {incr k} {
            append text [format "%d %.9e %d %.4f\n" $k 0.0 $k 0.0]
        }
        for {set k 0} {$k <= 800} {incr k} {
            set ix [expr {(0.3 + $k * 0.0005) * $fs}]
            append text [format "%d %.9e %d %.4f\n" [expr {$k + 5}] $ix [expr {$k + 5}] [expr {$ix >= $fraction * $fs ? $level : 0.0}]]
        }
        write_case $name $text
    }
}

test supply-known {rising at 49.5 % and 50.2 % reads a 0.7 % shift} -body {
    supply_case 0.495 0.502
    lindex [post supply 3] 1
} -match regexp -result {trip_low_pct = 49.4\d*\ntrip_high_pct = 50.1\d*\ntrip_shift_pct = 0.7}

test supply-order {the shift is the same with the supplies the other way round} -body {
    supply_case 0.502 0.495
    lindex [split [lindex [post supply 3] 1] \n] end
} -result {trip_shift_pct = 0.7}

test supply-missing {a missing high-supply sweep must fail} -body {
    supply_case 0.495 0.502
    file delete [file join $cases trip_high.txt]
    lindex [post supply 3] 0
} -result 1

test trip-known {rising at 50 %, falling near 44.4 %} -body {
    trip_case 0.5 0.444
    lindex [post trip 3] 1
} -match regexp -result {trip_pct = 49.7\d*\nhysteresis_pct = 5\.\d+}

test trip-settling {a flag high in the settling steps alone is skipped} -body {
    trip_case 0.5 0.444 3.3
    lindex [post trip 3] 1
} -match regexp -result {trip_pct = 49.7\d*\nhysteresis_pct = 5\.\d+}

test trip-stuck {a flag still high after the settling steps must fail} -body {
    trip_case 0.5 0.444 3.3 3
    lindex [post trip 3] 0
} -result 1

test trip-missing {a missing reverse sweep must fail} -body {
    trip_case 0.5 0.444
    file delete [file join $cases trip_reverse.txt]
    lindex [post trip 3] 0
} -result 1

# overload sweeps at code 3 and 3.6 V with the right flag everywhere, then
# the flags of {file index} pairs in wrong set to the given level
proc overload_case {{wrong {}}} {
    set fs 40e-6
    set files [dict create]
    foreach {name sign} {ix_pp 1 iy_pp 1 ix_mm -1 iy_mm -1} {
        set rows {}
        for {set k 0} {$k <= 28} {incr k} {
            lappend rows [list [expr {$sign * (0.6 + 0.05 * $k) * $fs}] 3.6]
        }
        dict set files $name $rows
    }
    foreach {name ixlow iylow} {mp -1 0 pm 0 -1} {
        set rows {}
        for {set n 0} {$n < 25} {incr n} {
            lappend rows [list [expr {($ixlow + ($n % 5) / 4.0) * $fs}] 0.0]
        }
        dict set files $name $rows
    }
    foreach {name index level} $wrong {
        set rows [dict get $files $name]
        lset rows $index 1 $level
        dict set files $name $rows
    }
    dict for {name rows} $files {
        set text ""
        foreach row $rows {
            append text [format "%.9e %.6e\n" {*}$row]
        }
        write_case overload_$name.txt $text
    }
}

test overload-clean {no wrong point} -body {
    overload_case
    post overload 3.0 3.6
} -result {0 {wrong_flag_points = 0}}

test overload-foldback {fold-back from Ix = -1.40 FS with Iy = -FS} -body {
    set wrong {}
    for {set k 16} {$k <= 28} {incr k} {
        lappend wrong ix_mm $k 0.0
    }
    overload_case $wrong
    post overload 3.0 3.6
} -result {0 {first wrong point of the ix_mm sweep: Ix -1.40 FS, Iy -1.00 FS, flag 0.000 V
wrong_flag_points = 13
worst point: Ix -2.00 FS, Iy -1.00 FS, product 200 %, flag 0.000 V, high expected}}

test overload-worst-first {the point furthest from the trip wins, found first} -body {
    overload_case {ix_pp 28 0.0 pm 6 3.6}
    lindex [post overload 3.0 3.6] 1
} -match glob -result {*wrong_flag_points = 2
worst point: Ix 2.00 FS, Iy 1.00 FS, product 200 %, flag 0.000 V, high expected}

test overload-worst-last {the point furthest from the trip wins, found last} -body {
    overload_case {ix_pp 2 0.0 pm 4 3.6}
    lindex [post overload 3.0 3.6] 1
} -match glob -result {*wrong_flag_points = 2
worst point: Ix 1.00 FS, Iy -1.00 FS, product -100 %, flag 3.600 V, low expected}

test overload-midlevel {a flag at mid supply is wrong either way} -body {
    overload_case {iy_mm 0 1.8 mp 12 1.8}
    lindex [post overload 3.0 3.6] 1
} -match glob -result {*wrong_flag_points = 2*}

test overload-range {sweeps read at the wrong code must fail} -body {
    overload_case
    post overload 1.0 3.6
} -match glob -result {1 *overload_ix_pp.txt runs from 1.2 FS to 4 FS, not from 0.6 FS to 2 FS*}

test overload-missing {a missing quadrant must fail} -body {
    overload_case
    file delete [file join $cases overload_pm.txt]
    lindex [post overload 3.0 3.6] 0
} -result 1

test overload-short {a quadrant short of a point must fail} -body {
    overload_case
    set handle [open [file join $cases overload_mp.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-1]
    close $handle
    write_case overload_mp.txt [join $lines \n]\n
    post overload 3.0 3.6
} -match glob -result {1 {post.tcl overload: overload_mp.txt holds 24 points, expected 25*}}

# power-up at 2.7 V: every case settled on its DC state, then the changes
# in edits, each {case file node value} with file tran (last row) or dc
proc powerup_files {{edits {}}} {
    set nodes {flag 1 s1 2 s2s 3 s2d 4 es 5 ed 6}
    foreach {name high} {zero 0 pp 1 pm 0 mp 0 mm 1} {
        set state [list [expr {$high ? 2.7 : 0.0}] 1.75 1.34 1.74 0.83 0.93]
        set tran {}
        for {set k 0} {$k <= 6} {incr k} {
            lappend tran [list [expr {$k * 5e-6}] {*}$state]
        }
        set dc [list [list [lindex $state 0] {*}$state]]
        foreach {case file node value} $edits {
            if {$case ne $name} {
                continue
            }
            set column [dict get $nodes $node]
            if {$file eq "dc"} {
                lset dc 0 $column $value
            } else {
                lset tran end $column $value
            }
        }
        foreach {file rows} [list tran $tran dc $dc] {
            set text ""
            foreach row $rows {
                append text [join $row " "]\n
            }
            write_case powerup_${file}_$name.txt $text
        }
    }
}

test powerup-clean {every case on its DC state} -body {
    powerup_files
    lrange [split [lindex [post powerup 3.0 2.7] 1] \n] end-1 end
} -result {{max_difference_mv = 0} {mismatched_states = 0}}

test powerup-known {s2s 25 mV off its DC value is one mismatch} -body {
    powerup_files {pm dc s2s 1.315}
    lindex [post powerup 3.0 2.7] 1
} -match glob -result {*pm: largest difference 25.000 mV (s2s)*mismatch
*max_difference_mv = 25
mismatched_states = 1}

test powerup-small {a difference under 10 mV is no mismatch, and the larger one is printed, first} -body {
    powerup_files {pp tran s1 1.757 mm dc es 0.825}
    lrange [split [lindex [post powerup 3.0 2.7] 1] \n] end-1 end
} -result {{max_difference_mv = 7} {mismatched_states = 0}}

test powerup-small-reversed {the larger difference found last} -body {
    powerup_files {pp tran s1 1.755 mm dc es 0.823}
    lrange [split [lindex [post powerup 3.0 2.7] 1] \n] end-1 end
} -result {{max_difference_mv = 7} {mismatched_states = 0}}

test powerup-flag {a flag low after the ramp where the product is high} -body {
    powerup_files {mm tran flag 0.0 mm dc flag 0.0}
    lindex [post powerup 3.0 2.7] 1
} -match glob -result {*mm: *flag 0.000 V after the ramp and 0.000 V at DC, high expected, mismatch*mismatched_states = 1}

test powerup-drift {a node still moving at the end is a mismatch} -body {
    powerup_files {zero tran ed 0.95 zero dc ed 0.95}
    lindex [post powerup 3.0 2.7] 1
} -match glob -result {*zero: largest difference 0.000 mV (flag), drift 20.000 mV*mismatch*mismatched_states = 1}

test powerup-missing {a missing DC file must fail} -body {
    powerup_files
    file delete [file join $cases powerup_dc_mp.txt]
    lindex [post powerup 3.0 2.7] 0
} -result 1

test powerup-short {a transient that stops early must fail} -body {
    powerup_files
    write_case powerup_tran_pp.txt "0 0 1 1 1 1 1\n1e-05 2.7 1.75 1.34 1.74 0.83 0.93\n"
    post powerup 3.0 2.7
} -match glob -result {1 *powerup_tran_pp.txt ends at 10 us, before 30 us*}

# code change at 3.3 V: code1 falls at 1 us, the product goes from 10 % to
# 40 % of full scale (pmon at a fifth of it) through the given bumps {start end peak}, and the flag
# is high on the samples from rise to fall, both in us, so each pulse
# reads 5 ns longer than fall - rise
proc code_change_case {bumps spans {code0 3.3} {stop 3.0}} {
    set text ""
    for {set k 0} {$k <= round($stop * 200)} {incr k} {
        set t [expr {$k * 0.005}]
        set code1 [expr {$t < 1.0 ? 3.3 : ($t >= 1.01 ? 0.0 : 3.3 * (1.01 - $t) / 0.01)}]
        set product [expr {$t <= 1.01 ? 10.0 : 40.0}]
        foreach {start end peak} $bumps {
            if {$t >= $start && $t <= $end} {
                set product $peak
            }
        }
        set flag 0.0
        foreach {rise fall} $spans {
            if {$t >= $rise && $t <= $fall} {
                set flag 3.3
            }
        }
        append text [format "%.6e %.4f %.6e %.4f %.4f\n" [expr {$t * 1e-6}] $flag \
            [expr {$product / 500.0 * 10e-6}] $code1 $code0]
    }
    write_case code_change.txt $text
}

test code-change-known {a 180 ns flag pulse and a peak of 106 %} -body {
    code_change_case {1.015 1.03 106.0} {1.05 1.225}
    lindex [post code_change 3.0] 1
} -result {product_before_pct = 10
product_after_pct = 40
peak_product_pct = 106
overshoot_pct = 66
flag_pulses = 1
flag_pulse_ns = 180}

test code-change-peak-first {the higher of two bumps, first} -body {
    code_change_case {1.015 1.03 106.0 1.1 1.12 70.0} {}
    lindex [split [lindex [post code_change 3.0] 1] \n] 2
} -result {peak_product_pct = 106}

test code-change-peak-last {the higher of two bumps, last} -body {
    code_change_case {1.015 1.03 70.0 1.1 1.12 106.0} {}
    lindex [split [lindex [post code_change 3.0] 1] \n] 2
} -result {peak_product_pct = 106}

test code-change-two-pulses {two pulses add up} -body {
    code_change_case {} {1.05 1.1 1.5 1.6}
    lrange [split [lindex [post code_change 3.0] 1] \n] end-1 end
} -result {{flag_pulses = 2} {flag_pulse_ns = 160}}

test code-change-code0 {a code0 that falls too is not a change from 3 to 1} -body {
    code_change_case {} {} 0.0
    post code_change 3.0
} -match glob -result {1 *code0 leaves vdd*}

test code-change-latched {a flag still high at the end must fail} -body {
    code_change_case {} {1.05 3.1}
    post code_change 3.0
} -match glob -result {1 *flag still high at the end of the run*}

test code-change-high-before {a flag high before the change must fail} -body {
    code_change_case {} {0.5 0.6}
    post code_change 3.0
} -match glob -result {1 *flag high before the code change*}

test code-change-short {a run that stops soon after the change must fail} -body {
    code_change_case {} {} 3.3 1.5
    post code_change 3.0
} -match glob -result {1 *under 1 us*}

test code-change-missing {a missing waveform must fail} -body {
    file delete [file join $cases code_change.txt]
    lindex [post code_change 3.0] 0
} -result 1

# bandwidth: a first-order step of pmon at 12.0005 us on top of a settled
# zero, at the corner and at -40 C, 3.6 V; fp in MHz for each condition
proc bandwidth_case {code fp_corner fp_cold {offset 0.0} {scale 1.0} {temp_cold -40}} {
    set fs [expr {(1 + $code) * 10e-6}]
    set step [expr {$scale * 0.05 * $fs / (5.0 * (1 + $code))}]
    foreach {condition fp vdd} [list corner $fp_corner 3.3 cold_high $fp_cold 3.6] {
        set tau [expr {1.0 / (2.0 * acos(-1.0) * $fp * 1e6)}]
        set text ""
        for {set i 0} {$i <= 8000} {incr i} {
            set t [expr {10e-6 + $i * 1e-9}]
            set u [expr {$t - 12.0005e-6}]
            set v [expr {$u > 0 ? $step * (1.0 - exp(-$u / $tau)) : 0.0}]
            append text [format "%.9e %.6f %.9e\n" $t $vdd [expr {$offset + $v}]]
        }
        write_case bandwidth_$condition.txt $text
    }
    write_case run.log "bandwidth case corner\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nbandwidth case cold_high\nDoing analysis at TEMP = $temp_cold.000000 and TNOM = 27.000000\n"
}

proc post_bandwidth {code} {
    set env [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=$code SIGNOFF_VDD=3.3 SIGNOFF_TEMP=27]
    set status [catch {exec env {*}$env tclsh [file join $::root tools post.tcl] bandwidth 2>@1} output]
    list $status $output
}

proc figure_of {output name} {
    regexp -line "^$name = (\\S+)$" $output -> value
    return $value
}

test bandwidth-known {each condition's -3 dB point, the least of both as the row's figure} -body {
    bandwidth_case 3 12.0 9.0
    lassign [post_bandwidth 3] status output
    list $status [expr {abs([figure_of $output bw_corner_mhz] / 12.0 - 1) < 0.02}] \
        [expr {abs([figure_of $output bw_cold_high_mhz] / 9.0 - 1) < 0.02}] \
        [expr {abs([figure_of $output bw_mhz] / 9.0 - 1) < 0.02}] \
        [expr {abs([figure_of $output worst_droop_pct] - 100.0 * (1.0 - 1.0 / hypot(1.0, 1.0 / 9.0))) < 0.05}]
} -result {0 1 1 1 1}

test bandwidth-order {the least of both whichever condition holds it} -body {
    bandwidth_case 3 9.0 12.0
    lassign [post_bandwidth 3] status output
    list $status [expr {abs([figure_of $output bw_mhz] / 9.0 - 1) < 0.02}]
} -result {0 1}

test bandwidth-dead-state {pmon far from zero before the step must fail} -body {
    bandwidth_case 3 12.0 9.0 5e-6
    lindex [post_bandwidth 3] 0
} -result 1

test bandwidth-gain {a step ten times the product's must fail} -body {
    bandwidth_case 3 12.0 9.0 0.0 10.0
    post_bandwidth 3
} -match glob -result {1 *the step moved pmon*}

test bandwidth-half-gain {a step of half the product's must fail} -body {
    bandwidth_case 3 12.0 9.0 0.0 0.5
    post_bandwidth 3
} -match glob -result {1 *the step moved pmon*}

test bandwidth-temperature {a condition at the wrong temperature must fail} -body {
    bandwidth_case 3 12.0 9.0 0.0 1.0 27
    post_bandwidth 3
} -match glob -result {1 *cold_high ran at 27*}

test bandwidth-missing {a missing condition file must fail} -body {
    bandwidth_case 3 12.0 9.0
    file delete [file join $cases bandwidth_cold_high.txt]
    lindex [post_bandwidth 3] 0
} -result 1

# loop.tcl netlist edits
set argv0 tests
source [file join $root benches loop.tcl]
set netlist ".subckt other a b\nXF2s b a vdd vdd sg13_hv_pmos w=1u l=1u\n.ends\n.subckt squarer_pair vdd vss s2s f2s c2\nXF2s s2s f2s vdd vdd sg13_hv_pmos w=40u l=1u ng=1 m=1\nXB f2s f2s vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1\nXRs s2s c2 vss rppd w=0.5u l=78u m=1 b=0\n.ends\n"

test break-gate {only the feed of the named cell moves onto brk} -body {
    set out [break_gate $netlist squarer_pair s2s f2s vdd]
    list [regexp {XF2s s2s brk vdd vdd} $out] [regexp {XF2s b a vdd vdd} $out] \
        [regexp {XB f2s f2s vdd vdd} $out] [regexp {lbrk f2s brk 1e9} $out]
} -result {1 1 1 1}

test break-gate-shadow {the moved gate leaves a shadow load on its old net} -body {
    set out [break_gate $netlist squarer_pair s2s f2s vdd]
    list [regexp {XF2s_shadow shadow_XF2s_d f2s shadow_XF2s_s shadow_XF2s_s sg13_hv_pmos w=40u l=1u} $out] \
        [regexp {eXF2s_d shadow_XF2s_d 0 s2s 0 1} $out] [regexp {eXF2s_s shadow_XF2s_s 0 vdd 0 1} $out] \
        [llength [regexp -all -inline {_shadow } $out]]
} -result {1 1 1 1}

test break-gate-missing {a device that is not there must fail} -body {
    break_gate $netlist squarer_pair s2s nosuchnet vdd
} -returnCodes error -match glob -result {no device in squarer_pair*}

test break-gate-extracted {units named source first, as extraction may, move too} -body {
    set extracted ".subckt squarer_pair vdd vss s2s f2s c2\nX0 vdd f2s s2s vdd sg13_hv_pmos w=20u l=1u\nX1 s2s f2s vdd vdd sg13_hv_pmos w=20u l=1u\nX2 vdd f2s f2s vdd sg13_hv_pmos w=10u l=1u\n.ends\n"
    set out [break_gate $extracted squarer_pair s2s f2s vdd]
    list [regexp {X0 vdd brk s2s vdd} $out] [regexp {X1 s2s brk vdd vdd} $out] \
        [regexp {X2 vdd f2s f2s vdd} $out] [regexp {eX0_s shadow_X0_s 0 s2s 0 1} $out]
} -result {1 1 1 1}

test break-gate-wildcard-order {with a wildcard the named source must stay the source} -body {
    set cell ".subckt comparator vdd vss in a\nXN in a out vss sg13_hv_nmos w=1u l=1u\n.ends\n"
    break_gate $cell comparator * a in
} -returnCodes error -match glob -result {no device in comparator*}

# an extracted comparator: the followers named drain-first and source-first,
# the gain stage's GN on in and the second stage's QN on a beside them
set comparator_text ".subckt comparator vdd vss in vbn vbp flag\nX3 in a vss vdd sg13_hv_pmos w=8u l=0.5u\nX7 vdd a in vss sg13_hv_nmos w=4u l=0.5u\nX9 gb in a vss sg13_hv_nmos w=1u l=1u\nX2 qb a b vss sg13_hv_nmos w=1u l=8u\n.ends\n"

test break-followers {both followers move onto brk in either order, the other devices on a and in stay} -body {
    set out [break_followers $comparator_text]
    list [regexp {X3 in brk vss vdd} $out] [regexp {X7 vdd brk in vss} $out] \
        [regexp {X9 gb in a vss} $out] [regexp {X2 qb a b vss} $out] \
        [llength [regexp -all -inline {lbrk a brk} $out]] [llength [regexp -all -inline {_shadow } $out]]
} -result {1 1 1 1 1 2}

test break-followers-missing {a comparator without its pull-down follower must fail} -body {
    break_followers [string map {"X3 in a vss" "X3 in b vss"} $comparator_text]
} -returnCodes error -match glob -result {no device in comparator with drain vss, gate a, source in}

set buffer_text ".subckt buffer vdd vss in gp gn\nXD11 dn gn vss vss sg13_hv_nmos w=4u l=8u ng=2 m=1\nXL0N dn lg0n vss vss sg13_hv_nmos w=4u l=8u ng=2 m=1\nXL1Na dn lg1n vss vss sg13_hv_nmos w=4u l=8u ng=2 m=1\nXL1Nb dn lg1n vss vss sg13_hv_nmos w=4u l=8u ng=2 m=1\nXO1N o1 gn vss vss sg13_hv_nmos w=10u l=8u ng=5 m=1\nXNC gn nv dn vss sg13_hv_nmos w=10u l=1u ng=1 m=1\nXD10 dp gp vdd vdd sg13_hv_pmos w=10u l=2u ng=2 m=1\n.ends\n"

test unit-gates {the units that each code switches in} -body {
    list [unit_gates n 0] [unit_gates n 1] [unit_gates p 2] [unit_gates p 3]
} -result {gn {gn lg0n} {gp lg1p} {gp lg0p lg1p}}

test break-units {the code's units on dn move onto brk in a copy, the copy leg and the original stay} -body {
    set out [break_units $buffer_text n 3]
    list [regexp {\.subckt buffer_lb vdd vss in gp gn} $out] [regexp {\.subckt buffer vdd vss in gp gn} $out] \
        [llength [regexp -all -inline {\nXL\S+ dn brk vss} $out]] [regexp {\nXD11 dn brk vss} $out] \
        [regexp {\nXO1N o1 gn vss} $out] [regexp {lbrk gn brk 1e9} $out] \
        [llength [regexp -all -inline {XD11 dn gn vss} $out]]
} -result {1 1 3 1 1 1 1}

test break-units-code0 {code 0 opens the loop at the one unit, the legs stay off} -body {
    set out [break_units $buffer_text n 0]
    list [llength [regexp -all -inline { brk vss} $out]] [regexp {\nXL0N dn lg0n vss} [string range $out [string first buffer_lb $out] end]]
} -result {1 1}

test break-units-short {a buffer without its units must fail} -body {
    break_units [string map {"XL1Nb dn" "XL1Nb dx"} $buffer_text] n 2
} -returnCodes error -match glob -result {buffer: 2 core units on dn*}

test break-units-extracted {extracted fingers, source first, count by width and all move} -body {
    set extracted ".subckt buffer vdd vss in gp gn\nX0 vss gn dn vss sg13_hv_nmos w=2u l=8u\nX1 dn gn vss vss sg13_hv_nmos w=2u l=8u\nX2 vss lg0n dn vss sg13_hv_nmos w=2u l=8u\nX3 dn lg0n vss vss sg13_hv_nmos w=2u l=8u\nX4 o1 gn vss vss sg13_hv_nmos w=2u l=8u\nX5 vss vss vss vss sg13_hv_nmos w=2u l=8u\n.ends\n"
    set out [string range [break_units $extracted n 1] [string first buffer_lb [break_units $extracted n 1]] end]
    list [llength [regexp -all -inline {\nX\d+ \S+ brk } $out]] [regexp {\nX4 o1 gn vss} $out] [regexp {\nX0 vss brk dn vss} $out]
} -result {4 1 1}

test break-units-extracted-short {an extracted buffer short of one finger must fail} -body {
    set extracted ".subckt buffer vdd vss in gp gn\nX0 vss gn dn vss sg13_hv_nmos w=2u l=8u\nX1 dn gn vss vss sg13_hv_nmos w=2u l=8u\nX2 vss lg0n dn vss sg13_hv_nmos w=2u l=8u\n.ends\n"
    break_units $extracted n 1
} -returnCodes error -match glob -result {buffer: 1.5 core units on dn*}

test retarget-top {only the instance under test moves onto the broken copy} -body {
    retarget_top "xbx vdd vss ix gpx gnx buffer\nxby vdd vss iy gpy gny buffer" xby
} -result "xbx vdd vss ix gpx gnx buffer\nxby vdd vss iy gpy gny buffer_lb"

test retarget-top-missing {an instance that is not there must fail} -body {
    retarget_top "xbx vdd vss ix gpx gnx buffer" xby
} -returnCodes error -match glob -result {top level has 0 instances xby*}

test device-by-nets {finds the instance by its drain, gate and source} -body {
    device_by_nets $netlist squarer_pair f2s f2s vdd
} -result xb

test device-by-nets-resistor {a resistor on the same nets is not a transistor} -body {
    device_by_nets $netlist squarer_pair s2s c2 vss
} -returnCodes error -match glob -result {no device in squarer_pair*}

test plane-points {nine distinct points, each input at -FS, 0 and +FS, from zero input one step at a time} -body {
    set points [plane_points sum 40e-6]
    set names [lsort -unique [lmap point $points {lindex $point 0}]]
    set steps 1
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set moved [expr {abs([lindex $a 1] - [lindex $b 1]) + abs([lindex $a 2] - [lindex $b 2])}]
        if {abs($moved - 40e-6) > 1e-12} {
            set steps 0
        }
    }
    list [llength $points] [llength $names] [lindex $points 0] [lindex $points 6] $steps
} -result {9 9 {sum_ix_zero_iy_zero 0.0 0.0} {sum_ix_minus_iy_minus -4e-5 -4e-5} 1}

test plane-deck {one op and one ac per point, plots cleared after each} -body {
    set header /h.spice
    set root /r
    set points [plane_points sum 40e-6]
    set wanted {}
    foreach point $points {
        lappend wanted [lindex $point 0]
    }
    set deck [plane_deck title /c.spice xdut.xsq f2s $points /d "" "" 1e10 $wanted]
    list [llength [regexp -all -inline {\nac dec 40 1k 1g\n} $deck]] \
        [llength [regexp -all -inline {\nop\n} $deck]] \
        [llength [regexp -all -inline {destroy all} $deck]] \
        [regexp {alter iix dc = 4e-5\nalter iiy dc = -4e-5\n} $deck] \
        [regexp {wrdata /d/loop_sum_ix_plus_iy_minus.txt real\(loopgain\) imag\(loopgain\)\ndestroy all\n\.endc} $deck] \
        [regexp {let loopgain = -v\(xdut.xsq.f2s\) / v\(xdut.xsq.brk\)} $deck] \
        [regexp {\.control\noption rshunt=1e10\n} $deck]
} -result {9 9 18 1 1 1 1}

test plane-deck-path {points not wanted take only their op, as steps of the path} -body {
    set header /h.spice
    set root /r
    set points [plane_points sum 40e-6]
    set deck [plane_deck title /c.spice xdut.xsq f2s [lrange $points 0 6] /d "" "" 1e12 {sum_ix_minus_iy_minus}]
    list [llength [regexp -all -inline {\nac dec 40 1k 1g\n} $deck]] \
        [llength [regexp -all -inline {\nop\n} $deck]] \
        [regexp -all {echo "flag_(\w+)} $deck] [regexp {echo "flag_sum_ix_minus_iy_minus} $deck] \
        [regexp {option rshunt=1e12} $deck]
} -result {1 7 1 1 1}

# return ratio of a known loop, written as ngspice wrdata does (f re f im),
# 1 kHz to 1 GHz at 40 points a decade
proc loop_case {name gain poles {count 241}} {
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        set re 1.0
        set im 0.0
        foreach p $poles {
            set a [expr {1.0 / (1.0 + ($f / $p) ** 2)}]
            lassign [list [expr {($re + $im * $f / $p) * $a}] [expr {($im - $re * $f / $p) * $a}]] re im
        }
        append text [format "%.9e %.9e %.9e %.9e\n" $f [expr {$gain * $re}] $f [expr {$gain * $im}]]
    }
    write_case loop_$name.txt $text
}

# margin of gain / ((1 + j f/p1) (1 + j f/p2)) by bisection on |T| = 1
proc two_pole_margin {gain p1 p2} {
    set lo 1e3
    set hi 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set mag [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$mag > 1} {set lo $f} else {set hi $f}
    }
    expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}
}

test loop-margin-known {two poles, 1 kHz and 5 MHz, gain 1e4: 38.7 degrees} -body {
    loop_case known 1e4 {1e3 5e6}
    set pm [margin_of [gain_table $cases known]]
    list [expr {abs($pm - [two_pole_margin 1e4 1e3 5e6]) < 0.2}] [expr {$pm > 36 && $pm < 41}]
} -result {1 1}

test loop-margin-lower {the second pole twice as low: 28.0 degrees} -body {
    loop_case low 1e4 {1e3 2.5e6}
    set pm [margin_of [gain_table $cases low]]
    list [expr {abs($pm - [two_pole_margin 1e4 1e3 2.5e6]) < 0.2}] [expr {$pm > 26 && $pm < 30}]
} -result {1 1}

test loop-table-short {an ac sweep with a missing frequency must fail} -body {
    loop_case short 1e4 {1e3 5e6} 240
    gain_table $cases short
} -returnCodes error -match glob -result {*240 of 241*}

test loop-table-missing {a point whose ac wrote nothing must fail} -body {
    file delete [file join $cases loop_gone.txt]
    gain_table $cases gone
} -returnCodes error -match glob -result {*no such file*}

test loop-table-garbled {a garbled number must fail} -body {
    loop_case garbled 1e4 {1e3 5e6}
    set path [file join $cases loop_garbled.txt]
    set handle [open $path]
    set text [read $handle]
    close $handle
    write_case loop_garbled.txt [regsub {^(\S+) \S+} $text {\1 nan}]
    gain_table $cases garbled
} -returnCodes error -match glob -result {*not a number*}

test condition-header {the corner's header at -40 C, 3.6 V, the rest kept} -body {
    condition_header ".lib x mos_ff\n.temp 125\n.param vdd=2.7\n.param code=3\n" 3.6 -40
} -result ".lib x mos_ff\n.temp -40\n.param vdd=3.6\n.param code=3\n"

test condition-header-missing {a header without its temperature must fail} -body {
    condition_header ".lib x mos_ff\n.param vdd=2.7\n" 3.6 -40
} -returnCodes error -match glob -result {the header holds no single line*}

test least-margin-order {the least margin and its point, in both orders} -body {
    list [least_margin {sum_a 61.5 difference_b 48.25}] [least_margin {difference_b 48.25 sum_a 61.5}]
} -result {{48.25 difference_b} {48.25 difference_b}}

test least-margin-empty {no margin at all must fail} -body {
    least_margin {}
} -returnCodes error -match glob -result {no loop margin*}

test comparator-open {a loop below unit gain is reported by its peak and left out} -body {
    loop_case comparator_quiet 0.5 {1e6}
    lassign [comparator_figures [gain_table $cases comparator_quiet] low] lines pair
    list $lines $pair
} -result {{{comparator_low_peak_loop_gain = 0.5} {comparator_low_loop_closed = 0}} {}}

test comparator-closed {a loop above unit gain gives its margin} -body {
    loop_case comparator_loud 1e4 {1e3 5e6}
    lassign [comparator_figures [gain_table $cases comparator_loud] high] lines pair
    list [lindex $pair 0] [expr {abs([lindex $pair 1] - [two_pole_margin 1e4 1e3 5e6]) < 0.2}] [lindex $lines 1]
} -result {comparator_high 1 {comparator_high_loop_closed = 1}}

test flag-levels {flag levels by point from the deck log} -body {
    write_case flags.log "flag_comparator_low = 1.2E-09\nDoing analysis\nflag_comparator_high = 3.3\n"
    flag_levels [file join $cases flags.log]
} -result {comparator_low 1.2E-09 comparator_high 3.3}

test flag-levels-garbled {a level split by another message is left out} -body {
    write_case flags.log "flag_comparator_low = 1.2E-09\nflag_comparator_high = 3.3Note: vc0\n"
    dict keys [flag_levels [file join $cases flags.log]]
} -result {comparator_low}

# a point is whole with its flag on the side asked and a whole ac table
proc whole_case {name level want {count 241} {gain 100}} {
    global rundir cases
    set rundir $cases
    loop_case $name $gain {1e6} $count
    point_whole [dict create $name $level] $name $want 3.3
}

test point-whole {flag on either side where none is asked, on its side where one is} -body {
    list [whole_case pw_any 3.3 -] [whole_case pw_high 3.3 1] [whole_case pw_low 2e-9 0]
} -result {1 1 1}

test point-whole-wrong-state {a flag on the wrong side, in either order, is no whole point} -body {
    list [whole_case pw_wrong_high 3.3 0] [whole_case pw_wrong_low 2e-9 1]
} -result {0 0}

test point-whole-missing {no flag, a garbled flag or a short ac table is no whole point} -body {
    global rundir cases
    set rundir $cases
    loop_case pw_nolevel 100 {1e6}
    list [point_whole [dict create] pw_nolevel - 3.3] \
        [point_whole [dict create pw_nolevel 3.3Note] pw_nolevel - 3.3] \
        [whole_case pw_short 3.3 1 100] \
        [point_whole [dict create pw_nofile 3.3] pw_nofile - 3.3]
} -result {0 0 0 0}

test point-whole-dead-loop {a plane point with a loop gain below 1 at the lowest frequency is no whole point, the comparator's open loop is} -body {
    list [whole_case pw_dead 3.3 1 241 0.5] [whole_case pw_live 3.3 1 241 100] [whole_case pw_open 3.3 - 241 0.5]
} -result {0 1 1}

test vdd-of {the supply comes from the corner header} -body {
    write_case header.spice "* slow_cold\n.temp -40\n.param vdd=2.7\n.param code=3.0\n"
    list [vdd_of [file join $cases header.spice]] \
        [catch {vdd_of [file join $cases flags.log]}]
} -result {2.7 1}

# ngspice's fourier report of a 100 kHz record, as the thd bench's log holds it
proc fourier_log {thd {frequency 100000} {magnitude 2.011383499e-06}} {
    return "No. of Data Rows : 8487
Fourier analysis for i(vpmon):
  No. Harmonics: 10, THD: $thd %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase
-------- ---------       ---------       -----           ---------       -----------
 0       0               1.971114335e-08 0               0               0
 1       $frequency          $magnitude -2.13120282     1               0
 2       200000          2.937035472e-09 146.3207302     0.001460206606  148.451933
 3       300000          8.749073666e-09 -43.3213591     0.004349778981  -41.1901563

Note: Simulation executed from .control section
"
}

set post_script [file join [file dirname [file dirname [file normalize [info script]]]] tools post.tcl]
proc thd_post {log {freq 100000}} {
    write_case run.log $log
    set settings [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=3 SIGNOFF_VDD=3.3 SIGNOFF_FREQ=$freq]
    set status [catch {exec env {*}$settings tclsh $::post_script thd 2>@1} output]
    list $status $output
}

test thd-known {0.477804 % and a fundamental of 2.011 uA} -body {
    thd_post [fourier_log 0.477804]
} -result {0 {thd_pct = 0.4778
fundamental_ua = 2.011}}

test thd-factor {a THD twice as large reads twice as large} -body {
    lindex [split [lindex [thd_post [fourier_log 0.955608]] 1] "\n"] 0
} -result {thd_pct = 0.9556}

test thd-missing {a log without a fourier report must fail} -body {
    thd_post "No. of Data Rows : 8487\nNote: Simulation executed from .control section\n"
} -match glob -result {1 *expected one fourier report*found 0*}

test thd-garbled {a THD that is not a number must fail} -body {
    thd_post [fourier_log nan]
} -match glob -result {1 *no THD in the fourier report*}

test thd-negative {a negative THD must fail} -body {
    thd_post [fourier_log -0.5]
} -match glob -result {1 *no THD in the fourier report*}

test thd-twice {two reports must fail} -body {
    thd_post "[fourier_log 0.4]\n[fourier_log 0.5]"
} -match glob -result {1 *found 2*}

test thd-frequency {a fundamental at another frequency must fail} -body {
    thd_post [fourier_log 0.477804] 1e6
} -match glob -result {1 *not 1e6 Hz*}

test thd-dead {a fundamental far from IB/5 at pmon must fail} -body {
    thd_post [fourier_log 0.477804 100000 1.0e-06]
} -match glob -result {1 *more than 20 % from*}

test thd-no-frequency {a run without SIGNOFF_FREQ must fail} -body {
    write_case run.log [fourier_log 0.477804]
    set settings [list SIGNOFF_DIR=$::cases SIGNOFF_CODE=3 SIGNOFF_VDD=3.3]
    catch {exec env -u SIGNOFF_FREQ {*}$settings tclsh $::post_script thd 2>@1} output
    set output
} -match glob -result {*SIGNOFF_FREQ is not set*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
