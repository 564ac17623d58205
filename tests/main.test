# ------------------------------------------------------------------------------
# main.test  report of the main job
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts main.tcl]
set scratch [makeDirectory main_logs]

proc result {bench status text} {
    set log [file join $::scratch $bench.log]
    set stream [open $log w]
    puts -nonewline $stream $text
    close $stream
    dict set main::results $bench [dict create status $status log $log]
}

test report-rows {only the row lines of each bench, in bench order} -body {
    set main::results {}
    result dac_glitch 0 "dac_glitch tt_3v3_27c: a=1, b=2\nrow glitch, met: 0.6 pVs\nNot a sign-off.\n"
    result dac_fullscale 0 "dac_fullscale tt_3v3_27c: c=3\nrow full_scale, met: 1.0 mA\n"
    main::report {dac_fullscale dac_glitch}
} -output "row full_scale, met: 1.0 mA\nrow glitch, met: 0.6 pVs\n" -result 0

test report-failed {a failed bench counts and prints its whole output} -body {
    set main::results {}
    result dac_glitch 1 "SIGNOFF ERROR: no deck\n"
    main::report {dac_glitch}
} -output "main: dac_glitch failed, its signoff output follows\nSIGNOFF ERROR: no deck\n" -result 1

test report-no-row {a bench that printed no row counts as failed} -body {
    set main::results {}
    result dac_glitch 0 "dac_glitch tt_3v3_27c: a=1\n"
    result dac_fullscale 0 "row full_scale, met: 1.0 mA\n"
    main::report {dac_glitch dac_fullscale}
} -output "main: dac_glitch printed no row, its signoff output follows\ndac_glitch tt_3v3_27c: a=1\nrow full_scale, met: 1.0 mA\n" -result 1

cleanupTests
