#!/usr/bin/env tclsh
# Margin bench. A current source is a MOS whose gate is a mirror line (a net with a diode-connected device of the same type anywhere in the block, or the gate of a low-voltage diode) or a bias line (iref, vbn, vbp, vcn, vcp, by whatever name each cell gives it), and whose drain is not its gate.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools files.tcl]

set bias_nets {iref vbn vbp vcn vcp}
set passives {cap_cmim rhigh rppd rsil}

# A stage source feeds only the source of a stage or switch device. It is
# judged only while that device is on and its drain sits more than this
# share of vdd away from either rail, because a starved stage at a rail
# leaves its source with no current and no VDS. The comparator's decided
# high state sits about 0.4 V below vdd at 2.7 V (its PMOS side runs out
# first), so the share is a fifth of vdd rather than a tenth.
set rail_share 0.2

# transient after each point's operating point, long enough for the slowest
# servo (the class-AB gate lines) to leave an unstable equilibrium
set settle_time 4u

# Subcircuits of a netlist: cell -> {ports devices instances}, where a
# device is {name model type drain gate source} and an instance {name cell nets}.
proc read_netlist {text} {
    global passives
    set joined {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } else {
            lappend joined [list $lineno $line]
        }
    }

    set cells [dict create]
    set cell ""
    foreach entry $joined {
        lassign $entry lineno line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [list [lrange $words 2 end] {} {}]
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq ""} {
            error "line $lineno outside a subcircuit: $line"
        }

        # wire loads and kit passives carry no current source
        if {[regexp {^[cr]} $first]} {
            continue
        }
        if {![string match x* $first]} {
            error "line $lineno not understood: $line"
        }
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                if {![regexp {^\w+=\S+$} $word]} {
                    error "line $lineno has a garbled parameter \"$word\": $line"
                }
                lappend params $word
            } elseif {[llength $params] > 0} {
                error "line $lineno has a net after its parameters: $line"
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[regexp {^sg13_(?:hv|lv)_([np])mos$} $model -> type]} {
            if {[llength $nets] != 4} {
                error "line $lineno is a MOS with [llength $nets] nets: $line"
            }
            lassign $nets drain gate source
            set entry [dict get $cells $cell]
            lset entry 1 end+1 [list $first $model $type $drain $gate $source]
            dict set cells $cell $entry
        } elseif {$model in $passives} {
            continue
        } elseif {[llength $nets] == 0} {
            error "line $lineno not understood: $line"
        } else {
            set entry [dict get $cells $cell]
            lset entry 2 end+1 [list $first $model $nets]
            dict set cells $cell $entry
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends"
    }
    return $cells
}

# An extracted cell names drain and source in either order and adds dummies.
# Each device of cells takes the order of the device of the same type on the
# same gate and pair of nets in the schematic cells, and one turned round is
# marked reversed. A device whose drain and source are one net carries no
# current and is dropped.
proc orient_like {cells schematic} {
    set result [dict create]
    dict for {cell entry} $cells {
        lassign $entry ports devices instances
        if {![dict exists $schematic $cell]} {
            dict set result $cell $entry
            continue
        }
        set known [dict create]
        foreach device [lindex [dict get $schematic $cell] 1] {
            lassign $device name model type drain gate source
            dict set known $type,$gate,$drain,$source 1
        }
        set kept {}
        foreach device $devices {
            lassign $device name model type drain gate source
            if {$drain eq $source} {
                continue
            }
            if {[dict exists $known $type,$gate,$source,$drain] && ![dict exists $known $type,$gate,$drain,$source]} {
                set device [list $name $model $type $source $gate $drain reversed]
            } elseif {![dict exists $known $type,$gate,$drain,$source]} {
                error "$name in $cell (gate $gate, $drain and $source) has no device of the schematic on its nets"
            }
            lappend kept $device
        }
        dict set result $cell [list $ports $kept $instances]
    }
    return $result
}

