# ------------------------------------------------------------------------------
# flow_report.test  router and slack figures of the decoder flow
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]
set cases [file join $here cases]

proc case {name} {
    flow_report::read_file [file join $::cases $name]
}

# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------
test route-known {the last iteration's count, not the first one's 13} -body {
    flow_report::route_violations [case route_known.log]
} -result 0

test route-two-left {two violations left after the last iteration read 2} -body {
    flow_report::route_violations [case route_two_left.log]
} -result 2

test route-incomplete {a log cut before the router completes fails} -body {
    flow_report::route_violations [case route_incomplete.log]
} -returnCodes error -match glob -result {*does not report complete detail routing*}

test route-no-count {a log without a violation count fails} -body {
    flow_report::route_violations [case route_no_count.log]
} -returnCodes error -match glob -result {*no violation count*}

test route-garbled {a garbled count line fails} -body {
    flow_report::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*unparsed router line*}

test route-empty {an empty log fails} -body {
    flow_report::route_violations ""
} -returnCodes error -match glob -result {*does not report complete detail routing*}

test route-missing-file {a missing log fails} -body {
    flow_report::read_file [file join $cases route_nofile.log]
} -returnCodes error -match glob -result {*cannot read*}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
test slack-known {hold binds when it is the smaller} -body {
    flow_report::worst_slack [case sta_known.log]
} -result 0.2270000001

test slack-setup-binds {a negative setup slack binds, printed after hold} -body {
    flow_report::worst_slack [case sta_hold_first.log]
} -result -0.35

test slack-no-hold {a report without hold slack fails} -body {
    flow_report::worst_slack [case sta_no_hold.log]
} -returnCodes error -match glob -result {*no hold slack*}

test slack-garbled {a garbled slack line fails} -body {
    flow_report::worst_slack [case sta_garbled.log]
} -returnCodes error -match glob -result {*unparsed slack line*}

test slack-unconstrained {an unconstrained slack fails} -body {
    flow_report::worst_slack [case sta_unconstrained.log]
} -returnCodes error -match glob -result {*no path is timed*}

test slack-twice {a slack reported twice fails} -body {
    flow_report::worst_slack "setup_slack 1.0\nhold_slack 0.5\nhold_slack 0.1\n"
} -returnCodes error -match glob -result {*reported twice*}

test slack-infinite {an infinite slack fails} -body {
    flow_report::worst_slack "setup_slack INF\nhold_slack 0.5\n"
} -returnCodes error -match glob -result {*unparsed slack line*}

# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------
test cpu-sum {user and system time of every step add up} -body {
    flow_report::cpu_seconds "Elapsed time: 0:16.73. CPU time: user 28.89 sys 1.07 (179%).\nElapsed time: 0:00.51. CPU time: user 0.43 sys 0.07 (100%).\n"
} -match glob -result 30.46*

cleanupTests
