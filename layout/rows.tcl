# Unit devices in rows, tracks in the channels between the rows

namespace eval rows {
    variable pos
    variable count [dict create]
    variable dry 0
    variable pitch 140
    variable isolation 480
    variable margin 300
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
    variable dry
    if {$dry} {
        return
    }
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    foreach layer $args {
        paint $layer
    }
}

proc rows::extent {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Starts an empty cell.
proc rows::begin {cell} {
    variable cellname $cell
    variable units {}
    variable nets {}
    variable rings {}
    variable caps {}
    variable resistors {}
    variable chains {}
    variable flat {}
    variable members
    array unset members
    load $cell -force
    units internal
}

# One instance from the kit's generator with its lower left corner at x, 0,
# recorded in row. Returns the next free x.
proc rows::generate {row name device x args} {
    variable units
    variable members
    box $x 0 $x 0
    magic::gencell sg13g2::$device $name {*}$args
    units internal
    lassign [extent $name] x0 y0 x1
    move_cell $name [expr {$x - $x0}] [expr {-$y0}]
    lappend units [list $name $row]
    lappend members($row) $name
    return [expr {$x1 + $x - $x0}]
}

proc rows::move_cell {name dx dy} {
    select cell $name
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]
    }
    select clear
}

# Unit instances of a placement pattern: a device name gives its next finger
# (NAME_1, NAME_2, ...), a dummy {model w l rail} gives dummyN. The count
# runs on over every pattern of the cell, so names never repeat.
proc rows::interleave {pattern} {
    variable count
    set order {}
    foreach device $pattern {
        if {[llength $device] > 1} {
            dict incr count dummy
            lappend order [list dummy[dict get $count dummy] $device]
        } else {
            dict incr count $device
            lappend order [list ${device}_[dict get $count $device] $device]
        }
    }
    return $order
}

# Places units in row from x: order is a list of {instance device}, where
# device is a name in devices (name -> {model w l d g s b}) or a dummy
# {model w l rail}. With ring empty every unit gets a guard ring of its own,
# tied to its bulk. Otherwise the units share one ring tied to the net ring:
# a substrate ring round NMOS units, an n-well with its tie ring round PMOS.
# A ring {net well} puts NMOS units in a p-well of their own, tied to net,
# over nBuLay inside an n-well ring tied to well. Returns the next free x.
proc rows::row {devices order gap x row {ring ""}} {
    variable nets
    variable rings
    variable isolation
    variable flat
    set guard [expr {$ring eq "" ? 1 : 0}]
    lassign $ring net well
    set moat [expr {$well eq "" ? 0 : $isolation}]
    set x0 [expr {$x + $moat}]
    set x [expr {$x0 + ($guard ? 0 : 300)}]
    foreach item $order {
        lassign $item name device
        if {[dict exists $devices $device]} {
            lassign [dict get $devices $device] model w l d g s b
        } else {
            lassign $device model w l rail
            lassign [list $rail $rail $rail $rail] d g s b
        }
        set options [list w $w l $l nf 1 m 1 guard $guard viagr 100]
        if {$moat} {
            lappend options dev_sub_type pwell
            lappend flat $name
        }
        set next [generate $row $name $model $x {*}$options]
        lappend nets [list $name $d $g $s $b $guard $w]
        set x [expr {$next + [um $gap]}]
    }
    set x [expr {$x - [um $gap]}]
    if {!$guard} {
        set kind [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
        set bottom 1e9
        set top -1e9
        foreach item $order {
            lassign [extent [lindex $item 0]] ux0 uy0 ux1 uy1
            set bottom [expr {min($bottom, $uy0)}]
            set top [expr {max($top, $uy1)}]
        }
        set x [expr {$x + 300}]
        set y0 [expr {$bottom - 300}]
        set y1 [expr {$top + 300}]
        if {$moat} {
            lappend rings [list $row $well well [expr {$x0 - $moat}] [expr {$y0 - $moat}] [expr {$x + $moat}] [expr {$y1 + $moat}]]
            set kind isolated
        }
        lappend rings [list $row $net $kind $x0 $y0 $x $y1]
        set x [expr {$x + $moat}]
    }
    return [expr {$x + 200}]
}

# Ring through contact centres x0, y0, x1, y1 with via1 on its left side. Its
# diffusion is drawn 0.36 um wide, because the minimum one gives a thick-oxide
# strip of 0.84 um where the ring runs clear of the units (TGO.f asks 0.86 um).
proc rows::draw_ring {kind x0 y0 x1 y1} {
    switch $kind {
        pmos {
            set types {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.62}
        }
        nmos {
            set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
        }
        isolated {
            set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type pwell}
        }
        well {
            set types {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.62}
        }
        default {
            set types {plus_diff_type psd plus_contact_type psc sub_type psub}
        }
    }
    set parameters [dict merge $sg13g2::ruleset $types {viagl 100 full_metal 1 diff_width 0.36}]
    tech unlock *
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    box $cx $cy $cx $cy
    sg13g2::guard_ring [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}] $parameters
    switch $kind {
        pmos {
            rect $x0 $y0 $x1 $y1 nwell
        }
        isolated {
            # The kit writes n-well wherever nBuLay has no p-well, so the
            # p-well reaches 1 um past the tie ring (NW.f1 asks 0.62 um).
            rect [expr {$x0 - 200}] [expr {$y0 - 200}] [expr {$x1 + 200}] [expr {$y1 + 200}] pwell
        }
        well {
            rect $x0 $y0 $x1 $y1 dnwell
        }
    }
    units internal
}