# Every MOS below instance path with its nets named from the top: ports take
# the net of the level above, inner nets get the instance path.
proc flatten {cells cell path netmap} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell for instance $path"
    }
    lassign [dict get $cells $cell] ports devices instances
    if {[llength $ports] != [llength $netmap]} {
        error "instance $path has [llength $netmap] nets, $cell has [llength $ports] ports"
    }
    set names [dict create]
    foreach port $ports net $netmap {
        dict set names $port $net
    }
    set out {}
    foreach device $devices {
        lassign $device name model type drain gate source
        set full {}
        foreach net [list $drain $gate $source] {
            if {[dict exists $names $net]} {
                lappend full [dict get $names $net]
            } elseif {$net eq "0"} {
                lappend full 0
            } else {
                lappend full $path.$net
            }
        }
        lappend out [list $path.$name $model $type {*}$full {*}[lrange $device 6 end]]
    }
    foreach instance $instances {
        lassign $instance name child nets
        set mapped {}
        foreach net $nets {
            if {[dict exists $names $net]} {
                lappend mapped [dict get $names $net]
            } else {
                lappend mapped $path.$net
            }
        }
        lappend out {*}[flatten $cells $child $path.$name $mapped]
    }
    return $out
}

# Role of every device: {name role reason fed}, role source, stage or out.
# fed lists the devices a stage source feeds.
proc classify {devices bias} {
    set mirror [dict create]
    foreach device $devices {
        lassign $device name model type drain gate
        if {$drain eq $gate} {
            dict set mirror $type,$gate 1
        }
    }

    # A low-voltage diode joins a unit's drain to its gate through the
    # channel of a follower of the same type (drain on the unit's gate,
    # source on the unit's drain) whose gate is a level-shifted local net,
    # neither a bias nor a mirror line. Its gate net is a mirror line, and
    # the follower is judged as a source too, since it must stay saturated
    # for the loop to hold the unit's drain.
    set followers [dict create]
    foreach device $devices {
        lassign $device fname fmodel ftype fdrain fgate fsource
        if {$fdrain eq $fgate || $fgate in $bias || [dict exists $mirror $ftype,$fgate]} {
            continue
        }
        foreach unit $devices {
            lassign $unit uname umodel utype udrain ugate
            if {$uname ne $fname && $utype eq $ftype && $ugate eq $fdrain && $udrain eq $fsource} {
                dict set followers $fname $fdrain
            }
        }
    }
    dict for {fname line} $followers {
        foreach device $devices {
            if {[lindex $device 0] eq $fname} {
                dict set mirror [lindex $device 2],$line 1
            }
        }
    }

    set roles [dict create]
    foreach device $devices {
        lassign $device name model type drain gate
        if {$drain eq $gate} {
            dict set roles $name [list out "drain is its gate"]
        } elseif {[dict exists $followers $name]} {
            dict set roles $name [list source "follower of the low-voltage diode on $drain"]
        } elseif {[dict exists $mirror $type,$gate]} {
            dict set roles $name [list source "gate on mirror line $gate"]
        } elseif {$gate in $bias} {
            dict set roles $name [list source "gate on bias line $gate"]
        } else {
            dict set roles $name [list out "gate on $gate, not a bias or mirror line"]
        }
    }

    # stage sources: every other terminal on the drain net is the source
    # of a device that is no current source
    set result {}
    foreach device $devices {
        lassign $device name model type drain gate source
        lassign [dict get $roles $name] role reason
        set fed {}
        if {$role eq "source" && $drain ni {0 vdd}} {
            set stage 1
            foreach other $devices {
                lassign $other oname omodel otype od og os
                if {$oname eq $name || $drain ni [list $od $og $os]} {
                    continue
                }

                # an extracted cell lists each finger of a source as a device
                if {$otype eq $type && $od eq $drain && $og eq $gate && $os eq $source} {
                    continue
                }
                if {$od eq $drain || $og eq $drain || [lindex [dict get $roles $oname] 0] eq "source"} {
                    set stage 0
                    break
                }
                lappend fed $oname
            }
            if {$stage && [llength $fed] > 0} {
                set role stage
                set reason "$reason, feeds [join $fed {, }]"
            } else {
                set fed {}
            }
        }
        lappend result [list $name $role $reason $fed]
    }
    return $result
}

