#!/usr/bin/env tclsh
# Loop bench: phase margin of the block's feedback loops over the input plane:
# the s2 servos, the buffers' low-voltage diodes and the comparator.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools files.tcl]
source [file join $here .. tools measure.tcl]
namespace import ::vptmeasure::*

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
# .ends and the indices of the matching lines. An extracted netlist names
# drain and source in either order, so where both are named nets a device
# matches either way round.
proc find_devices {text cell drain gate source} {
    set lines [split [string map [list "\n+" " "] $text] "\n"]
    lassign [subckt_span $lines $cell] start stop
    set hits {}
    for {set i [expr {$start + 1}]} {$i < $stop} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
                || ![string match -nocase *mos [lindex $words 5]]} {
            continue
        }
        lassign $words name d g s
        if {![string match $gate $g]} {
            continue
        }
        if {([string match $drain $d] && [string match $source $s])
                || ("*" ni [list $drain $source] && [string match $drain $s] && [string match $source $d])} {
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
# Each moved device leaves a shadow copy on the old gate net, with its drain
# and source driven by unity VCVS from the real ones, so that the net keeps
# its gate load (Miller part included) and no current is added anywhere.
proc break_gate {text cell drain gate source} {
    lassign [find_devices $text $cell $drain $gate $source] lines stop hits
    move_gates $lines $stop $hits $gate
}

# Moves the gates of the devices on lines hits onto brk, which the loop
# closes for DC to net line through an inductor, and adds the test source.
proc move_gates {lines stop hits line} {
    set extra [list "lbrk $line brk 1e9" "cbrk brk brkac 1" "vbrk brkac 0 dc 0 ac 1"]
    foreach i $hits {
        set words [regexp -all -inline {\S+} [lindex $lines $i]]
        lassign $words name d g s b
        set shadow_d shadow_${name}_d
        set shadow_s shadow_${name}_s
        set shadow_b [expr {$b eq $s ? $shadow_s : ($b eq $d ? $shadow_d : $b)}]
        lappend extra [join [list ${name}_shadow $shadow_d $g $shadow_s $shadow_b \
            {*}[lrange $words 5 end]] " "]
        lappend extra "e${name}_d $shadow_d 0 $d 0 1" "e${name}_s $shadow_s 0 $s 0 1"
        lset words 2 brk
        lset lines $i [join $words " "]
    }
    join [linsert $lines $stop {*}$extra] "\n"
}

# Moves the gates of the comparator's two followers (FN from vdd, FP to vss,
# both on a with their source on in) onto brk together. Each is found by its
# pair of nets, because the extracted cell names drain and source in either
# order.
proc break_followers {text} {
    lassign [find_devices $text comparator vdd a in] lines stop pull_up
    lassign [find_devices $text comparator vss a in] - - pull_down
    move_gates $lines $stop [concat $pull_up $pull_down] a
}

# Gate nets of the core units of one side (n or p) of a buffer that the code
# switches in: the unit on g<side> always, the x1 leg on code0 and the two x2
# legs on code1. Their gates reach g<side> through the code switches.
proc unit_gates {side code} {
    set gates [list g$side]
    if {$code & 1} {
        lappend gates lg0$side
    }
    if {$code & 2} {
        lappend gates lg1$side
    }
    return $gates
}

# Low-voltage diode loop of one side of the buffer: the units on drain net
# d<side> whose gate the code switches in move onto brk, closed for DC to
# g<side>. The loop runs from the units' gate through their drain and the
# level-shift follower back to the gate line; the output legs and every
# copy stay on the line as its load. The broken cell is a copy named
# buffer_lb, so that only the instance under test is opened. An extracted
# buffer has a device a finger, in either order of drain and source, so
# the units are counted by width, in widths of the core unit on g<side>.
proc break_units {text side code} {
    set rail [dict get {n vss p vdd} $side]
    set lines [split [string map [list "\n+" " "] $text] "\n"]
    lassign [subckt_span $lines buffer] start stop
    set copy [lrange $lines $start $stop]
    lset copy 0 [regsub -nocase {^(\s*\.subckt\s+)buffer\M} [lindex $copy 0] {\1buffer_lb}]
    set gates [unit_gates $side $code]
    set hits {}
    set width 0.0
    set core 0.0
    for {set i 1} {$i < [llength $copy] - 1} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $copy $i]]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
                || ![string match -nocase *mos [lindex $words 5]]} {
            continue
        }
        lassign $words name d g s
        if {$g in $gates && [lsort [list $d $s]] eq [lsort [list d$side $rail]]} {
            lappend hits $i
            set w [device_width $words]
            set width [expr {$width + $w}]
            if {$g eq "g$side"} {
                set core [expr {$core + $w}]
            }
        }
    }
    set want [expr {1 + ($code & 1) + ($code & 2 ? 2 : 0)}]
    set units [expr {$core > 0 ? $width / $core : 0}]
    if {abs($units - $want) > 1e-6} {
        error "buffer: [format %.3g $units] core units on d$side for gates $gates"
    }
    return "$text\n[move_gates $copy [expr {[llength $copy] - 1}] $hits g$side]\n"
}

