# tcltest suite for benches/margin.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases margin]
file mkdir $cases

set argv0 tests
source [file join $root benches margin.tcl]

proc write_case {name text} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# mirror, bias sink, switched leg on a starving sink, and an NMOS on a PMOS diode
set cell_text {** case block
.subckt cella vdd vss vbn out en
*.PININFO vdd:B vss:B vbn:B out:B en:B
XD1 m m vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XS1 out m vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XB1 m vbn vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XT1 t vbn vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XW1 out en t vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN9 q m vss vss sg13_hv_nmos w=1u l=1u
+ ng=1 m=1
XC1 out vss cap_cmim w=10u l=10u m=1
CW1 t vss 2f m=1
.ends
}
set top_text {* case top
.subckt vinpowertrip vdd vss iref out en
xa vdd vss iref out en cella
cw_out out vss 20f
.ends
}
set fixture_text "* case fixture\nvdd vdd 0 3.3\nxdut vdd 0 iref out en vinpowertrip\n"

proc case_devices {} {
    set cells [read_netlist "$::cell_text\n$::top_text"]
    flatten $cells vinpowertrip xdut {vdd 0 iref out en}
}

proc case_roles {} {
    classify [case_devices] {iref xdut.iref vbn xdut.vbn}
}

# drain current of a fake device, unequal between devices
proc current_of {device} {
    dict get {xdut.xa.xs1 2.5e-06 xdut.xa.xb1 1e-05 xdut.xa.xt1 4e-05} $device
}

# fake ngspice output: margins as {device {vds vdss sdint}}, the same at every
# point unless point_values holds {tag device {vds vdss sdint}}
proc fake_log {values {point_values {}} {stage {0.4 1.2}} {drop ""}} {
    set log "Note: Starting dynamic gmin stepping\n"
    foreach point [points] {
        set tag [point_tag $point]
        foreach {device triple} $values {
            foreach {ptag pdevice ptriple} $point_values {
                if {$ptag eq $tag && $pdevice eq $device} {
                    set triple $ptriple
                }
            }
            if {"$tag $device" ne $drop} {
                append log "margin $tag $device $triple\n" "current $tag $device [current_of $device]\n"
            }
        }
        append log "stage $tag xdut.xa.xt1 xdut.xa.xw1 $stage\n"
    }
    return $log
}

set clean {xdut.xa.xs1 {0.5 0.2 1} xdut.xa.xb1 {0.9 0.3 1} xdut.xa.xt1 {0.7 0.2 1}}

test roles {sources by mirror line and bias line, a stage source, the rest left out} -body {
    set out {}
    foreach role [case_roles] {
        lassign $role name kind reason fed
        lappend out $name $kind $fed
    }
    set out
} -result {xdut.xa.xd1 out {} xdut.xa.xs1 source {} xdut.xa.xb1 source {} xdut.xa.xt1 stage xdut.xa.xw1 xdut.xa.xw1 out {} xdut.xa.xn9 out {}}

test roles-reason {an NMOS on a PMOS diode is not on a mirror line} -body {
    lindex [lsearch -index 0 -inline [case_roles] xdut.xa.xn9] 2
} -result {gate on xdut.xa.m, not a bias or mirror line}

# low-voltage diode: unit U with its drain d joined to its gate g by the
# follower F (drain g, source d) on a shifted local net v fed by B; a copy C
# on g. A cascoded diode whose cascode sits on a bias line (K over W) is not
# one, so W's gate w stays no mirror line.
set lv_devices {
    {u sg13_hv_nmos n d g vss} {f sg13_hv_nmos n g v d} {b sg13_hv_pmos p v vbp vdd}
    {c sg13_hv_nmos n o g vss} {k sg13_hv_pmos p w vbp e} {w sg13_hv_pmos p e w vdd}
    {x sg13_hv_pmos p y w vdd}}