# Input plane and trip point as fractions of full scale
# Each operating point starts from the one before, so the points run one
# step of one input at a time out of zero input, in quarters of full scale:
# a jump from (0, 0) to (0, +FS) at slow_cold once fell back to ngspice's
# transient operating point and came back with the sum loop in an unstable
# state. The trip point lies inside the hysteresis window, where the
# comparator has two states, so it is reached from below in eighths of full
# scale, with the flag low.
proc points {} {
    list {0 0} {0 1} {0.5 1} {1 1} {1 0} {1 -1} {0 -1} {-1 -1} {-1 0} {-1 1}
}

# Steps on the way from the point before to this one
proc approach {from point} {
    if {$point eq {0.5 1}} {
        return {{0.125 1} {0.25 1} {0.375 1}}
    }
    set steps {}
    lassign $from x0 y0
    lassign $point x1 y1
    set count [expr {int(round(4 * max(abs($x1 - $x0), abs($y1 - $y0))))}]
    for {set i 1} {$i < $count} {incr i} {
        lappend steps [list [expr {$x0 + ($x1 - $x0) * $i / double($count)}] \
            [expr {$y0 + ($y1 - $y0) * $i / double($count)}]]
    }
    return $steps
}

proc point_tag {point} {
    lassign $point ix iy
    return "${ix}_$iy"
}

proc point_label {point} {
    set parts {}
    foreach value $point {
        switch -- $value {
            0 {lappend parts 0}
            1 {lappend parts +FS}
            -1 {lappend parts -FS}
            0.5 {lappend parts +FS/2}
            default {lappend parts "$value FS"}
        }
    }
    return "([join $parts {, }])"
}

proc probe {device quantity} {
    lassign $device name model
    return "@n.$name.n$model\[$quantity\]"
}

# .control lines: one op per point, then a line per source and stage
proc control_lines {devices roles fs} {
    set byname [dict create]
    foreach device $devices {
        dict set byname [lindex $device 0] $device
    }
    set lines {}
    set from {0 0}
    foreach point [points] {
        foreach step [approach $from $point] {
            lassign $step ix iy
            lappend lines "alter iix dc = [expr {$ix * $fs}]" "alter iiy dc = [expr {$iy * $fs}]" "op"
        }
        lassign $point ix iy
        set from $point
        set tag [point_tag $point]

        # Newton can land on an unstable equilibrium of a servo loop, which
        # a transient leaves within a microsecond, so every point settles
        # for settle_time from its operating point and is read at the end.
        lappend lines "alter iix dc = [expr {$ix * $fs}]" "alter iiy dc = [expr {$iy * $fs}]" "op" \
            "destroy all" "tran 20n $::settle_time" "let last = length(time) - 1"
        foreach role $roles {
            lassign $role name kind reason fed
            if {$kind eq "out"} {
                continue
            }
            # the kit's sdint is signed against the instance line, so a unit
            # that the netlist names source first counts the other way
            set device [dict get $byname $name]
            set sign [expr {[lindex $device 6] eq "reversed" ? "-1" : "1"}]
            lappend lines "let m0 = [probe $device vds]" "let m1 = [probe $device vdss]" \
                "let m2 = $sign * [probe $device sdint]" "echo \"margin $tag $name \$&m0 \$&m1 \$&m2\"" \
                "let m3 = abs([probe $device ids])" "echo \"current $tag $name \$&m3\""
            foreach other $fed {
                set stage [dict get $byname $other]
                set out [lindex $stage 3]
                lappend lines "let m0 = [probe $stage vgt]" "let m1 = v($out)\[last\]" \
                    "echo \"stage $tag $name $other \$&m0 \$&m1\""
            }
        }
    }
    return $lines
}

