# ------------------------------------------------------------------------------
# spelk_array.tcl  unit array, segment wires and slices in Magic
# ------------------------------------------------------------------------------
# The core order comes from the netlist writer, so layout and netlist share it
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_netlist.tcl]

set pitch_x   8.24
set pitch_y   8.02
set weights   {1 2 4 8 16 32 32 32 32 32 32 32}
set bus_x0    147.0
set bus_pitch 0.7
set slice_x   160.0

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
# Slices
# ------------------------------------------------------------------------------
# Each device sits in a slot sized for 32 fingers, so the lanes and the
# vertical lines line up in every slice. Lanes are Metal3, below the devices
# for drains and sources, above them for gates.
set slot  {MC 15.01 MP 45.93 MDP 74.25 MDN 102.57 MN 130.89}
set lane  {A -2.0 B -2.6 C 1.8 D 2.4}
set slice_right 144.3

proc lane_wire {name x1 x2} {
    global lane
    set y [dict get $lane $name]
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc strap {x y_top name} {
    global lane
    set y [dict get $lane $name]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $y_top
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# drains, sources and gate of one device to their lanes
proc slice_device {name k w l drain source gate} {
    global slot
    set x     [dict get $slot $name]
    set pitch [expr {$l + 0.38}]
    device $name $x 0 $w $l $k 0
    for {set j 0} {$j <= $k} {incr j} {
        set column [expr {$x + ($j - $k / 2.0) * $pitch}]
        strap $column 0 [expr {$j % 2 == 0 ? $drain : $source}]

        # the kit's 0.35 um contact strip is short of the Metal1 area rule
        if {$w < 0.5} {
            rect m1 [expr {$column - 0.22}] -0.105 [expr {$column + 0.22}] 0.105
        }
    }
    set bar [expr {$w / 2.0}]
    rect m1 [expr {$x - 0.2}] [expr {$bar + 0.14}] [expr {$x + 0.2}] [expr {$bar + 0.7}]
    rect via1 [expr {$x - 0.15}] [expr {$bar + 0.35}] [expr {$x + 0.15}] [expr {$bar + 0.65}]
    strap $x [expr {$bar + 0.35}] $gate
}

proc slice_cell {k} {
    global slot slice_right
    load spelk_slice_k$k
    slice_device MC  $k 2.0  0.5 A B C
    slice_device MP  $k 0.7  0.4 B A C
    slice_device MDP $k 0.35 0.4 B B D
    slice_device MDN $k 0.35 0.4 B B C
    slice_device MN  $k 0.7  0.4 B A D

    # well tap along the slice, joined on Metal1 beside the column
    rect hvnsd -2.07 2.83 [expr {$slice_right + 0.07}] 3.37
    rect hvnsc -2.0 2.9 $slice_right 3.3

    # SEG, VS, VBC, OUTP, OUTN, GP and GN
    lane_wire B -0.5 30.01
    lane_wire A 0.0 [expr {$slice_right - 0.2}]
    lane_wire C 0.0 30.01
    lane_wire B 32.52 87.66
    lane_wire B 89.16 $slice_right
    lane_wire C 32.52 $slice_right
    lane_wire D 60.84 $slice_right
    box 1.0um -2.15um 2.0um -1.85um
    label VS c m3
    rect nwell -3.0 -3.0 [expr {$slice_right + 0.8}] 4.1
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
proc wire_y {row segment} {expr {[y_of $row] - 2.64 + 0.48 * $segment}}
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

# segment wires, one drain via a unit. Each wire starts at the first unit of
# its segment in the row, to keep its capacitance down.
set core_right [expr {[x_of 16] + 4.12}]
for {set row 1} {$row < $last} {incr row} {
    set first {}
    for {set column [expr {$last - 1}]} {$column > 0} {incr column -1} {
        set segment [dict get $map [list [expr {$row - 1}] [expr {$column - 1}]]]
        if {$segment eq "spare"} {
            continue
        }
        dict set first $segment $column
        set x [expr {[x_of $column] - 3.19}]
        set y [wire_y $row $segment]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    dict for {segment column} $first {
        set x [bus_x $segment]
        set y [wire_y $row $segment]
        rect m3 [expr {[x_of $column] - 3.4}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    set y [y_of $row]
    rect m3 -7.0 [expr {$y + 3.085}] $core_right [expr {$y + 3.355}]
}
pin VBP m3 -7.0 [expr {[y_of 16] + 3.085}] -6.0 [expr {[y_of 1] + 3.355}]

# ------------------------------------------------------------------------------
# Slices and their column
# ------------------------------------------------------------------------------
# Slice xs<i> sits beside grid row r03 + i, with its SEG lane in the gap
# between the segment wires of that row and those of the row above.
set slice_y {}
for {set index 0} {$index < 12} {incr index} {
    set k [lindex $weights $index]
    set y [expr {[y_of [expr {3 + $index}]] + 6.61}]
    lappend slice_y $y
    getcell spelk_slice_k$k child 0 0 parent $slice_x $y
    identify xs$index

    set lane_y [expr {$y - 2.6}]
    set x [bus_x $index]
    rect m2 [expr {$x - 0.15}] [wire_y 16 $index] [expr {$x + 0.15}] [wire_y 1 $index]
    rect m2 [expr {$x - 0.15}] [expr {$lane_y - 0.15}] [expr {$x + 0.15}] [wire_y 1 $index]
    rect m3 [expr {$x - 0.15}] [expr {$lane_y - 0.15}] $slice_x [expr {$lane_y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$lane_y - 0.15}] [expr {$x + 0.15}] [expr {$lane_y + 0.15}]

    set right [expr {$slice_x + $slice_right}]
    pin GP$index m3 [expr {$right - 0.5}] [expr {$y + 1.65}] [expr {$right + 1.0}] [expr {$y + 1.95}]
    pin GN$index m3 [expr {$right - 0.5}] [expr {$y + 2.25}] [expr {$right + 1.0}] [expr {$y + 2.55}]

    foreach {x lane_name} {19.0 C 58.84 B 115.48 B} {
        set ly [expr {$y + [dict get $lane $lane_name]}]
        rect via3 [expr {$slice_x + $x}] [expr {$ly - 0.15}] [expr {$slice_x + $x + 1.0}] [expr {$ly + 0.15}]
    }
}
set column_bottom [expr {[lindex $slice_y end] - 3.5}]
set column_top    [expr {[lindex $slice_y 0] + 4.0}]
pin VBC  m4 [expr {$slice_x + 19.0}]  $column_bottom [expr {$slice_x + 20.0}]  $column_top
pin OUTP m4 [expr {$slice_x + 57.84}] $column_bottom [expr {$slice_x + 60.84}] $column_top
pin OUTN m4 [expr {$slice_x + 114.48}] $column_bottom [expr {$slice_x + 117.48}] $column_top

# bulk of the slices from the dummy rings on Metal1
rect m1 [expr {$slice_x - 2.0}] $column_bottom [expr {$slice_x - 1.0}] $column_top
foreach y $slice_y {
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
rect nwell [expr {$slice_x - 2.5}] [expr {$column_bottom + 0.5}] \
    [expr {$slice_x + $slice_right + 0.8}] [expr {$column_top - 1.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "spelk_array: [box width] x [box height] um"
gds write [file join $root build layout spelk_array.gds]
quit -noprompt
