# ------------------------------------------------------------------------------
# extracted_netlist.tcl  simulated netlist of the extracted array
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval extracted {
    variable unit_length 6u
    variable ground      0
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Logical lines of a SPICE file, continuations joined, comments dropped
proc extracted::lines {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "extracted: $path starts with a continuation line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result [lindex [split $line \$] 0]
    }
    return $result
}

# Ports of the schematic subcircuit, in order
proc extracted::ports {path cell} {
    foreach line [lines $path] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "extracted: no .subckt $cell in $path"
}

proc extracted::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "extracted: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

# Hierarchical names take the form of the schematic probes (xs8/VS is xs8.vs),
# and the substrate returns to the global ground, which is AVSS in every bench.
proc extracted::net {name} {
    variable ground
    if {$name in {sub VSUBS}} {
        return $ground
    }
    return [string map {/ . # _} $name]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One MOS line as a dict: terminals, model and sizes in SI units
proc extracted::device {line} {
    if {[llength $line] < 6} {
        error "extracted: short device line '$line'"
    }
    lassign $line name drain gate source bulk model
    set sizes [dict create]
    foreach pair [lrange $line 6 end] {
        if {![regexp {^([a-z]+)=(.+)$} $pair -> key value]} {
            error "extracted: cannot read '$pair' of device $name"
        }
        dict set sizes $key [number $value]
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            error "extracted: device $name has no $key"
        }
    }
    return [dict create drain [net $drain] gate [net $gate] source [net $source] \
        bulk [net $bulk] model $model sizes $sizes]
}

# The k single-finger copies of a slice device share every terminal, the
# model, the length and the width, and become one device with m = k, as in
# the schematic. The units share all of these too, so they are never merged:
# each unit keeps its own mismatch draw.
proc extracted::merge {devices} {
    variable unit_length
    set groups [dict create]
    set order {}
    set count 0
    foreach device $devices {
        set sizes [dict get $device sizes]
        set ends [lsort [list [dict get $device drain] [dict get $device source]]]
        if {[dict get $device model] eq "sg13_hv_pmos" \
                && abs([dict get $sizes l] - [number $unit_length]) < 1e-9} {
            set key [list unit [incr count]]
        } else {
            set key [list [dict get $device model] [dict get $device gate] [dict get $device bulk] \
                {*}$ends [format %.4g [dict get $sizes l]] [format %.4g [dict get $sizes w]]]
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {}
        }
        dict lappend groups $key $device
    }

    set merged {}
    foreach key $order {
        set fingers [dict get $groups $key]
        set first [lindex $fingers 0]
        dict set first sizes [dict create w [dict get $first sizes w] l [dict get $first sizes l] \
            copies [llength $fingers]]
        lappend merged $first
    }
    return $merged
}

# A switch is named after its gate (xsw_gp8 steers slice 8 to OUTP), so that
# a bench can probe its drain current; every other device is numbered.
proc extracted::device_name {index device} {
    set gate [dict get $device gate]
    if {[regexp {^G[PN][0-9]+$} $gate]
            && ([string match *.VS [dict get $device drain]] || [string match *.VS [dict get $device source]])} {
        return xsw_[string tolower $gate]
    }
    return xm$index
}

# Magic gives the junction area of a shared node to one of its devices, which
# leaves nodes with no junction at all. The kit model computes the areas of a
# single finger from w as it does in the schematic, so no area or perimeter
# is written.
proc extracted::device_line {index device} {
    set sizes [dict get $device sizes]
    return [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=1 m=%d" \
        [device_name $index $device] [dict get $device drain] [dict get $device gate] [dict get $device source] \
        [dict get $device bulk] [dict get $device model] \
        [expr {[dict get $sizes w] * 1e6}] [expr {[dict get $sizes l] * 1e6}] [dict get $sizes copies]]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc extracted::convert {magic schematic cell output} {
    set ports [ports $schematic $cell]
    set devices {}
    set dummies 0
    set capacitors [dict create]
    set others 0
    foreach line [lines $magic] {
        set kind [string tolower [string index $line 0]]
        switch -- $kind {
            x {
                set device [device $line]
                if {[llength [lsort -unique [list [dict get $device drain] [dict get $device gate] \
                        [dict get $device source] [dict get $device bulk]]]] == 1} {
                    incr dummies
                    continue
                }
                lappend devices $device
            }
            c {
                lassign $line name plus minus value
                set ends [lsort [list [net $plus] [net $minus]]]
                if {[lindex $ends 0] eq [lindex $ends 1]} {
                    continue
                }
                set farads [number $value]
                dict set capacitors $ends [expr {([dict exists $capacitors $ends] ? [dict get $capacitors $ends] : 0) + $farads}]
            }
            . {
                if {[string tolower [lindex $line 0]] ni {.end .ends .subckt}} {
                    error "extracted: unexpected line '$line' in $magic"
                }
            }
            default {
                error "extracted: unexpected element '$line' in $magic"
            }
        }
    }
    if {![llength $devices]} {
        error "extracted: $magic holds no devices"
    }

    set merged [merge $devices]
    set total 0.0
    dict for {ends farads} $capacitors {
        set total [expr {$total + $farads}]
    }
    set lines [list \
        "* Generated by scripts/extracted_netlist.tcl from Magic's extraction of the drawn" \
        "* array. [llength $devices] devices extracted, [llength $merged] after merging copies," \
        "* $dummies shorted dummies left out, [dict size $capacitors] capacitors of [format %.1f [expr {$total * 1e15}]] fF." \
        "" ".subckt $cell [join $ports]"]
    set index 0
    foreach device $merged {
        lappend lines [device_line [incr index] $device]
    }
    set index 0
    dict for {ends farads} $capacitors {
        lappend lines [format "c%d %s %s %.5gf" [incr index] {*}$ends [expr {$farads * 1e15}]]
    }
    lappend lines ".ends $cell"

    file mkdir [file dirname $output]
    set stream [open $output w]
    puts $stream [join $lines \n]
    close $stream
    return [list [llength $devices] [llength $merged] $dummies [dict size $capacitors] [expr {$total * 1e15}]]
}

# ------------------------------------------------------------------------------
# Coupling between segments
# ------------------------------------------------------------------------------

# The segment net of slice k is the far end of its cascode, the device with
# gate VBC whose other end is xsk.VS. Names from Magic's extraction are
# those of some unit drain, so the net is found through the slice.
proc extracted::segment_nets {path} {
    set nets [dict create]
    foreach line [lines $path] {
        if {[string tolower [string index $line 0]] ne "x" || [llength $line] < 6} {
            continue
        }
        lassign $line name drain gate source
        if {$gate ne "VBC"} {
            continue
        }
        foreach {near far} [list $drain $source $source $drain] {
            if {[regexp {^xs([0-9]+)\.VS$} $near -> slice]} {
                if {[dict exists $nets $far] && [dict get $nets $far] != $slice} {
                    error "extracted: net $far serves slices [dict get $nets $far] and $slice"
                }
                dict set nets $far $slice
            }
        }
    }
    if {[dict size $nets] < 2} {
        error "extracted: $path holds [dict size $nets] segment nets"
    }
    return $nets
}

# Capacitance in fF between every two segments that couple, keyed by the
# two segment numbers, lower first, largest first
proc extracted::segment_coupling {path} {
    set nets [segment_nets $path]
    set pairs [dict create]
    foreach line [lines $path] {
        if {[string tolower [string index $line 0]] ne "c"} {
            continue
        }
        if {[llength $line] != 4} {
            error "extracted: cannot read capacitor '$line'"
        }
        lassign $line name plus minus value
        if {![dict exists $nets $plus] || ![dict exists $nets $minus]} {
            continue
        }
        set key [lsort -integer [list [dict get $nets $plus] [dict get $nets $minus]]]
        set femtofarads [expr {[number $value] * 1e15}]
        if {[dict exists $pairs $key]} {
            set femtofarads [expr {$femtofarads + [dict get $pairs $key]}]
        }
        dict set pairs $key $femtofarads
    }
    return [lsort -stride 2 -index 1 -real -decreasing $pairs]
}

if {[info exists argv0] && [file tail $argv0] eq "extracted_netlist.tcl"} {
    if {[lindex $argv 0] eq "--coupling" && [llength $argv] == 2} {
        if {[catch {extracted::segment_coupling [lindex $argv 1]} pairs]} {
            puts stderr "Error: $pairs"
            exit 1
        }
        dict for {key femtofarads} $pairs {
            puts [format "SEG%-3d SEG%-3d %9.2f fF" {*}$key $femtofarads]
        }
        if {[dict size $pairs]} {
            lassign [lindex $pairs 0] low high
            puts [format "largest segment coupling: SEG%d to SEG%d, %.2f fF" $low $high [lindex $pairs 1]]
        } else {
            puts "largest segment coupling: none"
        }
        exit 0
    }
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh extracted_netlist.tcl MAGIC_SPICE SCHEMATIC CELL OUTPUT"
        puts stderr "       tclsh extracted_netlist.tcl --coupling EXTRACTED_NETLIST"
        exit 2
    }
    if {[catch {extracted::convert {*}$argv} result]} {
        puts stderr "Error: $result"
        exit 1
    }
    lassign $result devices merged dummies capacitors femtofarads
    puts [format "extracted_netlist: %d devices, %d after merging, %d dummies left out, %d capacitors, %.1f fF" \
        $devices $merged $dummies $capacitors $femtofarads]
}
