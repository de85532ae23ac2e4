# HIPRIM replica tap layout

# Device sizes (um), from netlists/hiprim_replica_tap.spice
set resistor_width 1.0
set fixed_rhigh_length 16.00
set fixed_rppd_length 18.01
set unit_rhigh_length 0.96
set unit_rppd_length 0.94
set unit_count 31
set lower_length 702.7
set lower_segments 10
set switch_width 1.0
set switch_length 0.13

# Placement (um)
set cell hiprim_replica_tap
set output build/layout/$cell.gds
set left 3.0
set unit_bottom 4.6
set bar_space 0.48
set unit_gap 1.0
set tie_clearance 1.2
set tap_band 3.6
set track_width 0.3
set stub_width 0.2
set edge_gap 0.5
set ring_width 0.36

# Check the segment count, since both lower sections end on the side where they start
if {$lower_segments % 2 != 0} {
    error "lower_segments must be even"
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw vias with their metal pads
proc via1 {x y} {
    square m1 $x $y 0.15
    square m2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square m2 $x $y 0.15
    square m3 $x $y 0.15
    square via2 $x $y 0.1
}

# Label a port on a metal strip
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Draw one device in a cell of its own, note its terminals and drop its labels
proc device {name draw terminals parameters} {
    global points
    load $name
    box values 0 0 0 0
    sg13g2::$draw $parameters
    foreach terminal $terminals {
        findlabel $terminal
        set found [box values]
        set points($name,$terminal) [list [lindex $found 0] [lindex $found 1]]
    }
    select top cell
    set points($name,box) [box values]
    erase labels
    select clear
}

# Place a device cell by its origin, turned a quarter if asked
proc place {name x y {orientation 0}} {
    if {$orientation == 0} {
        getcell $name child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $name $orientation child 0 0 parent [grid $x] [grid $y]
    }
}

# Find a terminal of a device placed at x y
proc point {name terminal x y axis} {
    global points
    set offset $points($name,$terminal)
    if {$axis eq "x"} {
        return [grid [expr {$x + [lindex $offset 0]}]]
    }
    return [grid [expr {$y + [lindex $offset 1]}]]
}

# Split a section into segments on the 10 nm grid, the last one taking the rest
proc segments {length count} {
    set each [expr {floor($length / $count / 0.01 + 1e-6) * 0.01}]
    set lengths {}
    for {set index 1} {$index < $count} {incr index} {
        lappend lengths [format %.2f $each]
    }
    lappend lengths [format %.2f [expr {$length - ($count - 1) * $each}]]
    return $lengths
}

# Name a resistor cell after its kind and length
proc resistor_cell {kind length} {
    return "hiprim_replica_tap_${kind}_[string map {. p} $length]"
}

# Order one array: pairs alternate (A B)(B A), with a dummy at each end.
# Returns position -> {string segment}; segment 0 is a dummy.
proc array_order {count first} {
    set second [expr {$first eq "signal" ? "replica" : "signal"}]
    set order [dict create 0 {dummy 0} [expr {2 * $count + 1}] {dummy 0}]
    for {set segment 1} {$segment <= $count} {incr segment} {
        set position [expr {2 * $segment - 1}]
        set pair [expr {$segment % 2 ? [list $first $second] : [list $second $first]}]
        dict set order $position [list [lindex $pair 0] $segment]
        dict set order [expr {$position + 1}] [list [lindex $pair 1] $segment]
    }
    return $order
}

# Find a segment in its array
proc position {order string segment} {
    dict for {key value} $order {
        if {$value eq [list $string $segment]} {return $key}
    }
    error "no $string segment $segment"
}

# Join the lower array's segments into two strings, turning at alternate
# ends. Heads sit in head(lower,row,end) as {x y}.
proc join_strings {order count first_end other_end} {
    global head head_half
    for {set segment 1} {$segment < $count} {incr segment} {
        set end [expr {$segment % 2 ? $first_end : $other_end}]
        foreach string {signal replica} {
            set from [position $order $string $segment]
            set to [position $order $string [expr {$segment + 1}]]
            lassign $head(lower,$from,$end) x y1
            lassign $head(lower,$to,$end) x y2
            if {abs($to - $from) == 1} {
                # Adjacent bars: Metal1 across both heads
                rect m1 [expr {$x - 0.1}] [expr {min($y1, $y2) - $head_half}] \
                    [expr {$x + 0.1}] [expr {max($y1, $y2) + $head_half}]
            } else {
                # Bars three apart: Metal2 over the pair between
                via1 $x $y1
                via1 $x $y2
                rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                    [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
            }
        }
    }
}

# Build the device cells
puts "$cell: drawing the devices"
set resistor_common [list w $resistor_width bar 0 guard 0 vias 0 doports 1]
set fixed_rhigh_length [format %.2f $fixed_rhigh_length]
set fixed_rppd_length [format %.2f $fixed_rppd_length]
set lower_bars [segments $lower_length $lower_segments]
foreach length [list $fixed_rhigh_length $unit_rhigh_length] {
    device [resistor_cell rhigh $length] rhigh_draw {R1 R2} [dict merge [sg13g2::rhigh_defaults] $resistor_common [list l $length]]
}
foreach length [lsort -unique [concat $fixed_rppd_length $lower_bars $unit_rppd_length]] {
    device [resistor_cell rppd $length] rppd_draw {R1 R2} [dict merge [sg13g2::rppd_defaults] $resistor_common [list l $length]]
}

# Keep both gate contacts: with one, the generator pulls its ring within 0.3 um
# of the gate (pSD.i, pSD.j). Vias are drawn here, only where a wire leaves,
# so drain and source can run out on Metal2 past the unused gate contact.
set switch_common [list w $switch_width l $switch_length guard 1 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0 doports 1]
device hiprim_replica_tap_nmos sg13_lv_nmos_draw {D S G} [dict merge [sg13g2::sg13_lv_nmos_defaults] $switch_common]
device hiprim_replica_tap_pmos sg13_lv_pmos_draw {D S G} [dict merge [sg13g2::sg13_lv_pmos_defaults] $switch_common]

# Start the top cell
load $cell
set pitch [expr {$resistor_width + $bar_space}]
set half_width [expr {$resistor_width / 2.0}]
set head_half [expr {$resistor_width / 2.0 - 0.02}]
# A head's contact row lies this far inside the end of the bar's cell
set head_inset 0.15
proc column {index} {
    global left pitch
    return [expr {$left + $index * $pitch}]
}

# Place the unit array, one unit to a column with its rhigh over its rppd
puts "$cell: placing $unit_count units in each string"
set unit_order [array_order $unit_count signal]
set unit_last [expr {2 * $unit_count + 1}]
set unit_rhigh [resistor_cell rhigh $unit_rhigh_length]
set unit_rppd [resistor_cell rppd $unit_rppd_length]
set rppd_middle [expr {$unit_bottom - [lindex $points($unit_rppd,box) 1]}]
set rppd_top [expr {$rppd_middle + [lindex $points($unit_rppd,box) 3]}]
set rhigh_middle [expr {$rppd_top + $unit_gap - [lindex $points($unit_rhigh,box) 1]}]
set rhigh_top [expr {$rhigh_middle + [lindex $points($unit_rhigh,box) 3]}]
set unit_in [point $unit_rhigh R1 0 $rhigh_middle y]
set unit_turn_high [point $unit_rhigh R2 0 $rhigh_middle y]
set unit_turn_low [point $unit_rppd R1 0 $rppd_middle y]
set unit_out [point $unit_rppd R2 0 $rppd_middle y]
for {set index 0} {$index <= $unit_last} {incr index} {
    set x [column $index]
    place $unit_rhigh $x $rhigh_middle
    place $unit_rppd $x $rppd_middle
    if {$index == 0 || $index == $unit_last} {
        rect m1 [expr {$x - 0.15}] [expr {$unit_out - 0.1}] [expr {$x + 0.15}] [expr {$unit_in + 0.1}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$unit_turn_low - 0.1}] [expr {$x + 0.15}] [expr {$unit_turn_high + 0.1}]
    }
}

# Lay the two tracks that carry each unit's foot to the next unit's head
set track(replica) [expr {$rhigh_top + 0.6}]
set track(signal) [expr {$track(replica) + 0.65}]
set upper_bottom [expr {$rhigh_top + 2.3}]
foreach string {signal replica} {
    for {set unit 1} {$unit < $unit_count} {incr unit} {
        set from [column [position $unit_order $string $unit]]
        set to [column [position $unit_order $string [expr {$unit + 1}]]]
        via1 [expr {$from + 0.3}] $unit_out
        rect m2 [expr {$from + 0.2}] $unit_out [expr {$from + 0.4}] $track($string)
        via2 [expr {$from + 0.3}] $track($string)
        rect m3 [expr {$from + 0.3}] [expr {$track($string) - $track_width / 2}] \
            [expr {$to - 0.3}] [expr {$track($string) + $track_width / 2}]
        via2 [expr {$to - 0.3}] $track($string)
        rect m2 [expr {$to - 0.4}] $unit_in [expr {$to - 0.2}] $track($string)
        via1 [expr {$to - 0.3}] $unit_in
    }
}

# Place the fixed parts over the left end of the unit array. Each stays one
# bar, as in the schematic, because a split adds a pair of heads (about
# 230 ohm) to every tap. The rppd takes columns 0 to 3, each string's bar over
# its unit 1, and the rhigh is mirrored at columns 5 to 8.
puts "$cell: placing the fixed parts"
set fixed_order [array_order 1 signal]
set fixed_last 3
foreach {array kind length first_column step} [list fixed_rppd rppd $fixed_rppd_length 0 1 fixed_rhigh rhigh $fixed_rhigh_length 8 -1] {
    set name [resistor_cell $kind $length]
    set y [expr {$upper_bottom - [lindex $points($name,box) 1]}]
    set fixed_top($kind) [expr {$y + [lindex $points($name,box) 3]}]
    for {set index 0} {$index <= $fixed_last} {incr index} {
        set x [column [expr {$first_column + $step * $index}]]
        place $name $x $y
        set head($array,$index,top) [list $x [point $name R1 $x $y y]]
        set head($array,$index,bottom) [list $x [point $name R2 $x $y y]]
    }
}

# Turn both strings at the bottom, the replica on Metal2 across the heads
# and the signal on a Metal1 loop under it
lassign $head(fixed_rhigh,[position $fixed_order replica 1],bottom) from_x fixed_foot
lassign $head(fixed_rppd,[position $fixed_order replica 1],bottom) to_x
via1 $from_x $fixed_foot
via1 $to_x $fixed_foot
rect m2 [expr {$to_x - 0.15}] [expr {$fixed_foot - 0.15}] [expr {$from_x + 0.15}] [expr {$fixed_foot + 0.15}]
lassign $head(fixed_rhigh,[position $fixed_order signal 1],bottom) from_x
lassign $head(fixed_rppd,[position $fixed_order signal 1],bottom) to_x
set loop_y [expr {$fixed_foot - 0.7}]
foreach x [list $from_x $to_x] {
    rect m1 [expr {$x - 0.1}] [expr {$loop_y - 0.1}] [expr {$x + 0.1}] $fixed_foot
}
rect m1 [expr {$to_x - 0.1}] [expr {$loop_y - 0.1}] [expr {$from_x + 0.1}] [expr {$loop_y + 0.1}]

# Drop the fixed part's ends onto unit 1, on Metal3 past the replica's turn
# and then on Metal2 across the tracks. TAP0 runs on down to the tap band.
set fixed_drop [expr {$upper_bottom - 0.4}]
foreach string {signal replica} {
    lassign $head(fixed_rppd,[position $fixed_order $string 1],top) x y
    set x [expr {$x - 0.3}]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    via2 $x $y
    rect m3 [expr {$x - 0.1}] $fixed_drop [expr {$x + 0.1}] $y
    via2 $x $fixed_drop
    set unit_x [expr {[column [position $unit_order $string 1]] - 0.3}]
    if {abs($unit_x - $x) > 0.001} {
        error "the fixed $string part does not end over unit 1"
    }
    rect m2 [expr {$x - 0.1}] $unit_in [expr {$x + 0.1}] $fixed_drop
    via1 $x $unit_in
}

# Tie the fixed arrays' dummies together on Metal2 across their middle
set fixed_middle [expr {($upper_bottom + $fixed_top(rhigh)) / 2.0}]
set dummy_columns {}
foreach array {fixed_rppd fixed_rhigh} {
    foreach index [list 0 $fixed_last] {
        lassign $head($array,$index,top) x top_y
        lassign $head($array,$index,bottom) x bottom_y
        rect m1 [expr {$x - 0.15}] [expr {$bottom_y - 0.1}] [expr {$x + 0.15}] [expr {$top_y + 0.1}]
        via1 $x $fixed_middle
        lappend dummy_columns $x
    }
}
set dummy_columns [lsort -real $dummy_columns]
rect m2 [lindex $dummy_columns 0] [expr {$fixed_middle - 0.15}] [lindex $dummy_columns end] [expr {$fixed_middle + 0.15}]

# Place the lower array on its side over the rest of the unit array, right
# edges flush. Each string enters at the right from unit 31 below it.
puts "$cell: placing the lower sections"
set lower_order [array_order $lower_segments replica]
set lower_last [expr {2 * $lower_segments + 1}]
set lower_right [expr {[column $unit_last] + $half_width}]
set lower_left $lower_right
for {set index 0} {$index <= $lower_last} {incr index} {
    lassign [dict get $lower_order $index] string segment
    set length [lindex $lower_bars [expr {$segment == 0 ? [llength $lower_bars] - 1 : $segment - 1}]]
    set name [resistor_cell rppd $length]
    set reach [lindex $points($name,box) 3]
    set x [expr {$lower_right - $reach}]
    set y [expr {$upper_bottom + $half_width + $index * $pitch}]
    place $name $x $y 90
    set head(lower,$index,left) [list [expr {$x - $reach + $head_inset}] $y]
    set head(lower,$index,right) [list [expr {$x + $reach - $head_inset}] $y]
    set lower_left [expr {min($lower_left, $x - $reach)}]
}
set lower_top [expr {$upper_bottom + $lower_last * $pitch + $resistor_width}]
join_strings $lower_order $lower_segments left right
if {$lower_left < [lindex $dummy_columns end] + $half_width + 2.0} {
    error "the lower array runs into the fixed arrays"
}

# Run each unit 31 foot up to its lower section
foreach string {signal replica} {
    set x [expr {[column [position $unit_order $string $unit_count]] + 0.3}]
    lassign $head(lower,[position $lower_order $string 1],right) head_x head_y
    via1 $x $unit_out
    rect m2 [expr {$x - 0.1}] $unit_out [expr {$x + 0.1}] [expr {$head_y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$head_y - 0.1}] $head_x [expr {$head_y + 0.1}]
    via1 $head_x $head_y
}

# Tie the lower array's dummies, Metal1 along each bar joining its heads
foreach index [list 0 $lower_last] {
    lassign $head(lower,$index,left) x1 y
    lassign $head(lower,$index,right) x2 y
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.15}] [expr {$x2 + 0.1}] [expr {$y + 0.15}]
}