test lv-diode {the unit, its copy and its follower are judged, the gate is a mirror line} -body {
    set out {}
    foreach role [classify $lv_devices {vbp}] {
        lassign $role name kind reason
        lappend out $name $kind
    }
    set out
} -result {u source f source b source c source k source w out x out}

test lv-diode-reasons {the follower says whose diode it is; a cascode on a bias line makes no low-voltage diode} -body {
    set roles [classify $lv_devices {vbp}]
    list [lindex [lsearch -index 0 -inline $roles f] 2] [lindex [lsearch -index 0 -inline $roles u] 2] \
        [lindex [lsearch -index 0 -inline $roles x] 2]
} -result {{follower of the low-voltage diode on g} {gate on mirror line g} {gate on w, not a bias or mirror line}}

test flatten-nets {ports take the nets above, inner nets the instance path} -body {
    lsearch -index 0 -inline [case_devices] xdut.xa.xb1
} -result {xdut.xa.xb1 sg13_hv_nmos n xdut.xa.m iref 0}

test probe-name {operating-point probe of the kit's inner device} -body {
    probe [lsearch -index 0 -inline [case_devices] xdut.xa.xs1] vdss
} -result {@n.xdut.xa.xs1.nsg13_hv_pmos[vdss]}

test deck-lines {one op per point, quarter steps between points and eighths to the trip point, three values per source} -body {
    set lines [control_lines [case_devices] [case_roles] 40e-6]
    list [llength [lsearch -all $lines op]] [llength [lsearch -all -glob $lines {echo "margin *}]] \
        [llength [lsearch -all -glob $lines {echo "stage *}]] [lindex $lines 0] [lindex $lines 1]
} -result {35 30 10 {alter iix dc = 0.0} {alter iiy dc = 0.0}}

test approach-up {quarter steps of the input that changes, rising} -body {
    approach {0 0} {0 1}
} -result {{0.0 0.25} {0.0 0.5} {0.0 0.75}}

test approach-down {quarter steps of the input that changes, falling} -body {
    approach {1 1} {1 0}
} -result {{1.0 0.75} {1.0 0.5} {1.0 0.25}}

test approach-trip {the trip point in eighths from below, whatever the point before} -body {
    approach {1 -1} {0.5 1}
} -result {{0.125 1} {0.25 1} {0.375 1}}

test approach-half {a half step of full scale takes one step between} -body {
    approach {0.5 1} {1 1}
} -result {{0.75 1.0}}

test known-margin {VDS - Vdsat in mV, least at its point} -body {
    set log [fake_log $clean {1_-1 xdut.xa.xs1 {0.45 0.2 1}}]
    lassign [read_results $log [case_roles] 3.3] rows skips
    lassign [least $rows] worst all
    list [llength $rows] [llength $skips] [format %.1f [lindex $all 2]] [lindex $all 0] [lindex $all 1] \
        [format %.1f [lindex [dict get $worst xdut.xa.xb1] 1]]
} -result {30 0 250.0 1_-1 xdut.xa.xs1 600.0}

test triode {a device in triode reads a negative margin} -body {
    set log [fake_log $clean {0_0 xdut.xa.xb1 {0.12 0.25 1}}]
    lassign [least [lindex [read_results $log [case_roles] 3.3] 0]] worst all
    list [format %.1f [lindex $all 2]] [lindex $all 1] [label_of [lindex $all 0]]
} -result {-130.0 xdut.xa.xb1 {(0, 0)}}

test reversed {a source conducting backwards reads below zero, not its VDS} -body {
    set log [fake_log $clean {0.5_1 xdut.xa.xs1 {0.3 0.2 -1}}]
    lassign [least [lindex [read_results $log [case_roles] 3.3] 0]] worst all
    list [format %.1f [lindex $all 2]] [label_of [lindex $all 0]]
} -result {-500.0 {(+FS/2, +FS)}}

test least-order-1 {the smaller of two unequal margins, smaller first} -body {
    least {{0_0 a -20.0} {1_1 b -10.0}}
} -result {{a {0_0 -20.0} b {1_1 -10.0}} {0_0 a -20.0}}

