# tcltest suite for tools/datasheet.tcl and tools/plots.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases datasheet]

set argv0 tests
source [file join $root tools datasheet.tcl]
source [file join $root tools plots.tcl]

proc write_case {name text} {
    set path [file join $::cases $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc fresh {} {
    file delete -force $::cases
    file mkdir $::cases
}

# A small design "mini" with three rows: trip_delay (max 300 ns, two
# corners), bandwidth (min 5 MHz, extracted) and thd (model bench, stretch,
# not measured). The report holds what signoff writes for them.
proc mini_config {} {
    write_case mini.limits.toml {kind = "models"

[[corner]]
name = "typ"
process = "tt"

[[corner]]
name = "slow_cold"
process = "ss"

[[spec]]
name = "trip_delay"
about = "Trip delay (extracted)"
figure = "delay.trip_delay_ns"
max = 300
unit = "ns"
at = {code = 3}

[[spec]]
name = "bandwidth"
about = "Bandwidth"
figure = "bandwidth.bw_mhz"
min = 5
at = {code = 3}

[[spec]]
name = "thd"
about = "THD (model)"
figure = "model.thd_pct"
max = 1
stretch = true
}
    write_case mini.toml "include = \"[file join $::cases mini.limits.toml]\"\n\n\[\[bench\]\]\nname = \"delay\"\n"
}

proc mini_report {{inputs {"benches/delay.sp": "00"}}} {
    write_case run/report.json [string map [list @INPUTS@ $inputs] {{
  "version": "9.9z",
  "name": "mini",
  "verdict": "OPEN",
  "inputs": {@INPUTS@},
  "checks": {"spec": {"status": "open", "items": [
    {"name": "trip_delay", "status": "pass", "text": "152.53 ns (at most 300) at slow_cold code=3"},
    {"name": "bandwidth", "status": "fail", "text": "4.2 MHz (at least 5) at slow_cold code=3"}],
    "notes": ["stretch row thd, not measured: there is no [[bench]] named model yet"]}}
}}]
}

proc mini_values {} {
    write_case run/spec/values.csv {row,where,value,unit,netlist
trip_delay,typ code=3,128.84,ns,schematic
trip_delay,slow_cold code=3,152.53,ns,schematic
bandwidth,typ code=3,13.79,MHz,layout
bandwidth,slow_cold code=3,4.2,MHz,layout
}
    write_case run/spec/table.md {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trip delay (extracted) | at most 300 | 152.53 | ns | slow_cold code=3 | 128.84 | 152.53 | met on the schematic |
| Bandwidth | at least 5 | 4.2 | MHz | slow_cold code=3 | 4.2 | 13.79 | missed |
| THD (model) | at most 1 |  | % |  |  |  | not measured (stretch) |
}
}

proc mini_run {{pending {}}} {
    mini_config
    mini_report
    mini_values
    ::vptdatasheet::load_run block [file join $::cases run] [file join $::cases mini.toml] $pending
}

proc row_of {rows name} {
    ::vptdatasheet::row_named $rows $name
}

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

test description-reference {the missing reference-good leg is stated only while it is open} -body {
    list [string match "*reference-good leg is not built*" [::vptdatasheet::description {{reference_good_leg {not built}}}]] \
        [string match "*reference-good leg*" [::vptdatasheet::description {{model {not built}}}]]
} -result {1 0}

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

test rows-pending {a passing row on the pending list stands as unmet with the pending reason} -setup fresh -body {
    set row [row_of [::vptdatasheet::rows_of [mini_run {{mini:spec:trip_delay {not extracted yet}}}]] trip_delay]
    list [dict get $row met] [dict get $row reason]
} -result {0 {open in the pending list: not extracted yet. The report gives: 152.53 ns (at most 300) at slow_cold code=3}}

test rows-results {the results table prints the known figure and its tag} -setup fresh -body {
    set text [::vptdatasheet::results_section [list [mini_run]] "none"]
    list [string match "*   * - trip_delay, code 3 (ns)\n     - at most 300\n     - 128.8\n     - 152.5\n     - schematic, block\n     - met on the schematic, extracted asked\n*" $text] \
        [string match "*- bandwidth, code 3 (MHz)*- extracted, block\n     - unmet\n*" $text]
} -result {1 1}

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

# code change figures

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
proc response_case {} {
    set tau [expr {1.0 / (2.0 * acos(-1.0) * 10e6)}]
    set text ""
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {10e-6 + $i * 1e-9}]
        set u [expr {$t - 12.0005e-6}]
        append text [format "%.9e 3.3 %.9e\n" $t [expr {$u > 0 ? 1e-7 * (1.0 - exp(-$u / $tau)) : 0.0}]]
    }
    write_case bandwidth_corner.txt $text
}

test plot-response {the response in dB against the lowest frequency, -3 dB at the pole} -setup fresh -body {
    set rows [::vptplots::response_rows [response_case]]
    set at [lindex $rows 120]
    list [format %.3f [lindex $rows 0 1]] [format %.0f [lindex $at 0]] [expr {abs([lindex $at 1] + 3.01) < 0.1}]
} -result {0.000 10000000 1}

test plot-response-garbled {a garbled response file must fail} -setup fresh -body {
    ::vptplots::response_rows [write_case bandwidth_corner.txt "1e-5 3.3 0\n1.3e-5 x 1e-7\n"]
} -returnCodes error -match glob -result {*line 2*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
