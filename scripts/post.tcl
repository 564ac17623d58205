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
    set needed [expr {[llength [stimulus::codes $bench]] + 1}]
    if {[llength $edges] < $needed} {
        error "post: $path holds [llength $edges] clock edges, bench $bench needs $needed"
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

proc post::linearity {path} {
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
    lassign [measure::dnl_inl [dict get $table vdiff]] dnl inl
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

proc post::sfdr {path} {
    lassign [load $path sfdr] times values edges
    set samples {}
    for {set index 3} {$index < 131} {incr index} {
        set start [lindex $edges [expr {$index + 1}]]
        set stop [lindex $edges [expr {$index + 2}]]
        lappend samples [measure::mean $times $values $start $stop]
    }
    return [list sfdr_db [measure::sfdr $samples 3]]
}

# Full-scale step at sample 2 gives tau and delay; 127 to 128 at sample 6
proc post::glitch {path} {
    lassign [load $path glitch] times values edges
    set zero [settled $times $values $edges 1]
    set full [settled $times $values $edges 3]
    set edge [lindex $edges 3]
    lassign [measure::single_pole $times $values $edge $zero $full] tau delay
    set before [settled $times $values $edges 5]
    set after [settled $times $values $edges 7]
    set period [expr {[lindex $edges 8] - [lindex $edges 7]}]
    set area [measure::glitch_area $times $values [lindex $edges 7] $period $before $after $tau $delay]
    set lsb [measure::endpoint_lsb $zero $full 0 255]
    return [list glitch_pvs [expr {$area * 1e12}] step_tau_ns [expr {$tau * 1e9}] \
        step_delay_ns [expr {$delay * 1e9}] step_127_128_lsb [expr {($after - $before) / $lsb}]]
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
    if {$bench ni {linearity function sfdr glitch settling}} {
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
