# ------------------------------------------------------------------------------
# plots.test  datasheet plots from small run folders
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]
source [file join $here signals.tcl]
set cases [file join $here cases]
set scratch [makeDirectory plots_runs]

set lsb [expr {1.0 / 255}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A run folder under spec_name/spec as signoff lays it out
proc run_folder {spec_name bench run {view extracted}} {
    set folder [file join $::scratch $spec_name spec $bench $run]
    file mkdir $folder
    set stream [open [file join $folder cells.spice] w]
    puts $stream "* The cells of bench $bench"
    puts $stream [expr {$view eq "extracted" ? "* spelk_array, extracted by the project" : "* spelk_array"}]
    close $stream
    return $folder
}

proc spec {spec_name} {
    file join $::scratch $spec_name spec
}

proc write_levels {path bump_code bump} {
    set stream [open $path w]
    puts $stream "code vdiff"
    for {set code 0} {$code < 256} {incr code} {
        puts $stream "$code [expr {-0.5 + $code * $::lsb + ($code == $bump_code ? $bump * $::lsb : 0)}]"
    }
    close $stream
}

proc write_bench_wave {path bench args} {
    set codes [stimulus::codes $bench]
    signals::write_wave $path $codes [signals::ideal_levels $codes $::lsb] {*}$args
}

proc png {path} {
    set stream [open $path rb]
    set head [read $stream 4]
    close $stream
    list [expr {$head eq "\x89PNG"}] [expr {[file size $path] < 60000}]
}

# A full run of the four benches at tt_3v3_27c
write_levels [file join [run_folder good dac_linearity tt_3v3_27c_sample_1] linearity.dat] 77 0.25
write_levels [file join [run_folder good dac_linearity tt_3v3_27c_sample_2] linearity.dat] 140 -0.125
write_bench_wave [file join [run_folder good dac_sfdr tt_3v3_27c] sfdr.dat] sfdr step 100e-12
write_bench_wave [file join [run_folder good dac_glitch tt_3v3_27c] glitch.dat] glitch
write_bench_wave [file join [run_folder good dac_settling tt_3v3_27c] settling.dat] settling

# ------------------------------------------------------------------------------
# Tool
# ------------------------------------------------------------------------------
test plots-gnuplot {gnuplot is on the PATH} -body {
    expr {[auto_execok gnuplot] ne ""}
} -result 1

# ------------------------------------------------------------------------------
# Good runs
# ------------------------------------------------------------------------------
test plots-transfer {the worst DNL sample of two is plotted} -body {
    set output [file join $scratch transfer.png]
    set figures [plots::transfer [spec good] $output]
    list [file tail [dict get $figures folder]] [near [dict get $figures dnl_lsb] 0.25 1e-6] {*}[png $output]
} -result {tt_3v3_27c_sample_1 1 1 1}

test plots-transfer-other-order {the worse sample wins when it comes second} -body {
    write_levels [file join [run_folder order dac_linearity tt_3v3_27c_sample_1] linearity.dat] 77 0.125
    write_levels [file join [run_folder order dac_linearity tt_3v3_27c_sample_2] linearity.dat] 140 -0.375
    set figures [plots::transfer [spec order] [file join $scratch transfer_order.png]]
    list [file tail [dict get $figures folder]] [near [dict get $figures dnl_lsb] 0.375 1e-6]
} -result {tt_3v3_27c_sample_2 1}

test plots-spectrum-alone {the transistor spectrum alone when the model run is absent} -body {
    set output [file join $scratch spectrum.png]
    set figures [plots::spectrum_plot [spec good] $output]
    list [dict get $figures model] [expr {[dict get $figures sfdr_db] > 55}] {*}[png $output]
} -result {{} 1 1 1}

test plots-spectrum-model {a model run in its default place is plotted beside the transistors} -body {
    set folder [run_folder model dac_sfdr tt_3v3_27c]
    file copy -force [file join [spec good] dac_sfdr tt_3v3_27c sfdr.dat] $folder
    file mkdir [file dirname [file join [spec model] {*}$plots::model_wave]]
    file copy -force [file join $folder sfdr.dat] [file join [spec model] {*}$plots::model_wave]
    set figures [plots::spectrum_plot [spec model] [file join $scratch spectrum_model.png]]
    file tail [dict get $figures model]
} -result [lindex $plots::model_wave end]

test plots-spectrum-tone {the tone of the known wave reads near 0 dBFS in bin 3} -body {
    set samples [plots::sfdr_samples [file join [spec good] dac_sfdr tt_3v3_27c sfdr.dat]]
    set levels [plots::spectrum $samples]
    list [llength $levels] [near [lindex $levels 2] 0.0 0.3] [expr {[lindex $levels 1] < -40}]
} -result {64 1 1}

test plots-glitch-clean {a clean step plots with a glitch near zero} -body {
    set output [file join $scratch glitch.png]
    set figures [plots::glitch [spec good] $output]
    list [expr {[dict get $figures glitch_pvs] < 0.05}] {*}[png $output]
} -result {1 1 1}

test plots-glitch-doublet {the plotted area is the glitch figure of the run} -body {
    set path [file join [run_folder doublet dac_glitch tt_3v3_27c] glitch.dat]
    set start [expr {[stimulus::output_start 6] + 1.5e-9}]
    write_bench_wave $path glitch extra [list signals::doublet $start 100e-12 5e-3] step 5e-12
    set figures [plots::glitch [spec doublet] [file join $scratch glitch_doublet.png]]
    list [near [dict get $figures glitch_pvs] 1.0 0.05] \
        [near [dict get $figures glitch_pvs] [dict get [post::glitch $path] glitch_pvs] 1e-9]
} -result {1 1}

test plots-settling {the settling plot gives the settling figures of the run} -body {
    set output [file join $scratch settling.png]
    set figures [plots::settling [spec good] $output]
    set expected [post::settling [file join [spec good] dac_settling tt_3v3_27c settling.dat]]
    list [near [dict get $figures settling_rise_ns] [dict get $expected settling_rise_ns] 1e-9] \
        [near [dict get $figures settling_fall_ns] [dict get $expected settling_fall_ns] 1e-9] {*}[png $output]
} -result {1 1 1 1}

test plots-view {the view comes from the cells file} -body {
    set folder [run_folder views dac_glitch tt_3v3_27c_sample_3 schematic]
    list [plots::describe [spec views] $folder] [plots::describe [spec good] [file join [spec good] dac_glitch tt_3v3_27c]]
} -result {{views dac_glitch tt_3v3_27c sample 3, schematic array} {good dac_glitch tt_3v3_27c nominal, extracted array}}

# ------------------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------------------
test plots-missing-wave {a run folder without its waveform leaves the figure missing} -body {
    run_folder missing dac_glitch tt_3v3_27c
    catch {plots::glitch [spec missing] [file join $scratch missing.png]} message options
    list [dict get $options -errorcode] [string match {no file glitch.dat in *} $message]
} -result {{PLOTS MISSING} 1}

test plots-missing-bench {a spec folder without the bench leaves the figure missing} -body {
    catch {plots::settling [spec missing] [file join $scratch missing.png]} message options
    list [dict get $options -errorcode] [string match {no run folder of bench dac_settling in *} $message]
} -result {{PLOTS MISSING} 1}

test plots-missing-corner {a bench without a typical run leaves the figure missing} -body {
    run_folder corner dac_settling ss_3v0_m20c
    catch {plots::settling [spec corner] [file join $scratch corner.png]} message options
    list [dict get $options -errorcode] [string match {no run folder of bench dac_settling at tt_3v3_27c in *} $message]
} -result {{PLOTS MISSING} 1}

test plots-missing-cells {a run folder that does not tell its view fails} -body {
    set folder [run_folder cells dac_glitch tt_3v3_27c]
    file copy -force [file join [spec good] dac_glitch tt_3v3_27c glitch.dat] $folder
    file delete [file join $folder cells.spice]
    plots::glitch [spec cells] [file join $scratch cells.png]
} -returnCodes error -match glob -result {*no cells.spice*}

test plots-garbled-wave {a garbled waveform fails} -body {
    file copy -force [file join $cases wave_garbled.txt] [file join [run_folder garbled dac_settling tt_3v3_27c] settling.dat]
    plots::settling [spec garbled] [file join $scratch garbled.png]
} -returnCodes error -match glob -result {*not a number*}

test plots-short-linearity {a linearity run short of codes fails} -body {
    file copy -force [file join $cases linearity_short.txt] [file join [run_folder short dac_linearity tt_3v3_27c_sample_1] linearity.dat]
    plots::transfer [spec short] [file join $scratch short.png]
} -returnCodes error -match glob -result {*201 codes, not 256*}

test plots-swapped-linearity {a linearity run with codes out of order fails} -body {
    file copy -force [file join $cases linearity_codes_swapped.txt] [file join [run_folder swapped dac_linearity tt_3v3_27c] linearity.dat]
    plots::transfer [spec swapped] [file join $scratch swapped.png]
} -returnCodes error -match glob -result {*code 11 in place of 10*}

test plots-missing-model {a model file named on the command line must exist} -body {
    plots::spectrum_plot [spec good] [file join $scratch model.png] [file join $scratch no_model.dat]
} -returnCodes error -match glob -result {*no readable file*no_model.dat*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
set script [file join $here .. scripts plots.tcl]

test plots-command-line {the command writes the four plots of a good run} -body {
    set output [file join $scratch doc]
    exec tclsh $script --output $output [spec good]
    lsort [lmap path [glob -directory $output *.png] {file tail $path}]
} -result {spelk_glitch.png spelk_settling.png spelk_spectrum.png spelk_transfer.png}

test plots-command-line-missing {a missing spec folder lists every figure as missing and exits 0} -body {
    set output [file join $scratch doc_missing]
    set text [exec tclsh $script --output $output [file join $scratch no_spec]]
    list [regexp -all -line {missing: no run folder of bench} $text] [llength [glob -nocomplain -directory $output *.png]]
} -result {4 0}

test plots-command-line-partial {the figures of a short run are drawn and the others listed} -body {
    file mkdir [file join $scratch partial spec]
    foreach bench {dac_glitch dac_settling} {
        file copy [file join [spec good] $bench] [file join $scratch partial spec $bench]
    }
    set output [file join $scratch doc_partial]
    set text [exec tclsh $script --output $output [file join $scratch no_spec] [spec partial]]
    list [lsort [lmap path [glob -directory $output *.png] {file tail $path}]] \
        [regexp -line {spelk_transfer.png\s+missing: no run folder of bench dac_linearity in .*no_spec, no run folder of bench dac_linearity in } $text] \
        [regexp -line {spelk_spectrum.png\s+missing: } $text]
} -result {{spelk_glitch.png spelk_settling.png} 1 1}

test plots-command-line-next-spec {a figure missing from the first spec folder comes from the next} -body {
    set output [file join $scratch doc_next]
    exec tclsh $script --output $output [spec partial] [spec good]
    lsort [lmap path [glob -directory $output *.png] {file tail $path}]
} -result {spelk_glitch.png spelk_settling.png spelk_spectrum.png spelk_transfer.png}

test plots-command-line-stale {a figure that has gone missing loses its old plot} -body {
    set output [file join $scratch doc_stale]
    exec tclsh $script --output $output [spec good]
    exec tclsh $script --output $output [spec partial]
    lsort [lmap path [glob -directory $output *.png] {file tail $path}]
} -result {spelk_glitch.png spelk_settling.png}

test plots-command-line-complete {with --complete a missing figure exits 1} -body {
    set code [catch {exec tclsh $script --complete --output [file join $scratch doc_complete] [spec partial]} message]
    list $code [string match {*Error:*2 of 4 figures have no run*} $message]
} -result {1 1}

test plots-command-line-garbled {the command exits 1 on a garbled waveform in a full run} -body {
    file mkdir [file join $scratch garbled_full]
    file copy [spec good] [file join $scratch garbled_full spec]
    file copy -force [file join $cases wave_garbled.txt] [file join $scratch garbled_full spec dac_glitch tt_3v3_27c glitch.dat]
    set code [catch {exec tclsh $script --output [file join $scratch doc_garbled] [file join $scratch garbled_full spec]} message]
    list $code [string match {*Error:*not a number*} $message]
} -result {1 1}

test plots-command-line-garbled-after-missing {a garbled waveform fails even when another figure is missing} -body {
    file mkdir [file join $scratch garbled_partial spec]
    file copy [file join [spec good] dac_settling] [file join $scratch garbled_partial spec dac_settling]
    file copy -force [file join $cases wave_garbled.txt] [file join $scratch garbled_partial spec dac_settling tt_3v3_27c settling.dat]
    set code [catch {exec tclsh $script --output [file join $scratch doc_garbled_partial] [file join $scratch garbled_partial spec]} message]
    list $code [string match {*missing: *Error:*not a number*} $message]
} -result {1 1}

test plots-command-line-option {an unknown option exits 2} -body {
    catch {exec tclsh $script --colour [spec good]} message options
    lindex [dict get $options -errorcode] 2
} -result 2

cleanupTests
