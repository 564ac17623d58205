#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl  stock flow of the decoder and its sign-off timing
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]

proc fail {message} {
    puts stderr "run: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set flow_home $::env(FLOW_HOME)
if {![file readable [file join $flow_home Makefile]]} {
    fail "no stock flow under $flow_home"
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file normalize [file join $here .. build flow]]
}
set cores 3
if {[info exists ::env(NUM_CORES)]} {
    set cores $::env(NUM_CORES)
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every run starts from the RTL: an earlier run's results are removed first.
foreach part {logs objects reports results} {
    file delete -force [file join $folder $part]
}
file mkdir $folder
cd $folder

# KLayout writes its settings under HOME, which is kept inside the run folder.
set ::env(HOME) $folder

set start [clock milliseconds]
set status [catch {
    exec make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$folder NUM_CORES=$cores \
        > [file join $folder flow.log] 2>@1
} message]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    fail "the stock flow failed after $wall s ($message), see [file join $folder flow.log]"
}
set cpu [flow_report::cpu_seconds [flow_report::read_file [file join $folder flow.log]]]
puts [format "stock flow: %.0f s wall, %.0f s CPU over its steps, %d cores" $wall $cpu $cores]

set results [file join $folder results ihp-sg13g2 spelk_decoder base]
set logs    [file join $folder logs ihp-sg13g2 spelk_decoder base]

# ------------------------------------------------------------------------------
# Router violations
# ------------------------------------------------------------------------------
if {[catch {flow_report::route_violations [flow_report::read_file [file join $logs 5_2_route.log]]} violations]} {
    fail $violations
}

# ------------------------------------------------------------------------------
# Timing at the slow and fast corners
# ------------------------------------------------------------------------------
set lib_folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set ::env(DECODER_ODB)  [file join $results 6_final.odb]
set ::env(DECODER_SPEF) [file join $results 6_final.spef]
set ::env(DECODER_SDC)  [file join $here spelk_decoder.sdc]

foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set ::env(DECODER_LIB) [file join $lib_folder $lib]
    set log [file join $folder sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $here sta.tcl] > $log 2>@1} message]} {
        fail "timing at the $corner corner failed ($message), see $log"
    }
    if {[catch {flow_report::worst_slack [flow_report::read_file $log]} slack]} {
        fail "$slack, see $log"
    }
    set slacks($corner) $slack
}

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.3f" $slacks(slow)]
puts [format "slack_fast_ns = %.3f" $slacks(fast)]
