# tcltest suite for the opening of the datasheet (tools/datasheet/description.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet description.tcl]
use_suite description

test description-reference {the missing reference-good leg is stated only while it is open} -body {
    list [string match "*reference-good leg is not built*" [::vptdatasheet::description {{reference_good_leg {not built}}}]] \
        [string match "*reference-good leg*" [::vptdatasheet::description {{model {not built}}}]]
} -result {1 0}

test description-codes {full scale and the trip's Ix at each code} -body {
    set text [::vptdatasheet::description {}]
    list [contains $text "   * - 0\n     - 0\n     - 0\n     - +-10\n     - 5\n"] \
        [contains $text "   * - 1\n     - 1\n     - 3\n     - +-40\n     - 20\n"] \
        [contains $text "   * - 1\n     - 0\n     - 2\n     - +-30\n     - 15\n"]
} -result {1 1 1}

test description-title {the datasheet starts with its title} -body {
    string range [::vptdatasheet::description {}] 0 45
} -result "vinpowertrip datasheet\n======================\n"

finish
