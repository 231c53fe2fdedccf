#!/usr/bin/env tclsh
# Error budget of the trip point: sigma lines from the drawn device areas and
# the gm/I of a slow_cold operating point, plus the systematic lines.

package provide vptbudget 1.0

namespace eval ::vptbudget {
    # Pelgrom coefficients of the kit's hv mismatch model, per device
    variable avt_mv_um {n 7.0 p 4.5}
    variable abeta_pct_um {n 0.5 p 0.4}
    variable ib 10e-6
}

# Device table of one netlist: name -> {type w_um l_um}
proc ::vptbudget::read_netlist {path} {
    if {![file readable $path]} {
        error "read_netlist: cannot read $path"
    }
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![regexp -nocase {^x} [lindex $words 0]]} {
            continue
        }
        set model [lindex $words 5]
        if {![regexp {^sg13_hv_(n|p)mos$} $model -> type]} {
            continue
        }
        set w ""
        set l ""
        foreach word [lrange $words 6 end] {
            regexp {^w=([0-9.]+)u$} $word -> w
            regexp {^l=([0-9.]+)u$} $word -> l
        }
        if {$w eq "" || $l eq ""} {
            error "read_netlist: no w or l in micrometres on \"$line\""
        }
        dict set devices [string tolower [lindex $words 0]] [list $type $w $l]
    }
    if {[dict size $devices] == 0} {
        error "read_netlist: no sg13_hv MOS in $path"
    }
    return $devices
}

# gm/I table written by the budget_op bench: name value per line
proc ::vptbudget::read_gm {path} {
    if {![file readable $path]} {
        error "read_gm: cannot read $path"
    }
    set handle [open $path]
    set table [dict create]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]
                || [lindex $line 1] <= 0} {
            close $handle
            error "read_gm: bad line \"$line\""
        }
        dict set table [lindex $line 0] [lindex $line 1]
    }
    close $handle
    if {[dict size $table] == 0} {
        error "read_gm: no entries in $path"
    }
    return $table
}

# Sigma of the current of one device against an ideal copy, in per cent
proc ::vptbudget::device_sigma_pct {type w l gmi} {
    variable avt_mv_um
    variable abeta_pct_um
    foreach value [list $w $l $gmi] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device_sigma_pct: bad value \"$value\""
        }
    }
    if {![dict exists $avt_mv_um $type]} {
        error "device_sigma_pct: unknown type \"$type\""
    }
    set root [expr {sqrt($w * $l)}]
    set vt [expr {[dict get $avt_mv_um $type] / $root * 1e-3 * $gmi * 100}]
    set beta [expr {[dict get $abeta_pct_um $type] / $root}]
    expr {sqrt($vt * $vt + $beta * $beta)}
}

# Root sum of squares of weighted sigmas: list of {weight sigma}
proc ::vptbudget::rss {terms} {
    set sum 0.0
    foreach term $terms {
        lassign $term weight sigma
        set sum [expr {$sum + ($weight * $sigma) ** 2}]
    }
    expr {sqrt($sum)}
}

proc ::vptbudget::lookup {devices gm cell device gmkey} {
    if {![dict exists $devices $cell $device]} {
        error "device $device not found in cell $cell"
    }
    if {![dict exists $gm $gmkey]} {
        error "gm/I of $gmkey not found"
    }
    lassign [dict get $devices $cell $device] type w l
    device_sigma_pct $type $w $l [dict get $gm $gmkey]
}

