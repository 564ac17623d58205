# ------------------------------------------------------------------------------
# decoder_spice.tcl  decoder netlist as SPICE through OpenROAD's write_cdl
# ------------------------------------------------------------------------------
namespace eval decoder_spice {
    variable power  DVDD
    variable ground DVSS
}

proc decoder_spice::read_file {path} {
    if {![file readable $path]} {
        error "decoder_spice: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Ports of the top module in their declared order
proc decoder_spice::verilog_ports {text top} {
    if {![regexp "module\\s+$top\\s*\\((\[^)\]*)\\)\\s*;" $text -> list]} {
        error "decoder_spice: no module $top in the gate-level netlist"
    }
    set ports [regexp -all -inline {[^\s,]+} $list]
    foreach port $ports {
        if {![regexp {^[A-Za-z_]\w*$} $port]} {
            error "decoder_spice: unexpected port name $port"
        }
    }
    return $ports
}

# ------------------------------------------------------------------------------
# CDL to the DAC's subcircuit
# ------------------------------------------------------------------------------
# write_cdl sorts the ports and leaves the supplies out of the port list, and
# it escapes bus bits (code\[6\]), which ngspice would take literally. The
# supplies go first and the ports follow the Verilog, as the DAC instantiates it.
proc decoder_spice::rewrite {cdl ports top header} {
    variable power
    variable ground

    regsub -all {\n\+} $cdl { } cdl
    set found 0
    set body {}
    set names [dict create]
    set instances 0
    foreach line [split $cdl \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} $line]} continue
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            if {[lindex $words 1] ne $top} {
                error "decoder_spice: unexpected subcircuit [lindex $words 1]"
            }
            if {[lsort [lrange $words 2 end]] ne [lsort $ports]} {
                error "decoder_spice: the CDL ports of $top differ from the Verilog ports"
            }
            incr found
        } elseif {$keyword eq ".ENDS"} {
            lappend body ".ends $top"
        } elseif {[string match X* $keyword]} {
            set renamed {}
            foreach word $words {
                set name [regsub -all {\\\[(\d+)\\\]} $word {_\1}]
                if {[string first \\ $name] >= 0 || [string first \[ $name] >= 0} {
                    error "decoder_spice: unexpected net name $word"
                }
                if {[dict exists $names $name] && [dict get $names $name] ne $word} {
                    error "decoder_spice: $word and [dict get $names $name] both become $name"
                }
                dict set names $name $word
                lappend renamed $name
            }
            if {[lsearch -exact [lrange $renamed 1 end-1] $power] < 0
                    || [lsearch -exact [lrange $renamed 1 end-1] $ground] < 0} {
                error "decoder_spice: [lindex $words 0] is not tied to $power and $ground"
            }
            lappend body [join $renamed " "]
            incr instances
        } else {
            error "decoder_spice: unexpected CDL line: $line"
        }
    }
    if {$found != 1} {
        error "decoder_spice: the CDL holds $found subcircuits $top"
    }
    if {[lindex $body end] ne ".ends $top"} {
        error "decoder_spice: the CDL subcircuit $top has no end"
    }

    set result $header
    lappend result "* $instances kit cells" ""
    lappend result [join [concat [list .subckt $top $power $ground] $ports] " "]
    lappend result {*}$body
    return [join $result \n]\n
}

# ------------------------------------------------------------------------------
# OpenROAD run
# ------------------------------------------------------------------------------
proc decoder_spice::main {} {
    variable power
    variable ground

    set root    [file normalize [file join [file dirname [info script]] ..]]
    set top     spelk_decoder
    set netlist build/rtl/spelk_decoder.v
    set output  build/rtl/spelk_decoder.spice
    if {![info exists ::env(FLOW_HOME)]} {
        error "decoder_spice: FLOW_HOME is not set"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set inputs [list [file join $platform lef sg13g2_tech.lef] [file join $platform lef sg13g2_stdcell.lef] \
        [file join $platform lib sg13g2_stdcell_typ_1p20V_25C.lib] [file join $platform cdl sg13g2_stdcell.cdl] \
        [file join $root $netlist]]
    foreach path $inputs {
        if {![file readable $path]} {
            error "decoder_spice: cannot read $path"
        }
    }
    lassign $inputs tech_lef cell_lef liberty cdl verilog
    file delete [file join $root $output]

    read_lef $tech_lef
    read_lef $cell_lef
    read_liberty $liberty
    read_verilog $verilog
    link_design $top
    add_global_connection -net $power  -pin_pattern {^VDD$} -power
    add_global_connection -net $ground -pin_pattern {^VSS$} -ground
    global_connect
    set partial [file join $root $output].cdl
    write_cdl -masters $cdl $partial

    set verilog_text [read_file $verilog]
    set header [list "* spelk_decoder.spice  generated by scripts/decoder_spice.tcl (OpenROAD write_cdl) from $netlist, do not edit"]
    foreach line [split $verilog_text \n] {
        if {[regexp {^// (spelk_decoder\.v  generated .*)$} $line -> text]} {
            lappend header "* $text"
        }
    }
    set text [rewrite [read_file $partial] [verilog_ports $verilog_text $top] $top $header]
    file delete $partial

    set channel [open [file join $root $output] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info commands write_cdl] ne ""} {
    if {[catch {decoder_spice::main} message]} {
        puts stderr $message
        exit 1
    }
}