# Plan the switch block above the fixed arrays
set row_replica [expr {$fixed_top(rppd) + 3.3}]
set row_signal [expr {$row_replica + 4.7}]
set track_rfp [expr {$row_replica - 2.0}]
set track_replica_top [expr {$row_replica - 2.7}]
set track_slo [expr {$row_replica + 2.0}]
set track_shi [expr {$row_replica + 2.7}]
set track_sfp [expr {$row_signal + 2.0}]
set track_ins [expr {$row_signal + 2.7}]
set column_shunt [expr {$left + 0.9}]
set column_nmos [expr {$column_shunt + 3.0}]
set column_pmos [expr {$column_nmos + 3.4}]
lassign $head(fixed_rhigh,[position $fixed_order signal 1],top) ins_riser fixed_head
lassign $head(fixed_rhigh,[position $fixed_order replica 1],top) replica_top_riser

# Place the switches, the replica row below the signal row
puts "$cell: placing the plate switches"
set switches {
    XSFR  nmos shunt replica RFP SLO VSS
    XTFRN nmos nmos  replica RFP SHI RT
    XTFRP pmos pmos  replica RFP SLO RT
    XSFS  nmos shunt signal  SFP SLO VSS
    XTFSN nmos nmos  signal  SFP SHI INS
    XTFSP pmos pmos  signal  SFP SLO INS
}
array set switch_track [list RFP $track_rfp RT $track_replica_top SLO $track_slo SHI $track_shi SFP $track_sfp INS $track_ins]
# The MOS guard ring's contact line lies this far inside the cell's box (well surround and half the ring)
set ring_inset 0.46
set stub_half [expr {$stub_width / 2.0}]
foreach {instance type column row drain gate_net source} $switches {
    set name hiprim_replica_tap_$type
    set x [set column_$column]
    set y [expr {$row eq "replica" ? $row_replica : $row_signal}]
    place $name $x $y
    set outward [expr {$row eq "replica" ? -1 : 1}]

    # Run drain and source out on Metal2 to their Metal3 tracks
    foreach {terminal net} [list D $drain S $source] {
        set px [point $name $terminal $x $y x]
        set py [point $name $terminal $x $y y]
        if {$net eq "VSS"} {
            # Tie the source sideways to its own ring
            set ring [expr {$x + [lindex $points($name,box) 2] - $ring_inset}]
            rect m1 $px [expr {$py - 0.15}] $ring [expr {$py + 0.15}]
            continue
        }
        square via1 $px $py 0.1
        set end [expr {$switch_track($net) + $outward * 0.15}]
        rect m2 [expr {$px - $stub_half}] [expr {$py - $outward * 0.145}] [expr {$px + $stub_half}] $end
        box values [grid [expr {$px - 0.1}]] [grid [expr {$switch_track($net) - 0.1}]] [grid [expr {$px + 0.1}]] [grid [expr {$switch_track($net) + 0.1}]]
        paint via2
        lappend track_span($net) $px
    }

    # Join the gates between the rows, from the contact facing the other row
    set gx [point $name G $x $y x]
    set gy [point $name G $x $y y]
    set far_gy [grid [expr {2 * $y - $gy}]]
    if {$row eq "signal"} {
        lassign [list $far_gy $gy] gy far_gy
    }
    foreach contact [list $gy $far_gy] {
        rect m1 [expr {$gx - 0.22}] [expr {$contact - 0.105}] [expr {$gx + 0.22}] [expr {$contact + 0.105}]
    }
    square via1 $gx $gy 0.1
    rect m2 [expr {$gx - 0.1}] [expr {$gy - 0.145}] [expr {$gx + 0.1}] [expr {$gy + 0.145}]
    rect m2 [expr {$gx - $stub_half}] $gy [expr {$gx + $stub_half}] [expr {$switch_track($gate_net) - $outward * 0.15}]
    if {$row eq "replica"} {
        box values [grid [expr {$gx - 0.1}]] [grid [expr {$switch_track($gate_net) - 0.1}]] [grid [expr {$gx + 0.1}]] [grid [expr {$switch_track($gate_net) + 0.1}]]
        paint via2
        lappend track_span($gate_net) $gx
    }

    # Note the ring's contact lines for the ties
    lassign $points($name,box) box_left box_bottom box_right box_top
    set ring_edge($instance) [list [expr {$x + $box_left + $ring_inset}] [expr {$y + $box_bottom + $ring_inset}] \
        [expr {$x + $box_right - $ring_inset}] [expr {$y + $box_top - $ring_inset}]]
}

