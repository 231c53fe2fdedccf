# Reference: the reference-good leg's threshold and the iref at which the flag rises

namespace eval ::vptdatasheet {
    variable reference_figures {threshold_ua threshold_cold_high_ua threshold_hot_low_ua
        flag_rise_ua flag_rise_cold_high_ua flag_rise_hot_low_ua}
}

# Threshold figures that the reference bench printed at each corner
proc ::vptdatasheet::reference_figures {folder corners} {
    variable reference_figures
    set result [dict create]
    foreach corner $corners {
        set path [file join [bench_run $folder reference $corner 3] post.log]
        dict set result $corner [need_figures [read_figures $path "reference figures"] $path $reference_figures]
    }
    return $result
}

proc ::vptdatasheet::reference_section {block corners} {
    set figures [reference_figures [dict get $block folder] $corners]
    set text "
Reference
---------

Every bias is a copy of the reference current, so a leg in the comparator compares a unit copy of iref with the current of a long PMOS of its own and pulls the flag high while iref is below its threshold. With iref open the flag is therefore asserted, at zero input and under overload, and the reference row checks that at every corner ([block_tag $block] run). The leg's own current rises with mobility and supply, so its threshold sits near 1.5 uA at typ and well below IB at every condition. Before the leg takes over, a falling reference already raises the flag at zero input, because the comparator's own bias runs short, which errs on the safe side. Both come from a DC sweep of the pin from 10 uA down to zero with zero inputs, at the corner's own supply and temperature and at the two extremes in the corner's process:

"
    set rows {}
    foreach {label name} {
        "leg threshold, at the corner (uA)" threshold_ua
        "leg threshold, -40 C and 3.6 V (uA)" threshold_cold_high_ua
        "leg threshold, 125 C and 2.7 V (uA)" threshold_hot_low_ua
        "flag rises, zero inputs, at the corner (uA)" flag_rise_ua
        "flag rises, -40 C and 3.6 V (uA)" flag_rise_cold_high_ua
        "flag rises, 125 C and 2.7 V (uA)" flag_rise_hot_low_ua
    } {
        set row [list $label]
        foreach corner $corners {
            lappend row [fmt [dict get $figures $corner $name]]
        }
        lappend rows $row
    }
    append text [list_table [list "iref at which" {*}$corners] $rows]
    return $text
}
