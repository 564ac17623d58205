# ------------------------------------------------------------------------------
# spelk_array.tcl  unit array, segment wires and slices in Magic
# ------------------------------------------------------------------------------
# The core order comes from the netlist writer, so layout and netlist share it
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_netlist.tcl]

set pitch_x   8.24
set pitch_y   8.02
set weights   {1 2 4 8 16 32 32 32 32 32 32 32}
set bus_x0    144.0
set bus_pitch 0.92
set slice_x   157.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draws one kit transistor centred on (x, y), with gate contacts at both ends
# of the fingers. The kit's own gate vias would sit closer than 0.21 um to the
# drain and source straps, so the gates are left on Metal1 and given vias
# here.
proc device {name x y w l fingers guard} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_hv_pmos $name w $w l $l nf $fingers \
        guard $guard full_metal 1 topc 1 botc 1 conn_gates 1 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Unit source
# ------------------------------------------------------------------------------
# Drain on the west column, source on the east column, guard ring at AVDD
proc unit_cell {name drain gate} {
    load $name
    device MU 0 0 6 6 1 1

    rect m1 3.04 -2.9 3.78 2.9
    if {$drain eq "AVDD"} {
        rect m1 -3.78 -2.9 -3.04 2.9
    }
    if {$gate eq "AVDD"} {
        rect m1 -2.5 3.115 2.5 3.67
    } else {
        rect via1 -0.5 3.115 0.5 3.325
        rect via2 -0.5 3.115 0.5 3.325
    }

    # ring to the Metal4 strap through eight or nine cuts a level. The Metal1
    # tabs stay 0.8 um wide, under the 1 um run of the wide-metal space to
    # the gate contact bar.
    foreach x {-1.5 -0.5 0.5 1.5} {
        rect m1 [expr {$x - 0.4}] -4.1 [expr {$x + 0.4}] -3.51
        rect via1 [expr {$x - 0.4}] -4.05 [expr {$x + 0.4}] -3.6
    }
    rect via2 -1.9 -4.05 1.9 -3.6
    rect via3 -1.9 -4.05 1.9 -3.6
}

unit_cell spelk_unit  SEG  VBP
unit_cell spelk_spare AVDD VBP
unit_cell spelk_dummy AVDD AVDD

# ------------------------------------------------------------------------------
# Slice tile
# ------------------------------------------------------------------------------
# One single-finger copy of each slice device, stacked in a column with no
# diffusion shared with the next tile. Gates take their via on one end of
# the finger and drains and sources reach their lanes on the other, so no
# Metal2 strap passes a gate via. Lanes are Metal3 across the tiles.
set tile_pitch 1.6
set tile_x0    8.0
set lane {
    OUTN_HIGH  4.265
    GP         3.52
    OUTP_HIGH  2.6
    SEG        0.45
    VS        -0.45
    VBC       -1.5
    OUTN_LOW  -2.67
    GN        -3.59
    OUTP_LOW  -4.335
}

proc lane_via {name x} {
    global lane
    set y [dict get $lane $name]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# two gate bars joined on Metal1, with one via stack to the gate lane
proc gate_pad {name x y_low y_high} {
    global lane
    set y [dict get $lane $name]
    rect m1 [expr {$x - 0.2}] $y_low [expr {$x + 0.2}] $y_high
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    lane_via $name $x
}

# The kit's contact strips on a 0.35 um device are short of the Metal1 and
# Metal2 area rules, so both get wider pads.
proc area_pads {y} {
    foreach x {-0.39 0.39} {
        rect m1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.22}] [expr {$y - 0.17}] [expr {$x + 0.22}] [expr {$y + 0.17}]
    }
}

# MP and MDN sit 0.33 um higher than poly spacing needs. Magic closes pSD gaps
# under 0.37 um, and a closed gap between the cascode row and the MP row
# leaves a pSD hole under 0.25 um2 between tiles (pSD.l).
load spelk_slice_tile
device MDN 0  4.265 0.35 0.4 1 0
device MP  0  2.6   0.7  0.4 1 0
device MC  0  0     2.0  0.5 1 0
device MN  0 -2.67  0.7  0.4 1 0
device MDP 0 -4.335 0.35 0.4 1 0
area_pads  4.265
area_pads -4.335

