#!/usr/bin/env tclsh
# Loop bench: breaks each feedback loop of the block at one gate and
# prints the least phase margin, plus the saturation margin of each M3.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::vptmeasure::*

proc need_env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Lines of one subcircuit, continuation lines joined.
proc subckt_span {lines cell} {
    set start -1
    set index 0
    foreach line $lines {
        set words [string tolower [lindex [split [string trim $line]] 0]]
        if {$words eq ".subckt" && [string tolower [lindex $line 1]] eq $cell} {
            set start $index
        } elseif {$start >= 0 && $words eq ".ends"} {
            return [list $start $index]
        }
        incr index
    }
    error "subcircuit $cell not found in the netlist"
}

# Instances of cell whose drain, gate and source match the given patterns
# ("*" matches any net); returns the joined lines, the index of the cell's
# .ends and the indices of the matching lines.
proc find_devices {text cell drain gate source} {
    set lines [split [string map [list "\n+" " "] $text] "\n"]
    lassign [subckt_span $lines $cell] start stop
    set hits {}
    for {set i [expr {$start + 1}]} {$i < $stop} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        lassign $words name d g s
        if {[string match $drain $d] && [string match $gate $g] && [string match $source $s]} {
            lappend hits $i
        }
    }
    if {[llength $hits] == 0} {
        error "no device in $cell with drain $drain, gate $gate, source $source"
    }
    list $lines $stop $hits
}

# Moves the gate of the matching devices onto node brk, with the loop closed
# for DC through a large inductor and opened for AC by a test source.
proc break_gate {text cell drain gate source} {
    lassign [find_devices $text $cell $drain $gate $source] lines stop hits
    foreach i $hits {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        lset words 2 brk
        lset lines $i [join $words " "]
    }
    set extra [list "lbrk $gate brk 1e9" "cbrk brk brkac 1" "vbrk brkac 0 dc 0 ac 1"]
    join [linsert $lines $stop {*}$extra] "\n"
}

proc device_by_nets {text cell drain gate source} {
    lassign [find_devices $text $cell $drain $gate $source] lines stop hits
    string tolower [lindex [regexp -all -inline {\S+} [lindex $lines [lindex $hits 0]]] 0]
}

proc deck_head {title cells} {
    global header root
    list "* vinpowertrip $title" ".include $header" ".include $cells" \
        ".include $root/cells/vinpowertrip.spice" ".include $root/benches/dc_sources.inc" \
        ".include $root/benches/fixture.inc"
}

proc run_ngspice {path log} {
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on [file tail $path]: $message"
    }
}

# Loop gain table {f re - im} with the loop broken in cells, at Ix and Iy
# given as fractions of full scale.
proc loop_gain {name cells instance gatenet ix iy} {
    global rundir code
    set fs [expr {(1 + $code) * 10e-6}]
    set lines [deck_head "loop gain, $name" $cells]
    lappend lines ".control" \
        "alter iix dc = [expr {$ix * $fs}]" \
        "alter iiy dc = [expr {$iy * $fs}]" \
        "ac dec 40 1k 1g" \
        "let loopgain = -v($instance.$gatenet) / v($instance.brk)" \
        "wrdata $rundir/loop_$name.txt real(loopgain) imag(loopgain)" \
        ".endc" ".end"
    set path [file join $rundir loop_$name.sp]
    spit $path [join $lines "\n"]\n
    run_ngspice $path [file join $rundir loop_$name.log]
    read_table [file join $rundir loop_$name.txt] 4
}

proc margin_of {table} {
    phase_margin_deg [column $table 0] [column $table 1] [column $table 3]
}

proc peak_gain {table} {
    set peak 0.0
    foreach row $table {
        set peak [expr {max($peak, hypot([lindex $row 1], [lindex $row 3]))}]
    }
    return $peak
}

proc main {} {
    global header netlist rundir code root here
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set rundir [need_env SIGNOFF_DIR]
    set code [need_env SIGNOFF_CODE]
    set root [file dirname $here]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set source [slurp $netlist]
    set margins {}

    # s2 servo of each squarer, at both ends of Ix with Iy at full scale
    foreach {loop s2 f2} {sum s2s f2s difference s2d f2d} {
        set cells [file join $rundir cells_$loop.spice]
        spit $cells [break_gate $source squarer_pair $s2 $f2 vdd]
        foreach {tag ix} {minus -1 zero 0 plus 1} {
            set name ${loop}_ix_$tag
            set pm [margin_of [loop_gain $name $cells xdut.xsq $f2 $ix 1]]
            puts [format "pm_%s_deg = %.2f" $name $pm]
            lappend margins $pm
        }
    }

    # Comparator loop below the trip point (about 1.5 uA of overdrive), flag
    # low. At slow_cold the gain stage can sit at its rail here, and then the
    # loop gain stays below 1 at every frequency. Such a loop cannot ring, so
    # it is reported by its peak gain and left out of the least margin.
    set cells [file join $rundir cells_comparator.spice]
    spit $cells [break_gate $source comparator * a in]
    set table [loop_gain comparator $cells xdut.xcmp a 0.35 1]
    set peak [peak_gain $table]
    puts [format "comparator_peak_loop_gain = %.4g" $peak]
    if {$peak < 1.0} {
        puts "comparator_loop_closed = 0"
    } else {
        puts "comparator_loop_closed = 1"
        set pm [margin_of $table]
        puts [format "pm_comparator_deg = %.2f" $pm]
        lappend margins $pm
    }

    puts [format "phase_margin_deg = %.2f" [worst_min $margins]]

    # saturation margin of each M3 at x = +2 IB and -2 IB
    set probes {}
    foreach {loop d3 s2} {sum d3s s2s difference d3d s2d} {
        set device [device_by_nets $source squarer_pair $d3 g1 $s2]
        lappend probes $loop "@n.xdut.xsq.$device.nsg13_hv_pmos"
    }
    set lines [deck_head "M3 saturation margin" $netlist]
    lappend lines ".control"
    set fs [expr {(1 + $code) * 10e-6}]
    foreach {corner ix iy} [list plus $fs $fs minus [expr {-$fs}] [expr {-$fs}]] {
        lappend lines "alter iix dc = $ix" "alter iiy dc = $iy" "op"
        foreach {loop probe} $probes {
            lappend lines "let margin = abs($probe\[vds\]) - abs($probe\[vdss\])" \
                "echo \"m3_${loop}_${corner}_margin_v = \$&margin\""
        }
    }
    lappend lines ".endc" ".end"
    set path [file join $rundir m3_margin.sp]
    spit $path [join $lines "\n"]\n
    set log [file join $rundir m3_margin.log]
    run_ngspice $path $log
    set found 0
    foreach line [split [slurp $log] "\n"] {
        if {[regexp {^(m3_\w+_margin_v) = (\S+)$} $line -> name value]} {
            puts [format "%s = %.4g" $name $value]
            incr found
        }
    }
    if {$found != 4} {
        error "M3 margin deck printed $found of 4 figures"
    }
}

if {[file tail $argv0] eq "loop.tcl"} {
    main
}
