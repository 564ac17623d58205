# ------------------------------------------------------------------------------
# signals.tcl  known-answer DAC waveforms for the tests
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval signals {}

# Writes a file of time, clk and vdiff as a bench would: each sample's level
# comes from levels, and moves as a single pole (tau) after delay from the
# clock edge that launches it. extra is a command prefix that adds a voltage
# at each time; clock_skew shifts the clock column.
proc signals::write_wave {path codes levels args} {
    set options [dict merge {tau 1.4e-9 delay 1.0e-9 step 20e-12 extra {} clock_skew 0} $args]
    dict with options {}
    set period $::stimulus::period
    set first $::stimulus::first_edge
    set rise $::stimulus::edge_time
    set stop [expr {$first + ([llength $codes] + 1) * $period + $clock_skew + 1e-9}]
    set stream [open $path w]
    puts $stream "time clk vdiff"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time - $first - $clock_skew + 10 * $period, $period)}]
        set clock [expr {$phase < $rise ? 1.2 * $phase / $rise
                         : $phase < $period / 2 ? 1.2
                         : $phase < $period / 2 + $rise ? 1.2 * (1 - ($phase - $period / 2) / $rise)
                         : 0.0}]
        set value [lindex $levels 0]
        for {set sample 0} {$sample < [llength $codes]} {incr sample} {
            set start [expr {$first + ($sample + 1) * $period + $delay}]
            if {$time <= $start} {
                break
            }
            set from [expr {$sample == 0 ? [lindex $levels 0] : [lindex $levels [expr {$sample - 1}]]}]
            set to [lindex $levels $sample]
            set value [expr {$value + ($to - $from) * (1 - exp(-($time - $start) / $tau))}]
        }
        if {[llength $extra]} {
            set value [expr {$value + [{*}$extra $time]}]
        }
        puts $stream [format "%.6e %.6e %.9e" $time $clock $value]
    }
    close $stream
}

# Levels of an ideal DAC of the given LSB, in volts, with a 0.5 V offset
proc signals::ideal_levels {codes lsb} {
    set levels {}
    foreach code $codes {
        lappend levels [expr {-0.5 + $code * $lsb}]
    }
    return $levels
}

# A doublet: +height for width, then -height for width, from start
proc signals::doublet {start width height time} {
    if {$time < $start || $time >= $start + 2 * $width} {
        return 0.0
    }
    return [expr {$time < $start + $width ? $height : -$height}]
}

# Writes the difference of the two switch currents of each slice, columns
# slice0 to slice11, as dac_carries does: each slice steps between -k and +k
# unit currents in a 100 ps ramp that starts delay after the clock edge that
# moves the output, plus the slice's own entry of extra (a dict of slice to
# seconds).
proc signals::write_currents {path codes args} {
    set options [dict merge {delay 0.5e-9 step 50e-12 extra {} unit 3.92e-6} $args]
    dict with options {}
    set weights {1 2 4 8 16 32 32 32 32 32 32 32}
    set period $::stimulus::period
    set first $::stimulus::first_edge
    set stop [expr {$first + ([llength $codes] + 1) * $period + 1e-9}]

    # steps of each slice: start time, level before, level after
    for {set slice 0} {$slice < 12} {incr slice} {
        set own [expr {[dict exists $extra $slice] ? [dict get $extra $slice] : 0.0}]
        set level [expr {[lindex [post::selects [lindex $codes 0]] $slice] ? 1.0 : -1.0}]
        set steps($slice) {}
        for {set sample 1} {$sample < [llength $codes]} {incr sample} {
            set target [expr {[lindex [post::selects [lindex $codes $sample]] $slice] ? 1.0 : -1.0}]
            if {$target != $level} {
                lappend steps($slice) [expr {$first + ($sample + 1) * $period + $delay + $own}] $level $target
                set level $target
            }
        }
        set initial($slice) [expr {[lindex [post::selects [lindex $codes 0]] $slice] ? 1.0 : -1.0}]
    }

    set stream [open $path w]
    set header time
    for {set slice 0} {$slice < 12} {incr slice} {
        append header " slice$slice"
    }
    puts $stream $header
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set row [format %.6e $time]
        for {set slice 0} {$slice < 12} {incr slice} {
            set value $initial($slice)
            foreach {start from to} $steps($slice) {
                if {$time <= $start} {
                    break
                }
                set value [expr {$from + ($to - $from) * min(1.0, ($time - $start) / 100e-12)}]
            }
            append row [format " %.9e" [expr {$value * [lindex $weights $slice] * $unit}]]
        }
        puts $stream $row
    }
    close $stream
}
