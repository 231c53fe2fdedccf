# tcltest suite for the Plots section (tools/datasheet/plots.tcl) and the plot data of tools/plots.tcl
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet plots.tcl]
source [file join $root tools plots.tcl]
use_suite plots

# plot data

test plot-product {the product is pmon times five in per cent, Iy from -FS to FS} -setup fresh -body {
    set text ""
    for {set n 0} {$n < 81} {incr n} {
        set ix [expr {40e-6 * (($n % 9) - 4) / 4.0}]
        set iy [expr {40e-6 * (($n / 9) - 4) / 4.0}]
        append text [format "%.6e %.6e\n" $ix [expr {$ix * $iy / 160e-6 / 5}]]
    }
    set blocks [::vptplots::product_blocks [write_case sweep.txt $text] 3]
    list [llength $blocks] [format "%.3f %.3f %.3f" {*}[lindex $blocks 0 8]] [format "%.3f %.3f %.3f" {*}[lindex $blocks 3 0]]
} -result {5 {40.000 -100.000 -100.000} {-40.000 -50.000 -50.000}}

test plot-product-short {a sweep with a point missing must fail} -setup fresh -body {
    ::vptplots::product_blocks [write_case sweep.txt "0 0\n1e-5 1e-7\n"] 3
} -returnCodes error -match glob -result {*holds 2 points, expected 81}

test plot-trip {the trip rows skip the settling steps and scale Ix to full scale} -setup fresh -body {
    set text ""
    foreach step {0 4 5 6} ix {-1e-6 0 20e-6 20.02e-6} flag {0 0 0 3.3} {
        append text "$step $ix $step $flag\n"
    }
    lmap row [::vptplots::trip_rows [write_case trip_forward.txt $text] 3] {format "%.3f %.1f" {*}$row}
} -result {{50.000 0.0} {50.050 3.3}}

# a first-order step of pmon at 12.0005 us, pole at 10 MHz
proc response_case {{name bandwidth_corner.txt} {pole 10e6}} {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * $pole)}]
    set text ""
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {10e-6 + $i * 1e-9}]
        set u [expr {$t - 12.0005e-6}]
        append text [format "%.9e 3.3 %.9e\n" $t [expr {$u > 0 ? 1e-7 * (1.0 - exp(-$u / $tau)) : 0.0}]]
    }
    write_case $name $text
}

test plot-response {the response in dB against the lowest frequency, -3 dB at the pole} -setup fresh -body {
    set rows [::vptplots::response_rows [response_case]]
    set at [lindex $rows 120]
    list [format %.3f [lindex $rows 0 1]] [format %.0f [lindex $at 0]] [expr {abs([lindex $at 1] + 3.01) < 0.1}]
} -result {0.000 10000000 1}

test plot-response-garbled {a garbled response file must fail} -setup fresh -body {
    ::vptplots::response_rows [write_case bandwidth_corner.txt "1e-5 3.3 0\n1.3e-5 x 1e-7\n"]
} -returnCodes error -match glob -result {*line 2*}

test plot-response-conditions {each corner at its own condition first, then each at -40 C, 3.6 V} -setup fresh -body {
    foreach corner {typ fast_hot} pole {10e6 5e6} {
        response_case spec/bandwidth/${corner}_code_3/bandwidth_corner.txt $pole
        response_case spec/bandwidth/${corner}_code_3/bandwidth_cold_high.txt [expr {2 * $pole}]
    }
    set blocks [::vptplots::response_blocks [file join $::cases spec] {typ fast_hot}]
    lmap block $blocks {format %.1f [lindex $block 120 1]}
} -result {-3.0 -7.0 -1.0 -3.0}

test plot-response-no-cold {a corner without its -40 C, 3.6 V record must fail} -setup fresh -body {
    response_case spec/bandwidth/typ_code_3/bandwidth_corner.txt
    ::vptplots::response_blocks [file join $::cases spec] typ
} -returnCodes error -match glob -result {*bandwidth_cold_high.txt*}

# the section

proc plots_run {{trip "trip_pct = 50.15\nhysteresis_pct = 4.9\n"}} {
    lock_file trip typ 3 post.log $trip
    foreach image {datasheet_product.png datasheet_trip.png datasheet_bandwidth.png} {
        write_case doc/$image png
    }
    lock_run {{trip_delay delay.trip_delay_ns {at most 300} ns 0 {}}} {}
}

test plots-section {the images, the nominal trip's figures and both bandwidth conditions} -setup fresh -body {
    set text [::vptdatasheet::plots_section [plots_run] [file join $::cases doc]]
    list [contains $text ".. image:: datasheet_product.png\n"] [contains $text ".. image:: datasheet_trip.png\n"] \
        [contains $text ".. image:: datasheet_bandwidth.png\n"] \
        [contains $text "Its rising crossing is at 50.15 % and its hysteresis is 4.9 %."] \
        [contains $text "dashed lines at -40 C, 3.6 V"] [contains $text "block run (schematic, squarer_pair and subtractor extracted)"]
} -result {1 1 1 1 1 1}

test plots-no-image {a plot that was not drawn must fail} -setup fresh -body {
    set run [plots_run]
    file delete [file join $::cases doc datasheet_bandwidth.png]
    ::vptdatasheet::plots_section $run [file join $::cases doc]
} -returnCodes error -match glob -result {*datasheet_bandwidth.png is missing; make datasheet draws the plots first}

test plots-no-hysteresis {a nominal trip run without its hysteresis must fail} -setup fresh -body {
    ::vptdatasheet::plots_section [plots_run "trip_pct = 50.15\n"] [file join $::cases doc]
} -returnCodes error -match glob -result {*post.log has no hysteresis_pct}

test plots-garbled-trip {a trip that is not a number must fail} -setup fresh -body {
    ::vptdatasheet::plots_section [plots_run "trip_pct = none\nhysteresis_pct = 4.9\n"] [file join $::cases doc]
} -returnCodes error -match glob -result {unparsed figure in *: trip_pct = none}

finish