gate_pad GP 0 3.09 3.95
gate_pad GN 0 -4.02 -3.16

# cascode gate from the bottom bar, beside the VS join on the right
rect m1 -0.4 -1.7 0.0 -1.14
rect via1 -0.35 -1.65 -0.05 -1.35
rect m2 -0.35 -1.75 -0.05 -1.25
lane_via VBC -0.2

# switch drains widened to the Metal2 area rule
rect m2 -0.6 2.28 -0.29 2.92
rect m2 -0.6 -2.99 -0.29 -2.35

# VS, the cascode drain on the right column, joined to both switch sources
rect m2 0.29 -2.45 0.54 -0.9
rect m2 0.29 0.9 0.54 2.4
lane_via VS 0.44
lane_via SEG -0.44
lane_via OUTP_HIGH -0.39
lane_via OUTN_LOW -0.39
foreach x {-0.39 0.39} {
    lane_via OUTN_HIGH $x
    lane_via OUTP_LOW $x
}

# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------
# A slice of weight k is k tiles. Each lane starts where its column strap or
# SEG jog sits and stops at the last tile, and GP and GN run on to the pins
# at the outer end, with the other lanes between them.
set lane_start {
    SEG 0.2  VBC 1.0  OUTP_HIGH 2.6  OUTP_LOW 2.6  OUTN_HIGH 5.2  OUTN_LOW 5.2
    VS 8.1  GP 8.1  GN 8.1
}
set pin_stub 0.4

proc slice_end {k} {
    global tile_x0 tile_pitch
    expr {$tile_x0 + $k * $tile_pitch}
}