# MIM capacitor array of nx by ny w x l um units in row from x: the top plate
# (first terminal) leaves upwards, the bottom plate downwards. Returns the next free x.
proc rows::cap {name w l top bottom x row {nx 1} {ny 1}} {
    variable caps
    lappend caps [list $name $top $bottom]
    return [generate $row $name cap_cmim $x w $w l $l nx $nx ny $ny]
}

# p+ poly resistor w x l um in row from x, its body (guard ring) on a net of its own
proc rows::res {name w l top bottom body x row} {
    variable resistors
    lappend resistors [list $name $top $bottom $body]
    return [generate $row $name rppd $x w $w l $l bar 0 viagr 100]
}

# Series chain of count p+ poly pieces w x l um in row from x, 0.9 um apart
# (tools/extblock.py grows each body's EXTBlock by 0.2 um and EXTB.b asks
# 0.31 um), joined end to end on metal2 inside one substrate ring tied to body, so only its two ends
# reach tracks: top at the first piece's upper end, bottom at the last
# piece's free end (upper for an even count). Returns the next free x.
proc rows::chain {name count w l top bottom body x row} {
    variable chains
    variable rings
    set x0 $x
    set x [expr {$x + 300}]
    for {set piece 1} {$piece <= $count} {incr piece} {
        set x [expr {[generate $row ${name}_$piece rppd $x w $w l $l guard 0 bar 0] + 180}]
    }
    set x [expr {$x - 180 + 300}]
    lassign [extent ${name}_1] px0 y0 px1 y1
    lappend rings [list $row $body res $x0 [expr {$y0 - 300}] $x [expr {$y1 + 300}]]
    lappend chains [list $name $count $top $bottom $row]
    return [expr {$x + 200}]
}

# Terminal positions of every instance, read back from the saved cells.
proc rows::read_terminals {cell} {
    variable pos
    array unset pos
    set top [slurp $cell.mag]
    set ts [scale_of $top]
    set pattern {use (\S+)\s+(\S+)\s+timestamp \d+\s+transform 1 0 (-?\d+) 0 1 (-?\d+)}
    foreach {all child name tx ty} [regexp -all -inline $pattern $top] {
        set text [slurp $child.mag]
        set cs [scale_of $text]
        foreach {all2 lx ly term} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $text] {
            lappend pos($name,$term) [list [expr {$ts * $tx + $cs * $lx}] [expr {$ts * $ty + $cs * $ly}]]
        }
    }
}

proc rows::at {name term} {
    variable pos
    return [lindex $pos($name,$term) 0]
}

