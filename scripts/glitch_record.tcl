# ------------------------------------------------------------------------------
# glitch_record.tcl  glitch statistics of the mismatch record
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval record {
    variable bench   dac_glitch
    variable figures {glitch_pvs glitch_signed_pvs vs_therm_mv vs_binary_mv}

    # ngspice prints the source nodes into run.log, post.tcl the areas into
    # post.log
    variable logs    {run.log post.log}
}

# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

# A figure line reads "name = number". Any other line that starts with a
# wanted name and an equals sign is garbled, and so is a name printed twice.
proc record::printed {folder} {
    variable figures
    variable logs
    set found {}
    foreach log $logs {
        set path [file join $folder $log]
        if {![file readable $path]} {
            error "record: no readable $log in $folder"
        }
        set stream [open $path r]
        set lines [split [read $stream] \n]
        close $stream
        set number 0
        foreach line $lines {
            incr number
            if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $figures} {
                continue
            }
            if {![regexp {^(\w+) = (\S+)\s*$} $line -> name value] || ![finite $value]} {
                error "record: $path line $number is not a figure: $line"
            }
            if {[dict exists $found $name]} {
                error "record: $name is printed twice in $folder"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "record: no figure $name in $folder ([join $logs {, }])"
        }
    }
    return $found
}

proc record::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    expr {$value == $value && abs($value) < 1e300}
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

proc record::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation, n - 1 in the denominator
proc record::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "record: a sigma needs two samples or more, not $count"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# The value of largest magnitude, sign kept, the first on a tie
proc record::worst {values} {
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc record::summary {values} {
    list mean [mean $values] sigma [sigma $values] worst [worst $values]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# Sample folders of each corner, in order of their number. The nominal run of
# a corner is not a sample and is left out.
proc record::samples {spec} {
    variable bench
    set folder [file join $spec $bench]
    if {![file isdirectory $folder]} {
        error "record: no run folder of bench $bench in $spec"
    }
    set found {}
    foreach path [glob -nocomplain -types d -directory $folder *_sample_*] {
        if {[regexp {^(.+)_sample_(\d+)$} [file tail $path] -> corner number]} {
            dict lappend found $corner [list $number $path]
        }
    }
    set corners {}
    foreach corner [lsort [dict keys $found]] {
        dict set corners $corner [lsort -integer -index 0 [dict get $found $corner]]
    }
    return $corners
}

# Statistics of each corner. With corners given, each must be there; with a
# count given, its samples must be exactly 1 to count.
proc record::statistics {spec {corners {}} {count {}}} {
    set found [samples $spec]
    if {![llength $corners]} {
        set corners [dict keys $found]
    }
    if {![llength $corners]} {
        error "record: no mismatch sample of any corner in $spec"
    }

    set results {}
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            error "record: no mismatch sample at $corner in $spec"
        }
        set runs [dict get $found $corner]
        set numbers [lmap run $runs {lindex $run 0}]
        if {$count ne ""} {
            set expected {}
            for {set number 1} {$number <= $count} {incr number} {
                lappend expected $number
            }
            if {$numbers ne $expected} {
                error "record: $corner has samples [join $numbers {, }], not 1 to $count"
            }
        }

        set area {}
        set signed {}
        set difference {}
        foreach run $runs {
            set printed [printed [lindex $run 1]]
            lappend area [dict get $printed glitch_pvs]
            lappend signed [dict get $printed glitch_signed_pvs]
            lappend difference [expr {[dict get $printed vs_therm_mv] - [dict get $printed vs_binary_mv]}]
        }
        dict set results $corner [dict create samples [llength $runs] \
            area [summary $area] signed [summary $signed] difference [summary $difference]]
    }
    return $results
}

proc record::report {spec results} {
    set lines [list "Glitch of 127 to 128 over mismatch samples, $spec" ""]
    lappend lines [format "%-14s %7s   %-23s   %-23s   %-23s" corner samples \
        "area (pV s)" "signed area (pV s)" "vs_therm - vs_binary (mV)"]
    lappend lines [format "%-14s %7s   %7s %7s %7s   %7s %7s %7s   %7s %7s %7s" {} {} \
        mean sigma worst mean sigma worst mean sigma worst]
    dict for {corner result} $results {
        set row [list $corner [dict get $result samples]]
        foreach part {area signed difference} {
            foreach item {mean sigma worst} {
                lappend row [dict get $result $part $item]
            }
        }
        lappend lines [format "%-14s %7d   %7.3f %7.3f %7.3f   %7.3f %7.3f %7.3f   %7.2f %7.2f %7.2f" {*}$row]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "glitch_record.tcl"} {
    set corners {}
    set count {}
    set specs {}
    set usable 1
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -glob -- $argument {
            --corners { set corners [split [lindex $argv [incr index]] ,] }
            --samples { set count [lindex $argv [incr index]] }
            -*        { set usable 0 }
            default   { lappend specs $argument }
        }
    }
    if {$count ne "" && (![string is integer -strict $count] || $count < 2)} {
        set usable 0
    }
    if {!$usable || [llength $specs] != 1} {
        puts stderr "usage: tclsh glitch_record.tcl ?--corners A,B,...? ?--samples COUNT? SPEC_FOLDER"
        exit 2
    }
    if {[catch {puts [record::report [lindex $specs 0] [record::statistics [lindex $specs 0] $corners $count]]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