test least-order-2 {the smaller of two unequal margins, smaller last} -body {
    lindex [least {{1_1 b -10.0} {0_0 a -20.0} {0_1 a 5.0}}] 1
} -result {0_0 a -20.0}

test least-per-device {each device keeps its own least} -body {
    dict get [lindex [least {{0_0 a 30.0} {0_1 a 10.0} {1_1 a 20.0}}] 0] a
} -result {0_1 10.0}

test least-empty {no margin at all must fail} -body {
    least {}
} -returnCodes error -result {no margin to judge}

test stage-fingers {a starving sink extracted as two fingers is still a stage source, either finger first} -body {
    set fingered [string map {"XT1 t vbn vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1" "XT1 t vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1\nXT2 t vbn vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1"} $::cell_text]
    set cells [read_netlist "$fingered\n$::top_text"]
    set devices [flatten $cells vinpowertrip xdut {vdd 0 iref out en}]
    set out {}
    foreach order [list $devices [lreverse $devices]] {
        foreach role [classify $order {iref xdut.iref vbn xdut.vbn}] {
            if {[lindex $role 0] in {xdut.xa.xt1 xdut.xa.xt2}} {
                lappend out [lindex $role 0] [lindex $role 1] [lindex $role 3]
            }
        }
    }
    set out
} -result {xdut.xa.xt1 stage xdut.xa.xw1 xdut.xa.xt2 stage xdut.xa.xw1 xdut.xa.xt2 stage xdut.xa.xw1 xdut.xa.xt1 stage xdut.xa.xw1}

test stage-fingers-other {a second device on the drain that is no finger (another gate) still ends the stage} -body {
    set other [string map {"XW1 out en t vss" "XW1 out en t vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1\nXX1 t m vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1\nXW9 out en t vss"} $::cell_text]
    set cells [read_netlist "$other\n$::top_text"]
    set devices [flatten $cells vinpowertrip xdut {vdd 0 iref out en}]
    foreach role [classify $devices {iref xdut.iref vbn xdut.vbn}] {
        if {[lindex $role 0] eq "xdut.xa.xt1"} {
            return [lindex $role 1]
        }
    }
} -result source

test stage-rail {a stage source is not judged while its stage sits at a rail} -body {
    lassign [read_results [fake_log $clean {} {0.4 3.25}] [case_roles] 3.3] rows skips
    list [llength $rows] [llength $skips] [lindex $skips 0 2]
} -result {20 10 {stage at a rail (drain of xdut.xa.xw1 at 3.250 V)}}

test stage-off {a stage source is not judged while its stage is off} -body {
    lassign [read_results [fake_log $clean {} {-0.2 1.2}] [case_roles] 3.3] rows skips
    lindex $skips 0
} -result {0_0 xdut.xa.xt1 {xdut.xa.xw1 is off}}

test stage-judged {a stage source with its stage in the middle is judged} -body {
    set log [fake_log $clean {1_1 xdut.xa.xt1 {0.1 0.2 1}} {0.4 1.7}]
    lassign [least [lindex [read_results $log [case_roles] 3.3] 0]] worst all
    lrange $all 1 2
} -result {xdut.xa.xt1 -100.0}

test missing-value {a value missing from the output must fail} -body {
    read_results [fake_log $clean {} {0.4 1.2} "1_0 xdut.xa.xb1"] [case_roles] 3.3
} -returnCodes error -result {no value for xdut.xa.xb1 at (+FS, 0)}

test garbled-value {an unset ngspice vector must fail} -body {
    set log [string map {"margin 0_0 xdut.xa.xs1 0.5" "margin 0_0 xdut.xa.xs1 \$&m0"} [fake_log $clean]]
    read_results $log [case_roles] 3.3
} -returnCodes error -match glob -result {xdut.xa.xs1 at 0_0 is not a number*}

