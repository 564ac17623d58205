# ------------------------------------------------------------------------------
# stimulus.tcl  code sequences and input sources of the benches
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval stimulus {
    variable period     20e-9
    variable first_edge 10e-9
    variable edge_time  100e-12
    variable reset_end  2e-9
}

# ------------------------------------------------------------------------------
# Code sequences
# ------------------------------------------------------------------------------

# Each bit toggles both ways, and every major carry is crossed
proc stimulus::function_codes {} {
    return {0 255 1 254 2 253 4 251 8 247 16 239 31 32 63 64 95 96
            127 128 159 160 191 192 223 224 85 170 51 204 15 240 7 248}
}

# Settling samples, then a record of the given cycles and points. The phase
# is taken modulo one record, so the sequence repeats exactly and rounding at
# 127.5 does not drift.
proc stimulus::tone_codes {cycles points settle} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set index 0} {$index < $points + $settle} {incr index} {
        set phase [expr {($cycles * $index) % $points}]
        lappend codes [expr {round(127.5 + 127.5 * sin(2 * $pi * $phase / double($points)))}]
    }
    return $codes
}

proc stimulus::sfdr_codes {} {
    return [tone_codes 3 128 3]
}

# Full-scale step, then 127 to 128, then 128 to 129, which moves the LSB
# slice alone
proc stimulus::glitch_codes {} {
    return {0 0 255 255 127 127 128 128 129 129}
}

# The same two steps with each code held only as long as its settled level
# needs, for the mismatch samples
proc stimulus::glitch_short_codes {} {
    return {0 255 255 127 128 128}
}

# Full-scale step, then each major carry 2^n - 1 to 2^n and back. The code
# before a step is held one sample and the code after it two, which is what a
# transition's settled levels need.
proc stimulus::carries_codes {} {
    set codes {0 0 255 255}
    for {set bit 1} {$bit < 8} {incr bit} {
        set low [expr {(1 << $bit) - 1}]
        set high [expr {1 << $bit}]
        lappend codes $low $high $high $low $low
    }
    return $codes
}

proc stimulus::settling_codes {} {
    return {0 0 255 255 255 0 0 0}
}

proc stimulus::power_codes {} {
    set codes {128 128}
    for {set index 0} {$index < 16} {incr index} {
        lappend codes 85 170
    }
    return $codes
}

# The glitch sequence, then 129 to 0, so that every slice switches both ways
# once after the full-scale step, then 0 to 96, where thermometer slices
# rise alone
proc stimulus::model_codes {} {
    return [concat [glitch_codes] {0 0 96 96}]
}

# Every code once, in order
proc stimulus::ramp_codes {} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes $code
    }
    return $codes
}

# Three settling samples, then 4096 samples of 97 cycles
proc stimulus::spectrum_codes {} {
    return [tone_codes 97 4096 3]
}

proc stimulus::codes {bench} {
    if {[info procs ::stimulus::${bench}_codes] eq ""} {
        error "stimulus: no code sequence for bench '$bench'"
    }
    return [${bench}_codes]
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# DIN of sample index is applied from index periods on, sampled on the rising
# edge index, and reaches the output on the rising edge index + 1
proc stimulus::output_start {index} {
    variable period
    variable first_edge
    return [expr {$first_edge + ($index + 1) * $period}]
}

proc stimulus::stop_time {bench} {
    return [expr {[output_start [llength [codes $bench]]] + 1e-9}]
}

# ------------------------------------------------------------------------------
# Bench windows
# ------------------------------------------------------------------------------

# Stop time and measure windows of each deck, which reads them as $&name
proc stimulus::marks {bench} {
    variable period
    variable edge_time
    set codes [codes $bench]
    set marks [list tran_stop [stop_time $bench]]
    switch -- $bench {
        glitch - glitch_short {
            set edge [output_start [lsearch -exact $codes 128]]
            lappend marks glitch_edge $edge glitch_from [expr {$edge - 1e-9}] glitch_to [expr {$edge + 10e-9}]

            # VB pin charge at the full-scale step, taken over the whole
            # cycle so that the pin's ringing has died out
            set edge [output_start [lsearch -exact $codes 255]]
            lappend marks fullscale_edge $edge fullscale_from [expr {$edge - 1e-9}] \
                fullscale_to [expr {$edge + $period - 1e-9}]
        }
        function {
            # SEL is registered on the falling edge half a period before the
            # output moves, so the race is looked for from 1 ns before it
            foreach slice {0 8} code {255 128} {
                set start [expr {[output_start [lsearch -exact $codes $code]] - $period / 2 - 1e-9}]
                lappend marks race${slice}_from $start
            }
        }
        power {
            set start [expr {[output_start [lsearch -exact $codes 85]] + $edge_time / 2}]
            set stop [expr {[output_start [llength $codes]] + $edge_time / 2}]
            lappend marks power_from $start power_to $stop
        }
    }
    return $marks
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

proc stimulus::pwl_bit {codes bit} {
    variable period
    variable edge_time
    set level [expr {([lindex $codes 0] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{dvdd}" : "0"}]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
        set next [expr {([lindex $codes $index] >> $bit) & 1}]
        if {$next != $level} {
            set start [expr {$index * $period}]
            lappend points [format %.10gn [expr {$start * 1e9}]] [expr {$level ? "{dvdd}" : "0"}]
            lappend points [format %.10gn [expr {($start + $edge_time) * 1e9}]] [expr {$next ? "{dvdd}" : "0"}]
            set level $next
        }
    }
    return $points
}

# SPICE lines of the CLK, RST_N and DIN sources, each through 50 ohm
proc stimulus::sources {bench} {
    variable period
    variable first_edge
    variable edge_time
    variable reset_end
    set codes [codes $bench]
    set lines [list "* generated by scripts/stimulus.tcl for bench $bench" "* codes [join $codes]"]
    foreach {name time} [marks $bench] {
        lappend lines [format ".csparam %-12s = %sn" $name [format %.10g [expr {$time * 1e9}]]]
    }
    lappend lines [format "vclk  clk_source 0 pulse(0 {dvdd} %gn %gp %gp %gn %gn)" \
        [expr {$first_edge * 1e9}] [expr {$edge_time * 1e12}] [expr {$edge_time * 1e12}] \
        [expr {($period / 2 - $edge_time) * 1e9}] [expr {$period * 1e9}]]
    lappend lines [format "vrst  rst_source 0 pwl(0 0 %gn 0 %gn {dvdd})" \
        [expr {$reset_end * 1e9}] [expr {($reset_end + $edge_time) * 1e9}]]
    lappend lines "rclk  clk_source clk_drive 50" "rrst  rst_source rst_drive 50"
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "vdin$bit din_source$bit 0 pwl([join [pwl_bit $codes $bit] { }])"
        lappend lines "rdin$bit din_source$bit din_drive$bit 50"
    }
    return [join $lines \n]\n
}

proc stimulus::write {bench path} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream [sources $bench]
    close $stream
}

package provide stimulus 1.0

if {[info exists argv0] && [file tail $argv0] eq "stimulus.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh stimulus.tcl BENCH OUTPUT"
        exit 2
    }
    if {[catch {stimulus::write {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
