# ------------------------------------------------------------------------------
# measure.tcl  waveform and transfer measurements of the DAC
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require math::fourier

namespace eval measure {
    namespace export *
}

# ------------------------------------------------------------------------------
# Input tables
# ------------------------------------------------------------------------------

# Reads a table of numbers with one header line of column names, as ngspice's
# wrdata writes it with wr_vecnames and wr_singlescale. Returns a dict from
# column name to a list of values. Any line that is not all finite decimal
# numbers fails, so Inf, NaN and hexadecimal words are refused.
proc measure::read_table {path {wanted {}}} {
    if {![file readable $path]} {
        error "measure: no readable file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line of column names"
        }
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $number has [llength $words] fields, not [llength $names]"
        }
        foreach name $names word $words {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]} {
                error "measure: $path line $number: '$word' is not a number"
            }
            set value [expr {double($word)}]
            if {abs($value) == Inf} {
                error "measure: $path line $number: '$word' is not a finite number"
            }
            dict lappend table $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $table $name]} {
            error "measure: $path has no column $name (it has [join $names {, }])"
        }
    }
    return $table
}

# Times must rise strictly, or interpolation and integrals are meaningless
proc measure::check_times {times} {
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {
            error "measure: time does not rise at $time"
        }
        set previous $time
    }
}

# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------

# Index of the last sample at or before time, by bisection
proc measure::locate {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values time} {
    set index [locate $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of values from start to stop
proc measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set first [locate $times $start]
    set last [locate $times $stop]
    set previous_time $start
    set previous_value [value_at $times $values $start]
    set sum 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $stop]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($stop - $previous_time)}]
}

proc measure::mean {times values start stop} {
    return [expr {[integral $times $values $start $stop] / ($stop - $start)}]
}

# Times at which values cross level in the given direction (rise or fall),
# linearly interpolated
proc measure::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$previous_time + ($level - $previous_value) \
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Area between a waveform and a reference function of time, absolute or
# signed, by a fine uniform grid laid over the waveform's own points
proc measure::area_against {times values start stop reference {kind absolute} {steps 4000}} {
    if {$kind ni {absolute signed}} {
        error "measure: no area of kind '$kind'"
    }
    set sum 0.0
    set step [expr {($stop - $start) / double($steps)}]
    set previous [expr {[value_at $times $values $start] - [{*}$reference $start]}]
    if {$kind eq "absolute"} {
        set previous [expr {abs($previous)}]
    }
    for {set index 1} {$index <= $steps} {incr index} {
        set time [expr {$start + $index * $step}]
        set error [expr {[value_at $times $values $time] - [{*}$reference $time]}]
        if {$kind eq "absolute"} {
            set error [expr {abs($error)}]
        }
        set sum [expr {$sum + 0.5 * ($error + $previous) * $step}]
        set previous $error
    }
    return $sum
}

# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

# Endpoint LSB from two levels; a DAC whose output falls with code is wrong
proc measure::endpoint_lsb {level_low level_high code_low code_high} {
    set lsb [expr {($level_high - $level_low) / double($code_high - $code_low)}]
    if {$lsb <= 0} {
        error "measure: the output falls or stays flat from code $code_low to $code_high"
    }
    return $lsb
}

