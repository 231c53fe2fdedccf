# tcltest suite for the shared readers of the datasheet (tools/datasheet/read.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
use_suite read

# run parts

test where-mismatch {a mismatch run gives corner, code and statistic} -body {
    ::vptdatasheet::parse_where "slow_cold code=3, 3sigma of 30 samples"
} -result {slow_cold 3 3sigma}

test where-core {a core run gives the corner alone} -body {
    ::vptdatasheet::parse_where "fast_hot_low"
} -result {fast_hot_low {} {}}

test where-sim {signoff sim writes the code as a real number} -body {
    ::vptdatasheet::parse_where "typ code=3.0"
} -result {typ 3 {}}

test where-garbled {an unknown run text must fail} -body {
    ::vptdatasheet::parse_where "typ code=3 vdd=2.7"
} -returnCodes error -match glob -result {cannot parse the run*}

test where-freq {a row run at a frequency gives it beside the code} -body {
    list [::vptdatasheet::parse_where "typ code=3.0 freq=100000.0" at] $at
} -result {{typ 3 {}} {freq 100000.0}}

test where-freq-sigma {a frequency before the statistic} -body {
    list [::vptdatasheet::parse_where "slow_cold code=3 freq=3e5, sigma of 30 samples" at] $at
} -result {{slow_cold 3 sigma} {freq 300000.0}}

test where-freq-garbled {a frequency that is not a number must fail} -body {
    ::vptdatasheet::parse_where "typ code=3 freq=high"
} -returnCodes error -match glob -result {cannot parse the run*}

test limit-forms {the three forms of a limit} -body {
    list [::vptdatasheet::parse_limit "at least 3, at most 8"] \
        [::vptdatasheet::parse_limit "at least 5"] [::vptdatasheet::parse_limit "at most -2.5"]
} -result {{min 3 max 8} {min 5} {max -2.5}}

test limit-none {a row without a bar has an empty limit} -body {
    ::vptdatasheet::parse_limit "no limit"
} -result {}

test limit-garbled {a limit of another form must fail} -body {
    ::vptdatasheet::parse_limit "below 8"
} -returnCodes error -match glob -result {cannot parse the limit*}

# reports

test report-known {a small report is read with its verdict and items} -setup fresh -body {
    mini_report
    set report [::vptdatasheet::read_report [file join $::cases run report.json]]
    list [dict get $report verdict] [dict get $report version] \
        [lmap item [dict get $report checks spec items] {dict get $item name}]
} -result {OPEN 9.9z {trip_delay bandwidth}}

test report-missing {a missing report must fail} -setup fresh -body {
    ::vptdatasheet::read_report [file join $::cases run report.json]
} -returnCodes error -match glob -result {cannot read the report*}

test report-garbled {a garbled report must fail} -setup fresh -body {
    mini_report
    set path [file join $::cases run report.json]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    write_case run/report.json [string range $text 0 200]
    ::vptdatasheet::read_report $path
} -returnCodes error -match glob -result {*not a readable JSON report}

test report-trailing {a report with text after its object must fail} -setup fresh -body {
    ::vptdatasheet::read_report [write_case run/report.json "{\"verdict\": \"OPEN\"} more"]
} -returnCodes error -match glob -result {*not a readable JSON report}

test report-empty {an empty report must fail} -setup fresh -body {
    ::vptdatasheet::read_report [write_case run/report.json ""]
} -returnCodes error -match glob -result {*not a readable JSON report}

test report-no-spec {a report without its spec items must fail} -setup fresh -body {
    ::vptdatasheet::read_report [write_case run/report.json \
        {{"version": "1", "name": "mini", "verdict": "OPEN", "inputs": {}, "checks": {"spec": {"notes": []}}}}]
} -returnCodes error -match glob -result {*has no checks.spec.items}

test report-verdict {an unknown verdict must fail} -setup fresh -body {
    ::vptdatasheet::read_report [write_case run/report.json \
        {{"version": "1", "name": "mini", "verdict": "", "inputs": {}, "checks": {"spec": {"items": [], "notes": []}}}}]
} -returnCodes error -match glob -result {*has the verdict ""}

# values and table

test values-known {a figure of values.csv is read exactly} -setup fresh -body {
    mini_values
    lindex [::vptdatasheet::read_values [file join $::cases run spec values.csv]] 0
} -result {row trip_delay corner typ code 3 statistic {} value 128.84 unit ns netlist schematic}

test values-quoted {a quoted run text keeps its comma} -setup fresh -body {
    set path [write_case values.csv "row,where,value,unit,netlist\ntrip_point,\"typ code=3, 3sigma of 30 samples\",45.97,%,schematic\n"]
    dict get [lindex [::vptdatasheet::read_values $path] 0] statistic
} -result 3sigma

