# tcltest suite for the whole datasheet (tools/datasheet.tcl) on a small project of three corners
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet.tcl]
source [file join $here budget_cases.tcl]
use_suite write
set written {}

set corners {typ slow_cold fast_hot}

# rows {name figure limit unit stretch corners}
set rows {
    {trip_point trip.trip_pct {at least 40, at most 60} % 0 {}}
    {trip_sigma trip.trip_pct {at most 1.5} % 1 {typ slow_cold}}
    {bandwidth bandwidth.bw_mhz {at least 5} MHz 0 {}}
    {loop_stability loop.phase_margin_deg {at least 45} deg 0 {}}
    {current_source_margin margin.min_margin_mv {at least 150} mV 0 {slow_cold}}
    {model_trip_match model.trip_match_pct {at most 2} % 0 {}}
    {thd model.thd_pct {at most 1} % 1 {}}
    {overload overload.wrong_flag_points {at most 0} points 0 {}}
    {reference reference.wrong_states {at most 0} cases 0 {}}
    {model_trip_match_code0_iref model.trip_match_worst_pct {at most 2} % 0 {}}
    {thd_transistors thd.thd_pct {at most 1} % 0 {}}
}

proc project {{skip {}}} {
    set project [file join $::cases project]
    set block [file join $::cases block]
    set core [file join $::cases vinpowertrip_core]
    set cc [file join $::cases code_change]
    set doc [file join $project doc]

    # configurations and the pending list
    set limits "kind = \"models\"\n"
    foreach corner $::corners process {tt ss ff} {
        append limits "\n\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$process\"\n"
    }
    set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    set items {}
    set notes {}
    foreach row $::rows {
        lassign $row name figure limit unit stretch corners
        append limits "\n\[\[spec\]\]\nname = \"$name\"\nfigure = \"$figure\"\nunit = \"$unit\"\n"
        if {$stretch} {
            append limits "stretch = true\n"
            lappend notes "\"stretch row $name, met: as measured\""
        } else {
            lappend items "{\"name\": \"$name\", \"status\": \"pass\", \"text\": \"as measured\"}"
        }
        if {[llength $corners] > 0} {
            append limits "corners = \[[join [lmap corner $corners {set corner \"$corner\"}] {, }]\]\n"
        }
        append table "| $name | $limit |  | $unit |  |  |  | met |\n"
    }
    write_case project/signoff/vinpowertrip.limits.toml $limits
    write_case project/signoff/vinpowertrip.toml "include = \"[file join $project signoff vinpowertrip.limits.toml]\"\n\n\[\[cell\]\]\nname = \"squarer_pair\"\nlayout = \"a.gds\"\n\n\[\[cell\]\]\nname = \"subtractor\"\nlayout = \"b.gds\"\n"
    write_case project/signoff/vinpowertrip_core.toml "\[\[corner\]\]\nname = \"typ\"\n\n\[\[cell\]\]\nname = \"squarer_pair\"\nlayout = \"a.gds\"\n\n\[\[cell\]\]\nname = \"subtractor\"\nlayout = \"b.gds\"\n\n\[\[spec\]\]\nname = \"core_function\"\nfigure = \"core.product_error_pct\"\n"
    write_case project/signoff/pending "vinpowertrip:spec:current_source_margin  below 150 mV at slow_cold\n"

    # netlists that the block run hashed, and the budget's operating points
    set netdir [file join $project build netlist]
    write_netlists $netdir
    set inputs [lmap cell {bias buffer squarer_pair subtractor comparator} {
        set path [file join $netdir $cell.spice]
        set cell "\"$path\": \"[::sha2::sha256 -hex -filename $path]\""
    }]
    write_case project/doc/budget_op_typ.txt [string map {"# synthetic" "# budget_op at typ"} [op_table]]
    write_case project/doc/budget_op_slow_cold.txt [string map {"# synthetic" "# budget_op at slow_cold"} [op_table]]

    # block run
    write_case block/report.json "{\"version\": \"9.9z\", \"name\": \"vinpowertrip\", \"verdict\": \"OPEN\", \"inputs\": {[join $inputs {, }]},
  \"checks\": {\"spec\": {\"items\": \[[join $items {, }]\], \"notes\": \[[join $notes {, }]\]}}}"
    write_case block/spec/table.md $table
    set csv "row,where,value,unit,netlist\n"
    foreach corner $::corners bw {12.97 13.1 8.681} bw_cold {15.2 13.1 12.56} pm {48.93 47.94 54.05} pm_cold {"" "" 52.1} \
            match {0.0001237 0.0001217 0.0001264} thd {0.345 0.2287 0.7404} worst {0.05 0.2 0.05} thd_t {0.478 0.368 0.756} \
            width {281.1 152.2 416.6} threshold {1.517 1.058 1.562} {
        set bw_least [expr {min($bw, $bw_cold)}]
        set pm_least [expr {$pm_cold eq "" ? $pm : min($pm, $pm_cold)}]
        append csv "trip_point,\"$corner code=3, 3sigma of 30 samples\",45.8,%,schematic\ntrip_point,\"$corner code=3, 3sigma of 30 samples\",54.6,%,schematic\n"
        if {$corner ne "fast_hot"} {
            append csv "trip_sigma,\"$corner code=3, sigma of 30 samples\",[expr {$corner eq "typ" ? 1.466 : 1.621}],%,schematic\n"
        }
        append csv "bandwidth,$corner code=3,$bw_least,MHz,schematic\nloop_stability,$corner code=3,$pm_least,deg,schematic\n"
        append csv "model_trip_match,$corner code=3,$match,%,schematic\nthd,$corner code=3,$thd,%,schematic\n"
        append csv "overload,$corner code=0,0,points,schematic\noverload,$corner code=3,0,points,schematic\nreference,$corner code=3,0,cases,schematic\n"
        append csv "model_trip_match_code0_iref,$corner code=3,$worst,%,schematic\nthd_transistors,$corner code=3 freq=100000,$thd_t,%,schematic\n"

        set run [file join block spec]
        write_case $run/delay/${corner}_code_3/cells.spice "* The cells of bench delay\n.subckt x\n.ends\n"
        write_case $run/bandwidth/${corner}_code_3/post.log "bw_corner_mhz = $bw\ndroop_corner_pct = 0\nbw_cold_high_mhz = $bw_cold\ndroop_cold_high_pct = 0.4\nbw_mhz = $bw_least\nworst_droop_pct = 0.4\n"
        set log "phase_margin_corner_deg = $pm\n"
        if {$pm_cold ne ""} {
            append log "phase_margin_cold_high_deg = $pm_cold\n"
        }
        write_case $run/loop/${corner}_code_3/command.log "${log}phase_margin_deg = $pm_least\n"
        write_case $run/reference/${corner}_code_3/post.log "wrong_states = 0\nthreshold_ua = $threshold\nflag_rise_ua = 2.81\nthreshold_cold_high_ua = 2.054\nflag_rise_cold_high_ua = 4.25\nthreshold_hot_low_ua = 0.8417\nflag_rise_hot_low_ua = 1.29\n"
        set parameters ""
        foreach name {ilim_ua ihys_ua k_per_ua tau_p_ns tau_s_ns rin_x_kohm vin_x_v rin_y_kohm vin_y_v rin_ref_kohm vin_ref_v
                ib_ua alpha irise_ua wrise_ua igood_ua wgood_ua idd_ua trip_match_code0_pct trip_match_iref5_pct trip_match_iref3_pct} {
            append parameters "$name = 1.5\n"
        }
        if {"parameters" ni $skip} {
            write_case $run/model/${corner}_code_3/parameters.txt "${parameters}trip_match_pct = $match\ntrip_match_worst_pct = $worst\nthd_pct = $thd\n"
        }
        write_case code_change/spec/code_change/${corner}_code_3.0/cells.spice "* The cells of bench code_change\n.subckt x\n.ends\n"
        write_case code_change/spec/code_change/${corner}_code_3.0/post.log "product_before_pct = 10.44\nproduct_after_pct = 41.24\npeak_product_pct = 105.1\novershoot_pct = 63.86\nflag_pulses = 1\nflag_pulse_ns = $width\n"
    }
    write_case block/spec/trip/typ_code_3/post.log "trip_pct = 50.15\nhysteresis_pct = 4.9\n"
    foreach code {0 3} margin {-36.8 -37.3} vds {160.4 159.9} {
        append csv "current_source_margin,slow_cold code=$code,$margin,mV,schematic\n"
        write_case block/spec/margin/slow_cold_code_$code/command.log "min_margin_mv = $margin\nset by xdut.xsub.x35 at (+FS, -FS), code $code (drain xdut.xsub.d3c, gate xdut.vcp, source xdut.xsub.d3)\n  at 1.9 uA, VDS $vds mV, Vdsat 197.2 mV\n"
    }
    write_case block/spec/values.csv $csv

    # core run
    write_case vinpowertrip_core/report.json {{"version": "9.9z", "name": "vinpowertrip_core", "verdict": "PASS", "inputs": {},
  "checks": {"spec": {"items": [{"name": "core_function", "status": "pass", "text": "2.7 %"}], "notes": []},
    "drc": {"items": [{"name": "squarer_pair", "status": "pass", "text": "no violation"}, {"name": "subtractor", "status": "pass", "text": "no violation"}]},
    "lvs": {"items": [{"name": "squarer_pair", "status": "pass", "text": "match"}, {"name": "subtractor", "status": "pass", "text": "match"}]}}}}
    write_case vinpowertrip_core/spec/values.csv "row,where,value,unit,netlist\ncore_function,typ,2.712,%,layout\n"
    write_case vinpowertrip_core/spec/table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| core_function | at most 6 | 2.712 | % | typ | 2.712 | 2.712 | met |\n"

    # what the other targets wrote into doc/
    foreach image {datasheet_product.png datasheet_trip.png datasheet_bandwidth.png layout_squarer_pair.png layout_subtractor.png layout_floorplan.png thd_curve.png model_trip_iref.png} {
        write_case project/doc/$image png
    }
    if {"thd_curve" ni $skip} {
        write_case project/doc/thd_curve.rst "$::vptdatasheet::thd_curve_head\n\n.. list-table:: THD\n   :header-rows: 1\n\n   * - Frequency (kHz)\n     - THD (%)\n     - Fundamental at pmon (uA)\n   * - 100\n     - 0.478\n     - 2.011\n"
    }
    write_case project/doc/model_trip_iref.rst "$::vptdatasheet::model_iref_head\n\n.. list-table:: Trip\n   :header-rows: 1\n\n   * - iref (uA)\n     - typ\n     - slow_cold\n     - fast_hot\n   * - 10\n     - 50.10\n     - 49.50\n     - 49.10\n"
    list $block $cc $doc [file join $doc datasheet.rst] [list $core] $project
}

