# tcltest suite for the Code change section (tools/datasheet/code_change.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet code_change.tcl]
use_suite code_change

# a code change run and the delay run of the same corner
proc code_change_run {corner post} {
    write_case cc/spec/code_change/${corner}_code_3.0/cells.spice "* The cells of bench code_change\n.subckt x\n.ends\n"
    write_case cc/spec/code_change/${corner}_code_3.0/post.log $post
    write_case run/spec/delay/${corner}_code_3/cells.spice "* The cells of bench delay\n.subckt x\n.ends\n"
}

set code_change_post "product_before_pct = 10.37\nproduct_after_pct = 41.2\npeak_product_pct = 102.2\novershoot_pct = 61.03\nflag_pulses = 1\nflag_pulse_ns = 246\n"

test code-change-known {the code-change figures are read per corner} -setup fresh -body {
    code_change_run typ $code_change_post
    dict get [::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] typ] typ flag_pulse_ns
} -result 246

test code-change-missing {a figure missing from post.log must fail} -setup fresh -body {
    code_change_run typ [string map {"flag_pulse_ns = 246\n" ""} $code_change_post]
    ::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] typ
} -returnCodes error -match glob -result {*printed no flag_pulse_ns}

test code-change-netlists {a run on other netlists must fail} -setup fresh -body {
    code_change_run typ $code_change_post
    write_case run/spec/delay/typ_code_3/cells.spice "* The cells of bench delay\n.subckt y\n.ends\n"
    ::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] typ
} -returnCodes error -match glob -result {*used other netlists*}

test code-change-no-run {a corner without a run must fail} -setup fresh -body {
    code_change_run typ $code_change_post
    ::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] {typ slow_cold}
} -returnCodes error -match glob -result {expected one code_change run at slow_cold*}

test code-change-garbled {a figure that is not a number must fail} -setup fresh -body {
    code_change_run typ [string map {"flag_pulses = 1" "flag_pulses = many"} $code_change_post]
    ::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] typ
} -returnCodes error -match glob -result {unparsed figure in *post.log: flag_pulses = many}

test code-change-five {the five lock corners, each from its own run} -setup fresh -body {
    set corners {typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap}
    foreach corner $corners width {281.1 152.2 416.6 206.4 140.5} {
        code_change_run $corner [string map [list "flag_pulse_ns = 246" "flag_pulse_ns = $width"] $code_change_post]
    }
    set read [::vptdatasheet::read_code_change [file join $::cases cc] [file join $::cases run] $corners]
    lmap corner $corners {dict get $read $corner flag_pulse_ns}
} -result {281.1 152.2 416.6 206.4 140.5}

proc code_change_figures {peaks widths} {
    set result [dict create]
    foreach corner {typ slow_cold} peak $peaks width $widths {
        dict set result $corner [dict create product_before_pct 10.44 product_after_pct 41.24 \
            peak_product_pct $peak overshoot_pct [expr {$peak - 41.24}] flag_pulses 1 flag_pulse_ns $width]
    }
    return $result
}

test code-change-range {the overshoot and the flag's time from least to most, in both orders} -body {
    set up [::vptdatasheet::code_change_section [code_change_figures {105.1 110} {152.2 281.1}] {typ slow_cold}]
    set down [::vptdatasheet::code_change_section [code_change_figures {110 105.1} {281.1 152.2}] {typ slow_cold}]
    set want "overshoots to 105.1 % to 110 %, and the flag is asserted for 152.2 ns to 281.1 ns before"
    list [contains $up $want] [contains $down $want]
} -result {1 1}

test code-change-equal {equal figures at every corner give one figure, not a range} -body {
    contains [::vptdatasheet::code_change_section [code_change_figures {105.1 105.1} {152.2 281.1}] {typ slow_cold}] \
        "overshoots to 105.1 %, and the flag is asserted for 152.2 ns to 281.1 ns before"
} -result 1

test code-change-table {a corner's line gives its six figures} -body {
    set text [::vptdatasheet::code_change_section [code_change_figures {105.1 110} {281.1 152.2}] {typ slow_cold} "schematic, squarer_pair and subtractor extracted"]
    list [contains $text "   * - typ\n     - 10.44\n     - 41.24\n     - 105.1\n     - 63.86\n     - 1\n     - 281.1\n"] \
        [contains $text "Figures from the code change run (schematic, squarer_pair and subtractor extracted):"]
} -result {1 1}

finish
