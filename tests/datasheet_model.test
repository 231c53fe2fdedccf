# tcltest suite for the Model parameters and Trip against the reference sections (tools/datasheet/model.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet model.tcl]
use_suite model

test rows-model-known {a model figure is tagged model although its netlist is the schematic} -setup fresh -body {
    set run [mini_run]
    set extra [list [dict create row thd corner typ code 3 statistic {} value 0.42 unit % netlist schematic]]
    set run [dict replace $run values [concat [dict get $run values] $extra]]
    set row [row_of [::vptdatasheet::rows_of $run] thd]
    set text [::vptdatasheet::model_section $run]
    list [dict get $row cells] [dict get $row tag] \
        [string match "*   * - model.thd_pct\n     - 0.42\n     - model not in this run\n*" $text] \
        [string match "*   * - model.ilim_ua\n     - model not in this run\n     - model not in this run\n*" $text]
} -result {{0.42 {model not in this run}} model 1 1}

test model-parameters {fitted parameters come from the model run folder of each corner} -setup fresh -body {
    set run [mini_run]
    write_case run/spec/model/typ_code_3.0/parameters.txt "ilim_ua = 5.214\ntau_s_ns = 160.1\n"
    set text [::vptdatasheet::model_section $run]
    list [string match "*   * - model.ilim_ua\n     - 5.214\n     - model not in this run\n*" $text] \
        [string match "*   * - model.tau_s_ns\n     - 160.1\n*" $text] \
        [string match "*   * - model.ihys_ua\n     - model not in this run\n*" $text]
} -result {1 1 1}

test model-parameters-garbled {a garbled parameter file must fail} -setup fresh -body {
    set run [mini_run]
    write_case run/spec/model/typ_code_3.0/parameters.txt "ilim_ua = five\n"
    ::vptdatasheet::model_section $run
} -returnCodes error -match glob -result {unparsed line in *parameters.txt: ilim_ua = five}

test model-parameters-missing {a model run without its parameter file must fail} -setup fresh -body {
    set run [mini_run]
    file mkdir [file join $::cases run spec model typ_code_3.0]
    ::vptdatasheet::model_section $run
} -returnCodes error -match glob -result {*parameters.txt*}

# a whole parameters.txt as the model bench writes it, with the trip
# matches of one corner
proc parameters {{matches {0.000118582 0.0501205 0.000429448 0.00622468}}} {
    lassign $matches trip code0 iref5 iref3
    set text ""
    foreach {name value} {ilim_ua 5.21335 ihys_ua 0.568921 k_per_ua 70.3085 tau_p_ns 9.44298 tau_s_ns 173.398
            rin_x_kohm 6.19631 vin_x_v 1.68627 rin_y_kohm 6.19614 vin_y_v 1.68626 rin_ref_kohm 30.4609
            vin_ref_v 0.754705 ib_ua 9.98951 alpha 0.068443 irise_ua 2.77882 wrise_ua 0.256376 igood_ua 1.50862
            wgood_ua 0.476744 idd_ua 254.937 c3_11 1.02723} {
        append text "$name = $value\n"
    }
    append text "trip_match_pct = $trip\ntrip_match_code0_pct = $code0\ntrip_match_iref5_pct = $iref5\ntrip_match_iref3_pct = $iref3\n"
    append text "trip_match_worst_pct = [tcl::mathfunc::max $code0 $iref5 $iref3]\nthd_pct = 0.343518\n"
}

proc model_run {} {
    lock_file model typ 3 parameters.txt [parameters]
    lock_file model fast_hot 3 parameters.txt [parameters {0.0001264 0.05 0 0}]
    lock_run {
        {model_trip_match model.trip_match_pct {at most 2} % 0 {}}
        {thd model.thd_pct {at most 1} % 1 {}}
        {model_trip_match_code0_iref model.trip_match_worst_pct {at most 2} % 0 {}}
    } {
        {model_trip_match {typ code=3} 0.000118582} {model_trip_match {fast_hot code=3} 0.0001264}
        {thd {typ code=3} 0.343518} {thd {fast_hot code=3} 0.7404}
        {model_trip_match_code0_iref {typ code=3} 0.0501205} {model_trip_match_code0_iref {fast_hot code=3} 0.05}
    }
}

proc cells_of {text name} {
    set start [string first "   * - $name\n" $text]
    if {$start < 0} {
        error "no line $name"
    }
    lmap line [lrange [split [string range $text $start end] \n] 1 5] {string range $line 7 end}
}