proc slice_cell {k} {
    global lane lane_start tile_x0 tile_pitch pin_stub
    load spelk_slice_k$k
    for {set index 0} {$index < $k} {incr index} {
        getcell spelk_slice_tile child 0 0 parent [expr {$tile_x0 + ($index + 0.5) * $tile_pitch}] 0
    }

    set right [slice_end $k]
    dict for {name y} $lane {
        set x2 [expr {$name in {GP GN} ? $right + $pin_stub : $right - 0.1}]
        rect m3 [dict get $lane_start $name] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    box [expr {$tile_x0 + 0.3}]um -0.6um [expr {$tile_x0 + 0.6}]um -0.3um
    label VS c m3

    # well tap along the slice, joined on Metal1 beside the column
    rect hvnsd -2.07 5.8 [expr {$right + 0.07}] 6.34
    rect hvnsc -2.0 5.87 $right 6.27
    rect nwell -2.8 -5.6 [expr {$right + 0.8}] 7.1
}

foreach k [lsort -unique -integer $weights] {
    slice_cell $k
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
load spelk_array
set map  [array_netlist::placement]
set last 17
proc x_of {column} {global pitch_x; expr {$column * $pitch_x}}
proc y_of {row}    {global pitch_y last; expr {($last - $row) * $pitch_y}}
proc bus_x {segment} {global bus_x0 bus_pitch; expr {$bus_x0 + $bus_pitch * $segment}}

for {set row 0} {$row <= $last} {incr row} {
    for {set column 0} {$column <= $last} {incr column} {
        set name [array_netlist::position $row $column]
        if {$row == 0 || $row == $last || $column == 0 || $column == $last} {
            set cell spelk_dummy
            set name xd_$name
        } else {
            set segment [dict get $map [list [expr {$row - 1}] [expr {$column - 1}]]]
            set cell [expr {$segment eq "spare" ? "spelk_spare" : "spelk_unit"}]
            set name xu_$name
        }
        getcell $cell child 0 0 parent [x_of $column] [y_of $row]
        identify $name
    }
}

# ------------------------------------------------------------------------------
# Segment wires
# ------------------------------------------------------------------------------
# Each row carries only the segments that have units in it, on tracks of its
# own between the ring via stack and the VBP strap, with an AVDD shield on
# every track between two wires. Tracks count from the bottom in rising
# segment order, which keeps the binary wires, that switch at mid-scale,
# beside the ring and away from VBP.
set track_low   -3.26
set track_pitch 0.43
set track_count 15
set wire_left   [expr {[x_of 1] - 3.4}]

proc track_y {row track} {
    global track_low track_pitch
    expr {[y_of $row] + $track_low + $track_pitch * $track}
}

# Contact 0.2 um across the wire, so the wire keeps its width past every via
proc wire_via {layer x y {along 0.2}} {
    rect $layer [expr {$x - $along / 2.0}] [expr {$y - 0.1}] [expr {$x + $along / 2.0}] [expr {$y + 0.1}]
}

# Row 8 holds nine segments, one more than its tracks. Its segment 1 unit
# takes the free start of the segment 0 track and drops on Metal2, in the
# gap beside the spare below it, to the segment 1 wire of row 9, crossing
# the wires of row 9.
set moved_unit    {8 8}
set moved_row     9
set moved_x       [expr {[x_of 8] - 4.12}]
set moved_segment [dict get $map {7 7}]

# units of each row by segment, and the wire order
set members {}
for {set row 1} {$row < $last} {incr row} {
    for {set column 1} {$column < $last} {incr column} {
        set segment [dict get $map [list [expr {$row - 1}] [expr {$column - 1}]]]
        if {$segment eq "spare"} {
            continue
        }
        set wire_row [expr {[list $row $column] eq $moved_unit ? $moved_row : $row}]
        dict lappend members $wire_row $segment $column
    }
}
set tracks {}
for {set row 1} {$row < $last} {incr row} {
    set segments [lsort -unique -integer [dict keys [dict get $members $row]]]
    if {2 * [llength $segments] - 1 > $track_count} {
        error "spelk_array: row $row holds [llength $segments] segments"
    }
    set index 0
    foreach segment $segments {
        dict set tracks $row $segment [expr {2 * $index}]
        incr index
    }
}

# Wires run from the first unit of their segment in the row to the bus
proc wire_start {row segment} {
    global members
    set first {}
    foreach {member column} [dict get $members $row] {
        if {$member == $segment} {
            lappend first $column
        }
    }
    expr {[x_of [tcl::mathfunc::min {*}$first]] - 3.4}
}

for {set row 1} {$row < $last} {incr row} {
    set row_tracks [dict get $tracks $row]
    dict for {segment track} $row_tracks {
        set y [track_y $row $track]
        set x [bus_x $segment]
        set start [wire_start $row $segment]
        if {$row == $moved_row && $segment == $moved_segment} {
            set start [expr {$moved_x - 0.15}]
        }
        if {$row == [lindex $moved_unit 0] && $track == 0 && $start < [x_of [lindex $moved_unit 1]]} {
            error "spelk_array: the moved unit's track is taken in row $row"
        }
        rect m3 $start [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        wire_via via2 $x $y 0.3
        dict lappend wire_ys $segment $y
    }

    # drain vias, with the drain strap carried down to the lowest track
    for {set column 1} {$column < $last} {incr column} {
        set segment [dict get $map [list [expr {$row - 1}] [expr {$column - 1}]]]
        if {$segment eq "spare"} {
            continue
        }
        set x [expr {[x_of $column] - 3.19}]
        if {[list $row $column] eq $moved_unit} {
            set y [track_y $row 0]
            rect m3 [expr {$moved_x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            set low [track_y $moved_row [dict get $tracks $moved_row $segment]]
            rect m2 [expr {$moved_x - 0.15}] [expr {$low - 0.15}] [expr {$moved_x + 0.15}] [expr {$y + 0.15}]
            wire_via via2 $moved_x $y 0.3
            wire_via via2 $moved_x $low 0.3
        } else {
            set y [track_y $row [dict get $row_tracks $segment]]
        }
        wire_via via2 $x $y
        if {$y - [y_of $row] < -2.82} {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {[y_of $row] - 2.9}]
        }
    }

    # Shields run from the core's left edge to the bus of the longer of their
    # two wires, tied to the Metal5 strap of every column that they cross.
    # The lowest shield meets the Metal4 strap.
    set order [lsort -integer -stride 2 -index 1 $row_tracks]
    foreach {below -} [lrange $order 0 end-2] {above -} [lrange $order 2 end] {
        set track [expr {[dict get $row_tracks $below] + 1}]
        set y [track_y $row $track]
        set right [expr {max([bus_x $below], [bus_x $above]) + 0.15}]
        rect m3 $wire_left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        for {set column 1} {$column <= $last && [x_of $column] + 0.4 < $right} {incr column} {
            set x [x_of $column]
            if {$track == 1} {
                rect m4 [expr {$x - 0.4}] [expr {[y_of $row] - 3.05}] [expr {$x + 0.4}] [expr {$y + 0.1}]
            } else {
                rect m4 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
                wire_via via4 $x $y 0.3
            }
            wire_via via3 $x $y 0.3
        }
    }

    set y [y_of $row]
    rect m3 -7.0 [expr {$y + 3.085}] [expr {[x_of 16] + 4.12}] [expr {$y + 3.355}]
}
pin VBP m3 -7.0 [expr {[y_of 16] + 3.085}] -6.0 [expr {[y_of 1] + 3.355}]

# ------------------------------------------------------------------------------
# Slices and their column
# ------------------------------------------------------------------------------
# The column is centred on the core, LSB slice at the top. Each SEG wire
# leaves its bus line in a gap between the segment wires of two rows and
# jogs on Metal2 to the SEG lane at the left end of the slice. A bus line
# runs only between its own wires and its jog.
set slice_pitch 12.5
set jog_x       [expr {$slice_x + 0.3}]

# A stub keeps 0.21 um from the outer tracks of the rows on either side
proc free_y {y} {
    global last
    for {set row 1} {$row < $last} {incr row} {
        set offset [expr {$y - [y_of $row]}]
        if {$offset > -3.72 && $offset < 3.22} {
            return [expr {[y_of $row] + ($offset < -0.25 ? -4.26 : 3.76)}]
        }
    }
    return $y
}

set slice_y {}
for {set index 0} {$index < 12} {incr index} {
    set k [lindex $weights $index]
    set y [expr {([y_of 0] + [y_of $last]) / 2.0 + (5.5 - $index) * $slice_pitch}]
    lappend slice_y $y
    getcell spelk_slice_k$k child 0 0 parent $slice_x $y
    identify xs$index

    set seg_y  [expr {$y + [dict get $lane SEG]}]
    set stub_y [free_y $seg_y]
    set x [bus_x $index]
    set ys [concat [dict get $wire_ys $index] $stub_y]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    rect m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    dict set bus_span $index [list $low $high]
    rect via2 [expr {$x - 0.15}] [expr {$stub_y - 0.15}] [expr {$x + 0.15}] [expr {$stub_y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$stub_y - 0.15}] [expr {$jog_x + 0.1}] [expr {$stub_y + 0.15}]
    rect m2 [expr {$jog_x - 0.1}] [expr {min($stub_y, $seg_y) - 0.4}] \
        [expr {$jog_x + 0.1}] [expr {max($stub_y, $seg_y) + 0.4}]
    foreach via_y [lsort -unique [list $stub_y $seg_y]] {
        rect via2 [expr {$jog_x - 0.1}] [expr {$via_y - 0.15}] [expr {$jog_x + 0.1}] [expr {$via_y + 0.15}]
    }

    set right [expr {$slice_x + [slice_end $k]}]
    foreach name {GP GN} {
        set lane_y [expr {$y + [dict get $lane $name]}]
        pin $name$index m3 [expr {$right - 0.2}] [expr {$lane_y - 0.15}] \
            [expr {$right + $pin_stub}] [expr {$lane_y + 0.15}]
    }

    foreach {x name} {1.0 VBC 3.1 OUTP_HIGH 3.1 OUTP_LOW 5.7 OUTN_HIGH 5.7 OUTN_LOW} {
        set lane_y [expr {$y + [dict get $lane $name]}]
        rect via3 [expr {$slice_x + $x}] [expr {$lane_y - 0.15}] [expr {$slice_x + $x + 1.0}] [expr {$lane_y + 0.15}]
    }
}

# AVDD shields between the bus lines, tied to the bulk strip of every row
for {set index 0} {$index < 11} {incr index} {
    lassign [dict get $bus_span $index] low high
    lassign [dict get $bus_span [expr {$index + 1}]] next_low next_high
    set low  [expr {min($low, $next_low)}]
    set high [expr {max($high, $next_high)}]
    set x [expr {[bus_x $index] + $bus_pitch / 2.0}]
    rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    for {set row 0} {$row <= $last} {incr row} {
        set y [expr {[y_of $row] - 1.51}]
        if {$y - 0.15 > $low && $y + 0.15 < $high} {
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
}

set column_bottom [expr {[lindex $slice_y end] - 5.6}]
set column_top    [expr {[lindex $slice_y 0] + 7.1}]
pin VBC  m4 [expr {$slice_x + 1.0}] $column_bottom [expr {$slice_x + 2.0}] $column_top
pin OUTP m4 [expr {$slice_x + 2.6}] $column_bottom [expr {$slice_x + 4.6}] $column_top
pin OUTN m4 [expr {$slice_x + 5.2}] $column_bottom [expr {$slice_x + 7.2}] $column_top

# bulk of the slices from the dummy rings on Metal1
rect m1 [expr {$slice_x - 2.0}] $column_bottom [expr {$slice_x - 1.0}] $column_top
for {set row 0} {$row <= $last} {incr row} {
    set y [expr {[y_of $row] - 1.41}]
    rect m1 [expr {[x_of $last] + 3.62}] [expr {$y - 0.25}] [expr {$slice_x - 1.0}] [expr {$y + 0.05}]
}

# ------------------------------------------------------------------------------
# AVDD mesh
# ------------------------------------------------------------------------------
# Metal4 straps along the rows under the unit via stacks, Metal5 straps 7 um
# wide down the columns, joined at every unit and fed from 30 um Metal5 buses
# above and below. The Metal4 straps stay clear of the segment wires.
# Worst unit, mid-column, 1.04 mA in all (62.7 uA a column, 3.92 uA a unit),
# worst-case sheet and via resistance:
#   column strap, fed at both ends   2.14 ohm x 62.7 uA / 8       17 uV
#   bus, tapped at its centre        0.25 ohm x 0.26 mA / 2       33 uV
#   Metal5 to Metal4, 34 cuts        0.6 ohm x 3.92 uA             2 uV
#   unit via stack, 8 + 9 + 9 cuts   6.9 ohm x 3.92 uA            27 uV
#   source contacts, 15 cuts         1.5 ohm x 3.92 uA             6 uV
#   total                                                         85 uV
set mesh_left  [expr {[x_of 0] - 4.12}]
set mesh_right [expr {[x_of $last] + 4.12}]
set bus_low    [expr {[y_of $last] - 34.5}]
set bus_high   [expr {[y_of 0] + 34.5}]
for {set row 0} {$row <= $last} {incr row} {
    set y [y_of $row]
    rect m4 $mesh_left [expr {$y - 4.1}] $mesh_right [expr {$y - 3.0}]
}
for {set column 0} {$column <= $last} {incr column} {
    set x [x_of $column]
    rect m5 [expr {$x - 3.5}] $bus_low [expr {$x + 3.5}] $bus_high
    for {set row 0} {$row <= $last} {incr row} {
        set y [y_of $row]
        rect via4 [expr {$x - 3.4}] [expr {$y - 3.95}] [expr {$x + 3.4}] [expr {$y - 3.15}]
    }
}
pin AVDD m5 $mesh_left [expr {$bus_high - 30.0}] $mesh_right $bus_high
pin AVDD m5 $mesh_left $bus_low $mesh_right [expr {$bus_low + 30.0}]
rect nwell [expr {$slice_x - 2.8}] $column_bottom \
    [expr {$slice_x + [slice_end 32] + 0.8}] $column_top

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "spelk_array: [box width] x [box height] um"
gds write [file join $root build layout spelk_array.gds]
quit -noprompt
