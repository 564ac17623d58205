# ------------------------------------------------------------------------------
# glitch_record.test  statistics of the glitch mismatch record
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts glitch_record.tcl]
set cases [file join $here cases]
set scratch [makeDirectory record_runs]
set script [file join $here .. scripts glitch_record.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    set stream [open [file join $::cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

# A sample folder whose logs are the recorded ones with four figures replaced
proc sample {spec corner number area signed therm binary} {
    set folder [file join $::scratch $spec dac_glitch ${corner}_sample_$number]
    file mkdir $folder
    set run [read_case record_run.log]
    regsub -line {^vs_therm_mv = .*$} $run "vs_therm_mv = $therm" run
    regsub -line {^vs_binary_mv = .*$} $run "vs_binary_mv = $binary" run
    set post [read_case record_post.log]
    regsub -line {^glitch_pvs = .*$} $post "glitch_pvs = $area" post
    regsub -line {^glitch_signed_pvs = .*$} $post "glitch_signed_pvs = $signed" post
    foreach {name text} [list run.log $run post.log $post] {
        set stream [open [file join $folder $name] w]
        puts -nonewline $stream $text
        close $stream
    }
    return $folder
}

proc spec {name} {
    file join $::scratch $name
}

# Three samples at tt_3v3_27c and two at ss_3v0_m20c, with a nominal run at
# tt_3v3_27c that the record must leave out
sample known tt_3v3_27c 1 0.4 -0.3 88 89
sample known tt_3v3_27c 2 0.6 0.5 90 86
sample known tt_3v3_27c 3 1.1 -0.9 85 91
sample known ss_3v0_m20c 1 0.7 0.2 80 79
sample known ss_3v0_m20c 2 0.5 -0.1 81 83
file mkdir [file join [spec known] dac_glitch tt_3v3_27c]
file copy [file join $cases record_run.log] [file join [spec known] dac_glitch tt_3v3_27c run.log]

# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------
test record-printed {the four figures of a recorded run} -body {
    set folder [file join $scratch recorded]
    file mkdir $folder
    file copy [file join $cases record_run.log] [file join $folder run.log]
    file copy [file join $cases record_post.log] [file join $folder post.log]
    set printed [record::printed $folder]
    lmap name {glitch_pvs glitch_signed_pvs vs_therm_mv vs_binary_mv} {dict get $printed $name}
} -result {0.400777 -0.3578 8.8020820000e+01 8.8969330000e+01}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test record-known-area {mean, sigma and worst of the absolute area} -body {
    set area [dict get [record::statistics [spec known]] tt_3v3_27c area]
    list [near [dict get $area mean] 0.7] [near [dict get $area sigma] [expr {sqrt(0.13)}]] \
        [near [dict get $area worst] 1.1]
} -result {1 1 1}

test record-known-signed {mean, sigma and worst of the signed area, sign kept} -body {
    set signed [dict get [record::statistics [spec known]] tt_3v3_27c signed]
    list [near [dict get $signed mean] [expr {-0.7 / 3}]] \
        [near [dict get $signed sigma] [expr {sqrt(0.98666666667 / 2)}]] [near [dict get $signed worst] -0.9]
} -result {1 1 1}

test record-known-difference {the thermometer minus the binary excursion} -body {
    set difference [dict get [record::statistics [spec known]] tt_3v3_27c difference]
    list [near [dict get $difference mean] -1.0] [near [dict get $difference sigma] 5.0] \
        [near [dict get $difference worst] -6.0]
} -result {1 1 1}

test record-corners {every corner with samples, the nominal run left out} -body {
    set results [record::statistics [spec known]]
    list [dict keys $results] [dict get $results tt_3v3_27c samples] [dict get $results ss_3v0_m20c samples] \
        [near [dict get $results ss_3v0_m20c difference worst] -2.0]
} -result {{ss_3v0_m20c tt_3v3_27c} 3 2 1}

test record-corner-order {corners given are reported in their order} -body {
    dict keys [record::statistics [spec known] {tt_3v3_27c ss_3v0_m20c}]
} -result {tt_3v3_27c ss_3v0_m20c}

test record-count {a corner with more samples than the count fails} -body {
    record::statistics [spec known] {tt_3v3_27c ss_3v0_m20c} 2
} -returnCodes error -match glob -result {*tt_3v3_27c has samples 1, 2, 3, not 1 to 2*}

# ------------------------------------------------------------------------------
# Worst of unequal values, both orders
# ------------------------------------------------------------------------------
test record-worst-positive-first {the larger magnitude wins when it comes first} -body {
    list [record::worst {1.1 0.4}] [record::worst {-0.9 0.5}]
} -result {1.1 -0.9}

test record-worst-positive-last {the larger magnitude wins when it comes last} -body {
    list [record::worst {0.4 1.1}] [record::worst {0.5 -0.9}]
} -result {1.1 -0.9}

test record-worst-sample-order {the worst sample wins whichever sample number it has} -body {
    sample reversed tt_3v3_27c 1 1.1 -0.9 85 91
    sample reversed tt_3v3_27c 2 0.6 0.5 90 86
    sample reversed tt_3v3_27c 3 0.4 -0.3 88 89
    set result [dict get [record::statistics [spec reversed]] tt_3v3_27c]
    list [dict get $result area worst] [dict get $result signed worst] [near [dict get $result difference worst] -6.0]
} -result {1.1 -0.9 1}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
test record-no-bench {a spec folder without dac_glitch fails} -body {
    file mkdir [spec empty]
    record::statistics [spec empty]
} -returnCodes error -match glob -result {*no run folder of bench dac_glitch*}

test record-no-samples {a bench with a nominal run alone fails} -body {
    file mkdir [file join [spec nominal] dac_glitch tt_3v3_27c]
    record::statistics [spec nominal]
} -returnCodes error -match glob -result {*no mismatch sample of any corner*}

test record-missing-corner {a corner asked for and not run fails} -body {
    record::statistics [spec known] {tt_3v3_27c ff_3v6_85c}
} -returnCodes error -match glob -result {*no mismatch sample at ff_3v6_85c*}

test record-missing-sample {a sample short of the count fails} -body {
    sample gap ss_3v0_m20c 1 0.7 0.2 80 79
    sample gap ss_3v0_m20c 3 0.5 -0.1 81 83
    record::statistics [spec gap] {} 3
} -returnCodes error -match glob -result {*ss_3v0_m20c has samples 1, 3, not 1 to 3*}

test record-missing-post {a sample without post.log fails} -body {
    sample nopost tt_3v3_27c 1 0.4 -0.3 88 89
    file delete [file join [sample nopost tt_3v3_27c 2 0.6 0.5 90 86] post.log]
    record::statistics [spec nopost]
} -returnCodes error -match glob -result {*no readable post.log in*sample_2*}

test record-missing-figure {a run that stopped before its excursion print fails} -body {
    set folder [sample cut tt_3v3_27c 1 0.4 -0.3 88 89]
    sample cut tt_3v3_27c 2 0.6 0.5 90 86
    set run [read_case record_run.log]
    regsub -line {^vs_binary_mv = .*\n} $run {} run
    set stream [open [file join $folder run.log] w]
    puts -nonewline $stream $run
    close $stream
    record::statistics [spec cut]
} -returnCodes error -match glob -result {*no figure vs_binary_mv in*sample_1*}

test record-garbled-number {a figure that is not a number fails} -body {
    sample garbled tt_3v3_27c 1 0.4 -0.3 8.8e+0x 89
    sample garbled tt_3v3_27c 2 0.6 0.5 90 86
    record::statistics [spec garbled]
} -returnCodes error -match glob -result {*run.log line * is not a figure: vs_therm_mv = 8.8e+0x*}

test record-garbled-nan {a figure of NaN fails} -body {
    sample nan tt_3v3_27c 1 nan -0.3 88 89
    sample nan tt_3v3_27c 2 0.6 0.5 90 86
    record::statistics [spec nan]
} -returnCodes error -match glob -result {*post.log line * is not a figure: glitch_pvs = nan*}

test record-garbled-twice {a figure printed twice fails} -body {
    set folder [sample twice tt_3v3_27c 1 0.4 -0.3 88 89]
    sample twice tt_3v3_27c 2 0.6 0.5 90 86
    set stream [open [file join $folder post.log] a]
    puts $stream "glitch_pvs = 0.2"
    close $stream
    record::statistics [spec twice]
} -returnCodes error -match glob -result {*glitch_pvs is printed twice*}

test record-one-sample {a corner of one sample has no sigma and fails} -body {
    sample single tt_3v3_27c 1 0.4 -0.3 88 89
    record::statistics [spec single]
} -returnCodes error -match glob -result {*a sigma needs two samples or more, not 1*}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
test record-command-line {the command prints a row for each corner} -body {
    set text [exec tclsh $script --corners tt_3v3_27c --samples 3 [spec known]]
    regexp -line {^tt_3v3_27c\s+3\s+0\.700\s+0\.361\s+1\.100\s+-0\.233\s+0\.702\s+-0\.900\s+-1\.00\s+5\.00\s+-6\.00$} $text
} -result 1

test record-command-line-garbled {the command exits 1 on a garbled sample} -body {
    set code [catch {exec tclsh $script [spec garbled]} message]
    list $code [string match {Error:*not a figure*} $message]
} -result {1 1}

test record-command-line-usage {a count below two exits 2} -body {
    catch {exec tclsh $script --samples 1 [spec known]} message options
    lindex [dict get $options -errorcode] 2
} -result 2

cleanupTests
