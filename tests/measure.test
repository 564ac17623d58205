# ------------------------------------------------------------------------------
# measure.test  known answers of the measurement library
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts stimulus.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ramp {lsb} {
    set levels {}
    for {set code 0} {$code < 256} {incr code} {
        lappend levels [expr {-0.5 + $code * $lsb}]
    }
    return $levels
}

proc offset {levels code amount} {
    lset levels $code [expr {[lindex $levels $code] + $amount}]
    return $levels
}

set lsb [expr {1.0 / 255}]

# ------------------------------------------------------------------------------
# Input tables
# ------------------------------------------------------------------------------
test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no readable file*}

test table-garbled {a word in a number column fails} -body {
    measure::read_table [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 4*abc*not a number*}

test table-header {a table with no names fails} -body {
    measure::read_table [file join $cases wave_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test table-short-row {a row short of a field fails} -body {
    measure::read_table [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test table-nan {nan is no number} -body {
    measure::read_table [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*nan*not a number*}

test table-inf {Inf is no number} -body {
    measure::read_table [file join $cases wave_inf.txt]
} -returnCodes error -match glob -result {*line 4*Inf*not a number*}

test table-overflow {a number beyond double range is refused} -body {
    measure::read_table [file join $cases wave_overflow.txt]
} -returnCodes error -match glob -result {*line 5*1e400*not a finite number*}

test table-column {a missing column fails} -body {
    measure::read_table [file join $cases wave_garbled.txt] {time current}
} -returnCodes error -match glob -result {*line 4*}

test times-backwards {time that falls fails} -body {
    set table [measure::read_table [file join $cases wave_time_backwards.txt]]
    measure::check_times [dict get $table time]
} -returnCodes error -match glob -result {*does not rise*}

# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
test integral-ramp {the integral of t over 0 to 2 is 2} -body {
    near [measure::integral {0 1 2 3} {0 1 2 3} 0 2] 2.0 1e-12
} -result 1

test mean-window {the mean of a ramp between 0.5 and 2.5 is 1.5} -body {
    near [measure::mean {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test crossings-direction {a rise and a fall are told apart} -body {
    list [measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise] \
         [measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test outside-window {a time outside the waveform fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the waveform*}

# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------
test dnl-inl-ideal {a straight transfer with gain error reads zero} -body {
    lassign [measure::dnl_inl [ramp [expr {1.1 * $lsb}]]] dnl inl
    expr {$dnl < 1e-9 && $inl < 1e-9}
} -result 1

test dnl-inl-one-code {code 100 up by 0.3 LSB} -body {
    lassign [measure::dnl_inl [offset [ramp $lsb] 100 [expr {0.3 * $lsb}]]] dnl inl
    list [near $dnl 0.3 1e-9] [near $inl 0.3 1e-9]
} -result {1 1}

test dnl-inl-worst-first {the larger of two errors, larger one first} -body {
    set levels [offset [offset [ramp $lsb] 50 [expr {-0.4 * $lsb}]] 200 [expr {0.2 * $lsb}]]
    lassign [measure::dnl_inl $levels] dnl inl
    list [near $dnl 0.4 1e-9] [near $inl 0.4 1e-9]
} -result {1 1}

test dnl-inl-worst-last {the larger of two errors, larger one last} -body {
    set levels [offset [offset [ramp $lsb] 50 [expr {0.2 * $lsb}]] 200 [expr {-0.4 * $lsb}]]
    lassign [measure::dnl_inl $levels] dnl inl
    list [near $dnl 0.4 1e-9] [near $inl 0.4 1e-9]
} -result {1 1}

test dnl-missing-code {a missing code is a DNL of -1} -body {
    set levels [ramp $lsb]
    lset levels 128 [lindex $levels 127]
    for {set code 129} {$code < 255} {incr code} {
        lset levels $code [expr {[lindex $levels $code] - $lsb}]
    }
    lassign [measure::dnl_inl $levels] dnl inl
    expr {$dnl > 0.95}
} -result 1

test dnl-inl-falling {an output that falls with code fails} -body {
    measure::dnl_inl [lreverse [ramp $lsb]]
} -returnCodes error -match glob -result {*falls or stays flat*}

test endpoint-error-both-orders {worst magnitude whichever comes first} -body {
    set codes {0 64 128 192 255}
    set one [list -0.5 [expr {-0.5 + 64.3 * $lsb}] [expr {-0.5 + 127.3 * $lsb}] [expr {-0.5 + 192 * $lsb}] 0.5]
    set two [list -0.5 [expr {-0.5 + 63.3 * $lsb}] [expr {-0.5 + 128.3 * $lsb}] [expr {-0.5 + 192 * $lsb}] 0.5]
    list [near [measure::endpoint_error $codes $one] 0.7 1e-9] [near [measure::endpoint_error $codes $two] 0.7 1e-9]
} -result {1 1}

test endpoint-error-needs-ends {codes without 255 fail} -body {
    measure::endpoint_error {0 1 2} {0 0.1 0.2}
} -returnCodes error -match glob -result {*include 0 and 255*}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
proc tone {spurs} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set index 0} {$index < 128} {incr index} {
        set value [expr {0.3 + 0.5 * sin(2 * $pi * 3 * $index / 128.0)}]
        foreach {bin dbc} $spurs {
            set value [expr {$value + 0.5 * pow(10, -$dbc / 20.0) * cos(2 * $pi * $bin * $index / 128.0)}]
        }
        lappend samples $value
    }
    return $samples
}

test sfdr-one-spur {one spur at -50 dBc reads 50 dB} -body {
    near [measure::sfdr [tone {9 50}] 3] 50.0 1e-6
} -result 1

test sfdr-worst-first {two spurs, larger in the lower bin} -body {
    near [measure::sfdr [tone {9 50 20 55}] 3] 50.0 1e-6
} -result 1

test sfdr-worst-last {two spurs, larger in the higher bin} -body {
    near [measure::sfdr [tone {9 55 20 50}] 3] 50.0 1e-6
} -result 1

test sfdr-first-bin {a spur in bin 1 counts} -body {
    near [measure::sfdr [tone {1 50 9 55}] 3] 50.0 1e-6
} -result 1

# A Nyquist spur of amplitude a has power a squared against A squared / 2 of
# the tone, 3.01 dB more than a spur of the same amplitude below Nyquist
test sfdr-nyquist {a spur at Nyquist counts with its whole power} -body {
    near [measure::sfdr [tone {64 50 9 55}] 3] [expr {50.0 - 10 * log10(2)}] 1e-6
} -result 1

test sfdr-ideal-codes {the ideal 8-bit codes give 57.4 dB} -body {
    set samples [lrange [stimulus::sfdr_codes] 3 end]
    set value [measure::sfdr $samples 3]
    list [near $value 57.4 0.3] [format %.1f $value]
} -match glob -result {1 *}

test sfdr-wrong-bin {a tone outside the spectrum fails} -body {
    measure::sfdr [tone {}] 64
} -returnCodes error -match glob -result {*cannot hold a tone*}

# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------
proc pole {tau delay edge from to {step 10e-12}} {
    set times {}
    set values {}
    set count [expr {int(round(20e-9 / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [measure::ideal_step $edge $delay $tau $from $to $time]
    }
    return [list $times $values]
}

test single-pole-rise {tau and delay come back from a rising step} -body {
    lassign [pole 1.4e-9 1e-9 2e-9 0.0 1.0] times values
    lassign [measure::single_pole $times $values 2e-9 0.0 1.0] tau delay
    list [near $tau 1.4e-9 2e-12] [near $delay 1e-9 5e-12]
} -result {1 1}

test single-pole-fall {and from a falling one} -body {
    lassign [pole 1.4e-9 1e-9 2e-9 1.0 -1.0] times values
    lassign [measure::single_pole $times $values 2e-9 1.0 -1.0] tau delay
    list [near $tau 1.4e-9 2e-12] [near $delay 1e-9 5e-12]
} -result {1 1}

test settling-known {a single pole settles to 1/510 in tau ln 510} -body {
    lassign [pole 1.4e-9 1e-9 2e-9 0.0 1.0] times values
    set time [measure::settling $times $values 2e-9 19e-9 1.0 [expr {1.0 / 510}]]
    near $time [expr {1e-9 + 1.4e-9 * log(510)}] 15e-12
} -result 1

# On a grid of 0.5 ns the entry at 11.73 ns lies 0.27 ns before the next point
test settling-interpolated {the band entry is interpolated on a coarse grid, both directions} -body {
    set expected [expr {1e-9 + 1.4e-9 * log(510)}]
    lassign [pole 1.4e-9 1e-9 2e-9 0.0 1.0 0.5e-9] times values
    set rise [measure::settling $times $values 2e-9 19e-9 1.0 [expr {1.0 / 510}]]
    lassign [pole 1.4e-9 1e-9 2e-9 1.0 0.0 0.5e-9] times values
    set fall [measure::settling $times $values 2e-9 19e-9 0.0 [expr {1.0 / 510}]]
    list [near $rise $expected 30e-12] [near $fall $expected 30e-12]
} -result {1 1}

test settling-outside-at-stop {a waveform still outside the band at the last point fails} -body {
    measure::settling {0 1e-9 2e-9 3e-9} {0 0.5 0.9 0.99} 0 3e-9 1.0 0.002
} -returnCodes error -match glob -result {*not settled*}

test settling-unsettled {a step that never settles fails} -body {
    lassign [pole 1.4e-9 1e-9 2e-9 0.0 1.0] times values
    measure::settling $times $values 2e-9 6e-9 1.0 [expr {1.0 / 510}]
} -returnCodes error -match glob -result {*not settled*}

# ------------------------------------------------------------------------------
# Own spur
# ------------------------------------------------------------------------------
proc tone_record {count cycles} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set index 0} {$index <= $count} {incr index} {
        set phase [expr {($cycles * $index) % $count}]
        lappend codes [expr {round(127.5 + 127.5 * sin(2 * $pi * $phase / double($count)))}]
    }
    return [list [lrange $codes 1 end] [lrange $codes 0 end-1]]
}

# Samples a + b code + c previous, with a cosine of amplitude spur in bin
proc spur_samples {codes previous spur bin} {
    set pi [expr {acos(-1)}]
    set count [llength $codes]
    set samples {}
    set index 0
    foreach code $codes last $previous {
        lappend samples [expr {-0.5 + 0.9 * $code / 255.0 + 0.1 * $last / 255.0 \
            + $spur * cos(2 * $pi * $bin * $index / double($count))}]
        incr index
    }
    return $samples
}

test own-spur-clean {a record that is exactly the fit leaves no spur} -body {
    lassign [tone_record 128 3] codes previous
    expr {[measure::own_spur [spur_samples $codes $previous 0.0 10] $codes $previous 3] < -150}
} -result 1

# The tone of 0.5 V peak sits in 0.5 * count / 2 of the bin's magnitude, and
# a spur of 0.5 mV is 60 dB under it
test own-spur-known {a spur 60 dB under the tone reads -60 dBc} -body {
    lassign [tone_record 128 3] codes previous
    set value [measure::own_spur [spur_samples $codes $previous 0.5e-3 10] $codes $previous 3]
    near $value -60.0 0.1
} -result 1

test own-spur-double {twice the spur reads 6 dB higher} -body {
    lassign [tone_record 128 3] codes previous
    set single [measure::own_spur [spur_samples $codes $previous 0.5e-3 10] $codes $previous 3]
    set double [measure::own_spur [spur_samples $codes $previous 1.0e-3 10] $codes $previous 3]
    near [expr {$double - $single}] 6.02 0.1
} -result 1

test own-spur-worst {of two spurs the larger counts, in either order} -body {
    lassign [tone_record 128 3] codes previous
    set pi [expr {acos(-1)}]
    set results {}
    foreach {first second} {0.5e-3 0.1e-3 0.1e-3 0.5e-3} {
        set samples {}
        foreach sample [spur_samples $codes $previous $first 10] index [lsort -integer [lsearch -all $codes *]] {
            lappend samples [expr {$sample + $second * cos(2 * $pi * 21 * $index / 128.0)}]
        }
        lappend results [near [measure::own_spur $samples $codes $previous 3] -60.0 0.3]
    }
    set results
} -result {1 1}

test own-spur-fit-removed {a larger share of the previous code is fitted, not counted} -body {
    lassign [tone_record 128 3] codes previous
    set samples {}
    foreach code $codes last $previous {
        lappend samples [expr {0.4 * $code / 255.0 + 0.6 * $last / 255.0}]
    }
    expr {[measure::own_spur $samples $codes $previous 3] < -150}
} -result 1

test own-spur-4096 {the 4096-point record at 97 cycles} -body {
    lassign [tone_record 4096 97] codes previous
    near [measure::own_spur [spur_samples $codes $previous 0.5e-3 300] $codes $previous 97] -60.0 0.1
} -result 1

test own-spur-short-codes {a code list shorter than the samples fails} -body {
    lassign [tone_record 128 3] codes previous
    measure::own_spur [spur_samples $codes $previous 0.0 10] [lrange $codes 1 end] $previous 3
} -returnCodes error -match glob -result {*one code and one previous code*}

test own-spur-flat-codes {codes that never change cannot be fitted} -body {
    set codes [lrepeat 128 100]
    measure::own_spur [lrepeat 128 0.1] $codes $codes 3
} -returnCodes error -match glob -result {*singular*}

cleanupTests