# Records a metal4 wire of net from a pin at x, y to its track in slot (2c + 1
# from the row above channel c, 2c from the row below). The pin end carries a
# pad given as {width height layers}.
proc rows::tap {net x y slot pad} {
    variable taps
    lappend taps [list $net $x $y $slot $pad]
}

# Wiring of one unit: drain, source and ring tap to the channel below the
# row, gate to the channel above.
proc rows::unit_taps {name row d g s b guard w} {
    # On a unit narrower than 1 um the gate contacts' metal2 comes within
    # 0.3 um of the drain and source pads, so those move 30 nm outwards.
    set shift [expr {$w < 1 ? 6 : 0}]
    lassign [at $name D] x y
    tap $d [expr {$x - $shift}] $y [expr {2 * $row + 1}] {48 140 {metal2 via2 via3}}
    lassign [at $name S] sx sy
    tap $s [expr {$sx + $shift}] $sy [expr {2 * $row + 1}] {48 140 {metal2 via2 via3}}

    # The via stack sits 0.4 um above the gate contact, clear of the drain and
    # source columns on short devices, and the bottom gate contact's metal2 is
    # lengthened to the minimum area.
    lassign [at $name G] x y
    rect [expr {$x - 40}] $y [expr {$x + 40}] [expr {$y + 80}] metal2
    tap $g $x [expr {$y + 80}] [expr {2 * $row + 2}] {80 80 {metal2 via2 via3}}
    set yb [expr {2 * $sy - $y}]
    rect [expr {$x - 25}] [expr {$yb - 110}] [expr {$x + 25}] [expr {$yb + 25}] metal2

    # An own ring's right side carries via1 and metal2 (viagr). The link to
    # the source stays within a narrow unit's source column.
    if {$guard} {
        set bx [expr {$sx + 102}]
        if {$b eq $s} {
            set by [expr {$sy + min(200, round(100 * $w) - 50)}]
            rect [expr {$sx + 20}] [expr {$by - 50}] $bx [expr {$by + 50}] metal2
        } else {
            # the via stack stands 0.3 um outside the ring, clear of the source's drop
            set by [expr {$sy + 200}]
            rect [expr {$bx - 29}] [expr {$by - 60}] [expr {$bx + 100}] [expr {$by + 60}] metal2
            tap $b [expr {$bx + 60}] $by [expr {2 * $row + 1}] {80 80 {metal2 via2 via3}}
        }
    }
}

# A capacitor's top plate rises on TopMetal1 from its highest unit to a
# landing clear of the array, and goes on as metal4. Its bottom plate drops
# on metal4 from a via4 in the Metal5 border of its lowest right unit, so no
# Metal5 leaves the array.
proc rows::cap_taps {name top bottom row} {
    variable pos
    set plates {}
    set bottoms {}
    foreach key [array names pos $name,C*] {
        foreach point $pos($key) {
            lappend [expr {[string match $name,C1* $key] ? "plates" : "bottoms"}] $point
        }
    }
    join_plates $plates metal6 400 0
    join_plates $bottoms metal5 100 1
    lassign [lindex [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $plates]] 0] cx cy
    set landing [expr {[lindex [extent $name] 3] + 800}]
    rect [expr {$cx - 400}] $cy [expr {$cx + 400}] [expr {$landing + 400}] metal6
    rect [expr {$cx - 300}] [expr {$landing - 300}] [expr {$cx + 300}] [expr {$landing + 300}] via5
    tap $top $cx $landing [expr {2 * $row + 2}] {600 600 via4}

    # the C2 label sits 0.1 um inside the plate's right edge
    lassign [lindex [lsort -integer -index 1 [lsort -integer -decreasing -index 0 $bottoms]] 0] bx by
    tap $bottom [expr {$bx + 40}] $by [expr {2 * $row + 1}] {70 70 via4}
}

# Joins the units of an array along each row of points, and the rows along
# the first (or with last 1 the last) column.
proc rows::join_plates {points layer half last} {
    if {[llength $points] < 2} {
        return
    }
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    foreach y [lsort -unique -integer $ys] {
        rect $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] $layer
    }
    set x [expr {$last ? $x1 : $x0}]
    rect [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys] $layer
}

