# Layout: DRC, LVS and LEF of the drawn cells in the cell runs, and their pictures

proc ::vptdatasheet::layout_section {runs docdir} {
    set drawn {}
    set rows {}
    foreach run $runs {
        set report [dict get $run report]
        foreach check {drc lvs} {
            require $report "[dict get $run folder]/report.json" [list [list checks $check items]]
        }
        set cells [dict get $run config drawn]
        if {[llength $cells] == 0} {
            error "the [dict get $run key] configuration has no drawn cell"
        }
        foreach check {drc lvs lef} {
            if {![dict exists $report checks $check items]} {
                continue
            }
            foreach item [dict get $report checks $check items] {
                set name [dict get $item name]
                set cell [lindex [split $name /] 0]
                if {$cell ni $cells} {
                    continue
                }
                # a cell listed by several runs (the bias) is shown once
                if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $rows [string toupper $check]] $name] >= 0} {
                    continue
                }
                lappend rows [list [string toupper $check] $name [dict get $item status] [dict get $item text]]
            }
        }
        foreach cell $cells {
            if {$cell ni $drawn} {
                lappend drawn $cell
            }
        }
    }
    foreach check {DRC LVS} {
        foreach cell $drawn {
            if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $rows $check] $cell] < 0} {
                error "no cell run has a $check item for $cell"
            }
        }
    }
    set images [lmap cell $drawn {set cell layout_$cell.png}]
    lappend images layout_floorplan.png
    foreach image $images {
        if {![file isfile [file join $docdir $image]]} {
            error "[file join $docdir $image] is missing; make pictures draws it"
        }
    }
    set names [lmap cell $drawn {set cell "the [string map {_ { }} $cell]"}]
    set commands [join [lmap run $runs {set run "``signoff run [dict get $run config_path]``"}] ", "]
    set text "
Layout
------

[string totitle [join_words $names] 0 0] [expr {[llength $names] > 1 ? "are" : "is"}] drawn in Magic with the kit's hv device generators, each by its own script. The cell runs ($commands) check them:

"
    append text [list_table {Check Item Status Result} $rows]
    foreach image $images {
        append text "\n.. image:: $image\n"
    }
    append text "\nThe pictures show [join_words $names], and last all of them at one scale, drawn from the layouts by ``make pictures``.\n"
    return $text
}
