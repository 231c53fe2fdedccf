# Unit devices in one row, each in its own guard ring, wired to metal3 tracks by metal4 drops

namespace eval rows {
    variable pos
    variable track
}

# internal units (5 nm) per file unit: "magscale 1 2" files are in internal units, others in lambda
proc rows::scale_of {text} {
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} {
        return [expr {2 * $a / $b}]
    }
    return 2
}

proc rows::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc rows::um {value} {
    expr {round($value * 200)}
}

proc rows::rect {x0 y0 x1 y1 args} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    foreach layer $args {
        paint $layer
    }
}

# Places units {name model w l} left to right from x, gap um apart; returns the next free x.
proc rows::place {units x gap} {
    foreach unit $units {
        lassign $unit name model w l
        box $x 0 $x 0
        magic::gencell sg13g2::$model $name w $w l $l nf 1 m 1 guard 1 viagr 100

        # the generator leaves other units behind
        units internal
        select cell $name
        set x [expr {[lindex [box values] 2] + [um $gap]}]
    }
    select clear
    return $x
}

# Terminal positions of every instance, read back from the saved cells.
proc rows::read_terminals {cell} {
    variable pos
    set top [slurp $cell.mag]
    set ts [scale_of $top]
    set pattern {use (\S+)\s+(\S+)\s+timestamp \d+\s+transform 1 0 (-?\d+) 0 1 (-?\d+)}
    foreach {all child name tx ty} [regexp -all -inline $pattern $top] {
        set text [slurp $child.mag]
        set cs [scale_of $text]
        foreach {all2 lx ly term} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $text] {
            set pos($name,$term) [list [expr {$ts * $tx + $cs * $lx}] [expr {$ts * $ty + $cs * $ly}]]
        }
    }
}

# Horizontal metal3 track for net at height y from x0 to x1.
proc rows::track {side net y x0 x1} {
    variable track
    set track($side,$net) $y
    rect [expr {$x0 - 60}] [expr {$y - 40}] [expr {$x1 + 60}] [expr {$y + 40}] metal3
}

# metal2 pad with a via2 and via3 stack, then a metal4 wire to height yt, landing on via3
proc rows::drop {x y padw padh yt} {
    rect [expr {$x - $padw / 2}] [expr {$y - $padh / 2}] [expr {$x + $padw / 2}] [expr {$y + $padh / 2}] metal2 via2 via3
    rect [expr {$x - 20}] $y [expr {$x + 20}] $yt metal4
    rect [expr {$x - 40}] [expr {$yt - 40}] [expr {$x + 40}] [expr {$yt + 40}] via3
}

# Guard ring tap at x, y on the ring's metal2 side, down to the bottom track of net
proc rows::ring_tap {x y net} {
    variable track
    set yt $track(bottom,$net)
    rect [expr {$x - 29}] [expr {$y - 60}] [expr {$x + 40}] [expr {$y + 60}] metal2 via2 via3
    rect [expr {$x - 20}] $y [expr {$x + 20}] $yt metal4
    rect [expr {$x - 40}] [expr {$yt - 40}] [expr {$x + 40}] [expr {$yt + 40}] via3
}

# Wires one unit's drain, source and gate to their tracks, and its guard ring to
# its source, or to a track of its own where the bulk is another net.
proc rows::hookup {name d g s b} {
    variable pos
    variable track
    lassign $pos($name,D) x y
    drop $x $y 48 140 $track(bottom,$d)
    lassign $pos($name,S) x y
    drop $x $y 48 140 $track(bottom,$s)
    # The via stack sits 0.4 um above the gate contact, clear of the drain and
    # source columns on short devices, and the bottom gate contact's metal2 is
    # lengthened to the minimum area.
    lassign $pos($name,G) x y
    lassign $pos($name,S) sx sy
    rect [expr {$x - 40}] $y [expr {$x + 40}] [expr {$y + 80}] metal2
    drop $x [expr {$y + 80}] 80 80 $track(top,$g)
    set yb [expr {2 * $sy - $y}]
    rect [expr {$x - 25}] [expr {$yb - 110}] [expr {$x + 25}] [expr {$yb + 25}] metal2

    # the ring's right side carries via1 and metal2 (viagr)
    lassign $pos($name,S) sx sy
    set bx [expr {$sx + 102}]
    set by [expr {$sy + 200}]
    if {$b eq $s} {
        rect [expr {$sx + 20}] [expr {$by - 50}] $bx [expr {$by + 50}] metal2
    } else {
        ring_tap $bx $by $b
    }
}

