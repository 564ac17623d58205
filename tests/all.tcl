# ------------------------------------------------------------------------------
# all.tcl  runs every tcltest file of the project
# ------------------------------------------------------------------------------
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

# Listed misses: test names that are known to fail, with their reasons
set misses {}
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set stream [open $listed r]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*([\w.-]+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $stream
}

# The tests make their scratch folders in the working directory, so they
# run in build/tests rather than beside the sources.
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
cd $scratch

set passed 0
set failed 0
set missed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $pass
    if {$skip > 0} {
        lappend broken "$name skipped $skip"
        incr failed $skip
    }
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $test]} {
            lappend missed "$test ([dict get $misses $test])"
        } else {
            incr failed
        }
    }
}

foreach item $broken {
    puts "did not run to its totals: $item"
}
foreach item $missed {
    puts "listed miss: $item"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
