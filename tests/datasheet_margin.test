# tcltest suite for the Current-source margin section (tools/datasheet/margin.tcl)
source [file join [file dirname [file normalize [info script]]] datasheet_cases.tcl]
source [file join $root tools datasheet margin.tcl]
use_suite margin

proc margin_log {margin device point code current vds vdsat} {
    return "left out:\n  xdut.xbx.xinv: inverter\nleast VDS - Vdsat of each source (mV):\n  xdut.xsub.x35  $margin at $point\nmin_margin_mv = $margin\nset by $device at $point, code $code (drain xdut.xsub.d3c, gate xdut.vcp, source xdut.xsub.d3)\n  at $current uA, VDS $vds mV, Vdsat $vdsat mV\n"
}

proc margin_run {{logs {}}} {
    set defaults [dict create \
        0 [margin_log -36.8 xdut.xsub.x35 "(+FS, -FS)" 0 1.912 160.4 197.2] \
        3 [margin_log -37.3 xdut.xsub.x35 "(+FS, -FS)" 3 1.874 159.9 197.2]]
    foreach code {0 3} {
        lock_file margin slow_cold $code command.log [expr {[dict exists $logs $code] ? [dict get $logs $code] : [dict get $defaults $code]}]
    }
    lock_run {{current_source_margin margin.min_margin_mv {at least 150} mV 0 {slow_cold}}} \
        {{current_source_margin {slow_cold code=0} -36.8} {current_source_margin {slow_cold code=3} -37.3}}
}

test margin-read {the device, its nets and its operating point} -setup fresh -body {
    set path [lock_file margin slow_cold 3 command.log [margin_log -369.2 xdut.xsub.x2 "(0, +FS)" 3 16.375 447.3 816.5]]
    ::vptdatasheet::read_margin $path
} -result {margin -369.2 device xdut.xsub.x2 point {(0, +FS)} code 3 drain xdut.xsub.d3c gate xdut.vcp source xdut.xsub.d3 current_ua 16.375 vds_mv 447.3 vdsat_mv 816.5}

test margin-reversed {a device conducting backwards reads far below zero} -setup fresh -body {
    set path [lock_file margin slow_cold 3 command.log [margin_log -612.5 xdut.xby.xfp "(-FS, -FS)" 3 0.5 -400.0 212.5]]
    dict get [::vptdatasheet::read_margin $path] margin
} -result -612.5

test margin-sign {a margin of Vdsat - VDS, the sign swapped, must fail} -setup fresh -body {
    set path [lock_file margin slow_cold 3 command.log [margin_log 369.2 xdut.xsub.x2 "(0, +FS)" 3 16.375 447.3 816.5]]
    ::vptdatasheet::read_margin $path
} -returnCodes error -match glob -result {*gives a margin of 369.2 mV, but VDS - Vdsat of xdut.xsub.x2 is -369.2 mV}

test margin-no-point {a log without the operating point line must fail} -setup fresh -body {
    set log [margin_log -37.3 xdut.xsub.x35 "(+FS, -FS)" 3 1.874 159.9 197.2]
    set path [lock_file margin slow_cold 3 command.log [join [lrange [split $log \n] 0 end-2] \n]\n]
    ::vptdatasheet::read_margin $path
} -returnCodes error -match glob -result {*has no operating point after its "set by" line}

test margin-garbled {a garbled "set by" line must fail} -setup fresh -body {
    set path [lock_file margin slow_cold 3 command.log "min_margin_mv = -37.3\nset by xdut.xsub.x35 somewhere\n  at 1 uA, VDS 1 mV, Vdsat 2 mV\n"]
    ::vptdatasheet::read_margin $path
} -returnCodes error -match glob -result {*cannot parse "set by xdut.xsub.x35 somewhere"}

test margin-section {one line a code with the device and its operating point} -setup fresh -body {
    set text [::vptdatasheet::margin_section [margin_run]]
    list [contains $text "   * - slow_cold\n     - 0\n     - -36.8\n     - xdut.xsub.x35\n     - (+FS, -FS)\n     - xdut.xsub.d3c, xdut.vcp, xdut.xsub.d3\n     - 1.912\n     - 160.4\n     - 197.2\n"] \
        [contains $text "   * - slow_cold\n     - 3\n     - -37.3\n"] [contains $text "For the row current_source_margin,"]
} -result {1 1 1}

test margin-row-differs {a log that disagrees with the row must fail} -setup fresh -body {
    ::vptdatasheet::margin_section [margin_run [dict create 3 [margin_log -74.6 xdut.xsub.x35 "(+FS, -FS)" 3 1.874 122.6 197.2]]]
} -returnCodes error -match glob -result {*gives -74.6 mV, but the row current_source_margin reads -37.3 mV at slow_cold, code 3}

test margin-other-code {a log set at another code must fail} -setup fresh -body {
    ::vptdatasheet::margin_section [margin_run [dict create 0 [margin_log -36.8 xdut.xsub.x35 "(+FS, -FS)" 3 1.912 160.4 197.2]]]
} -returnCodes error -match glob -result {*is set at code 3, not at code 0}

test margin-no-run {a code without its margin run must fail} -setup fresh -body {
    set run [margin_run]
    file delete -force [file join $::cases lock spec margin slow_cold_code_0]
    ::vptdatasheet::margin_section $run
} -returnCodes error -match glob -result {expected one margin run at slow_cold, code 0*}

finish
