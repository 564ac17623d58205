# ------------------------------------------------------------------------------
# post.test  known answers of the bench figures
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post.tcl]
source [file join $here signals.tcl]
set cases [file join $here cases]
set scratch [makeDirectory post_waves]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc wave {name bench lsb args} {
    set path [file join $::scratch $name.txt]
    set codes [stimulus::codes $bench]
    signals::write_wave $path $codes [signals::ideal_levels $codes $lsb] {*}$args
    return $path
}

proc figure {figures name} {
    dict get $figures $name
}

set lsb [expr {1.0 / 255}]

# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------
test glitch-clean-large-lsb {a clean step 10 % above one nominal LSB reads near zero} -body {
    set figures [post::glitch [wave clean_large glitch [expr {1.1 * $lsb}]]]
    list [expr {[figure $figures glitch_pvs] < 0.05}] [near [figure $figures step_127_128_lsb] 1.0 0.01]
} -result {1 1}

test glitch-doublet {a planted doublet of 1 pV s reads 1 pV s} -body {
    set start [expr {[stimulus::output_start 6] + 1.5e-9}]
    set path [wave doublet glitch $lsb extra [list signals::doublet $start 100e-12 5e-3] step 5e-12]
    near [figure [post::glitch $path] glitch_pvs] 1.0 0.05
} -result 1

test glitch-doublet-double {twice the doublet reads twice the area} -body {
    set start [expr {[stimulus::output_start 6] + 1.5e-9}]
    set path [wave doublet_double glitch $lsb extra [list signals::doublet $start 100e-12 10e-3] step 5e-12]
    near [figure [post::glitch $path] glitch_pvs] 2.0 0.08
} -result 1

test glitch-step-fit {tau and the delay from the clock's rising edge} -body {
    set figures [post::glitch [wave fit glitch $lsb tau 1.4e-9 delay 1.0e-9]]
    list [near [figure $figures step_tau_ns] 1.4 0.02] [near [figure $figures step_delay_ns] 0.95 0.03]
} -result {1 1}

# The doublet starts half a grid step off the 5 ps grid, because a point on
# its edge would add or drop 0.025 pV s
test glitch-late-in-period {a doublet late in the period still counts} -body {
    set start [expr {[stimulus::output_start 6] + 14.0025e-9}]
    set path [wave doublet_late_in_period glitch $lsb extra [list signals::doublet $start 100e-12 5e-3] step 5e-12]
    set figures [post::glitch $path]
    list [near [figure $figures glitch_pvs] 1.0 0.05] [near [figure $figures glitch_signed_pvs] 0.0 0.02]
} -result {1 1}

test glitch-short-clean {the short sequence: a clean step reads near zero, and no 128 to 129 figure} -body {
    set figures [post::glitch_short [wave short_clean glitch_short $lsb]]
    list [expr {[figure $figures glitch_pvs] < 0.05}] [near [figure $figures step_127_128_lsb] 1.0 0.01] \
        [dict exists $figures glitch_128_129_pvs]
} -result {1 1 0}

test glitch-short-doublet {the short sequence: a planted doublet of 1 pV s reads 1 pV s} -body {
    set start [expr {[stimulus::output_start 4] + 1.5e-9}]
    set path [wave short_doublet glitch_short $lsb extra [list signals::doublet $start 100e-12 5e-3] step 5e-12]
    near [figure [post::glitch_short $path] glitch_pvs] 1.0 0.05
} -result 1

test glitch-short-cut {a short-sequence run cut before its last edge fails} -body {
    set path [wave short_cut glitch_short $lsb]
    set stream [open $path r]
    set lines [lrange [split [read $stream] \n] 0 5000]
    close $stream
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    post::glitch_short $path
} -returnCodes error -match glob -result {*cut short*}

# A single-pole step of height that starts at start, less the same step
# started advance earlier: the error of a step that is early by advance
proc early_step {start height tau advance time} {
    set early [expr {$start - $advance}]
    set value 0.0
    if {$time > $early} {
        set value [expr {$height * (1 - exp(-($time - $early) / $tau))}]
    }
    if {$time > $start} {
        set value [expr {$value - $height * (1 - exp(-($time - $start) / $tau))}]
    }
    return $value
}

