# Current-source margin: the device that sets the row at each corner and code

# command.log of one margin run: the least margin and the device that sets
# it, with its nets and operating point
proc ::vptdatasheet::read_margin {path} {
    set figures [need_figures [read_figures $path "margin figures"] $path min_margin_mv]
    set lines [split [slurp $path "margin figures"] \n]
    set index [lsearch -regexp $lines {^set by }]
    if {$index < 0} {
        error "$path has no \"set by\" line"
    }
    if {![regexp {^set by (\S+) at (\([^)]*\)), code ([0-9]+) \(drain (\S+), gate (\S+), source (\S+)\)$} \
            [lindex $lines $index] -> device point code drain gate source]} {
        error "$path: cannot parse \"[lindex $lines $index]\""
    }
    if {![regexp {^  at (\S+) uA, VDS (\S+) mV, Vdsat (\S+) mV$} [lindex $lines $index+1] -> current vds vdsat]
            || ![is_number $current] || ![is_number $vds] || ![is_number $vdsat]} {
        error "$path has no operating point after its \"set by\" line"
    }
    set margin [dict get $figures min_margin_mv]

    # the bench prints each to 0.1 mV
    if {abs($vds - $vdsat - $margin) > 0.15} {
        error "$path gives a margin of $margin mV, but VDS - Vdsat of $device is [format %.1f [expr {$vds - $vdsat}]] mV"
    }
    dict create margin $margin device $device point $point code $code drain $drain gate $gate \
        source $source current_ua $current vds_mv $vds vdsat_mv $vdsat
}

proc ::vptdatasheet::margin_section {block} {
    set row [row_of_figure $block margin.min_margin_mv]
    if {$row eq ""} {
        error "the block configuration has no row of margin.min_margin_mv"
    }
    set values [values_of $block $row]
    if {[llength $values] == 0} {
        error "the row $row has no figures in the block run"
    }
    set rows {}
    foreach value $values {
        set corner [dict get $value corner]
        set code [dict get $value code]
        set path [file join [bench_run [dict get $block folder] margin $corner $code] command.log]
        set setting [read_margin $path]
        if {[dict get $setting code] != $code} {
            error "$path is set at code [dict get $setting code], not at code $code"
        }
        if {abs([dict get $setting margin] - [dict get $value value]) > 0.05} {
            error "$path gives [dict get $setting margin] mV, but the row $row reads [dict get $value value] mV at $corner, code $code"
        }
        dict with setting {
            lappend rows [list $corner $code [fmt $margin] $device $point "$drain, $gate, $source" \
                [fmt $current_ua] [fmt $vds_mv] [fmt $vdsat_mv]]
        }
    }
    set text "
Current-source margin
---------------------

The margin bench finds every current source of the block by one rule and gives the least VDS - Vdsat of any of them over the input plane and at the trip point. For the row $row, the device that sets the figure at each corner and code is given with its drain, gate and source nets and its operating point at the point where it is least (margin runs of the block run, [block_tag $block]):

"
    append text [list_table {Corner Code "Margin (mV)" Device "Point (Ix, Iy)" "Drain, gate, source" "Current (uA)" "VDS (mV)" "Vdsat (mV)"} $rows]
    return $text
}
