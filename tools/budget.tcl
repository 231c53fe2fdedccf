#!/usr/bin/env tclsh
# Error budget of the trip point, from the drawn devices and the budget_op operating point.

package provide vptbudget 2.0

namespace eval ::vptbudget {
    # kit's hv mismatch model: A_VT and A_beta per device, and 3 nm sigma on
    # every device's length whatever its size
    variable avt_mv_um {n 7.0 p 4.5}
    variable abeta_pct_um {n 0.5 p 0.4}
    variable dl_nm 3.0
    variable ib 10e-6
    variable cells {bias buffer squarer_pair subtractor comparator}
    variable instances {xbias bias xbx buffer xby buffer xsq squarer_pair xsub subtractor}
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

# Operating-point table: "name value" per line, # starts a comment
proc ::vptbudget::read_op {path} {
    if {![file readable $path]} {
        error "read_op: cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set table [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![regexp {^[a-z0-9_]+$} [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            error "read_op: bad line \"$line\""
        }
        lassign $words name value
        if {[dict exists $table $name]} {
            error "read_op: $name given twice"
        }
        dict set table $name $value
    }
    if {[dict size $table] == 0} {
        error "read_op: no entries in $path"
    }
    return $table
}

# Pulls the "name = value" lines that budget_op echoes out of its ngspice log
# and writes them as an operating-point table under a header line.
proc ::vptbudget::extract {logpath tablepath header} {
    if {![file readable $logpath]} {
        error "extract: cannot read $logpath"
    }
    set handle [open $logpath]
    set lines [split [read $handle] "\n"]
    close $handle
    set out {}
    foreach line $lines {
        if {![regexp {^((ids|gm)_x[a-z0-9]+_x[a-z0-9]+|code) = (.*)$} $line -> name - value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "extract: $name has no value in $logpath: \"$value\""
        }
        lappend out "$name $value"
    }
    if {[llength $out] == 0} {
        error "extract: no operating point in $logpath"
    }
    set handle [open $tablepath w]
    puts $handle "# $header"
    puts $handle [join $out "\n"]
    close $handle
    return [llength $out]
}

# Equivalent threshold sigma of one device in volts: A_VT over the root of
# the area, plus its beta and length errors referred to the gate by gm/I
proc ::vptbudget::sigma_v {type w l gmi} {
    variable avt_mv_um
    variable abeta_pct_um
    variable dl_nm
    foreach value [list $w $l $gmi] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sigma_v: bad value \"$value\""
        }
    }
    if {![dict exists $avt_mv_um $type]} {
        error "sigma_v: unknown type \"$type\""
    }
    set root [expr {sqrt($w * $l)}]
    set vt [expr {[dict get $avt_mv_um $type] * 1e-3 / $root}]
    set beta [expr {hypot([dict get $abeta_pct_um $type] * 1e-2 / $root, $dl_nm * 1e-3 / $l)}]
    expr {hypot($vt, $beta / $gmi)}
}

proc ::vptbudget::op_has {op name} {
    dict exists $op $name
}

proc ::vptbudget::op_value {op name} {
    if {![dict exists $op $name]} {
        error "operating point has no $name"
    }
    dict get $op $name
}

proc ::vptbudget::current {op key} {
    set value [op_value $op ids_[string map {. _} $key]]
    if {$value <= 0} {
        error "$key carries no current"
    }
    return $value
}

proc ::vptbudget::gm {op key} {
    set value [op_value $op gm_[string map {. _} $key]]
    if {$value <= 0} {
        error "$key has no transconductance"
    }
    return $value
}

proc ::vptbudget::gmi {op key} {
    expr {[gm $op $key] / [current $op $key]}
}

