# tcltest suite for tools/model_table.tcl
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose e

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model_table]
file delete -force $cases
file mkdir $cases

set argv0 tests
source [file join $root tools model_table.tcl]

proc write_corner {corner text} {
    set folder [file join $::cases $corner spec model ${corner}_code_3.0]
    file mkdir $folder
    set handle [open [file join $folder parameters.txt] w]
    puts -nonewline $handle $text
    close $handle
}

test table-known {two corners side by side, units from the names} -body {
    write_corner typ "ilim_ua = 5.214\ntau_s_ns = 160.1\nk_per_ua = 70.38\nc11 = 1.027\n"
    write_corner slow_cold "ilim_ua = 5.195\ntau_s_ns = 123.1\nk_per_ua = 72.15\nc11 = 1.014\n"
    lrange [split [main [list $cases typ slow_cold]] "\n"] 4 end
} -output {*| ilim | uA | 5.214 | 5.195 |
| tau_s | ns | 160.1 | 123.1 |
| k | 1/uA | 70.38 | 72.15 |
| c11 |  | 1.027 | 1.014 |
} -match glob

test table-missing {a corner without a parameters file must fail} -body {
    main [list $cases typ fast_hot]
} -returnCodes error -match glob -result {no parameters file:*fast_hot*}

test table-garbled {a line that is not "name = number" must fail} -body {
    write_corner fast_hot "ilim_ua = 5.222\ntau_s_ns = ?\n"
    main [list $cases typ fast_hot]
} -returnCodes error -match glob -result {*line 2 is not*}

test table-names {corners with different figures must fail} -body {
    write_corner fast_hot "ilim_ua = 5.222\ntau_s_ns = 191.2\nk_per_ua = 68.2\n"
    main [list $cases typ fast_hot]
} -returnCodes error -match glob -result {the figures of fast_hot differ*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $cases
if {$failed > 0} {
    exit 1
}
