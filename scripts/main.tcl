#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# main.tcl  main benches side by side, with progress
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval main {
    variable running {}
    variable results {}
    variable printed
    array set printed {}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# One signoff sim a bench, its output kept in a log beside its run folder
proc main::start {config bench corner output} {
    variable running
    set folder [file join $output $bench]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder signoff.log]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    variable printed
    set printed($bench) {}
    dict set running $bench [dict create channel $channel log $log start [clock seconds]]
    fileevent $channel readable [list main::finish $bench]
    puts "main: $bench started"
}

proc main::finish {bench} {
    variable running
    variable results
    variable printed
    set channel [dict get $running $bench channel]
    append printed($bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set stream [open [dict get $running $bench log] w]
    puts -nonewline $stream $printed($bench)
    close $stream
    set seconds [expr {[clock seconds] - [dict get $running $bench start]}]
    dict set results $bench [dict create status $status log [dict get $running $bench log]]
    dict unset running $bench
    puts "main: $bench ended after $seconds s[expr {$status ? ", failed" : ""}]"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# The row lines of each bench, and the whole log of a bench that failed
proc main::report {benches} {
    variable results
    set failed 0
    foreach bench $benches {
        set stream [open [dict get $results $bench log] r]
        set lines [split [string trimright [read $stream]] \n]
        close $stream
        if {[dict get $results $bench status]} {
            incr failed
            puts "main: $bench failed, its signoff output follows"
            puts [join $lines \n]
            continue
        }
        set rows [lsearch -all -inline -regexp $lines {^row }]
        if {[llength $rows] == 0} {
            incr failed
            puts "main: $bench printed no row, its signoff output follows"
            puts [join $lines \n]
            continue
        }
        puts [join $rows \n]
    }
    return $failed
}

proc main::run {config corner jobs output benches} {
    variable running
    set waiting $benches
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            start $config [lindex $waiting 0] $corner $output
            set waiting [lrange $waiting 1 end]
        }
        vwait main::running
    }
    set failed [report $benches]
    puts "main: figures of signoff sim at $corner, not a sign-off"
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "main.tcl"} {
    if {[llength $argv] < 5 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
        puts stderr "usage: tclsh main.tcl CONFIG CORNER JOBS OUTPUT BENCH ..."
        exit 2
    }
    lassign $argv config corner jobs output
    exit [expr {[main::run $config $corner $jobs $output [lrange $argv 4 end]] ? 1 : 0}]
}