proc early_steps {first first_advance second second_advance time} {
    expr {[early_step $first $::lsb 1.4e-9 $first_advance $time] + [early_step $second $::lsb 1.4e-9 $second_advance $time]}
}

# A 1-LSB step that leads the full-scale step by 90 ps leaves 0.353 pV s of one
# sign, and one that lags by 50 ps leaves 0.196 pV s of the other
test glitch-step-offsets {early and late 1-LSB steps: signed areas and own delays} -body {
    set first [expr {[stimulus::output_start 6] + 1.0e-9}]
    set second [expr {[stimulus::output_start 8] + 1.0e-9}]
    set path [wave offsets glitch $lsb extra [list early_steps $first 90e-12 $second -50e-12]]
    set figures [post::glitch $path]
    set early_area [expr {$lsb * 90e-12 * 1e12}]
    set lag_area [expr {$lsb * 50e-12 * 1e12}]
    list [near [figure $figures glitch_pvs] $early_area 0.01] \
         [near [figure $figures glitch_signed_pvs] $early_area 0.01] \
         [near [figure $figures step_127_128_delay_ns] 0.86 0.01] \
         [near [figure $figures step_127_128_tau_ns] 1.4 0.02] \
         [near [figure $figures glitch_128_129_pvs] $lag_area 0.01] \
         [near [figure $figures glitch_128_129_signed_pvs] [expr {-$lag_area}] 0.01] \
         [near [figure $figures step_128_129_delay_ns] 1.0 0.01] \
         [near [figure $figures step_delay_ns] 0.95 0.01]
} -result {1 1 1 1 1 1 1 1}

test glitch-128-129-doublet {a doublet after the 128 to 129 edge counts there alone} -body {
    set start [expr {[stimulus::output_start 8] + 1.5e-9}]
    set path [wave doublet_129 glitch $lsb extra [list signals::doublet $start 100e-12 2.5e-3] step 5e-12]
    set figures [post::glitch $path]
    list [near [figure $figures glitch_128_129_pvs] 0.5 0.03] [expr {[figure $figures glitch_pvs] < 0.05}] \
         [near [figure $figures step_128_129_lsb] 1.0 0.01]
} -result {1 1 1}

test glitch-outside-period {a doublet one period late is not counted} -body {
    set start [expr {[stimulus::output_start 7] + 1.5e-9}]
    set path [wave doublet_late glitch $lsb extra [list signals::doublet $start 100e-12 5e-3] step 5e-12]
    expr {[figure [post::glitch $path] glitch_pvs] < 0.05}
} -result 1

# ------------------------------------------------------------------------------
# Major carries
# ------------------------------------------------------------------------------
# The carries bench reads the slice currents from a file beside its waveform
proc carries_run {name args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set codes [stimulus::codes carries]
    set wave_options [dict filter $args key tau delay step extra]
    set current_options [dict filter $args key skews]
    signals::write_wave [file join $folder carries.dat] $codes [signals::ideal_levels $codes $::lsb] {*}$wave_options
    set skews [expr {[dict exists $args skews] ? [dict get $args skews] : {}}]
    signals::write_currents [file join $folder carries_currents.dat] $codes extra $skews
    return [file join $folder carries.dat]
}

test carries-clean {clean steps leave no carry glitch and no skew} -body {
    set figures [post::carries [carries_run clean]]
    list [expr {[figure $figures worst_carry_pvs] < 0.05}] [expr {[figure $figures worst_carry_skew_ps] < 0.5}] \
        [expr {[llength $figures] / 2}]
} -result {1 1 46}

# A doublet after the 64 to 63 edge (sample 32) belongs to that edge alone
test carries-doublet {a planted doublet reads at its own carry} -body {
    set start [expr {[stimulus::output_start 32] + 1.5e-9}]
    set figures [post::carries [carries_run doublet extra [list signals::doublet $start 100e-12 5e-3] step 5e-12]]
    list [near [figure $figures glitch_64_63_pvs] 1.0 0.05] [expr {[figure $figures glitch_63_64_pvs] < 0.05}] \
         [near [figure $figures worst_carry_pvs] 1.0 0.05]
} -result {1 1 1}

