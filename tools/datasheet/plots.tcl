# Plots: the product, the trip loop and the frequency response that tools/plots.tcl draws

namespace eval ::vptdatasheet {
    variable plot_images {product datasheet_product.png trip datasheet_trip.png bandwidth datasheet_bandwidth.png}
}

# trip_pct and hysteresis_pct of the nominal trip run at typ, code 3
proc ::vptdatasheet::nominal_trip {block} {
    set path [file join [bench_run [dict get $block folder] trip typ 3] post.log]
    need_figures [read_figures $path "trip figures"] $path {trip_pct hysteresis_pct}
}

proc ::vptdatasheet::plots_section {block docdir} {
    variable plot_images
    dict for {name image} $plot_images {
        if {![file isfile [file join $docdir $image]]} {
            error "[file join $docdir $image] is missing; make datasheet draws the plots first"
        }
    }
    set trip [nominal_trip $block]
    set text "
Plots
-----

Each plot is drawn by ``tools/plots.tcl`` from the run folders of the block run ([block_tag $block]) under build/signoff/vinpowertrip/spec.

.. image:: [dict get $plot_images product]

The product at pmon, scaled to per cent of full scale, against Ix at code 3 and typ, with Iy at -FS, -FS/2, 0, FS/2 and FS (sweep/typ_code_3/sweep.txt). The lines join the measured points and the dashed lines are the ideal product.

.. image:: [dict get $plot_images trip]

The flag against Ix at code 3 and typ with Iy at full scale, from the forward and reverse DC sweeps of the nominal trip run (trip/typ_code_3, not one of its mismatch samples). Its rising crossing is at [fmt [dict get $trip trip_pct]] % and its hysteresis is [fmt [dict get $trip hysteresis_pct]] %.

.. image:: [dict get $plot_images bandwidth]

The small-signal product at pmon against frequency at code 3, Iy at full scale and Ix at zero, relative to its value at the lowest frequency, at every corner, from the response to a step of Ix after a supply ramp. The solid lines are at the corner's own supply and temperature (bandwidth/CORNER_code_3/bandwidth_corner.txt) and the dashed lines at -40 C, 3.6 V in the corner's process (bandwidth_cold_high.txt).
"
    return $text
}