proc headings {text} {
    set lines [split $text \n]
    set found {}
    foreach line [lrange $lines 1 end] previous [lrange $lines 0 end-1] {
        if {[regexp {^-+$} $line] && [string length $line] == [string length $previous]} {
            lappend found $previous
        }
    }
    return $found
}

test write-sections {every section in its place} -setup fresh -body {
    set paths [project]
    ::vptdatasheet::write {*}$paths
    headings [::vptdatasheet::slurp [lindex $paths 3] datasheet]
} -result {Ports {Operating conditions} Results {Bandwidth and loop stability} {Current-source margin} Distortion {Error budget} {Code change} Overload Reference {Model parameters} {Trip against the reference} Plots Layout}

test write-figures {known figures of the sections land in the datasheet} -setup fresh -body {
    set paths [project]
    ::vptdatasheet::write {*}$paths
    set text [::vptdatasheet::slurp [lindex $paths 3] datasheet]
    list [string match ".. Generated by tools/datasheet.tcl (make datasheet)*" $text] \
        [contains $text "``signoff run signoff/vinpowertrip.toml`` (signoff 9.9z)"] \
        [contains $text "   * - bandwidth at -40 C, 3.6 V (MHz)\n     - 15.2\n     - 13.1\n     - 12.56\n"] \
        [contains $text "   * - phase margin at -40 C, 3.6 V (deg)\n     - not run (tt process)\n     - not run (ss process)\n     - 52.1\n"] \
        [contains $text "   * - slow_cold\n     - 3\n     - -37.3\n     - xdut.xsub.x35\n"] \
        [contains $text "- ``current_source_margin`` (block run): open in the pending list: below 150 mV at slow_cold."] \
        [contains $text "The row trip_sigma is not judged at fast_hot"] \
        [contains $text "code_change --corner typ,slow_cold,fast_hot --at code=3"] \
        [contains $text "At 100 kHz the curve reads 0.478 % and the block run 0.478 % at typ."]
} -result {1 1 1 1 1 1 1 1 1}

