# class-AB buffer: followers, core units and code legs, output legs, low-voltage diodes and code logic
source [file join [file dirname [info script]] rows.tcl]

set devices {
    XBT   {sg13_hv_pmos 10 5 bn vbp vdd vdd}
    XBP   {sg13_hv_pmos 20 1 bp bp vmid vmid}
    XBB   {sg13_hv_nmos 5 10 bp vbn vss vss}
    XFP   {sg13_hv_pmos 20 1 dn bp in in}
    XD10  {sg13_hv_pmos 5 2 dp gp vdd vdd}
    XL0P  {sg13_hv_pmos 5 2 dp lg0p vdd vdd}
    XL1Pa {sg13_hv_pmos 5 2 dp lg1p vdd vdd}
    XL1Pb {sg13_hv_pmos 5 2 dp lg1p vdd vdd}
    XO1P  {sg13_hv_pmos 5 2 o1p gp vdd vdd}
    XO2P  {sg13_hv_pmos 5 2 o2q gp vdd vdd}
    XO1CP {sg13_hv_pmos 25 1 o1 vcp o1p vdd}
    XO2CP {sg13_hv_pmos 25 1 o2p vcp o2q vdd}
    XD11  {sg13_hv_nmos 2 8 dn gn vss vss}
    XL0N  {sg13_hv_nmos 2 8 dn lg0n vss vss}
    XL1Na {sg13_hv_nmos 2 8 dn lg1n vss vss}
    XL1Nb {sg13_hv_nmos 2 8 dn lg1n vss vss}
    XO1N  {sg13_hv_nmos 2 8 o1 gn vss vss}
    XO2N  {sg13_hv_nmos 2 8 o2n gn vss vss}
    XNB   {sg13_hv_pmos 4 10 nv vbp vdd vdd}
    XNC   {sg13_hv_nmos 10 1 gn nv dn vss}
    XPB   {sg13_hv_nmos 4 40 pv vbn vss vss}
    XPC   {sg13_hv_pmos 20 1 gp pv dp vdd}
    XS0PN {sg13_hv_nmos 1 0.45 gp c0 lg0p vss}
    XS0PP {sg13_hv_pmos 2 0.45 gp c0b lg0p vdd}
    XS0PO {sg13_hv_pmos 1 0.45 lg0p c0 vdd vdd}
    XS1PN {sg13_hv_nmos 1 0.45 gp c1 lg1p vss}
    XS1PP {sg13_hv_pmos 2 0.45 gp c1b lg1p vdd}
    XS1PO {sg13_hv_pmos 1 0.45 lg1p c1 vdd vdd}
    XS0NN {sg13_hv_nmos 1 0.45 gn c0 lg0n vss}
    XS0NP {sg13_hv_pmos 2 0.45 gn c0b lg0n vdd}
    XS0NO {sg13_hv_nmos 1 0.45 lg0n c0b vss vss}
    XS1NN {sg13_hv_nmos 1 0.45 gn c1 lg1n vss}
    XS1NP {sg13_hv_pmos 2 0.45 gn c1b lg1n vdd}
    XS1NO {sg13_hv_nmos 1 0.45 lg1n c1b vss vss}
    XI0AP {sg13_hv_pmos 2 0.45 c0b code0 vdd vdd}
    XI0BP {sg13_hv_pmos 2 0.45 c0 c0b vdd vdd}
    XI0AN {sg13_hv_nmos 1 0.45 c0b code0 vss vss}
    XI0BN {sg13_hv_nmos 1 0.45 c0 c0b vss vss}
    XI1AP {sg13_hv_pmos 2 0.45 c1b code1 vdd vdd}
    XI1BP {sg13_hv_pmos 2 0.45 c1 c1b vdd vdd}
    XI1AN {sg13_hv_nmos 1 0.45 c1b code1 vss vss}
    XI1BN {sg13_hv_nmos 1 0.45 c1 c1b vss vss}
}

# NMOS followers whose bulk is their source, each in a p-well of its own
set isolated {
    XBN {sg13_hv_nmos 10 1 bn bn vmid vmid}
    XFN {sg13_hv_nmos 10 1 dp bn in in}
}

# Places an NMOS unit in an isolated p-well: nBuLay under it, and an n-well
# ring that overlaps the unit on its left by half a micron. That unit must be
# a PMOS whose well is on vdd, which then ties the ring and the nBuLay.
proc isolated_unit {name x} {
    global isolated
    lassign [dict get $isolated $name] model w l d g s b
    set ring [rows::um 3.0]
    set x [expr {$x + $ring - [rows::um 0.5]}]
    box $x 0 $x 0
    magic::gencell sg13g2::$model $name w $w l $l nf 1 m 1 guard 1 viagr 100
    units internal
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set inner [rows::um 0.45]
    set deep [rows::um 1.3]
    rows::rect [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}] nwell
    rows::rect [expr {$x0 - $inner}] [expr {$y0 - $inner}] [expr {$x1 + $inner}] [expr {$y1 + $inner}] pwell
    rows::rect [expr {$x0 - $deep}] [expr {$y0 - $deep}] [expr {$x1 + $deep}] [expr {$y1 + $deep}] dnwell
    lappend rows::nets [list $name $d $g $s $b]
    return [expr {$x1 + $ring + [rows::um 3]}]
}

