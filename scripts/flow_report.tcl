# ------------------------------------------------------------------------------
# flow_report.tcl  router violations and slack from the decoder flow
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file readable $path]} {
        error "flow_report: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Detailed router
# ------------------------------------------------------------------------------
# The count of the last iteration before the router reports completion
proc flow_report::route_violations {text} {
    set count ""
    set complete 0
    foreach line [split $text \n] {
        if {[string match {\[INFO DRT-0199\]*} $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                error "flow_report: unparsed router line: $line"
            }
        } elseif {[regexp {^\[INFO DRT-0198\] Complete detail routing\.$} $line]} {
            set complete 1
            break
        }
    }
    if {!$complete} {
        error "flow_report: the router log does not report complete detail routing"
    }
    if {$count eq ""} {
        error "flow_report: the router log gives no violation count"
    }
    return [scan $count %d]
}

# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------
# Worst of setup and hold from the lines that sta.tcl prints
proc flow_report::worst_slack {text} {
    set slack [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(setup|hold)_slack\M} $line -> check]} continue
        if {![regexp {^(setup|hold)_slack (\S+)$} $line -> check value]
                || ![string is double -strict $value]
                || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "flow_report: unparsed slack line: $line"
        }
        # OpenSTA gives a huge slack where nothing is constrained
        if {abs($value) > 1e6} {
            error "flow_report: $check slack $value, so no path is timed"
        }
        if {[dict exists $slack $check]} {
            error "flow_report: $check slack is reported twice"
        }
        dict set slack $check $value
    }
    foreach check {setup hold} {
        if {![dict exists $slack $check]} {
            error "flow_report: no $check slack"
        }
    }
    return [expr {min([dict get $slack setup], [dict get $slack hold])}]
}

# Wall and CPU seconds summed over the flow's steps
proc flow_report::cpu_seconds {text} {
    set total 0.0
    foreach {-> user system} [regexp -all -inline {CPU time: user ([\d.]+) sys ([\d.]+)} $text] {
        set total [expr {$total + $user + $system}]
    }
    return $total
}