test write-missing-curve {a missing THD curve fails and leaves no datasheet} -setup fresh -body {
    set paths [project thd_curve]
    list [catch {::vptdatasheet::write {*}$paths} message] $message [file exists [lindex $paths 3]]
} -match glob -result {1 {*thd_curve.rst is missing; run make thd_curve first} 0}

test write-model-incomplete {a model run without its new figures fails} -setup fresh -body {
    set paths [project]
    set path [file join $::cases block spec model fast_hot_code_3 parameters.txt]
    write_case block/spec/model/fast_hot_code_3/parameters.txt [string map {"trip_match_iref5_pct = 1.5\n" ""} [::vptdatasheet::slurp $path parameters]]
    ::vptdatasheet::write {*}$paths
} -returnCodes error -result {the model run at fast_hot wrote no trip_match_iref5_pct in its parameters.txt}

test write-code-change-corner {a code change run short of a corner fails} -setup fresh -body {
    set paths [project]
    file delete -force [file join $::cases code_change spec code_change fast_hot_code_3.0]
    ::vptdatasheet::write {*}$paths
} -returnCodes error -match glob -result {expected one code_change run at fast_hot, code 3*}

test write-netlist-changed {a netlist changed since the sign-off fails} -setup fresh -body {
    set paths [project]
    write_case project/build/netlist/comparator.spice ".subckt comparator a b\n.ends\n"
    ::vptdatasheet::write {*}$paths
} -returnCodes error -match glob -result {*comparator.spice differs from the netlist of the sign-off*}

test write-command-usage {the command line wants at least five arguments} -body {
    list [catch {exec tclsh [file join $root tools datasheet.tcl] one two} message] $message
} -result {1 {usage: datasheet.tcl BLOCK_RUN CODE_CHANGE_RUN DOC_DIR OUT.rst CELL_RUN ...}}

test write-command-fails {the command line fails with the reader's message} -setup fresh -body {
    set nothing [file join $::cases nothing]
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root tools datasheet.tcl] $nothing $nothing $nothing $nothing [file join $::cases out.rst]} message]
    cd $here
    list $status $message [file exists [file join $::cases out.rst]]
} -match glob -result {1 {datasheet.tcl: cannot read the report */nothing/report.json} 0}

finish