proc number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: \"$text\""
    }
    return $text
}

# Margin of every judged source at every point from the ngspice output:
# {point device margin_mv} rows, the {point device why} skips, and a dict
# point,device -> {current vds vdsat} in A and V.
proc read_results {log roles vdd} {
    global rail_share
    set values [dict create]
    set currents [dict create]
    set stages [dict create]
    foreach line [split $log "\n"] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            margin {
                if {[llength $words] != 6} {
                    error "garbled margin line: $line"
                }
                lassign $words - tag name vds vdss sdint
                foreach value [list $vds $vdss $sdint] {
                    number $value "$name at $tag"
                }
                dict set values $tag,$name [list $vds $vdss $sdint]
            }
            current {
                if {[llength $words] != 4} {
                    error "garbled current line: $line"
                }
                lassign $words - tag name ids
                number $ids "current of $name at $tag"
                dict set currents $tag,$name $ids
            }
            stage {
                if {[llength $words] != 6} {
                    error "garbled stage line: $line"
                }
                lassign $words - tag name other vgt vout
                number $vgt "$other at $tag"
                number $vout "$other at $tag"
                dict set stages $tag,$name,$other [list $vgt $vout]
            }
        }
    }

    set rows {}
    set skips {}
    set details [dict create]
    foreach point [points] {
        set tag [point_tag $point]
        foreach role $roles {
            lassign $role name kind reason fed
            if {$kind eq "out"} {
                continue
            }
            if {![dict exists $values $tag,$name]} {
                error "no value for $name at [point_label $point]"
            }
            set why ""
            foreach other $fed {
                if {![dict exists $stages $tag,$name,$other]} {
                    error "no stage value for $other at [point_label $point]"
                }
                lassign [dict get $stages $tag,$name,$other] vgt vout
                if {$vgt <= 0} {
                    set why "$other is off"
                } elseif {$vout < $rail_share * $vdd || $vout > (1 - $rail_share) * $vdd} {
                    set why [format "stage at a rail (%s of %s at %.3f V)" drain $other $vout]
                }
            }
            if {$why ne ""} {
                lappend skips [list $tag $name $why]
                continue
            }

            # the kit reports vds with drain and source swapped when the
            # device conducts backwards, and says so in sdint
            lassign [dict get $values $tag,$name] vds vdss sdint
            if {![dict exists $currents $tag,$name]} {
                error "no current for $name at [point_label $point]"
            }
            lappend rows [list $tag $name [expr {1000.0 * ($sdint * $vds - $vdss)}]]
            dict set details $tag,$name [list [dict get $currents $tag,$name] [expr {$sdint * $vds}] $vdss]
        }
    }
    return [list $rows $skips $details]
}

# Least margin of each device, and the least of all, in the order of rows
proc least {rows} {
    if {[llength $rows] == 0} {
        error "no margin to judge"
    }
    set worst [dict create]
    foreach row $rows {
        lassign $row tag name margin
        if {![dict exists $worst $name] || $margin < [lindex [dict get $worst $name] 1]} {
            dict set worst $name [list $tag $margin]
        }
    }
    set all [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 2] < [lindex $all 2]} {
            set all $row
        }
    }
    return [list $worst $all]
}

# Operating point of the device that sets the figure
proc setting_line {current vds vdsat} {
    format "  at %.3f uA, VDS %.1f mV, Vdsat %.1f mV" [expr {1e6 * $current}] [expr {1000.0 * $vds}] [expr {1000.0 * $vdsat}]
}

proc label_of {tag} {
    point_label [split $tag _]
}

