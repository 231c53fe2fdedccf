# tcltest suite for tools/corners_table.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases corners]

set argv0 tests
source [file join $root tools corners_table.tcl]

proc write_run {name text} {
    file mkdir [file join $::cases $name spec]
    set handle [open [file join $::cases $name spec values.csv] w]
    puts -nonewline $handle $text
    close $handle
}

set header "row,where,value,unit,netlist\n"

proc fresh {} {
    file delete -force $::cases
    file mkdir $::cases
}

# runs the script on the case folder; returns {exit-code output}
proc table_of {} {
    set status [catch {exec tclsh [file join $::root tools corners_table.tcl] $::cases 2>@1} output]
    list $status $output
}

test csv-quoted {a quoted field keeps its commas and doubled quotes} -body {
    csv_fields {trip_point,"slow_cold code=3.0, 3sigma of 30 samples",41.01,%,"a ""b"""}
} -result {trip_point {slow_cold code=3.0, 3sigma of 30 samples} 41.01 % {a "b"}}

test csv-unclosed {an unclosed quote must fail} -body {
    csv_fields {trip_point,"slow_cold code=3.0,41}
} -returnCodes error -match glob -result {unclosed quote*}

test read-values {corner, code and note from the where column} -body {
    fresh
    write_run trip-slow_cold-3 "$header[join {
        {trip_point,"slow_cold code=3.0, 3sigma of 30 samples",41.014,%,schematic}
        {trip_point,"slow_cold code=3.0, 3sigma of 30 samples",57.307,%,schematic}
        {hysteresis,slow_cold code=3.0,4.85,%,schematic}
    } \n]\n"
    read_values [file join $cases trip-slow_cold-3 spec values.csv]
} -result {{trip_point slow_cold 3 {3sigma of 30 samples} 41.014 %} {trip_point slow_cold 3 {3sigma of 30 samples} 57.307 %} {hysteresis slow_cold 3 {} 4.85 %}}

test read-values-swept {a parameter after the code goes into the note, and a garbled one fails} -body {
    fresh
    write_run thd-fast_hot-3 "$header[join {
        {thd_transistors,fast_hot code=3 freq=100000.0,1.009,%,configured}
        {thd_transistors,typ code=3 freq=2000000.0,0.62,%,configured}
    } \n]\n"
    set found [read_values [file join $cases thd-fast_hot-3 spec values.csv]]
    write_run thd-typ-3 "${header}thd_transistors,typ code=3 freq 1e5,0.62,%,configured\n"
    list $found [catch {read_values [file join $cases thd-typ-3 spec values.csv]}]
} -result {{{thd_transistors fast_hot 3 freq=100000.0 1.009 %} {thd_transistors typ 3 freq=2000000.0 0.62 %}} 1}

test table-known {corners in lock order, codes apart, a 3sigma pair as a range} -body {
    fresh
    write_run margin-slow_cold-3 "${header}current_source_margin,slow_cold code=3.0,-264.2,mV,schematic\n"
    write_run margin-slow_cold-0 "${header}current_source_margin,slow_cold code=0.0,-268.1,mV,schematic\n"
    write_run margin-typ-3 "${header}current_source_margin,typ code=3.0,-180.5,mV,schematic\n"
    write_run trip-fast_hot-3 "${header}trip_point,\"fast_hot code=3.0, 3sigma of 30 samples\",43.0,%,schematic\ntrip_point,\"fast_hot code=3.0, 3sigma of 30 samples\",55.5,%,schematic\n"
    table_of
} -result {0 {# Corner runs

Each run reports every row of its bench at the corner and code it was given,
so a row can show up outside its own corners and codes.

| Row | Code | Unit | typ | slow_cold | fast_hot |
|---|---|---|---|---|---|
| current_source_margin | 0 | mV |  | -268.1 |  |
| current_source_margin | 3 | mV | -180.5 | -264.2 |  |
| trip_point (3sigma of 30 samples) | 3 | % |  |  | 43 to 55.5 |}}

test table-empty-run {a run with no value is listed and fails the table} -body {
    fresh
    write_run margin-slow_cold-3 "${header}current_source_margin,slow_cold code=3.0,-264.2,mV,schematic\n"
    write_run loop-typ-3 $header
    file mkdir [file join $cases delay-typ-3]
    table_of
} -match glob -result {1 {*| current_source_margin | 3 | mV | -264.2 |

Runs that gave no value: delay-typ-3, loop-typ-3*}}

test table-garbled {a value that is not a number must fail} -body {
    fresh
    write_run margin-slow_cold-3 "${header}current_source_margin,slow_cold code=3.0,nan mV,mV,schematic\n"
    table_of
} -match glob -result {1 *value "nan mV" of current_source_margin is not a number*}

test table-short-line {a line short of a field must fail} -body {
    fresh
    write_run margin-slow_cold-3 "${header}current_source_margin,slow_cold code=3.0,-264.2,mV\n"
    table_of
} -match glob -result {1 *4 fields in*}

test table-no-runs {an empty folder must fail} -body {
    fresh
    table_of
} -match glob -result {1 *no runs in*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