# Worst deviation of the given codes from the line through codes 0 and 255
proc measure::endpoint_error {codes levels} {
    if {[llength $codes] != [llength $levels] || [llength $codes] < 3} {
        error "measure: need three or more codes, each with one level"
    }
    set low [lsearch -exact $codes 0]
    set high [lsearch -exact $codes 255]
    if {$low < 0 || $high < 0} {
        error "measure: the codes must include 0 and 255"
    }
    set zero [lindex $levels $low]
    set lsb [endpoint_lsb $zero [lindex $levels $high] 0 255]
    set worst 0.0
    foreach code $codes level $levels {
        set error [expr {($level - $zero) / $lsb - $code}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [expr {abs($worst)}]
}

# Endpoint DNL and INL, worst magnitude over all codes, from levels in code order
proc measure::dnl_inl {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "measure: need the levels of three or more codes"
    }
    set last [expr {$count - 1}]
    set lsb [endpoint_lsb [lindex $levels 0] [lindex $levels end] 0 $last]
    set zero [lindex $levels 0]
    set dnl 0.0
    set inl 0.0
    for {set code 1} {$code <= $last} {incr code} {
        set step [expr {([lindex $levels $code] - [lindex $levels [expr {$code - 1}]]) / $lsb - 1}]
        set error [expr {([lindex $levels $code] - $zero) / $lsb - $code}]
        set dnl [expr {max($dnl, abs($step))}]
        set inl [expr {max($inl, abs($error))}]
    }
    return [list $dnl $inl]
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# Spurious-free dynamic range in dB of coherent samples whose tone sits in
# bin. Every other bin from 1 up to and including Nyquist counts as a spur.
proc measure::sfdr {samples bin} {
    set count [llength $samples]
    if {$count < 8 || $bin < 1 || $bin >= $count / 2} {
        error "measure: $count samples cannot hold a tone in bin $bin"
    }
    set total 0.0
    foreach sample $samples {
        set total [expr {$total + $sample}]
    }
    set average [expr {$total / $count}]
    set centred {}
    foreach sample $samples {
        lappend centred [expr {$sample - $average}]
    }
    set spectrum [math::fourier::dft $centred]
    set tone 0.0
    set spur 0.0
    set nyquist [expr {$count % 2 == 0 ? $count / 2 : -1}]
    for {set index 1} {$index <= $count / 2} {incr index} {
        lassign [lindex $spectrum $index] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]

        # A real tone below Nyquist leaves half its power in its mirror bin,
        # so the Nyquist bin, which has no mirror, counts half
        if {$index == $nyquist} {
            set power [expr {0.5 * $power}]
        }
        if {$index == $bin} {
            set tone $power
        } else {
            set spur [expr {max($spur, $power)}]
        }
    }
    if {$tone <= 0} {
        error "measure: no tone in bin $bin"
    }
    if {$spur <= 0} {
        return 200.0
    }
    return [expr {10 * log10($tone / $spur)}]
}

# Largest spur of what is left once the samples are fitted by least squares
# to a + b code[n] + c code[n-1], in dBc of the tone in bin. The fit takes out
# the rounding of the codes and a linear settling tail, so what is left is the
# DAC's own error. Codes and previous codes hold one value for each sample.
proc measure::own_spur {samples codes previous bin} {
    set count [llength $samples]
    if {[llength $codes] != $count || [llength $previous] != $count} {
        error "measure: own spur needs one code and one previous code for each of $count samples"
    }
    if {$count < 8 || $bin < 1 || $bin >= $count / 2} {
        error "measure: $count samples cannot hold a tone in bin $bin"
    }

    # normal equations of the three-term fit
    set basis {}
    foreach code $codes last $previous {
        lappend basis [list 1.0 [expr {double($code)}] [expr {double($last)}]]
    }
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set vector {0 0 0}
    foreach row $basis sample $samples {
        for {set i 0} {$i < 3} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $sample}]
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set weights [solve3 $matrix $vector]

    set residual {}
    foreach row $basis sample $samples {
        set fit 0.0
        foreach term $row weight $weights {
            set fit [expr {$fit + $term * $weight}]
        }
        lappend residual [expr {$sample - $fit}]
    }

    set tone [bin_power [math::fourier::dft $samples] $bin $count]
    if {$tone <= 0} {
        error "measure: no tone in bin $bin"
    }
    set spectrum [math::fourier::dft $residual]
    set spur 0.0
    for {set index 1} {$index <= $count / 2} {incr index} {
        if {$index != $bin} {
            set spur [expr {max($spur, [bin_power $spectrum $index $count])}]
        }
    }
    if {$spur <= 0} {
        return -200.0
    }
    return [expr {10 * log10($spur / $tone)}]
}

# Power of one bin, the Nyquist bin counted half as in measure::sfdr
proc measure::bin_power {spectrum index count} {
    lassign [lindex $spectrum $index] real imaginary
    set power [expr {$real * $real + $imaginary * $imaginary}]
    if {$count % 2 == 0 && $index == $count / 2} {
        set power [expr {0.5 * $power}]
    }
    return $power
}