# A singular matrix or a failed stepping on the way is not fatal where a later
# stepping or ngspice's transient operating point then converges (the rppd
# resistors' inner nodes start that way); ngspice says aborted where none does.
proc check_log {log} {
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

proc main {top fixture sources schematics} {
    global bias_nets
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set rundir [need_env SIGNOFF_DIR]
    set code [need_env SIGNOFF_CODE]
    set vdd [need_env SIGNOFF_VDD]
    if {![string is double -strict $code] || $code != round($code)} {
        error "SIGNOFF_CODE is not a whole number: $code"
    }
    set code [expr {int(round($code))}]
    set fs [expr {(1 + $code) * 10e-6}]

    # block as the fixture instantiates it, devices in the schematic's order
    set schematic ""
    foreach path $schematics {
        append schematic [slurp $path] "\n"
    }
    set cells [orient_like [read_netlist "[slurp $netlist]\n[slurp $top]"] [read_netlist $schematic]]
    set dut ""
    foreach line [split [slurp $fixture] "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq "xdut"} {
            set dut $words
        }
    }
    if {$dut eq ""} {
        error "no xdut line in $fixture"
    }
    set netmap [lrange $dut 1 end-1]
    set devices [flatten $cells [lindex $dut end] xdut $netmap]
    set bias {}
    foreach net $bias_nets {
        lappend bias $net xdut.$net
    }
    set roles [classify $devices $bias]

    puts "left out:"
    foreach role $roles {
        lassign $role name kind reason
        if {$kind eq "out"} {
            puts "  $name: $reason"
        }
    }

    # one deck, one op per point
    set lines [list "* vinpowertrip saturation margin of the current sources" \
        ".include $header" ".include $netlist" ".include $top" \
        ".include $sources" ".include $fixture" ".control"]
    lappend lines {*}[control_lines $devices $roles $fs] ".endc" ".end"
    set deck [file join $rundir margin.sp]
    set logfile [file join $rundir margin.log]
    set errfile [file join $rundir margin.err]
    spit $deck [join $lines "\n"]\n
    if {[catch {exec ngspice -b $deck > $logfile 2> $errfile} message]} {
        error "ngspice failed on margin.sp: $message"
    }
    set log [slurp $logfile]
    check_log "$log\n[slurp $errfile]"
    lassign [read_results $log $roles $vdd] rows skips details

    set table ""
    foreach row $rows {
        lassign $row tag name margin
        append table [format "%-8s %-20s %9.1f\n" $tag $name $margin]
    }
    spit [file join $rundir margins.txt] $table

    puts "not judged where the stage does not conduct:"
    foreach skip $skips {
        lassign $skip tag name why
        puts "  $name at [label_of $tag]: $why"
    }
    lassign [least $rows] worst all
    puts "least VDS - Vdsat of each source (mV):"
    dict for {name entry} $worst {
        lassign $entry tag margin
        puts [format "  %-20s %8.1f at %s" $name $margin [label_of $tag]]
    }
    lassign $all tag name margin
    puts [format "min_margin_mv = %.1f" $margin]
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            lassign $device - model type drain gate source
        }
    }
    puts "set by $name at [label_of $tag], code $code (drain $drain, gate $gate, source $source)"
    puts [setting_line {*}[dict get $details $tag,$name]]
}

if {[file tail $argv0] eq "margin.tcl"} {
    set root [file dirname $here]
    set top [file join $root cells vinpowertrip.spice]
    set fixture [file join $root benches fixture.inc]
    set sources [file join $root benches dc_sources.inc]
    set schematics [glob -nocomplain [file join $root build netlist *.spice]]
    if {[llength $schematics] == 0} {
        puts stderr "margin.tcl: no schematic netlists in build/netlist"
        exit 1
    }
    if {[catch {main $top $fixture $sources $schematics} message]} {
        puts stderr "margin.tcl: $message"
        exit 1
    }
}