# Bring the string tops up from the fixed rhigh to their tracks
lappend track_span(INS) $ins_riser
lappend track_span(RT) $replica_top_riser
foreach {x y} [list $ins_riser $track_ins $replica_top_riser $track_replica_top] {
    via1 $x $fixed_head
    rect m2 [expr {$x - 0.15}] $fixed_head [expr {$x + 0.15}] $y
    via2 $x $y
}

# Draw the outer substrate ring, tie_clearance from every resistor
set ring_inner_left [expr {$left - $half_width - $tie_clearance}]
set ring_inner_bottom [expr {$unit_bottom - $tap_band}]
set ring_inner_right [expr {$lower_right + $tie_clearance}]
set ring_inner_top [expr {max($lower_top + $tie_clearance, $track_ins + 1.0)}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.1}] [expr {$middle - 0.08}] [expr {$x2 - 0.1}] [expr {$middle + 0.08}]
        rect m1 $x1 [expr {$middle - 0.13}] $x2 [expr {$middle + 0.13}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.08}] [expr {$y1 + 0.1}] [expr {$middle + 0.08}] [expr {$y2 - 0.1}]
        rect m1 [expr {$middle - 0.13}] $y1 [expr {$middle + 0.13}] $y2
    }
}
set outer_left [expr {$ring_inner_left - $ring_width}]
set outer_bottom [expr {$ring_inner_bottom - $ring_width}]
set outer_right [expr {$ring_inner_right + $ring_width}]
set outer_top [expr {$ring_inner_top + $ring_width}]
ring_side $outer_left $outer_bottom $outer_right $ring_inner_bottom
ring_side $outer_left $ring_inner_top $outer_right $outer_top
ring_side $outer_left $outer_bottom $ring_inner_left $outer_top
ring_side $ring_inner_right $outer_bottom $outer_right $outer_top
set ring_middle_left [expr {$outer_left + $ring_width / 2}]
set ring_middle_right [expr {$outer_right - $ring_width / 2}]
set ring_middle_top [expr {$outer_top - $ring_width / 2}]
set left_edge [expr {$outer_left - $edge_gap}]
set right_edge [expr {$outer_right + $edge_gap}]