# Width of a MOS instance line in metres, from its w= parameter.
proc device_width {words} {
    foreach word $words {
        if {[regexp -nocase {^w=([0-9.eE+-]+)(u|n|p|m)?$} $word -> value unit]} {
            return [expr {$value * [dict get {"" 1 u 1e-6 n 1e-9 p 1e-12 m 1e-3} [string tolower $unit]]}]
        }
    }
    error "no width in: [join $words]"
}

# Top level with one buffer instance moved onto the broken copy.
proc retarget_top {text instance} {
    set out {}
    set found 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq $instance && [string tolower [lindex $words end]] eq "buffer"} {
            set line "[join [lrange $words 0 end-1] " "] buffer_lb"
            incr found
        }
        lappend out $line
    }
    if {$found != 1} {
        error "top level has $found instances $instance of buffer"
    }
    join $out "\n"
}

proc device_by_nets {text cell drain gate source} {
    lassign [find_devices $text $cell $drain $gate $source] lines stop hits
    string tolower [lindex [regexp -all -inline {\S+} [lindex $lines [lindex $hits 0]]] 0]
}

proc deck_head {title cells {top ""}} {
    global header root
    if {$top eq ""} {
        set top $root/cells/vinpowertrip.spice
    }
    list "* vinpowertrip $title" ".include $header" ".include $cells" \
        ".include $top" ".include $root/benches/dc_sources.inc" \
        ".include $root/benches/fixture.inc"
}

# ngspice notes go to a file of their own, so that they never split an
# echoed figure in the log
proc run_ngspice {path log} {
    if {[catch {exec ngspice -b $path > $log 2> $log.notes} message]} {
        error "ngspice failed on [file tail $path]: $message"
    }
}

# Deck text for one loop break: an op (flag level echoed) and an ac at each
# point {name ix iy}, inputs in amperes, with every node shunted by shunt
# ohms. Each ac result is written to dir/loop_NAME.txt, and the plots are
# destroyed after each point, so that a point whose ac fails writes nothing
# rather than the last one's data. Points not in wanted only take their op,
# as steps of the path to the next one.
proc plane_deck {title cells instance gatenet points dir top linenode shunt wanted} {
    if {$linenode eq ""} {
        set linenode $instance.$gatenet
    }
    set lines [deck_head $title $cells $top]
    lappend lines ".control" "option rshunt=$shunt"
    foreach point $points {
        lassign $point name ix iy
        lappend lines "alter iix dc = $ix" "alter iiy dc = $iy" "op"
        if {$name ni $wanted} {
            lappend lines "destroy all"
            continue
        }
        lappend lines "let flag_level = v(flag)" "echo \"flag_$name = \$&flag_level\"" "destroy all" \
            "ac dec 40 1k 1g" \
            "let loopgain = -v($linenode) / v($instance.brk)" \
            "wrdata [file join $dir loop_$name.txt] real(loopgain) imag(loopgain)" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines "\n"]\n
}

# Loop gain table {f re - im} of one point; the ac sweep must be whole.
proc gain_table {dir name} {
    set table [read_table [file join $dir loop_$name.txt] 4]
    if {[llength $table] != 241} {
        error "loop_$name.txt holds [llength $table] of 241 frequencies"
    }
    return $table
}

