# ------------------------------------------------------------------------------
# model.tcl  block runs and real-number model runs
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] post.tcl]

namespace eval model {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable weights  {1 2 4 8 16 32 32 32 32 32 32 32}
    variable levels   {0.0 0.5}
    variable vb_level 1.2

    # ideal dynamics of the benches that leave out the whole-DAC transient
    variable ideal_tau   [expr {546.0 * 2.5e-12}]
    variable ideal_delay 1.0e-9
}

# ------------------------------------------------------------------------------
# Segments and codes
# ------------------------------------------------------------------------------

# SEL of a code, bit s for segment s
proc model::selects {code} {
    return [post::selects $code]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc model::environment {} {
    set found {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "model: $name is not set, so this is not a sign-off run"
        }
        dict set found $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [dict get $found $name]]} {
            error "model: $name names no readable file"
        }
    }
    return $found
}

proc model::read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc model::write_text {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc model::defined_subcircuits {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Kit cells that the frame uses and the netlist does not define, copied from
# the kit's own netlist
proc model::kit_cells {netlist_text names} {
    set defined [defined_subcircuits $netlist_text]
    set missing {}
    foreach name $names {
        if {[string tolower $name] ni $defined} {
            lappend missing [string tolower $name]
        }
    }
    if {![llength $missing]} {
        return ""
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set lines {}
    set copying 0
    foreach line [split [read_text $library] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set copying [expr {[string tolower $name] in $missing}]
            if {$copying} {
                set missing [lsearch -all -inline -not -exact $missing [string tolower $name]]
            }
        }
        if {$copying} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set copying 0
            }
        }
    }
    if {[llength $missing]} {
        error "model: the kit netlist $library has no [join $missing {, }]"
    }
    return [join $lines \n]\n
}

# A bench file with its includes resolved: the frame and harness inline, the
# array left to the sign-off netlist, the stimulus from the run folder
proc model::expand {path stimulus_path} {
    variable root
    set folder [file dirname $path]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            lappend lines $line
            continue
        }
        set target [file normalize [file join $folder $name]]
        if {[file tail $target] eq "spelk_array.spice"} {
            continue
        } elseif {[file tail $target] in {dac_frame.spice dac_harness.spice}} {
            lappend lines [string trimright [expand $target $stimulus_path] \n]
        } elseif {[file dirname $target] eq [file join $root build stim]} {
            lappend lines ".include $stimulus_path"
        } else {
            lappend lines ".include $target"
        }
    }
    return [join $lines \n]\n
}

# Title, header and netlist of the run, kit cells, then the body
proc model::deck {title body} {
    set found [environment]
    set netlist [dict get $found SIGNOFF_NETLIST]
    set text "* $title\n.include [dict get $found SIGNOFF_HEADER]\n.include $netlist\n"
    set scanned $body
    foreach {-> path} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)} $body] {
        if {[string match [file join $::model::root spice *] $path]} {
            append scanned \n [read_text $path]
        }
    }
    append text [kit_cells [read_text $netlist] [used_cells $scanned]]
    return "$text$body"
}

proc model::used_cells {body} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*x\S*\s.*\s(sg13g2_\w+)\s*$} $body] {
        if {[string tolower $name] ni $names} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

proc model::spiceinit {folder} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    write_text [file join $folder .spiceinit] [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# Starts ngspice on deck in its own folder and returns the channel to wait on
proc model::start {folder deck} {
    file mkdir $folder
    spiceinit $folder
    write_text [file join $folder run.sp] $deck
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b run.sp >& run.log" w]
    cd $here
    return [list $channel $folder]
}

# Waits for a run and fails on a bad exit or an error in its log
proc model::finish {run} {
    lassign $run channel folder
    if {[catch {close $channel} message]} {
        error "model: ngspice failed in $folder: $message (see run.log)"
    }
    set log [read_text [file join $folder run.log]]
    foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)simulation interrupted}} {
        if {[regexp -line $pattern $log line]} {
            error "model: ngspice in $folder: $line"
        }
    }
}

# Ends a run that is no longer needed, by its own process id
proc model::stop {run} {
    lassign $run channel folder
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
    catch {close $channel}
}

proc model::simulate {folder deck} {
    finish [start $folder $deck]
}

# ------------------------------------------------------------------------------
# Static block run: bias, array and load at two forced output levels
# ------------------------------------------------------------------------------