# Tie the dummies to the ring
set unit_middle [expr {($unit_turn_low + $unit_turn_high) / 2.0}]
rect m1 $ring_middle_left [expr {$unit_middle - 0.1}] [column 0] [expr {$unit_middle + 0.1}]
rect m1 [column $unit_last] [expr {$unit_middle - 0.1}] $ring_middle_right [expr {$unit_middle + 0.1}]
rect m1 $ring_middle_left [expr {$fixed_middle - 0.1}] [lindex $dummy_columns 0] [expr {$fixed_middle + 0.1}]
foreach index [list 0 $lower_last] {
    lassign $head(lower,$index,right) x y
    rect m1 $x [expr {$y - 0.1}] $ring_middle_right [expr {$y + 0.1}]
}

# Tie the NMOS rings up their columns to the outer ring
foreach {lower upper} {XSFR XSFS XTFRN XTFSN} {
    set strap [lindex $ring_edge($lower) 0]
    rect m1 [expr {$strap - 0.1}] [lindex $ring_edge($lower) 3] [expr {$strap + 0.1}] [lindex $ring_edge($upper) 1]
    rect m1 [expr {$strap - 0.1}] [lindex $ring_edge($upper) 3] [expr {$strap + 0.1}] $ring_middle_top
}

# Tie the PMOS rings to VDD, with Metal2 wide enough for its minimum area
set strap [lindex $ring_edge(XTFRP) 2]
rect m1 [expr {$strap - 0.1}] [lindex $ring_edge(XTFRP) 3] [expr {$strap + 0.1}] [lindex $ring_edge(XTFSP) 1]
via1 $strap $row_replica
via2 $strap $row_replica
rect m2 [expr {$strap - 0.15}] [expr {$row_replica - 0.25}] [expr {$strap + 0.15}] [expr {$row_replica + 0.25}]

