# HIPRIM detector pair layout

# Device sizes from netlists/hiprim_detector_pair.spice
set detector_w 1.5
set detector_l 0.25
set mirror_w 8.0
set mirror_l 8.0
set half_count 2
set cap_w 11.5
set cap_l 11.5
set res_w 0.5
set gate_res_l 67.5
set feedback_res_l 608.0
set feedback_segments 8
set range_w 1.0
set range_l 0.13
set hold_nmos_w 0.5
set hold_pmos_w 0.5
set hold_l 0.13
set plate_w 4.0
set plate_l 0.13
set tie_w 1.0
set tie_l 0.13

# Floorplan (um)
set cell hiprim_detector_pair
set output build/layout/$cell.gds
set res_pitch [expr {$res_w + 0.65}]
set res_row0_y 1.4
set res_left_x 3.0
set track_pitch 0.6
set tie_width 0.5

# Check the segment count, since both strings must end at the right edge
if {$feedback_segments % 2 != 0} {
    error "feedback_segments must be even"
}

# Open the cell
drc off
box 0 0 0 0
snap internal
cellname create $cell
load $cell

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format "%.3f" $value}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal1 up to metal n, with pads big enough for the area rules
proc stack {x y top} {
    square via1 $x $y 0.15
    for {set level 2} {$level <= $top} {incr level} {
        square metal$level $x $y 0.2
        if {$level < $top} { square via$level $x $y 0.15 }
    }
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format "%.3f" $value}]
    label $name c $layer
    port make
}

# Draw one kit device into a cell of its own
proc device {name type params} {
    set all [dict merge [sg13g2::${type}_defaults] $params]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $all
    popstack
}

proc place {name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $name child 0 0 parent [um $x] [um $y]
    } else {
        getcell $name $orient child 0 0 parent [um $x] [um $y]
    }
}

# Give the terminal geometry of a kit MOS with its gate contact on top
proc sd_x {l} { expr {$l / 2.0 + 0.19} }
proc sd_bottom {w} { expr {-$w / 2.0 - 0.025} }
proc sd_top {w} { expr {$w / 2.0 - 0.165} }
proc gate_y {w} { expr {$w / 2.0 + 0.125} }

# Place a MOS with its drain at the left, or at the right when mirrored,
# and record the centres of its terminals
proc mos {name cellname w l x y {mirrored 0}} {
    global term
    if {$mirrored} { place $cellname $x $y h } else { place $cellname $x $y }
    set side [expr {$mirrored ? 1 : -1}]
    set term($name,d) [expr {$x + $side * [sd_x $l]}]
    set term($name,s) [expr {$x - $side * [sd_x $l]}]
    set term($name,g) $x
    set term($name,bottom) [expr {$y + [sd_bottom $w]}]
    set term($name,top) [expr {$y + [sd_top $w]}]
    set term($name,gate) [expr {$y + [gate_y $w]}]
}

# Place a two-finger MOS whose fingers are in series through the shared middle
# diffusion, with the drain at the left, or at the right when mirrored
proc series_mos {name cellname w l x y {mirrored 0}} {
    global term
    mos $name $cellname $w $l $x $y $mirrored
    set side [expr {$mirrored ? 1 : -1}]
    set term($name,d) [expr {$x + $side * 2 * [sd_x $l]}]
    set term($name,s) [expr {$x - $side * 2 * [sd_x $l]}]
    set term($name,g0) [expr {$x - [sd_x $l]}]
    set term($name,g1) [expr {$x + [sd_x $l]}]
    set term($name,m) $x
}

# Place a MOS turned a quarter clockwise, with its gate contact down the right side,
# its drain strip on top and its source strip at the bottom
proc turned_mos {name cellname w l x y} {
    global term
    place $cellname $x $y 90
    set term($name,x) [expr {$x - 0.095}]
    set term($name,left) [expr {$x - $w / 2.0 - 0.025}]
    set term($name,right) [expr {$x + $w / 2.0 - 0.165}]
    set term($name,gate_x) [expr {$x + $w / 2.0 + 0.125}]
    set term($name,d) [expr {$y + [sd_x $l]}]
    set term($name,s) [expr {$y - [sd_x $l]}]
}

# Run a terminal to a metal2 track and drop a via on it
proc to_track {x y_from y_track} {
    vwire metal1 $x $y_from $y_track 0.15
    square via1 $x $y_track 0.15
}