# Slice 5 switches at 31 to 32 and back, not at 63 to 64; slice 0 at every carry
test carries-skew-thermometer {a late thermometer slice reads at its carries only} -body {
    set figures [post::carries [carries_run late5 skews {5 20e-12}]]
    list [near [figure $figures skew_31_32_ps] 20 1] [near [figure $figures skew_32_31_ps] 20 1] \
        [expr {[figure $figures skew_63_64_ps] < 1}] [near [figure $figures worst_carry_skew_ps] 20 1]
} -result {1 1 1 1}

test carries-skew-worst {the worst skew is the largest in either order} -body {
    set early [post::carries [carries_run late6 skews {6 30e-12 0 10e-12}]]
    set late [post::carries [carries_run late0 skews {6 10e-12 0 30e-12}]]
    list [near [figure $early skew_63_64_ps] 30 1] [near [figure $early worst_carry_skew_ps] 30 1] \
        [near [figure $late skew_1_2_ps] 30 1] [near [figure $late worst_carry_skew_ps] 30 1]
} -result {1 1 1 1}

test carries-currents-missing {a carries run without its currents fails} -body {
    set folder [file join $::scratch missing]
    file mkdir $folder
    set codes [stimulus::codes carries]
    signals::write_wave [file join $folder carries.dat] $codes [signals::ideal_levels $codes $::lsb]
    post::carries [file join $folder carries.dat]
} -returnCodes error -match glob -result {*no readable file*carries_currents.dat}

test carries-currents-garbled {a garbled current fails} -body {
    set path [file join $::scratch garbled_currents.dat]
    set stream [open $path w]
    puts $stream "time slice0 slice1 slice2 slice3 slice4 slice5 slice6 slice7 slice8 slice9 slice10 slice11"
    puts $stream "0 1 2 3 4 5 6 7 8 9 10 11 12"
    puts $stream "1e-9 1 2 3 x 5 6 7 8 9 10 11 12"
    close $stream
    post::slice_currents $path
} -returnCodes error -match glob -result {*'x' is not a number}

