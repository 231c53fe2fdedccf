#!/usr/bin/env tclsh
# Model bench: fits the Verilog-A model to the block at one corner and compares them.

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools files.tcl]
source [file join $here .. tools measure.tcl]
source [file join $here .. tools fit.tcl]
namespace import ::vptmeasure::* ::vptfit::*

# pmon carries a fifth of the product
set pmon_scale 5.0
# k Ihys of the model's decision, the same at every corner
set loop_gain 40.0
set fit_passes 3

# trip sweeps: step counter to Ix in full scales, fine near each crossing
set forward_map {5 0.0 81 0.38 561 0.62 637 1.0}
set reverse_map {5 1.0 93 0.56 573 0.32 597 0.2}

# Trips at other references, Iy at that reference's full scale and Ix in
# 0.2 % steps up to 75 %, because the crossing can lie anywhere below the
# limit there
set check_map {5 0.0 380 0.75}
set check_irefs {5e-6 3e-6}
set table_irefs {2e-6 3e-6 5e-6 7e-6 10e-6 12e-6}

# DC sweeps of the reference pin from the fixture's 10 uA down to 0.5 uA,
# with zero inputs and with Ix at a quarter of the pin current's full scale
# and Iy at all of it, and a coarse one down to 3 uA with Ix at half, for
# the product's gain at the trip point. Inputs are {Ix Iy} in full scales.
set pin_step 25e-9
set pin_stop 9.5e-6
set pin_sweeps {zero {0 0} fraction {0.25 1} gain {0.5 1}}
set gain_step 250e-9
set gain_stop 7e-6

# SPICE number with an optional scale suffix (20meg, 1p, 10u)
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        error "not a SPICE number: \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Value of a two-terminal element of the fixture, such as "rix ix 0 20meg".
proc fixture_value {text name} {
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            if {[llength $words] != 4} {
                error "fixture line of $name is not \"name node node value\": $line"
            }
            return [spice_number [lindex $words 3]]
        }
    }
    error "no element $name in the fixture"
}

# Figure "name = value" echoed by a deck, as a number.
proc echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" [slurp $log] -> value]
            || ![string is double -strict $value]} {
        error "no number for $name in [file tail $log]"
    }
    return $value
}

# A singular matrix or a failed stepping on the way is not fatal where a
# later stepping or the transient operating point converges; ngspice says
# aborted where none does.
proc check_log {text deck} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
}

# ngspice notes go to a file of their own, so that they never split an
# echoed figure in the log. Every file the deck writes is removed first,
# so that a run that stops early leaves nothing stale behind.
proc run_ngspice {path outputs} {
    foreach output $outputs {
        file delete $output
    }
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2> $log.notes} message]} {
        error "ngspice failed on [file tail $path]: $message"
    }
    check_log "[slurp $log]\n[slurp $log.notes]" [file tail $path]
    foreach output $outputs {
        if {![file exists $output]} {
            error "ngspice wrote no [file tail $output] from [file tail $path]"
        }
    }
    return $log
}

# Deck heads: the block on transistors, or the model behind the same fixture
proc block_head {title} {
    global header netlist root
    list "* vinpowertrip $title" ".include $header" ".include $netlist" \
        ".include $root/cells/vinpowertrip.spice" ".include $root/benches/fixture.inc"
}

proc model_head {title} {
    global header rundir root
    list "* vinpowertrip model, $title" ".include $header" \
        ".include [file join $rundir model_card.spice]" ".include $root/benches/fixture.inc"
}

proc model_control {} {
    global rundir
    list ".control" "pre_osdi [file join $rundir vinpowertrip.osdi]"
}

proc step_pwl {map} {
    set pairs {}
    foreach {step value} $map {
        lappend pairs $step $value
    }
    format "pwl(v(step), %s)" [join $pairs ", "]
}

# Four-quadrant sweep as one step counter: five settling steps at zero
# input, four steps out to (-FS, -FS), then the 9 x 9 grid row by row, Ix
# going up in one row and down in the next, so that no step jumps across
# the plane (a nested dc sweep jumped back from +FS to -FS on every row
# and cost ten times as much).
set sweep_start 8
proc sweep_map {axis} {
    global sweep_start
    set map {0 0.0 4 0.0}
    for {set row 0} {$row < 9} {incr row} {
        set first [expr {$sweep_start + 9 * $row}]
        set y [expr {$row / 4.0 - 1.0}]
        if {$row % 2 == 0} {
            set xs {-1.0 1.0}
        } else {
            set xs {1.0 -1.0}
        }
        if {$axis eq "x"} {
            lappend map $first [lindex $xs 0] [expr {$first + 8}] [lindex $xs 1]
        } else {
            lappend map $first $y [expr {$first + 8}] $y
        }
    }
    return $map
}

