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

# Wires one unit's drain, source and gate to their tracks, and its guard ring to
# its source, or to a track of its own where the bulk is another net.
proc rows::hookup {name d g s b} {
    variable pos
    variable track
    lassign $pos($name,D) x y
    drop $x $y 48 140 $track(bottom,$d)
    lassign $pos($name,S) x y
    drop $x $y 48 140 $track(bottom,$s)
    lassign $pos($name,G) x y
    drop $x $y 80 80 $track(top,$g)

    # the ring's right side carries via1 and metal2 (viagr)
    lassign $pos($name,S) sx sy
    set bx [expr {$sx + 102}]
    set by [expr {$sy + 200}]
    if {$b eq $s} {
        rect [expr {$sx + 20}] [expr {$by - 50}] $bx [expr {$by + 50}] metal2
    } else {
        rect [expr {$bx - 29}] [expr {$by - 60}] [expr {$bx + 40}] [expr {$by + 60}] metal2 via2 via3
        rect [expr {$bx - 20}] $by [expr {$bx + 20}] $track(bottom,$b) metal4
        rect [expr {$bx - 40}] [expr {$track(bottom,$b) - 40}] [expr {$bx + 40}] [expr {$track(bottom,$b) + 40}] via3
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

# Builds a cell from its devices and a placement order, then writes build/layout/CELL.gds.
# devices: name -> {model w l d g s b}; order: unit instances {name device} left to right,
# where device is a name in devices or a dummy {model w l rail}; ports: nets in port order.
proc rows::build {cell devices order ports gap extra} {
    variable pos
    variable track
    load $cell -force
    units internal

    # place
    set units {}
    set nets {}
    foreach item $order {
        lassign $item name device
        if {[dict exists $devices $device]} {
            lassign [dict get $devices $device] model w l d g s b
        } else {
            lassign $device model w l rail
            lassign [list $rail $rail $rail $rail] d g s b
        }
        lappend units [list $name $model $w $l]
        lappend nets [list $name $d $g $s $b]
    }
    set xend [place $units 0 $gap]
    save $cell
    writeall force
    read_terminals $cell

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
    foreach {side net x} $extra {
        dict lappend span $side,$net $x
    }

    # tracks, with room on the right for the straps
    set strapx [expr {$xend + 200}]
    set bottom 0
    set top 0
    foreach key [lsort [dict keys $span]] {
        lassign [split $key ,] side net
        set xs [dict get $span $key]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $span top,$net] && [dict exists $span bottom,$net]} {
            set x1 [expr {$strapx + 200 * [lsearch [lsort [dict keys $span]] top,$net]}]
        }
        if {$side eq "bottom"} {
            set y [expr {-600 - 160 * $bottom}]
            incr bottom
        } else {
            set y [expr {$ytop + 600 + 160 * $top}]
            incr top
        }
        track $side $net $y [expr {min($x0, 0)}] $x1
    }

    # wire
    foreach item $nets {
        hookup {*}$item
    }
    foreach key [lsort [dict keys $span]] {
        lassign [split $key ,] side net
        if {$side eq "top" && [dict exists $span bottom,$net]} {
            strap $net [expr {$strapx + 200 * [lsearch [lsort [dict keys $span]] top,$net]}]
        }
    }

    # ports at the left end of their tracks
    set number 1
    foreach net $ports {
        set side [expr {[info exists track(bottom,$net)] ? "bottom" : "top"}]
        pin $net $side -30 $number
        incr number
    }
    save $cell
    gds write $cell.gds
}
