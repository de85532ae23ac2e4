# HIPRIM replica tap layout

# Device sizes (um), from netlists/hiprim_replica_tap.spice
set resistor_width 1.0
set upper_length 26.69
set tap_length 30.13
set lower_length 857.3
set upper_segments 2
set tap_segments 1
set lower_segments 5
set switch_width 1.0
set switch_length 0.13

# Placement (um)
set cell hiprim_replica_tap
set output build/layout/$cell.gds
set bar_space 0.48
set tie_clearance 1.2
set track_pitch 0.8
set track_width 0.3
set stub_width 0.2
set edge_gap 0.5
set ring_width 0.36

# Check the segment counts, since the wiring puts the string ends and INR on fixed sides
if {$upper_segments % 2 != 0 || $tap_segments % 2 != 1 || ($tap_segments + $lower_segments) % 2 != 0} {
    error "upper_segments must be even, tap_segments odd and tap_segments + lower_segments even"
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

# Place a device cell by its origin
proc place {name x y} {
    getcell $name child 0 0 parent [grid $x] [grid $y]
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

# Build the device cells
set resistor_common [list w $resistor_width bar 0 guard 0 vias 0 doports 1]
set upper_bars [segments $upper_length $upper_segments]
set tap_bars [concat [segments $tap_length $tap_segments] [segments $lower_length $lower_segments]]
foreach length [lsort -unique $upper_bars] {
    device [resistor_cell rhigh $length] rhigh_draw {R1 R2} [dict merge [sg13g2::rhigh_defaults] $resistor_common [list l $length]]
}
foreach length [lsort -unique $tap_bars] {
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

# Order one array: pairs alternate (S R)(R S), with a dummy at each end.
# Returns position -> {string segment}; segment 0 is a dummy.
proc array_order {count} {
    set order [dict create 0 {dummy 0} [expr {2 * $count + 1}] {dummy 0}]
    for {set segment 1} {$segment <= $count} {incr segment} {
        set first [expr {2 * $segment - 1}]
        if {$segment % 2} {
            dict set order $first [list signal $segment]
            dict set order [expr {$first + 1}] [list replica $segment]
        } else {
            dict set order $first [list replica $segment]
            dict set order [expr {$first + 1}] [list signal $segment]
        }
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

# Place the tap array (rppd): bars stand on a common bottom edge
set tap_count [llength $tap_bars]
set tap_order [array_order $tap_count]
set bottom 3.0
set left 3.0
set tap_top 0
set tap_floor $bottom
for {set index 0} {$index <= 2 * $tap_count + 1} {incr index} {
    lassign [dict get $tap_order $index] string segment
    set length [lindex $tap_bars [expr {$segment == 0 ? [llength $tap_bars] - 1 : $segment - 1}]]
    set name [resistor_cell rppd $length]
    set x [expr {$left + $index * $pitch}]
    place $name $x [expr {$bottom + $length / 2.0}]
    set tap_x($index) $x
    set tap_head($index,top) [point $name R1 $x [expr {$bottom + $length / 2.0}] y]
    set tap_head($index,bottom) [point $name R2 $x [expr {$bottom + $length / 2.0}] y]
    set tap_top [expr {max($tap_top, $bottom + $length / 2.0 + [lindex $points($name,box) 3])}]
    set tap_floor [expr {min($tap_floor, $bottom + $length / 2.0 + [lindex $points($name,box) 1])}]
}

# Lay the channel tracks above the tap array
set channel_signal_d [expr {$tap_top + 0.8}]
set channel_replica_d [expr {$channel_signal_d + $track_pitch}]
set channel_replica_top [expr {$channel_replica_d + $track_pitch}]
set channel_ins [expr {$channel_replica_top + $track_pitch}]

# Place the upper array (rhigh) above the channel, mirrored so its exits
# sit over the tap array's entries
set upper_count [llength $upper_bars]
set upper_order [array_order $upper_count]
set upper_bottom [expr {$channel_ins + 1.2}]
set upper_top 0
for {set index 0} {$index <= 2 * $upper_count + 1} {incr index} {
    lassign [dict get $upper_order $index] string segment
    set length [lindex $upper_bars [expr {$segment == 0 ? 0 : $segment - 1}]]
    set name [resistor_cell rhigh $length]
    set x [expr {$tap_x(1) + (2 * $upper_count - $index) * $pitch}]
    set y [expr {$upper_bottom + $length / 2.0}]
    place $name $x $y
    set upper_x($index) $x
    set upper_head($index,top) [point $name R1 $x $y y]
    set upper_head($index,bottom) [point $name R2 $x $y y]
    set upper_top [expr {max($upper_top, $y + [lindex $points($name,box) 3])}]
}
set upper_right [expr {$upper_x(0) + $half_width}]

# Join one array's segments into two strings.
# entry is the side where segment 1 enters; far is the other side.
proc join_strings {order count xs heads entry far} {
    global head_half
    upvar $xs x
    upvar $heads head
    for {set segment 1} {$segment < $count} {incr segment} {
        set side [expr {$segment % 2 ? $far : $entry}]
        foreach string {signal replica} {
            set from [position $order $string $segment]
            set to [position $order $string [expr {$segment + 1}]]
            set low [expr {min($from, $to)}]
            set high [expr {max($from, $to)}]
            set y1 $head($from,$side)
            set y2 $head($to,$side)
            if {$high - $low == 1} {
                # Adjacent bars: Metal1
                rect m1 [expr {$x($low) - $head_half}] [expr {min($y1, $y2) - 0.1}] \
                    [expr {$x($high) + $head_half}] [expr {max($y1, $y2) + 0.1}]
            } else {
                # Bars two apart: Metal2 over the pair between
                via1 $x($from) $y1
                via1 $x($to) $y2
                rect m2 [expr {$x($low) - 0.15}] [expr {min($y1, $y2) - 0.13}] \
                    [expr {$x($high) + 0.15}] [expr {max($y1, $y2) + 0.13}]
            }
        }
    }
}

join_strings $tap_order $tap_count tap_x tap_head top bottom
join_strings $upper_order $upper_count upper_x upper_head bottom top

# Tie the dummies to the ring: Metal1 over the bar joins its heads
set tap_last [expr {2 * $tap_count + 1}]
set upper_last [expr {2 * $upper_count + 1}]
foreach index [list 0 $tap_last] {
    rect m1 [expr {$tap_x($index) - $head_half}] [expr {$tap_head($index,bottom) - 0.08}] \
        [expr {$tap_x($index) + $head_half}] [expr {$tap_head($index,top) + 0.08}]
}
foreach index [list 0 $upper_last] {
    rect m1 [expr {$upper_x($index) - $head_half}] [expr {$upper_head($index,bottom) - 0.08}] \
        [expr {$upper_x($index) + $head_half}] [expr {$upper_head($index,top) + 0.08}]
}

# Plan the switch block right of the upper array
set row_replica [expr {$channel_ins + 3.5}]
set row_signal [expr {$row_replica + 4.7}]
set track_rfp [expr {$row_replica - 2.0}]
set track_replica_top [expr {$row_replica - 2.7}]
set track_slo [expr {$row_replica + 2.0}]
set track_shi [expr {$row_replica + 2.7}]
set track_sfp [expr {$row_signal + 2.0}]
set track_ins [expr {$row_signal + 2.7}]
set column_shunt [expr {$upper_right + 3.0}]
set column_nmos [expr {$column_shunt + 3.0}]
set column_pmos [expr {$column_nmos + 3.4}]
set ins_riser [expr {$column_pmos + 2.1}]
set replica_top_riser [expr {$ins_riser + $track_pitch}]

# Place the switches, the replica row below the signal row
set switches {
    XSFR  nmos shunt replica RFP SLO VSS
    XTFRN nmos nmos  replica RFP SHI RT
    XTFRP pmos pmos  replica RFP SLO RT
    XSFS  nmos shunt signal  SFP SLO VSS
    XTFSN nmos nmos  signal  SFP SHI INS
    XTFSP pmos pmos  signal  SFP SLO INS
}
array set track [list RFP $track_rfp RT $track_replica_top SLO $track_slo SHI $track_shi SFP $track_sfp INS $track_ins]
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
        set end [expr {$track($net) + $outward * 0.15}]
        rect m2 [expr {$px - $stub_half}] [expr {$py - $outward * 0.145}] [expr {$px + $stub_half}] $end
        box values [grid [expr {$px - 0.1}]] [grid [expr {$track($net) - 0.1}]] [grid [expr {$px + 0.1}]] [grid [expr {$track($net) + 0.1}]]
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
    rect m2 [expr {$gx - $stub_half}] $gy [expr {$gx + $stub_half}] [expr {$track($gate_net) - $outward * 0.15}]
    if {$row eq "replica"} {
        box values [grid [expr {$gx - 0.1}]] [grid [expr {$track($gate_net) - 0.1}]] [grid [expr {$gx + 0.1}]] [grid [expr {$track($gate_net) + 0.1}]]
        paint via2
        lappend track_span($gate_net) $gx
    }

    # Note the ring's contact lines for the ties
    lassign $points($name,box) box_left box_bottom box_right box_top
    set ring_edge($instance) [list [expr {$x + $box_left + $ring_inset}] [expr {$y + $box_bottom + $ring_inset}] \
        [expr {$x + $box_right - $ring_inset}] [expr {$y + $box_top - $ring_inset}]]
}

# Lay the Metal3 tracks and the two risers
foreach net {RFP RT SLO SHI SFP INS} {
    set xs [lsort -real $track_span($net)]
    set start [expr {[lindex $xs 0] - 0.2}]
    rect m3 $start [expr {$track($net) - $track_width / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$track($net) + $track_width / 2}]
    set track_start($net) $start
}
via2 $ins_riser $track_ins
rect m2 [expr {$ins_riser - 0.15}] [expr {$channel_ins - 0.15}] [expr {$ins_riser + 0.15}] $track_ins
rect m3 [lindex [lsort -real $track_span(INS)] end] [expr {$track_ins - 0.15}] $ins_riser [expr {$track_ins + 0.15}]
via2 $replica_top_riser $track_replica_top
rect m2 [expr {$replica_top_riser - 0.15}] [expr {$channel_replica_top - 0.15}] [expr {$replica_top_riser + 0.15}] $track_replica_top
rect m3 [lindex [lsort -real $track_span(RT)] end] [expr {$track_replica_top - 0.15}] $replica_top_riser [expr {$track_replica_top + 0.15}]

# Draw the outer substrate ring, tie_clearance from every resistor
set ring_inner_left [expr {$left - $half_width - $tie_clearance}]
set ring_inner_bottom [expr {$tap_floor - $tie_clearance - 0.6}]
set ring_inner_right [expr {max($tap_x($tap_last) + $half_width + $tie_clearance, $replica_top_riser + 0.8)}]
set ring_inner_top [expr {max($upper_top + $tie_clearance, $track_ins + 1.0)}]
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
set edge [expr {$outer_right + $edge_gap}]

# Tie the dummies to the ring
foreach index [list 0 $tap_last] side {left right} {
    foreach end {top bottom} {
        set ring_x [expr {$side eq "left" ? $ring_middle_left : $ring_middle_right}]
        rect m1 $ring_x [expr {$tap_head($index,$end) - 0.1}] $tap_x($index) [expr {$tap_head($index,$end) + 0.1}]
    }
}
rect m1 $ring_middle_left [expr {$upper_head($upper_last,top) - 0.1}] $upper_x($upper_last) [expr {$upper_head($upper_last,top) + 0.1}]
rect m1 [expr {$upper_x(0) - 0.1}] $upper_head(0,top) [expr {$upper_x(0) + 0.1}] $ring_middle_top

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

# Join the upper strings to the tap strings
foreach string {signal replica} {
    set upper_index [position $upper_order $string $upper_count]
    set tap_index [position $tap_order $string 1]
    via1 $upper_x($upper_index) $upper_head($upper_index,bottom)
    via1 $tap_x($tap_index) $tap_head($tap_index,top)
    rect m2 [expr {$tap_x($tap_index) - 0.15}] $tap_head($tap_index,top) \
        [expr {$tap_x($tap_index) + 0.15}] $upper_head($upper_index,bottom)
}

# Bring the string tops down to the channel
foreach {string channel riser} [list signal $channel_ins $ins_riser replica $channel_replica_top $replica_top_riser] {
    set index [position $upper_order $string 1]
    via1 $upper_x($index) $upper_head($index,bottom)
    rect m2 [expr {$upper_x($index) - 0.15}] [expr {$channel - 0.15}] [expr {$upper_x($index) + 0.15}] $upper_head($index,bottom)
    rect m2 [expr {$upper_x($index) - 0.15}] [expr {$channel - 0.15}] [expr {$riser + 0.15}] [expr {$channel + 0.15}]
}

# Bring the string bottoms up to the channel
foreach {string channel} [list signal $channel_signal_d replica $channel_replica_d] {
    set index [position $tap_order $string $tap_count]
    via1 $tap_x($index) $tap_head($index,top)
    rect m2 [expr {$tap_x($index) - 0.15}] $tap_head($index,top) [expr {$tap_x($index) + 0.15}] [expr {$channel + 0.15}]
    set channel_start($string) [expr {$tap_x($index) - 0.15}]
}

# Take INR out under the tap array
set tap_index [position $tap_order replica $tap_segments]
set next_index [position $tap_order replica [expr {$tap_segments + 1}]]
set inr_x [expr {($tap_x($tap_index) + $tap_x($next_index)) / 2.0}]
set inr_y [expr {$bottom - 1.25}]
rect m1 [expr {$inr_x - 0.15}] $inr_y [expr {$inr_x + 0.15}] $tap_head($tap_index,bottom)
via1 $inr_x $inr_y

# Label the ports on metal reaching the right edge
port_label SIGNAL_D m2 $channel_start(signal) [expr {$channel_signal_d - 0.15}] $edge [expr {$channel_signal_d + 0.15}]
port_label REPLICA_D m2 $channel_start(replica) [expr {$channel_replica_d - 0.15}] $edge [expr {$channel_replica_d + 0.15}]
port_label REPLICA_TOP m2 $replica_top_riser [expr {$channel_replica_top - 0.15}] $edge [expr {$channel_replica_top + 0.15}]
port_label INR m2 [expr {$inr_x - 0.15}] [expr {$inr_y - 0.15}] $edge [expr {$inr_y + 0.15}]
port_label INS m3 $ins_riser [expr {$track_ins - 0.15}] $edge [expr {$track_ins + 0.15}]
port_label SIGNAL_FILTER_PLATE m3 $track_start(SFP) [expr {$track_sfp - 0.15}] $edge [expr {$track_sfp + 0.15}]
port_label REPLICA_FILTER_PLATE m3 $track_start(RFP) [expr {$track_rfp - 0.15}] $edge [expr {$track_rfp + 0.15}]
port_label SLO m3 $track_start(SLO) [expr {$track_slo - 0.15}] $edge [expr {$track_slo + 0.15}]
port_label SHI m3 $track_start(SHI) [expr {$track_shi - 0.15}] $edge [expr {$track_shi + 0.15}]
port_label VDD m3 $strap [expr {$row_replica - 0.15}] $edge [expr {$row_replica + 0.15}]
port_label VSS m1 $outer_left [expr {$outer_bottom + 1.0}] [expr {$outer_left + $ring_width}] [expr {$outer_bottom + 2.0}]

# Write the GDS
select top cell
puts "hiprim_replica_tap: cell [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
puts "hiprim_replica_tap: wrote $output"
quit -noprompt