# Sources of the DC decks, each analysis switched on by its own enable.
# Every Ix and Iy source of a trip scales with v(scale), the reference
# over the fixture's, and the pin sweeps' inputs follow the pin current.
proc dc_sources {} {
    global forward_map reverse_map check_map iref_set
    set nominal [format %g $iref_set]
    list ".options method=gear reltol=1e-4 itl1=500 itl2=200" \
        ".param strap_rise = 10n" ".param fs = {(1 + code) * 10u}" \
        "vdd vdd 0 {vdd}" "iix 0 ix dc 0 ac 1u" "iiy 0 iy dc 0" \
        "vstep step 0 0" "vscale scale 0 1" \
        "vens ens 0 0" "bsweepx 0 swx i = {fs} * v(ens) * [step_pwl [sweep_map x]]" "vsweepx swx ix 0" \
        "bsweepy 0 swy i = {fs} * v(ens) * [step_pwl [sweep_map y]]" "vsweepy swy iy 0" \
        "veny eny 0 0" "bfull 0 iy i = {fs} * v(scale) * v(eny)" \
        "venf enf 0 0" "bforward 0 fwd i = {fs} * v(scale) * v(enf) * [step_pwl $forward_map]" "vforward fwd ix 0" \
        "venr enr 0 0" "breverse 0 rev i = {fs} * v(scale) * v(enr) * [step_pwl $reverse_map]" "vreverse rev ix 0" \
        "venc enc 0 0" "bcheck 0 chk i = {fs} * v(scale) * v(enc) * [step_pwl $check_map]" "vcheck chk ix 0" \
        "vtake take 0 0" "btake iref 0 i = v(take)" \
        "venpx enpx 0 0" "bpinx 0 pnx i = {fs} * v(enpx) * (1 - v(take) / $nominal)" "vpinx pnx ix 0" \
        "venpy enpy 0 0" "bpiny 0 pny i = {fs} * v(enpy) * (1 - v(take) / $nominal)" "vpiny pny iy 0"
}

# Analyses of the DC decks, as control lines

proc grid_lines {prefix} {
    list "alter vens dc = 1" "dc vstep 0 [lindex [sweep_map x] end-1] 1" \
        "wrdata ${prefix}_sweep.txt i(vsweepx) i(vsweepy) v(ix) v(iy) i(vpmon) i(vdd) v(iref)" \
        "alter vens dc = 0"
}

proc trip_lines {prefix directions} {
    global forward_map reverse_map
    set lines [list "alter veny dc = 1"]
    if {"forward" in $directions} {
        lappend lines "alter venf dc = 1" "dc vstep 0 [lindex $forward_map end-1] 1" \
            "wrdata ${prefix}_forward.txt i(vforward) v(flag) v(ix) v(iy)" "alter venf dc = 0"
    }
    if {"reverse" in $directions} {
        lappend lines "alter venr dc = 1" "dc vstep 0 [lindex $reverse_map end-1] 1" \
            "wrdata ${prefix}_reverse.txt i(vreverse) v(flag) v(ix) v(iy)" "alter venr dc = 0"
    }
    lappend lines "alter veny dc = 0"
}

proc ac_lines {prefix} {
    list "alter veny dc = 1" "ac dec 40 10k 1g" "let gain = mag(i(vpmon))" \
        "wrdata ${prefix}_bandwidth.txt gain" "alter veny dc = 0"
}

proc check_label {iref} {
    format %g [expr {$iref * 1e6}]
}

proc check_lines {prefix iref} {
    global check_map iref_set
    list "alter iiref dc = $iref" "alter vscale dc = [expr {$iref / $iref_set}]" \
        "alter veny dc = 1" "alter venc dc = 1" "dc vstep 0 [lindex $check_map end-1] 1" \
        "wrdata ${prefix}_check_[check_label $iref].txt i(vcheck) v(flag) v(ix) v(iy)" \
        "alter venc dc = 0" "alter veny dc = 0" "alter vscale dc = 1" "alter iiref dc = $iref_set"
}

proc pin_lines {prefix name extra} {
    global pin_step pin_stop pin_sweeps gain_step gain_stop
    lassign [dict get $pin_sweeps $name] x y
    if {$name eq "gain"} {
        set sweep "dc vtake 0 $gain_stop $gain_step"
    } else {
        set sweep "dc vtake 0 $pin_stop $pin_step"
    }
    list "alter venpx dc = $x" "alter venpy dc = $y" $sweep \
        "wrdata ${prefix}_pin_$name.txt v(flag) v(iref) i(vpmon) i(vpinx) v(ix) i(vpiny) v(iy) $extra" \
        "alter venpx dc = 0" "alter venpy dc = 0"
}

# A new code needs reset, which also puts every alter back.
proc code_lines {code} {
    list "alterparam code = $code" "reset"
}