# Start a gate stub at the contact's lower edge, which keeps it 0.21 um off the drain and source
proc gate_to_track {x y_gate y_track} {
    to_track $x [expr {$y_gate + 0.07}] $y_track
}

# Draw the device cells
set mos_options {viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}
set segment_l [expr {$feedback_res_l / $feedback_segments}]
set cell_right [expr {$res_left_x + $segment_l + 4.2}]
set detector_half_w [expr {$detector_w / $half_count}]
set source_half_w [expr {$mirror_w / $half_count}]
device ${cell}_detector sg13_lv_nmos [concat [list w $detector_half_w l $detector_l nf 2] $mos_options]
device ${cell}_source sg13_lv_pmos [concat [list w $source_half_w l $mirror_l] $mos_options]
device ${cell}_range sg13_lv_nmos [concat [list w $range_w l $range_l] $mos_options]
device ${cell}_hold_n sg13_lv_nmos [concat [list w $hold_nmos_w l $hold_l] $mos_options]
device ${cell}_hold_p sg13_lv_pmos [concat [list w $hold_pmos_w l $hold_l] $mos_options]
device ${cell}_plate sg13_lv_nmos [concat [list w $plate_w l $plate_l] $mos_options]
device ${cell}_tie sg13_lv_nmos [concat [list w $tie_w l $tie_l] $mos_options]
device ${cell}_rhigh_gate rhigh [list w $res_w l $gate_res_l bar 0 guard 0 vias 0]
device ${cell}_rhigh_feedback rhigh [list w $res_w l $segment_l bar 0 guard 0 vias 0]
device ${cell}_cap cap_cmim [list w $cap_w l $cap_l]
load $cell

# Place the resistor array
# Rows from the bottom: a dummy, the R3 segments of the two strings taking
# turns (replica, signal), the R3A pair, and a dummy on top.
set res_right_x [expr {$res_left_x + $segment_l}]
set head_right [expr {$res_right_x + 0.24}]
set head_left [expr {$res_left_x - 0.24}]
set gate_left_x [expr {$res_right_x - $gate_res_l}]
set gate_head_left [expr {$gate_left_x - 0.24}]
set rows [expr {2 * $feedback_segments + 4}]
proc row_y {row} { global res_row0_y res_pitch; expr {$res_row0_y + $row * $res_pitch} }

place ${cell}_rhigh_feedback [expr {$res_left_x + $segment_l / 2}] [row_y 0] 90
for {set k 0} {$k <= $feedback_segments} {incr k} {
    set signal_row [expr {$rows - 2 - 2 * $k}]
    set replica_row [expr {$signal_row - 1}]
    foreach row [list $signal_row $replica_row] {
        if {$k == 0} {
            place ${cell}_rhigh_gate [expr {$res_right_x - $gate_res_l / 2}] [row_y $row] 90
        } else {
            place ${cell}_rhigh_feedback [expr {$res_left_x + $segment_l / 2}] [row_y $row] 90
        }
    }
}
place ${cell}_rhigh_gate [expr {$res_right_x - $gate_res_l / 2}] [row_y [expr {$rows - 1}]] 90

# Link segments k and k+1, signal on the outer column and replica on the inner
set inner 0.7
set outer 1.5
for {set k 0} {$k < $feedback_segments} {incr k} {
    set right [expr {$k % 2 == 0}]
    foreach {offset_row column} [list 0 $outer 1 $inner] {
        set upper [expr {$rows - 2 - 2 * $k - $offset_row}]
        set lower [expr {$upper - 2}]
        if {$right} {
            set head $head_right
            set x [expr {$head_right + $column}]
        } else {
            set head $head_left
            set x [expr {$head_left - $column}]
        }
        foreach row [list $upper $lower] {
            hwire metal1 [row_y $row] $head $x
            square via1 $x [row_y $row] 0.15
        }
        vwire metal2 $x [row_y $upper] [row_y $lower]
    }
}

# Tie the dummies to VSS rails at the left and bottom edges
set ring_bottom [expr {[row_y [expr {$rows - 1}]] + 1.1}]
rect metal1 0 0 $tie_width [expr {$ring_bottom + $tie_width}]
rect metal1 0 0 [expr {$head_right + 0.2}] 0.4
foreach x [list $head_left $head_right] {
    vwire metal1 $x 0.2 [row_y 0]
}
foreach x [list $gate_head_left $head_right] {
    vwire metal1 $x [row_y [expr {$rows - 1}]] [expr {$ring_bottom + 0.25}]
}

