# keesar_cdac, one KEESAR capacitor array (make layout, from the project root)

set out build/layout
file mkdir $out
drc off
load keesar_cdac -force

# grid
# Every unit sits on one pitch. Neighbouring bottom plates on different nets need 1.34 um
# from a capm edge to the next plate (capm.2b) and the via2 tab needs 0.44 um below the capm.
set pitch 3.8
set columns 16
set binary_rows 16
set rows 18
set coupling_length 4.6  ;# capm of the coupling capacitor, sized in cells/gen_cdac.py
# the gap between columns 7 and 8: the coupling capacitor, its stubs and X's via to metal5
set centre_x [expr {7.5 * $pitch}]

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_port {text layer index x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    port make $index
}

proc slot_x {column} { return [expr {$column * $::pitch}] }
proc slot_y {row} { return [expr {$row * $::pitch}] }

# binary placement
# C8 takes one colour of a checkerboard. In each column the other colour holds four C7, two
# C6, one C5 and one lower bit, rotated by three places a column. Column 15 - c is column c
# turned by half a turn, so every bit is point-symmetric about the centre, and C1 (column 7)
# faces C0 (column 8).
set lower_bit {4 3 4 2 4 3 4 1}
for {set column 0} {$column < $columns} {incr column} {
    set mirrored [expr {$column >= 8}]
    set source [expr {$mirrored ? 15 - $column : $column}]
    set pattern {7 6 7 5 7 6 7 L}
    set turned {}
    for {set index 0} {$index < 8} {incr index} {
        lappend turned [lindex $pattern [expr {($index - 3 * $source + 64) % 8}]]
    }
    for {set row 0} {$row < $binary_rows} {incr row} {
        if {($row + $column) % 2 == 0} {
            set bit 8
        } else {
            set index [expr {$row / 2}]
            if {$mirrored} { set index [expr {7 - $index}] }
            set bit [lindex $turned $index]
            if {$bit eq "L"} {
                set bit [lindex $lower_bit $source]
                if {$bit == 1 && $mirrored} { set bit 0 }
            }
        }
        set slot($row,$column) B$bit
    }
}

# trim rows
# The trim units and the coupling capacitor sit in two rows above the binary block. TB3 takes
# the slots beside the coupling capacitor, whose plate is TOP, so the stray coupling from TOP
# lands on the largest trim bit.
set trim_row(16) {- - - TB2 TB1 TB2 TB3 CC CC TB3 TB2 TB1 TB2 - - -}
set trim_row(17) {- - - - TB0 TB3 TB3 TB3 TB3 TB3 TB3 - - - - -}
foreach row {16 17} {
    for {set column 0} {$column < $columns} {incr column} {
        set name [lindex $trim_row($row) $column]
        set slot($row,$column) [expr {$name eq "-" ? "D" : $name}]
    }
}

# dummy ring
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {![info exists slot($row,$column)]} { set slot($row,$column) D }
    }
}

# track offsets under each column
# Bottom-plate tracks are metal1 under a metal2 shield, one track a net in each column.
array set binary_track {B8 0.0 B7 -1.0 B6 -0.5 B5 0.5}
proc track_of {row column} {
    global slot binary_track trim_track
    set net $slot($row,$column)
    if {[info exists binary_track($net)]} { return $binary_track($net) }
    if {$row < $::binary_rows} { return 1.0 }
    return $trim_track($column,$row)
}
# Each trim unit takes a track other than the one of the unit below it: shield holes stacked
# one pitch apart trip Magic's wide-metal rule (met2.3a).
for {set column 0} {$column < $columns} {incr column} {
    set below [track_of 15 $column]
    foreach row {16 17} {
        foreach offset {-0.5 0.5 -1.0 1.0} {
            if {$offset != $below} break
        }
        set trim_track($column,$row) $offset
        set below $offset
    }
}

# shield
# Metal2 at VCM under the whole array, spine included. It also covers the bottom-plate tracks,
# so they see no top plate where they cross the gaps between rows.
set ring_left [expr {-$pitch - 1.2}]
set ring_right [expr {$columns * $pitch + 1.2}]
set ring_bottom [expr {-$pitch - 1.44}]
set ring_top [expr {$rows * $pitch + 1.2}]
set spine_left -7.0
set spine_right -6.4
set shield_left [expr {$spine_left - 0.6}]
set shield_right [expr {$ring_right + 0.3}]
set shield_bottom [expr {$ring_bottom - 0.3}]
set shield_top [expr {$ring_top + 0.3}]
set north_edge [expr {$shield_top + 4.6}]
rect m2 $shield_left $shield_bottom $shield_right $shield_top

