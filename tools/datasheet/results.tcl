# Results: every row of the block and cell runs at every lock corner

proc ::vptdatasheet::results_section {runs code_change_line} {
    set block [lindex $runs 0]
    set corners [dict get $block config corners]
    set text {
Results
-------

Every figure below names its run and says whether it comes from the model, from the schematic (with estimated wire loads) or from an extracted layout. Mismatch rows give mean - 3 sigma to mean + 3 sigma of 30 fixed-seed samples. Inputs are fed from 20 Mohm, 1 pF Norton sources, and product errors and trip points are referred to the source currents, so the current that a source's own resistance takes at the pin counts as input; with a stiffer source the product error is larger, most at code 0. Where a row is judged at several codes, a corner's cell gives the worst code, and n/a marks a corner at which the configuration does not judge the row. A row that the specification asks for extracted but that was run on the schematic is marked as met on the schematic only. DRAWN_SENTENCE

}
    set drawn [dict get $block config drawn]
    set cells [dict get $block config cells]
    if {[llength $drawn] == [llength $cells]} {
        set sentence "Every leaf cell is drawn, and the block run simulates all of them extracted, with an estimated 20 fF on each net between cells."
    } else {
        set rest [lmap cell $cells {expr {$cell in $drawn ? [continue] : $cell}}]
        set sentence "The block run simulates [join_words $drawn] extracted and [join_words $rest] as schematics with wire estimates, which signoff itself calls a schematic run."
    }
    set text [string map [list DRAWN_SENTENCE $sentence] $text]

    set table {}
    foreach run $runs {
        lassign [inputs_digest [dict get $run report]] count digest
        lappend table [list [dict get $run key] \
            "``signoff run [dict get $run config_path]`` (signoff [dict get $run report version])" \
            [dict get $run report verdict] "$count files, digest $digest"]
    }
    lappend table [list "code change" $code_change_line "not a sign-off" "the block run's netlists"]
    append text [list_table {Run Command Verdict Inputs} $table]
    append text "\nThe digest is the start of the SHA-256 of the sorted list of input hashes in the report, so two runs on the same files share it.\n\n"

    set rows {}
    set unmet {}
    foreach run $runs {
        foreach row [rows_of $run] {
            set label [dict get $row name]
            if {[llength [dict get $row codes]] == 1} {
                append label ", code [dict get $row codes]"
            } elseif {[llength [dict get $row codes]] > 1} {
                append label ", codes [join [dict get $row codes] {, }]"
            }
            if {[llength [dict get $row freqs]] > 0} {
                append label ", [join [lmap hz [dict get $row freqs] {fmt [expr {$hz / 1e3}]}] {, }] kHz"
            }
            if {[dict get $row unit] ne ""} {
                append label " ([dict get $row unit])"
            }
            if {[dict get $row stretch]} {
                append label ", stretch"
            }
            set cells [dict get $row cells]
            if {[dict get $run key] ne "block"} {
                set cells {}
                foreach corner $corners {
                    set index [lsearch -exact [dict get $run config corners] $corner]
                    lappend cells [expr {$index < 0 ? "n/a" : [lindex [dict get $row cells] $index]}]
                }
            }
            set status [expr {[dict get $row met] ? "met" : "unmet"}]
            if {[dict get $row met] && [dict get $row extracted_asked] && [dict get $row tag] eq "schematic"} {
                set status "met on the schematic, extracted asked"
            } elseif {[dict get $row met] && [dict get $row extracted_asked] && [string match "schematic, *" [dict get $row tag]]} {
                set status "met, every drawn cell extracted"
            }
            lappend rows [list $label [dict get $row limit] {*}$cells "[dict get $row tag], [dict get $row run]" $status]
            if {![dict get $row met]} {
                lappend unmet "- ``[dict get $row name]`` ([dict get $row run] run): [dict get $row reason]"
            }
        }
    }
    append text [list_table [list Row Limit {*}$corners From Status] $rows]
    if {[llength $unmet] > 0} {
        append text "\nRows not met, with the reason that the report or the pending list gives:\n\n" [join $unmet \n] \n
    }

    set open {}
    foreach entry [dict get $block pending] {
        lassign $entry key reason
        if {![string match *:spec:* $key]} {
            lappend open "- ``$key``: $reason"
        }
    }
    if {[llength $open] > 0} {
        append text "\nOther open items of the project:\n\n" [join $open \n] \n
    }

    foreach run $runs {
        set names [lmap row [dict get $run config rows] {dict get $row name}]
        set notes [lmap item [dict get $run report checks spec items] {
            if {[dict get $item name] in $names} continue
            set item "- item [dict get $item name], [dict get $item status]: [dict get $item text]"
        }]
        foreach note [dict get $run report checks spec notes] {
            if {![string match "stretch row *" $note]} {
                lappend notes "- $note"
            }
        }
        if {[llength $notes] > 0} {
            append text "\nThe [dict get $run key] run notes:\n\n" [join $notes \n] \n
        }
    }
    return $text
}
