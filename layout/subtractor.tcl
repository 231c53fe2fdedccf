# subtractor: I3d inverting mirror, comparator node, fifth copies to pmon and the y terms
source [file join [file dirname [info script]] rows.tcl]

# one entry per unit: wide devices are folded into equal units
set devices {
    XPI   {sg13_hv_pmos 7 6 pid pi vdd vdd}
    XP1   {sg13_hv_pmos 7 6 sp pi vdd vdd}
    XP2   {sg13_hv_pmos 7 6 spq pi vdd vdd}
    XPIC  {sg13_hv_pmos 11 1 pi vcpi pid vdd}
    XIC   {sg13_hv_nmos 9 1 pi vcn pic vss}
    XI1   {sg13_hv_nmos 5 4 pic d3d vss vss}
    XLIM  {sg13_hv_pmos 10.33 5 sl vbp vdd vdd}
    XLC   {sg13_hv_pmos 10 1 ncmp vcp sl vdd}
    XCP   {sg13_hv_pmos 7 1 ncmp vcpi sp vdd}
    XCN   {sg13_hv_nmos 10 1 ncmp vcn sn vss}
    XS1   {sg13_hv_nmos 5 4 sn d3s vss vss}
    XS2   {sg13_hv_nmos 5 4 snq d3s vss vss}
    XYQP  {sg13_hv_pmos 5 2 syq gpy vdd vdd}
    XYQC  {sg13_hv_pmos 8 1 pmon vcp syq vdd}
    XCPq  {sg13_hv_pmos 7 1 pmon vcpi spq vdd}
    XCNq  {sg13_hv_nmos 8 1 pmon vcn snq vss}
    XYQN  {sg13_hv_nmos 2 8 snq gny vss vss}
    XYP1  {sg13_hv_pmos 5 2 yn1c gpy vdd vdd}
    XYP1C {sg13_hv_pmos 5 1 yn1 vcp yn1c vdd}
    XYND  {sg13_hv_nmos 2 4 yn1 yn1 vss vss}
    XYNO  {sg13_hv_nmos 2 4 ed yn1 vss vss}
    XYPD  {sg13_hv_pmos 3 6 yp1 yp1 vdd vdd}
    XYPO  {sg13_hv_pmos 3 6 ypoc yp1 vdd vdd}
    XYPC  {sg13_hv_pmos 10 1 ed vcp ypoc vdd}
    XYN1C {sg13_hv_nmos 5 1 yp1 vcn yp1c vss}
    XYN1  {sg13_hv_nmos 2 8 yp1c gny vss vss}
    XPR   {sg13_hv_pmos 7 6 vcpi vcpi pr pr}
    XPRC  {sg13_hv_pmos 11 1 pr pr vdd vdd}
    XIR   {sg13_hv_nmos 5 4 vcpi d3d vss vss}
}

# I3d mirror fingers interleaved with their copies, I3 copies likewise, dummies
# at the ends; the replica's D3d finger sits at the end of its family
set pdummy {sg13_hv_pmos 7 6 vdd}
set ndummy {sg13_hv_nmos 5 4 vss}
set family_n [rows::interleave [list \
    $ndummy XIR XI1 XS1 XI1 XI1 XS1 XI1 XI1 XS2 XI1 XI1 XS1 XI1 XI1 XS1 XI1 XI1 XS1 $ndummy]]
set cascodes_n [rows::interleave {XIC XIC XCN XCN XIC XCNq XIC XCN XCN XIC XYN1C XYN1C XYN1C XYN1C XYN1C}]
set copies_n [rows::interleave {XYN1 XYN1 XYQN XYN1 XYN1 XYN1}]
set diodes_n [rows::interleave {XYND XYNO XYND XYNO XYND XYNO XYND XYNO XYND XYNO}]
set family_p [rows::interleave [list \
    $pdummy XPI XP1 XPI XPI XP1 XPI XPI XP1 XPI XP2 XPI XP1 XPI XPI XP1 XPI XPI $pdummy]]
set replica [rows::interleave {XPR XPR}]
set cascodes_p [rows::interleave {XPRC XPRC XPRC XPIC XPIC XPIC XPIC XPIC XPIC XPIC XPRC XPRC XPRC XPRC \
    XCP XCP XCP XCP XCP XCPq XLC XLIM}]
set copies_p [rows::interleave {XYP1 XYP1 XYQP XYP1 XYP1 XYP1 XYP1C XYP1C XYP1C XYP1C XYP1C XYQC}]
set diodes_p [rows::interleave {XYPD XYPO XYPD XYPO XYPD XYPO XYPD XYPO XYPD XYPO \
    XYPC XYPC XYPC XYPC XYPC XYPC XYPC XYPC XYPC XYPC}]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin subtractor

    set x [rows::row $devices $family_n 0.5 0 0 vss]
    set x [rows::row $devices $cascodes_n 0.5 [expr {$x + 400}] 0 vss]
    rows::row $devices $copies_n 0.5 [expr {$x + 400}] 0 vss

    set x [rows::row $devices $diodes_n 0.5 0 1 vss]
    rows::row $devices $diodes_p 0.2 [expr {$x + 600}] 1 vdd

    set x [rows::row $devices $replica 3 0 2]
    rows::row $devices $family_p 0.2 [expr {$x + 600}] 2 vdd

    set x [rows::row $devices $cascodes_p 0.2 0 3 vdd]
    rows::row $devices $copies_p 0.2 [expr {$x + 600}] 3 vdd

    rows::finish {vdd vss d3s d3d gpy gny vbp vcn vcp ed ncmp pmon sp sn}
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