# metal4 strap joining a net's top and bottom tracks at x
proc rows::strap {net x} {
    variable track
    set y0 $track(bottom,$net)
    set y1 $track(top,$net)
    rect [expr {$x - 20}] $y0 [expr {$x + 20}] $y1 metal4
    foreach y [list $y0 $y1] {
        rect [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}] via3
    }
}

# port label on a net's track at x
proc rows::pin {net side x number} {
    variable track
    set y $track($side,$net)
    box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    label $net c metal3

    # port only works from the global level
    uplevel #0 [list port make $number]
}

# Unit instances of a placement pattern: a device name gives its next finger
# (NAME_1, NAME_2, ...), a dummy {model w l rail} gives dummyN.
proc rows::interleave {pattern} {
    set order {}
    set count [dict create]
    foreach device $pattern {
        if {[lindex $device 0] eq "columns"} {
            lappend order $device
        } elseif {[llength $device] > 1} {
            dict incr count dummy
            lappend order [list dummy[dict get $count dummy] $device]
        } else {
            dict incr count $device
            lappend order [list ${device}_[dict get $count $device] $device]
        }
    }
    return $order
}

# Starts an empty cell.
proc rows::begin {cell} {
    variable columns {}
    variable nets {}
    variable caps {}
    variable resistors {}
    variable cellname $cell
    load $cell -force
    units internal
}

# Places units from x: order is a list of {instance device}, where device is a
# name in devices (name -> {model w l d g s b}) or a dummy {model w l rail}, or
# {columns N}, which leaves room for N straps. Returns the next free x.
proc rows::row {devices order gap x} {
    variable nets
    variable columns
    set units {}
    foreach item [concat $order [list {columns 0}]] {
        lassign $item name device
        if {$name eq "columns"} {
            set x [place $units $x $gap]
            set units {}
            for {set i 0} {$i < $device} {incr i} {
                lappend columns [expr {$x + 400 + 200 * $i}]
            }
            set x [expr {$x + 200 * $device + 600}]
            continue
        }
        if {[dict exists $devices $device]} {
            lassign [dict get $devices $device] model w l d g s b
        } else {
            lassign $device model w l rail
            lassign [list $rail $rail $rail $rail] d g s b
        }
        lappend units [list $name $model $w $l]
        lappend nets [list $name $d $g $s $b]
    }
    return $x
}

# MIM capacitor w x l um with its lower left corner at x, y = 0: the top plate (first
# terminal) leaves upwards on TopMetal1, the bottom plate to the right on Metal5.
proc rows::cap {name w l top bottom x} {
    variable caps
    box $x 0 $x 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    units internal
    lappend caps [list $name $top $bottom]
    select cell $name
    set x [lindex [box values] 2]
    select clear
    return $x
}

# p+ poly resistor w x l um at x, its body (guard ring) on a net of its own
proc rows::res {name w l top bottom body x} {
    variable resistors
    box $x 0 $x 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 viagr 100
    units internal
    lappend resistors [list $name $top $bottom $body]
    select cell $name
    set x [lindex [box values] 2]
    select clear
    return $x
}

# A resistor's top contact leaves upwards like a gate, its bottom contact and ring downwards.
proc rows::hookup_res {name top bottom body} {
    variable pos
    variable track
    lassign $pos($name,R1) x y
    drop $x $y 80 80 $track(top,$top)
    lassign $pos($name,R2) x y
    drop $x $y 80 80 $track(bottom,$bottom)
    ring_tap [expr {$x + 162}] $y $body
}

# Wires the caps' plates: TopMetal1 up to a Metal5 landing above the cap, Metal5 out to the
# right; both continue on metal4 from a via4 stack.
proc rows::hookup_cap {name top bottom} {
    variable pos
    variable track
    lassign $pos($name,C1) cx cy
    lassign $pos($name,C2) bx by
    set ylanding [expr {$cy + 2 * ($bx - $cx) + 800}]
    rect [expr {$cx - 400}] $cy [expr {$cx + 400}] [expr {$ylanding + 400}] metal6
    rect [expr {$cx - 300}] [expr {$ylanding - 300}] [expr {$cx + 300}] [expr {$ylanding + 300}] via5
    rect [expr {$cx - 300}] [expr {$ylanding - 300}] [expr {$cx + 300}] [expr {$ylanding + 300}] via4
    rect [expr {$cx - 20}] $ylanding [expr {$cx + 20}] $track(top,$top) metal4
    rect [expr {$cx - 40}] [expr {$track(top,$top) - 40}] [expr {$cx + 40}] [expr {$track(top,$top) + 40}] via3

    set xout [expr {$bx + 600}]
    rect $bx [expr {$by - 200}] [expr {$xout + 200}] [expr {$by + 200}] metal5
    rect [expr {$xout - 100}] [expr {$by - 100}] [expr {$xout + 100}] [expr {$by + 100}] via4
    rect [expr {$xout - 20}] $by [expr {$xout + 20}] $track(bottom,$bottom) metal4
    rect [expr {$xout - 40}] [expr {$track(bottom,$bottom) - 40}] [expr {$xout + 40}] [expr {$track(bottom,$bottom) + 40}] via3
}