test values-freq {a figure at a frequency keeps it, a figure without one has no at} -setup fresh -body {
    set path [write_case values.csv "row,where,value,unit,netlist\nthd_transistors,typ code=3 freq=100000,0.4778,%,schematic\nthd,typ code=3,0.3435,%,schematic\n"]
    set values [::vptdatasheet::read_values $path]
    list [dict get [lindex $values 0] at] [dict exists [lindex $values 1] at] [dict get [lindex $values 0] value]
} -result {{freq 100000.0} 0 0.4778}

test values-unclosed {an unclosed quote must fail} -setup fresh -body {
    ::vptdatasheet::read_values [write_case values.csv "row,where,value,unit,netlist\ntrip_delay,\"typ code=3,128.84,ns,schematic\n"]
} -returnCodes error -match glob -result {*line 2: cannot parse*}

test values-missing {a missing values.csv must fail} -setup fresh -body {
    ::vptdatasheet::read_values [file join $::cases nothing.csv]
} -returnCodes error -match glob -result {cannot read the values table*}

test values-header {a values.csv with another header must fail} -setup fresh -body {
    ::vptdatasheet::read_values [write_case values.csv "row,value\ntrip_delay,1\n"]
} -returnCodes error -match glob -result {*does not start with the header*}

test values-blank {a blank figure must fail, not read as zero} -setup fresh -body {
    ::vptdatasheet::read_values [write_case values.csv "row,where,value,unit,netlist\ntrip_delay,typ code=3,,ns,schematic\n"]
} -returnCodes error -match glob -result {*line 2: cannot parse*}

test values-short {a line with a field missing must fail} -setup fresh -body {
    ::vptdatasheet::read_values [write_case values.csv "row,where,value,unit,netlist\ntrip_delay,typ code=3,128.84,ns\n"]
} -returnCodes error -match glob -result {*line 2: cannot parse*}

test values-netlist {an unknown netlist word must fail} -setup fresh -body {
    ::vptdatasheet::read_values [write_case values.csv "row,where,value,unit,netlist\ntrip_delay,typ code=3,128.84,ns,drawn\n"]
} -returnCodes error -match glob -result {*line 2: cannot parse*}

test table-known {the row table gives each row's limit} -setup fresh -body {
    mini_values
    set table [::vptdatasheet::read_table [file join $::cases run spec table.md]]
    list [dict get $table "Trip delay (extracted)" limit] [dict get $table Bandwidth limit]
} -result {{at most 300} {at least 5}}

test table-garbled {a table line with a column missing must fail} -setup fresh -body {
    ::vptdatasheet::read_table [write_case table.md "| Row | Limit | Worst |\n|---|\n| Bandwidth | at least 5 | 4.2 |\n"]
} -returnCodes error -match glob -result {*cannot parse*}

test pending-garbled {a pending line without a reason must fail} -setup fresh -body {
    ::vptdatasheet::read_pending [write_case pending "mini:spec:bandwidth\n"]
} -returnCodes error -match glob -result {*line 1: cannot parse*}

test pending-known {a pending row and a comment} -setup fresh -body {
    ::vptdatasheet::read_pending [write_case pending "# open rows\nmini:spec:bandwidth  4.2 MHz at slow_cold\n\n"]
} -result {{mini:spec:bandwidth {4.2 MHz at slow_cold}}}

# configuration

test config-corners {the five corners in order, with their processes} -setup fresh -body {
    set run [lock_run {{bandwidth bandwidth.bw_mhz {at least 5} MHz 0 {}}} {}]
    list [dict get $run config corners] [dict get $run config processes fast_hot_low] \
        [dict get $run config processes slow_cold_fast_cap] [dict get $run config drawn]
} -result {{typ slow_cold fast_hot fast_hot_low slow_cold_fast_cap} ff ss {squarer_pair subtractor}}

test config-no-figure {a row without a figure must fail} -setup fresh -body {
    ::vptdatasheet::read_config [write_case bad.toml "\[\[spec\]\]\nname = \"bandwidth\"\nmin = 5\n"]
} -returnCodes error -match glob -result {*has no name or figure}

# tags

test tag-model {a figure of the model bench is model, whatever its netlist} -body {
    ::vptdatasheet::tag model schematic
} -result model

test tag-schematic {a schematic figure} -body {
    ::vptdatasheet::tag trip schematic
} -result schematic

test tag-extracted {layout and configured netlists are extracted} -body {
    list [::vptdatasheet::tag core layout] [::vptdatasheet::tag trip configured]
} -result {extracted extracted}