test steering-time {a ramp reads at its middle, a flat line is no step} -body {
    set times {0 1e-9 2e-9 2.1e-9 4e-9 6e-9}
    set values {0 0 0 1e-5 1e-5 1e-5}
    list [near [expr {[measure::steering_time $times $values 2e-9 6e-9 1e-6] * 1e12}] 50 0.5] \
        [catch {measure::steering_time $times {0 0 0 0 0 0} 2e-9 6e-9 1e-6}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
proc tail {start amplitude tau time} {
    if {$time < $start} {
        return 0.0
    }
    expr {$amplitude * exp(-($time - $start) / $tau)}
}

test settling-single-pole {a full-scale single pole settles in delay + tau ln 510} -body {
    set figures [post::settling [wave settle settling $lsb tau 1.4e-9 delay 1.0e-9]]
    near [figure $figures settling_ns] [expr {0.95 + 1.4 * log(510)}] 0.05
} -result 1

test settling-slow-rise {a slow tail after the rising step sets the figure} -body {
    set start [expr {[stimulus::output_start 2] + 1e-9}]
    set figures [post::settling [wave tail_rise settling $lsb extra [list tail $start [expr {-8 * $lsb}] 4e-9]]]
    list [expr {[figure $figures settling_ns] > 11.5}] [near [figure $figures settling_ns] [figure $figures settling_rise_ns] 1e-9]
} -result {1 1}

test settling-slow-fall {and after the falling step, in the other order} -body {
    set start [expr {[stimulus::output_start 5] + 1e-9}]
    set figures [post::settling [wave tail_fall settling $lsb extra [list tail $start [expr {8 * $lsb}] 4e-9]]]
    list [expr {[figure $figures settling_ns] > 11.5}] [near [figure $figures settling_ns] [figure $figures settling_fall_ns] 1e-9]
} -result {1 1}

test settling-late-clock {the figure counts from the measured clock edge} -body {
    set figures [post::settling [wave late_clock settling $lsb clock_skew 2e-9 delay 3e-9]]
    near [figure $figures settling_ns] [expr {0.95 + 1.4 * log(510)}] 0.05
} -result 1

# ------------------------------------------------------------------------------
# Function
# ------------------------------------------------------------------------------
proc function_wave {name changes} {
    set codes [stimulus::codes function]
    set levels [signals::ideal_levels $codes $::lsb]
    foreach {code amount} $changes {
        set index [lsearch -exact $codes $code]
        lset levels $index [expr {[lindex $levels $index] + $amount * $::lsb}]
    }
    set path [file join $::scratch $name.txt]
    signals::write_wave $path $codes $levels
    return $path
}

test function-ideal {an ideal transfer reads near zero} -body {
    expr {[figure [post::function [function_wave ideal {}]] worst_error_lsb] < 0.01}
} -result 1

test function-both-orders {0.6 LSB at code 128 beats 0.3 at code 127, either sign} -body {
    list [near [figure [post::function [function_wave up {127 0.3 128 0.6}]] worst_error_lsb] 0.6 0.01] \
         [near [figure [post::function [function_wave down {127 -0.6 128 -0.3}]] worst_error_lsb] 0.6 0.01]
} -result {1 1}

test function-inverted {an output that falls with code fails} -body {
    set codes [stimulus::codes function]
    set path [file join $::scratch inverted.txt]
    signals::write_wave $path $codes [signals::ideal_levels $codes [expr {-$lsb}]]
    post::function $path
} -returnCodes error -match glob -result {*falls or stays flat*}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
# Each period mean of a single pole is (1 - a) c(k) + a c(k - 1), where a is
# (delay + tau (1 - exp(-(T - delay) / tau))) / T from the clock's 50 % point
test sfdr-single-pole {period means of a single pole give the filtered codes' SFDR} -body {
    set tau 1.4e-9
    set delay 0.95e-9
    set period $stimulus::period
    set share [expr {($delay + $tau * (1 - exp(-($period - $delay) / $tau))) / $period}]
    set codes [stimulus::sfdr_codes]
    set expected {}
    for {set index 3} {$index < 131} {incr index} {
        lappend expected [expr {(1 - $share) * [lindex $codes $index] + $share * [lindex $codes [expr {$index - 1}]]}]
    }
    set value [figure [post::sfdr [wave sfdr sfdr $lsb step 50e-12]] sfdr_db]
    list [near $value [measure::sfdr $expected 3] 0.1] [format %.2f $value] [format %.2f [measure::sfdr $expected 3]]
} -match glob -result {1 *}

# A level added over the output period of sample 2, which settles the record,
# must not count, and one over sample 130, the last of the record, must
proc bump {first last height time} {
    foreach {sample amount} [list $first [expr {10 * $height}] $last $height] {
        set start [expr {[stimulus::output_start $sample] + 0.5e-9}]
        if {$time >= $start && $time < $start + 19e-9} {
            return $amount
        }
    }
    return 0.0
}

test sfdr-record-window {the record runs from sample 3 to sample 130} -body {
    set tau 1.4e-9
    set delay 0.95e-9
    set period $stimulus::period
    set share [expr {($delay + $tau * (1 - exp(-($period - $delay) / $tau))) / $period}]
    set codes [stimulus::sfdr_codes]
    set expected {}
    for {set index 3} {$index < 131} {incr index} {
        lappend expected [expr {(1 - $share) * [lindex $codes $index] + $share * [lindex $codes [expr {$index - 1}]]}]
    }
    lset expected end [expr {[lindex $expected end] + 2.0 * 19 / 20}]
    set value [figure [post::sfdr [wave sfdr_bump sfdr $lsb step 50e-12 extra [list bump 2 130 [expr {2 * $lsb}]]]] sfdr_db]
    list [near $value [measure::sfdr $expected 3] 0.1] [format %.2f $value] [format %.2f [measure::sfdr $expected 3]]
} -match glob -result {1 *}

# The single pole's period means are exactly the fit, so nothing is left
test own-spur-single-pole {a single pole leaves no own spur} -body {
    set figures [post::sfdr [wave sfdr sfdr $lsb step 50e-12]]
    expr {[figure $figures own_spur_dbc] < -90}
} -result 1

# Raising sample 130 by 1.9 LSB leaves a lone sample in the residual, whose
# spectrum is flat
test own-spur-bump {a level over the last sample reads as in the period means} -body {
    set tau 1.4e-9
    set delay 0.95e-9
    set period $stimulus::period
    set share [expr {($delay + $tau * (1 - exp(-($period - $delay) / $tau))) / $period}]
    set codes [stimulus::sfdr_codes]
    set expected {}
    for {set index 3} {$index < 131} {incr index} {
        lappend expected [expr {(1 - $share) * [lindex $codes $index] + $share * [lindex $codes [expr {$index - 1}]]}]
    }
    lset expected end [expr {[lindex $expected end] + 2.0 * 19 / 20}]
    set known [measure::own_spur $expected [lrange $codes 3 end] [lrange $codes 2 end-1] 3]
    set figures [post::sfdr [wave own_bump sfdr $lsb step 50e-12 extra [list bump 2 130 [expr {2 * $lsb}]]]]
    list [near [figure $figures own_spur_dbc] $known 0.3] [expr {$known > -75 && $known < -65}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
test linearity-file {a file of 256 codes with one raised code} -body {
    set path [file join $scratch linearity.txt]
    set stream [open $path w]
    puts $stream "code vdiff"
    for {set code 0} {$code < 256} {incr code} {
        puts $stream "$code [expr {-0.5 + $code * $lsb + ($code == 77 ? 0.25 * $lsb : 0)}]"
    }
    close $stream
    set figures [post::linearity $path]
    list [near [figure $figures dnl_lsb] 0.25 1e-6] [near [figure $figures inl_lsb] 0.25 1e-6]
} -result {1 1}

test linearity-swapped-codes {codes out of order fail} -body {
    post::linearity [file join $cases linearity_codes_swapped.txt]
} -returnCodes error -match glob -result {*code 11 in place of 10*}

test linearity-short {a file short of codes fails} -body {
    post::linearity [file join $cases linearity_short.txt]
} -returnCodes error -match glob -result {*201 codes, not 256*}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
test post-missing-file {a missing waveform fails} -body {
    post::glitch [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no readable file*}

test post-garbled {a garbled waveform fails} -body {
    post::settling [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test post-cut-short {a run cut short of its clock edges fails} -body {
    set source [wave full glitch $lsb]
    set path [file join $scratch cut.txt]
    set input [open $source r]
    set output [open $path w]
    for {set line 0} {$line < 4000} {incr line} {
        puts $output [gets $input]
    }
    close $input
    close $output
    post::glitch $path
} -returnCodes error -match glob -result {*clock edges*}

test post-cut-before-last-edge {a run cut just before its last clock edge fails plainly} -body {
    set source [wave full_last glitch $lsb]
    set path [file join $scratch cut_last.txt]
    set last [stimulus::output_start [llength [stimulus::codes glitch]]]
    set input [open $source r]
    set output [open $path w]
    puts $output [gets $input]
    while {[gets $input line] >= 0 && [lindex $line 0] < $last - 0.2e-9} {
        puts $output $line
    }
    close $input
    close $output
    post::glitch $path
} -returnCodes error -match glob -result {*clock edges*cut short*}

test post-inf {a waveform holding Inf fails} -body {
    post::glitch [file join $cases wave_inf.txt]
} -returnCodes error -match glob -result {*Inf*not a number*}

test post-unknown-bench {a bench with no figures fails} -body {
    post::run power [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*no figures*}

test post-command-line {the command exits 1 on a bad file} -body {
    set code [catch {exec tclsh [file join $here .. scripts post.tcl] glitch [file join $cases wave_nan.txt]} message]
    list $code [string match *Error:* $message]
} -result {1 1}

cleanupTests