# Segment s alone is steered to OUTP at sel = s and none at sel = 12; both
# outputs are held at one level, each through an ammeter from the array
proc model::static_body {} {
    variable levels
    variable vb_level
    set lines [list \
        ".option reltol=1e-6" \
        ".param vb_level=$vb_level" \
        "vavdd  avdd 0 {vdd}" \
        "iref   iref 0 10u" \
        "rref   iref 0 100meg" \
        "xbias  avdd 0 iref vbp vbc spelk_bias" \
        "xarray avdd vbp vbc gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11" \
        "+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 array_p array_n spelk_array" \
        "vmeterp array_p outp 0" \
        "vmetern array_n outn 0" \
        "vforcep outp 0 0" \
        "vforcen outn 0 0" \
        "xload  outp outn 0 spelk_load" \
        "vsel   sel 0 0"]
    for {set s 0} {$s < 12} {incr s} {
        lappend lines "bgp$s gp$s 0 v = {vb_level} * (abs(v(sel) - $s) < 0.5 ? 0 : 1)"
        lappend lines "bgn$s gn$s 0 v = {vb_level} - v(gp$s)"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach level $levels {
        lappend lines "alter vforcep dc = $level" "alter vforcen dc = $level" "dc vsel 0 12 1" \
            "let sel = v(sel)" "let level = v(outp)" \
            "let array_p = i(vmeterp)" "let array_n = i(vmetern)" \
            "let load_p = i(vmeterp) - i(vforcep)" "let load_n = i(vmetern) - i(vforcen)" \
            "wrdata static$index.dat sel level array_p array_n load_p load_n"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Currents at zero volts and output conductances of the segments, and the
# two load resistors, from the tables at the low and high level
proc model::static_parameters {low high} {
    variable levels
    lassign $levels level_low level_high
    foreach name {low high} {
        set table [set $name]
        if {[llength [dict get $table sel]] != 13} {
            error "model: the static run holds [llength [dict get $table sel]] points, not 13"
        }
        foreach value [dict get $table sel] expected {0 1 2 3 4 5 6 7 8 9 10 11 12} {
            if {abs($value - $expected) > 1e-6} {
                error "model: the static run has sel $value in place of $expected"
            }
        }
    }
    set span [expr {$level_high - $level_low}]
    set none_low [lindex [dict get $low array_p] 12]
    set none_high [lindex [dict get $high array_p] 12]
    set parameters {}
    for {set s 0} {$s < 12} {incr s} {
        set at_low [expr {[lindex [dict get $low array_p] $s] - $none_low}]
        set at_high [expr {[lindex [dict get $high array_p] $s] - $none_high}]
        set conductance [expr {($at_low - $at_high) / $span}]
        dict set parameters current$s [expr {$at_low + $conductance * $level_low}]
        dict set parameters conductance$s $conductance
        if {$at_low <= 0} {
            error "model: segment $s gives no current to OUTP"
        }
    }
    foreach side {p n} {
        set sum 0.0
        foreach current [dict get $high load_$side] {
            set sum [expr {$sum + $current}]
        }
        set mean [expr {$sum / 13.0}]
        if {$mean <= 0} {
            error "model: no current flows in load $side at $level_high V"
        }
        dict set parameters load_$side [expr {$level_high / $mean}]
    }
    return $parameters
}

proc model::static_run {folder} {
    simulate $folder [deck "static block run of bias, array and load" [static_body]]
    set tables {}
    foreach index {0 1} {
        lappend tables [measure::read_table [file join $folder static$index.dat] \
            {sel level array_p array_n load_p load_n}]
    }
    return [static_parameters {*}$tables]
}

# ------------------------------------------------------------------------------
# Dynamic block run: the whole DAC on the model codes
# ------------------------------------------------------------------------------

proc model::dynamic_body {folder} {
    variable root
    set stimulus [file join $folder model_stimulus.spice]
    stimulus::write model $stimulus
    set frame [expand [file join $root bench dac_frame.spice] $stimulus]
    set lines [list $frame ".include $stimulus" ".control"]
    set saves "save clk outp outn"
    set gates {}
    for {set s 0} {$s < 12} {incr s} {
        append saves " xdut.gp$s xdut.gn$s"
        lappend gates "let gate$s = v(xdut.gp$s) - v(xdut.gn$s)"
    }
    lappend lines $saves "tran 1n \$&tran_stop" "let vdiff = v(outp) - v(outn)" "let clk = v(clk)" {*}$gates \
        "set wr_singlescale" "set wr_vecnames" "wrdata block.dat clk vdiff" \
        "wrdata gates.dat clk [join [lmap s {0 1 2 3 4 5 6 7 8 9 10 11} {string cat gate $s}]]" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# First zero crossing of each slice's gate difference after each output edge
# at which the slice switches. A slice steered to OUTP has GP low, so its
# difference falls on a rise of its current and rises on a fall. Returns
# crossing times from their edges as rise and fall lists, the first of each
# direction after the full-scale step.
proc model::gate_crossings {times gates edges codes} {
    set full [lsearch -exact $codes 255]
    if {$full < 1} {
        error "model: the codes hold no full-scale step"
    }
    set rise [lrepeat 12 {}]
    set fall [lrepeat 12 {}]
    for {set index $full} {$index < [llength $codes]} {incr index} {
        set before [selects [lindex $codes [expr {$index - 1}]]]
        set after [selects [lindex $codes $index]]
        set edge [lindex $edges [expr {$index + 1}]]
        set stop [lindex $edges [expr {$index + 2}]]
        if {$stop eq ""} {
            error "model: the block run ends before sample $index"
        }
        for {set s 0} {$s < 12} {incr s} {
            set old [lindex $before $s]
            set new [lindex $after $s]
            if {$old == $new} {
                continue
            }
            set list [expr {$new ? "rise" : "fall"}]
            if {[lindex [set $list] $s] ne ""} {
                continue
            }
            set direction [expr {$new ? "fall" : "rise"}]
            set found {}
            foreach time [measure::crossings $times [lindex $gates $s] 0.0 $direction] {
                if {$time > $edge && $time < $stop} {
                    set found $time
                    break
                }
            }
            if {$found eq ""} {
                error "model: the gates of slice $s never cross after the edge of sample $index"
            }
            lset $list $s [expr {$found - $edge}]
        }
    }
    for {set s 0} {$s < 12} {incr s} {
        if {[lindex $rise $s] eq "" || [lindex $fall $s] eq ""} {
            error "model: slice $s does not switch both ways in the block run"
        }
    }
    return [list $rise $fall]
}

# Skews from the current-weighted mean crossing of the full-scale step, whose
# fitted delay the model takes as its own
proc model::skews {rise fall currents} {
    set sum 0.0
    set total 0.0
    foreach time $rise current $currents {
        set sum [expr {$sum + $time * $current}]
        set total [expr {$total + $current}]
    }
    set centre [expr {$sum / $total}]
    set parameters {}
    for {set s 0} {$s < 12} {incr s} {
        dict set parameters skew_rise$s [expr {[lindex $rise $s] - $centre}]
        dict set parameters skew_fall$s [expr {[lindex $fall $s] - $centre}]
    }
    return $parameters
}

# Signed area of each transition after the full-scale step against the ideal
# single-pole step between the run's own settled levels
proc model::transition_areas {path codes tau delay} {
    lassign [post::load $path model] times values edges
    set full [lsearch -exact $codes 255]
    set areas {}
    for {set index [expr {$full + 2}]} {$index < [llength $codes]} {incr index 2} {
        set edge [lindex $edges [expr {$index + 1}]]
        set period [expr {[lindex $edges [expr {$index + 2}]] - $edge}]
        set before [post::settled $times $values $edges [expr {$index - 1}]]
        set after [post::settled $times $values $edges [expr {$index + 1}]]
        lappend areas $index [measure::glitch_signed_area $times $values $edge $period $before $after $tau $delay]
    }
    return $areas
}

# Impulse of a slice: its weight times the impulse of a unit in the
# direction it switches. The two unit impulses are the least-squares fit of
# what the transistors add to the model's own transitions.
proc model::impulses {codes differences} {
    variable weights
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set ay 0.0
    set by 0.0
    foreach {index difference} $differences {
        set before [selects [lindex $codes [expr {$index - 1}]]]
        set after [selects [lindex $codes $index]]
        set rising 0.0
        set falling 0.0
        foreach old $before new $after weight $weights {
            if {$new && !$old} {
                set rising [expr {$rising + $weight}]
            } elseif {$old && !$new} {
                set falling [expr {$falling + $weight}]
            }
        }
        set aa [expr {$aa + $rising * $rising}]
        set ab [expr {$ab + $rising * $falling}]
        set bb [expr {$bb + $falling * $falling}]
        set ay [expr {$ay + $rising * $difference}]
        set by [expr {$by + $falling * $difference}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    if {abs($determinant) < 1e-9 * max(1.0, $aa * $bb)} {
        error "model: the transitions cannot separate rising and falling impulses"
    }
    set unit_rise [expr {($bb * $ay - $ab * $by) / $determinant}]
    set unit_fall [expr {($aa * $by - $ab * $ay) / $determinant}]
    set parameters {}
    for {set s 0} {$s < 12} {incr s} {
        dict set parameters impulse_rise$s [expr {[lindex $weights $s] * $unit_rise}]
        dict set parameters impulse_fall$s [expr {[lindex $weights $s] * $unit_fall}]
    }
    return $parameters
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc model::write_parameters {path parameters} {
    set lines {}
    foreach {name value} $parameters {
        if {![string is double -strict $value]} {
            error "model: parameter $name is '$value', not a number"
        }
        lappend lines [format "%-16s %.12g" $name $value]
    }
    write_text $path [join $lines \n]\n
}

proc model::compile {folder} {
    variable root
    file mkdir $folder
    set binary [file join $folder dac_model_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root rtl spelk_decoder.sv] \
        [file join $root model spelk_dac.sv] [file join $root bench dac_model_tb.sv] 2>@1
    return $binary
}

# Runs the model on the codes of bench and returns the waveform table. The
# step must divide the half period, so that the rows straddle every edge.
proc model::run {binary folder bench parameter_path step} {
    set ratio [expr {10e-9 / $step}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        error "model: output step $step does not divide the half period"
    }
    set codes [file join $folder $bench.codes]
    write_text $codes [join [stimulus::codes $bench] \n]\n
    set wave [file join $folder $bench.dat]
    set log [file join $folder $bench.log]
    if {[catch {exec vvp -n $binary +spelk_codes=$codes +spelk_parameters=$parameter_path \
            +spelk_wave=$wave +spelk_step=$step > $log 2>@1} message]} {
        error "model: the model run of $bench failed: $message (see $log)"
    }
    if {[regexp -line {(?i)fatal|error} [read_text $log] line]} {
        error "model: the model run of $bench: $line"
    }
    return $wave
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc model::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    flush stdout
}

proc model::array_source {} {
    set text [read_text [dict get [environment] SIGNOFF_NETLIST]]
    return [expr {[regexp -line -nocase {^\*\s*spelk_array, extracted} $text] ? "extracted" : "schematic"}]
}

proc model::ideal_dynamics {} {
    variable ideal_tau
    variable ideal_delay
    set parameters [list tau $ideal_tau delay $ideal_delay]
    for {set s 0} {$s < 12} {incr s} {
        lappend parameters skew_rise$s 0.0 skew_fall$s 0.0 impulse_rise$s 0.0 impulse_fall$s 0.0
    }
    return $parameters
}

# Model against transistors: SFDR, own spur and the 127 to 128 glitch
proc model::agreement {} {
    variable root
    set folder [dict get [environment] SIGNOFF_DIR]

    # the long transistor run goes first and is waited on last
    set transistor_folder [file join $folder transistor]
    set stimulus [file join $transistor_folder sfdr_stimulus.spice]
    stimulus::write sfdr $stimulus
    set transistor [start $transistor_folder \
        [deck "SFDR of the whole DAC" [expand [file join $root bench dac_sfdr.sp] $stimulus]]]

    if {[catch {
        set parameters [static_run [file join $folder static]]

        set block [file join $folder block]
        simulate $block [deck "model codes on the whole DAC" [dynamic_body $block]]
        set block_wave [file join $block block.dat]
        set transistor_glitch [post::glitch $block_wave]
        set tau [expr {[dict get $transistor_glitch step_tau_ns] * 1e-9}]
        set delay [expr {[dict get $transistor_glitch step_delay_ns] * 1e-9}]
        set gates [measure::read_table [file join $block gates.dat]]
        set times [dict get $gates time]
        set edges [measure::clock_edges $times [dict get $gates clk]]
        set columns [lmap s {0 1 2 3 4 5 6 7 8 9 10 11} {dict get $gates gate$s}]
        lassign [gate_crossings $times $columns $edges [stimulus::codes model]] rise fall
        set currents [lmap s {0 1 2 3 4 5 6 7 8 9 10 11} {dict get $parameters current$s}]
        dict set parameters tau $tau
        dict set parameters delay $delay
        set parameters [dict merge $parameters [skews $rise $fall $currents]]

        # impulses: what the transistors add to the model's own transitions
        set model_folder [file join $folder model]
        set binary [compile $model_folder]
        set first [dict merge [ideal_dynamics] $parameters]
        write_parameters [file join $model_folder first.par] $first
        set first_wave [run $binary $model_folder model [file join $model_folder first.par] 5e-12]
        set codes [stimulus::codes model]
        set model_areas [transition_areas $first_wave $codes $tau $delay]
        set differences {}
        # 127 to 128 stays out of the fit, so the model's glitch there is a
        # prediction that the transistors' glitch can judge
        dict for {index area} [transition_areas $block_wave $codes $tau $delay] {
            if {[lindex $codes $index] == 128 && [lindex $codes [expr {$index - 1}]] == 127} {
                continue
            }
            lappend differences $index [expr {$area - [dict get $model_areas $index]}]
        }
        set parameters [dict merge $first [impulses $codes $differences]]
        write_parameters [file join $model_folder spelk.par] $parameters

        set model_glitch [post::glitch [run $binary $model_folder glitch [file join $model_folder spelk.par] 5e-12]]
        set model_sfdr [post::sfdr [run $binary $model_folder sfdr [file join $model_folder spelk.par] 20e-12]]
    } message options]} {
        stop $transistor
        return -options $options $message
    }

    finish $transistor
    set transistor_sfdr [post::sfdr [file join $transistor_folder sfdr.dat]]

    puts "Model: the real-number model of model/spelk_dac.sv on parameters from block runs at $::env(SIGNOFF_CORNER)"
    puts "Transistors: bench/dac_sfdr.sp and the model codes on the whole DAC, array [array_source]"
    set figures {}
    foreach {name value} $parameters {
        if {[string match current* $name]} {
            lappend figures model_${name}_ua [expr {$value * 1e6}]
        } elseif {[string match skew* $name]} {
            lappend figures model_${name}_ps [expr {$value * 1e12}]
        } elseif {[string match impulse* $name]} {
            lappend figures model_${name}_fvs [expr {$value * 1e15}]
        }
    }
    lappend figures model_tau_ns [expr {$tau * 1e9}] model_delay_ns [expr {$delay * 1e9}]
    foreach name {sfdr_db own_spur_dbc} {
        set model_value [dict get $model_sfdr $name]
        set transistor_value [dict get $transistor_sfdr $name]
        lappend figures model_$name $model_value transistor_$name $transistor_value
    }
    set model_glitch_pvs [dict get $model_glitch glitch_pvs]
    set transistor_glitch_pvs [dict get $transistor_glitch glitch_pvs]
    lappend figures model_glitch_pvs $model_glitch_pvs transistor_glitch_pvs $transistor_glitch_pvs \
        model_glitch_signed_pvs [dict get $model_glitch glitch_signed_pvs] \
        transistor_glitch_signed_pvs [dict get $transistor_glitch glitch_signed_pvs] \
        sfdr_error_db [expr {abs([dict get $model_sfdr sfdr_db] - [dict get $transistor_sfdr sfdr_db])}] \
        own_spur_error_db [expr {abs([dict get $model_sfdr own_spur_dbc] - [dict get $transistor_sfdr own_spur_dbc])}] \
        glitch_error_pvs [expr {abs($model_glitch_pvs - $transistor_glitch_pvs)}]
    print $figures
}

# The model on the static block run alone, with ideal dynamics, over the
# codes of bench
proc model::static_model {bench step} {
    set folder [dict get [environment] SIGNOFF_DIR]
    set parameters [dict merge [ideal_dynamics] [static_run [file join $folder static]]]
    set model_folder [file join $folder model]
    write_parameters [file join $model_folder spelk.par] $parameters
    set wave [run [compile $model_folder] $model_folder $bench [file join $model_folder spelk.par] $step]
    return [list $parameters $wave]
}

# Model transfer over every code from the static block run alone
proc model::static {} {
    lassign [static_model ramp 100e-12] parameters wave
    lassign [post::load $wave ramp] times values edges
    set levels {}
    for {set code 0} {$code < 256} {incr code} {
        lappend levels [post::settled $times $values $edges $code]
    }
    lassign [measure::dnl_inl $levels] dnl inl
    set full_scale [expr {([lindex $levels end] - [lindex $levels 0]) \
        / ([dict get $parameters load_p] + [dict get $parameters load_n])}]
    puts "Model: static transfer of model/spelk_dac.sv on currents, conductances and loads from the static block run, array [array_source]"
    print [list model_full_scale_ma [expr {$full_scale * 1e3}] model_dnl_lsb $dnl model_inl_lsb $inl \
        model_load_p_ohm [dict get $parameters load_p] model_load_n_ohm [dict get $parameters load_n]]
}

# 4096-point spectrum on the static block run of this mismatch sample
proc model::spectrum {} {
    lassign [static_model spectrum 1e-9] parameters wave
    set figures [post::spectrum $wave]
    file delete $wave
    puts "Model: 4096 points at 97 cycles, segment currents, conductances and loads of this sample from the static block run, array [array_source]"
    puts "Model: ideal dynamics (tau 546 ohm x 2.5 pF, one delay), no slice skew and no glitch impulse"
    print $figures
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {agreement static spectrum}} {
        puts stderr "usage: tclsh model.tcl agreement|static|spectrum"
        exit 2
    }
    if {[catch {model::[lindex $argv 0]} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
