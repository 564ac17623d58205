#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# verilog_to_spice.tcl  gate-level Verilog to a kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------

proc fail {message} {
    return -code error -errorcode {VERILOG_TO_SPICE} $message
}

proc usage {} {
    return "usage: verilog_to_spice.tcl ?-cells FILE? ?-power NET? ?-ground NET?\
            ?-top MODULE? INPUT.v OUTPUT.spice"
}

# ------------------------------------------------------------------------------
# Kit cell library
# ------------------------------------------------------------------------------
proc read_cells {path} {
    if {![file readable $path]} {
        fail "cannot read the cell library $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Continuation lines are joined first, so a .subckt line may span several.
    regsub -all {\n\+} $text { } text

    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set keyword [string tolower [lindex $words 0]]

        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend pins $word
            }
            dict set cells $name [dict create pins $pins transistors 0]
            set current $name
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^[xm]} $keyword]} {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set model $word
            }
            if {[regexp -nocase {mos} $model]} {
                set count [dict get $cells $current transistors]
                dict set cells $current transistors [incr count]
            }
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Tokenizer
# ------------------------------------------------------------------------------
# Each token is {kind text line}, kind being id, const, number or punct.
proc tokenize {text} {
    set tokens {}
    set header {}
    set position 0
    set line 1
    set length [string length $text]
    set seen_code 0

    while {$position < $length} {
        set rest [string range $text $position end]

        if {[regexp {^\s+} $rest match]} {
        } elseif {[regexp {^//[^\n]*} $rest match]} {
            if {!$seen_code} {lappend header [string trim [string range $match 2 end]]}
        } elseif {[regexp {^/\*.*?\*/} $rest match]} {
            if {!$seen_code} {
                lappend header [string trim [string range $match 2 end-2]]
            }
        } elseif {[string match "/\\**" $rest]} {
            fail "line $line: unterminated comment"
        } elseif {[regexp {^\(\*.*?\*\)} $rest match]} {
        } elseif {[regexp {^\\(\S+)} $rest match name]} {
            lappend tokens [list id $name $line]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest match]} {
            lappend tokens [list id $match $line]
        } elseif {[regexp {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+} $rest match]} {
            lappend tokens [list const $match $line]
        } elseif {[regexp {^[0-9]+} $rest match]} {
            lappend tokens [list number $match $line]
        } elseif {[regexp {^[()\[\],;.=:{}#]} $rest match]} {
            lappend tokens [list punct $match $line]
        } else {
            fail "line $line: unexpected character '[string index $rest 0]'"
        }

        if {[llength $tokens] > 0} {set seen_code 1}
        incr line [regexp -all {\n} $match]
        incr position [string length $match]
    }
    return [list $tokens $header]
}

# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------
proc peek {{offset 0}} {
    upvar #0 parser_tokens tokens parser_index index
    set token [lindex $tokens [expr {$index + $offset}]]
    if {$token eq ""} {return {eof "" end}}
    return $token
}

proc next_token {} {
    upvar #0 parser_index index
    set token [peek]
    if {[lindex $token 0] eq "eof"} {fail "unexpected end of file"}
    incr index
    return $token
}

proc expect {text} {
    set token [next_token]
    if {[lindex $token 1] ne $text || [lindex $token 0] ni {punct id}} {
        fail "line [lindex $token 2]: expected '$text', found '[lindex $token 1]'"
    }
}

proc expect_id {} {
    set token [next_token]
    if {[lindex $token 0] ne "id"} {
        fail "line [lindex $token 2]: expected a name, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc expect_number {} {
    set token [next_token]
    if {[lindex $token 0] ne "number"} {
        fail "line [lindex $token 2]: expected a number, found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc parse_range {} {
    if {[lindex [peek] 1] ne "\["} {return {}}
    expect "\["
    set msb [expect_number]
    expect :
    set lsb [expect_number]
    expect "\]"
    return [list $msb $lsb]
}

# A net reference is {net NAME}, {bit NAME INDEX} or {const VALUE}.
proc parse_reference {} {
    set token [next_token]
    lassign $token kind text line
    switch -- $kind {
        id {
            if {[lindex [peek] 1] eq "\["} {
                expect "\["
                set bit [expect_number]
                expect "\]"
                return [list bit $text $bit $line]
            }
            return [list net $text $line]
        }
        const {
            return [list const $text $line]
        }
        default {
            fail "line $line: expected a net, found '$text'"
        }
    }
}

proc parse_module {} {
    set module [dict create ports {} wires {} directions {} assigns {} instances {}]
    dict set module name [expect_id]

    if {[lindex [peek] 1] eq "("} {
        expect (
        if {[lindex [peek] 1] ne ")"} {
            while 1 {
                dict lappend module ports [expect_id]
                if {[lindex [peek] 1] ne ","} break
                expect ,
            }
        }
        expect )
    }
    expect ";"

    while 1 {
        lassign [next_token] kind text line
        if {$kind ne "id"} {
            fail "line $line: unexpected '$text'"
        }
        switch -- $text {
            endmodule {
                return $module
            }
            input - output - inout - wire {
                set direction $text
                if {$direction ne "wire" && [lindex [peek] 1] eq "wire"} {next_token}
                set range [parse_range]
                while 1 {
                    set name [expect_id]
                    if {$direction ne "wire"} {
                        dict set module directions $name $direction
                    }
                    if {[dict exists $module wires $name]
                        && [dict get $module wires $name] ne $range} {
                        fail "line $line: $name is declared with two widths"
                    }
                    dict set module wires $name $range
                    if {[lindex [peek] 1] ne ","} break
                    expect ,
                }
                expect ";"
            }
            assign {
                set left [parse_reference]
                expect =
                set right [parse_reference]
                expect ";"
                dict lappend module assigns [list $left $right $line]
            }
            module - reg - parameter - localparam - always - initial {
                fail "line $line: '$text' has no place in a gate-level netlist"
            }
            default {
                set cell $text
                if {[lindex [peek] 1] eq "#"} {
                    fail "line $line: parameters on instance of $cell are not supported"
                }
                set instance [expect_id]
                set connections {}
                expect (
                if {[lindex [peek] 1] ne ")"} {
                    while 1 {
                        expect .
                        set pin [expect_id]
                        expect (
                        if {[lindex [peek] 1] eq ")"} {
                            fail "line $line: pin $pin of $instance is left open"
                        }
                        set reference [parse_reference]
                        expect )
                        if {[dict exists $connections $pin]} {
                            fail "line $line: pin $pin of $instance is connected twice"
                        }
                        dict set connections $pin $reference
                        if {[lindex [peek] 1] ne ","} break
                        expect ,
                    }
                }
                expect )
                expect ";"
                dict lappend module instances [list $cell $instance $connections $line]
            }
        }
    }
}

proc parse_verilog {text} {
    global parser_tokens parser_index
    lassign [tokenize $text] parser_tokens header
    set parser_index 0

    set modules [dict create]
    while {[lindex [peek] 0] ne "eof"} {
        lassign [next_token] kind text line
        if {$kind ne "id" || $text ne "module"} {
            fail "line $line: expected 'module', found '$text'"
        }
        set module [parse_module]
        dict set modules [dict get $module name] $module
    }
    if {[dict size $modules] == 0} {
        fail "no module found"
    }
    return [list $modules $header]
}

# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------
proc spice_name {name} {
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {[regexp {^[0-9]} $name]} {set name n$name}
    return $name
}

# Union-find over net keys, so that assign statements merge nets.
proc find_net {key} {
    upvar #0 net_parent parent
    while {[dict exists $parent $key] && [dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc net_key {module reference power ground} {
    lassign $reference kind name detail line
    set wires [dict get $module wires]
    switch -- $kind {
        const {
            switch -regexp -- [string tolower $name] {
                {^1?'b0$} {return "supply $ground"}
                {^1?'b1$} {return "supply $power"}
                default   {fail "line $detail: constant $name cannot be written as a supply"}
            }
        }
        net {
            if {![dict exists $wires $name]} {
                fail "line $detail: net $name is not declared"
            }
            if {[llength [dict get $wires $name]] != 0} {
                fail "line $detail: vector $name is used as a single net"
            }
            return "net $name"
        }
        bit {
            if {![dict exists $wires $name]} {
                fail "line $line: net $name is not declared"
            }
            set range [dict get $wires $name]
            if {[llength $range] == 0} {
                fail "line $line: $name is a scalar and has no bit $detail"
            }
            lassign $range msb lsb
            set low  [expr {min($msb, $lsb)}]
            set high [expr {max($msb, $lsb)}]
            if {$detail < $low || $detail > $high} {
                fail "line $line: bit $detail is outside $name\[$msb:$lsb\]"
            }
            return "bit $name $detail"
        }
    }
}

# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
proc convert {options} {
    global net_parent
    set net_parent [dict create]
    set power  [dict get $options power]
    set ground [dict get $options ground]
    set input  [dict get $options input]

    if {![file readable $input]} {
        fail "cannot read $input"
    }
    set channel [open $input r]
    set text [read $channel]
    close $channel

    set cells [read_cells [dict get $options cells]]
    lassign [parse_verilog $text] modules header

    # Top module
    set top [dict get $options top]
    if {$top eq ""} {
        if {[dict size $modules] != 1} {
            fail "$input holds [dict size $modules] modules, name one with -top"
        }
        set top [lindex [dict keys $modules] 0]
    }
    if {![dict exists $modules $top]} {
        fail "module $top is not in $input"
    }
    set module [dict get $modules $top]

    # Ports
    set ports [dict get $module ports]
    set reserved [dict create [string tolower $power] 1 [string tolower $ground] 1 0 1]
    foreach port $ports {
        if {![dict exists $module directions $port]} {
            fail "port $port has no direction"
        }
        if {[llength [dict get $module wires $port]] != 0} {
            fail "port $port is a vector, the subcircuit needs scalar ports"
        }
        if {[spice_name $port] ne $port} {
            fail "port $port is not a valid SPICE node name"
        }
        if {[dict exists $reserved [string tolower $port]]} {
            fail "port $port clashes with a supply or another port"
        }
        dict set reserved [string tolower $port] 1
        dict set net_parent "net $port" "net $port"
    }

    # Assignments
    foreach assignment [dict get $module assigns] {
        lassign $assignment left right line
        set a [find_net [net_key $module $left $power $ground]]
        set b [find_net [net_key $module $right $power $ground]]
        if {$a eq $b} continue
        set a_fixed [expr {[lindex $a 0] eq "supply" || ([lindex $a 0] eq "net" && [lindex $a 1] in $ports)}]
        set b_fixed [expr {[lindex $b 0] eq "supply" || ([lindex $b 0] eq "net" && [lindex $b 1] in $ports)}]
        if {$a_fixed && $b_fixed} {
            fail "line $line: assign shorts [lindex $a 1] to [lindex $b 1]"
        }
        if {$a_fixed} {
            dict set net_parent $b $a
        } else {
            dict set net_parent $a $b
        }
    }

    # Instances
    set lines {}
    set used_nets [dict create]
    set instance_names [dict create]
    set transistors 0
    set pending {}
    foreach instance [dict get $module instances] {
        lassign $instance cell name connections line
        if {![dict exists $cells $cell]} {
            fail "line $line: $cell ($name) is not a cell of [dict get $options cells]"
        }
        set pins [dict get $cells $cell pins]
        foreach pin [dict keys $connections] {
            if {$pin ni $pins} {
                fail "line $line: $cell has no pin $pin"
            }
            if {$pin in {VDD VSS}} {
                fail "line $line: supply pin $pin of $name is connected in the netlist"
            }
        }
        set nodes {}
        foreach pin $pins {
            switch -- $pin {
                VDD {set key [list supply $power]}
                VSS {set key [list supply $ground]}
                default {
                    if {![dict exists $connections $pin]} {
                        fail "line $line: pin $pin of $name is not connected"
                    }
                    set key [find_net [net_key $module [dict get $connections $pin] $power $ground]]
                }
            }
            dict set used_nets $key 1
            lappend nodes $key
        }
        lappend pending [list $name $cell $nodes]
        set transistors [expr {$transistors + [dict get $cells $cell transistors]}]
    }
    if {[llength $pending] == 0} {
        fail "module $top has no cell instances"
    }

    # Every output port must be reached by a cell
    foreach port $ports {
        if {[dict get $module directions $port] eq "output"
            && ![dict exists $used_nets [find_net "net $port"]]} {
            fail "output $port is driven by no cell"
        }
    }

    # Internal names, made unique without regard to case as ngspice reads them
    set names [dict create]
    foreach key [lsort [dict keys $used_nets]] {
        lassign $key kind name bit
        switch -- $kind {
            supply {dict set names $key $name; continue}
            net {
                if {$name in $ports} {dict set names $key $name; continue}
                set base [spice_name $name]
            }
            bit {set base [spice_name "${name}_$bit"]}
        }
        set candidate $base
        set suffix 1
        while {[dict exists $reserved [string tolower $candidate]]} {
            set candidate ${base}_[incr suffix]
        }
        dict set reserved [string tolower $candidate] 1
        dict set names $key $candidate
    }

    foreach entry $pending {
        lassign $entry name cell nodes
        set base X[spice_name $name]
        set candidate $base
        set suffix 1
        while {[dict exists $instance_names [string tolower $candidate]]} {
            set candidate ${base}_[incr suffix]
        }
        dict set instance_names [string tolower $candidate] 1
        set words [list $candidate]
        foreach node $nodes {lappend words [dict get $names $node]}
        lappend words $cell
        lappend lines [join $words " "]
    }

    # Text
    set output [dict get $options output]
    set script scripts/[file tail [info script]]
    set result {}
    lappend result "* [file tail $output]  generated by $script from $input, do not edit"
    foreach comment $header {
        foreach part [split $comment \n] {
            if {[string trim $part] ne ""} {lappend result "* [string trim $part]"}
        }
    }
    lappend result "* [llength $lines] kit cells, $transistors transistors"
    lappend result ""

    lappend result [join [concat [list .subckt $top $power $ground] $ports] " "]
    lappend result {*}$lines
    lappend result ".ends $top"

    return [list [join $result \n]\n [llength $lines] $transistors]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc main {arguments} {
    set options [dict create power DVDD ground DVSS top "" cells ""]
    if {[info exists ::env(PDK_ROOT)]} {
        dict set options cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref \
            sg13g2_stdcell spice sg13g2_stdcell.spice]
    }
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -cells - -power - -ground - -top {
                if {[llength $arguments] == 0} {fail "$word needs a value\n[usage]"}
                set arguments [lassign $arguments value]
                dict set options [string range $word 1 end] $value
            }
            default {
                if {[string match -* $word]} {fail "unknown option $word\n[usage]"}
                lappend files $word
            }
        }
    }
    if {[llength $files] != 2} {fail [usage]}
    if {[dict get $options cells] eq ""} {
        fail "PDK_ROOT is not set and no -cells was given"
    }
    lassign $files input output
    dict set options input $input
    dict set options output $output

    # Any stale output goes first, so a failed run never leaves an old netlist.
    file delete $output
    lassign [convert $options] text cells transistors

    set channel [open $output.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.partial $output
    puts "[file tail $output]: $cells cells, $transistors transistors"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "verilog_to_spice: $message"
        exit 1
    }
}