# Flag with the pin open, at full-scale inputs (the last point of the grid)
# and at zero, and with 3 uA on the pin and the same inputs, which are then
# 3.3 times the full scale of that reference
proc open_lines {} {
    global iref_set
    list "alter iiref dc = 0" "alter vens dc = 1" "alter vstep dc = [lindex [sweep_map x] end-1]" "op" \
        "let open_full = v(flag)" "echo \"open_full_flag = \$&open_full\"" \
        "alter iiref dc = 3u" "op" "let low_full = v(flag)" "echo \"low_full_flag = \$&low_full\"" \
        "alter iiref dc = 0" "alter vens dc = 0" "alter vstep dc = 0" "op" \
        "let open_zero = v(flag)" "echo \"open_zero_flag = \$&open_zero\"" \
        "alter iiref dc = $iref_set"
}

proc dc_deck {head control analyses} {
    set lines [concat $head [dc_sources] $control $analyses]
    lappend lines ".endc" ".end"
    return [join $lines "\n"]\n
}

# Delay deck as in the delay bench: supply ramp, then a 30 % to 70 % step
proc delay_deck {head control prefix} {
    set lines $head
    lappend lines ".options method=gear reltol=1e-4" ".param strap_rise = 10u" \
        ".param fs = {(1 + code) * 10u}" "vdd vdd 0 pwl(0 0 10u {vdd})" \
        "iix 0 ix pwl(0 0 10u {0.3 * fs} 15u {0.3 * fs} 15.01u {0.7 * fs})" \
        "iiy 0 iy pwl(0 0 10u {fs})" ".save v(flag)"
    lappend lines {*}$control "tran 5n 17u" "wrdata ${prefix}_delay.txt v(flag)" ".endc" ".end"
    return [join $lines "\n"]\n
}

# THD deck: full-scale 100 kHz sine on Ix, Iy at full scale, pmon read
proc thd_deck {head control prefix} {
    set lines $head
    lappend lines ".options method=gear reltol=1e-4" ".param strap_rise = 10n" \
        ".param fs = {(1 + code) * 10u}" "vdd vdd 0 {vdd}" \
        "iix 0 ix sin(0 {fs} 100k)" "iiy 0 iy dc {fs}" ".save i(vpmon)"
    lappend lines {*}$control "tran 10n 30u 0 10n" "wrdata ${prefix}_thd.txt i(vpmon)" ".endc" ".end"
    return [join $lines "\n"]\n
}

# Readers of the decks' files

# sweep: step Ix step Iy step v(ix) step v(iy) step i(vpmon) step i(vdd)
# step v(iref), with the steps before the grid dropped; returns {ix iy vx
# vy pmon} for the 81 points of the grid in order, Ix inner and Iy outer
proc read_sweep {path fs} {
    set grid [dict create]
    foreach row [read_table $path 14] {
        lassign $row step ix - iy - vx - vy - pmon
        if {$step < $::sweep_start} {
            continue
        }
        set column [expr {round(4.0 * $ix / $fs) + 4}]
        set line [expr {round(4.0 * $iy / $fs) + 4}]
        if {abs($ix - $fs * ($column - 4) / 4.0) > 1e-3 * $fs
                || abs($iy - $fs * ($line - 4) / 4.0) > 1e-3 * $fs
                || $column < 0 || $column > 8 || $line < 0 || $line > 8} {
            error "[file tail $path] step $step is off the grid: Ix $ix, Iy $iy"
        }
        dict set grid [expr {9 * $line + $column}] [list $ix $iy $vx $vy $pmon]
    }
    if {[dict size $grid] != 81} {
        error "[file tail $path] holds [dict size $grid] of 81 grid points"
    }
    set points {}
    for {set n 0} {$n < 81} {incr n} {
        lappend points [dict get $grid $n]
    }
    return $points
}

# Supply current and reference pin voltage at the sweep's first step,
# where both inputs are zero
proc read_start {path} {
    set row [lindex [read_table $path 14] 0]
    if {[lindex $row 0] != 0} {
        error "[file tail $path] does not start at step 0"
    }
    list [expr {-[lindex $row 11]}] [lindex $row 13]
}

# trip sweep: step Ix step flag step v(ix) step v(iy), settling steps
# dropped; returns the columns {ix flag vx vy}
proc read_trip {path map} {
    set rows {}
    foreach row [read_table $path 8] {
        if {[lindex $row 0] >= [lindex $map 0]} {
            lappend rows $row
        }
    }
    set last [lindex $map end-1]
    if {[llength $rows] == 0 || [lindex $rows end 0] != $last} {
        error "[file tail $path] stops before step $last"
    }
    list [column $rows 1] [column $rows 3] [column $rows 5] [column $rows 7]
}

