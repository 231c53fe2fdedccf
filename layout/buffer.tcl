# class-AB buffer: followers, core units and code legs, output legs, low-voltage diodes and code logic
source [file join [file dirname [info script]] rows.tcl]

set devices {
    XBT   {sg13_hv_pmos 10 5 bn vbp vdd vdd}
    XBN   {sg13_hv_nmos 10 1 bn bn vmid vmid}
    XBP   {sg13_hv_pmos 20 1 bp bp vmid vmid}
    XBB   {sg13_hv_nmos 5 10 bp vbn vss vss}
    XFN   {sg13_hv_nmos 10 1 dp bn in in}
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

# The NMOS followers' bulk is their source, so each sits in a p-well of its
# own: nBuLay under the unit and an n-well ring round it. The ring starts on
# the tie ring of the PMOS group to its left, whose n-well on vdd then ties
# the ring and the nBuLay. The wells are painted once the rows are stacked.
set ring_width 2.6
set isolated {}

proc isolated_unit {name x row} {
    global devices isolated ring_width
    set x [expr {$x - 200 + [rows::um $ring_width]}]
    set x [rows::row $devices [rows::interleave [list $name]] 3 $x $row]
    lappend isolated ${name}_1
    return [expr {$x - 200 + [rows::um [expr {$ring_width + 3}]]}]
}

proc isolated_wells {} {
    global isolated ring_width
    foreach name $isolated {
        lassign [rows::extent $name] x0 y0 x1 y1
        foreach {layer grow} [list nwell $ring_width pwell 0.45 dnwell 1.3] {
            set grow [rows::um $grow]
            rows::rect [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}] $layer
        }

        # The kit's deck grows nBuLay under the PMOS group's wide n-well, and
        # that grown layer ends 0.15 um short of ours, so ours runs on under
        # the whole left side of the ring to join it.
        rows::rect [expr {$x0 - [rows::um $ring_width]}] [expr {$y0 - [rows::um 1.3]}] $x0 [expr {$y1 + [rows::um 1.3]}] dnwell
    }
}

# Sixteen 0.5 x 50 um p+ poly pieces at a 1.4 um pitch, joined in series on
# metal2 at alternate ends, so both ends of the chain leave at the top. The
# end pieces go on the rows' resistor list for their top ends; their lower
# ends, joined inside the chain, and the body pads beside them then take a
# short track of the inner net (rp1, rp15, rn1, rn15).
set chains {}
proc chain {name first last inner0 inner1 x row} {
    global chains
    for {set i 1} {$i <= 16} {incr i} {
        if {$i == 1 || $i == 16} {
            set inner [expr {$i == 1 ? $inner0 : $inner1}]
            set end [expr {$i == 1 ? $first : $last}]
            lappend rows::resistors [list $name$i $end $inner $inner]
        }
        rows::generate $row $name$i rppd $x w 0.5 l 50 guard 0 bar 0
        set x [expr {$x + [rows::um 1.4]}]
    }
    lappend chains $name
    return [expr {$x + [rows::um 3]}]
}

proc chain_joints {} {
    global chains
    foreach name $chains {
        for {set i 1} {$i < 16} {incr i} {
            set end [expr {$i % 2 ? "R2" : "R1"}]
            lassign [rows::at $name$i $end] xa ya
            lassign [rows::at $name[expr {$i + 1}] $end] xb yb
            rows::rect [expr {$xa - 36}] [expr {$ya - 37}] [expr {$xb + 36}] [expr {$ya + 37}] metal2
        }
    }
}

# Output legs interdigitated with the core units and code legs of their
# side, dummies at the ends; the NMOS side over two rows, mirrored
set pdummy {sg13_hv_pmos 5 2 vdd}
set ndummy {sg13_hv_nmos 2 8 vss}
set pside [list $pdummy \
    XO1P XO2P XD10 XL1Pa XO1P XL0P XO2P XL1Pb XO1P \
    XO2P XL1Pb XO1P XL0P XO2P XL1Pa XD10 XO2P XO1P $pdummy]
set nlower [list $ndummy XO1N XO2N XD11 XL1Na XO1N XL0N XO2N XL1Nb XO1N $ndummy]
set nupper [list $ndummy XO2N XL1Nb XO1N XL0N XO2N XL1Na XD11 XO2N XO1N $ndummy]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin buffer

    # row 0: PMOS singles on vdd, each followed by an isolated follower
    set x [rows::row $devices [rows::interleave {XBT XNB XI0AP XI0BP XI1AP XI1BP XS0PO XS1PO}] 0.2 0 0 vdd]
    set x [isolated_unit XBN $x 0]
    set x [rows::row $devices [rows::interleave {XPC XO1CP XO2CP XS0PP XS1PP XS0NP XS1NP}] 0.2 [expr {$x + 400}] 0 vdd]
    # The two followers side by side: the input node in and the follower
    # gate bp got shorter (28 fF to 21 fF, 61 fF to 39 fF of wiring), and
    # with them the crossover of the class-AB stage (Design failures, F92)
    set x [isolated_unit XFN $x 0]
    set x [rows::row $devices [rows::interleave {XFP XBP}] 3 $x 0]

    # row 1: PMOS units and legs, then the two gate-shift chains
    set x [rows::row $devices [rows::interleave $pside] 0.2 0 1 vdd]
    set x [chain XRP gp pv rp1 rp15 [expr {$x + 400}] 1]
    set x [chain XRN nv gn rn1 rn15 $x 1]

    # rows 2 and 3: NMOS units and legs, sinks, level shift and code logic
    set x [rows::row $devices [rows::interleave $nlower] 0.5 0 2 vss]
    set x [rows::row $devices [rows::interleave {XPB}] 0.5 [expr {$x + 400}] 2 vss]
    # Magic drops a unit placed exactly on an equal one, and the rows are
    # stacked only at the end, so this row starts 1 um further right.
    set x [rows::row $devices [rows::interleave $nupper] 0.5 200 3 vss]
    set x [rows::row $devices [rows::interleave {
        XBB XNC XI0AN XI0BN XI1AN XI1BN XS0PN XS1PN XS0NN XS1NN XS0NO XS1NO}] 0.5 [expr {$x + 400}] 3 vss]

    rows::finish {vdd vss in code0 code1 vmid vbn vbp vcp o1 o2p o2n gp gn}
    isolated_wells
    chain_joints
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