# Tracks, wiring, straps and ports; then saves the cell and writes its GDS.
proc rows::finish {ports} {
    variable columns
    variable pos
    variable track
    variable nets
    variable caps
    variable resistors
    variable cellname
    save $cellname
    writeall force
    read_terminals $cellname

    # extent of every net on each side
    set ytop 0
    foreach item $nets {
        lassign $item name d g s b
        set sx [lindex $pos($name,S) 0]
        set taps [list bottom $d [lindex $pos($name,D) 0] bottom $s $sx top $g [lindex $pos($name,G) 0]]
        if {$b ne $s} {
            lappend taps bottom $b [expr {$sx + 102}]
        }
        foreach {side net x} $taps {
            dict lappend span $side,$net $x
        }
        set ytop [expr {max($ytop, [lindex $pos($name,G) 1])}]
    }
    foreach item $resistors {
        lassign $item name top bottom body
        lassign $pos($name,R1) x1 y1
        lassign $pos($name,R2) x2 y2
        dict lappend span top,$top $x1
        dict lappend span bottom,$bottom $x2
        dict lappend span bottom,$body [expr {$x2 + 162}]
        set ytop [expr {max($ytop, $y1)}]
    }
    foreach item $caps {
        lassign $item name top bottom
        lassign $pos($name,C1) cx cy
        lassign $pos($name,C2) bx by
        dict lappend span top,$top $cx
        dict lappend span bottom,$bottom [expr {$bx + 600}]
        set ytop [expr {max($ytop, $cy + 2 * ($bx - $cx) + 1200)}]
    }

    # Each track runs only over its own pins, because a track along the whole
    # cell put 0.7 pF on every net and cost the s2 loops 50 degrees. A net with
    # both a top and a bottom track is strapped in the free column that adds
    # the least track, or else in a column left of the cell.
    set keys [lsort [dict keys $span]]
    set left 0
    set straps [dict create]
    foreach key $keys {
        lassign [split $key ,] side net
        if {$side ne "top" || ![dict exists $span bottom,$net]} {
            continue
        }
        set xs [concat [dict get $span top,$net] [dict get $span bottom,$net]]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set best -1
        set cost [expr {$x1 + 400 + 200 * ($left + 1)}]
        foreach column $columns {
            set extra [expr {max($x1, $column) - min($x0, $column) - ($x1 - $x0)}]
            if {$extra < $cost} {
                set best $column
                set cost $extra
            }
        }
        if {$best < 0} {
            incr left
            dict set straps $net [expr {-400 - 200 * $left}]
        } else {
            dict set straps $net $best
            set columns [lsearch -all -inline -not -exact $columns $best]
        }
    }
    set bottom 0
    set top 0
    foreach key $keys {
        lassign [split $key ,] side net
        set xs [dict get $span $key]
        if {[dict exists $straps $net]} {
            lappend xs [dict get $straps $net]
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$side eq "bottom"} {
            set y [expr {-600 - 320 * $bottom}]
            incr bottom
        } else {
            set y [expr {$ytop + 600 + 320 * $top}]
            incr top
        }
        track $side $net $y $x0 $x1
        set start($side,$net) $x0
    }

    # wire
    foreach item $nets {
        hookup {*}$item
    }
    foreach item $caps {
        hookup_cap {*}$item
    }
    foreach item $resistors {
        hookup_res {*}$item
    }
    dict for {net x} $straps {
        strap $net $x
    }

    # ports at the left end of their tracks
    set number 1
    foreach net $ports {
        set side [expr {[info exists track(bottom,$net)] ? "bottom" : "top"}]
        pin $net $side $start($side,$net) $number
        incr number
    }
    save $cellname
    gds write $cellname.gds
}
