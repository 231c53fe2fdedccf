#!/usr/bin/env tclsh
# Datasheet of vinpowertrip, written from the reports of the last sign-off.

package require json
package require csv
package require sha256

namespace eval ::vptdatasheet {
    variable here [file dirname [file normalize [info script]]]
    variable ib 10e-6
    variable verdicts {PASS OPEN FAIL PARTIAL}
    variable model_figures {ilim_ua ihys_ua k_per_ua tau_p_ns tau_s_ns rin_x_kohm vin_x_v trip_match_pct thd_pct}
    variable code_change_figures {product_before_pct product_after_pct peak_product_pct
        overshoot_pct flag_pulses flag_pulse_ns}
}
source [file join $::vptdatasheet::here budget.tcl]

proc ::vptdatasheet::slurp {path what} {
    if {![file isfile $path] || [catch {open $path r} handle]} {
        error "cannot read the $what $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc ::vptdatasheet::require {dict path keys} {
    foreach key $keys {
        if {![dict exists $dict {*}$key]} {
            error "$path has no [join $key .]"
        }
    }
}

# report.json of one signoff run
proc ::vptdatasheet::read_report {path} {
    variable verdicts
    set text [slurp $path report]
    if {[string trim $text] eq "" || ![::json::validate $text]} {
        error "$path is not a readable JSON report"
    }
    set report [::json::json2dict $text]
    if {[catch {dict size $report}]} {
        error "$path does not hold a JSON object"
    }
    require $report $path {version name verdict inputs {checks spec items} {checks spec notes}}
    if {[dict get $report verdict] ni $verdicts} {
        error "$path has the verdict \"[dict get $report verdict]\""
    }
    foreach item [dict get $report checks spec items] {
        require $item "$path (an item of checks.spec)" {name status text}
    }
    return $report
}

# "typ code=3, 3sigma of 30 samples" -> {typ 3 3sigma}; the core's runs give
# the corner alone
proc ::vptdatasheet::parse_where {text} {
    if {![regexp {^([A-Za-z0-9_]+)(?: code=([0-9]+)(?:\.0)?)?(?:, (3sigma|sigma|mean|sigma/mean) of [0-9]+ samples)?$} \
            $text -> corner code statistic]} {
        error "cannot parse the run \"$text\""
    }
    list $corner $code $statistic
}

# values.csv: one figure a line, {row corner code statistic value unit netlist}
proc ::vptdatasheet::read_values {path} {
    set lines [split [string trimright [slurp $path "values table"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # csv::split takes an unclosed quote as text, so count them first
        if {[regexp -all {"} $line] % 2 || [catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "$path line $number: cannot parse \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![regexp {^[a-z0-9_]+$} $row] || ![string is double -strict $value]
                || $netlist ni {schematic layout configured}} {
            error "$path line $number: cannot parse \"$line\""
        }
        if {[catch {parse_where $where} parsed]} {
            error "$path line $number: $parsed"
        }
        lassign $parsed corner code statistic
        lappend values [dict create row $row corner $corner code $code statistic $statistic \
            value $value unit $unit netlist $netlist]
    }
    return $values
}

# table.md of the spec check: about -> {limit status}
proc ::vptdatasheet::read_table {path} {
    set lines [split [string trimright [slurp $path "row table"] \n] \n]
    if {[llength $lines] < 2 || ![string match "| Row | Limit |*" [lindex $lines 0]]} {
        error "$path does not start with the row table's header"
    }
    set table [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string map {\\| \x01} $line] |] {string trim [string map {\x01 |} $cell]}]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "$path: cannot parse \"$line\""
        }
        dict set table [lindex $cells 1] [dict create limit [lindex $cells 2] status [lindex $cells 8]]
    }
    return $table
}

# "at least 3, at most 8" -> {min 3 max 8}; a row without a bar reads
# "no limit"
proc ::vptdatasheet::parse_limit {text} {
    if {$text eq "no limit"} {
        return {}
    }
    if {[regexp {^at least (-?[0-9.eE+-]+), at most (-?[0-9.eE+-]+)$} $text -> low high]} {
        set limit [dict create min $low max $high]
    } elseif {[regexp {^at least (-?[0-9.eE+-]+)$} $text -> low]} {
        set limit [dict create min $low]
    } elseif {[regexp {^at most (-?[0-9.eE+-]+)$} $text -> high]} {
        set limit [dict create max $high]
    } else {
        error "cannot parse the limit \"$text\""
    }
    dict for {key value} $limit {
        if {![string is double -strict $value]} {
            error "cannot parse the limit \"$text\""
        }
    }
    return $limit
}

# Rows, benches and corners of a configuration and the files it includes.
# Only the keys the datasheet needs are read; a [[spec]] without a name or
# figure fails.
proc ::vptdatasheet::read_config {path} {
    set config [dict create rows {} benches {} corners {} drawn {}]
    read_config_into config $path
    return $config
}

proc ::vptdatasheet::read_config_into {configvar path} {
    upvar 1 $configvar config
    set section ""
    set entry {}
    foreach line [concat [split [slurp $path configuration] \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z_]+)\]\]?$} $line -> name]} {
            close_entry config $section $entry $path
            set section $name
            set entry [dict create]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            read_config_into config [string trim $value \"]
        } elseif {$key in {name figure about}} {
            if {![regexp {^"(.*)"$} $value -> text]} {
                error "$path: $key is not a plain string: $value"
            }
            dict set entry $key $text
        } elseif {$key eq "layout" && $section eq "cell"} {
            dict set entry layout 1
        } elseif {$key eq "stretch"} {
            dict set entry stretch [expr {$value eq "true"}]
        } elseif {$key eq "corners"} {
            dict set entry corners [regexp -all -inline {[A-Za-z0-9_]+} $value]
        }
    }
}

