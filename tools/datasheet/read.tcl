# Readers of the sign-off reports that every section of the datasheet shares

package require json
package require csv
package require sha256

namespace eval ::vptdatasheet {
    variable tools [file dirname [file dirname [file normalize [info script]]]]
    variable ib 10e-6
    variable verdicts {PASS OPEN FAIL PARTIAL}
    # parameters of a row's "at" that may follow the code in a run's text
    variable at_keys {freq}
    # rows printed next to another row of the same run: {before|after row}
    variable beside {thd_transistors {before thd} model_trip_match_code0_iref {after model_trip_match}}
}

# A finite number; Tcl takes nan and inf as doubles
proc ::vptdatasheet::is_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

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
# the corner alone. A row run at a frequency adds " freq=100000", which goes
# to atvar when it is given.
proc ::vptdatasheet::parse_where {text {atvar ""}} {
    variable at_keys
    if {![regexp {^([A-Za-z0-9_]+)(?: code=([0-9]+)(?:\.0)?)?((?: [a-z_]+=[^ ,]+)*)(?:, (3sigma|sigma|mean|sigma/mean) of [0-9]+ samples)?$} \
            $text -> corner code extra statistic]} {
        error "cannot parse the run \"$text\""
    }
    set at [dict create]
    foreach pair [regexp -all -inline {\S+} $extra] {
        lassign [split $pair =] key value
        if {$key ni $at_keys || ![is_number $value]} {
            error "cannot parse the run \"$text\""
        }
        dict set at $key [expr {double($value)}]
    }
    if {$atvar ne ""} {
        upvar 1 $atvar result
        set result $at
    }
    list $corner $code $statistic
}

# values.csv: one figure a line, {row corner code statistic value unit
# netlist}, and at for a run with more than a code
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
        if {![regexp {^[a-z0-9_]+$} $row] || ![is_number $value]
                || $netlist ni {schematic layout configured}} {
            error "$path line $number: cannot parse \"$line\""
        }
        if {[catch {parse_where $where at} parsed]} {
            error "$path line $number: $parsed"
        }
        lassign $parsed corner code statistic
        set entry [dict create row $row corner $corner code $code statistic $statistic \
            value $value unit $unit netlist $netlist]
        if {[dict size $at] > 0} {
            dict set entry at $at
        }
        lappend values $entry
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
    set config [dict create rows {} benches {} corners {} drawn {} processes {} cells {}]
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
        } elseif {$key in {name figure about process}} {
            if {![regexp {^"(.*)"$} $value -> text]} {
                error "$path: $key is not a plain string: $value"
            }
            dict set entry $key $text
        } elseif {$key eq "layout" && $section eq "cell"} {
            dict set entry layout 1
        } elseif {$key eq "stretch"} {
            dict set entry stretch [expr {$value eq "true"}]
        } elseif {$key eq "cells" && $section eq "library"} {
            dict set config cells [regexp -all -inline {[A-Za-z0-9_]+} $value]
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
            if {[dict exists $entry process]} {
                dict set config processes [dict get $entry name] [dict get $entry process]
            }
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

# tag of the block run's transistor figures
proc ::vptdatasheet::block_tag {block} {
    set drawn [dict get $block config drawn]
    set cells [dict get $block config cells]
    if {[llength $cells] > 0 && [llength [lmap cell $cells {expr {$cell in $drawn ? [continue] : $cell}}]] == 0} {
        return extracted
    }
    tag trip schematic $drawn
}

proc ::vptdatasheet::fmt {value} {
    if {![is_number $value]} {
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

# Name of the configuration's row of a bench figure, or "" without one
proc ::vptdatasheet::row_of_figure {run figure} {
    foreach row [dict get $run config rows] {
        if {[dict get $row figure] eq $figure} {
            return [dict get $row name]
        }
    }
    return ""
}

# Rows of the configuration, each row named in beside moved next to its
# partner when the run has both
proc ::vptdatasheet::ordered_rows {rows} {
    variable beside
    set names [lmap row $rows {dict get $row name}]
    set moved [dict filter $beside script {name place} {
        expr {$name in $names && [lindex $place 1] in $names}
    }]
    set out {}
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $moved $name]} {
            continue
        }
        set before {}
        set after {}
        dict for {other place} $moved {
            if {[lindex $place 1] eq $name} {
                lappend [lindex $place 0] [lindex $rows [lsearch -exact $names $other]]
            }
        }
        lappend out {*}$before $row {*}$after
    }
    return $out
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
    foreach row [ordered_rows [dict get $config rows]] {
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
        set freqs [lsort -unique -real [lmap value $values {
            if {![dict exists $value at freq]} continue
            dict get $value at freq
        }]]
        lappend out [dict create name $name bench $bench about $about stretch [dict get $row stretch] \
            limit [dict get $table $about limit] unit [unit_of $values] codes $codes freqs $freqs cells $cells \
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

proc ::vptdatasheet::row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name in the last sign-off"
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

# The one run folder of a bench at a corner and code, as signoff run
# (typ_code_3) and signoff sim (typ_code_3.0) name it
proc ::vptdatasheet::bench_run {folder bench corner code} {
    set runs [lmap run [glob -nocomplain -type d [file join $folder spec $bench ${corner}_code_$code*]] {
        if {![regexp "^${corner}_code_$code\(\\.0\)?\$" [file tail $run]]} continue
        set run
    }]
    if {[llength $runs] != 1} {
        error "expected one $bench run at $corner, code $code in $folder, found [llength $runs]"
    }
    lindex $runs 0
}

# Figures "name = number" that a bench printed; other lines are text. A
# figure that is not a number, or one printed twice, fails.
proc ::vptdatasheet::read_figures {path what} {
    set figures [dict create]
    foreach line [split [slurp $path $what] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "unparsed figure in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "$path prints $name twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc ::vptdatasheet::need_figures {figures path names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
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

# A list-table that another target wrote into doc/: its first line must be
# the comment that names that target. Returns {title header rows}.
proc ::vptdatasheet::read_list_table {path what head} {
    if {![file isfile $path]} {
        error "$path is missing; $what"
    }
    set lines [split [string trimright [slurp $path "generated table"] \n] \n]
    if {![string match $head [lindex $lines 0]]} {
        error "$path does not start with \"$head\""
    }
    set title ""
    set rows {}
    set started 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.\. list-table::\s*(.*)$} $line -> title]} {
            incr started
        } elseif {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell] && [llength $rows] > 0} {
            lset rows end [concat [lindex $rows end] [list $cell]]
        } elseif {[string trim $line] ne "" && [string trim $line] ne ":header-rows: 1"} {
            error "$path: cannot parse \"$line\""
        }
    }
    if {$started != 1 || [llength $rows] < 2} {
        error "$path holds no list-table with a header and a row"
    }
    set columns [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "$path: a row of [llength $row] cells in a table of $columns columns"
        }
    }
    list $title [lindex $rows 0] [lrange $rows 1 end]
}

# "a", "a and b", "a, b and c"
proc ::vptdatasheet::join_words {words} {
    if {[llength $words] < 3} {
        return [join $words " and "]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}
