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
    foreach cell {squarer_pair subtractor} {
        write_case doc/layout_$cell.png png
    }
    ::vptdatasheet::load_run core [file join $::cases core] [file join $::cases core.toml] {}
}

test layout-known {each check of each drawn cell with its status, and both pictures} -setup fresh -body {
    set text [::vptdatasheet::layout_section [core_run] [file join $::cases doc]]
    list [contains $text "The squarer pair and the subtractor are drawn in Magic"] \
        [contains $text "   * - LVS\n     - subtractor\n     - fail\n     - 2 nets differ\n"] \
        [contains $text "   * - DRC\n     - squarer_pair\n     - pass\n     - no violation\n"] \
        [contains $text ".. image:: layout_squarer_pair.png\n\n.. image:: layout_subtractor.png\n"] \
        [contains $text "the squarer pair (top) and the subtractor (bottom)"]
} -result {1 1 1 1 1}

test layout-no-lvs {a core report without its LVS check must fail} -setup fresh -body {
    ::vptdatasheet::layout_section [core_run {"drc": {"items": []}}] [file join $::cases doc]
} -returnCodes error -match glob -result {*report.json has no checks.lvs.items}

test layout-cell-missing {a drawn cell without its DRC item must fail} -setup fresh -body {
    set checks [string map {{{"name": "subtractor", "status": "pass", "text": "no violation"}} {{"name": "other", "status": "pass", "text": "no violation"}}} $::drc_lvs]
    ::vptdatasheet::layout_section [core_run $checks] [file join $::cases doc]
} -returnCodes error -result {the core run has no DRC item for subtractor}

test layout-no-picture {a drawn cell without its picture must fail} -setup fresh -body {
    set run [core_run]
    file delete [file join $::cases doc layout_subtractor.png]
    ::vptdatasheet::layout_section $run [file join $::cases doc]
} -returnCodes error -match glob -result {*layout_subtractor.png is missing; make pictures draws it}

finish
