# bias: iref master and its PMOS unit, cascode gate diodes, mid-rail divider
source [file join [file dirname [info script]] rows.tcl]

set devices {
    XMN0 {sg13_hv_nmos 5 10 vbn vbn vss vss}
    XMN1 {sg13_hv_nmos 5 10 vbp vbn vss vss}
    XMN2 {sg13_hv_nmos 5 40 vcp vbn vss vss}
    XMNC {sg13_hv_nmos 1 48 vcn vcn vss vss}
    XMP0 {sg13_hv_pmos 10 5 vbp vbp vdd vdd}
    XMP1 {sg13_hv_pmos 10 20 vcn vbp vdd vdd}
    XMPC {sg13_hv_pmos 1.4 24 vcp vcp vdd vdd}
    XMM1 {sg13_hv_pmos 1 20 vmid vmid vdd vdd}
    XMM2 {sg13_hv_pmos 1 20 vss vss vmid vmid}
}

# iref master and its unit copy common-centroid, dummies at the ends; XMM2
# sits in a well of its own on vmid
set ndummy {sg13_hv_nmos 5 10 vss}
set pdummy {sg13_hv_pmos 10 5 vdd}
set master [rows::interleave [list $ndummy XMN0 XMN1 XMN1 XMN0 $ndummy]]
set divider [rows::interleave {XMM2}]
set long [rows::interleave {XMN2 XMNC}]
set unit [rows::interleave [list $pdummy XMP0 XMP0 $pdummy XMP1 XMPC XMM1]]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin bias
    set x [rows::row $devices $master 0.5 0 0 vss]
    rows::row $devices $divider 0.5 [expr {$x + 400}] 0
    rows::row $devices $long 0.5 0 1 vss
    rows::row $devices $unit 0.2 0 2 vdd
    rows::finish {vdd vss vbn vbp vcn vcp vmid}
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
