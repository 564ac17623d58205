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