# Moves every instance of row by dy.
proc rows::shift {row dy} {
    variable members
    foreach name $members($row) {
        move_cell $name 0 $dy
    }
}

# Rows stacked from the bottom with room for their channels; then rings,
# tracks, wiring, straps and ports, and the cell is saved and written as GDS.
proc rows::finish {ports} {
    variable cellname
    variable units
    variable nets
    variable rings
    variable caps
    variable resistors
    variable members
    variable pitch
    variable margin
    variable taps {}

    set count 0
    foreach item $units {
        set count [expr {max($count, [lindex $item 1] + 1)}]
    }
    for {set row 0} {$row < $count} {incr row} {
        set dy($row) 0
    }

    # Pins are found once before the rows are stacked, for the x reach of
    # every net, from which the tracks are packed into lanes.
    save $cellname
    writeall force
    read_terminals $cellname
    variable dry 1
    all_taps [array get dy]
    set dry 0
    foreach item $taps {
        lassign $item net x y slot
        dict lappend reach $net $x
        dict lappend slotnets $slot $net
    }
    dict for {net xs} $reach {
        set range($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # Channel c lies under row c. The nets rising from the row below take its
    # lower lanes (slot 2c) and the nets falling from the row above its upper
    # ones (slot 2c + 1), so that no two wires overlap. A net that does both
    # gets a track in each slot, joined by a strap. Nets whose reaches do not
    # overlap share a lane.
    for {set channel 0} {$channel <= $count} {incr channel} {
        set used 0
        foreach slot [list [expr {2 * $channel}] [expr {2 * $channel + 1}]] {
            set names [expr {[dict exists $slotnets $slot] ? [lsort -unique [dict get $slotnets $slot]] : {}}]
            set ends {}
            foreach net [lsort -command [list rows::by_start [array get range]] $names] {
                lassign $range($net) x0 x1
                set lane 0
                while {$lane < [llength $ends] && [lindex $ends $lane] > $x0 - 250} {
                    incr lane
                }
                if {$lane == [llength $ends]} {
                    lappend ends $x1
                } else {
                    lset ends $lane $x1
                }
                set lanes($slot,$net) [expr {$used + $lane}]
            }
            incr used [llength $ends]
        }
        set size($channel) $used
    }

    # stack the rows
    set y 0
    for {set row 0} {$row <= $count} {incr row} {
        set base($row) [expr {$y + $margin}]
        set y [expr {$base($row) + $pitch * max(0, $size($row) - 1) + $margin}]
        if {$row == $count} {
            break
        }
        set bottom 1e9
        set top -1e9
        foreach name $members($row) {
            lassign [extent $name] x0 y0 x1 y1
            if {[lsearch -index 0 $caps $name] >= 0} {
                set y1 [expr {$y1 + 1200}]
            }
            set bottom [expr {min($bottom, $y0)}]
            set top [expr {max($top, $y1)}]
        }
        foreach item $rings {
            lassign $item ringrow net kind x0 y0 x1 y1
            if {$ringrow == $row} {
                set bottom [expr {min($bottom, $y0 - 200)}]
                set top [expr {max($top, $y1 + 200)}]
            }
        }
        set dy($row) [expr {$y - $bottom}]
        shift $row $dy($row)
        set y [expr {$top + $dy($row)}]
    }
    foreach key [array names lanes] {
        lassign [split $key ,] slot net
        set track($key) [expr {$base([expr {$slot / 2}]) + $pitch * $lanes($key)}]
    }

    # shared rings
    foreach item $rings {
        lassign $item row net kind x0 y0 x1 y1
        draw_ring $kind $x0 [expr {$y0 + $dy($row)}] $x1 [expr {$y1 + $dy($row)}]
    }
    save $cellname
    writeall force
    read_terminals $cellname
    set taps {}
    all_taps [array get dy]

    # metal4 wires, and the extent of every track
    set wires {}
    foreach item $taps {
        lassign $item net x y slot pad
        set yt $track($slot,$net)
        set half [expr {max(40, [lindex $pad 0] / 2)}]
        lappend wires [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $half]
        dict lappend span $slot,$net $x
    }

    # A net on several tracks is joined by a metal4 strap at the free x
    # nearest the middle of its pins.
    set straps {}
    foreach net [lsort -unique [lmap item $taps {lindex $item 0}]] {
        set slots {}
        set xs {}
        dict for {key value} $span {
            lassign [split $key ,] slot name
            if {$name eq $net} {
                lappend slots $slot
                lappend xs {*}$value
            }
        }
        if {[llength $slots] < 2} {
            continue
        }
        set ys [lmap slot $slots {set track($slot,$net)}]
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        lassign $range($net) left right
        set middle [expr {($left + $right) / 2}]
        set x ""
        for {set step 0} {$step <= $right - $left} {incr step 20} {
            foreach candidate [list [expr {$middle + $step}] [expr {$middle - $step}]] {
                if {$x eq "" && $candidate >= $left && $candidate <= $right && [clear $wires $candidate $y0 $y1]} {
                    set x $candidate
                }
            }
            if {$x ne ""} {
                break
            }
        }
        # A net whose pins lie close together may find every column of its
        # reach taken; its strap then stands just outside the reach, on the
        # nearer side first, and its tracks run on to it.
        for {set step 20} {$x eq "" && $step <= 2000} {incr step 20} {
            foreach candidate [list [expr {$right + $step}] [expr {$left - $step}]] {
                if {$x eq "" && [clear $wires $candidate $y0 $y1]} {
                    set x $candidate
                }
            }
        }
        if {$x eq ""} {
            error "no free column for the strap of $net"
        }
        lappend wires [list $net $x $y0 $y1 40]
        lappend straps [list $net $x $slots]
        foreach slot $slots {
            dict lappend span $slot,$net $x
        }
    }
    set bridges [conflicts $wires]

    # draw
    dict for {key xs} $span {
        lassign [split $key ,] slot net
        set y $track($slot,$net)
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect [expr {$x0 - 60}] [expr {$y - 40}] [expr {$x1 + 60}] [expr {$y + 40}] metal3
        set start($net) [list $x0 $y]
    }
    foreach item $taps {
        lassign $item net x y slot pad
        lassign $pad width height layers
        rect [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}] {*}$layers
        set yt $track($slot,$net)
        rect [expr {$x - 20}] $y [expr {$x + 20}] $yt metal4
        rect [expr {$x - 40}] [expr {$yt - 40}] [expr {$x + 40}] [expr {$yt + 40}] via3
    }
    foreach item $bridges {
        rect {*}$item metal4
    }
    foreach item $straps {
        lassign $item net x slots
        set ys [lmap slot $slots {set track($slot,$net)}]
        rect [expr {$x - 20}] [tcl::mathfunc::min {*}$ys] [expr {$x + 20}] [tcl::mathfunc::max {*}$ys] metal4
        foreach y $ys {
            rect [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}] via3
        }
    }

    # Units in an isolated well are flattened into the cell, because Magic
    # extracts a subcell's p-well as the global substrate, not as the well
    # that the cell's nBuLay isolates.
    variable flat
    foreach name $flat {
        select cell $name
        flatten -doinplace -nolabels
    }
    select clear

    # ports at the left end of a track
    set number 1
    foreach net $ports {
        lassign $start($net) x y
        box [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
        label $net c metal3

        # port only works from the global level
        uplevel #0 [list port make $number]
        incr number
    }
    save $cellname
    gds write $cellname.gds
}

# Every pin's tap, with each row's shift dy.
proc rows::all_taps {shifts} {
    variable nets
    variable rings
    variable resistors
    variable caps
    variable chains
    foreach item $nets {
        lassign $item name d g s b guard w
        unit_taps $name [row_of $name] $d $g $s $b $guard $w
    }
    foreach item $rings {
        lassign $item row net kind x0 y0 x1 y1
        set y [expr {$y0 + [dict get $shifts $row] + 200}]
        rect [expr {$x0 - 29}] [expr {$y - 60}] [expr {$x0 + 40}] [expr {$y + 60}] metal2
        tap $net $x0 $y [expr {2 * $row + 1}] {80 80 {metal2 via2 via3}}
    }
    foreach item $resistors {
        lassign $item name top bottom body
        set row [row_of $name]
        lassign [at $name R1] x y
        tap $top $x $y [expr {2 * $row + 2}] {80 80 {metal2 via2 via3}}
        lassign [at $name R2] x y
        tap $bottom $x $y [expr {2 * $row + 1}] {80 80 {metal2 via2 via3}}
        rect [expr {$x + 133}] [expr {$y - 60}] [expr {$x + 202}] [expr {$y + 60}] metal2
        tap $body [expr {$x + 162}] $y [expr {2 * $row + 1}] {80 80 {metal2 via2 via3}}
    }
    foreach item $caps {
        cap_taps {*}$item [row_of [lindex $item 0]]
    }
    foreach item $chains {
        chain_taps {*}$item
    }
}

# Piece k joins piece k + 1 at its lower end for odd k, at its upper end for even k.
proc rows::chain_taps {name count top bottom row} {
    for {set piece 1} {$piece < $count} {incr piece} {
        set end [expr {$piece % 2 ? "R2" : "R1"}]
        lassign [at ${name}_$piece $end] xa ya
        lassign [at ${name}_[expr {$piece + 1}] $end] xb yb
        rect [expr {$xa - 36}] [expr {$ya - 36}] [expr {$xb + 36}] [expr {$ya + 36}] metal2
    }
    lassign [at ${name}_1 R1] x y
    tap $top $x $y [expr {2 * $row + 2}] {80 80 {metal2 via2 via3}}
    set end [expr {$count % 2 ? "R2" : "R1"}]
    lassign [at ${name}_$count $end] x y
    tap $bottom $x $y [expr {$end eq "R1" ? 2 * $row + 2 : 2 * $row + 1}] {80 80 {metal2 via2 via3}}
}

# lsort order of nets by the left end of their reach
proc rows::by_start {ranges first second} {
    expr {[lindex [dict get $ranges $first] 0] - [lindex [dict get $ranges $second] 0]}
}

proc rows::row_of {name} {
    variable units
    foreach item $units {
        if {[lindex $item 0] eq $name} {
            return [lindex $item 1]
        }
    }
    error "no unit $name"
}

# True when a metal4 strap at x from y0 to y1 keeps its spacing to every wire.
proc rows::clear {wires x y0 y1} {
    foreach wire $wires {
        lassign $wire other wx wy0 wy1 half
        if {abs($wx - $x) < $half + 90 && $wy0 < $y1 + 90 && $wy1 > $y0 - 90} {
            return 0
        }
    }
    return 1
}

# Fails on two metal4 wires of different nets that come too close. Two of
# one net that close get a bridge, returned as a rectangle, to fill the notch.
proc rows::conflicts {wires} {
    set bridges {}
    set sorted [lsort -integer -index 1 $wires]
    set length [llength $sorted]
    for {set i 0} {$i < $length} {incr i} {
        lassign [lindex $sorted $i] net x y0 y1 half
        for {set j [expr {$i + 1}]} {$j < $length} {incr j} {
            lassign [lindex $sorted $j] other wx wy0 wy1 otherhalf
            if {$wx - $x >= 800} {
                break
            }
            if {$wx - $x >= $half + $otherhalf + 50 || $wy0 >= $y1 + 90 || $wy1 <= $y0 - 90} {
                continue
            }
            if {$net ne $other} {
                error "metal4 of $net and $other too close: [lindex $sorted $i] [lindex $sorted $j]"
            }
            set bottom [expr {max($y0, $wy0) - 40}]
            set top [expr {min($y1, $wy1) + 40}]
            if {$top > $bottom} {
                lappend bridges [list [expr {$x - 20}] $bottom [expr {$wx + 20}] $top]
            }
        }
    }
    return $bridges
}
