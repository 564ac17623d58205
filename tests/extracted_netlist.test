# ------------------------------------------------------------------------------
# extracted_netlist.test  simulated netlist of the extracted array
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here      [file dirname [file normalize [info script]]]
set script    [file join $here .. scripts extracted_netlist.tcl]
set cases     [file join $here cases]
set schematic [file join $cases extracted_schematic.spice]

set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
file mkdir [file join $temporary extracted_netlist_[pid]]
configure -tmpdir [file join $temporary extracted_netlist_[pid]]
set scratch [makeDirectory scratch]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Runs the script and returns {exit-code output}, stderr folded into output.
proc convert {magic {schematic ""}} {
    if {$schematic eq ""} {set schematic $::schematic}
    set output [file join $::scratch out.spice]
    file delete $output
    set status [catch {exec [info nameofexecutable] $::script $magic $schematic spelk_array $output 2>@1} text options]
    if {$status == 0} {return [list 0 $text]}
    return [list 1 $text]
}

proc elements {} {
    set channel [open [file join $::scratch out.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -regexp $lines {^[xc.]}]
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set small [file join $cases extracted_small.spice]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test ports-from-schematic {the subcircuit takes the schematic's port order} -body {
    convert $small
    lindex [elements] 0
} -result {.subckt spelk_array AVDD VBP VBC GP1 GN1 OUTP}

test copies-merged {slice copies in either orientation become one device with m} -body {
    convert $small
    lsearch -all -inline [elements] {* l=0.5u *}
} -result {{xm3 xs1.VS VBC xs1.MC.S1 AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=2}}

test switch-copies-merged {the two switch copies count as two and take the gate's name} -body {
    convert $small
    lsearch -all -inline [elements] {* w=0.7u *}
} -result {{xsw_gp1 OUTP GP1 xs1.VS AVDD sg13_hv_pmos w=0.7u l=0.4u ng=1 m=2}}

test units-apart {parallel units keep one device each} -body {
    convert $small
    llength [lsearch -all [elements] {* VBP * l=6u ng=1 m=1}]
} -result 2

test dummy-dropped {a device with every terminal on AVDD is left out} -body {
    lindex [convert $small] 1
} -match regexp -result {7 devices, 5 after merging, 1 dummies left out}

test capacitors-summed {couplings between the same nets add in either order} -body {
    convert $small
    lsearch -all -inline [elements] {c* GP1 OUTP *}
} -result {{c1 GP1 OUTP 0.75f}}

test substrate-ground {the substrate returns to the global ground} -body {
    convert $small
    lsearch -all -inline [elements] {c* 0 OUTP *}
} -result {{c2 0 OUTP 1.5f}}

test no-areas {no junction area or perimeter is written} -body {
    convert $small
    llength [lsearch -all -regexp [elements] {\m(as|ad|ps|pd)=}]
} -result 0

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
test garbled-width {a size that is not a number fails} -body {
    convert [write_case garbled.spice "X0 A B C D sg13_hv_pmos w=six l=6u\n"]
} -match glob -result {1 *is not a number*}

test missing-length {a device without a length fails} -body {
    convert [write_case nolength.spice "X0 A B C D sg13_hv_pmos w=6u\n"]
} -match glob -result {1 *has no l*}

test no-devices {a file with capacitors only fails} -body {
    convert [write_case empty.spice "C0 A B 1f\n"]
} -match glob -result {1 *holds no devices*}

test unknown-element {an element the script does not know fails} -body {
    convert [write_case resistor.spice "X0 A B C D sg13_hv_pmos w=6u l=6u\nR0 A B 10\n"]
} -match glob -result {1 *unexpected element*}

test missing-file {a missing extraction fails} -body {
    convert [file join $scratch absent.spice]
} -match glob -result {1 *}

test schematic-without-cell {a schematic without the cell fails} -body {
    convert $small [write_case other.spice ".subckt other A B\n.ends\n"]
} -match glob -result {1 *no .subckt spelk_array*}

# ------------------------------------------------------------------------------
# Coupling between segments
# ------------------------------------------------------------------------------
proc coupling {path} {
    set status [catch {exec [info nameofexecutable] $::script --coupling $path 2>@1} text]
    return [list $status $text]
}

test coupling-known {couplings between segments add in either order, other nets aside} -body {
    coupling [file join $cases coupling_larger_first.spice]
} -result [list 0 "SEG1   SEG2        3.25 fF\nSEG0   SEG1        2.00 fF\nlargest segment coupling: SEG1 to SEG2, 3.25 fF"]

test coupling-worst-first {the largest coupling is found when it comes first} -body {
    lindex [split [lindex [coupling [file join $cases coupling_larger_first.spice]] 1] \n] end
} -result {largest segment coupling: SEG1 to SEG2, 3.25 fF}

test coupling-worst-last {the largest coupling is found when it comes last} -body {
    lindex [split [lindex [coupling [file join $cases coupling_larger_last.spice]] 1] \n] end
} -result {largest segment coupling: SEG1 to SEG2, 3.25 fF}

test coupling-garbled {a coupling that is not a number fails} -body {
    coupling [file join $cases coupling_garbled.spice]
} -match glob -result {1 *is not a number*}

test coupling-no-slices {a netlist without slice cascodes fails} -body {
    coupling $small
} -match glob -result {1 *holds 0 segment nets*}

cleanupTests