# Crossing of one trip sweep, with the input pins' voltages there. The
# flag must cross vdd/2 once, the way direction says, and inside the
# sweep's fine steps (from map's second knot to its third).
proc trip_crossing {columns direction level fs map} {
    lassign $columns xs flags vxs vys
    set cross [crossings $xs $flags $level]
    if {[llength $cross] != 1 || [lindex $cross 0 1] ne $direction} {
        error "expected one $direction of the flag, found \"$cross\""
    }
    set x [lindex $cross 0 0]
    set pct [expr {100.0 * $x / $fs}]
    lassign [lrange $map 3 5] first - second
    set low [expr {100.0 * min($first, $second)}]
    set high [expr {100.0 * max($first, $second)}]
    if {$pct < $low || $pct > $high} {
        error [format "the %s crossing at %.2f %% lies outside the fine steps (%.0f %% to %.0f %%)" \
            $direction $pct $low $high]
    }
    list $x [interpolate $xs $vxs $x] [interpolate $xs $vys $x]
}

# Trip of a check sweep: where the flag rises, or the first Ix where it is
# already high at zero input and stays so (a reference low enough that the
# comparator raises the flag by itself). A flag that falls, or never rises,
# fails.
proc check_trip {columns level} {
    lassign $columns xs flags
    set cross [crossings $xs $flags $level]
    if {[lindex $flags 0] > $level} {
        if {[llength $cross] != 0} {
            error "the flag starts high and then crosses: \"$cross\""
        }
        return [lindex $xs 0]
    }
    if {[llength $cross] != 1 || [lindex $cross 0 1] ne "rise"} {
        error "expected one rise of the flag, found \"$cross\""
    }
    lindex $cross 0 0
}

# pin sweep: take-back, then flag, v(iref), i(vpmon), Ix, v(ix), Iy, v(iy)
# and any extra columns, each behind its own copy of the take-back. Returns
# rows of {pin flag vref pmon ix vx iy vy extra...}, the pin current being
# the fixture's source less the take-back and its Norton resistance.
proc read_pin {path columns} {
    global iref_set rn_ref
    set rows {}
    set previous Inf
    foreach row [read_table $path [expr {2 * $columns}]] {
        set values {}
        foreach {take value} $row {
            lappend values $value
        }
        set pin [expr {$iref_set - $take - [lindex $values 1] / $rn_ref}]
        if {$pin >= $previous} {
            error "[file tail $path]: the pin current does not fall at [format %.4g $pin]"
        }
        set previous $pin
        lappend rows [list $pin {*}$values]
    }
    if {[llength $rows] < 2} {
        error "[file tail $path] holds under two points"
    }
    return $rows
}

# Pin current at which column index rises through level as the pin
# current falls; it must rise exactly once and never fall.
proc pin_rise {rows index level} {
    set edges [crossings [column $rows 0] [column $rows $index] $level]
    if {[llength $edges] != 1 || [lindex $edges 0 1] ne "rise"} {
        set found [lmap edge $edges {format "%s at %.3f uA" [lindex $edge 1] [expr {[lindex $edge 0] * 1e6}]}]
        error "expected one rise as the pin current falls, found [llength $edges] edges: [join $found {, }]"
    }
    lindex $edges 0 0
}

proc read_delay {path level} {
    set table [read_table $path 2]
    delay_ns [column $table 0] [column $table 1] $level 15e-6
}

proc read_bandwidth {path} {
    set table [read_table $path 2]
    bw_hz [column $table 0] [column $table 1]
}

proc largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "cannot compare [llength $first] values with [llength $second]"
    }
    set differences {}
    foreach a $first b $second {
        lappend differences [expr {abs($a - $b)}]
    }
    worst_max $differences
}

# Block figures and model parameters

# Polynomial fit of a grid sweep, the inputs being the pin currents over
# full_scale, saturated as the model saturates them, and the product in
# units of ib. Returns the coefficients, the largest residual and the
# points {current voltage} of each input pin.
proc grid_fit {sweep full_scale ib} {
    global rn_x rn_y pmon_scale
    set points {}
    set pins_x {}
    set pins_y {}
    foreach point $sweep {
        lassign $point ix iy vx vy pmon
        set pin_x [expr {$ix - $vx / $rn_x}]
        set pin_y [expr {$iy - $vy / $rn_y}]
        lappend points [list [limited [expr {$pin_x / $full_scale}]] [limited [expr {$pin_y / $full_scale}]] \
            [expr {$pmon_scale * $pmon / $ib}]]
        lappend pins_x [list $pin_x $vx]
        lappend pins_y [list $pin_y $vy]
    }
    lassign [poly_fit $points] coefficients residual
    list $coefficients $residual $pins_x $pins_y
}

# The polynomial at the pin currents of sources ix and iy
proc product_at {coefficients ix vx iy vy full_scale} {
    global rn_x rn_y
    set u [limited [expr {($ix - $vx / $rn_x) / $full_scale}]]
    set v [limited [expr {($iy - $vy / $rn_y) / $full_scale}]]
    poly_eval $coefficients $u $v
}

