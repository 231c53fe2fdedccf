# Fixture reports for the datasheet suites, written into tests/cases/datasheet_SUITE

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases datasheet]

set argv0 tests
source [file join $root tools datasheet read.tcl]

proc use_suite {name} {
    set ::cases [file join $::here cases datasheet_$name]
}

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

proc finish {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force $::cases
    if {$failed > 0} {
        exit 1
    }
}

proc contains {text pattern} {
    string match *$pattern* $text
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

# A run of the design "lock": the five lock corners, drawn cells, and one
# row of each kind the sections read. rows is a list of
# {name figure limit unit stretch corners}, values a list of
# {row where value netlist}, and items {name status text} for the rows
# that are no stretch rows.
proc lock_run {rows values {pending {}} {notes {}}} {
    set limits "kind = \"models\"\n"
    foreach {corner process} {typ tt slow_cold ss fast_hot ff fast_hot_low ff slow_cold_fast_cap ss} {
        append limits "\n\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$process\"\n"
    }
    set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    set items {}
    set units {}
    foreach row $rows {
        lassign $row name figure limit unit stretch corners
        dict set units $name $unit
        append limits "\n\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\nunit = \"$unit\"\n"
        if {$stretch} {
            append limits "stretch = true\n"
        }
        if {[llength $corners] > 0} {
            append limits "corners = \[[join [lmap corner $corners {set corner \"$corner\"}] {, }]\]\n"
        }
        append table "| $name | $limit |  | $unit |  |  |  | met |\n"
        if {$stretch} {
            lappend notes "stretch row $name, met: as measured"
        } else {
            lappend items "{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"as measured\"}"
        }
    }
    write_case lock.limits.toml $limits
    write_case lock.toml "include = \"[file join $::cases lock.limits.toml]\"\n\n\[\[cell\]\]\nname = \"squarer_pair\"\nlayout = \"x.gds\"\n\n\[\[cell\]\]\nname = \"subtractor\"\nlayout = \"y.gds\"\n"
    write_case lock/report.json "{\"version\": \"9.9z\", \"name\": \"lock\", \"verdict\": \"OPEN\", \"inputs\": {},
  \"checks\": {\"spec\": {\"items\": \[[join $items {, }]\], \"notes\": \[[join [lmap note $notes {set note \"$note\"}] {, }]\]}}}"
    set csv "row,where,value,unit,netlist\n"
    foreach value $values {
        lassign $value row where number netlist
        append csv "$row,\"$where\",$number,[dict get $units $row],[expr {$netlist eq "" ? "schematic" : $netlist}]\n"
    }
    write_case lock/spec/values.csv $csv
    write_case lock/spec/table.md $table
    ::vptdatasheet::load_run block [file join $::cases lock] [file join $::cases lock.toml] $pending
}

# one file of a bench's run folder in the lock run
proc lock_file {bench corner code name text} {
    write_case lock/spec/$bench/${corner}_code_$code/$name $text
}