# Transconductance weight of every device in A/V: the shift of the
# comparator-node current for one volt of threshold error. Copies carry a
# weight W (A per unit relative error of their current) times their gm/I.
# Each squarer loop is solved in small signal from the op gm of M3 and M4:
# an error du on the 2k x input moves I3 by -du g3 / (g3 + g4), and a
# threshold error in the loop moves it by g3 g4 / (g3 + g4) per volt.
proc ::vptbudget::weights {op} {
    set code [op_value $op code]
    if {$code != round($code) || $code < 0 || $code > 3} {
        error "operating point has code $code"
    }
    set code [expr {int(round($code))}]
    foreach key {xsq.xm3s xsq.xm4s xsq.xm3d xsq.xm4d} {
        set g($key) [gm $op $key]
    }
    set gs [expr {$g(xsq.xm3s) * $g(xsq.xm4s) / ($g(xsq.xm3s) + $g(xsq.xm4s))}]
    set gd [expr {$g(xsq.xm3d) * $g(xsq.xm4d) / ($g(xsq.xm3d) + $g(xsq.xm4d))}]
    set fs [expr {$g(xsq.xm3s) / ($g(xsq.xm3s) + $g(xsq.xm4s))}]
    set fd [expr {$g(xsq.xm3d) / ($g(xsq.xm3d) + $g(xsq.xm4d))}]
    set i [list ::vptbudget::current $op]

    # copies into the comparator node, I3d through XI1 and the PMOS mirror
    set w(xsub.xp1) [{*}$i xsub.xp1]
    set w(xsub.xlim) [{*}$i xsub.xlim]
    set w(xby.xo2p) [{*}$i xby.xo2p]
    set w(xsub.xs1) [expr {-[{*}$i xsub.xs1]}]
    set w(xby.xo2n) [expr {-[{*}$i xby.xo2n]}]
    set w(xsub.xpi) [expr {-$w(xsub.xp1)}]
    set w(xsub.xi1) $w(xsub.xp1)

    # I3 copies inside the loops, and the diodes they share with the subtractor
    set w(xsq.xc3d) [expr {-[{*}$i xsq.xd3d] * $fd}]
    set w(xsq.xd3d) [expr {$w(xsub.xi1) + $w(xsq.xc3d)}]
    set w(xsq.xc3s) [expr {[{*}$i xsq.xd3s] * $fs}]
    set w(xsq.xd3s) [expr {$w(xsub.xs1) + $w(xsq.xc3s)}]

    # 2k x legs into es and ed, the y inversion into ed
    foreach b {xbx xby} {
        set w($b.xo1n) [expr {[{*}$i $b.xo1n] * $fs}]
        set w($b.xo1p) [expr {-[{*}$i $b.xo1p] * $fs}]
    }
    set w(xbx.xo2n) [expr {-[{*}$i xbx.xo2n] * $fd}]
    set w(xbx.xo2p) [expr {[{*}$i xbx.xo2p] * $fd}]
    set w(xsub.xyno) [expr {-[{*}$i xsub.xyno] * $fd}]
    set w(xsub.xypo) [expr {[{*}$i xsub.xypo] * $fd}]
    set w(xsub.xynd) [expr {-$w(xsub.xyno)}]
    set w(xsub.xypd) [expr {-$w(xsub.xypo)}]
    set w(xsub.xyp1) $w(xsub.xyno)
    set w(xsub.xyn1) $w(xsub.xypo)

    # diode units of each buffer share the weight of all copies of their gate
    set nunits {xd11}
    set punits {xd10}
    if {$code & 1} {
        lappend nunits xl0n
        lappend punits xl0p
    }
    if {$code & 2} {
        lappend nunits xl1na xl1nb
        lappend punits xl1pa xl1pb
    }
    foreach b {xbx xby} extran {{} xsub.xyn1} extrap {{} xsub.xyp1} {
        set sumn [expr {$w($b.xo1n) + $w($b.xo2n)}]
        set sump [expr {$w($b.xo1p) + $w($b.xo2p)}]
        foreach key $extran {
            set sumn [expr {$sumn + $w($key)}]
        }
        foreach key $extrap {
            set sump [expr {$sump + $w($key)}]
        }
        foreach unit $nunits {
            set w($b.$unit) [expr {-$sumn / [llength $nunits]}]
        }
        foreach unit $punits {
            set w($b.$unit) [expr {-$sump / [llength $punits]}]
        }

        # the low-voltage diodes' follower currents (XNB into the NMOS
        # units, XPB out of the PMOS units) pass through the units, so a
        # relative error of Ib scales every copy by Ib over the units' sum
        foreach {src units sum} [list xnb $nunits $sumn xpb $punits $sump] {
            if {![op_has $op ids_${b}_$src]} {
                continue
            }
            set total 0.0
            foreach unit $units {
                set total [expr {$total + [{*}$i $b.$unit]}]
            }
            set w($b.$src) [expr {$sum * [{*}$i $b.$src] / $total}]
        }
    }

    # loop bias sinks act through VSG of M1 and M2, the limit through XMP0
    set w(xsq.xn2s) [expr {-$gs * [{*}$i xsq.xn2s] / [gm $op xsq.xm2s]}]
    set w(xsq.xn2d) [expr {$gd * [{*}$i xsq.xn2d] / [gm $op xsq.xm2d]}]
    set w(xsq.xn1) [expr {($gd - $gs) * [{*}$i xsq.xn1] / [gm $op xsq.xm1]}]
    set w(xbias.xmn1) $w(xsub.xlim)
    set w(xbias.xmp0) [expr {-$w(xsub.xlim)}]

    set t [dict create]
    foreach key [array names w] {
        dict set t $key [expr {$w($key) * [gmi $op $key]}]
    }

    # the master moves every NMOS copy of its gate
    set master 0.0
    foreach key {xsq.xn1 xsq.xn2s xsq.xn2d xbias.xmn1} {
        set master [expr {$master - [dict get $t $key]}]
    }
    dict set t xbias.xmn0 $master

    # loop thresholds
    dict set t xsq.xm1 [expr {$gd - $gs}]
    foreach key {xsq.xm2s xsq.xm3s xsq.xm4s} {
        dict set t $key $gs
    }
    foreach key {xsq.xm2d xsq.xm3d xsq.xm4d} {
        dict set t $key $gd
    }
    return $t
}

