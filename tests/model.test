# ------------------------------------------------------------------------------
# model.test  parameter extraction and runs of the real-number model
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]
set scratch [makeDirectory model_runs]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set unit [expr {1e-3 / 255}]
set weights {1 2 4 8 16 32 32 32 32 32 32 32}

# ------------------------------------------------------------------------------
# Segments
# ------------------------------------------------------------------------------
test selects-128 {code 128 steers the first four thermometer segments} -body {
    model::selects 128
} -result {0 0 0 0 0 1 1 1 1 0 0 0}

test selects-127 {code 127 steers every binary segment and three thermometer segments} -body {
    model::selects 127
} -result {1 1 1 1 1 1 1 1 0 0 0 0}

test selects-255 {code 255 steers all twelve} -body {
    model::selects 255
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Static block run
# ------------------------------------------------------------------------------

# Tables as the static run writes them, for segment currents weight * unit
# falling by conductance weight * 1e-9 S with the output level, 2 nA leaking
# through the off switches, and loads of 510 and 490 ohm
proc static_table {level {points 13}} {
    global unit weights
    set table {}
    for {set sel 0} {$sel < $points} {incr sel} {
        set current 2e-9
        if {$sel < 12} {
            set weight [lindex $weights $sel]
            set current [expr {$current + $weight * ($unit - 1e-9 * $level)}]
        }
        dict lappend table sel $sel
        dict lappend table level $level
        dict lappend table array_p $current
        dict lappend table array_n 0.0
        dict lappend table load_p [expr {$level / 510.0}]
        dict lappend table load_n [expr {$level / 490.0}]
    }
    return $table
}

test static-known {currents, conductances and loads come back} -body {
    set parameters [model::static_parameters [static_table 0.0] [static_table 0.5]]
    list [near [dict get $parameters current0] $unit 1e-15] \
        [near [dict get $parameters current5] [expr {32 * $unit}] 1e-15] \
        [near [dict get $parameters conductance4] 16e-9 1e-15] \
        [near [dict get $parameters conductance11] 32e-9 1e-15] \
        [near [dict get $parameters load_p] 510.0 1e-9] \
        [near [dict get $parameters load_n] 490.0 1e-9]
} -result {1 1 1 1 1 1}

test static-swapped-levels {tables given in the wrong order fail} -body {
    model::static_parameters [static_table 0.5] [static_table 0.0]
} -returnCodes error -match glob -result {*no current flows in load*}

test static-short {a run cut short fails} -body {
    model::static_parameters [static_table 0.0 12] [static_table 0.5 12]
} -returnCodes error -match glob -result {*12 points, not 13*}

test static-dead-segment {a segment that gives no current fails} -body {
    set low [static_table 0.0]
    set high [static_table 0.5]
    dict set low array_p [lreplace [dict get $low array_p] 3 3 2e-9]
    model::static_parameters $low $high
} -returnCodes error -match glob -result {*segment 3 gives no current*}

test static-garbled {a garbled table fails to read} -body {
    measure::read_table [file join $cases wave_garbled.txt] {sel level array_p array_n load_p load_n}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# Dynamic block run
# ------------------------------------------------------------------------------

# Gate differences of the model codes, each slice crossing zero at the given
# time after an edge, falling when its current rises
proc gate_waves {rise fall} {
    set codes [stimulus::codes model]
    set edges {}
    for {set index 0} {$index < [llength $codes] + 2} {incr index} {
        lappend edges [expr {10e-9 + $index * 20e-9}]
    }
    set times {}
    for {set step 0} {$step <= 3600} {incr step} {
        lappend times [expr {$step * 0.1e-9}]
    }
    set gates {}
    for {set s 0} {$s < 12} {incr s} {
        set state [lindex [model::selects 128] $s]
        set events {}
        for {set index 0} {$index < [llength $codes]} {incr index} {
            set new [lindex [model::selects [lindex $codes $index]] $s]
            if {$new != $state} {
                set delay [lindex [expr {$new ? $rise : $fall}] $s]
                lappend events [expr {[lindex $edges [expr {$index + 1}]] + $delay}] $new
                set state $new
            }
        }
        set values {}
        foreach time $times {
            set level [expr {[lindex [model::selects 128] $s] ? -1.2 : 1.2}]
            foreach {at new} $events {
                if {$time >= $at + 50e-12} {
                    set level [expr {$new ? -1.2 : 1.2}]
                } elseif {$time > $at - 50e-12} {
                    set sign [expr {$new ? -1.0 : 1.0}]
                    set level [expr {$sign * 1.2 * ($time - $at) / 50e-12}]
                }
            }
            lappend values $level
        }
        lappend gates $values
    }
    return [list $times $gates $edges $codes]
}

test crossings-known {each slice's crossing comes back in each direction} -body {
    set rise {1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9 1.5e-9 1.6e-9 1.7e-9 1.8e-9 1.9e-9 2.0e-9 2.1e-9}
    set fall {2.1e-9 2.0e-9 1.9e-9 1.8e-9 1.7e-9 1.6e-9 1.5e-9 1.4e-9 1.3e-9 1.2e-9 1.1e-9 1.0e-9}
    lassign [model::gate_crossings {*}[gate_waves $rise $fall]] found_rise found_fall
    set results {}
    foreach found [concat $found_rise $found_fall] expected [concat $rise $fall] {
        lappend results [near $found $expected 1e-13]
    }
    lsort -unique $results
} -result 1

test crossings-missing {a slice whose gates never cross fails} -body {
    lassign [gate_waves [lrepeat 12 1e-9] [lrepeat 12 1e-9]] times gates edges codes
    lset gates 8 [lrepeat [llength $times] 1.2]
    model::gate_crossings $times $gates $edges $codes
} -returnCodes error -match glob -result {*slice 8 never cross*}

test skews-known {skews count from the current-weighted mean rise} -body {
    set rise [lrepeat 12 1.0e-9]
    lset rise 0 1.255e-9
    set fall [lrepeat 12 1.2e-9]
    set currents [lmap weight $weights {expr {$weight * $unit}}]
    set parameters [model::skews $rise $fall $currents]
    list [near [dict get $parameters skew_rise0] [expr {0.255e-9 * 254 / 255}] 1e-17] \
        [near [dict get $parameters skew_rise5] -1e-12 1e-17] \
        [near [dict get $parameters skew_fall5] 0.199e-9 1e-17]
} -result {1 1 1}

test impulses-known {unit impulses of each direction come back from the transitions} -body {
    set codes [stimulus::codes model]
    set unit_rise 2e-15
    set unit_fall -3e-15
    set differences {}
    foreach index {4 6 8 10} {
        set rising 0
        set falling 0
        foreach old [model::selects [lindex $codes [expr {$index - 1}]]] new [model::selects [lindex $codes $index]] weight $weights {
            if {$new && !$old} {
                incr rising $weight
            } elseif {$old && !$new} {
                incr falling $weight
            }
        }
        lappend differences $index [expr {$rising * $unit_rise + $falling * $unit_fall}]
    }
    set parameters [model::impulses $codes $differences]
    list [near [dict get $parameters impulse_rise0] 2e-15 1e-21] \
        [near [dict get $parameters impulse_rise8] 64e-15 1e-20] \
        [near [dict get $parameters impulse_fall3] -24e-15 1e-20]
} -result {1 1 1}

test impulses-one-direction {transitions that all fall cannot give a rising impulse} -body {
    model::impulses [stimulus::codes model] {4 1e-15}
} -returnCodes error -match glob -result {*cannot separate*}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
test expand-sfdr {the SFDR deck takes the frame inline and leaves the array to the netlist} -body {
    set text [model::expand [file join $model::root bench dac_sfdr.sp] /run/sfdr_stimulus.spice]
    list [regexp -line {^\.include /run/sfdr_stimulus\.spice$} $text] \
        [regexp -line "^\\.include [file join $model::root spice spelk_dac.spice]\$" $text] \
        [regexp -line {^\.include .*spelk_array\.spice} $text] \
        [regexp -line {^xdut avdd} $text] [regexp -line {^wrdata sfdr\.dat clk vdiff} $text]
} -result {1 1 0 1 1}

test kit-cells-missing {kit cells that the netlist lacks are copied from the kit} -body {
    set text [model::kit_cells ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n" {sg13g2_buf_1 sg13g2_buf_16}]
    list [model::defined_subcircuits $text] [regexp -line {^\.ends} $text]
} -result {sg13g2_buf_16 1}

test kit-cells-unknown {a cell that the kit does not have fails} -body {
    model::kit_cells "" {sg13g2_nocell_1}
} -returnCodes error -match glob -result {*has no sg13g2_nocell_1*}

test used-cells {kit cells are found at the end of instance lines} -body {
    model::used_cells "xck2  CK   CKI  DVDD DVSS sg13g2_buf_16\nxbuffer_rst rst_n rst_drive bench_supply 0 sg13g2_buf_1\nxl0 a b spelk_latch k=1\n"
} -result {sg13g2_buf_16 sg13g2_buf_1}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
test parameters-written {a parameter file holds name and value lines} -body {
    set path [file join $scratch written.par]
    model::write_parameters $path {tau 1.365e-09 current5 0.000125}
    model::read_text $path
} -result "tau              1.365e-09\ncurrent5         0.000125\n"

test parameters-garbled {a value that is not a number fails} -body {
    model::write_parameters [file join $scratch garbled.par] {tau abc}
} -returnCodes error -match glob -result {*tau is 'abc'*}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

# Icarus must be there: a missing iverilog or vvp fails these tests
set binary [model::compile [file join $scratch icarus]]

proc ideal_parameters {args} {
    set parameters [model::ideal_dynamics]
    for {set s 0} {$s < 12} {incr s} {
        lappend parameters current$s [expr {[lindex $::weights $s] * $::unit}] conductance$s 0.0
    }
    lappend parameters load_p 500.0 load_n 500.0
    return [dict merge $parameters $args]
}

proc model_wave {name bench step args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder spelk.par]
    model::write_parameters $path [ideal_parameters {*}$args]
    return [model::run $::binary $folder $bench $path $step]
}

# The settled window ends 16 ns after the step, 12 tau, so levels are held to 20 uV
test ideal-levels {codes 0 and 255 settle to -0.5 V and +0.5 V, 255 LSB apart} -body {
    set wave [model_wave levels function 20e-12]
    lassign [post::load $wave function] times values edges
    set codes [stimulus::codes function]
    set zero [post::settled $times $values $edges [lsearch -exact $codes 0]]
    set full [post::settled $times $values $edges [lsearch -exact $codes 255]]
    list [near $zero -0.5 2e-5] [near $full 0.5 2e-5] \
        [near [dict get [post::function $wave] worst_error_lsb] 0.0 1e-3]
} -result {1 1 1}

test ideal-no-parameter-file {with no file the model takes ideal values} -body {
    set folder [file join $scratch no_file]
    file mkdir $folder
    set codes [file join $folder function.codes]
    model::write_text $codes [join [stimulus::codes function] \n]\n
    set wave [file join $folder function.dat]
    exec vvp -n $binary +spelk_codes=$codes +spelk_wave=$wave +spelk_step=20e-12
    lassign [post::load $wave function] times values edges
    near [post::settled $times $values $edges [lsearch -exact [stimulus::codes function] 255]] 0.5 2e-5
} -result 1

test ideal-glitch {127 to 128 with no skew and no impulse has no glitch} -body {
    set figures [post::glitch [model_wave clean glitch 5e-12]]
    list [expr {[dict get $figures glitch_pvs] < 0.002}] [near [dict get $figures step_tau_ns] 1.365 0.005]
} -result {1 1}

# The binary slices turning off late by 50 ps leave 31 units on for 50 ps
# too long: 31 x 50 ps x 2 x 500 ohm x 1 mA / 255 = 6.078 pV s
test skew-doublet {a known skew gives the doublet area} -body {
    set skews {}
    for {set s 0} {$s < 5} {incr s} {
        lappend skews skew_fall$s 50e-12
    }
    set figures [post::glitch [model_wave skewed glitch 5e-12 {*}$skews]]
    list [near [dict get $figures glitch_pvs] 6.078 0.03] [near [dict get $figures glitch_signed_pvs] 6.078 0.03]
} -result {1 1}

test impulse-area {an impulse of slice 8 adds its own area to 127 to 128} -body {
    set figures [post::glitch [model_wave impulse glitch 5e-12 impulse_rise8 1e-12]]
    near [dict get $figures glitch_signed_pvs] 1.0 0.02
} -result 1

test conductance-bow {an output conductance bends the transfer as its equation says} -body {
    set conductances {}
    for {set s 0} {$s < 12} {incr s} {
        lappend conductances conductance$s [expr {[lindex $::weights $s] * 1e-6}]
    }
    set wave [model_wave bowed function 20e-12 {*}$conductances]
    lassign [post::load $wave function] times values edges
    set full [post::settled $times $values $edges [lsearch -exact [stimulus::codes function] 255]]
    near $full [expr {0.5 / (1.0 + 500.0 * 255e-6)}] 2e-5
} -result 1

test unknown-parameter {an unknown parameter name stops the run} -body {
    set folder [file join $scratch unknown]
    file mkdir $folder
    model::write_text [file join $folder spelk.par] "current5 1e-4\nwidth 3\n"
    model::run $binary $folder glitch [file join $folder spelk.par] 5e-12
} -returnCodes error -match glob -result {*failed*}

test odd-step {an output step that does not divide the half period fails} -body {
    model_wave odd glitch 3e-12
} -returnCodes error -match glob -result {*does not divide*}

cleanupTests
