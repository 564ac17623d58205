#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# logic_sim.tcl  compile and run a decoder testbench in Icarus
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval logic_sim {}

# ------------------------------------------------------------------------------
# Kit cells for Icarus
# ------------------------------------------------------------------------------
# Icarus 13 rejects the specify blocks of the kit's sg13g2_stdcell.v (ifnone
# with an edge-sensitive path). The blocks are dropped, and the delayed_ copies
# of the inputs that their timing checks would drive are tied to the inputs.
proc logic_sim::cells_without_specify {text} {
    set result {}
    set delayed {}
    set inside 0
    set modules 0
    foreach line [split $text \n] {
        if {[regexp {^\s*module\s} $line]} {
            if {$inside} {
                error "logic_sim: specify block left open before: $line"
            }
            set delayed {}
            incr modules
        }
        if {[regexp {^\s*specify\M} $line]} {
            if {$inside} {
                error "logic_sim: nested specify block"
            }
            set inside 1
            continue
        }
        if {$inside} {
            if {[regexp {^\s*endspecify\M} $line]} {
                set inside 0
            }
            continue
        }
        if {[regexp {^\s*wire\s+(delayed_\w+(\s*,\s*delayed_\w+)*)\s*;} $line -> names]} {
            lappend delayed {*}[regexp -all -inline {delayed_\w+} $names]
        }
        if {[regexp {^\s*endmodule\M} $line]} {
            foreach name $delayed {
                lappend result "\tassign $name = [string range $name 8 end];"
            }
        }
        lappend result $line
    }
    if {$inside} {
        error "logic_sim: specify block without endspecify"
    }
    if {$modules == 0} {
        error "logic_sim: no module in the cell library"
    }
    return [join $result \n]
}

proc logic_sim::read_file {path} {
    if {![file readable $path]} {
        error "logic_sim: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic_sim: $message"
    exit 1
}

set usage "usage: logic_sim.tcl ?-model FILE? ?-gates? logic_bench|logic_reset"
set model [file join $root model spelk_dac.sv]
set rtl   [file join $root rtl spelk_decoder.sv]
set gates 0
set bench ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -model  { set argv [lassign $argv model] }
        -gates  { set gates 1 }
        default { if {$bench ne ""} { fail $usage }; set bench $word }
    }
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic $bench[expr {$gates ? "_gates" : ""}]]
}
file mkdir $folder

# The synthesised netlist runs on the kit's cell models instead of the RTL.
if {$gates} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set cells [file join $folder sg13g2_stdcell.v]
    if {[catch {logic_sim::cells_without_specify [logic_sim::read_file [file join $kit sg13g2_stdcell.v]]} text]} {
        fail $text
    }
    set channel [open $cells w]
    puts $channel $text
    close $channel
    set rtl [list [file join $root build rtl spelk_decoder.v] $cells [file join $kit sg13g2_udp.v]]
}

# The testbench goes first: its timescale then holds for the sources after it.
switch -- $bench {
    logic_bench { set sources [list [file join $root bench logic_bench.sv] {*}$rtl $model] }
    logic_reset { set sources [list [file join $root bench logic_reset.sv] {*}$rtl] }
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