# Gaussian elimination with partial pivoting of a 3 x 3 system
proc measure::solve3 {matrix vector} {
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row $value]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        set scale [expr {abs([lindex $rows $pivot $column])}]
        if {$scale < 1e-12 * max(1.0, abs([lindex $rows 0 0]))} {
            error "measure: the fit to code and previous code is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set k $column} {$k < 4} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set solution {}
    for {set row 0} {$row < 3} {incr row} {
        lappend solution [expr {[lindex $rows $row 3] / [lindex $rows $row $row]}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

# Single-pole fit of a step from level_start to level_end launched at edge:
# tau from the first 10 % and 90 % crossings after the edge, delay so that
# the 50 % point fits
proc measure::single_pole {times values edge level_start level_end} {
    set direction [expr {$level_end > $level_start ? "rise" : "fall"}]
    foreach share {0.1 0.5 0.9} {
        set level [expr {$level_start + $share * ($level_end - $level_start)}]
        set after {}
        foreach time [crossings $times $values $level $direction] {
            if {$time > $edge} {
                lappend after $time
            }
        }
        if {![llength $after]} {
            error "measure: the step never crosses [expr {round($share * 100)}] % after the edge"
        }
        set at($share) [lindex $after 0]
    }
    set tau [expr {($at(0.9) - $at(0.1)) / log(9.0)}]
    set delay [expr {$at(0.5) - $edge - $tau * log(2.0)}]
    if {$tau <= 0} {
        error "measure: the step has no rise time"
    }
    return [list $tau $delay]
}

proc measure::ideal_step {edge delay tau level_start level_end time} {
    set start [expr {$edge + $delay}]
    if {$time <= $start} {
        return $level_start
    }
    return [expr {$level_end + ($level_start - $level_end) * exp(-($time - $start) / $tau)}]
}

# Glitch area in V s: the absolute difference from the ideal single-pole step
# between the run's own settled levels, over one period from the edge
proc measure::glitch_area {times values edge period level_start level_end tau delay} {
    set reference [list [namespace current]::ideal_step $edge $delay $tau $level_start $level_end]
    return [area_against $times $values $edge [expr {$edge + $period}] $reference]
}

# The same difference, signed, so that a step that arrives early reads positive
# on a rising step and negative on a falling one
proc measure::glitch_signed_area {times values edge period level_start level_end tau delay} {
    set reference [list [namespace current]::ideal_step $edge $delay $tau $level_start $level_end]
    return [area_against $times $values $edge [expr {$edge + $period}] $reference signed]
}

# Time from edge until the waveform last enters level_end +- tolerance, looked
# for up to stop. The entry is interpolated between the last point outside the
# band and the next one, because ngspice's points lie up to 1 ns apart in the
# tail of a step.
proc measure::settling {times values edge stop level_end tolerance} {
    set first [locate $times $edge]
    set last [locate $times $stop]
    set outside -1
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $times $index] >= $edge && abs([lindex $values $index] - $level_end) > $tolerance} {
            set outside $index
        }
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside >= $last} {
        error "measure: the waveform has not settled by $stop"
    }
    set t0 [lindex $times $outside]
    set t1 [lindex $times [expr {$outside + 1}]]
    set v0 [lindex $values $outside]
    set v1 [lindex $values [expr {$outside + 1}]]
    set band [expr {$v0 > $level_end ? $level_end + $tolerance : $level_end - $tolerance}]
    set entry [expr {$t0 + ($band - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    if {$entry >= $stop} {
        error "measure: the waveform has not settled by $stop"
    }
    return [expr {max($entry - $edge, 0.0)}]
}

# Time from edge at which a current steps through the middle of its step: the
# level before is the mean over the 2 ns before edge, the level after the mean
# over the 2 ns before stop, and the first crossing after edge is
# interpolated. A step smaller than floor is no step.
proc measure::steering_time {times values edge stop floor} {
    set first [locate $times [expr {$edge - 2e-9}]]
    set last [expr {[locate $times $stop] + 1}]
    set times [lrange $times $first $last]
    set values [lrange $values $first $last]
    set before [mean $times $values [expr {$edge - 2e-9}] $edge]
    set after [mean $times $values [expr {$stop - 2e-9}] $stop]
    if {abs($after - $before) < $floor} {
        error "measure: no step of at least $floor between $edge and $stop"
    }
    set middle [expr {($before + $after) / 2.0}]
    set direction [expr {$after > $before ? "rise" : "fall"}]
    foreach time [crossings $times $values $middle $direction] {
        if {$time >= $edge && $time <= $stop} {
            return [expr {$time - $edge}]
        }
    }
    error "measure: the step does not cross its middle between $edge and $stop"
}

# Rising edges of a clock column at half its swing
proc measure::clock_edges {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.1} {
        error "measure: the clock does not toggle"
    }
    return [crossings $times $clock [expr {0.5 * ($low + $high)}] rise]
}

package provide measure 1.0