# Centre the detector pair between the capacitors
set cap_half [expr {$cap_w / 2 + 0.85}]
set cap_s_x [expr {$cap_half + 0.35}]
set cap_r_x [expr {$cap_s_x + 2 * $cap_half + 2.0}]
set detector_pitch [expr {4 * [sd_x $detector_l] + 0.92}]
set detector_centre [expr {($cap_s_x + $cap_r_x) / 2}]
set gate_s_x [expr {$detector_centre - 0.6}]
set gate_r_x [expr {$detector_centre + 0.6}]

# Bring the string ends onto metal3 spines
set middle_r_x [expr {$head_right + $inner}]
set middle_s_x [expr {$head_right + $outer}]
set signal_d_x [expr {$head_right + 2.3}]
set replica_d_x [expr {$head_right + 3.1}]
set gate_s_row [expr {$rows - 2}]
set gate_r_row [expr {$rows - 3}]
foreach {row x} [list $gate_s_row $gate_s_x $gate_r_row $gate_r_x] {
    square via1 $gate_head_left [row_y $row] 0.15
    hwire metal2 [row_y $row] $gate_head_left $x
    square via2 $x [row_y $row] 0.15
}
square via2 $middle_s_x [row_y $gate_s_row] 0.15
square via2 $middle_r_x [row_y $gate_r_row] 0.15
hwire metal1 [row_y 2] $head_right $signal_d_x
stack $signal_d_x [row_y 2] 3
hwire metal1 [row_y 1] $head_right $replica_d_x
stack $replica_d_x [row_y 1] 3

# Stack the NMOS band tracks under the devices
set level(signal_plate) [expr {$ring_bottom + $tie_width + 0.6}]
foreach name {replica_plate gate_s gate_r signal_d replica_d} {
    set level($name) [expr {$level(signal_plate) + [llength [array names level]] * $track_pitch}]
}
set device_bottom [expr {$level(replica_d) + 0.75}]

# Place the detector row as dummy, M1S, M1R, M1R, M1S, dummy, mirrored about its centre
# Each half stack is one two-finger cell whose middle diffusion is its STACK node.
# The halves' STACK nodes are joined below the row, so the halves extract in parallel.
set detector_y [expr {$device_bottom - [sd_bottom $detector_half_w]}]
set detector_row {dummy_left 0 m1s_a 0 m1r_a 0 m1r_b 1 m1s_b 1 dummy_right 1}
set index 0
foreach {name mirrored} $detector_row {
    set x [expr {$detector_centre + ($index - 2.5) * $detector_pitch}]
    series_mos $name ${cell}_detector $detector_half_w $detector_l $x $detector_y $mirrored
    incr index
}

# Place the hold switches, the PMOS pair in a well island
set hold_x [expr {$detector_centre + 2.5 * $detector_pitch + 2 * [sd_x $detector_l] + 1.2}]
set switch_pitch 1.2
set hold_n_y [expr {$device_bottom - [sd_bottom $hold_nmos_w]}]
set hold_p_y [expr {$device_bottom - [sd_bottom $hold_pmos_w]}]
mos shns ${cell}_hold_n $hold_nmos_w $hold_l $hold_x $hold_n_y
mos shnr ${cell}_hold_n $hold_nmos_w $hold_l [expr {$hold_x + $switch_pitch}] $hold_n_y
set island_left [expr {$hold_x + $switch_pitch + 0.405 + 0.4}]
set shp_x [expr {$island_left + 0.31 + 0.405 + 0.1}]
mos shps ${cell}_hold_p $hold_pmos_w $hold_l $shp_x $hold_p_y
mos shpr ${cell}_hold_p $hold_pmos_w $hold_l [expr {$shp_x + $switch_pitch}] $hold_p_y
set island_tie_x [expr {$shp_x + 2 * $switch_pitch}]
set island_right [expr {$island_tie_x + 0.25 + 0.4}]
rect nwell $island_left [expr {$device_bottom - 0.5}] $island_right [expr {$term(shps,gate) + 0.5}]
rect nsd [expr {$island_tie_x - 0.25}] $device_bottom [expr {$island_tie_x + 0.25}] [expr {$device_bottom + 0.8}]
rect nsc [expr {$island_tie_x - 0.1}] [expr {$device_bottom + 0.1}] [expr {$island_tie_x + 0.1}] [expr {$device_bottom + 0.7}]

