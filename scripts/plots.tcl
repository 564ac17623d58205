# ------------------------------------------------------------------------------
# plots.tcl  datasheet plots from the runs present
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] post.tcl]

namespace eval plots {
    variable corner     tt_3v3_27c
    variable size       {640 400}
    variable full_scale 0.5
    variable floor_dbfs -100.0
    variable label      {}

    # Waveform of the model's dac_sfdr stimulus, as bench folder, run folder
    # and file under the spec folder. The spectrum plot leaves the model out
    # and says so when this file does not exist.
    variable model_wave {dac_model tt_3v3_27c model sfdr.dat}
}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

# A run or file that is not there raises error code PLOTS MISSING, which
# leaves the figure out. Any other error fails the plot.
proc plots::missing {message} {
    return -code error -errorcode {PLOTS MISSING} $message
}

# Run folders of a bench at the plotted corner: the nominal run, then the
# samples in order of their number
proc plots::run_folders {spec bench} {
    variable corner
    set folder [file join $spec $bench]
    if {![file isdirectory $folder]} {
        missing "no run folder of bench $bench in $spec"
    }
    set found {}
    if {[file isdirectory [file join $folder $corner]]} {
        lappend found [list -1 [file join $folder $corner]]
    }
    foreach path [glob -nocomplain -types d -directory $folder ${corner}_sample_*] {
        if {[regexp {_sample_(\d+)$} $path -> number]} {
            lappend found [list $number $path]
        }
    }
    if {![llength $found]} {
        missing "no run folder of bench $bench at $corner in $spec"
    }
    set folders {}
    foreach item [lsort -integer -index 0 $found] {
        lappend folders [lindex $item 1]
    }
    return $folders
}

# The waveform file of a run folder
proc plots::wave {folder name} {
    set path [file join $folder $name]
    if {![file exists $path]} {
        missing "no file $name in $folder"
    }
    return $path
}