# Sixteen 0.5 x 50 um p+ poly pieces side by side at a 1.4 um pitch, joined
# in series on metal2 at alternate ends, so both ends of the chain are at the
# bottom. No ring, because LVS does not compare resistor bodies.
set chains {}
proc chain {name first last x} {
    global chains
    for {set i 1} {$i <= 16} {incr i} {
        box $x 0 $x 0
        magic::gencell sg13g2::rppd $name$i w 0.5 l 50 guard 0 bar 0
        units internal
        set x [expr {$x + [rows::um 1.4]}]
    }
    lappend chains [list $name $first $last]
    return [expr {$x + [rows::um 3]}]
}

# Joins a terminal at x, y to the track of net on side, lengthening the
# track along its own height to the nearest pin of that net where needed.
proc reach {net side x y} {
    set yt $rows::track($side,$net)
    set nearest ""
    foreach item $rows::nets {
        lassign $item name d g s b
        if {$side eq "top"} {
            set pins [list $g G]
        } else {
            set pins [list $d D $s S]
        }
        foreach {pinnet terminal} $pins {
            if {$pinnet ne $net} {
                continue
            }
            set px [lindex $rows::pos($name,$terminal) 0]
            if {$nearest eq "" || abs($px - $x) < abs($nearest - $x)} {
                set nearest $px
            }
        }
    }
    rows::rect [expr {min($x, $nearest) - 60}] [expr {$yt - 40}] [expr {max($x, $nearest) + 60}] [expr {$yt + 40}] metal3
    rows::drop $x $y 80 80 $yt
}

# series joints and chain ends
proc wire_chains {} {
    global chains
    foreach item $chains {
        lassign $item name first last
        for {set i 1} {$i < 16} {incr i} {
            set end [expr {$i % 2 ? "R1" : "R2"}]
            lassign $rows::pos($name$i,$end) xa ya
            lassign $rows::pos($name[expr {$i + 1}],$end) xb yb
            rows::rect [expr {$xa - 36}] [expr {$ya - 37}] [expr {$xb + 36}] [expr {$ya + 37}] metal2
        }
        lassign $rows::pos(${name}1,R2) x y
        reach $first bottom $x $y
        lassign $rows::pos(${name}16,R2) x y
        reach $last bottom $x $y
    }
}

# On a 1 um wide PMOS the rows' bar from source to ring passes above the
# source, so a bar at the source's own height ties the ring.
proc tie_ring {name} {
    lassign $rows::pos($name,S) x y
    rows::rect [expr {$x - 20}] [expr {$y - 40}] [expr {$x + 130}] [expr {$y + 40}] metal2
}

# Output legs interdigitated with the core units and code legs of their side,
# dummies at the ends
set pdummy {sg13_hv_pmos 5 2 vdd}
set ndummy {sg13_hv_nmos 2 8 vss}
set pside [rows::interleave [list $pdummy \
    XO1P XO2P XD10 XL1Pa XO1P XL0P XO2P XL1Pb XO1P \
    XO2P XL1Pb XO1P XL0P XO2P XL1Pa XD10 XO2P XO1P $pdummy]]
set nside [rows::interleave [list $ndummy \
    XO1N XO2N XD11 XL1Na XO1N XL0N XO2N XL1Nb XO1N \
    XO2N XL1Nb XO1N XL0N XO2N XL1Na XD11 XO2N XO1N $ndummy]]

# instance names must be unique in the cell, and each list numbers its dummies from one
set nside [lmap item $nside {lreplace $item 0 0 [string map {dummy ndummy} [lindex $item 0]]}]
set logic [rows::interleave {
    XI0AP XI0BP XI1AP XI1BP XS0PP XS1PP XS0NP XS1NP XS0PO XS1PO
    XI0AN XI0BN XI1AN XI1BN XS0PN XS1PN XS0NN XS1NN XS0NO XS1NO {columns 6}}]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin buffer
    set x [rows::row $devices $logic 3 0]
    set x [rows::row $devices [concat $pside [rows::interleave {XO1CP XO2CP {columns 4}}]] 3 $x]
    set x [rows::row $devices [rows::interleave {XBT}] 3 $x]
    set x [isolated_unit XBN [expr {$x - [rows::um 3]}]]
    set x [rows::row $devices [rows::interleave {XBP XBB XFP XPC}] 3 $x]
    set x [isolated_unit XFN [expr {$x - [rows::um 3]}]]
    set x [rows::row $devices [rows::interleave {XPB}] 3 $x]
    set x [chain XRP gp pv $x]
    set x [rows::row $devices [rows::interleave {XNB}] 3 $x]
    set x [chain XRN nv gn $x]
    set x [rows::row $devices [concat [rows::interleave {XNC {columns 4}}] $nside [list {columns 4}]] 3 $x]
    rows::finish {vdd vss in code0 code1 vmid vbn vbp vcp o1 o2p o2n gp gn}
    wire_chains
    tie_ring XS0PO_1
    tie_ring XS1PO_1
    save buffer

    # A second GDS write in one session loses the resistors' pSD, so a fresh
    # Magic writes the finished cell.
    set handle [open write_gds.tcl w]
    puts $handle "load buffer\ngds write buffer.gds\nquit -noprompt"
    close $handle
    exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc write_gds.tcl
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