# Place the range, plate and tie switches at the right end
set range_x [expr {$cell_right - 13.2}]
mos srs ${cell}_range $range_w $range_l $range_x [expr {$device_bottom - [sd_bottom $range_w]}]
mos srr ${cell}_range $range_w $range_l [expr {$range_x + $switch_pitch}] [expr {$device_bottom - [sd_bottom $range_w]}]
mos sts ${cell}_tie $tie_w $tie_l [expr {$range_x + 2 * $switch_pitch}] [expr {$device_bottom - [sd_bottom $tie_w]}]
mos str ${cell}_tie $tie_w $tie_l [expr {$range_x + 3 * $switch_pitch}] [expr {$device_bottom - [sd_bottom $tie_w]}]
mos scs ${cell}_plate $plate_w $plate_l [expr {$range_x + 4.5 * $switch_pitch}] [expr {$device_bottom - [sd_bottom $plate_w]}]
mos scr ${cell}_plate $plate_w $plate_l [expr {$range_x + 6 * $switch_pitch}] [expr {$device_bottom - [sd_bottom $plate_w]}]

# Stack the gate tracks above the tallest device
set top_device [expr {max($term(scs,gate), $term(m1s_a,gate) + 1.4) + 0.08}]
set level(hold) [expr {$top_device + 0.6}]
set level(holdb) [expr {$level(hold) + $track_pitch}]
set level(vdd) [expr {$level(holdb) + $track_pitch}]
set ring_top [expr {$level(vdd) + 0.6}]

# Ring the NMOS band with a substrate tie
rect psd 0 $ring_bottom $cell_right [expr {$ring_bottom + $tie_width}]
rect psd 0 $ring_top $cell_right [expr {$ring_top + $tie_width}]
rect psd 0 $ring_bottom $tie_width [expr {$ring_top + $tie_width}]
rect psd [expr {$cell_right - $tie_width}] $ring_bottom $cell_right [expr {$ring_top + $tie_width}]
set inset 0.1
rect psc $inset [expr {$ring_bottom + $inset}] [expr {$cell_right - $inset}] [expr {$ring_bottom + $tie_width - $inset}]
rect psc $inset [expr {$ring_top + $inset}] [expr {$cell_right - $inset}] [expr {$ring_top + $tie_width - $inset}]
rect psc $inset [expr {$ring_bottom + $inset}] [expr {$tie_width - $inset}] [expr {$ring_top + $tie_width - $inset}]
rect psc [expr {$cell_right - $tie_width + $inset}] [expr {$ring_bottom + $inset}] [expr {$cell_right - $inset}] [expr {$ring_top + $tie_width - $inset}]
rect metal1 0 $ring_bottom $cell_right [expr {$ring_bottom + $tie_width}]
rect metal1 0 $ring_top $cell_right [expr {$ring_top + $tie_width}]
rect metal1 0 $ring_bottom $tie_width [expr {$ring_top + $tie_width}]
rect metal1 [expr {$cell_right - $tie_width}] $ring_bottom $cell_right [expr {$ring_top + $tie_width}]
set vss_y [expr {$ring_bottom + $tie_width / 2}]

# Short the dummy transistors to the ring
foreach name {dummy_left dummy_right} {
    set x1 [expr {min($term($name,d), $term($name,s)) - 0.15}]
    set x2 [expr {max($term($name,d), $term($name,s)) + 0.15}]
    rect metal1 $x1 $term($name,bottom) $x2 [expr {$term($name,gate) + 0.08}]
    rect metal1 $x1 $vss_y $x2 $term($name,bottom)
}

# Tie the sources to VSS
foreach name {m1s_a m1r_a m1r_b m1s_b scs scr} {
    vwire metal1 $term($name,s) $vss_y $term($name,bottom)
}

# Drop drains and switch terminals onto their tracks
foreach {name terminal track} {
    m1s_a d signal_d   m1s_b d signal_d
    m1r_a d replica_d  m1r_b d replica_d
    m1s_a m signal_plate   m1s_b m signal_plate
    m1r_a m replica_plate  m1r_b m replica_plate
    shns d gate_s    shns s signal_d
    shnr d gate_r    shnr s replica_d
    shps d gate_s    shps s signal_d
    shpr d gate_r    shpr s replica_d
    srs d gate_s     srs s signal_d
    srr d gate_r     srr s replica_d
    sts d signal_plate  sts s signal_d
    str d replica_plate str s replica_d
    scs d signal_plate  scr d replica_plate
} {
    to_track $term($name,$terminal) $term($name,bottom) $level($track)
}

