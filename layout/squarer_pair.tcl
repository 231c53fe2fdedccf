# squarer pair: two up-down PMOS loops sharing M1, each loop PMOS in a well of its own
source [file join [file dirname [info script]] rows.tcl]

# one entry per unit: wide devices are folded into equal units
set devices {
    XF1  {sg13_hv_pmos 20 1 s1 h1 vdd vdd}
    XLP  {sg13_hv_pmos 20 1 k1 k1 s1 s1}
    XLI  {sg13_hv_pmos 5 5 h1 vbp vdd vdd}
    XLN  {sg13_hv_nmos 5 10 k1 vbn vss vss}
    XM1  {sg13_hv_pmos 6.875 2 g1 g1 s1 s1}
    XN1  {sg13_hv_nmos 7.8125 10 g1 vbn vss vss}
    XBs  {sg13_hv_pmos 20 0.5 f2s f2s vdd vdd}
    XF2s {sg13_hv_pmos 20 0.5 s2s f2s vdd vdd}
    XAs  {sg13_hv_nmos 6 1 f2s es vss vss}
    XLs  {sg13_hv_nmos 1 20 f2s vbn vss vss}
    XM2s {sg13_hv_pmos 6.875 2 g2s g2s s2s s2s}
    XM3s {sg13_hv_pmos 6.875 2 d3s g1 s2s s2s}
    XM4s {sg13_hv_pmos 6.875 2 es g2s s1 s1}
    XN2s {sg13_hv_nmos 7.8125 10 g2s vbn vss vss}
    XD3s {sg13_hv_nmos 5 4 d3s d3s vss vss}
    XC3s {sg13_hv_nmos 5 4 es d3s vss vss}
    XBd  {sg13_hv_pmos 20 0.5 f2d f2d vdd vdd}
    XF2d {sg13_hv_pmos 20 0.5 s2d f2d vdd vdd}
    XAd  {sg13_hv_nmos 6 1 f2d ed vss vss}
    XLd  {sg13_hv_nmos 1 20 f2d vbn vss vss}
    XM2d {sg13_hv_pmos 6.875 2 g2d g2d s2d s2d}
    XM3d {sg13_hv_pmos 6.875 2 d3d g1 s2d s2d}
    XM4d {sg13_hv_pmos 6.875 2 ed g2d s1 s1}
    XN2d {sg13_hv_nmos 7.8125 10 g2d vbn vss vss}
    XD3d {sg13_hv_nmos 5 4 d3d d3d vss vss}
    XC3d {sg13_hv_nmos 5 4 ed d3d vss vss}
}

# I3 diodes interleaved with their copies; F1 between the two halves of its
# replica LP; loop devices and sinks common-centroid about M1, dummies at the
# ends. The loop devices sit between their sinks and feeds, over the s2
# resistors, so that g1, g2, f2 and s2 stay in one channel or two.
set ndiode {sg13_hv_nmos 5 4 vss}
set ploop {sg13_hv_pmos 6.875 2 vdd}
set nsink {sg13_hv_nmos 7.8125 10 vss}
set diodes [rows::interleave [list $ndiode \
    XD3s XC3s XD3s XC3s XD3s XC3s XD3s XC3s XD3s XC3s \
    XD3d XC3d XD3d XC3d XD3d XC3d XD3d XC3d XD3d XC3d $ndiode XLN]]
set replica_left [rows::interleave {XLP XLP XLP XLP}]
set feed [rows::interleave [concat [lrepeat 20 XF1] XLI]]
set replica_right [rows::interleave {XLP XLP XLP XLP}]
set sinks [rows::interleave [list XLs XAs XAs \
    $nsink XN2s XN2d XN1 XN1 XN2d XN2s $nsink XAd XAd XLd]]
set loops [rows::interleave [list \
    $ploop XM2s XM2d XM3s XM3d XM4s XM4d XM1 XM1 XM4d XM4s XM3d XM3s XM2d XM2s $ploop]]
set feeds [rows::interleave {XF2s XF2s XBs XF2s XF2s XF2d XF2d XBd XF2d XF2d}]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin squarer_pair

    # The s1 feed's shift resistor is nine pieces, every other one turned
    # round, so that each inner node joins two pieces on the same side.
    # Resistors are straight, so the drawn length is the simulated one.
    set x 0
    foreach {piece top bottom} {1 h1 rl1 2 rl2 rl1 3 rl2 rl3 4 rl4 rl3 5 rl4 rl5 6 rl6 rl5 7 rl6 rl7 8 rl8 rl7 9 rl8 k1} {
        set x [expr {[rows::res XRL_$piece 0.5 48 $top $bottom vss $x 0] + 200}]
    }

    # The generator stops at 30 um, so the big capacitors are arrays of units
    # of the same total area: 120.2 um square as four by four 30 x 30.1 um,
    # 50 um square as one by four 25 um.
    set x [rows::cap XCs 30 30.1 es vss [expr {$x + 400}] 0 4 4]
    set x [rows::res XRs 0.5 78 s2s c2 vss [expr {$x + 400}] 0]
    set x [rows::res XRd 0.5 78 s2d c2 vss [expr {$x + 200}] 0]
    set x [rows::cap XCC 25 25 c2 vdd [expr {$x + 400}] 0 1 4]
    rows::cap XCd 30 30.1 ed vss [expr {$x + 240}] 0 4 4

    set x [rows::row $devices $sinks 0.5 0 1 vss]
    set x [rows::row $devices $loops 2 [expr {$x + 600}] 1]
    rows::row $devices $feeds 0.2 [expr {$x + 600}] 1 vdd

    set x [rows::row $devices $diodes 0.5 0 2 vss]
    set x [rows::row $devices $replica_left 0.2 [expr {$x + 600}] 2 s1]
    set x [rows::row $devices $feed 0.2 [expr {$x + 600}] 2 vdd]
    set x [rows::row $devices $replica_right 0.2 [expr {$x + 600}] 2 s1]
    rows::cap XCL 20 20 s1 h1 [expr {$x + 600}] 2

    rows::finish {vdd vss vbn vbp es ed d3s d3d}
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