# units
# Each unit: capm 2 x 2 um, its own metal3 plate with a tab below for the via2 (or the dummy's
# via3), mimcc under a metal4 pad. TOP and X are capm plates, the B nets the metal3 plates.
# Under the tab, via2 and via1 stack on a metal2 island in a hole of the shield.
set count(dummy) 0
foreach key [array names slot] {
    lassign [split $key ,] row column
    set net $slot($key)
    if {$net eq "CC"} continue
    set x [slot_x $column]
    set y [slot_y $row]
    rect m3 [expr {$x - 1.2}] [expr {$y - 1.44}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect mimcap [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    if {$net eq "D"} {
        incr count(dummy)
        # Only a strip at the bottom is contacted, so a top-plate strap can cross the dummy.
        rect m4 [expr {$x - 0.805}] [expr {$y - 1.405}] [expr {$x + 0.805}] [expr {$y - 0.545}]
        rect mimcc [expr {$x - 0.8}] [expr {$y - 0.87}] [expr {$x + 0.8}] [expr {$y - 0.55}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 1.4}] [expr {$x + 0.16}] [expr {$y - 1.08}]
    } else {
        if {![info exists count($net)]} { set count($net) 0 }
        incr count($net)
        set track [expr {$x + [track_of $row $column]}]
        rect m4 [expr {$x - 0.805}] [expr {$y - 0.805}] [expr {$x + 0.805}] [expr {$y + 0.805}]
        rect mimcc [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        box [um [expr {$track - 0.485}]] [um [expr {$y - 1.76}]] [um [expr {$track + 0.485}]] [um [expr {$y - 0.79}]]
        erase m2
        rect m2 [expr {$track - 0.185}] [expr {$y - 1.46}] [expr {$track + 0.185}] [expr {$y - 1.09}]
        rect via2 [expr {$track - 0.14}] [expr {$y - 1.415}] [expr {$track + 0.14}] [expr {$y - 1.135}]
        rect via1 [expr {$track - 0.13}] [expr {$y - 1.405}] [expr {$track + 0.13}] [expr {$y - 1.145}]
        set key $net,$track
        if {![info exists top_unit($key)] || $y > $top_unit($key)} { set top_unit($key) $y }
        if {![info exists bottom_unit($key)] || $y < $bottom_unit($key)} { set bottom_unit($key) $y }
    }
}

# dummy bridges
# Neighbouring dummies share one metal3 plate at VCM.
foreach key [array names slot] {
    if {$slot($key) ne "D"} continue
    lassign [split $key ,] row column
    set x [slot_x $column]
    set y [slot_y $row]
    set right [expr {$column + 1}]
    set above [expr {$row + 1}]
    if {[info exists slot($row,$right)] && $slot($row,$right) eq "D"} {
        rect m3 [expr {$x + 1.2}] [expr {$y - 1.44}] [expr {$x + $pitch - 1.2}] [expr {$y + 1.2}]
    }
    if {[info exists slot($above,$column)] && $slot($above,$column) eq "D"} {
        rect m3 [expr {$x - 1.2}] [expr {$y + 1.2}] [expr {$x + 1.2}] [expr {$y + $pitch - 1.44}]
    }
}

# coupling capacitor
# One MIM of its own length across two slots of the lower trim row: capm on X, plate on TOP.
set x $centre_x
set y [slot_y 16]
set half [expr {$coupling_length / 2}]
rect m3 [expr {$x - $half - 0.2}] [expr {$y - 1.44}] [expr {$x + $half + 0.2}] [expr {$y + 1.2}]
rect mimcap [expr {$x - $half}] [expr {$y - 1}] [expr {$x + $half}] [expr {$y + 1}]
rect m4 [expr {$x - $half + 0.195}] [expr {$y - 0.705}] [expr {$x + $half - 0.195}] [expr {$y + 0.805}]
rect mimcc [expr {$x - $half + 0.2}] [expr {$y - 0.7}] [expr {$x + $half - 0.2}] [expr {$y + 0.8}]
set count(CC) 1

# top plate
# One metal4 strap along each binary row, crossing the dummy column on the left to a spine
# outside the ring, which takes TOP to the north edge. Each strap runs on to the right dummy,
# so every unit has strap over both of its gaps. A stub in the gap between columns 7 and 8
# reaches the coupling capacitor's plate.
set strap_end [expr {$columns * $pitch - 1.2}]
for {set row 0} {$row < $binary_rows} {incr row} {
    set y [slot_y $row]
    rect m4 $spine_left [expr {$y - 0.2}] $strap_end [expr {$y + 0.2}]
}
set top_row [slot_y [expr {$binary_rows - 1}]]
rect m4 $spine_left -0.2 $spine_right $north_edge
set x $centre_x
set y [slot_y 16]
rect m4 [expr {$x - 0.2}] $top_row [expr {$x + 0.2}] [expr {$y - 1.075}]
rect via3 [expr {$x - 0.16}] [expr {$y - 1.4}] [expr {$x + 0.16}] [expr {$y - 1.08}]

# coupling node
# Metal4 straps along both trim rows, joined in columns 4 and 10; via4 in the gap between
# columns 7 and 8 takes X up to metal5.
foreach {row first last} {16 3 12 17 4 10} {
    set y [slot_y $row]
    rect m4 [expr {[slot_x $first] - 0.805}] [expr {$y - 0.2}] [expr {[slot_x $last] + 0.805}] [expr {$y + 0.2}]
}
foreach column {4 10} {
    set x [slot_x $column]
    rect m4 [expr {$x - 0.2}] [slot_y 16] [expr {$x + 0.2}] [slot_y 17]
}
set x $centre_x
set y [slot_y 17]
rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]

# VCM ties
# Each dummy of the side columns ties its plate down to the shield.
foreach column [list -1 $columns] {
    set x [slot_x $column]
    for {set row -1} {$row <= $rows} {incr row} {
        set y [slot_y $row]
        rect via2 [expr {$x - 0.94}] [expr {$y - 1.415}] [expr {$x - 0.66}] [expr {$y - 1.135}]
    }
}

# bottom-plate buses
# Binary tracks run down to metal2 buses below the array, trim tracks up to buses above it.
set bus_left [expr {$spine_left - 0.6}]
set bus_right [expr {$columns * $pitch}]
set index 0
foreach net {B8 B7 B6 B5 B4 B3 B2 B1 B0} {
    set bus($net) [expr {$shield_bottom - 0.7 - 0.8 * $index}]
    incr index
}
set index 0
foreach net {TB3 TB2 TB1 TB0} {
    set bus($net) [expr {$shield_top + 0.6 + 0.8 * $index}]
    incr index
}
foreach net [array names bus] {
    rect m2 $bus_left [expr {$bus($net) - 0.2}] $bus_right [expr {$bus($net) + 0.2}]
}
foreach key [array names top_unit] {
    lassign [split $key ,] net track
    if {[string match TB* $net]} {
        set from [expr {$bottom_unit($key) - 1.49}]
        set to [expr {$bus($net) + 0.22}]
    } else {
        set from [expr {$bus($net) - 0.22}]
        set to [expr {$top_unit($key) - 1.06}]
    }
    rect m1 [expr {$track - 0.13}] $from [expr {$track + 0.13}] $to
    rect via1 [expr {$track - 0.13}] [expr {$bus($net) - 0.13}] [expr {$track + 0.13}] [expr {$bus($net) + 0.13}]
}

# X to metal5
set x $centre_x
rect m5 [expr {$x - 0.8}] [expr {[slot_y 17] - 0.8}] [expr {$x + 0.8}] $north_edge
rect via4 [expr {$x - 0.59}] [expr {[slot_y 17] - 0.59}] [expr {$x + 0.59}] [expr {[slot_y 17] + 0.59}]

# substrate tap ring
set tap_left [expr {$shield_left - 1.5}]
set tap_right [expr {$shield_right + 1.5}]
set tap_bottom [expr {$bus(B0) - 1.5}]
set tap_top [expr {$north_edge + 0.5}]
foreach {layer inner outer} {psd 0 1.0 li 0.04 0.96 m1 0.5 0.96 psc 0.12 0.29 mcon 0.6 0.77} {
    set x1 [expr {$tap_left - $outer}]
    set x2 [expr {$tap_right + $outer}]
    set y1 [expr {$tap_bottom - $outer}]
    set y2 [expr {$tap_top + $outer}]
    set width [expr {$outer - $inner}]
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
}

# ports
label_port TOP metal4 1 $spine_left [expr {$north_edge - 1.6}] $spine_right $north_edge
set index 2
foreach net {B8 B7 B6 B5 B4 B3 B2 B1 B0} {
    label_port $net metal2 $index $bus_left [expr {$bus($net) - 0.2}] [expr {$bus_left + 0.4}] [expr {$bus($net) + 0.2}]
    incr index
}
foreach net {TB3 TB2 TB1 TB0} {
    label_port $net metal2 $index $bus_left [expr {$bus($net) - 0.2}] [expr {$bus_left + 0.4}] [expr {$bus($net) + 0.2}]
    incr index
}
set x $centre_x
label_port X metal5 15 [expr {$x - 0.8}] [expr {$north_edge - 1.6}] [expr {$x + 0.8}] $north_edge
label_port VCM metal2 16 $shield_left 20 [expr {$shield_left + 0.4}] 21
label_port VSS metal1 17 [expr {$tap_left - 0.96}] 20 [expr {$tap_left - 0.5}] 21

# save
set summary [open $out/keesar_cdac.units w]
foreach name [lsort [array names count]] {
    puts $summary "$name $count($name)"
}
close $summary
set map [open $out/keesar_cdac.map w]
for {set row $rows} {$row >= -1} {incr row -1} {
    set line {}
    for {set column -1} {$column <= $columns} {incr column} { lappend line $slot($row,$column) }
    puts $map $line
}
close $map
gds write $out/keesar_cdac.gds
cd $out
save keesar_cdac
quit -noprompt