# Draw the tracks, with MIDDLE_S and MIDDLE_R on the GATE levels at the right end
# and STACK_S and STACK_R on the plate levels under the detector row
hwire metal2 $level(signal_d) $term(m1s_a,d) $signal_d_x
hwire metal2 $level(replica_d) $term(m1r_a,d) $replica_d_x
hwire metal2 $level(signal_plate) $term(m1s_a,m) $term(m1s_b,m)
hwire metal2 $level(replica_plate) $term(m1r_a,m) $term(m1r_b,m)
hwire metal2 $level(gate_s) $gate_s_x $term(shps,d)
hwire metal2 $level(gate_r) $gate_r_x $term(shpr,d)
hwire metal2 $level(gate_s) $term(srs,d) $middle_s_x
hwire metal2 $level(gate_r) $term(srr,d) $middle_r_x
hwire metal2 $level(signal_plate) $term(sts,d) $term(scs,d)
hwire metal2 $level(replica_plate) $term(str,d) $term(scr,d)

# Run the spines up to their tracks
vwire metal3 $signal_d_x [row_y 2] $level(signal_d)
square via2 $signal_d_x $level(signal_d) 0.15
vwire metal3 $replica_d_x [row_y 1] $level(replica_d)
square via2 $replica_d_x $level(replica_d) 0.15
vwire metal3 $middle_s_x [row_y $gate_s_row] $level(gate_s)
square via2 $middle_s_x $level(gate_s) 0.15
vwire metal3 $middle_r_x [row_y $gate_r_row] $level(gate_r)
square via2 $middle_r_x $level(gate_r) 0.15
square via2 $gate_s_x $level(gate_s) 0.15
square via2 $gate_r_x $level(gate_r) 0.15

# Join the detector gates over the row, the inner M1R pair below the outer M1S pair
set level(gate_r_top) [expr {$term(m1r_a,gate) + 0.5}]
set level(gate_s_top) [expr {$level(gate_r_top) + $track_pitch}]
foreach {name track} {m1s_a gate_s_top m1r_a gate_r_top m1r_b gate_r_top m1s_b gate_s_top} {
    hwire metal1 $term($name,gate) $term($name,g0) $term($name,g1) 0.08
    gate_to_track $term($name,g) $term($name,gate) $level($track)
}
hwire metal2 $level(gate_s_top) $term(m1s_a,g) $term(m1s_b,g)
hwire metal2 $level(gate_r_top) $term(m1r_a,g) $term(m1r_b,g)
square via2 $gate_s_x $level(gate_s_top) 0.15
square via2 $gate_r_x $level(gate_r_top) 0.15

# Connect the switch gates to the control tracks
foreach {name track} {shns hold shnr hold shps holdb shpr holdb srs hold srr hold sts hold str hold scs holdb scr holdb} {
    gate_to_track $term($name,g) $term($name,gate) $level($track)
}
hwire metal2 $level(hold) $term(shns,g) $term(shnr,g)
hwire metal2 $level(holdb) $term(shps,g) $term(shpr,g)
hwire metal2 $level(hold) $term(srs,g) $term(str,g)
hwire metal2 $level(holdb) $term(scs,g) $term(scr,g)

# Place the MIM capacitors at the top left, centred on the detector pair
set band_bottom [expr {$ring_top + $tie_width + 0.7}]
set cap_y [expr {$band_bottom + 3.0 + $cap_half}]
place ${cell}_cap $cap_s_x $cap_y
place ${cell}_cap $cap_r_x $cap_y

# Bring the top plates down to the GATE spines
set stack_y [expr {$band_bottom + 1.0}]
foreach {x spine row} [list $cap_s_x $gate_s_x $gate_s_row $cap_r_x $gate_r_x $gate_r_row] {
    rect metal6 [expr {$x - 0.82}] [expr {$stack_y - 0.82}] [expr {$x + 0.82}] [expr {$cap_y - $cap_w / 2 + 1.0}]
    square via5 $x $stack_y 0.31
    square metal5 $x $stack_y 0.5
    square via4 $x $stack_y 0.15
    square metal4 $x $stack_y 0.25
    hwire metal4 $stack_y $x $spine 0.25
    square via3 $spine $stack_y 0.15
    vwire metal3 $spine [row_y $row] $stack_y
}

