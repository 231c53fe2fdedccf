# tcltest suite for the Reference section (tools/datasheet/reference.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet reference.tcl]
use_suite reference

test reference-figures {the reference bench's thresholds are read at every corner} -setup fresh -body {
    set figures "wrong_states = 0\nthreshold_ua = 1.517\nflag_rise_ua = 2.81\nthreshold_cold_high_ua = 2.054\nflag_rise_cold_high_ua = 4.25\nthreshold_hot_low_ua = 0.8417\nflag_rise_hot_low_ua = 1.29\n"
    write_case run/spec/reference/typ_code_3/post.log "case line, not a figure\n$figures"
    set read [::vptdatasheet::reference_figures [file join $::cases run] typ]
    list [dict get $read typ threshold_ua] [dict get $read typ flag_rise_hot_low_ua]
} -result {1.517 1.29}

test reference-figures-missing {a reference run without a threshold must fail} -setup fresh -body {
    write_case run/spec/reference/typ_code_3/post.log "wrong_states = 0\nthreshold_ua = 1.517\n"
    ::vptdatasheet::reference_figures [file join $::cases run] typ
} -returnCodes error -match glob -result {*has no threshold_cold_high_ua}

test reference-figures-no-run {a corner without a reference run must fail} -setup fresh -body {
    ::vptdatasheet::reference_figures [file join $::cases run] typ
} -returnCodes error -match glob -result {expected one reference run at typ*}

test reference-figures-garbled {a threshold that is not a number must fail} -setup fresh -body {
    write_case run/spec/reference/typ_code_3/post.log "threshold_ua = 1.5.1\n"
    ::vptdatasheet::reference_figures [file join $::cases run] typ
} -returnCodes error -match glob -result {unparsed figure in *: threshold_ua = 1.5.1}

proc reference_post {corner threshold cold hot rise rise_cold rise_hot} {
    lock_file reference $corner 3 post.log "good at 3.3 V: good iref, zero inputs, flag low expected\nwrong_states = 0\nthreshold_ua = $threshold\nflag_rise_ua = $rise\nthreshold_cold_high_ua = $cold\nflag_rise_cold_high_ua = $rise_cold\nthreshold_hot_low_ua = $hot\nflag_rise_hot_low_ua = $rise_hot\n"
}

test reference-section {each condition in its own line and each corner in its own column} -setup fresh -body {
    reference_post typ 1.517 2.054 0.8417 2.81 4.25 1.29
    reference_post slow_cold_fast_cap 1.058 1.911 0.773 1.11 2.97 0.87
    set run [lock_run {{reference reference.wrong_states {at most 0} cases 0 {}}} {}]
    set text [::vptdatasheet::reference_section $run {typ slow_cold_fast_cap}]
    list [contains $text "   * - iref at which\n     - typ\n     - slow_cold_fast_cap\n"] \
        [contains $text "   * - leg threshold, at the corner (uA)\n     - 1.517\n     - 1.058\n"] \
        [contains $text "   * - leg threshold, -40 C and 3.6 V (uA)\n     - 2.054\n     - 1.911\n"] \
        [contains $text "   * - flag rises, 125 C and 2.7 V (uA)\n     - 1.29\n     - 0.87\n"] \
        [contains $text "(schematic, squarer_pair and subtractor extracted run)"]
} -result {1 1 1 1 1}

test reference-section-corner {a corner of the block without its reference run must fail} -setup fresh -body {
    reference_post typ 1.517 2.054 0.8417 2.81 4.25 1.29
    set run [lock_run {{reference reference.wrong_states {at most 0} cases 0 {}}} {}]
    ::vptdatasheet::reference_section $run [dict get $run config corners]
} -returnCodes error -match glob -result {expected one reference run at slow_cold, code 3*}

finish