# One sigma term per device: {cell key percent}, percent of full scale
proc ::vptbudget::terms {devices op} {
    variable ib
    variable instances
    set out {}
    dict for {key weight} [weights $op] {
        lassign [split $key .] inst name
        if {![dict exists $instances $inst]} {
            error "no cell for instance $inst"
        }
        set cell [dict get $instances $inst]
        if {![dict exists $devices $cell $name]} {
            error "device $name not found in cell $cell"
        }
        lassign [dict get $devices $cell $name] type w l
        set sigma [sigma_v $type $w $l [gmi $op $key]]
        lappend out [list $cell $key [expr {abs($weight) * $sigma / $ib * 100}]]
    }
    return $out
}

# Root sum of squares of a list of sigmas
proc ::vptbudget::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# One line per cell, in the order of the cell list; a cell without terms is 0
proc ::vptbudget::cell_lines {terms} {
    variable cells
    set lines {}
    foreach cell $cells {
        set values {}
        foreach term $terms {
            if {[lindex $term 0] eq $cell} {
                lappend values [lindex $term 2]
            }
        }
        lappend lines $cell [rss $values]
    }
    return $lines
}

proc ::vptbudget::total {lines} {
    set values {}
    foreach {name sigma} $lines {
        lappend values $sigma
    }
    rss $values
}

# The count largest terms, largest first
proc ::vptbudget::largest {terms count} {
    lrange [lsort -real -decreasing -index 2 $terms] 0 [expr {$count - 1}]
}

proc ::vptbudget::load {netdir} {
    variable cells
    set devices [dict create]
    foreach cell $cells {
        dict set devices $cell [read_netlist [file join $netdir $cell.spice]]
    }
    return $devices
}

if {[info exists argv0] && [file tail $argv0] eq "budget.tcl"} {
    if {[lindex $argv 0] eq "extract" && [llength $argv] == 4} {
        lassign $argv - logpath tablepath header
        if {[catch {::vptbudget::extract $logpath $tablepath $header} message]} {
            puts stderr "budget.tcl: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: budget.tcl NETLIST_DIR OP_TABLE | budget.tcl extract RUN_LOG OP_TABLE HEADER"
        exit 2
    }
    lassign $argv netdir optable
    if {[catch {
        set terms [::vptbudget::terms [::vptbudget::load $netdir] [::vptbudget::read_op $optable]]
    } message]} {
        puts stderr "budget.tcl: $message"
        exit 1
    }
    set lines [::vptbudget::cell_lines $terms]
    foreach {name sigma} $lines {
        puts [format "%-16s %6.3f %%" $name $sigma]
    }
    puts [format "%-16s %6.3f %%" total [::vptbudget::total $lines]]
    puts ""
    foreach term [::vptbudget::largest $terms 12] {
        lassign $term cell key sigma
        puts [format "%-16s %6.3f %%" $key $sigma]
    }
}
