# tcltest suite for the Layout section (tools/datasheet/layout.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet layout.tcl]
use_suite layout

set drc_lvs {"drc": {"items": [
      {"name": "squarer_pair", "status": "pass", "text": "no violation"},
      {"name": "subtractor", "status": "pass", "text": "no violation"}]},
    "lvs": {"items": [
      {"name": "squarer_pair", "status": "pass", "text": "39 devices and 8 ports match"},
      {"name": "subtractor", "status": "fail", "text": "2 nets differ"}]}}

proc core_run {{checks ""}} {
    if {$checks eq ""} {
        set checks $::drc_lvs
    }
    write_case core.toml "\[\[corner\]\]\nname = \"typ\"\n\n\[\[cell\]\]\nname = \"squarer_pair\"\nlayout = \"a.gds\"\n\n\[\[cell\]\]\nname = \"subtractor\"\nlayout = \"b.gds\"\n\n\[\[spec\]\]\nname = \"core_function\"\nfigure = \"core.product_error_pct\"\n"
    write_case core/report.json "{\"version\": \"9.9z\", \"name\": \"core\", \"verdict\": \"FAIL\", \"inputs\": {},
  \"checks\": {\"spec\": {\"items\": \[\], \"notes\": \[\]}, $checks}}"
    write_case core/spec/values.csv "row,where,value,unit,netlist\n"
    write_case core/spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    foreach cell {squarer_pair subtractor floorplan} {
        write_case doc/layout_$cell.png png
    }
    set run [::vptdatasheet::load_run core [file join $::cases core] [file join $::cases core.toml] {}]
    dict set run config_path signoff/vinpowertrip_core.toml
}

# a second run that lists the bias cell, drawn, beside another drawn cell
proc bias_run {} {
    write_case bias.toml "\[\[corner\]\]\nname = \"typ\"\n\n\[\[cell\]\]\nname = \"bias\"\nlayout = \"c.gds\"\n\n\[\[spec\]\]\nname = \"bias_copy_error\"\nfigure = \"bias.copy_error_pct\"\n"
    write_case bias/report.json "{\"version\": \"9.9z\", \"name\": \"bias\", \"verdict\": \"PASS\", \"inputs\": {},
  \"checks\": {\"spec\": {\"items\": \[\], \"notes\": \[\]}, \"drc\": {\"items\": \[{\"name\": \"bias\", \"status\": \"pass\", \"text\": \"no violation\"}\]},
  \"lvs\": {\"items\": \[{\"name\": \"bias\", \"status\": \"pass\", \"text\": \"match\"}\]},
  \"lef\": {\"items\": \[{\"name\": \"bias/pins\", \"status\": \"pass\", \"text\": \"every pin on its net\"}\]}}}"
    write_case bias/spec/values.csv "row,where,value,unit,netlist\n"
    write_case bias/spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    write_case doc/layout_bias.png png
    set run [::vptdatasheet::load_run bias [file join $::cases bias] [file join $::cases bias.toml] {}]
    dict set run config_path signoff/vinpowertrip_bias.toml
}

test layout-known {each check of each drawn cell with its status, and both pictures} -setup fresh -body {
    set text [::vptdatasheet::layout_section [list [core_run]] [file join $::cases doc]]
    list [contains $text "The squarer pair and the subtractor are drawn in Magic"] \
        [contains $text "   * - LVS\n     - subtractor\n     - fail\n     - 2 nets differ\n"] \
        [contains $text "   * - DRC\n     - squarer_pair\n     - pass\n     - no violation\n"] \
        [contains $text ".. image:: layout_squarer_pair.png\n\n.. image:: layout_subtractor.png\n\n.. image:: layout_floorplan.png\n"] \
        [contains $text "``signoff run signoff/vinpowertrip_core.toml``"]
} -result {1 1 1 1 1}

test layout-two-runs {the cells of both runs, in either order, each check once with its LEF items} -setup fresh -body {
    set out {}
    foreach order {{core bias} {bias core}} {
        set runs [lmap key $order {${key}_run}]
        set text [::vptdatasheet::layout_section $runs [file join $::cases doc]]
        lappend out [regexp -all {\* - DRC\n} $text] [contains $text "   * - LEF\n     - bias/pins\n     - pass\n"] [contains $text ".. image:: layout_bias.png\n"]
    }
    set out
} -result {3 1 1 3 1 1}

test layout-no-lvs {a core report without its LVS check must fail} -setup fresh -body {
    ::vptdatasheet::layout_section [list [core_run {"drc": {"items": []}}]] [file join $::cases doc]
} -returnCodes error -match glob -result {*report.json has no checks.lvs.items}

test layout-cell-missing {a drawn cell without its DRC item must fail} -setup fresh -body {
    set checks [string map {{{"name": "subtractor", "status": "pass", "text": "no violation"}} {{"name": "other", "status": "pass", "text": "no violation"}}} $::drc_lvs]
    ::vptdatasheet::layout_section [list [core_run $checks]] [file join $::cases doc]
} -returnCodes error -result {no cell run has a DRC item for subtractor}

test layout-no-picture {a drawn cell without its picture must fail} -setup fresh -body {
    set run [core_run]
    file delete [file join $::cases doc layout_subtractor.png]
    ::vptdatasheet::layout_section [list $run] [file join $::cases doc]
} -returnCodes error -match glob -result {*layout_subtractor.png is missing; make pictures draws it}

finish