proc ::vptdatasheet::close_entry {configvar section entry path} {
    upvar 1 $configvar config
    switch -- $section {
        spec {
            if {![dict exists $entry name] || ![dict exists $entry figure]} {
                error "$path: a \[\[spec\]\] has no name or figure"
            }
            dict lappend config rows [dict merge {about "" stretch 0 corners {}} $entry]
        }
        bench {
            dict lappend config benches [dict get $entry name]
        }
        corner {
            dict lappend config corners [dict get $entry name]
        }
        cell {
            if {[dict exists $entry layout]} {
                dict lappend config drawn [dict get $entry name]
            }
        }
    }
}

# signoff/pending: {key reason} a line
proc ::vptdatasheet::read_pending {path} {
    set pending {}
    set number 0
    foreach line [split [slurp $path "pending list"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: cannot parse \"$line\""
        }
        lappend pending [list $key [string trim $reason]]
    }
    return $pending
}

proc ::vptdatasheet::pending_reason {pending design row} {
    foreach entry $pending {
        lassign $entry key reason
        if {[string match $key $design:spec:$row]} {
            return $reason
        }
    }
    return ""
}

# model, schematic or extracted, from the bench and the values.csv netlist.
# signoff calls a run schematic while any cell is, so a run with some cells
# drawn names those as extracted.
proc ::vptdatasheet::tag {bench netlist {drawn {}}} {
    if {$bench eq "model"} {
        return model
    }
    switch -- $netlist {
        schematic {
            if {[llength $drawn] > 0} {
                return "schematic, [join $drawn { and }] extracted"
            }
            return schematic
        }
        layout - configured {return extracted}
    }
    error "unknown netlist \"$netlist\""
}

