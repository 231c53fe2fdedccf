# squarer pair: two up-down PMOS loops sharing M1, each loop PMOS in a well of its own
source [file join [file dirname [info script]] rows.tcl]

# one entry per unit: fingers of a device are drawn as separate units
set devices {
    XF1  {sg13_hv_pmos 50 1 s1 h1 vdd vdd}
    XLP  {sg13_hv_pmos 40 1 k1 k1 s1 s1}
    XLI  {sg13_hv_pmos 5 5 h1 vbp vdd vdd}
    XLN  {sg13_hv_nmos 5 10 k1 vbn vss vss}
    XM1  {sg13_hv_pmos 6.875 2 g1 g1 s1 s1}
    XN1  {sg13_hv_nmos 7.8125 10 g1 vbn vss vss}
    XBs  {sg13_hv_pmos 20 0.5 f2s f2s vdd vdd}
    XF2s {sg13_hv_pmos 20 0.5 s2s f2s vdd vdd}
    XAs  {sg13_hv_nmos 12 1 f2s es vss vss}
    XLs  {sg13_hv_nmos 1 20 f2s vbn vss vss}
    XM2s {sg13_hv_pmos 6.875 2 g2s g2s s2s s2s}
    XM3s {sg13_hv_pmos 6.875 2 d3s g1 s2s s2s}
    XM4s {sg13_hv_pmos 6.875 2 es g2s s1 s1}
    XN2s {sg13_hv_nmos 7.8125 10 g2s vbn vss vss}
    XD3s {sg13_hv_nmos 5 4 d3s d3s vss vss}
    XC3s {sg13_hv_nmos 5 4 es d3s vss vss}
    XBd  {sg13_hv_pmos 20 0.5 f2d f2d vdd vdd}
    XF2d {sg13_hv_pmos 20 0.5 s2d f2d vdd vdd}
    XAd  {sg13_hv_nmos 12 1 f2d ed vss vss}
    XLd  {sg13_hv_nmos 1 20 f2d vbn vss vss}
    XM2d {sg13_hv_pmos 6.875 2 g2d g2d s2d s2d}
    XM3d {sg13_hv_pmos 6.875 2 d3d g1 s2d s2d}
    XM4d {sg13_hv_pmos 6.875 2 ed g2d s1 s1}
    XN2d {sg13_hv_nmos 7.8125 10 g2d vbn vss vss}
    XD3d {sg13_hv_nmos 5 4 d3d d3d vss vss}
    XC3d {sg13_hv_nmos 5 4 ed d3d vss vss}
}


# F1 and its replica interleaved; each feed mirror with its diode in the middle;
# loop devices and sinks common-centroid about M1, dummies at the ends. The s2
# loops' nets (f2, s2, g1, g2) run short, with strap columns beside their groups.
set ploop {sg13_hv_pmos 6.875 2 vdd}
set nsink {sg13_hv_nmos 7.8125 10 vss}
set order [rows::interleave [list \
    XF1 XLP XF1 XF1 XLP XF1 XF1 XLP XF1 XF1 XLP XF1 XLI XLN {columns 4} \
    XD3s XC3s XD3s XC3s XD3s XC3s XD3s XC3s XD3s XC3s \
    XD3d XC3d XD3d XC3d XD3d XC3d XD3d XC3d XD3d XC3d {columns 4} \
    XF2s XF2s XBs XF2s XF2s XAs XLs XF2d XF2d XBd XF2d XF2d XAd XLd {columns 4} \
    $ploop XM2s XM2d XM3s XM3d XM4s XM4d XM1 XM1 XM4d XM4s XM3d XM3s XM2d XM2s $ploop \
    $nsink XN2s XN2d XN1 XN1 XN2d XN2s $nsink {columns 8}]]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin squarer_pair

    # The s1 feed's shift resistor and capacitor sit beside F1 at the left end,
    # so that s1, h1 and k1 stay short. Every other piece is turned round, so
    # that each inner node joins two pieces on the same side.
    set x 0
    foreach {piece top bottom} {1 h1 rl1 2 rl2 rl1 3 rl2 rl3 4 rl4 rl3 5 rl4 rl5 6 rl6 rl5 7 rl6 rl7 8 rl8 rl7 9 rl8 k1} {
        set x [rows::res XRL_$piece 0.5 48 $top $bottom vss $x]
        set x [expr {$x + 600}]
    }
    set x [rows::cap XCL 20 20 s1 h1 $x]
    set x [rows::row $devices $order 3 [expr {$x + 1000}]]

    # resistors straight, so the drawn length is the simulated one
    set x [rows::res XRs 0.5 78 s2s c2 vss [expr {$x + 600}]]
    set x [rows::res XRd 0.5 78 s2d c2 vss [expr {$x + 600}]]

    # The generator stops at 30 um, so the big capacitors are units in
    # parallel of the same total area: 120.2 um square as sixteen 30 x 30.1,
    # 50 um square as four 25 um units.
    foreach unit {1 2 3 4} {
        set x [rows::cap XCC_$unit 25 25 c2 vdd [expr {$x + 1000}]]
    }
    foreach {cap net} {XCs es XCd ed} {
        for {set unit 1} {$unit <= 16} {incr unit} {
            set x [rows::cap ${cap}_$unit 30 30.1 $net vss [expr {$x + 1000}]]
        }
    }
    rows::finish {vdd vss vbn vbp es ed d3s d3d}
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
