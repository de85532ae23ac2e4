# HIPRIM tap mux layout

# Device sizes from netlists/hiprim_tap_mux.spice
set switch_w 1.0
set switch_l 0.13
set inverter_pw 1.0
set inverter_nw 0.5
set inverter_l 0.13
set levels 5
set taps [expr {1 << $levels}]

# Floorplan (um)
set tap_pitch 1.6        ;# TAP0 to TAP31 along the bottom edge
set pitch 0.6            ;# routing levels
set pad 0.145            ;# half a via landing
set psub_right 5.4       ;# right edge of the NMOS column's substrate ties
set select_well_left 6.2
set select_well_right 12.2
set tree_well_left 14.0  ;# NW.b1, 1.8 um of PWell between wells on different nets
set tree_left 16.0       ;# TAP0

set root [file normalize [file join [file dirname [info script]] ..]]
set cell hiprim_tap_mux
load $cell
box values 0 0 0 0

# Paint helpers
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {upper x y} {
    set lower [dict get {via1 m1 via2 m2} $upper]
    set top [dict get {via1 m2 via2 m3} $upper]
    rect $lower [expr {$x - $::pad}] [expr {$y - $::pad}] [expr {$x + $::pad}] [expr {$y + $::pad}]
    rect $top [expr {$x - $::pad}] [expr {$y - $::pad}] [expr {$x + $::pad}] [expr {$y + $::pad}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stretch a lone Metal2 landing upward to the minimum area (M2.d)
proc landing {x y} {
    rect m2 [expr {$x - $::pad}] [expr {$y - $::pad}] [expr {$x + $::pad}] [expr {$y + 0.4}]
}

# Horizontal Metal2 track through every x given, at level y
proc track {y args} {
    set xs [lsort -real $args]
    rect m2 [expr {[lindex $xs 0] - $::pad}] [expr {$y - $::pad}] [expr {[lindex $xs end] + $::pad}] [expr {$y + $::pad}]
}

# Vertical Metal3 link that lands on Metal2 at each level given
proc link {x args} {
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.12}] [expr {[lindex $ys 0] - $::pad}] [expr {$x + 0.12}] [expr {[lindex $ys end] + $::pad}]
    foreach y $ys {
        via via2 $x $y
    }
}