# Sigma lines at the trip point (code 3, Iy = FS), each in per cent of full
# scale. A product error dP moves the trip by 100 dP / IB per cent.
proc ::vptbudget::lines {devices gm} {
    set s [list ::vptbudget::lookup $devices $gm]
    set lines {}

    # master diode: both the product (1/IB) and the limit (IB) follow it
    lappend lines master [{*}$s bias xmn0 gmi_bias_mn0]

    # IB/2 limit: XLIM against XMP0, and XMN1 feeding XMP0
    lappend lines limit [expr {0.5 * [rss [list \
        [list 1 [{*}$s subtractor xlim gmi_sub_lim]] \
        [list 1 [{*}$s bias xmp0 gmi_bias_mp0]]]]}]

    # sinks of M1 and both M2, against the master
    lappend lines sinks [rss [list \
        [list 0.25 [{*}$s squarer_pair xn1 gmi_sq_n1]] \
        [list 0.21875 [{*}$s squarer_pair xn2s gmi_sq_n2s]] \
        [list 0.46875 [{*}$s squarer_pair xn2d gmi_sq_n2d]]]]

    # loop thresholds: each VT error acts on its loop bias as gm/I / 2 at IB
    variable avt_mv_um
    set g [dict get $gm gmi_sq_m1]
    set vt {}
    foreach {device weight} {xm1 0.25 xm2s 0.4375 xm3s 0.4375 xm4s 0.4375
                             xm2d 0.9375 xm3d 0.9375 xm4d 0.9375} {
        lassign [dict get $devices squarer_pair $device] type w l
        set sigma_mv [expr {[dict get $avt_mv_um $type] / sqrt($w * $l)}]
        lappend vt [list $weight [expr {$g / 2.0 * $sigma_mv * 1e-3 * 100}]]
    }
    lappend lines loop_thresholds [rss $vt]

    # output mirrors: I3s = IB/16 and I3d = 1.5625 IB at the trip point
    lappend lines output_mirrors [rss [list \
        [list 0.0625 [{*}$s subtractor xs1 gmi_sub_s1]] \
        [list 0.0625 [{*}$s squarer_pair xd3s gmi_sq_d3s]] \
        [list 1.5625 [{*}$s subtractor xi1 gmi_sub_i1]] \
        [list 1.5625 [{*}$s squarer_pair xd3d gmi_sq_d3d]] \
        [list 1.5625 [{*}$s subtractor xp1 gmi_sub_p1]] \
        [list 1.5625 [{*}$s subtractor xpi gmi_sub_pi]]]]

    # buffer legs: each 2x leg (two unit devices) against its diode group
    # (four units at code 3), weighted by its current at the trip point in
    # units of IB times the product's sensitivity to an error there: 0.375
    # into the sum loop (xs = 1.5 IB), 0.125 into the difference loop
    # (xd = -0.5 IB) and 1 into the comparator node
    set legs {}
    foreach {cell device key weight} {
        buffer xo1na gmi_bx_d11 0.47 buffer xo2na gmi_bx_d11 0.16
        buffer xo1pa gmi_bx_d10 0.02 buffer xo2pa gmi_bx_d10 0.01
        buffer xo1na gmi_by_d11 0.84 buffer xo2na gmi_by_d11 2.25
        subtractor xypd gmi_sub_ypd 0.28} {
        lappend legs [list $weight [expr {sqrt(0.75) * [{*}$s $cell $device $key]}]]
    }
    lappend lines buffer_legs [rss $legs]
    return $lines
}

proc ::vptbudget::total {lines} {
    set terms {}
    foreach {name sigma} $lines {
        lappend terms [list 1 $sigma]
    }
    rss $terms
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: budget.tcl NETLIST_DIR GM_TABLE"
        exit 2
    }
    lassign $argv dir gmfile
    set devices [dict create]
    foreach cell {bias buffer squarer_pair subtractor comparator} {
        dict set devices $cell [::vptbudget::read_netlist [file join $dir $cell.spice]]
    }
    set gm [::vptbudget::read_gm $gmfile]
    set lines [::vptbudget::lines $devices $gm]
    foreach {name sigma} $lines {
        puts [format "%-16s %6.3f %%" $name $sigma]
    }
    puts [format "%-16s %6.3f %%" total [::vptbudget::total $lines]]
}