test setting-device {current, VDS and Vdsat of the device that sets the figure} -body {
    set log [fake_log $clean {1_-1 xdut.xa.xs1 {0.45 0.2 1}}]
    lassign [read_results $log [case_roles] 3.3] rows skips details
    lassign [least $rows] worst all
    setting_line {*}[dict get $details [lindex $all 0],[lindex $all 1]]
} -result {  at 2.500 uA, VDS 450.0 mV, Vdsat 200.0 mV}

test setting-reversed {a device conducting backwards reads its VDS negative} -body {
    set log [fake_log $clean {0_0 xdut.xa.xb1 {0.3 0.25 -1}}]
    lassign [read_results $log [case_roles] 3.3] rows skips details
    lassign [least $rows] worst all
    list [lindex $all 1] [setting_line {*}[dict get $details [lindex $all 0],[lindex $all 1]]]
} -result {xdut.xa.xb1 {  at 10.000 uA, VDS -300.0 mV, Vdsat 250.0 mV}}

test current-missing {a judged source without its current must fail} -body {
    set log [string map {"current 0_0 xdut.xa.xb1 1e-05\n" ""} [fake_log $clean]]
    read_results $log [case_roles] 3.3
} -returnCodes error -match glob -result {no current for xdut.xa.xb1 at*}

test current-garbled {a current that is not a number must fail} -body {
    set log [string map {"current 0_0 xdut.xa.xb1 1e-05" "current 0_0 xdut.xa.xb1 \$&m3"} [fake_log $clean]]
    read_results $log [case_roles] 3.3
} -returnCodes error -match glob -result {current of xdut.xa.xb1 at 0_0 is not a number*}

test short-line {a margin line with a value missing must fail} -body {
    read_results "margin 0_0 xdut.xa.xs1 0.5 0.2\n" [case_roles] 3.3
} -returnCodes error -match glob -result {garbled margin line*}

test garbled-netlist {a MOS line with three nets must fail} -body {
    read_netlist [string map {"XS1 out m vdd vdd" "XS1 out m vdd"} $cell_text]
} -returnCodes error -match glob -result {line 5 is a MOS with 3 nets: XS1 out m vdd sg13_hv_pmos*}

test unknown-element {a line of an element the bench cannot read must fail} -body {
    read_netlist [string map {"CW1 t vss" "M1 t vss"} $cell_text]
} -returnCodes error -match glob -result {line 12 not understood: M1 t vss 2f m=1}

test garbled-parameter {a stray parameter must fail} -body {
    read_netlist [string map {"l=0.45u" "l=0.45u =2"} $cell_text]
} -returnCodes error -match glob -result {line * garbled parameter*}

test unknown-model {a MOS with a misspelt model must fail} -body {
    set cells [read_netlist [string map {"sg13_hv_nmos w=4u l=4u" "sg13_hv_nmso w=4u l=4u"} "$cell_text\n$top_text"]]
    flatten $cells vinpowertrip xdut {vdd 0 iref out en}
} -returnCodes error -match glob -result {no subcircuit sg13_hv_nmso*}

test no-ends {a subcircuit left open must fail} -body {
    read_netlist [string map {.ends ""} $cell_text]
} -returnCodes error -result {subcircuit cella has no .ends}

test orient-extracted {extracted units take the schematic's drain and source, dummies are dropped} -body {
    set extracted [string map {"XS1 out m vdd vdd" "X7 vdd m out vdd" "XW1 out en t" "X8 out en t"} $cell_text]
    set extracted [string map {".ends" "X9 vss vss vss vss sg13_hv_nmos w=1u l=1u\n.ends"} $extracted]
    set cells [orient_like [read_netlist $extracted] [read_netlist $cell_text]]
    lmap device [lindex [dict get $cells cella] 1] {lrange $device 0 0}
} -result {xd1 x7 xb1 xt1 x8 xn9}

test orient-swapped {a unit named source first is turned round} -body {
    set extracted [string map {"XS1 out m vdd vdd" "X7 vdd m out vdd"} $cell_text]
    set cells [orient_like [read_netlist $extracted] [read_netlist $cell_text]]
    lindex [dict get $cells cella] 1 1
} -result {x7 sg13_hv_pmos p out m vdd reversed}