test tag-drawn {a schematic run with drawn cells names them as extracted} -body {
    list [::vptdatasheet::tag trip schematic {squarer_pair subtractor}] [::vptdatasheet::tag model schematic {squarer_pair}]
} -result {{schematic, squarer_pair and subtractor extracted} model}

test tag-unknown {an unknown netlist must fail} -body {
    ::vptdatasheet::tag trip drawn
} -returnCodes error -match glob -result {unknown netlist*}

# worst picks

test worst-max-up {under a max the largest is worst, rising order} -body {
    ::vptdatasheet::worst {{1.5 0} {3.4 3}} {max 6}
} -result {3.4 3}

test worst-max-down {under a max the largest is worst, falling order} -body {
    ::vptdatasheet::worst {{3.4 3} {1.5 0}} {max 6}
} -result {3.4 3}

test worst-min-up {over a min the smallest is worst, rising order} -body {
    ::vptdatasheet::worst {{-403.6 3} {-37 0}} {min 150}
} -result {-403.6 3}

test worst-min-down {over a min the smallest is worst, falling order} -body {
    ::vptdatasheet::worst {{-37 0} {-403.6 3}} {min 150}
} -result {-403.6 3}

test worst-two-sided {a two-sided limit has no single worst} -body {
    ::vptdatasheet::worst {{45 3} {55 3}} {min 40 max 60}
} -returnCodes error -match glob -result {*only a one-sided limit*}

test cell-code {a cell over several codes names the worst code, in both orders} -body {
    set values {}
    foreach {value code} {2.7 0 2.1 3} {
        lappend values [dict create value $value code $code]
    }
    list [::vptdatasheet::corner_cell $values {max 6}] [::vptdatasheet::corner_cell [lreverse $values] {max 6}]
} -result {{2.7 (code 0)} {2.7 (code 0)}}

test cell-range {a two-sided row gives its range, in both orders} -body {
    set values [list [dict create value 54.6325 code 3] [dict create value 45.9708 code 3]]
    list [::vptdatasheet::corner_cell $values {min 40 max 60}] [::vptdatasheet::corner_cell [lreverse $values] {min 40 max 60}]
} -result {{45.97 to 54.63} {45.97 to 54.63}}

test cell-no-limit {a row without a bar gives its range} -body {
    ::vptdatasheet::corner_cell [list [dict create value 0.12 code 3] [dict create value 0.1 code 3]] {}
} -result {0.1 to 0.12}

test format-zero {a count of zero prints as 0} -body {
    list [::vptdatasheet::fmt 0.0] [::vptdatasheet::fmt -37.0] [::vptdatasheet::fmt 253.677]
} -result {0 -37 253.7}

test format-blank {a blank figure must fail} -body {
    ::vptdatasheet::fmt ""
} -returnCodes error -match glob -result {not a number*}

test words-known {one, two and three words} -body {
    list [::vptdatasheet::join_words a] [::vptdatasheet::join_words {a b}] [::vptdatasheet::join_words {a b c}]
} -result {a {a and b} {a, b and c}}

# whole rows of a run

test rows-known {a known figure is printed exactly, tagged, with its run} -setup fresh -body {
    set row [row_of [::vptdatasheet::rows_of [mini_run]] trip_delay]
    list [dict get $row cells] [dict get $row tag] [dict get $row run] [dict get $row limit] [dict get $row met]
} -result {{128.8 152.5} schematic block {at most 300} 1}

test rows-extracted {a layout figure is tagged extracted and its fail kept with the report's reason} -setup fresh -body {
    set row [row_of [::vptdatasheet::rows_of [mini_run]] bandwidth]
    list [dict get $row cells] [dict get $row tag] [dict get $row met] [dict get $row reason]
} -result {{13.79 4.2} extracted 0 {4.2 MHz (at least 5) at slow_cold code=3}}

test rows-model {a model row without figures says so and is unmet} -setup fresh -body {
    set row [row_of [::vptdatasheet::rows_of [mini_run]] thd]
    list [dict get $row cells] [dict get $row tag] [dict get $row met] [dict get $row reason]
} -result {{{model not in this run} {model not in this run}} model 0 {not measured: there is no [[bench]] named model yet}}

test rows-pending {a passing row on the pending list stands as unmet with the pending reason} -setup fresh -body {
    set row [row_of [::vptdatasheet::rows_of [mini_run {{mini:spec:trip_delay {not extracted yet}}}]] trip_delay]
    list [dict get $row met] [dict get $row reason]
} -result {0 {open in the pending list: not extracted yet. The report gives: 152.53 ns (at most 300) at slow_cold code=3}}

