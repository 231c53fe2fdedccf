# Layout: DRC and LVS of the drawn cells in the core run, and their pictures

proc ::vptdatasheet::layout_section {core docdir} {
    set report [dict get $core report]
    foreach check {drc lvs} {
        require $report "[dict get $core folder]/report.json" [list [list checks $check items]]
    }
    set drawn [dict get $core config drawn]
    if {[llength $drawn] == 0} {
        error "the core configuration has no drawn cell"
    }
    set images [lmap cell $drawn {set cell layout_$cell.png}]
    foreach image $images {
        if {![file isfile [file join $docdir $image]]} {
            error "[file join $docdir $image] is missing; make pictures draws it"
        }
    }
    set names [lmap cell $drawn {set cell "the [string map {_ { }} $cell]"}]
    set text "
Layout
------

[string totitle [join_words $names] 0 0] [expr {[llength $names] > 1 ? "are" : "is"}] drawn in Magic with the kit's hv device generators. The core run checks them:

"
    set rows {}
    foreach check {drc lvs} {
        foreach item [dict get $report checks $check items] {
            lappend rows [list [string toupper $check] [dict get $item name] [dict get $item status] [dict get $item text]]
        }
    }
    foreach check {DRC LVS} {
        foreach cell $drawn {
            if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $rows $check] $cell] < 0} {
                error "the core run has no $check item for $cell"
            }
        }
    }
    append text [list_table {Check Cell Status Result} $rows]
    foreach image $images {
        append text "\n.. image:: $image\n"
    }
    if {[llength $names] == 2} {
        set shown "[lindex $names 0] (top) and [lindex $names 1] (bottom)"
    } else {
        set shown "[join_words $names], from top to bottom"
    }
    append text "\nThe pictures show $shown, drawn from the layouts by ``make pictures``.\n"
    return $text
}
