#!/usr/bin/env tclsh
# Model bench: fits the Verilog-A model to the block at one corner and compares them.

set here [file dirname [file normalize [info script]]]
source [file join $here files.tcl]
source [file join $here measure.tcl]
source [file join $here fit.tcl]
namespace import ::vptmeasure::* ::vptfit::*

set ib 10e-6
# pmon carries a fifth of the product
set pmon_scale 5.0
# k Ihys of the model's decision, the same at every corner
set loop_gain 40.0
set fit_passes 3

# trip sweeps: step counter to Ix in full scales, fine near each crossing
set forward_map {5 0.0 81 0.38 561 0.62 637 1.0}
set reverse_map {5 1.0 93 0.56 573 0.32 597 0.2}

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

# DC and AC deck: the four-quadrant sweep (block only), the trip sweeps in
# both directions as in the trip bench, and the bandwidth as in its bench.
proc dc_deck {head control prefix with_sweep} {
    global forward_map reverse_map
    set lines $head
    lappend lines ".options method=gear reltol=1e-4 itl1=500 itl2=200" \
        ".param strap_rise = 10n" ".param fs = {(1 + code) * 10u}" \
        "vdd vdd 0 {vdd}" "iix 0 ix dc 0 ac 1u" "iiy 0 iy dc 0" \
        "vstep step 0 0" \
        "vens ens 0 0" "bsweepx 0 swx i = {fs} * v(ens) * [step_pwl [sweep_map x]]" "vsweepx swx ix 0" \
        "bsweepy 0 swy i = {fs} * v(ens) * [step_pwl [sweep_map y]]" "vsweepy swy iy 0" \
        "venf enf 0 0" "bforward 0 fwd i = {fs} * v(enf) * [step_pwl $forward_map]" "vforward fwd ix 0" \
        "venr enr 0 0" "breverse 0 rev i = {fs} * v(enr) * [step_pwl $reverse_map]" "vreverse rev ix 0"
    lappend lines {*}$control "op" \
        "let idd = -i(vdd)" "echo \"idd_a = \$&idd\"" \
        "let vref = v(iref)" "echo \"iref_v = \$&vref\"" \
        "let fsv = (1 + v(ncode)) * 10u" "set fsv = \"\$&fsv\""
    if {$with_sweep} {
        lappend lines "alter vens dc = 1" "dc vstep 0 [lindex [sweep_map x] end-1] 1" \
            "wrdata ${prefix}_sweep.txt i(vsweepx) i(vsweepy) v(ix) v(iy) i(vpmon)" \
            "alter vens dc = 0"
    }
    lappend lines "alter iix dc = 0" "alter iiy dc = \$fsv" "alter venf dc = 1" \
        "dc vstep 0 [lindex $forward_map end-1] 1" \
        "wrdata ${prefix}_forward.txt i(vforward) v(flag) v(ix) v(iy)" \
        "alter venf dc = 0" "alter venr dc = 1" \
        "dc vstep 0 [lindex $reverse_map end-1] 1" \
        "wrdata ${prefix}_reverse.txt i(vreverse) v(flag) v(ix) v(iy)" \
        "alter venr dc = 0" \
        "ac dec 40 10k 1g" "let gain = mag(i(vpmon))" "wrdata ${prefix}_bandwidth.txt gain" \
        ".endc" ".end"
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

# sweep: step Ix step Iy step v(ix) step v(iy) step i(vpmon), with the
# steps before the grid dropped; returns {ix iy vx vy pmon} for the 81
# points of the grid in order, Ix inner and Iy outer
proc read_sweep {path fs} {
    set grid [dict create]
    foreach row [read_table $path 10] {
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

# delay: time v(flag); the 30 % to 70 % step is at 15 us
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

# Fitted parameters from the block's files: the polynomial from the sweep,
# the input pins from their voltages there, the decision from the trip
# crossings. Returns a dict.
proc fit_block {prefix fs vdd fixture idd vref} {
    global ib pmon_scale loop_gain forward_map reverse_map
    set rn_x [fixture_value $fixture rix]
    set rn_y [fixture_value $fixture riy]
    set rn_ref [fixture_value $fixture rref]
    set iref_set [fixture_value $fixture iiref]

    set sweep [read_sweep ${prefix}_sweep.txt $fs]
    set points {}
    set pins_x {}
    set pins_y {}
    foreach point $sweep {
        lassign $point ix iy vx vy pmon
        set pin_x [expr {$ix - $vx / $rn_x}]
        set pin_y [expr {$iy - $vy / $rn_y}]
        lappend points [list [expr {$pin_x / $fs}] [expr {$pin_y / $fs}] [expr {$pmon_scale * $pmon / $ib}]]
        lappend pins_x [list $pin_x $vx]
        lappend pins_y [list $pin_y $vy]
    }
    lassign [poly_fit $points] coefficients residual
    lassign [line_fit $pins_x] vin_x rin_x
    lassign [line_fit $pins_y] vin_y rin_y
    if {$rin_x <= 0 || $rin_y <= 0} {
        error "input resistance fitted to $rin_x and $rin_y ohm"
    }

    set level [expr {$vdd / 2.0}]
    set forward [read_trip ${prefix}_forward.txt $forward_map]
    set reverse [read_trip ${prefix}_reverse.txt $reverse_map]
    set crossings {}
    foreach {direction columns map} [list rise $forward $forward_map fall $reverse $reverse_map] {
        lassign [trip_crossing $columns $direction $level $fs $map] x vx vy
        set u [expr {($x - $vx / $rn_x) / $fs}]
        set v [expr {($fs - $vy / $rn_y) / $fs}]
        lappend crossings $x [expr {$ib * [poly_eval $coefficients $u $v]}]
    }
    lassign $crossings x_rise p_rise x_fall p_fall
    lassign [decision_fit $p_rise $p_fall $loop_gain] ilim ihys k

    # the reference pin gets a fixed 10 kohm, about a diode's 1/gm at IB
    set rin_ref 10e3
    set pin_ref [expr {$iref_set - $vref / $rn_ref}]

    dict create coefficients $coefficients residual_pct [expr {100.0 * $residual}] \
        rin_x $rin_x vin_x $vin_x rin_y $rin_y vin_y $vin_y \
        rin_ref $rin_ref vin_ref [expr {$vref - $rin_ref * $pin_ref}] \
        x_rise $x_rise x_fall $x_fall ilim $ilim ihys $ihys k $k \
        idd $idd gdd [expr {$idd / $vdd}] cin [fixture_value $fixture cix] rn_x $rn_x
}

proc model_card {parameters} {
    global ib pmon_scale
    set names {}
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            lappend names c$i$j
        }
    }
    set values [list ib $ib pmon_ratio [expr {1.0 / $pmon_scale}]]
    foreach name $names c [dict get $parameters coefficients] {
        lappend values $name $c
    }
    foreach name {rin_x vin_x rin_y vin_y rin_ref vin_ref ilim ihys k tau_p tau_s gdd} {
        lappend values $name [dict get $parameters $name]
    }
    set lines [list "* model card of this corner, written by tools/model.tcl" \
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
            rin_y_kohm rin_y 1e-3 vin_y_v vin_y 1 idd_ua idd 1e6 poly_residual_pct residual_pct 1} {
        lappend figures $name [expr {[dict get $parameters $key] * $scale}]
    }
    set index 0
    foreach c [dict get $parameters coefficients] {
        lappend figures [format "c%d%d" [expr {$index / 4}] [expr {$index % 4}]] $c
        incr index
    }
    return $figures
}

proc main {} {
    global header netlist rundir root here ib fit_passes forward_map reverse_map
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    set rundir [need_env SIGNOFF_DIR]
    set code [need_env SIGNOFF_CODE]
    set vdd [need_env SIGNOFF_VDD]
    set root [file dirname $here]
    if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 3} {
        error "SIGNOFF_CODE is not a code from 0 to 3: $code"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set fs [expr {(1 + round($code)) * $ib}]
    set level [expr {$vdd / 2.0}]
    set fixture [slurp [file join $root benches fixture.inc]]

    # block runs
    set block [file join $rundir block]
    set deck ${block}_dc.sp
    spit $deck [dc_deck [block_head "model fit, DC and AC"] .control $block 1]
    set log [run_ngspice $deck [list ${block}_sweep.txt ${block}_forward.txt ${block}_reverse.txt ${block}_bandwidth.txt]]
    set idd [echoed $log idd_a]
    set vref [echoed $log iref_v]
    set deck ${block}_delay.sp
    spit $deck [delay_deck [block_head "model fit, trip delay"] .control $block]
    run_ngspice $deck [list ${block}_delay.txt]
    set bw_block [read_bandwidth ${block}_bandwidth.txt]
    set delay_block [read_delay ${block}_delay.txt $level]

    # static fit, then first guesses of the two time constants
    set parameters [fit_block $block $fs $vdd $fixture $idd $vref]
    set rin [dict get $parameters rin_x]
    set rn [dict get $parameters rn_x]
    set input_pole [expr {1.0 / (2 * acos(-1.0) * ($rin * $rn / ($rin + $rn)) * [dict get $parameters cin])}]
    dict set parameters tau_p [tau_from_bw $bw_block $input_pole]
    dict set parameters tau_s [expr {$delay_block * 1e-9 / log(2.0)}]

    set osdi [file join $rundir vinpowertrip.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model vinpowertrip.va] -o $osdi 2>@1} message]
            || ![file exists $osdi]} {
        error "openvaf failed: $message"
    }

    # model runs: each pass moves tau_p by the bandwidth ratio and tau_s by
    # the delay difference, since the flag crosses vdd/2 at s = 0, tau_s ln 2
    # after the decision saturates
    set model [file join $rundir model]
    for {set pass 0} {$pass <= $fit_passes} {incr pass} {
        spit [file join $rundir model_card.spice] [model_card $parameters]
        set deck ${model}_dc.sp
        spit $deck [dc_deck [model_head "DC and AC"] [model_control] $model 1]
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

    # comparison at this code
    set block_sweep [read_sweep ${block}_sweep.txt $fs]
    set model_sweep [read_sweep ${model}_sweep.txt $fs]
    set worst [largest_difference [column $block_sweep 4] [column $model_sweep 4]]
    set model_forward [read_trip ${model}_forward.txt $forward_map]
    set model_reverse [read_trip ${model}_reverse.txt $reverse_map]
    set model_rise [lindex [trip_crossing $model_forward rise $level $fs $forward_map] 0]
    set model_fall [lindex [trip_crossing $model_reverse fall $level $fs $reverse_map] 0]
    set block_rise [dict get $parameters x_rise]
    set block_fall [dict get $parameters x_fall]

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
        model_product_error_pct [expr {100.0 * $::pmon_scale * $worst / $ib}] \
        {*}[parameter_figures $parameters] \
        trip_match_pct [expr {100.0 * abs($model_rise - $block_rise) / $fs}] \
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