test orient-sign {a reversed unit reads its sdint with the other sign} -body {
    set extracted [string map {"XS1 out m vdd vdd" "X7 vdd m out vdd"} $cell_text]
    set cells [orient_like [read_netlist "$extracted\n$top_text"] [read_netlist $cell_text]]
    set devices [flatten $cells vinpowertrip xdut {vdd 0 iref out en}]
    set lines [control_lines $devices [classify $devices {iref xdut.iref vbn xdut.vbn}] 40e-6]
    list [llength [lsearch -all $lines "let m2 = -1 * @n.xdut.xa.x7.*sdint*"]] \
        [llength [lsearch -all $lines "let m2 = 1 * @n.xdut.xa.xb1.*sdint*"]]
} -result {10 10}

test orient-unknown {a unit on nets that no schematic device has must fail} -body {
    set extracted [string map {"XS1 out m vdd vdd" "X7 vdd m en vdd"} $cell_text]
    orient_like [read_netlist $extracted] [read_netlist $cell_text]
} -returnCodes error -match glob -result {x7 in cella*no device of the schematic*}

# whole bench with a fake ngspice that prints a canned output
set fakebin [file join $cases bin]
file mkdir $fakebin
write_case bin/ngspice "#!/bin/sh\ncat \"\$FAKE_OUTPUT\"\nexit \${FAKE_STATUS:-0}\n"
file attributes [file join $fakebin ngspice] -permissions 0755

# env is restored key by key, because unsetting the whole array would cut it
# loose from the environment that exec hands on
proc run_bench {log {status 0}} {
    set settings [list SIGNOFF_HEADER [write_case header.spice "* header\n"] \
        SIGNOFF_NETLIST [write_case cells.spice $::cell_text] SIGNOFF_DIR $::cases \
        SIGNOFF_CODE 3.0 SIGNOFF_VDD 3.3 FAKE_OUTPUT [write_case fake.out $log] \
        FAKE_STATUS $status PATH $::fakebin:$::env(PATH)]
    set saved [array get ::env]
    array set ::env $settings
    set top [write_case top.spice $::top_text]
    set fixture [write_case fixture.inc $::fixture_text]
    set code [catch {main $top $fixture $fixture [list [write_case schematic.spice $::cell_text]]} result]
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    list $code $result
}

test bench-known {the whole bench prints the least margin and its device} -body {
    lassign [run_bench [fake_log $clean {-1_1 xdut.xa.xs1 {0.2 0.26 1}}]] code result
    list $code $result
} -output {*min_margin_mv = -60.0
set by xdut.xa.xs1 at (-FS, +FS), code 3 (drain out, gate xdut.xa.m, source vdd)
  at 2.500 uA, VDS 200.0 mV, Vdsat 260.0 mV
} -match glob -result {0 {}}

test bench-error {an ngspice error in the log fails the bench} -body {
    run_bench "Error: no such vector vds\n[fake_log $clean]"
} -output * -match glob -result {1 {ngspice reported: Error: no such vector vds}}

test bench-crash {ngspice exiting non-zero fails the bench} -body {
    lindex [run_bench [fake_log $clean] 1] 0
} -output * -match glob -result 1

test bench-aborted {an aborted operating point fails the bench} -body {
    run_bench "op simulation(s) aborted\n"
} -output * -match glob -result {1 {ngspice reported: op simulation(s) aborted}}

test bench-stepping-recovered {a failed stepping that the transient operating point rescues is no failure} -body {
    lindex [run_bench "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op finished successfully\n[fake_log $clean]"] 0
} -output * -match glob -result 0

test bench-singular-recovered {a singular matrix that gmin stepping then clears is no failure} -body {
    lindex [run_bench "Warning: singular matrix:  check node n1\nNote: Dynamic gmin stepping completed\n[fake_log $clean]"] 0
} -output * -match glob -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