# The polynomial at each row of a pin sweep, IB being the floored pin current
proc pin_products {rows coefficients code ib} {
    lmap row $rows {
        lassign $row pin - - - ix vx iy vy
        product_at $coefficients $ix $vx $iy $vy [expr {(1 + $code) * [floored $pin $ib]}]
    }
}

# Gain of the product against IB over the rows of a pin sweep, relative
# to the first row, as points {IB/ib gain}
proc pin_gains {rows products ib} {
    global pmon_scale
    set points {}
    foreach row $rows product $products {
        lassign $row pin - - pmon
        set scale [floored $pin $ib]
        set gain [expr {$pmon_scale * $pmon / $scale / $product}]
        if {![info exists first]} {
            set first $gain
        }
        lappend points [list [expr {$scale / $ib}] [expr {$gain / $first}]]
    }
    if {[llength $points] < 2} {
        error "under two points in the pin sweep"
    }
    return $points
}

# The leg's threshold and width, from its output in the pin sweep with
# zero inputs: the pin current where lowref crosses half of vdd, and the
# span from a quarter to three quarters over 1.0986, across which a tanh
# goes from -0.5 to 0.5
proc leg_fit {rows index vdd ib} {
    set half [pin_rise $rows $index [expr {$vdd / 2.0}]]
    set span [expr {[pin_rise $rows $index [expr {$vdd / 4.0}]] - [pin_rise $rows $index [expr {0.75 * $vdd}]]}]
    list $half [expr {max($span / 1.0986, 0.01 * $ib)}]
}

# Fitted parameters from the block's files: the polynomials from the grid
# sweeps at codes 3 and 0, the input pins from their voltages there, the
# decision from the trip crossings, and the reference pin, the product's
# gain against IB, the comparator's own rise and the reference-good leg
# from the pin sweeps. Returns a dict.
proc fit_block {prefix code vdd} {
    global loop_gain forward_map reverse_map iref_set rn_ref pin_step gain_stop

    lassign [read_start ${prefix}_sweep.txt] idd vref
    set ib [expr {$iref_set - $vref / $rn_ref}]
    set full_scale [expr {(1 + $code) * $ib}]
    set fs [expr {(1 + $code) * $iref_set}]

    lassign [grid_fit [read_sweep ${prefix}_sweep.txt $fs] $full_scale $ib] coefficients residual pins_x pins_y
    lassign [line_fit $pins_x] vin_x rin_x
    lassign [line_fit $pins_y] vin_y rin_y
    if {$rin_x <= 0 || $rin_y <= 0} {
        error "input resistance fitted to $rin_x and $rin_y ohm"
    }
    lassign [grid_fit [read_sweep ${prefix}_code0_sweep.txt $iref_set] $ib $ib] coefficients0 residual0

    # decision
    set level [expr {$vdd / 2.0}]
    set crossings {}
    foreach {direction name map} [list rise forward $forward_map fall reverse $reverse_map] {
        set columns [read_trip ${prefix}_$name.txt $map]
        lassign [trip_crossing $columns $direction $level $fs $map] x vx vy
        lappend crossings $x [expr {$ib * [product_at $coefficients $x $vx $fs $vy $full_scale]}]
    }
    lassign $crossings x_rise p_rise x_fall p_fall
    lassign [decision_fit $p_rise $p_fall $loop_gain] ilim ihys k
    set columns [read_trip ${prefix}_code0_forward.txt $forward_map]
    set x_rise0 [lindex [trip_crossing $columns rise $level $iref_set $forward_map] 0]

    # reference pin, the leg and the flag's rise with zero inputs
    set zero [read_pin ${prefix}_pin_zero.txt 8]
    set pins_ref {}
    foreach row $zero {
        lassign $row pin - vpin
        if {$pin >= $iref_set - $gain_stop} {
            lappend pins_ref [list $pin $vpin]
        }
    }
    lassign [line_fit $pins_ref] vin_ref rin_ref
    if {$rin_ref <= 0} {
        error "reference pin resistance fitted to $rin_ref ohm"
    }
    lassign [leg_fit $zero 8 $vdd $ib] igood wgood
    set rise_zero [pin_rise $zero 1 $level]

    # the product's gain against IB at the trip point, and the flag's rise
    # with a product of about a quarter
    set gain [read_pin ${prefix}_pin_gain.txt 7]
    set alpha [gain_fit [pin_gains $gain [pin_products $gain $coefficients $code $ib] $ib]]
    set fraction [read_pin ${prefix}_pin_fraction.txt 7]
    set products [pin_products $fraction $coefficients $code $ib]
    set rise_fraction [pin_rise $fraction 1 $level]

    # The comparator raises the flag by itself as IB falls where its rise
    # moves with the product; where both rises coincide the leg sets them
    # and the limit keeps its value.
    if {$rise_fraction - $rise_zero > 2 * $pin_step} {
        set p_zero [interpolate [column $zero 0] [pin_products $zero $coefficients $code $ib] $rise_zero]
        set p_fraction [interpolate [column $fraction 0] $products $rise_fraction]
        set scale_zero [floored $rise_zero $ib]
        set scale_fraction [floored $rise_fraction $ib]
        lassign [rise_fit $scale_zero [expr {$p_zero * ($scale_zero / $ib) ** -$alpha}] \
            $scale_fraction [expr {$p_fraction * ($scale_fraction / $ib) ** -$alpha}] \
            [expr {$ilim / $ib}] [expr {$p_rise / $ib}]] irise wrise
        # a rise sharper than this is a step to the model, and keeps the exponential finite
        set wrise [expr {max($wrise, 0.01 * $ib)}]
    } else {
        set irise 0.0
        set wrise [expr {0.01 * $ib}]
    }

    dict create ib $ib alpha $alpha coefficients $coefficients coefficients0 $coefficients0 \
        residual_pct [expr {100.0 * $residual}] residual0_pct [expr {100.0 * $residual0}] \
        rin_x $rin_x vin_x $vin_x rin_y $rin_y vin_y $vin_y rin_ref $rin_ref vin_ref $vin_ref \
        x_rise $x_rise x_fall $x_fall x_rise0 $x_rise0 ilim $ilim ihys $ihys k $k \
        irise $irise wrise $wrise igood $igood wgood $wgood \
        rise_zero $rise_zero rise_fraction $rise_fraction \
        idd $idd gdd [expr {$idd / $vdd}]
}