test model-new-parameters {the pins, alpha, the rise, the leg and idd from each corner's file} -setup fresh -body {
    set text [::vptdatasheet::model_section [model_run]]
    list [cells_of $text model.rin_ref_kohm] [cells_of $text model.alpha] [cells_of $text model.irise_ua] \
        [cells_of $text model.wgood_ua] [cells_of $text model.idd_ua]
} -result {{30.46 {model not in this run} 30.46 {model not in this run} {model not in this run}} {0.06844 {model not in this run} 0.06844 {model not in this run} {model not in this run}} {2.779 {model not in this run} 2.779 {model not in this run} {model not in this run}} {0.4767 {model not in this run} 0.4767 {model not in this run} {model not in this run}} {254.9 {model not in this run} 254.9 {model not in this run} {model not in this run}}}

test model-matches {the trip matches at code 0, 5 uA and 3 uA, and the row of their worst} -setup fresh -body {
    set text [::vptdatasheet::model_section [model_run]]
    list [lrange [cells_of $text model.trip_match_code0_pct] 0 2] [lrange [cells_of $text model.trip_match_iref5_pct] 0 2] \
        [lrange [cells_of $text model.trip_match_iref3_pct] 0 2] [lrange [cells_of $text model.trip_match_worst_pct] 0 2]
} -result {{0.05012 {model not in this run} 0.05} {0.0004294 {model not in this run} 0} {0.006225 {model not in this run} 0} {0.05012 {model not in this run} 0.05}}

test model-order {fitted parameters in one table, the checks against the transistors in the next} -setup fresh -body {
    set text [::vptdatasheet::model_section [model_run]]
    list [expr {[string first "* - model.idd_ua" $text] < [string first "   * - Check" $text]}] \
        [expr {[string first "   * - Check" $text] < [string first "* - model.trip_match_pct" $text]}]
} -result {1 1}

test model-complete {a corner whose file holds every figure passes, and one without a model run is left alone} -setup fresh -body {
    ::vptdatasheet::check_model_figures [model_run]
} -result {}

test model-incomplete {a file without the trip match at 3 uA must fail} -setup fresh -body {
    set run [model_run]
    lock_file model typ 3 parameters.txt [string map {"trip_match_iref3_pct = 0.00622468\n" ""} [parameters]]
    ::vptdatasheet::check_model_figures $run
} -returnCodes error -result {the model run at typ wrote no trip_match_iref3_pct in its parameters.txt}

# the trip against iref as make model writes it
set iref_head ".. Generated by tools/curves.tcl from the model bench's runs (make model)."

proc iref_table {corners {rows {{3 {26.10 (26.09)}} {10 {50.10 (50.17)}}}}} {
    set text "$::iref_head\n\n.. list-table:: Trip point of the model against the current into iref\n   :header-rows: 1\n\n   * - iref (uA)\n"
    foreach corner $corners {
        append text "     - $corner\n"
    }
    foreach row $rows {
        lassign $row iref cell
        append text "   * - $iref\n"
        foreach corner $corners {
            append text "     - $cell\n"
        }
    }
    write_case doc/model_trip_iref.rst $text
    write_case doc/model_trip_iref.png png
}

test iref-known {the table at the block's corners, the image and the tags} -setup fresh -body {
    set run [model_run]
    iref_table [dict get $run config corners]
    set text [::vptdatasheet::model_iref_section $run [file join $::cases doc]]
    list [contains $text "   * - iref (uA)\n     - typ\n     - slow_cold\n     - fast_hot\n     - fast_hot_low\n     - slow_cold_fast_cap\n   * - 3\n     - 26.10 (26.09)\n"] \
        [contains $text ".. image:: model_trip_iref.png\n"] [contains $text "at 3 and 10 uA"] \
        [contains $text "These figures come from the model."] [contains $text "(schematic, squarer_pair and subtractor extracted)"]
} -result {1 1 1 1 1}

test iref-corners {a table at other corners than the block's must fail} -setup fresh -body {
    set run [model_run]
    iref_table {typ slow_cold fast_hot fast_hot_low}
    ::vptdatasheet::model_iref_section $run [file join $::cases doc]
} -returnCodes error -match glob -result {*gives the corners typ slow_cold fast_hot fast_hot_low, not those of the block run*}

test iref-missing {a missing table must fail and name its target} -setup fresh -body {
    ::vptdatasheet::model_iref_section [model_run] [file join $::cases doc]
} -returnCodes error -match glob -result {*model_trip_iref.rst is missing; run make model first}

test iref-no-image {a table without its plot must fail} -setup fresh -body {
    set run [model_run]
    iref_table [dict get $run config corners]
    file delete [file join $::cases doc model_trip_iref.png]
    ::vptdatasheet::model_iref_section $run [file join $::cases doc]
} -returnCodes error -match glob -result {*model_trip_iref.png is missing; run make model first}

test iref-garbled {a row whose iref is not a number must fail} -setup fresh -body {
    set run [model_run]
    iref_table [dict get $run config corners] {{3uA 26.10}}
    ::vptdatasheet::model_iref_section $run [file join $::cases doc]
} -returnCodes error -match glob -result {*has a row for the iref "3uA"}

finish