# Substrate tie (psd) or well tie (nsd) strip with its Metal1
proc tie {kind x1 y1 x2 y2} {
    rect [dict get {psub psd nwell nsd} $kind] $x1 $y1 $x2 $y2
    rect [dict get {psub psc nwell nsc} $kind] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# N-well with a tie column at each end and a tie strip under and over every row
proc tied_well {left right} {
    rect nwell $left 0 $right $::cell_top
    set tie_left [expr {$left + 0.4}]
    set tie_right [expr {$right - 0.4 - $::tie_h}]
    set tie_top [expr {[lindex $::tie_rows end] + $::tie_h}]
    tie nwell $tie_left $::tie_bottom [expr {$tie_left + $::tie_h}] $tie_top
    tie nwell $tie_right $::tie_bottom [expr {$tie_right + $::tie_h}] $tie_top
    foreach y $::tie_rows {
        tie nwell $tie_left $y [expr {$tie_right + $::tie_h}] [expr {$y + $::tie_h}]
    }
    return $tie_right
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

proc where {label} {
    findlabel $label
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} { move e [snap $dx] } elseif {$dx < 0} { move w [snap [expr {-$dx}]] }
    if {$dy > 0} { move n [snap $dy] } elseif {$dy < 0} { move s [snap [expr {-$dy}]] }
    select clear
}

# Place a one-finger transistor with its gate contact below: its diffusion
# starts at x and its contact strips end at y. Records the left (L) and right
# (R) strips, the gate contact and the strip extent.
proc mos {name kind w l x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
    incr ::devices

    lassign [where $name/D] left strip
    set half [expr {$w / 2.0 - 0.07}]
    shift $name [expr {$x - ($left - 0.15)}] [expr {$y - ($strip - $half)}]

    lassign [where $name/D] ::L($name) strip
    set ::R($name) [expr {$::L($name) + $l + 0.38}]
    lassign [where $name/G] ::GX($name) ::GY($name)
    set ::top($name) [expr {$strip + $half}]
}

# Metal1 from the L or R strip up to level y, with a via there if wanted
proc strip {name side y {landing 1}} {
    set x [set ::${side}($name)]
    rect m1 [expr {$x - 0.1}] [expr {$::top($name) - 0.2}] [expr {$x + 0.1}] $y
    if {$landing} {
        via via1 $x $y
    }
    return $x
}

# Metal1 from the gate contact down to level y
proc gate {name y} {
    set x $::GX($name)
    rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $::GY($name)
    via via1 $x $y
    return $x
}

set devices 0

# Stack the row bands bottom up, each with its select tracks, devices, landings and tie
set tie_h 0.6
set tie_bottom 0.4
set tie_rows [list $tie_bottom]
set y [expr {$tie_bottom + $tie_h}]
for {set k 0} {$k < $levels} {incr k} {
    set y_s($k) [expr {$y + $pitch}]
    set y_sb($k) [expr {$y_s($k) + $pitch}]
    set y_ss($k) [expr {$y_sb($k) + $pitch}]
    set row($k) [expr {$y_ss($k) + 0.94}]
    set y_top($k) [expr {$row($k) + $switch_w - 0.14 + 0.6}]
    set tie_y($k) [expr {$y_top($k) + 0.45}]
    lappend tie_rows $tie_y($k)
    set y [expr {$tie_y($k) + $tie_h}]
}
set cell_top [expr {$y + 0.4}]

# Space the TAPs at the pitch, and put each later input midway between its pair
for {set j 0} {$j < $taps} {incr j} {
    set input(0,$j) [expr {$tree_left + $j * $tap_pitch}]
}
for {set k 1} {$k <= $levels} {incr k} {
    for {set j 0} {$j < ($taps >> $k)} {incr j} {
        set input($k,$j) [expr {($input([expr {$k - 1}],[expr {2 * $j}]) + $input([expr {$k - 1}],[expr {2 * $j + 1}])) / 2.0}]
    }
}

puts "placing devices"

# Place the tree rows. The even switch of a pair has its input at the left
# strip and the odd one at the right, so the pair's outputs face each other.
set strip_pitch [expr {$switch_l + 0.38}]
for {set k 0} {$k < $levels} {incr k} {
    for {set j 0} {$j < ($taps >> $k)} {incr j} {
        set name [format "xp%d_%02d" $k $j]
        if {$j % 2 == 0} {
            mos $name sg13_lv_pmos $switch_w $switch_l [expr {$input($k,$j) - 0.15}] $row($k)
            set in_side($name) L
            set out_side($name) R
        } else {
            mos $name sg13_lv_pmos $switch_w $switch_l [expr {$input($k,$j) - $strip_pitch - 0.15}] $row($k)
            set in_side($name) R
            set out_side($name) L
        }
    }
}
set tree_right [expr {$R([format "xp0_%02d" [expr {$taps - 1}]]) + 0.15}]

# Place the select inverters at the left end of each row, PMOS in a well of their own
set nmos_x {1.6 3.2}
set pmos_x {8.0 9.6}
for {set k 0} {$k < $levels} {incr k} {
    foreach stage {b s} x $nmos_x {
        mos xi${stage}${k}n sg13_lv_nmos $inverter_nw $inverter_l $x $row($k)
    }
    foreach stage {b s} x $pmos_x {
        mos xi${stage}${k}p sg13_lv_pmos $inverter_pw $inverter_l $x $row($k)
    }
}
puts "placed $devices transistors"

# Tie the substrate around the NMOS column
set tie_top [expr {[lindex $tie_rows end] + $tie_h}]
tie psub 0 $tie_bottom $tie_h $tie_top
tie psub [expr {$psub_right - $tie_h}] $tie_bottom $psub_right $tie_top
foreach y $tie_rows {
    tie psub 0 $y $psub_right [expr {$y + $tie_h}]
}

# Tie the inverters' well to VDD and the tree's well to WELL
set select_tie [tied_well $select_well_left $select_well_right]
set tree_tie [tied_well $tree_well_left [expr {$tree_right + 0.8 + $tie_h + 0.4}]]

puts "wiring"

for {set k 0} {$k < $levels} {incr k} {
    set up [expr {$tie_y($k) + 0.3}]

    # Run the inverter sources up to the ties above
    foreach name [list xib${k}n xis${k}n xib${k}p xis${k}p] {
        strip $name L $up 0
    }

    # Wire S into the first inverter, SB out of it and into the second, and SS out
    set drop_sb [list [strip xib${k}n R $y_top($k)] [strip xib${k}p R $y_top($k)]]
    set drop_ss [list [strip xis${k}n R $y_top($k)] [strip xis${k}p R $y_top($k)]]
    foreach x $drop_sb {
        link $x $y_sb($k) $y_top($k)
        landing $x $y_top($k)
    }
    foreach x $drop_ss {
        link $x $y_ss($k) $y_top($k)
        landing $x $y_top($k)
    }
    track $y_s($k) 0.3 [gate xib${k}n $y_s($k)] [gate xib${k}p $y_s($k)]
    set sb_xs [concat $drop_sb [gate xis${k}n $y_sb($k)] [gate xis${k}p $y_sb($k)]]
    set ss_xs $drop_ss

    # Put SS on the even switches' gates and SB on the odd ones
    for {set j 0} {$j < ($taps >> $k)} {incr j} {
        set name [format "xp%d_%02d" $k $j]
        if {$j % 2 == 0} {
            lappend ss_xs [gate $name $y_ss($k)]
        } else {
            lappend sb_xs [gate $name $y_sb($k)]
        }
    }
    track $y_sb($k) {*}$sb_xs
    track $y_ss($k) {*}$ss_xs

    # Land the inputs from below, and join each pair's outputs on Metal2
    for {set j 0} {$j < ($taps >> $k)} {incr j} {
        set name [format "xp%d_%02d" $k $j]
        landing [strip $name $in_side($name) $y_top($k)] $y_top($k)
        strip $name $out_side($name) $y_top($k)
    }
    for {set j 0} {$j < ($taps >> ($k + 1))} {incr j} {
        set even [format "xp%d_%02d" $k [expr {2 * $j}]]
        set odd [format "xp%d_%02d" $k [expr {2 * $j + 1}]]
        track $y_top($k) $R($even) $L($odd)
    }
}

# Bring the TAP inputs up from the bottom edge
for {set j 0} {$j < $taps} {incr j} {
    rect m3 [expr {$input(0,$j) - 0.12}] 0 [expr {$input(0,$j) + 0.12}] $y_top(0)
    via via2 $input(0,$j) $y_top(0)
}

# Rise from each join to the next level's input, and from the last to the top edge
for {set k 1} {$k < $levels} {incr k} {
    for {set j 0} {$j < ($taps >> $k)} {incr j} {
        link $input($k,$j) $y_top([expr {$k - 1}]) $y_top($k)
    }
}
set out_x $input($levels,0)
via via2 $out_x $y_top([expr {$levels - 1}])
rect m3 [expr {$out_x - 0.12}] $y_top([expr {$levels - 1}]) [expr {$out_x + 0.12}] $cell_top

# Label the ports
for {set j 0} {$j < $taps} {incr j} {
    pin TAP$j m3 $input(0,$j) 0.2
}
pin OUT m3 $out_x [expr {$cell_top - 0.2}]
for {set k 0} {$k < $levels} {incr k} {
    pin S$k m2 0.3 $y_s($k)
}
pin WELL m1 [expr {$tree_tie + $tie_h / 2.0}] [expr {$tie_bottom + 0.12}]
pin VDD m1 [expr {$select_tie + $tie_h / 2.0}] [expr {$tie_bottom + 0.12}]
pin VSS m1 [expr {$tie_h / 2.0}] [expr {$tie_bottom + 0.12}]

select top cell
lassign [box values] llx lly urx ury
puts [format "cell %s: %.2f x %.2f um" $cell [expr {$urx - $llx}] [expr {$ury - $lly}]]

# Quick check with Magic's own rules
drc check
drc catchup
puts "magic drc: [drc list count total] errors"

# Write the GDS
set gds [file join $root build layout $cell.gds]
file mkdir [file dirname $gds]
gds write $gds
puts "wrote $gds"
quit -noprompt