proc coefficient_names {prefix} {
    set names {}
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            lappend names $prefix$i$j
        }
    }
    return $names
}

proc model_card {parameters} {
    global pmon_scale
    set values [list pmon_ratio [expr {1.0 / $pmon_scale}]]
    foreach {prefix key} {c3_ coefficients c0_ coefficients0} {
        foreach name [coefficient_names $prefix] c [dict get $parameters $key] {
            lappend values $name $c
        }
    }
    foreach name {ib alpha rin_x vin_x rin_y vin_y rin_ref vin_ref ilim ihys k tau_p tau_s
            irise wrise igood wgood gdd} {
        lappend values $name [dict get $parameters $name]
    }
    set lines [list "* model card of this corner, written by benches/model.tcl" \
        ".subckt vinpowertrip vdd vss iref ix iy code1 code0 flag pmon" \
        "ndut vdd vss iref ix iy code1 code0 flag pmon vinpowertrip_fit" ".ends" \
        ".model vinpowertrip_fit vinpowertrip"]
    foreach {name value} $values {
        lappend lines [format "+ %s = %.10g" $name $value]
    }
    return [join $lines "\n"]\n
}

# Figures of the fitted parameters, in the units of the parameter table
proc parameter_figures {parameters} {
    set figures {}
    foreach {name key scale} {ilim_ua ilim 1e6 ihys_ua ihys 1e6 k_per_ua k 1e-6
            tau_p_ns tau_p 1e9 tau_s_ns tau_s 1e9 rin_x_kohm rin_x 1e-3 vin_x_v vin_x 1
            rin_y_kohm rin_y 1e-3 vin_y_v vin_y 1 rin_ref_kohm rin_ref 1e-3 vin_ref_v vin_ref 1
            ib_ua ib 1e6 alpha alpha 1 irise_ua irise 1e6 wrise_ua wrise 1e6
            igood_ua igood 1e6 wgood_ua wgood 1e6 idd_ua idd 1e6
            poly_residual_pct residual_pct 1 poly_residual_code0_pct residual0_pct 1} {
        lappend figures $name [expr {[dict get $parameters $key] * $scale}]
    }
    foreach {prefix key} {c3_ coefficients c0_ coefficients0} {
        foreach name [coefficient_names $prefix] c [dict get $parameters $key] {
            lappend figures $name $c
        }
    }
    return $figures
}

proc compile_model {} {
    global rundir root
    set osdi [file join $rundir vinpowertrip.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model vinpowertrip.va] -o $osdi 2>@1} message]
            || ![file exists $osdi]} {
        error "openvaf failed: $message"
    }
}

