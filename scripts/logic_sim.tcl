#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_sim.tcl  compile and run a decoder testbench in Icarus
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic_sim: $message"
    exit 1
}

set usage "usage: logic_sim.tcl ?-model FILE? ?-rtl FILE? logic_bench|logic_reset"
set model [file join $root model spelk_dac.sv]
set rtl   [file join $root rtl spelk_decoder.sv]
set bench ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -model  { set argv [lassign $argv model] }
        -rtl    { set argv [lassign $argv rtl] }
        default { if {$bench ne ""} { fail $usage }; set bench $word }
    }
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
# The testbench goes first: its timescale then holds for the sources after it.
switch -- $bench {
    logic_bench { set sources [list [file join $root bench logic_bench.sv] $rtl $model] }
    logic_reset { set sources [list [file join $root bench logic_reset.sv] $rtl] }
    default     { fail $usage }
}
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    fail "iverilog is not installed"
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic $bench]
}
file mkdir $folder
set image [file join $folder $bench.vvp]
file delete $image

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image -s $bench {*}$sources 2>@1} output]} {
    puts $output
    fail "iverilog failed on $bench"
}
if {$output ne ""} {
    puts $output
}

if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    fail "vvp failed on $bench"
}
puts $output

# A testbench that stops early prints no figure, which must not read as a pass.
set figure [dict get {logic_bench failures logic_reset unknown_outputs} $bench]
if {![regexp -line "^$figure = \\d+\$" $output]} {
    fail "$bench printed no $figure"
}
