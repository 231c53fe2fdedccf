# comparator: starved gain stage with followers, second stage, output inverter, hysteresis and reference-good legs
source [file join [file dirname [info script]] rows.tcl]

set devices {
    XGT {sg13_hv_pmos 10 5 gt vbp vdd vdd}
    XQT {sg13_hv_pmos 10 5 qt vbp vdd vdd}
    XGP {sg13_hv_pmos 4 1 a in gt vdd}
    XFP {sg13_hv_pmos 8 0.5 vss a in vdd}
    XQP {sg13_hv_pmos 2 0.45 b a qt vdd}
    XOP {sg13_hv_pmos 2 0.45 flag b vdd vdd}
    XRP {sg13_hv_pmos 0.5 33 lowref vss vdd vdd}
    XGN {sg13_hv_nmos 1 1 a in gb vss}
    XFN {sg13_hv_nmos 4 0.5 vdd a in vss}
    XQN {sg13_hv_nmos 1 8 b a qb vss}
    XON {sg13_hv_nmos 1 0.45 flag b vss vss}
    XHW {sg13_hv_nmos 2 0.45 in flag hd vss}
    XRN {sg13_hv_nmos 2 1 lowref vdd copy vss}
    XRF {sg13_hv_nmos 1 1 b lowref vss vss}
    XGB {sg13_hv_nmos 5 10 gb vbn vss vss}
    XQB {sg13_hv_nmos 5 10 qb vbn vss vss}
    XHS {sg13_hv_nmos 1 18 hd vbn vss vss}
    XRC {sg13_hv_nmos 2 2 copy vbn vss vss}
}

# vbn sinks and vbp sources interleaved, dummies at the ends
set ndummy {sg13_hv_nmos 5 10 vss}
set pdummy {sg13_hv_pmos 10 5 vdd}
set sinks [rows::interleave [list $ndummy XQB XGB XQB $ndummy]]
# The long units (XHS 18 um, XQN 8 um) and the reference-good leg go left, so
# that the units on in, a and b sit under the PMOS gain stage, followers and
# second stage at the right end of the sources row, in the order that keeps
# their tracks shortest (in 32 fF to 15 fF, a 31 fF to 17 fF, b 24 fF to 11 fF)
set stages [rows::interleave {XHS XRC XRN XRF XON XQN XGN XFN XHW}]
set sources [rows::interleave [list $pdummy XGT XQT $pdummy XOP XQP XFP XGP]]
set reference [rows::interleave {XRP}]

# a failure must reach make, so leave Magic with a non-zero exit
if {[catch {
    rows::begin comparator
    rows::row $devices $sinks 0.5 0 0 vss
    rows::row $devices $stages 0.5 0 1 vss
    rows::row $devices $sources 0.2 0 2 vdd
    rows::row $devices $reference 0.2 0 3 vdd
    rows::finish {vdd vss in vbn vbp flag}
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
