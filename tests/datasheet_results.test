# tcltest suite for the Results section (tools/datasheet/results.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet results.tcl]
use_suite results

test rows-results {the results table prints the known figure and its tag} -setup fresh -body {
    set text [::vptdatasheet::results_section [list [mini_run]] "none"]
    list [string match "*   * - trip_delay, code 3 (ns)\n     - at most 300\n     - 128.8\n     - 152.5\n     - schematic, block\n     - met on the schematic, extracted asked\n*" $text] \
        [string match "*- bandwidth, code 3 (MHz)*- extracted, block\n     - unmet\n*" $text]
} -result {1 1}

# the block's own rows at the five lock corners and the core's at four
proc results_runs {{pending {}}} {
    set block [lock_run {
        {model_trip_match model.trip_match_pct {at most 2} % 0 {}}
        {thd model.thd_pct {at most 1} % 1 {}}
        {trip_sigma trip.trip_pct {at most 1.5} % 1 {typ slow_cold fast_hot fast_hot_low}}
        {current_source_margin margin.min_margin_mv {at least 150} mV 0 {slow_cold}}
        {model_trip_match_code0_iref model.trip_match_worst_pct {at most 2} % 0 {}}
        {thd_transistors thd.thd_pct {at most 1} % 0 {}}
    } {
        {model_trip_match {typ code=3} 0.0001} {model_trip_match {slow_cold_fast_cap code=3} 0.0002}
        {thd {typ code=3} 0.345} {thd {slow_cold_fast_cap code=3} 0.229}
        {trip_sigma {typ code=3, sigma of 30 samples} 1.466}
        {current_source_margin {slow_cold code=0} -36.8} {current_source_margin {slow_cold code=3} -37.3}
        {model_trip_match_code0_iref {typ code=3} 0.05} {model_trip_match_code0_iref {slow_cold_fast_cap code=3} 0.2}
        {thd_transistors {typ code=3 freq=100000} 0.478} {thd_transistors {slow_cold_fast_cap code=3 freq=100000} 0.394}
    } $pending]
    write_case core.toml "\[\[corner\]\]\nname = \"typ\"\n\n\[\[corner\]\]\nname = \"slow_cold\"\n\n\[\[spec\]\]\nname = \"core_function\"\nfigure = \"core.product_error_pct\"\n"
    write_case core/report.json {{"version": "9.9z", "name": "core", "verdict": "PASS", "inputs": {},
  "checks": {"spec": {"items": [{"name": "core_function", "status": "pass", "text": "4.7 %"}], "notes": ["mismatch was not simulated"]}}}}
    write_case core/spec/values.csv "row,where,value,unit,netlist\ncore_function,typ,2.712,%,layout\ncore_function,slow_cold,4.7,%,layout\n"
    write_case core/spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| core_function | at most 6 | 4.7 | % | slow_cold | 2.712 | 4.7 | met |\n"
    set core [::vptdatasheet::load_run core [file join $::cases core] [file join $::cases core.toml] $pending]
    list $block $core
}

proc row_lines {text name} {
    set start [string first "   * - $name" $text]
    if {$start < 0} {
        return ""
    }
    set end [string first "   * - " $text [expr {$start + 7}]]
    set blank [string first "\n\n" $text $start]
    if {$end < 0 || ($blank >= 0 && $blank < $end)} {
        set end [expr {$blank + 1}]
    }
    string range $text $start [expr {$end - 1}]
}

test results-five {the header has the five lock corners between Limit and From} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs] "none"]
    contains $text "   * - Row\n     - Limit\n     - typ\n     - slow_cold\n     - fast_hot\n     - fast_hot_low\n     - slow_cold_fast_cap\n     - From\n     - Status\n"
} -result 1

test results-fifth-corner {a row at every corner fills the fifth column, a row with a corner list reads n/a there} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs] "none"]
    list [row_lines $text "model_trip_match, code 3"] [lrange [split [row_lines $text "trip_sigma, code 3"] \n] 2 7]
} -result [list "   * - model_trip_match, code 3 (%)\n     - at most 2\n     - 0.0001\n     - model not in this run\n     - model not in this run\n     - model not in this run\n     - 0.0002\n     - model, block\n     - met\n" \
    {{     - 1.466} {     - not measured} {     - not measured} {     - not measured} {     - n/a} {     - schematic, squarer_pair and subtractor extracted, block}}]

test results-thd-beside {thd_transistors comes right before the model's thd row, with its frequency} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs] "none"]
    set names [lmap {line name} [regexp -all -inline -line {^   \* - ([a-z0-9_]+)} $text] {set name}]
    list [expr {[lsearch -exact $names thd] - [lsearch -exact $names thd_transistors]}] \
        [contains $text "   * - thd_transistors, code 3, 100 kHz (%)\n     - at most 1\n     - 0.478\n"] \
        [contains $text "   * - thd, code 3 (%), stretch\n     - at most 1\n     - 0.345\n"]
} -result {1 1 1}

test results-match-beside {the model's match at code 0 and iref follows its trip match} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs] "none"]
    set first [string first "* - model_trip_match, code 3" $text]
    set second [string first "* - model_trip_match_code0_iref, code 3" $text]
    set between [string range $text $first $second]
    list [expr {$second > $first}] [regexp -all {\* - } $between]
} -result {1 1}

test results-margin-worst {the margin row gives its worst code, here code 3} -setup fresh -body {
    lrange [split [row_lines [::vptdatasheet::results_section [results_runs] "none"] "current_source_margin"] \n] 0 3
} -result {{   * - current_source_margin, codes 0, 3 (mV)} {     - at least 150} {     - n/a} {     - -37.3 (code 3)}}

test results-core {the core's row reads n/a at the corners that its run lacks} -setup fresh -body {
    lrange [split [row_lines [::vptdatasheet::results_section [results_runs] "none"] "core_function"] \n] 2 8
} -result {{     - 2.712} {     - 4.7} {     - n/a} {     - n/a} {     - n/a} {     - extracted, core} {     - met}}

test results-pending {a pending row stands unmet with its reason, and other open items are listed} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs {{lock:spec:current_source_margin {below 150 mV}} {reference_good_leg {not drawn}}}] "none"]
    list [contains $text "- ``current_source_margin`` (block run): open in the pending list: below 150 mV. The report gives: as measured\n"] \
        [contains $text "Other open items of the project:\n\n- ``reference_good_leg``: not drawn\n"] \
        [contains $text "The core run notes:\n\n- mismatch was not simulated\n"]
} -result {1 1 1}

test results-runs {each run's command, verdict and inputs} -setup fresh -body {
    set text [::vptdatasheet::results_section [results_runs] "the code change line"]
    list [regexp {   \* - block\n     - ``signoff run \S+lock.toml`` \(signoff 9.9z\)\n     - OPEN\n     - 0 files, digest [0-9a-f]{12}\n} $text] \
        [contains $text "   * - code change\n     - the code change line\n     - not a sign-off\n"]
} -result {1 1}

finish