test rows-fifth-corner {a row without a corner list has a cell at the fifth corner, one with a list reads n/a there} -setup fresh -body {
    set run [lock_run {
        {trip_delay delay.trip_delay_ns {at most 300} ns 0 {}}
        {trip_sigma trip.trip_pct {at most 1.5} % 1 {typ slow_cold fast_hot fast_hot_low}}
    } {
        {trip_delay {typ code=3} 139.3} {trip_delay {slow_cold code=3} 108.9} {trip_delay {fast_hot code=3} 164.7}
        {trip_delay {fast_hot_low code=3} 131.9} {trip_delay {slow_cold_fast_cap code=3} 104.3}
        {trip_sigma {typ code=3, sigma of 30 samples} 1.466}
    }]
    set rows [::vptdatasheet::rows_of $run]
    list [dict get [row_of $rows trip_delay] cells] [dict get [row_of $rows trip_sigma] cells]
} -result {{139.3 108.9 164.7 131.9 104.3} {1.466 {not measured} {not measured} {not measured} n/a}}

test rows-beside {thd_transistors sits before thd and model_trip_match_code0_iref after model_trip_match, in any order} -body {
    set names {model_trip_match thd trip_sigma overload model_trip_match_code0_iref thd_transistors}
    set forward [lmap name $names {dict create name $name}]
    set backward [lreverse $forward]
    list [lmap row [::vptdatasheet::ordered_rows $forward] {dict get $row name}] \
        [lmap row [::vptdatasheet::ordered_rows $backward] {dict get $row name}]
} -result {{model_trip_match model_trip_match_code0_iref thd_transistors thd trip_sigma overload} {overload trip_sigma thd_transistors thd model_trip_match model_trip_match_code0_iref}}

test rows-beside-alone {a row whose partner is missing stays where it is} -body {
    lmap row [::vptdatasheet::ordered_rows [lmap name {thd_transistors overload} {dict create name $name}]] {dict get $row name}
} -result {thd_transistors overload}

test rows-freq {a row at a frequency carries it} -setup fresh -body {
    set run [lock_run {{thd_transistors thd.thd_pct {at most 1} % 0 {}}} {{thd_transistors {typ code=3 freq=100000} 0.4778}}]
    set row [row_of [::vptdatasheet::rows_of $run] thd_transistors]
    list [dict get $row freqs] [lindex [dict get $row cells] 0] [dict get $row tag]
} -result {100000.0 0.4778 {schematic, squarer_pair and subtractor extracted}}

test run-no-row {a row of the configuration missing from the report must fail} -setup fresh -body {
    set run [mini_run]
    write_case run/report.json [string map {{"name": "bandwidth", "status": "fail"} {"name": "other", "status": "fail"}} \
        [::vptdatasheet::slurp [file join $::cases run report.json] report]]
    ::vptdatasheet::rows_of [dict replace $run report [::vptdatasheet::read_report [file join $::cases run report.json]]]
} -returnCodes error -match glob -result {*neither an item nor a stretch note for row bandwidth}

test run-stray-row {a figure of a row that the configuration lacks must fail} -setup fresh -body {
    set run [mini_run]
    set extra [list [dict create row gain corner typ code 3 statistic {} value 1 unit dB netlist schematic]]
    ::vptdatasheet::rows_of [dict replace $run values [concat [dict get $run values] $extra]]
} -returnCodes error -match glob -result {*row gain, which the configuration does not list}

test run-stray-corner {a figure at a corner that the configuration lacks must fail} -setup fresh -body {
    set run [mini_run]
    set extra [list [dict create row bandwidth corner fast_hot code 3 statistic {} value 9 unit MHz netlist layout]]
    ::vptdatasheet::rows_of [dict replace $run values [concat [dict get $run values] $extra]]
} -returnCodes error -match glob -result {*at fast_hot, which the configuration does not list}

test run-other-design {a report of another design must fail} -setup fresh -body {
    mini_run
    ::vptdatasheet::load_run block [file join $::cases run] [write_case other.toml ""] {}
} -returnCodes error -match glob -result {*report of mini, not of*}

test run-netlist-changed {a netlist that changed since the sign-off must fail} -setup fresh -body {
    mini_config
    mini_values
    set netlist [write_case build/netlist/bias.spice ".subckt bias a\n.ends\n"]
    set hash [::sha2::sha256 -hex -filename $netlist]
    mini_report "\"$netlist\": \"$hash\""
    ::vptdatasheet::load_run block [file join $::cases run] [file join $::cases mini.toml] {}
    write_case build/netlist/bias.spice ".subckt bias a b\n.ends\n"
    ::vptdatasheet::load_run block [file join $::cases run] [file join $::cases mini.toml] {}
} -returnCodes error -match glob -result {*differs from the netlist of the sign-off*}