# Place the PMOS row as dummy, MB1, MB1, M2S, M2R, M2R, M2S, MB2, MB2, dummy
# The mirror diodes are halved too, since two 4 um halves carry about 3 % more
# current than one 8 um device at the same gate voltage. Every device is turned
# the same way, so the 8 um lengths stack upward instead of along the row.
set well_left [expr {$cap_r_x + $cap_half + 1.5}]
set well_right $cell_right
set well_bottom $band_bottom
set source_gap 0.8
set source_y [expr {$well_bottom + 0.3 + $tie_width + 1.2 + $mirror_l / 2 + 0.34}]
set level(replica_top) [expr {$source_y + $mirror_l / 2 + 0.32 + 0.6}]
set level(signal_top) [expr {$level(replica_top) + $track_pitch}]
set well_top [expr {$level(signal_top) + 0.15 + 0.6 + $tie_width + 0.3}]
set source_row {source_dummy_left mb1_a mb1_b m2s_a m2r_a m2r_b m2s_b mb2_a mb2_b source_dummy_right}
set source_pitch [expr {$source_half_w + $source_gap}]
set row_centre [expr {($well_left + $well_right) / 2}]
set index 0
foreach name $source_row {
    set x [expr {$row_centre + ($index - ([llength $source_row] - 1) / 2.0) * $source_pitch}]
    turned_mos $name ${cell}_source $source_half_w $mirror_l $x $source_y
    incr index
}

# Draw the well and its tie ring
rect nwell $well_left $well_bottom $well_right $well_top
set tie_left [expr {$well_left + 0.3}]
set tie_right [expr {$well_right - 0.3}]
set tie_bottom [expr {$well_bottom + 0.3}]
set tie_top [expr {$well_top - 0.3}]
rect nsd $tie_left $tie_bottom $tie_right [expr {$tie_bottom + $tie_width}]
rect nsd $tie_left [expr {$tie_top - $tie_width}] $tie_right $tie_top
rect nsd $tie_left $tie_bottom [expr {$tie_left + $tie_width}] $tie_top
rect nsd [expr {$tie_right - $tie_width}] $tie_bottom $tie_right $tie_top
rect nsc [expr {$tie_left + $inset}] [expr {$tie_bottom + $inset}] [expr {$tie_right - $inset}] [expr {$tie_bottom + $tie_width - $inset}]
rect nsc [expr {$tie_left + $inset}] [expr {$tie_top - $tie_width + $inset}] [expr {$tie_right - $inset}] [expr {$tie_top - $inset}]
rect nsc [expr {$tie_left + $inset}] [expr {$tie_bottom + $inset}] [expr {$tie_left + $tie_width - $inset}] [expr {$tie_top - $inset}]
rect nsc [expr {$tie_right - $tie_width + $inset}] [expr {$tie_bottom + $inset}] [expr {$tie_right - $inset}] [expr {$tie_top - $inset}]
rect metal1 $tie_left $tie_bottom $tie_right [expr {$tie_bottom + $tie_width}]
rect metal1 $tie_left [expr {$tie_top - $tie_width}] $tie_right $tie_top
rect metal1 $tie_left $tie_bottom [expr {$tie_left + $tie_width}] $tie_top
rect metal1 [expr {$tie_right - $tie_width}] $tie_bottom $tie_right $tie_top
set vdd_y [expr {$tie_bottom + $tie_width / 2}]

# Tie the sources to the ring
foreach name $source_row {
    rect metal1 $term($name,left) $vdd_y $term($name,right) $term($name,s)
}

# Short the dummies to their sources down the gate side
foreach name {source_dummy_left source_dummy_right} {
    rect metal1 [expr {$term($name,right) - 0.2}] [expr {$term($name,s) - 0.13}] [expr {$term($name,gate_x) + 0.08}] [expr {$term($name,d) + 0.13}]
}

# Tie the mirror drains to their gates, and every gate to one bus across the row
foreach name {mb1_a mb1_b mb2_a mb2_b} {
    rect metal1 [expr {$term($name,right) - 0.2}] [expr {$term($name,d) - 0.39}] [expr {$term($name,gate_x) + 0.08}] [expr {$term($name,d) + 0.13}]
}
hwire metal1 $source_y $term(mb1_a,gate_x) $term(mb2_b,gate_x)

