# ------------------------------------------------------------------------------
# post.tcl  figures of a DAC bench from its waveform file
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] stimulus.tcl]

namespace eval post {
    variable settle_window {3e-9 0.5e-9}
}

# ------------------------------------------------------------------------------
# Waveform access
# ------------------------------------------------------------------------------

# Columns time, clk and vdiff, and the measured rising clock edges
proc post::load {path bench} {
    set table [measure::read_table $path {time clk vdiff}]
    set times [dict get $table time]
    measure::check_times $times
    set edges [measure::clock_edges $times [dict get $table clk]]
    set needed [expr {[llength [stimulus::codes $bench]] + 2}]
    if {[llength $edges] < $needed} {
        error "post: $path holds [llength $edges] clock edges, bench $bench needs $needed, so the run was cut short"
    }
    return [list $times [dict get $table vdiff] $edges]
}

# Settled level of sample index: the end of its output period
proc post::settled {times values edges index} {
    variable settle_window
    lassign $settle_window early late
    set end [lindex $edges [expr {$index + 2}]]
    return [measure::mean $times $values [expr {$end - $early}] [expr {$end - $late}]]
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The 256 levels of a DC transfer, in code order
proc post::levels {path} {
    set table [measure::read_table $path {code vdiff}]
    set codes [dict get $table code]
    if {[llength $codes] != 256} {
        error "post: $path holds [llength $codes] codes, not 256"
    }
    set index 0
    foreach code $codes {
        if {$code != $index} {
            error "post: $path has code [format %g $code] in place of $index"
        }
        incr index
    }
    return [dict get $table vdiff]
}

proc post::linearity {path} {
    lassign [measure::dnl_inl [levels $path]] dnl inl
    return [list dnl_lsb $dnl inl_lsb $inl]
}

proc post::function {path} {
    lassign [load $path function] times values edges
    set levels {}
    set index 0
    foreach code [stimulus::codes function] {
        lappend levels [settled $times $values $edges $index]
        incr index
    }
    return [list worst_error_lsb [measure::endpoint_error [stimulus::codes function] $levels]]
}

# Sample of a period: the mean of the output over it
proc post::period_means {times values edges first count} {
    set samples {}
    for {set index $first} {$index < $first + $count} {incr index} {
        set start [lindex $edges [expr {$index + 1}]]
        set stop [lindex $edges [expr {$index + 2}]]
        lappend samples [measure::mean $times $values $start $stop]
    }
    return $samples
}

# SFDR and own spur of a coherent record that follows three settling samples
proc post::spectrum_figures {path bench bin} {
    lassign [load $path $bench] times values edges
    set codes [stimulus::codes $bench]
    set count [expr {[llength $codes] - 3}]
    set samples [period_means $times $values $edges 3 $count]
    set record [lrange $codes 3 end]
    set previous [lrange $codes 2 end-1]
    return [list sfdr_db [measure::sfdr $samples $bin] \
        own_spur_dbc [measure::own_spur $samples $record $previous $bin]]
}

proc post::sfdr {path} {
    return [spectrum_figures $path sfdr 3]
}

proc post::spectrum {path} {
    return [spectrum_figures $path spectrum 97]
}

# Step into sample index, whose code is held for two samples on either side:
# areas against the ideal step of tau and delay, and the step's own fit
proc post::transition {times values edges index tau delay lsb} {
    set edge [lindex $edges [expr {$index + 1}]]
    set period [expr {[lindex $edges [expr {$index + 2}]] - $edge}]
    set before [settled $times $values $edges [expr {$index - 1}]]
    set after [settled $times $values $edges [expr {$index + 1}]]
    set area [measure::glitch_area $times $values $edge $period $before $after $tau $delay]
    set signed [measure::glitch_signed_area $times $values $edge $period $before $after $tau $delay]
    lassign [measure::single_pole $times $values $edge $before $after] own_tau own_delay
    return [list [expr {$area * 1e12}] [expr {$signed * 1e12}] [expr {$own_delay * 1e9}] \
        [expr {$own_tau * 1e9}] [expr {($after - $before) / $lsb}]]
}

# Tau, delay and LSB of the run's first full-scale step
proc post::full_scale_step {times values edges codes} {
    set full_index [lsearch -exact $codes 255]
    set edge [lindex $edges [expr {$full_index + 1}]]
    set zero [settled $times $values $edges [expr {$full_index - 1}]]
    set full [settled $times $values $edges [expr {$full_index + 1}]]
    lassign [measure::single_pole $times $values $edge $zero $full] tau delay
    return [list $tau $delay [measure::endpoint_lsb $zero $full 0 255]]
}

# The full-scale step sets tau and delay of the ideal steps of 127 to 128 and
# 128 to 129
proc post::glitch {path {bench glitch}} {
    lassign [load $path $bench] times values edges
    set codes [stimulus::codes $bench]
    lassign [full_scale_step $times $values $edges $codes] tau delay lsb

    # the short sequence holds 127 to 128 alone
    set steps {128 glitch step_127_128}
    if {$bench eq "glitch"} {
        lappend steps 129 glitch_128_129 step_128_129
    }

    set figures {}
    foreach {code glitch step} $steps {
        set index [lsearch -exact $codes $code]
        lassign [transition $times $values $edges $index $tau $delay $lsb] area signed own_delay own_tau size
        lappend figures ${glitch}_pvs $area ${glitch}_signed_pvs $signed \
            ${step}_delay_ns $own_delay ${step}_tau_ns $own_tau ${step}_lsb $size
    }
    lappend figures step_tau_ns [expr {$tau * 1e9}] step_delay_ns [expr {$delay * 1e9}]
    return $figures
}

# 127 to 128 alone, from the short sequence of the mismatch samples
proc post::glitch_short {path} {
    return [glitch $path glitch_short]
}

# Each major carry both ways against the ideal step of the full-scale step,
# and the skew of the slices that switch at it, from their switch currents in
# carries_currents.dat beside the waveform
proc post::carries {path} {
    lassign [load $path carries] times values edges
    set codes [stimulus::codes carries]
    lassign [full_scale_step $times $values $edges $codes] tau delay lsb
    set currents [slice_currents [file join [file dirname $path] carries_currents.dat]]

    set figures {}
    set worst 0.0
    set worst_skew 0.0
    for {set bit 1} {$bit < 8} {incr bit} {
        set low [expr {(1 << $bit) - 1}]
        set high [expr {1 << $bit}]
        set rise [lsearch -exact $codes $high]
        set fall [expr {$rise + 2}]
        if {[lindex $codes [expr {$rise - 1}]] != $low || [lindex $codes $fall] != $low} {
            error "post: the carries sequence does not hold $low around $high"
        }
        foreach index [list $rise $fall] from [list $low $high] to [list $high $low] {
            lassign [transition $times $values $edges $index $tau $delay $lsb] area signed
            set skew [skew $currents $edges $index $from $to]
            lappend figures glitch_${from}_${to}_pvs $area glitch_${from}_${to}_signed_pvs $signed \
                skew_${from}_${to}_ps $skew
            set worst [expr {max($worst, $area)}]
            set worst_skew [expr {max($worst_skew, $skew)}]
        }
    }
    lappend figures worst_carry_pvs $worst worst_carry_skew_ps $worst_skew \
        step_tau_ns [expr {$tau * 1e9}] step_delay_ns [expr {$delay * 1e9}]
    return $figures
}

# Difference of the two switch currents of each slice, columns slice0 to
# slice11
proc post::slice_currents {path} {
    set columns {time}
    for {set slice 0} {$slice < 12} {incr slice} {
        lappend columns slice$slice
    }
    set table [measure::read_table $path $columns]
    measure::check_times [dict get $table time]
    return $table
}

# Spread in ps of the steering times of the slices that switch from code from
# to code to, at the output edge of sample index. The smallest slice steps by
# two unit currents, 7.8 uA, so a quarter of a unit current is no step.
proc post::skew {currents edges index from to} {
    set edge [lindex $edges [expr {$index + 1}]]
    set stop [lindex $edges [expr {$index + 2}]]
    set times [dict get $currents time]
    set steered {}
    foreach old [selects $from] new [selects $to] slice {0 1 2 3 4 5 6 7 8 9 10 11} {
        if {$old != $new} {
            lappend steered [measure::steering_time $times [dict get $currents slice$slice] $edge $stop 1e-6]
        }
    }
    if {[llength $steered] < 2} {
        error "post: fewer than two slices switch from $from to $to"
    }
    return [expr {([tcl::mathfunc::max {*}$steered] - [tcl::mathfunc::min {*}$steered]) * 1e12}]
}

# SEL of a code, one bit a slice: five binary bits, then seven thermometer
proc post::selects {code} {
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    for {set level 0} {$level < 7} {incr level} {
        lappend bits [expr {($code >> 5) > $level}]
    }
    return $bits
}

# Rising step at sample 2, falling step at sample 5, each to 0.5 LSB
proc post::settling {path} {
    lassign [load $path settling] times values edges
    set zero [settled $times $values $edges 1]
    set full [settled $times $values $edges 4]
    set back [settled $times $values $edges 7]
    set tolerance [expr {0.5 * [measure::endpoint_lsb $zero $full 0 255]}]
    set rise [measure::settling $times $values [lindex $edges 3] [lindex $edges 6] $full $tolerance]
    set fall [measure::settling $times $values [lindex $edges 6] [lindex $edges 9] $back $tolerance]
    return [list settling_ns [expr {max($rise, $fall) * 1e9}] \
        settling_rise_ns [expr {$rise * 1e9}] settling_fall_ns [expr {$fall * 1e9}]]
}

proc post::run {bench path} {
    if {$bench ni {linearity function sfdr spectrum glitch glitch_short carries settling}} {
        error "post: no figures are defined for bench '$bench'"
    }
    set figures [$bench $path]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "post.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh post.tcl BENCH WAVEFILE"
        exit 2
    }
    if {[catch {post::run {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
