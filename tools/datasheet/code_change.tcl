# Code change: the product and the flag when code1 falls while the block runs

namespace eval ::vptdatasheet {
    variable code_change_figures {product_before_pct product_after_pct peak_product_pct
        overshoot_pct flag_pulses flag_pulse_ns}
}

# post.log figures of the code-change bench at each corner. Its cells must
# be the sign-off's, which the delay bench of the same corner also ran.
proc ::vptdatasheet::read_code_change {folder block corners} {
    variable code_change_figures
    set result [dict create]
    foreach corner $corners {
        set run [bench_run $folder code_change $corner 3]
        set ours [lrange [split [slurp [file join $run cells.spice] netlist] \n] 1 end]
        set delay [bench_run $block delay $corner 3]
        set theirs [lrange [split [slurp [file join $delay cells.spice] netlist] \n] 1 end]
        if {$ours ne $theirs} {
            error "the code_change run at $corner used other netlists than the sign-off in $block"
        }
        set path [file join $run post.log]
        set figures [read_figures $path "code_change figures"]
        foreach name $code_change_figures {
            if {![dict exists $figures $name]} {
                error "the code_change run at $corner printed no $name"
            }
        }
        dict set result $corner $figures
    }
    return $result
}

# "least unit to most unit", or one figure where they are equal
proc ::vptdatasheet::span {values unit} {
    set least [fmt [tcl::mathfunc::min {*}$values]]
    set most [fmt [tcl::mathfunc::max {*}$values]]
    if {$least eq $most} {
        return "$least $unit"
    }
    return "$least $unit to $most $unit"
}

proc ::vptdatasheet::code_change_section {code_change corners {from schematic}} {
    variable code_change_figures
    set rows {}
    foreach corner $corners {
        set figures [dict get $code_change $corner]
        set row [list $corner]
        foreach name $code_change_figures {
            lappend row [fmt [dict get $figures $name]]
        }
        lappend rows $row
    }
    set widths [lmap corner $corners {dict get $code_change $corner flag_pulse_ns}]
    set peaks [lmap corner $corners {dict get $code_change $corner peak_product_pct}]
    set text "
Code change
-----------

The code pins are static straps, decoded by inverters inside the buffers, and are meant to be tied when the block is placed. A change while the block runs upsets the product on the way. The code change bench starts at code 3 with Ix = 8 uA and Iy = 20 uA and lets code1 fall at 1 us with a 10 ns edge, so the product moves from 10 % to 40 % of full scale and should never trip. On the way it overshoots to [span $peaks %], and the flag is asserted for [span $widths ns] before it falls again. A system that changes the code while running must ignore the flag for longer than that. Figures from the code change run ($from):

"
    append text [list_table {Corner "Product before (%)" "Settled product (%)" "Peak product (%)" "Overshoot (%)" "Flag pulses" "Flag high (ns)"} $rows]
    return $text
}
