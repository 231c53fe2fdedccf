# Overload: the flag out of range, by corner and code

proc ::vptdatasheet::overload_section {block rows} {
    set row [row_named $rows overload]
    set corners [dict get $block config corners]
    set codes [dict get $row codes]
    if {[llength $codes] == 0} {
        error "the overload row has no figures in the block run"
    }
    set table {}
    foreach corner $corners {
        set line [list $corner]
        foreach code $codes {
            set found [figure_at $block overload $corner $code]
            if {[llength $found] != 1} {
                error "the overload row has [llength $found] figures at $corner, code $code"
            }
            lappend line [fmt [lindex $found 0]]
        }
        lappend table $line
    }
    set text "
Overload
--------

Out of range, each squarer loop clips so that the product can only stay high. The overload row checks the flag at every point from 60 % of full scale (the top of the trip window) out to twice full scale on either input, in both quadrants of positive product, where it must stay high, and over both quadrants of negative product within full scale, where it must stay low. The figure is the count of points with the wrong flag ([dict get $row tag], block run, [expr {[dict get $row met] ? "met" : "unmet"}]):

"
    append text [list_table [concat Corner [lmap code $codes {set code "code $code"}]] $table]
    return $text
}
