# ------------------------------------------------------------------------------
# stimulus.test  code sequences and sources of the benches
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts stimulus.tcl]

test sfdr-codes {131 codes, 3 cycles in the last 128, full range} -body {
    set codes [stimulus::sfdr_codes]
    list [llength $codes] [lindex $codes 0] [lindex $codes 3] \
        [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -match glob -result {131 128 * 0 255}

test sfdr-codes-periodic {the sequence repeats every 128 samples} -body {
    set codes [stimulus::sfdr_codes]
    expr {[lrange $codes 0 2] eq [lrange $codes 128 130]}
} -result 1

test glitch-codes {full-scale step, then 127 to 128 and 128 to 129} -body {
    stimulus::glitch_codes
} -result {0 0 255 255 127 127 128 128 129 129}

test glitch-short-codes {full-scale step held twice, then 127 once and 128 twice} -body {
    stimulus::glitch_short_codes
} -result {0 255 255 127 128 128}

test carries-codes {full-scale step, then each major carry up and back} -body {
    stimulus::carries_codes
} -result {0 0 255 255 1 2 2 1 1 3 4 4 3 3 7 8 8 7 7 15 16 16 15 15 31 32 32 31 31 63 64 64 63 63 127 128 128 127 127}

test function-codes {34 distinct codes with both ends} -body {
    set codes [stimulus::function_codes]
    list [llength $codes] [llength [lsort -unique $codes]] [expr {0 in $codes && 255 in $codes}]
} -result {34 34 1}

test output-start {sample 0 reaches the output on the second rising edge} -body {
    list [expr {round([stimulus::output_start 0] * 1e12)}] [expr {round([stimulus::output_start 6] * 1e12)}]
} -result {30000 150000}

test pwl-bit-edges {bit 7 of the glitch codes rises at 40 ns and falls at 80 ns} -body {
    join [stimulus::pwl_bit [stimulus::glitch_codes] 7]
} -result {0 0 40n 0 40.1n {dvdd} 80n {dvdd} 80.1n 0 120n 0 120.1n {dvdd}}

test pwl-bit-order {bit 0 follows the least significant bit} -body {
    join [stimulus::pwl_bit {0 1 3 2} 0]
} -result {0 0 20n 0 20.1n {dvdd} 60n {dvdd} 60.1n 0}

proc marks {bench} {
    set list {}
    foreach {name time} [stimulus::marks $bench] {
        lappend list $name [expr {round($time * 1e12)}]
    }
    return $list
}

test marks-glitch {stop after the last code, windows around the 127 to 128 edge and the full-scale step} -body {
    marks glitch
} -result {tran_stop 231000 glitch_edge 150000 glitch_from 149000 glitch_to 160000 fullscale_edge 70000 fullscale_from 69000 fullscale_to 89000}

test marks-glitch-short {the short sequence stops 80 ns earlier, the 127 to 128 edge 40 ns earlier} -body {
    marks glitch_short
} -result {tran_stop 151000 glitch_edge 110000 glitch_from 109000 glitch_to 120000 fullscale_edge 50000 fullscale_from 49000 fullscale_to 69000}

test marks-function {race windows 1 ns before the falling edges that register 255 and 128} -body {
    marks function
} -result {tran_stop 711000 race0_from 39000 race8_from 399000}

test marks-power {32 periods of 0x55 and 0xAA from the clock's 50 % point} -body {
    marks power
} -result {tran_stop 711000 power_from 70050 power_to 710050}

test marks-stop {the other benches get their stop times only} -body {
    list [marks sfdr] [marks settling]
} -result {{tran_stop 2651000} {tran_stop 191000}}

test marks-inside-run {every window of every bench lies inside its run} -body {
    set outside {}
    foreach bench {function sfdr glitch glitch_short settling power} {
        set stop [dict get [stimulus::marks $bench] tran_stop]
        foreach {name time} [stimulus::marks $bench] {
            if {$time <= 0 || $time > $stop} {
                lappend outside "$bench $name"
            }
        }
    }
    set outside
} -result {}

test marks-written {the stimulus file carries every mark as a .csparam line} -body {
    regexp -all -inline -line {^\.csparam\s+\S+\s*=\s*\S+$} [stimulus::sources power]
} -result {{.csparam tran_stop    = 711n} {.csparam power_from   = 70.05n} {.csparam power_to     = 710.05n}}

test pwl-times-rise {every PWL time of the SFDR sources rises, past 1 us too} -body {
    set codes [stimulus::sfdr_codes]
    set bad {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set previous -1
        foreach {time level} [lrange [stimulus::pwl_bit $codes $bit] 2 end] {
            set value [string trimright $time n]
            if {$value <= $previous} {
                lappend bad "bit $bit at $time"
            }
            set previous $value
        }
    }
    set bad
} -result {}

test unknown-bench {a bench with no codes fails} -body {
    stimulus::codes nothing
} -returnCodes error -match glob -result {*no code sequence*}

test sources-count {a clock, a reset and eight data sources, each through 50 ohm} -body {
    set text [stimulus::sources glitch]
    list [regexp -all -line {^v\w+ } $text] [regexp -all -line {^r\w+ .* 50$} $text]
} -result {10 10}

cleanupTests