# bench folders and their figures

test bench-run-names {a run folder of signoff run and one of signoff sim, not a longer corner} -setup fresh -body {
    file mkdir [file join $::cases a spec loop slow_cold_code_3] [file join $::cases a spec loop slow_cold_fast_cap_code_3]
    file mkdir [file join $::cases b spec loop slow_cold_code_3.0]
    list [file tail [::vptdatasheet::bench_run [file join $::cases a] loop slow_cold 3]] \
        [file tail [::vptdatasheet::bench_run [file join $::cases b] loop slow_cold 3]]
} -result {slow_cold_code_3 slow_cold_code_3.0}

test bench-run-none {a bench without a run at the corner must fail} -setup fresh -body {
    file mkdir [file join $::cases a spec loop typ_code_3]
    ::vptdatasheet::bench_run [file join $::cases a] loop typ 0
} -returnCodes error -match glob -result {expected one loop run at typ, code 0 in *, found 0}

test bench-run-two {two runs at one corner and code must fail} -setup fresh -body {
    file mkdir [file join $::cases a spec loop typ_code_3] [file join $::cases a spec loop typ_code_3.0]
    ::vptdatasheet::bench_run [file join $::cases a] loop typ 3
} -returnCodes error -match glob -result {expected one loop run at typ, code 3 in *, found 2}

test figures-known {figures among text lines} -setup fresh -body {
    ::vptdatasheet::read_figures [write_case post.log "least margin at sum\nbw_mhz = 12.97\nwrong: 0\ndroop_pct = -0.5\n"] test
} -result {bw_mhz 12.97 droop_pct -0.5}

test figures-garbled {a figure that is not a number must fail} -setup fresh -body {
    ::vptdatasheet::read_figures [write_case post.log "bw_mhz = nan\n"] test
} -returnCodes error -match glob -result {unparsed figure in *: bw_mhz = nan}

test figures-twice {a figure printed twice must fail} -setup fresh -body {
    ::vptdatasheet::read_figures [write_case post.log "bw_mhz = 12.97\nbw_mhz = 6.5\n"] test
} -returnCodes error -match glob -result {*prints bw_mhz twice}

test figures-missing {a missing log must fail} -setup fresh -body {
    ::vptdatasheet::read_figures [file join $::cases post.log] "bandwidth figures"
} -returnCodes error -match glob -result {cannot read the bandwidth figures*}

# tables that other targets write into doc/

set curve_head ".. Generated by tools/curves.tcl from the thd bench's runs at typ, code 3 (make thd_curve)."

test list-table-known {title, header and rows of a generated list-table} -setup fresh -body {
    set path [write_case curve.rst "$curve_head\n\n.. list-table:: THD against frequency\n   :header-rows: 1\n\n   * - Frequency (kHz)\n     - THD (%)\n   * - 10\n     - 0.335\n   * - 100\n     - 0.478\n"]
    ::vptdatasheet::read_list_table $path "run it" $curve_head
} -result {{THD against frequency} {{Frequency (kHz)} {THD (%)}} {{10 0.335} {100 0.478}}}

test list-table-missing {a missing table must fail and name its target} -setup fresh -body {
    ::vptdatasheet::read_list_table [file join $::cases curve.rst] "run make thd_curve first" $curve_head
} -returnCodes error -match glob -result {*curve.rst is missing; run make thd_curve first}

test list-table-head {a table without its generator's line must fail} -setup fresh -body {
    set path [write_case curve.rst ".. list-table:: x\n   :header-rows: 1\n\n   * - a\n   * - 1\n"]
    ::vptdatasheet::read_list_table $path "run it" $curve_head
} -returnCodes error -match glob -result {*does not start with*}

test list-table-ragged {a row with a cell missing must fail} -setup fresh -body {
    set path [write_case curve.rst "$curve_head\n\n.. list-table:: x\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n"]
    ::vptdatasheet::read_list_table $path "run it" $curve_head
} -returnCodes error -match glob -result {*a row of 1 cells in a table of 2 columns}

test list-table-garbled {a line of another kind must fail} -setup fresh -body {
    set path [write_case curve.rst "$curve_head\n\n.. list-table:: x\n   :header-rows: 1\n\n   * - a\n   * - 1\n| 2 |\n"]
    ::vptdatasheet::read_list_table $path "run it" $curve_head
} -returnCodes error -match glob -result {*cannot parse "| 2 |"}

finish
