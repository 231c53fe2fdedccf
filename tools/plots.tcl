#!/usr/bin/env tclsh
# Plots of the datasheet, drawn by gnuplot from the run folders of the last sign-off.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval ::vptplots {
    variable ib 10e-6
    variable settling 5
    variable terminal {set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced}
}

proc ::vptplots::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# sweep.txt: ix and i(vpmon), Ix inner and Iy outer, nine points each from
# -FS to FS. Returns five blocks, Iy at -FS, -FS/2, 0, FS/2 and FS, of
# {ix_ua product_pct ideal_pct}.
proc ::vptplots::product_blocks {path code} {
    variable ib
    set fs [expr {(1 + $code) * $ib}]
    set table [::vptmeasure::read_table $path 2]
    if {[llength $table] != 81} {
        error "$path holds [llength $table] points, expected 81"
    }
    set blocks {}
    foreach outer {0 2 4 6 8} {
        set iy [expr {$fs * ($outer - 4) / 4.0}]
        set block {}
        foreach inner {0 1 2 3 4 5 6 7 8} {
            lassign [lindex $table [expr {9 * $outer + $inner}]] ix ipmon
            if {abs($ix - $fs * ($inner - 4) / 4.0) > 1e-3 * $fs} {
                error "$path point [expr {9 * $outer + $inner}] has Ix $ix, not on the grid"
            }
            lappend block [list [expr {$ix * 1e6}] [expr {500.0 * $ipmon / $ib}] \
                [expr {100.0 * $ix * $iy / ($fs * $fs)}]]
        }
        lappend blocks $block
    }
    return $blocks
}

# trip_forward.txt or trip_reverse.txt: step ix step flag; rows after the
# settling steps as {ix_pct flag}
proc ::vptplots::trip_rows {path code} {
    variable ib
    variable settling
    set fs [expr {(1 + $code) * $ib}]
    set rows {}
    foreach row [::vptmeasure::read_table $path 4] {
        if {[lindex $row 0] >= $settling} {
            lappend rows [list [expr {100.0 * [lindex $row 1] / $fs}] [lindex $row 3]]
        }
    }
    if {[llength $rows] == 0} {
        error "$path has no row after its settling steps"
    }
    return $rows
}

# bandwidth_corner.txt: time, vdd and i(vpmon) around a step of Ix at
# 12.0005 us; rows of {hz db} relative to the lowest frequency, from the step
# response as the bench reads it
proc ::vptplots::response_rows {path} {
    set table [::vptmeasure::read_table $path 3]
    set freqs {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend freqs [expr {10.0 ** (4.0 + $i / 40.0)}]
    }
    set mags [::vptmeasure::step_gain [::vptmeasure::column $table 0] \
        [::vptmeasure::column $table 2] 12.0005e-6 $freqs]
    set reference [lindex $mags 0]
    lmap hz $freqs magnitude $mags {
        if {$magnitude <= 0} {
            error "$path has a zero magnitude at $hz Hz"
        }
        list $hz [expr {20 * log10($magnitude / $reference)}]
    }
}

# Responses of every corner at its own condition, then of every corner at
# -40 C, 3.6 V, from the bandwidth runs under spec
proc ::vptplots::response_blocks {spec corners} {
    set blocks {}
    foreach condition {corner cold_high} {
        foreach corner $corners {
            lappend blocks [response_rows [file join $spec bandwidth ${corner}_code_3 bandwidth_$condition.txt]]
        }
    }
    return $blocks
}

proc ::vptplots::blocks_text {blocks} {
    set text ""
    foreach block $blocks {
        foreach row $block {
            append text [join $row " "] \n
        }
        append text \n\n
    }
    return $text
}

proc ::vptplots::draw {spec workdir docdir corners} {
    variable terminal
    file mkdir $workdir

    # product against Ix
    write_file [file join $workdir product.dat] \
        [blocks_text [product_blocks [file join $spec sweep typ_code_3 sweep.txt] 3]]
    set script "$terminal
set output '[file join $docdir datasheet_product.png]'
set xlabel 'Ix (uA)'
set ylabel 'product (% of full scale)'
set grid
set key outside right center
set xrange \[-40:40\]
set yrange \[-110:110\]
titles = '-FS -FS/2 0 FS/2 FS'
plot for \[k=0:4\] '[file join $workdir product.dat]' index k using 1:2 with linespoints pt 7 ps 0.5 lc k+1 title 'Iy = '.word(titles, k+1), \\
     for \[k=0:4\] '[file join $workdir product.dat]' index k using 1:3 with lines dt 2 lc k+1 notitle
"

    # trip loop
    set folder [file join $spec trip typ_code_3]
    write_file [file join $workdir trip.dat] [blocks_text [list \
        [trip_rows [file join $folder trip_forward.txt] 3] \
        [trip_rows [file join $folder trip_reverse.txt] 3]]]
    append script "
set output '[file join $docdir datasheet_trip.png]'
set xlabel 'Ix (% of full scale), Iy at full scale'
set ylabel 'flag (V)'
set key inside right bottom
set xrange \[40:56\]
set yrange \[-0.2:3.6\]
plot '[file join $workdir trip.dat]' index 0 using 1:2 with lines lw 2 lc 1 title 'forward (Ix rising)', \\
     '' index 1 using 1:2 with lines lw 2 dt 2 lc 2 title 'reverse (Ix falling)'
"

    # frequency response, each corner's own condition and then -40 C, 3.6 V
    write_file [file join $workdir response.dat] [blocks_text [response_blocks $spec $corners]]
    set count [llength $corners]
    append script "
set output '[file join $docdir datasheet_bandwidth.png]'
set logscale x
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'pmon relative to low frequency (dB)'
set key inside left bottom
set autoscale x
set yrange \[-12:2\]
names = '[join $corners { }]'
plot for \[k=0:[expr {$count - 1}]\] '[file join $workdir response.dat]' index k using 1:2 with lines lw 2 lc k+1 title word(names, k+1), \\
     for \[k=0:[expr {$count - 1}]\] '' index $count+k using 1:2 with lines lw 1 dt 2 lc k+1 notitle, \\
     NaN with lines lw 1 dt 2 lc 'black' title '-40 C, 3.6 V (dashed)', \\
     -3 with lines dt 3 lc 'black' title '-3 dB'
"
    write_file [file join $workdir plots.gp] $script
    if {[catch {exec gnuplot [file join $workdir plots.gp] 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: plots.tcl SIGNOFF_SPEC_DIR WORK_DIR DOC_DIR CORNER ..."
        exit 2
    }
    if {[catch {::vptplots::draw {*}[lrange $argv 0 2] [lrange $argv 3 end]} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}