proc ::vptdatasheet::fmt {value} {
    if {![string is double -strict $value]} {
        error "not a number: \"$value\""
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

# The worst of {value code} pairs against a one-sided limit: the largest
# under a max, the smallest over a min. Returns the pair.
proc ::vptdatasheet::worst {pairs limit} {
    if {[llength $pairs] == 0} {
        error "worst: no values"
    }
    if {[dict size $limit] != 1} {
        error "worst: only a one-sided limit has a single worst"
    }
    set sign [expr {[dict exists $limit max] ? 1 : -1}]
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {$sign * [lindex $pair 0] > $sign * [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# One table cell: the figure of a row at one corner
proc ::vptdatasheet::corner_cell {values limit} {
    set pairs [lmap value $values {list [dict get $value value] [dict get $value code]}]
    set numbers [lmap pair $pairs {lindex $pair 0}]
    set low [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    if {[dict size $limit] != 1} {
        if {$low == $high} {
            return [fmt $low]
        }
        return "[fmt $low] to [fmt $high]"
    }
    lassign [worst $pairs $limit] value code
    if {$low == $high || [llength [lsort -unique [lmap pair $pairs {lindex $pair 1}]]] < 2} {
        return [fmt $value]
    }
    return "[fmt $value] (code $code)"
}

proc ::vptdatasheet::values_of {run row} {
    lmap value [dict get $run values] {
        if {[dict get $value row] ne $row} continue
        set value
    }
}

# Rows of one run in the configuration's order, each with its cells per
# corner, tag, limit and status
proc ::vptdatasheet::rows_of {run} {
    set config [dict get $run config]
    set report [dict get $run report]
    set design [dict get $report name]
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set notes [dict get $report checks spec notes]
    set table [dict get $run table]
    set corners [dict get $config corners]
    set names [lmap row [dict get $config rows] {dict get $row name}]
    foreach value [dict get $run values] {
        if {[dict get $value row] ni $names} {
            error "values.csv has figures of row [dict get $value row], which the configuration does not list"
        }
        if {[dict get $value corner] ni $corners} {
            error "values.csv has figures at [dict get $value corner], which the configuration does not list"
        }
    }

    set out {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set about [expr {[dict get $row about] ne "" ? [dict get $row about] : $name}]
        if {![dict exists $table $about]} {
            error "the last sign-off's table has no row \"$about\" ($name); run make signoff again"
        }
        set limit [parse_limit [dict get $table $about limit]]
        set values [values_of $run $name]

        # status from the report, then the pending list
        if {[dict exists $items $name]} {
            set met [expr {[dict get $items $name status] eq "pass"}]
            set reason [dict get $items $name text]
        } elseif {[set note [lsearch -inline -glob $notes "stretch row $name, *"]] ne ""} {
            if {![regexp "^stretch row $name, (\[^:\]+): (.*)$" $note -> word reason]} {
                error "cannot parse the note \"$note\""
            }
            set met [string match met* $word]
            set reason "$word: $reason"
        } else {
            error "the report has neither an item nor a stretch note for row $name"
        }
        set open [pending_reason [dict get $run pending] $design $name]
        if {$open ne ""} {
            set reason "open in the pending list: $open. The report gives: $reason"
            set met 0
        }

        set cells {}
        foreach corner $corners {
            set here [lmap value $values {
                if {[dict get $value corner] ne $corner} continue
                set value
            }]
            if {[llength $here] > 0} {
                lappend cells [corner_cell $here $limit]
            } elseif {[llength [dict get $row corners]] > 0 && $corner ni [dict get $row corners]} {
                lappend cells "n/a"
            } elseif {$bench eq "model"} {
                lappend cells "model not in this run"
            } else {
                lappend cells "not measured"
            }
        }
        set drawn [dict get $config drawn]
        set tags [lsort -unique [lmap value $values {tag $bench [dict get $value netlist] $drawn}]]
        if {[llength $tags] == 0} {
            set tags [expr {$bench eq "model" ? "model" : "none"}]
        }
        set codes [lsort -unique -integer [lmap value $values {
            if {[dict get $value code] eq ""} continue
            dict get $value code
        }]]
        lappend out [dict create name $name bench $bench about $about stretch [dict get $row stretch] \
            limit [dict get $table $about limit] unit [unit_of $values] codes $codes cells $cells \
            tag [join $tags ", "] met $met reason $reason run [dict get $run key] \
            extracted_asked [string match "*(extracted)*" $about]]
    }
    return $out
}

proc ::vptdatasheet::unit_of {values} {
    set units [lsort -unique [lmap value $values {dict get $value unit}]]
    if {[llength $units] > 1} {
        error "one row with the units $units"
    }
    return [lindex $units 0]
}

# Every build/netlist input of a report must still hash as it did, because
# the budget and the code-change runs read those files.
proc ::vptdatasheet::check_netlists {report path} {
    dict for {input hash} [dict get $report inputs] {
        set file [file normalize $input]
        if {![string match */build/netlist/*.spice $file]} {
            continue
        }
        if {![file isfile $file]} {
            error "$input, an input of $path, is missing; run make signoff again"
        }
        if {[::sha2::sha256 -hex -filename $file] ne $hash} {
            error "$input differs from the netlist of the sign-off in $path; run make signoff again"
        }
    }
}

# A short name for the inputs of a run: the count and the first 12 digits
# of the hash of its sorted list of input hashes
proc ::vptdatasheet::inputs_digest {report} {
    set lines {}
    dict for {input hash} [dict get $report inputs] {
        lappend lines "$input $hash"
    }
    list [llength $lines] [string range [::sha2::sha256 -hex -- [join [lsort $lines] \n]] 0 11]
}

# One sign-off run: its folder, configuration, report, values and table
proc ::vptdatasheet::load_run {key folder config pending} {
    set path [file join $folder report.json]
    set report [read_report $path]
    if {[file rootname [file tail $config]] ne [dict get $report name]} {
        error "$path is the report of [dict get $report name], not of $config"
    }
    check_netlists $report $path
    dict create key $key folder $folder config_path $config report $report \
        config [read_config $config] pending $pending \
        values [read_values [file join $folder spec values.csv]] \
        table [read_table [file join $folder spec table.md]]
}

# post.log figures of the code-change bench at each corner. Its cells must
# be the sign-off's, which the delay bench of the same corner also ran.
proc ::vptdatasheet::read_code_change {folder block corners} {
    set result [dict create]
    foreach corner $corners {
        set runs [glob -nocomplain -type d [file join $folder spec code_change ${corner}_code_3*]]
        if {[llength $runs] != 1} {
            error "expected one code_change run at $corner in $folder, found [llength $runs]"
        }
        set run [lindex $runs 0]
        set ours [lrange [split [slurp [file join $run cells.spice] netlist] \n] 1 end]
        set theirs [lrange [split [slurp [file join $block spec delay ${corner}_code_3 cells.spice] netlist] \n] 1 end]
        if {$ours ne $theirs} {
            error "the code_change run at $corner used other netlists than the sign-off in $block"
        }
        set figures [dict create]
        foreach line [split [slurp [file join $run post.log] "code_change figures"] \n] {
            if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        foreach name $::vptdatasheet::code_change_figures {
            if {![dict exists $figures $name]} {
                error "the code_change run at $corner printed no $name"
            }
        }
        dict set result $corner $figures
    }
    return $result
}

# Budget lines at typ and slow_cold from the committed operating points
proc ::vptdatasheet::budget {netdir opfiles} {
    set devices [::vptbudget::load $netdir]
    set result [dict create]
    foreach {corner path} $opfiles {
        set header [string trim [string trimleft [lindex [split [slurp $path "operating point"] \n] 0] #]]
        set lines [::vptbudget::cell_lines [::vptbudget::terms $devices [::vptbudget::read_op $path]]]
        lappend lines total [::vptbudget::total $lines]
        dict set result $corner [dict create header $header lines $lines]
    }
    return $result
}

# reStructuredText list-table
proc ::vptdatasheet::list_table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc ::vptdatasheet::run_line {run} {
    set report [dict get $run report]
    lassign [inputs_digest $report] count digest
    format "signoff run %s (signoff %s), verdict %s, %d inputs, digest %s" \
        [dict get $run config_path] [dict get $report version] [dict get $report verdict] $count $digest
}

proc ::vptdatasheet::row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name in the last sign-off"
}

# Figures of a row at one corner and code, or "" when there are none
proc ::vptdatasheet::figure_at {run row corner code {statistic ""}} {
    set found {}
    foreach value [values_of $run $row] {
        if {[dict get $value corner] eq $corner && [dict get $value code] eq $code
                && [dict get $value statistic] eq $statistic} {
            lappend found [dict get $value value]
        }
    }
    return $found
}

proc ::vptdatasheet::description {pending} {
    variable ib
    set text {vinpowertrip datasheet
======================

vinpowertrip is an over-power trip for the 3.3 V power-management chips of IHP SG13G2. It multiplies a current sensed from the rail voltage (Ix) by a sensed load current (Iy) and asserts ``flag`` while their product is above a limit of IB/2, where IB = 10 uA comes from the reference pin. Every device is an sg13_hv MOS.

The product is formed in current mode with the quarter-square identity. Two class-AB input buffers divide each input by 1 + m, where m = 2 code1 + code0, and feed the sum and the difference of the inputs to two up-down MOS translinear squarers, which share one biased device. A cascoded subtractor nets the squarer outputs against a bias-mirror copy of IB/2, and a push-pull current comparator, whose hysteresis leg is switched in while the flag is high, drives ``flag`` through an inverter. A fifth-scale copy of the product is brought out at ``pmon`` for test.

Full-scale input is (1 + m) IB and full-scale product is IB, so the product is Ix Iy / (IB (1 + m)^2), and every percentage in this datasheet is of the full-scale product. The trip point is the rising crossing with Iy at full scale and Ix ramped, and it lies at 100 Ix / ((1 + m) IB) per cent. For example, at code 3 and Iy = 40 uA the flag rises near Ix = 20 uA.

Ports
-----

}
    append text [list_table {Port Direction Range Use} {
        {"vdd, vss" supply "2.7 V to 3.6 V" "single supply"}
        {iref "current in" "10 uA into the pin" "reference, master of every bias"}
        {"ix, iy" "current in" "+-(1 + m) 10 uA" "rail-voltage and load-current sense inputs"}
        {"code1, code0" "logic in" "0 or vdd" "range code m = 2 code1 + code0, static straps"}
        {flag "logic out" "0 or vdd" "high while the product is above IB/2, drives one gate"}
        {pmon "current in" "+-IB/5" "fifth-scale product Ix Iy / (5 IB (1 + m)^2), positive into the pin, held near vdd/2"}
    }]
    append text {
Operating conditions
--------------------

}
    append text [list_table {Condition Range Typical} {
        {"supply, vdd to vss" "2.7 V to 3.6 V" "3.3 V"}
        {temperature "-40 C to 125 C" "27 C"}
        {"reference current into iref (IB)" "10 uA" "10 uA"}
    }]
    append text "\nEvery bias of the block, the limit and the hysteresis leg included, is a copy of the reference current, so the limit, the full scale and the hysteresis all scale with IB."
    foreach entry $pending {
        if {[lindex $entry 0] eq "reference_good_leg"} {
            append text " The reference-good leg is not built yet (open item reference_good_leg), so with iref open the flag is held by leakage alone and is not defined."
        }
    }
    append text " The input range is set by the code pins:\n\n"
    set rows {}
    foreach code {0 1 2 3} {
        set scale [expr {(1 + $code) * $ib * 1e6}]
        lappend rows [list [expr {$code >> 1}] [expr {$code & 1}] $code \
            "+-[fmt $scale]" [fmt [expr {$scale / 2}]]]
    }
    append text [list_table {code1 code0 m "Full-scale Ix and Iy (uA)" "Ix at the trip point, Iy at full scale (uA)"} $rows]
    return $text
}

proc ::vptdatasheet::results_section {runs code_change_line} {
    set block [lindex $runs 0]
    set corners [dict get $block config corners]
    set text {
Results
-------

Every figure below names its run and says whether it comes from the model, from the schematic (with estimated wire loads) or from an extracted layout. Mismatch rows give mean - 3 sigma to mean + 3 sigma of 30 fixed-seed samples. Where a row is judged at several codes, a corner's cell gives the worst code, and n/a marks a corner at which the configuration does not judge the row. A row that the specification asks for extracted but that was run on the schematic is marked as met on the schematic only. Only the squarer pair and the subtractor are drawn, so the block run simulates those two extracted and the bias, buffer and comparator cells as schematics with wire estimates, which signoff itself calls a schematic run.

}
    set table {}
    foreach run $runs {
        lassign [inputs_digest [dict get $run report]] count digest
        lappend table [list [dict get $run key] \
            "``signoff run [dict get $run config_path]`` (signoff [dict get $run report version])" \
            [dict get $run report verdict] "$count files, digest $digest"]
    }
    lappend table [list "code change" $code_change_line "not a sign-off" "the block run's netlists"]
    append text [list_table {Run Command Verdict Inputs} $table]
    append text "\nThe digest is the start of the SHA-256 of the sorted list of input hashes in the report, so two runs on the same files share it.\n\n"

    set rows {}
    set unmet {}
    foreach run $runs {
        foreach row [rows_of $run] {
            set label [dict get $row name]
            if {[llength [dict get $row codes]] == 1} {
                append label ", code [dict get $row codes]"
            } elseif {[llength [dict get $row codes]] > 1} {
                append label ", codes [join [dict get $row codes] {, }]"
            }
            if {[dict get $row unit] ne ""} {
                append label " ([dict get $row unit])"
            }
            if {[dict get $row stretch]} {
                append label ", stretch"
            }
            set cells [dict get $row cells]
            if {[dict get $run key] eq "core"} {
                set cells {}
                foreach corner $corners {
                    set index [lsearch -exact [dict get $run config corners] $corner]
                    lappend cells [expr {$index < 0 ? "n/a" : [lindex [dict get $row cells] $index]}]
                }
            }
            set status [expr {[dict get $row met] ? "met" : "unmet"}]
            if {[dict get $row met] && [dict get $row extracted_asked] && [dict get $row tag] eq "schematic"} {
                set status "met on the schematic, extracted asked"
            } elseif {[dict get $row met] && [dict get $row extracted_asked] && [string match "schematic, *" [dict get $row tag]]} {
                set status "met, every drawn cell extracted"
            }
            lappend rows [list $label [dict get $row limit] {*}$cells "[dict get $row tag], [dict get $row run]" $status]
            if {![dict get $row met]} {
                lappend unmet "- ``[dict get $row name]`` ([dict get $row run] run): [dict get $row reason]"
            }
        }
    }
    append text [list_table [list Row Limit {*}$corners From Status] $rows]
    if {[llength $unmet] > 0} {
        append text "\nRows not met, with the reason that the report or the pending list gives:\n\n" [join $unmet \n] \n
    }

    set open {}
    foreach entry [dict get $block pending] {
        lassign $entry key reason
        if {![string match *:spec:* $key]} {
            lappend open "- ``$key``: $reason"
        }
    }
    if {[llength $open] > 0} {
        append text "\nOther open items of the project:\n\n" [join $open \n] \n
    }

    foreach run $runs {
        set names [lmap row [dict get $run config rows] {dict get $row name}]
        set notes [lmap item [dict get $run report checks spec items] {
            if {[dict get $item name] in $names} continue
            set item "- item [dict get $item name], [dict get $item status]: [dict get $item text]"
        }]
        foreach note [dict get $run report checks spec notes] {
            if {![string match "stretch row *" $note]} {
                lappend notes "- $note"
            }
        }
        if {[llength $notes] > 0} {
            append text "\nThe [dict get $run key] run notes:\n\n" [join $notes \n] \n
        }
    }
    return $text
}

proc ::vptdatasheet::budget_section {block budget} {
    set corners [dict get $block config corners]
    set sigma_row ""
    foreach row [dict get $block config rows] {
        if {[dict get $row figure] eq "trip.trip_pct"} {
            foreach value [values_of $block [dict get $row name]] {
                if {[dict get $value statistic] eq "sigma"} {
                    set sigma_row [dict get $row name]
                }
            }
        }
    }
    if {$sigma_row eq ""} {
        error "the last sign-off has no trip-point sigma"
    }
    set measured [dict create]
    foreach corner $corners {
        set found [figure_at $block $sigma_row $corner 3 sigma]
        if {[llength $found] != 1} {
            error "the last sign-off has [llength $found] trip-point sigmas at $corner, code 3"
        }
        dict set measured $corner [lindex $found 0]
    }

    set text {
Error budget
------------

The error budget predicts the sigma of the untrimmed trip point at code 3 from the mismatch of every device on the way to the comparator node (Error budget page, How the budget is computed). It is printed here by ``tools/budget.tcl`` from the netlists of the block run and from the committed operating points of the budget bench, which ``make budget`` makes and the sign-off does not. The measured sigma is the trip-point sigma of the block run, 30 samples with mismatch on every cell. The sign-off does not run one cell at a time (``make attribution``), so the cells have no measured line here.

}
    set rows {}
    set typ [dict get $budget typ lines]
    set cold [dict get $budget slow_cold lines]
    foreach {cell sigma} $typ {
        if {$cell eq "total"} {
            lappend rows [list "total (root sum of squares)" [format %.2f $sigma] [format %.2f [dict get $cold $cell]] \
                "[fmt [dict get $measured typ]], block" "[fmt [dict get $measured slow_cold]], block"]
        } else {
            lappend rows [list $cell [format %.2f $sigma] [format %.2f [dict get $cold $cell]] \
                "not in this run" "not in this run"]
        }
    }
    append text [list_table {Cell "Budget, typ (%)" "Budget, slow_cold (%)" "Measured, typ (%)" "Measured, slow_cold (%)"} $rows]
    set others [lmap corner $corners {
        if {$corner in {typ slow_cold}} continue
        set corner "[fmt [dict get $measured $corner]] % at $corner"
    }]
    append text "\nThe block run also measures a sigma of [join $others { and }] ([block_tag $block]). The operating points are headed \"[dict get $budget typ header]\" and \"[dict get $budget slow_cold header]\".\n"
    return $text
}

# Fitted parameters that the model bench wrote at one corner of a run,
# or none where the run has no model bench there
proc ::vptdatasheet::model_parameters {folder corner} {
    set runs [glob -nocomplain -type d [file join $folder spec model ${corner}_code_3*]]
    if {[llength $runs] == 0} {
        return {}
    }
    if {[llength $runs] > 1} {
        error "more than one model run at $corner in $folder"
    }
    set path [file join [lindex $runs 0] parameters.txt]
    set parameters [dict create]
    foreach line [split [slurp $path "model parameters"] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        dict set parameters $name $value
    }
    return $parameters
}

proc ::vptdatasheet::model_section {block} {
    variable model_figures
    set corners [dict get $block config corners]
    set text {
Model parameters
----------------

The Verilog-A model takes its parameters from the block runs at each corner (the limit and hysteresis currents, the time constants of the product and of the decision, and the slope of the decision). The last two lines are its trip-point match against the transistors and the THD of a 100 kHz record.

}
    set rows {}
    set absent 0
    foreach figure $model_figures {
        set name ""
        foreach row [dict get $block config rows] {
            if {[dict get $row figure] eq "model.$figure"} {
                set name [dict get $row name]
            }
        }
        set cells {}
        foreach corner $corners {
            set found {}
            if {$name ne ""} {
                foreach value [values_of $block $name] {
                    if {[dict get $value corner] eq $corner} {
                        lappend found [fmt [dict get $value value]]
                    }
                }
            } else {
                set fitted [model_parameters [dict get $block folder] $corner]
                if {[dict exists $fitted $figure]} {
                    lappend found [fmt [dict get $fitted $figure]]
                }
            }
            if {[llength $found] == 0} {
                lappend cells "model not in this run"
                incr absent
            } else {
                lappend cells [join $found ", "]
            }
        }
        lappend rows [list model.$figure {*}$cells]
    }
    append text [list_table [list Parameter {*}$corners] $rows]
    if {$absent > 0} {
        append text "\nA cell that reads \"model not in this run\" has no figure of the model bench in the block run, and no value is given for it.\n"
    } else {
        append text "\nEvery parameter comes from the model bench of the block run (model).\n"
    }
    return $text
}

# tag of the block run's transistor figures
proc ::vptdatasheet::block_tag {block} {
    tag trip schematic [dict get $block config drawn]
}

proc ::vptdatasheet::code_change_section {code_change corners {from schematic}} {
    set rows {}
    foreach corner $corners {
        set figures [dict get $code_change $corner]
        set row [list $corner]
        foreach name $::vptdatasheet::code_change_figures {
            lappend row [fmt [dict get $figures $name]]
        }
        lappend rows $row
    }
    set widths [lmap corner $corners {dict get $code_change $corner flag_pulse_ns}]
    set peaks [lmap corner $corners {dict get $code_change $corner peak_product_pct}]
    set text "
Code change
-----------

The code pins are static straps, decoded by inverters inside the buffers, and are meant to be tied when the block is placed. A change while the block runs upsets the product on the way. The code change bench starts at code 3 with Ix = 8 uA and Iy = 20 uA and lets code1 fall at 1 us with a 10 ns edge, so the product moves from 10 % to 40 % of full scale and should never trip. On the way it overshoots to [fmt [tcl::mathfunc::min {*}$peaks]] % to [fmt [tcl::mathfunc::max {*}$peaks]] %, and the flag is asserted for [fmt [tcl::mathfunc::min {*}$widths]] ns to [fmt [tcl::mathfunc::max {*}$widths]] ns before it falls again. A system that changes the code while running must ignore the flag for longer than that. Figures from the code change run ($from):

"
    append text [list_table {Corner "Product before (%)" "Settled product (%)" "Peak product (%)" "Overshoot (%)" "Flag pulses" "Flag high (ns)"} $rows]
    return $text
}

# Threshold figures that the reference bench printed at each corner
proc ::vptdatasheet::reference_figures {folder corners} {
    set names {threshold_ua threshold_cold_high_ua threshold_hot_low_ua flag_rise_ua flag_rise_cold_high_ua flag_rise_hot_low_ua}
    set result [dict create]
    foreach corner $corners {
        set runs [glob -nocomplain -type d [file join $folder spec reference ${corner}_code_3*]]
        if {[llength $runs] != 1} {
            error "expected one reference run at $corner in $folder, found [llength $runs]"
        }
        set path [file join [lindex $runs 0] post.log]
        set figures [dict create]
        foreach line [split [slurp $path "reference figures"] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "unparsed figure in $path: $line"
                }
                dict set figures $name $value
            }
        }
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$path has no $name"
            }
        }
        dict set result $corner $figures
    }
    return $result
}

proc ::vptdatasheet::reference_section {block corners} {
    set figures [reference_figures [dict get $block folder] $corners]
    set text "
Reference
---------

Every bias is a copy of the reference current, so a leg in the comparator compares a unit copy of iref with the current of a long PMOS of its own and pulls the flag high while iref is below its threshold. With iref open the flag is therefore asserted, at zero input and under overload, and the reference row checks that at every corner ([block_tag $block] run). The leg's own current rises with mobility and supply, so its threshold sits near 1.5 uA at typ and well below IB at every condition. Before the leg takes over, a falling reference already raises the flag at zero input, because the comparator's own bias runs short, which errs on the safe side. Both come from a DC sweep of the pin from 10 uA down to zero with zero inputs, at the corner's own supply and temperature and at the two extremes in the corner's process:

"
    set rows {}
    foreach {label name} {
        "leg threshold, at the corner (uA)" threshold_ua
        "leg threshold, -40 C and 3.6 V (uA)" threshold_cold_high_ua
        "leg threshold, 125 C and 2.7 V (uA)" threshold_hot_low_ua
        "flag rises, zero inputs, at the corner (uA)" flag_rise_ua
        "flag rises, -40 C and 3.6 V (uA)" flag_rise_cold_high_ua
        "flag rises, 125 C and 2.7 V (uA)" flag_rise_hot_low_ua
    } {
        set row [list $label]
        foreach corner $corners {
            lappend row [fmt [dict get $figures $corner $name]]
        }
        lappend rows $row
    }
    append text [list_table [list "iref at which" {*}$corners] $rows]
    return $text
}

proc ::vptdatasheet::overload_section {block rows} {
    set row [row_named $rows overload]
    set corners [dict get $block config corners]
    set codes [dict get $row codes]
    set table {}
    foreach corner $corners {
        set line [list $corner]
        foreach code $codes {
            set found [figure_at $block overload $corner $code]
            if {[llength $found] != 1} {
                error "the overload row has [llength $found] figures at $corner, code $code"
            }
            lappend line [fmt [lindex $found 0]]
        }
        lappend table $line
    }
    set text "
Overload
--------

Out of range, each squarer loop clips so that the product can only stay high. The overload row checks the flag at every point from 60 % of full scale (the top of the trip window) out to twice full scale on either input, in both quadrants of positive product, where it must stay high, and over both quadrants of negative product within full scale, where it must stay low. The figure is the count of points with the wrong flag ([dict get $row tag], block run, [expr {[dict get $row met] ? "met" : "unmet"}]):

"
    append text [list_table [concat Corner [lmap code $codes {set code "code $code"}]] $table]
    return $text
}

proc ::vptdatasheet::plots_section {block core plots} {
    set trip [dict get $plots trip]
    set text "
Plots
-----

Each plot is drawn by ``tools/plots.tcl`` from the run folders of the block run ([block_tag $block]) under build/signoff/vinpowertrip/spec.

.. image:: [dict get $plots product]

The product at pmon, scaled to per cent of full scale, against Ix at code 3 and typ, with Iy at -FS, -FS/2, 0, FS/2 and FS (sweep/typ_code_3/sweep.txt). The lines join the measured points and the dashed lines are the ideal product.

.. image:: [dict get $plots trip_png]

The flag against Ix at code 3 and typ with Iy at full scale, from the forward and reverse DC sweeps of the nominal trip run (trip/typ_code_3, not one of its mismatch samples). Its rising crossing is at [fmt [dict get $trip trip_pct]] % and its hysteresis is [fmt [dict get $trip hysteresis_pct]] %.

.. image:: [dict get $plots bandwidth]

The small-signal product at pmon against frequency at code 3, Iy at full scale and Ix at zero, relative to its value at the lowest frequency, at every corner, from the response to a step of Ix after a supply ramp (bandwidth/CORNER_code_3/bandwidth_corner.txt).

Layout
------

The squarer pair and the subtractor are drawn in Magic with the kit's hv device generators. The core run checks them:

"
    set rows {}
    foreach check {drc lvs} {
        foreach item [dict get $core report checks $check items] {
            lappend rows [list [string toupper $check] [dict get $item name] [dict get $item status] [dict get $item text]]
        }
    }
    append text [list_table {Check Cell Status Result} $rows]
    foreach image [dict get $plots layout] {
        append text "\n.. image:: $image\n"
    }
    append text "\nThe pictures show the squarer pair (top) and the subtractor (bottom), drawn from the layouts by ``make pictures``.\n"
    return $text
}

# trip_pct and hysteresis_pct of the nominal trip run at typ, code 3
proc ::vptdatasheet::nominal_trip {block} {
    set path [file join [dict get $block folder] spec trip typ_code_3 post.log]
    set figures [dict create]
    foreach line [split [slurp $path "trip figures"] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {trip_pct hysteresis_pct} {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

proc ::vptdatasheet::write {block_folder core_folder code_change_folder docdir out} {
    set pending [read_pending signoff/pending]
    set block [load_run block $block_folder signoff/vinpowertrip.toml $pending]
    set core [load_run core $core_folder signoff/vinpowertrip_core.toml $pending]
    foreach check {drc lvs} {
        require [dict get $core report] "$core_folder/report.json" [list [list checks $check items]]
    }
    set corners [dict get $block config corners]
    set code_change [read_code_change $code_change_folder $block_folder $corners]
    set budget [budget build/netlist {typ doc/budget_op_typ.txt slow_cold doc/budget_op_slow_cold.txt}]

    set plots [dict create product datasheet_product.png trip_png datasheet_trip.png \
        bandwidth datasheet_bandwidth.png layout {layout_squarer_pair.png layout_subtractor.png} \
        trip [nominal_trip $block]]
    foreach image [concat [dict get $plots product] [dict get $plots trip_png] [dict get $plots bandwidth] [dict get $plots layout]] {
        if {![file isfile [file join $docdir $image]]} {
            error "[file join $docdir $image] is missing; make datasheet draws the plots first"
        }
    }

    set line "``signoff sim signoff/vinpowertrip.toml code_change --corner [join $corners ,] --at code=3 --samples 0``, made by ``make datasheet``"
    set text ".. Generated by tools/datasheet.tcl (make datasheet) from the last sign-off. Do not edit.\n\n"
    append text [description $pending]
    append text [results_section [list $block $core] $line]
    append text [budget_section $block $budget]
    append text [code_change_section $code_change $corners [block_tag $block]]
    append text [overload_section $block [rows_of $block]]
    append text [reference_section $block $corners]
    append text [model_section $block]
    append text [plots_section $block $core $plots]

    set handle [open $out.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out.new $out
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: datasheet.tcl BLOCK_RUN CORE_RUN CODE_CHANGE_RUN DOC_DIR OUT.rst"
        exit 2
    }
    if {[catch {::vptdatasheet::write {*}$argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