proc main {} {
    global header netlist rundir root here fit_passes forward_map reverse_map check_map \
        check_irefs table_irefs iref_set rn_x rn_y rn_ref pmon_scale
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set rundir [need_env SIGNOFF_DIR]
    set code [need_env SIGNOFF_CODE]
    set vdd [need_env SIGNOFF_VDD]
    set root [file dirname $here]
    if {![string is double -strict $code] || $code != 3} {
        error "SIGNOFF_CODE must be 3, because the bench fits codes 3 and 0 itself: $code"
    }
    set code 3
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set level [expr {$vdd / 2.0}]
    set fixture [slurp [file join $root benches fixture.inc]]
    set rn_x [fixture_value $fixture rix]
    set rn_y [fixture_value $fixture riy]
    set rn_ref [fixture_value $fixture rref]
    set iref_set [fixture_value $fixture iiref]
    set fs [expr {(1 + $code) * $iref_set}]

    # block runs
    set block [file join $rundir block]
    set analyses [concat [grid_lines $block] [trip_lines $block {forward reverse}] [ac_lines $block]]
    foreach iref $check_irefs {
        lappend analyses {*}[check_lines $block $iref]
    }
    lappend analyses {*}[pin_lines $block zero v(xdut.xcmp.lowref)] {*}[pin_lines $block fraction ""] \
        {*}[pin_lines $block gain ""] \
        {*}[code_lines 0] {*}[grid_lines ${block}_code0] {*}[trip_lines ${block}_code0 forward]
    set deck ${block}_dc.sp
    spit $deck [dc_deck [block_head "model fit, DC and AC"] .control $analyses]
    set outputs {}
    foreach name [concat sweep forward reverse bandwidth [lmap iref $check_irefs {list check_[check_label $iref]}] \
            pin_zero pin_fraction pin_gain code0_sweep code0_forward] {
        lappend outputs ${block}_$name.txt
    }
    run_ngspice $deck $outputs
    set deck ${block}_delay.sp
    spit $deck [delay_deck [block_head "model fit, trip delay"] .control $block]
    run_ngspice $deck [list ${block}_delay.txt]
    set bw_block [read_bandwidth ${block}_bandwidth.txt]
    set delay_block [read_delay ${block}_delay.txt $level]

    # static fit, then first guesses of the two time constants
    set parameters [fit_block $block $code $vdd]
    set rin [dict get $parameters rin_x]
    set input_pole [expr {1.0 / (2 * acos(-1.0) * ($rin * $rn_x / ($rin + $rn_x)) * [fixture_value $fixture cix])}]
    dict set parameters tau_p [tau_from_bw $bw_block $input_pole]
    dict set parameters tau_s [expr {$delay_block * 1e-9 / log(2.0)}]
    compile_model

    # model runs: each pass moves tau_p by the bandwidth ratio and tau_s by
    # the delay difference, since the flag crosses vdd/2 at s = 0, tau_s ln 2
    # after the decision saturates
    set model [file join $rundir model]
    set analyses [concat [grid_lines $model] [trip_lines $model {forward reverse}] [ac_lines $model]]
    for {set pass 0} {$pass <= $fit_passes} {incr pass} {
        spit [file join $rundir model_card.spice] [model_card $parameters]
        set deck ${model}_dc.sp
        spit $deck [dc_deck [model_head "DC and AC"] [model_control] $analyses]
        run_ngspice $deck [list ${model}_sweep.txt ${model}_forward.txt ${model}_reverse.txt ${model}_bandwidth.txt]
        set deck ${model}_delay.sp
        spit $deck [delay_deck [model_head "trip delay"] [model_control] $model]
        run_ngspice $deck [list ${model}_delay.txt]
        set bw_model [read_bandwidth ${model}_bandwidth.txt]
        set delay_model [read_delay ${model}_delay.txt $level]
        if {$pass == $fit_passes} {
            break
        }
        dict set parameters tau_p [expr {[dict get $parameters tau_p] * $bw_model / $bw_block}]
        set tau_s [dict get $parameters tau_s]
        dict set parameters tau_s [expr {max($tau_s + ($delay_block - $delay_model) * 1e-9 / log(2.0), $tau_s / 4)}]
    }
    foreach {what model_value block_value unit} [list bandwidth $bw_model $bw_block Hz delay $delay_model $delay_block ns] {
        if {abs($model_value / $block_value - 1) > 0.02} {
            error [format "the model's %s (%.4g %s) is still more than 2 %% from the block's (%.4g %s) after %d passes" \
                $what $model_value $unit $block_value $unit $fit_passes]
        }
    }

    # the model at the other references, at code 0 and with the pin open
    set analyses {}
    foreach iref $table_irefs {
        lappend analyses {*}[check_lines $model $iref]
    }
    lappend analyses {*}[pin_lines $model zero ""] {*}[pin_lines $model fraction ""] {*}[open_lines] \
        {*}[code_lines 0] {*}[grid_lines ${model}_code0] {*}[trip_lines ${model}_code0 forward]
    set deck ${model}_checks.sp
    spit $deck [dc_deck [model_head "references, pin and code 0"] [model_control] $analyses]
    set outputs {}
    foreach name [concat [lmap iref $table_irefs {list check_[check_label $iref]}] \
            pin_zero pin_fraction code0_sweep code0_forward] {
        lappend outputs ${model}_$name.txt
    }
    set log [run_ngspice $deck $outputs]
    foreach name {open_full_flag open_zero_flag low_full_flag} {
        set flag [echoed $log $name]
        if {$flag < 0.9 * $vdd} {
            error [format "the model's flag reads %.3f V (%s), not high" $flag $name]
        }
        lappend open_flags $flag
    }

    # comparison at code 3
    set block_sweep [read_sweep ${block}_sweep.txt $fs]
    set model_sweep [read_sweep ${model}_sweep.txt $fs]
    set worst [largest_difference [column $block_sweep 4] [column $model_sweep 4]]
    set model_forward [read_trip ${model}_forward.txt $forward_map]
    set model_reverse [read_trip ${model}_reverse.txt $reverse_map]
    set model_rise [lindex [trip_crossing $model_forward rise $level $fs $forward_map] 0]
    set model_fall [lindex [trip_crossing $model_reverse fall $level $fs $reverse_map] 0]
    set block_rise [dict get $parameters x_rise]
    set block_fall [dict get $parameters x_fall]

    # code 0
    set block_sweep [read_sweep ${block}_code0_sweep.txt $iref_set]
    set model_sweep [read_sweep ${model}_code0_sweep.txt $iref_set]
    set worst0 [largest_difference [column $block_sweep 4] [column $model_sweep 4]]
    set columns [read_trip ${model}_code0_forward.txt $forward_map]
    set model_rise0 [lindex [trip_crossing $columns rise $level $iref_set $forward_map] 0]
    set block_rise0 [dict get $parameters x_rise0]

    # other references, in % of each one's full scale
    set reference_figures {}
    set match_figures {}
    set matches [list [expr {100.0 * abs($model_rise0 - $block_rise0) / $iref_set}]]
    foreach iref $check_irefs {
        set label [check_label $iref]
        set scale [expr {(1 + $code) * $iref}]
        set block_trip [check_trip [read_trip ${block}_check_$label.txt $check_map] $level]
        set model_trip [check_trip [read_trip ${model}_check_$label.txt $check_map] $level]
        set match [expr {100.0 * abs($model_trip - $block_trip) / $scale}]
        lappend matches $match
        lappend reference_figures block_trip_iref${label}_pct [expr {100.0 * $block_trip / $scale}] \
            model_trip_iref${label}_pct [expr {100.0 * $model_trip / $scale}]
        lappend match_figures trip_match_iref${label}_pct $match
    }
    set table_figures {}
    foreach iref $table_irefs {
        set label [check_label $iref]
        set trip [check_trip [read_trip ${model}_check_$label.txt $check_map] $level]
        lappend table_figures model_iref${label}_trip_pct [expr {100.0 * $trip / ((1 + $code) * $iref)}]
    }
    set model_zero [read_pin ${model}_pin_zero.txt 7]
    set model_fraction [read_pin ${model}_pin_fraction.txt 7]

    # THD of the model
    set deck ${model}_thd.sp
    spit $deck [thd_deck [model_head "THD"] [model_control] $model]
    run_ngspice $deck [list ${model}_thd.txt]
    set table [read_table ${model}_thd.txt 2]
    set thd [thd_pct [column $table 0] [column $table 1] 100e3 10e-6]

    # figures
    set figures [list \
        block_trip_pct [expr {100.0 * $block_rise / $fs}] \
        model_trip_pct [expr {100.0 * $model_rise / $fs}] \
        block_hysteresis_pct [expr {100.0 * ($block_rise - $block_fall) / $fs}] \
        model_hysteresis_pct [expr {100.0 * ($model_rise - $model_fall) / $fs}] \
        block_bw_mhz [expr {$bw_block / 1e6}] model_bw_mhz [expr {$bw_model / 1e6}] \
        block_delay_ns $delay_block model_delay_ns $delay_model \
        model_product_error_pct [expr {100.0 * $pmon_scale * $worst / $iref_set}] \
        block_trip_code0_pct [expr {100.0 * $block_rise0 / $iref_set}] \
        model_trip_code0_pct [expr {100.0 * $model_rise0 / $iref_set}] \
        model_product_error_code0_pct [expr {100.0 * $pmon_scale * $worst0 / $iref_set}] \
        {*}$reference_figures \
        block_flag_rise_ua [expr {1e6 * [dict get $parameters rise_zero]}] \
        model_flag_rise_ua [expr {1e6 * [pin_rise $model_zero 1 $level]}] \
        block_flag_rise_fraction_ua [expr {1e6 * [dict get $parameters rise_fraction]}] \
        model_flag_rise_fraction_ua [expr {1e6 * [pin_rise $model_fraction 1 $level]}] \
        model_open_flag_v [tcl::mathfunc::min {*}$open_flags] \
        {*}$table_figures \
        {*}[parameter_figures $parameters] \
        trip_match_pct [expr {100.0 * abs($model_rise - $block_rise) / $fs}] \
        trip_match_code0_pct [lindex $matches 0] \
        {*}$match_figures \
        trip_match_worst_pct [worst_max $matches] \
        thd_pct $thd]
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    spit [file join $rundir parameters.txt] [join $lines "\n"]\n
    puts [join $lines "\n"]
}

if {[file tail $argv0] eq "model.tcl"} {
    main
}