# Lay the switch tracks out to the left edge and label them
foreach {port net layer_y} [list INS INS $track_ins REPLICA_TOP RT $track_replica_top \
        SIGNAL_FILTER_PLATE SFP $track_sfp REPLICA_FILTER_PLATE RFP $track_rfp SLO SLO $track_slo SHI SHI $track_shi] {
    set end [expr {[lindex [lsort -real $track_span($net)] end] + 0.15}]
    rect m3 $left_edge [expr {$layer_y - $track_width / 2}] $end [expr {$layer_y + $track_width / 2}]
    port_label $port m3 $left_edge [expr {$layer_y - 0.15}] $ring_inner_left [expr {$layer_y + 0.15}]
}
rect m3 $left_edge [expr {$row_replica - 0.15}] $strap [expr {$row_replica + 0.15}]
port_label VDD m3 $left_edge [expr {$row_replica - 0.15}] $ring_inner_left [expr {$row_replica + 0.15}]

# Take the string bottoms out to the right edge
foreach {port string} {SIGNAL_D signal REPLICA_D replica} {
    lassign $head(lower,[position $lower_order $string $lower_segments],right) x y
    via1 $x $y
    rect m2 $x [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
    port_label $port m2 $ring_inner_right [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
}

# Bring the replica taps down into the tap band and jog them onto an even
# pitch, TAPk leaving the cell 0.44 um left of column 2k. The band holds
# nothing else on Metal3 or above, so a second mux can land on the straps.
puts "$cell: taking out TAP0 to TAP$unit_count"
set jog_high [expr {$unit_bottom - 0.7}]
set jog_low [expr {$unit_bottom - 1.4}]
for {set tap 0} {$tap <= $unit_count} {incr tap} {
    if {$tap == 0} {
        set x [expr {[column [position $unit_order replica 1]] - 0.3}]
        set from $unit_in
        set jog $jog_high
    } else {
        set x [expr {[column [position $unit_order replica $tap]] + 0.3}]
        set from $unit_out
        set jog $jog_low
    }
    set target [expr {[column [expr {2 * $tap}]] - 0.44}]
    rect m2 [expr {$x - 0.1}] $jog [expr {$x + 0.1}] $from
    via2 $x $jog
    rect m3 [expr {min($x, $target) - 0.15}] [expr {$jog - 0.15}] [expr {max($x, $target) + 0.15}] [expr {$jog + 0.15}]
    rect m3 [expr {$target - 0.15}] $outer_bottom [expr {$target + 0.15}] $jog
    port_label TAP$tap m3 [expr {$target - 0.15}] $outer_bottom [expr {$target + 0.15}] [expr {$outer_bottom + 0.6}]
}

# Label VSS on the ring
port_label VSS m1 $outer_left [expr {$outer_bottom + 1.0}] [expr {$outer_left + $ring_width}] [expr {$outer_bottom + 2.0}]

# Write the GDS
select top cell
set resistors [expr {2 * ($fixed_last + 1) + 2 * ($unit_last + 1) + $lower_last + 1}]
puts "$cell: $resistors resistor bars, cell [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
puts "$cell: wrote $output"
quit -noprompt