# Flag level at each point from the deck's log; a point without one is left out.
proc flag_levels {log} {
    set levels [dict create]
    foreach line [split [slurp $log] "\n"] {
        if {[regexp {^flag_(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set levels $name $value
        }
    }
    return $levels
}

# A point is whole when its op echoed a flag level, on the side that its
# product asks for where it asks for one (want 0 or 1, or - for either), and
# its ac wrote every frequency. Where a side is asked, the loop must also
# have a gain above 1 at the lowest frequency (a dead loop has none); the
# comparator's loop is open by design in its high state.
proc point_whole {levels name want vdd} {
    global rundir
    if {![dict exists $levels $name] || ![string is double -strict [dict get $levels $name]]} {
        return 0
    }
    if {$want ne "-" && ([dict get $levels $name] > $vdd / 2) != $want} {
        return 0
    }
    set path [file join $rundir loop_$name.txt]
    if {![file exists $path] || [catch {gain_table $rundir $name} table]} {
        return 0
    }
    if {$want ne "-" && [catch {margin_of $table}]} {
        return 0
    }
    return 1
}

# Newton finds no operating point, or one of the block's unstable equilibria
# (Design failures, F59, F60 and F90), at a few points of a few decks at ff,
# -40 C, 3.6 V, and which points it misses moves with the shunt on every node.
# So the points still missing are run again on the same path with the next
# shunt, and a point missing after the last one fails the bench.
set shunts {1e10 1e12 1e11}

proc run_plane {loop cells instance gatenet points {top ""} {linenode ""} {wants {}}} {
    global rundir header shunts
    set vdd [vdd_of $header]
    set names {}
    foreach point $points {
        set name [lindex $point 0]
        lappend names $name
        file delete [file join $rundir loop_$name.txt]
    }
    if {$wants eq ""} {
        set wants [lrepeat [llength $names] -]
    }
    set missing $names
    set levels [dict create]
    set attempt 0
    foreach shunt $shunts {
        incr attempt
        set suffix [expr {$attempt == 1 ? "" : "_$attempt"}]
        set path [file join $rundir loop_$loop$suffix.sp]
        set last [lsearch -exact $names [lindex $missing end]]
        spit $path [plane_deck "loop gain, $loop" $cells $instance $gatenet [lrange $points 0 $last] \
            $rundir $top $linenode $shunt $missing]
        set log [file join $rundir loop_$loop$suffix.log]
        run_ngspice $path $log
        set found [flag_levels $log]
        set still {}
        foreach name $missing {
            if {[point_whole $found $name [lindex $wants [lsearch -exact $names $name]] $vdd]} {
                dict set levels $name [dict get $found $name]
            } else {
                file delete [file join $rundir loop_$name.txt]
                lappend still $name
            }
        }
        set missing $still
        if {[llength $missing] == 0} {
            break
        }
        puts "loop_$loop: [llength $missing] points again with the next shunt: $missing"
    }
    if {[llength $missing] > 0} {
        error "no operating point at [join $missing {, }] in loop_$loop after [llength $shunts] shunts"
    }
    return $levels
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

# Nine plane points {name ix iy}, each input at -FS, 0 and +FS.
# The points run in a spiral out of zero input, one step of one input at a
# time, because each operating point starts from the one before it; a cold
# start at (-FS, -FS) found the sum loop dead at ff, -40 C, 3.6 V.
proc plane_points {loop fs} {
    set points {}
    foreach {xtag x ytag y} {zero 0 zero 0  plus 1 zero 0  plus 1 plus 1  zero 0 plus 1
                             minus -1 plus 1  minus -1 zero 0  minus -1 minus -1
                             zero 0 minus -1  plus 1 minus -1} {
        lappend points [list ${loop}_ix_${xtag}_iy_$ytag [expr {$x * $fs}] [expr {$y * $fs}]]
    }
    return $points
}

# Plane points with tag in front of their names, and the flag each asks
# for: high where the product is +FS squared, low elsewhere.
proc tagged_points {loop fs tag} {
    set points {}
    set wants {}
    foreach point [plane_points $loop $fs] {
        lassign $point name ix iy
        lappend points [list $tag$name $ix $iy]
        lappend wants [expr {$ix * $iy > 0 ? 1 : 0}]
    }
    list $points $wants
}

# Least margin over the figures {name margin}, with its point.
proc least_margin {figures} {
    if {[llength $figures] == 0} {
        error "no loop margin to judge"
    }
    set least [worst_min [dict values $figures]]
    foreach {name value} $figures {
        if {$value == $least} {
            return [list $least $name]
        }
    }
}

# Comparator margin of one state: a loop whose gain stays below 1 at every
# frequency cannot ring, so it is reported by its peak gain alone.
proc comparator_figures {table state} {
    set peak [peak_gain $table]
    set lines [list [format "comparator_%s_peak_loop_gain = %.4g" $state $peak]]
    if {$peak < 1.0} {
        lappend lines "comparator_${state}_loop_closed = 0"
        return [list $lines {}]
    }
    set pm [margin_of $table]
    lappend lines "comparator_${state}_loop_closed = 1" [format "pm_comparator_%s_deg = %.2f" $state $pm]
    list $lines [list comparator_$state $pm]
}

# The header of the corner with another supply and temperature
proc condition_header {text vdd temp} {
    foreach {pattern line} [list {^\.temp \S+$} ".temp $temp" {^\.param vdd=\S+$} ".param vdd=$vdd"] {
        if {[regsub -line -all $pattern $text $line text] != 1} {
            error "the header holds no single line matching $pattern"
        }
    }
    return $text
}

# Phase margins {name degrees} of the s2 servo of each squarer over the input
# plane and of the comparator's input loop, with the header in force; names
# and files carry tag in front.
proc loop_figures {source fs tag} {
    global rundir header code root
    set figures {}

    # s2 servo of each squarer, broken at the s2 feed gate
    foreach {loop s2 f2} {sum s2s f2s difference s2d f2d} {
        set cells [file join $rundir cells_$loop.spice]
        spit $cells [break_gate $source squarer_pair $s2 $f2 vdd]
        lassign [tagged_points $loop $fs $tag] points wants
        run_plane $tag$loop $cells xdut.xsq $f2 $points "" "" $wants
        foreach point $points {
            set name [lindex $point 0]
            set pm [margin_of [gain_table $rundir $name]]
            puts [format "pm_%s_deg = %.2f" $name $pm]
            lappend figures $name $pm
        }
    }

    # low-voltage diode of each side of each buffer, broken at the gates of
    # the core units in use; the loop gain is read on the unit gate line,
    # a port of the buffer, by its top-level net
    set code_int [expr {int(round($code))}]
    foreach {inst side_tag} {xbx x xby y} {
        foreach side {n p} {
            set loop buffer_${side_tag}_$side
            set cells [file join $rundir cells_$loop.spice]
            set top [file join $rundir top_$loop.spice]
            spit $cells [break_units $source $side $code_int]
            spit $top [retarget_top [slurp [file join $root cells vinpowertrip.spice]] $inst]
            lassign [tagged_points $loop $fs $tag] points wants
            run_plane $tag$loop $cells xdut.$inst g$side $points $top xdut.g$side$side_tag $wants
            foreach point $points {
                set name [lindex $point 0]
                set pm [margin_of [gain_table $rundir $name]]
                puts [format "pm_%s_deg = %.2f" $name $pm]
                lappend figures $name $pm
            }
        }
    }

    # comparator input loop, Iy at FS and the product 15 % of FS either side
    # of the trip point, so the flag is low in one and high in the other
    set cells [file join $rundir cells_comparator.spice]
    spit $cells [break_followers $source]
    set points [list [list ${tag}comparator_low [expr {0.35 * $fs}] $fs] \
        [list ${tag}comparator_high [expr {0.65 * $fs}] $fs]]
    set levels [run_plane ${tag}comparator $cells xdut.xcmp a $points]
    set vdd [vdd_of $header]
    foreach {state want} {low 0 high 1} {
        set level [dict get $levels ${tag}comparator_$state]
        if {($level > $vdd / 2) != $want} {
            error "flag at $level V where the comparator should be $state"
        }
        lassign [comparator_figures [gain_table $rundir ${tag}comparator_$state] $tag$state] lines pair
        puts [join $lines "\n"]
        lappend figures {*}$pair
    }
    return $figures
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
    set fs [expr {(1 + $code) * 10e-6}]

    # The fast process runs its loops at -40 C, 3.6 V as well, where the
    # drawn core kept the least margin of the fast crossings.
    set corner_header $header
    set figures [loop_figures $source $fs ""]
    puts [format "phase_margin_corner_deg = %.2f" [lindex [least_margin $figures] 0]]
    if {[need_env SIGNOFF_PROCESS] eq "ff"} {
        set header [file join $rundir header_cold_high.spice]
        spit $header [condition_header [slurp $corner_header] 3.6 -40]
        set cold [loop_figures $source $fs cold_high_]
        puts [format "phase_margin_cold_high_deg = %.2f" [lindex [least_margin $cold] 0]]
        lappend figures {*}$cold
        set header $corner_header
    }

    lassign [least_margin $figures] least where
    puts [format "phase_margin_deg = %.2f" $least]
    puts stderr "least margin at $where"

    # saturation margin of each M3 at x = +2 IB and -2 IB
    set probes {}
    foreach {loop d3 s2} {sum d3s s2s difference d3d s2d} {
        set device [device_by_nets $source squarer_pair $d3 g1 $s2]
        lappend probes $loop "@n.xdut.xsq.$device.nsg13_hv_pmos"
    }
    set lines [deck_head "M3 saturation margin" $netlist]
    lappend lines ".control"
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

# supply of the corner, from the header's vdd parameter
proc vdd_of {header} {
    if {![regexp -line {^\.param vdd=(\S+)$} [slurp $header] -> vdd]} {
        error "no vdd parameter in [file tail $header]"
    }
    return $vdd
}

if {[file tail $argv0] eq "loop.tcl"} {
    main
}