# Join the drains of each pair of halves, M2R below M2S
foreach {name track} {m2s_a signal_top m2r_a replica_top m2r_b replica_top m2s_b signal_top} {
    to_track $term($name,x) $term($name,d) $level($track)
}
hwire metal2 $level(signal_top) $term(m2s_a,x) $term(m2s_b,x)
hwire metal2 $level(replica_top) $term(m2r_a,x) $term(m2r_b,x)

# Run the outputs to the top edge on metal3 and the bias on metal2
set top_edge $well_top
set signal_top_x [expr {$row_centre - 1.2}]
set replica_top_x [expr {$row_centre + 1.2}]
foreach {x track} [list $signal_top_x signal_top $replica_top_x replica_top] {
    square via2 $x $level($track) 0.15
    vwire metal3 $x $level($track) $top_edge
}
set ib_x $term(mb1_a,x)
to_track $ib_x $term(mb1_a,d) $level(signal_top)
vwire metal2 $ib_x $level(signal_top) $top_edge

# Tie the well island to VDD
to_track $island_tie_x [expr {$device_bottom + 0.4}] $level(vdd)
set vdd_x [expr {$well_left + 0.8}]
hwire metal2 $level(vdd) $island_tie_x $vdd_x
vwire metal2 $vdd_x $level(vdd) $vdd_y
square via1 $vdd_x $vdd_y 0.15

# Label the ports
set top $top_edge
pin VSS metal1 0 $ring_bottom $tie_width [expr {$ring_bottom + $tie_width}]
pin VDD metal1 $tie_left $tie_bottom [expr {$tie_left + $tie_width}] [expr {$tie_bottom + $tie_width}]
pin IB_DET metal2 [expr {$ib_x - 0.15}] [expr {$top - 0.3}] [expr {$ib_x + 0.15}] [expr {$top + 0.15}]
pin SIGNAL_TOP metal3 [expr {$signal_top_x - 0.15}] [expr {$top - 0.3}] [expr {$signal_top_x + 0.15}] [expr {$top + 0.15}]
pin REPLICA_TOP metal3 [expr {$replica_top_x - 0.15}] [expr {$top - 0.3}] [expr {$replica_top_x + 0.15}] [expr {$top + 0.15}]
pin SIGNAL_IN metal5 [expr {$cap_s_x - 0.5}] [expr {$cap_y - 0.5}] [expr {$cap_s_x + 0.5}] [expr {$cap_y + 0.5}]
pin REPLICA_IN metal5 [expr {$cap_r_x - 0.5}] [expr {$cap_y - 0.5}] [expr {$cap_r_x + 0.5}] [expr {$cap_y + 0.5}]
pin SIGNAL_D metal3 [expr {$signal_d_x - 0.15}] [row_y 4] [expr {$signal_d_x + 0.15}] [row_y 5]
pin REPLICA_D metal3 [expr {$replica_d_x - 0.15}] [row_y 4] [expr {$replica_d_x + 0.15}] [row_y 5]
pin SIGNAL_HOLD_PLATE metal2 [expr {$term(sts,d) - 0.15}] [expr {$level(signal_plate) - 0.15}] [expr {$term(sts,d) + 0.15}] [expr {$level(signal_plate) + 0.15}]
pin REPLICA_HOLD_PLATE metal2 [expr {$term(str,d) - 0.15}] [expr {$level(replica_plate) - 0.15}] [expr {$term(str,d) + 0.15}] [expr {$level(replica_plate) + 0.15}]
pin HOLD metal2 [expr {$term(shns,g) - 0.15}] [expr {$level(hold) - 0.15}] [expr {$term(shns,g) + 0.15}] [expr {$level(hold) + 0.15}]
pin HOLDB metal2 [expr {$term(shps,g) - 0.15}] [expr {$level(holdb) - 0.15}] [expr {$term(shps,g) + 0.15}] [expr {$level(holdb) + 0.15}]
pin SHI metal2 [expr {$term(srs,g) - 0.15}] [expr {$level(hold) - 0.15}] [expr {$term(srs,g) + 0.15}] [expr {$level(hold) + 0.15}]
pin SLO metal2 [expr {$term(scs,g) - 0.15}] [expr {$level(holdb) - 0.15}] [expr {$term(scs,g) + 0.15}] [expr {$level(holdb) + 0.15}]

# Write the GDS
select top cell
puts "$cell: [box values] um"
file mkdir [file dirname $output]
gds write $output
puts "$cell: wrote $output"
quit -noprompt