# The array's view from the cells file that signoff writes beside the deck
proc plots::view {folder} {
    set path [file join $folder cells.spice]
    if {![file readable $path]} {
        error "plots: no cells.spice in $folder, so the view of the array is unknown"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {[regexp -line {^\* spelk_array, extracted} $text]} {
        return "extracted array"
    }
    return "schematic array"
}

# Configuration, bench, corner, sample and view of a run folder
proc plots::describe {spec folder} {
    variable label
    set configuration [file tail [file dirname [file normalize $spec]]]
    set bench [file tail [file dirname $folder]]
    set run [file tail $folder]
    if {[regexp {^(.*)_sample_(\d+)$} $run -> corner number]} {
        set sample "sample $number"
    } else {
        set corner $run
        set sample nominal
    }
    set text "$configuration $bench $corner $sample, [view $folder]"
    if {$label ne ""} {
        set text "$label: $text"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Gnuplot
# ------------------------------------------------------------------------------

proc plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.8g $value}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::render {path script} {
    variable size
    lassign $size width height
    set header [list \
        "set terminal pngcairo size $width,$height font 'Sans,9' noenhanced" \
        "set output '$path'" \
        "set grid lc rgb '#d8d8d8'" \
        "set key top right box opaque samplen 2 spacing 1.1" \
        "set border lw 0.8"]
    file delete $path
    exec gnuplot << "[join $header \n]\n$script\nunset output\n" 2>@1
    if {![file exists $path] || [file size $path] == 0} {
        error "plots: gnuplot wrote no $path"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Transfer, DNL and INL
# ------------------------------------------------------------------------------

proc plots::levels {path} {
    return [post::levels $path]
}

# The sample of worst DNL is plotted, the earlier one on a tie
proc plots::transfer {spec output} {
    set worst -1
    set count 0
    foreach folder [run_folders $spec dac_linearity] {
        set levels [levels [wave $folder linearity.dat]]
        lassign [measure::dnl_inl $levels] dnl inl
        incr count
        if {$dnl > $worst} {
            lassign [list $dnl $inl $levels $folder] worst worst_inl worst_levels worst_folder
        }
    }

    set zero [lindex $worst_levels 0]
    set lsb [measure::endpoint_lsb $zero [lindex $worst_levels end] 0 255]
    set rows {}
    set previous $zero
    set code 0
    foreach level $worst_levels {
        set dnl [expr {$code == 0 ? 0.0 : ($level - $previous) / $lsb - 1}]
        lappend rows [list $code $level $dnl [expr {($level - $zero) / $lsb - $code}]]
        set previous $level
        incr code
    }

    set run [describe $spec $worst_folder]
    set choice [expr {$count > 1 ? "worst DNL of $count samples" : "the only run"}]
    set span [expr {max($worst, [tcl::mathfunc::max {*}[lmap row $rows {expr {abs([lindex $row 3])}}]])}]
    set script [block transfer $rows]
    append script \n [format {
set multiplot title "%s\n(%s)"
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange [0:255]
set xtics 32
set format x ''
set ylabel 'vdiff (V)'
set ytics 0.5
set yrange [-0.6:0.6]
set key top left
set size 1, 0.30
set origin 0, 0.58
set tmargin 0
set bmargin 0
plot $transfer using 1:2 with lines lw 2 lc rgb '#1f4e9c' title 'output level'
set size 1, 0.56
set origin 0, 0.02
set tmargin 1
set bmargin 3
set format x '%%g'
set xlabel 'code'
set ylabel 'error (LSB)'
set ytics auto
set yrange [%g:%g]
set key top left horizontal
plot $transfer using 1:3 with steps lw 1 lc rgb '#c0392b' title sprintf('DNL, worst %%.3f LSB', %.6g), \
     $transfer using 1:4 with lines lw 1.5 lc rgb '#1f7a3a' title sprintf('INL, worst %%.3f LSB', %.6g)
unset multiplot} "Transfer, DNL and INL against the endpoint line" "$run, $choice" \
        [expr {-1.15 * $span}] [expr {1.6 * $span}] $worst $worst_inl]
    render $output $script
    return [list folder $worst_folder dnl_lsb $worst inl_lsb $worst_inl]
}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

# Period means of the 128 samples after the three settling samples, exactly
# as the SFDR figure takes them
proc plots::sfdr_samples {path} {
    lassign [post::load $path sfdr] times values edges
    set samples {}
    for {set index 3} {$index < 131} {incr index} {
        set start [lindex $edges [expr {$index + 1}]]
        set stop [lindex $edges [expr {$index + 2}]]
        lappend samples [measure::mean $times $values $start $stop]
    }
    return $samples
}

# Bins 1 to 64 in dBFS, full scale being a sine of full_scale volts peak
proc plots::spectrum {samples} {
    variable full_scale
    variable floor_dbfs
    set count [llength $samples]
    set average [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set transform [math::fourier::dft [lmap sample $samples {expr {$sample - $average}}]]
    set levels {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        set scale [expr {$bin == $count / 2 ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot($real, $imaginary) / $count}]
        set level [expr {$amplitude > 0 ? 20 * log10($amplitude / $full_scale) : $floor_dbfs}]
        lappend levels [expr {max($level, $floor_dbfs)}]
    }
    return $levels
}

proc plots::spectrum_plot {spec output {model {}}} {
    variable model_wave
    variable floor_dbfs
    set folder [lindex [run_folders $spec dac_sfdr] 0]
    set samples [sfdr_samples [wave $folder sfdr.dat]]
    set sfdr [measure::sfdr $samples 3]
    set run [describe $spec $folder]

    # A model file given by name must exist; the default one may be absent
    if {$model eq ""} {
        set model [file join $spec {*}$model_wave]
        if {![file exists $model]} {
            set model {}
        }
    }
    set bin_mhz [expr {50.0 / 128}]
    set rows {}
    set bin 1
    if {$model ne ""} {
        set model_samples [sfdr_samples $model]
        set model_sfdr [measure::sfdr $model_samples 3]
        foreach level [spectrum $samples] model_level [spectrum $model_samples] {
            lappend rows [list [expr {$bin * $bin_mhz}] $level $model_level]
            incr bin
        }
        set title [format "Output spectrum, 128 period means at 50 MS/s\\n(%s,\\nbeside the model, %s)" \
            $run [file join {*}[lrange [file split $model] end-2 end]]]
        set plot [format {plot $spectrum using ($1 - 0.07):(floor):(0):($2 - floor) with vectors nohead lw 2.5 lc rgb '#1f4e9c' title 'transistors, SFDR %.2f dB', \
     $spectrum using ($1 + 0.07):(floor):(0):($3 - floor) with vectors nohead lw 2.5 lc rgb '#e08a1e' title 'model, SFDR %.2f dB'} $sfdr $model_sfdr]
    } else {
        foreach level [spectrum $samples] {
            lappend rows [list [expr {$bin * $bin_mhz}] $level]
            incr bin
        }
        set title [format "Output spectrum, 128 period means at 50 MS/s\\n(%s, no model run)" $run]
        set plot [format {plot $spectrum using 1:(floor):(0):($2 - floor) with vectors nohead lw 2.5 lc rgb '#1f4e9c' title 'transistors, SFDR %.2f dB'} $sfdr]
    }

    set script [block spectrum $rows]
    append script \n [format {
set title "%s"
floor = %g
set xrange [0:25.2]
set xtics 2.5
set yrange [floor:5]
set ytics 10
set xlabel 'frequency (MHz)'
set ylabel 'level (dBFS)'
set lmargin 10
set label 1 '0 dBFS is a sine of 0.5 V peak differential' at graph 0.98, graph 0.79 right front
%s} $title $floor_dbfs $plot]
    render $output $script
    return [list folder $folder sfdr_db $sfdr model $model]
}

# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------

# The 127 to 128 step against its ideal single-pole step, taken from the
# run's full-scale step as the glitch figure takes it
proc plots::glitch {spec output} {
    set folder [lindex [run_folders $spec dac_glitch] 0]
    lassign [post::load [wave $folder glitch.dat] glitch] times values edges
    set codes [stimulus::codes glitch]
    set full_index [lsearch -exact $codes 255]
    set full_edge [lindex $edges [expr {$full_index + 1}]]
    set zero [post::settled $times $values $edges [expr {$full_index - 1}]]
    set full [post::settled $times $values $edges [expr {$full_index + 1}]]
    lassign [measure::single_pole $times $values $full_edge $zero $full] tau delay
    set lsb [measure::endpoint_lsb $zero $full 0 255]

    set index [lsearch -exact $codes 128]
    set edge [lindex $edges [expr {$index + 1}]]
    set period [expr {[lindex $edges [expr {$index + 2}]] - $edge}]
    set before [post::settled $times $values $edges [expr {$index - 1}]]
    set after [post::settled $times $values $edges [expr {$index + 1}]]
    set area [measure::glitch_area $times $values $edge $period $before $after $tau $delay]
    set signed [measure::glitch_signed_area $times $values $edge $period $before $after $tau $delay]

    # A uniform grid, as the area takes it
    set rows {}
    set start [expr {$edge - 2e-9}]
    set stop [expr {$edge + $period}]
    set steps 1100
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$start + ($stop - $start) * $step / $steps}]
        set value [measure::value_at $times $values $time]
        set ideal [measure::ideal_step $edge $delay $tau $before $after $time]
        lappend rows [list [expr {($time - $edge) * 1e9}] [expr {($value - $before) / $lsb}] \
            [expr {($ideal - $before) / $lsb}] [expr {($value - $ideal) / $lsb}]]
    }

    set run [describe $spec $folder]
    set script [block glitch $rows]
    append script \n [format {
set title "Glitch of the 127 to 128 step: %.2f pV s, signed %.2f pV s\n(%s)"
set xrange [-2:%g]
set xtics 2
set xlabel 'time from the clock edge (ns)'
set ylabel 'output from code 127 (LSB)'
set lmargin 10
set key bottom right
set arrow from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb '#808080'
plot $glitch using 1:4 with filledcurves y=0 fs transparent solid 0.35 noborder lc rgb '#c0392b' title 'difference, integrated from 0 ns', \
     $glitch using 1:3 with lines lw 1.5 dt 2 lc rgb '#404040' title sprintf('ideal step, tau %%.2f ns, delay %%.2f ns', %g, %g), \
     $glitch using 1:2 with lines lw 1.5 lc rgb '#1f4e9c' title 'output'} \
        [expr {$area * 1e12}] [expr {$signed * 1e12}] $run [expr {$period * 1e9}] [expr {$tau * 1e9}] [expr {$delay * 1e9}]]
    render $output $script
    return [list folder $folder glitch_pvs [expr {$area * 1e12}]]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Rising step at sample 2 and falling step at sample 5, each against its
# 0.5 LSB band
proc plots::settling {spec output} {
    set folder [lindex [run_folders $spec dac_settling] 0]
    lassign [post::load [wave $folder settling.dat] settling] times values edges
    set zero [post::settled $times $values $edges 1]
    set full [post::settled $times $values $edges 4]
    set back [post::settled $times $values $edges 7]
    set lsb [measure::endpoint_lsb $zero $full 0 255]
    set tolerance [expr {0.5 * $lsb}]
    set rise [measure::settling $times $values [lindex $edges 3] [lindex $edges 6] $full $tolerance]
    set fall [measure::settling $times $values [lindex $edges 6] [lindex $edges 9] $back $tolerance]

    set rows {}
    set steps 1000
    foreach edge [list [lindex $edges 3] [lindex $edges 6]] level [list $full $back] {
        set period [expr {[lindex $edges 4] - [lindex $edges 3]}]
        for {set step 0} {$step <= $steps} {incr step} {
            set offset [expr {-2e-9 + ($period + 2e-9) * $step / $steps}]
            set value [measure::value_at $times $values [expr {$edge + $offset}]]
            lappend rows [list [expr {$offset * 1e9}] $value [expr {($value - $level) / $lsb}]]
        }
        lappend rows {} {}
    }

    set run [describe $spec $folder]
    set script [block settling $rows]
    append script \n [format {
set multiplot layout 2,1 title "Full-scale settling to 0.5 LSB: rise %.2f ns, fall %.2f ns\n(%s)"
set lmargin 10
set rmargin 3
set xrange [-2:%g]
set xtics 2
set tmargin 1
set bmargin 0.5
set format x ''
set ylabel 'vdiff (V)'
set ytics 0.5
set key center right
plot $settling index 0 using 1:2 with lines lw 1.5 lc rgb '#1f4e9c' title 'rise, 0 to 255', \
     $settling index 1 using 1:2 with lines lw 1.5 lc rgb '#e08a1e' title 'fall, 255 to 0'
set tmargin 0.5
set bmargin 3
set format x '%%g'
set xlabel 'time from the clock edge (ns)'
set ylabel 'error (LSB)'
set yrange [-3:3]
set ytics 1
set key top right
set object 1 rect from graph 0, first -0.5 to graph 1, first 0.5 fc rgb '#1f7a3a' fs transparent solid 0.15 noborder behind
set arrow 1 from %g, -3 to %g, 3 nohead dt 2 lc rgb '#1f4e9c'
set arrow 2 from %g, -3 to %g, 3 nohead dt 2 lc rgb '#e08a1e'
plot $settling index 0 using 1:3 with lines lw 1.5 lc rgb '#1f4e9c' title 'rise', \
     $settling index 1 using 1:3 with lines lw 1.5 lc rgb '#e08a1e' title 'fall', \
     NaN with boxes fs transparent solid 0.15 noborder lc rgb '#1f7a3a' title '0.5 LSB band'
unset multiplot} [expr {$rise * 1e9}] [expr {$fall * 1e9}] $run \
        [expr {([lindex $edges 4] - [lindex $edges 3]) * 1e9}] \
        [expr {$rise * 1e9}] [expr {$rise * 1e9}] [expr {$fall * 1e9}] [expr {$fall * 1e9}]]
    render $output $script
    return [list folder $folder settling_rise_ns [expr {$rise * 1e9}] settling_fall_ns [expr {$fall * 1e9}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# Each figure comes from the first spec folder that holds its run. A figure
# with no run is listed as missing, and fails the command when complete is set.
proc plots::all {specs directory {model {}} {complete 0}} {
    file mkdir $directory
    set written {}
    set absent {}
    foreach name {transfer spectrum glitch settling} command {transfer spectrum_plot glitch settling} {
        set path [file join $directory spelk_$name.png]
        set reasons {}
        set figures {}
        foreach spec $specs {
            set arguments [list $spec $path]
            if {$name eq "spectrum"} {
                lappend arguments $model
            }
            try {
                set figures [$command {*}$arguments]
                break
            } trap {PLOTS MISSING} message {
                lappend reasons $message
            }
        }
        if {[llength $figures]} {
            puts [format "%-36s %6d bytes  %s" $path [file size $path] [dict get $figures folder]]
            lappend written $path
        } else {
            if {![llength $specs]} {
                lappend reasons "no spec folder given"
            }
            file delete $path
            puts [format "%-36s missing: %s" $path [join $reasons {, }]]
            lappend absent $path
        }
    }
    if {$complete && [llength $absent]} {
        error "plots: [llength $absent] of 4 figures have no run: [join $absent {, }]"
    }
    return [list written $written missing $absent]
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    set model {}
    set complete 0
    set directory build/plots
    set specs {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -glob -- $argument {
            --model    { set model [lindex $argv [incr index]] }
            --label    { set plots::label [lindex $argv [incr index]] }
            --output   { set directory [lindex $argv [incr index]] }
            --complete { set complete 1 }
            -*         {
                puts stderr "usage: tclsh plots.tcl ?--model WAVEFILE? ?--label TEXT? ?--output FOLDER? ?--complete? SPEC_FOLDER ..."
                exit 2
            }
            default    { lappend specs $argument }
        }
    }
    if {![llength $specs]} {
        set specs [list build/signoff/spelk/spec]
    }
    if {[catch {plots::all $specs $directory $model $complete} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
