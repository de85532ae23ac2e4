# HIPRIM comparator layout

# Device sizes from netlists/hiprim_comparator.spice
set tail_w 4.0           ;# XMB, XMT
set tail_l 1.0
set tail_ng 2
set pair_w 5.0           ;# XM1, XM2, each drawn as two parallel halves
set pair_l 4.0
set diode_w 3.0          ;# XMDA, XMDB
set diode_l 2.0
set cross_w 3.63         ;# XMXA, XMXB
set cross_l 2.0
set split_w 1.5          ;# XM5, XM6
set split_l 2.0
set mirror_w 1.0         ;# XM7, XM8
set mirror_l 2.0
set hold_pw 1.0          ;# XMGP1, XMGP2
set hold_nw 0.5          ;# XMGN1, XMGN2
set inv1_pw 1.0          ;# XMI1P
set inv1_nw 0.5          ;# XMI1N
set inv2_pw 3.0          ;# XMI2P
set inv2_nw 1.5          ;# XMI2N
set logic_l 0.13
set pull_w 0.5           ;# XRL
set pull_l 680.0
set pull_segments 24

# Spacing
set gap 0.6              ;# diffusion to diffusion inside a row
set logic_pitch 2.21     ;# column pitch of the output gate and inverters
set pitch 0.6            ;# routing levels
set pad 0.145            ;# half a via landing

set root [file normalize [file join [file dirname [info script]] ..]]
set cell hiprim_comparator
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

# Horizontal Metal2 track through every x given, at level y, at least 0.5 um long (M2.d)
proc track {y args} {
    set xs [lsort -real $args]
    set right [expr {max([lindex $xs end], [lindex $xs 0] + 0.5 - 2 * $::pad)}]
    rect m2 [expr {[lindex $xs 0] - $::pad}] [expr {$y - $::pad}] [expr {$right + $::pad}] [expr {$y + $::pad}]
}

# Vertical Metal3 link that lands on the tracks at each level given
proc link {x args} {
    lappend ::links $x
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.12}] [expr {[lindex $ys 0] - $::pad}] [expr {$x + 0.12}] [expr {[lindex $ys end] + $::pad}]
    foreach y $ys {
        via via2 $x $y
    }
}

# The x nearest to wanted, between low and high, that keeps 0.6 um from every link
proc free {wanted low high} {
    for {set step 0} {$step < 100} {incr step} {
        foreach x [list [expr {$wanted + 0.05 * $step}] [expr {$wanted - 0.05 * $step}]] {
            if {$x < $low || $x > $high} {
                continue
            }
            set clear 1
            foreach other $::links {
                if {abs($x - $other) < 0.6} {
                    set clear 0
                }
            }
            if {$clear} {
                return [snap $x]
            }
        }
    }
    error "no room for a link near $wanted"
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Diffusion width of a transistor
proc span {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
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

# Place a transistor: its diffusion starts at x, and its contact strips end at y
# on the side of its gate contact, so that the gates of a row line up. Records
# the x of every contact strip (drains at even places), the gate contact and the
# strip extent.
proc mos {name kind w l nf gate x y} {
    set params [list w [expr {$w / $nf}] l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    if {$gate eq "top"} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    if {$nf > 1} {
        lappend params conn_gates 1
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$params
    incr ::devices

    set drain [expr {$nf > 1 ? "D0" : "D"}]
    lassign [where $name/$drain] left strip
    set half [expr {$w / $nf / 2.0 - 0.07}]
    if {$gate eq "top"} {
        set dy [expr {$y - ($strip + $half)}]
    } else {
        set dy [expr {$y - ($strip - $half)}]
    }
    shift $name [expr {$x - ($left - 0.15)}] $dy

    lassign [where $name/$drain] ::L($name) strip
    set ::strips($name) {}
    for {set finger 0} {$finger <= $nf} {incr finger} {
        lappend ::strips($name) [expr {$::L($name) + $finger * ($l + 0.38)}]
    }
    set ::R($name) [lindex $::strips($name) end]
    lassign [where $name/G] ::GX($name) ::GY($name)
    set ::bottom($name) [expr {$strip - $half}]
    set ::top($name) [expr {$strip + $half}]
    return [expr {$::R($name) + 0.15}]
}

# Metal1 from the contact strip at x straight up or down to level y
proc run {name x y landing} {
    if {$y < $::bottom($name)} {
        rect m1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$::bottom($name) + 0.2}]
    } else {
        rect m1 [expr {$x - 0.1}] [expr {$::top($name) - 0.2}] [expr {$x + 0.1}] $y
    }
    if {$landing} {
        via via1 $x $y
    }
    return $x
}

# The same from the L or R strip
proc strip {name side y {landing 1}} {
    return [run $name [set ::${side}($name)] $y $landing]
}

# The same from every drain (parity 0) or every source (parity 1)
proc strips {name parity y {landing 1}} {
    set xs {}
    for {set index $parity} {$index < [llength $::strips($name)]} {incr index 2} {
        lappend xs [run $name [lindex $::strips($name) $index] $y $landing]
    }
    return $xs
}

# Metal1 from the gate contact to level y, offset by dx along the gate
proc gate {name y {dx 0}} {
    set x [expr {$::GX($name) + $dx}]
    rect m1 [expr {$x - 0.1}] $::GY($name) [expr {$x + 0.1}] $y
    via via1 $x $y
    return $x
}

# Short a dummy's gate, source and drain together over its gate contact
proc dummy {name} {
    set edge [expr {$::GY($name) > $::top($name) ? $::top($name) - 0.3 : $::bottom($name) + 0.3}]
    set far [expr {$::GY($name) > $::top($name) ? $::GY($name) + 0.08 : $::GY($name) - 0.08}]
    rect m1 [expr {$::L($name) - 0.13}] $edge [expr {$::R($name) + 0.13}] $far
}

set devices 0
set links {}
puts "placing devices"

# Routing levels and rows, bottom up
set rail_top 0.6
set y0b 1.25
set y0a [expr {$y0b + $pitch}]
set row1 [expr {$y0a + $pitch + max($tail_w / $tail_ng, $mirror_w, $hold_nw, $inv1_nw, $inv2_nw) - 0.14}]
set y1a [expr {$row1 + 0.37 + 0.6}]
set y1a2 [expr {$y1a + $pitch}]
set y1b [expr {$y1a2 + $pitch}]
set row2 [expr {$y1b + $pitch + $pair_w / 2 - 0.14}]
set row2_gate [expr {$row2 + 0.29}]
set y2a [expr {$row2_gate + 0.7}]
set y2b [expr {$y2a + $pitch}]
set row3_gate [expr {$y2b + 0.7}]
set row3 [expr {$row3_gate + 0.29}]
set row3_top [expr {$row3 + $pair_w / 2 - 0.14}]
set y3a [expr {$row3_top + 0.6}]
set tie_bottom [expr {$y3a + 0.6}]
set tie_top [expr {$tie_bottom + 0.6}]
set y3b [expr {$tie_top + 0.6}]
set row4_gate [expr {$y3b + 0.65}]
set row4 [expr {$row4_gate + 0.29}]
set row4_top [expr {$row4 + max($split_w, $diode_w, $cross_w, $hold_pw, $inv1_pw, $inv2_pw) - 0.14}]
set y4a [expr {$row4_top + 0.6}]
set y4b [expr {$y4a + $pitch}]
set y4c [expr {$y4b + $pitch}]
set well_tie [expr {$y4c + 0.6}]

# Input quad, dummies at both ends: dummy XM1 XM2 dummy over dummy XM2 XM1 dummy
set x 0.0
foreach {lower upper} {xdl0 xdu0 xm1a xm2b xm2a xm1b xdl1 xdu1} {
    mos $lower sg13_lv_nmos [expr {$pair_w / 2}] $pair_l 1 top $x $row2
    set x [mos $upper sg13_lv_nmos [expr {$pair_w / 2}] $pair_l 1 bottom $x $row3]
    set x [expr {$x + $gap}]
}
set centre [expr {($R(xm1a) + $L(xm2a)) / 2.0}]

# Tail mirror centred under the quad, mirror load beside it
set x [expr {$centre - [span $tail_l $tail_ng] / 2.0 - $gap - [span $tail_l $tail_ng] - $gap - [span $mirror_l 1]}]
set x [mos xm8 sg13_lv_nmos $mirror_w $mirror_l 1 top $x $row1]
set x [mos xmb sg13_lv_nmos $tail_w $tail_l $tail_ng top [expr {$x + $gap}] $row1]
set x [mos xmt sg13_lv_nmos $tail_w $tail_l $tail_ng top [expr {$x + $gap}] $row1]
set x [mos xm7 sg13_lv_nmos $mirror_w $mirror_l 1 top [expr {$x + $gap}] $row1]
set nmos_right $x

# Loads: XM5 XMDA XMXB XMXA XMDB XM6 in one PMOS row
set x -2.0
set pmos_left $x
set x [mos xm5 sg13_lv_pmos $split_w $split_l 1 bottom $x $row4]
set x [mos xmda sg13_lv_pmos $diode_w $diode_l 1 bottom [expr {$x + $gap}] $row4]
set x [mos xmxb sg13_lv_pmos $cross_w $cross_l 1 bottom [expr {$x + $gap}] $row4]
set x [mos xmxa sg13_lv_pmos $cross_w $cross_l 1 bottom [expr {$x + $gap}] $row4]
set x [mos xmdb sg13_lv_pmos $diode_w $diode_l 1 bottom [expr {$x + $gap}] $row4]
set x [mos xm6 sg13_lv_pmos $split_w $split_l 1 bottom [expr {$x + $gap}] $row4]
set pmos_right $x

# Output gate and inverters in columns, NMOS under PMOS
set x [expr {max($nmos_right, $pmos_right, $R(xm1b) + 0.6) + 0.9}]
foreach {nmos nw pmos pw} [list xmgn2 $hold_nw xmgp1 $hold_pw xmgn1 $hold_nw xmgp2 $hold_pw \
        xmi1n $inv1_nw xmi1p $inv1_pw xmi2n $inv2_nw xmi2p $inv2_pw] {
    set right [mos $nmos sg13_lv_nmos $nw $logic_l 1 top $x $row1]
    mos $pmos sg13_lv_pmos $pw $logic_l 1 bottom $x $row4
    set column($nmos) [expr {($x + $right) / 2.0}]
    set x [expr {$x + $logic_pitch}]
}
set logic_right $right

# Pull resistor in series segments beside the NMOS devices
set segment [snap [expr {$pull_l / $pull_segments}]]
box values 0 0 0 0
magic::gencell sg13g2::rhigh xrl w $pull_w l $segment nx $pull_segments bar 0 guard 0 vias 0
lassign [where xrl/R2_0] rx ry
set ring_right [expr {$logic_right + 1.0}]
shift xrl [expr {$ring_right + 2.2 - $rx}] [expr {$y0b - $ry}]
for {set i 0} {$i < $pull_segments} {incr i} {
    lassign [where xrl/R1_$i] top_x($i) top_y
    lassign [where xrl/R2_$i] bottom_x($i) bottom_y
}

puts "placed $devices transistors and $pull_segments resistor segments"

# Substrate ring around the NMOS devices
set ring_left [expr {min(0.0, $L(xm8) - 0.15) - 1.6}]
foreach {x1 y1 x2 y2} [list \
        $ring_left 0 [expr {$ring_right + 0.6}] $rail_top \
        $ring_left $tie_bottom [expr {$ring_right + 0.6}] $tie_top \
        $ring_left 0 [expr {$ring_left + 0.6}] $tie_top \
        $ring_right 0 [expr {$ring_right + 0.6}] $tie_top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
foreach {x1 y1 x2 y2} [list \
        $ring_left 0 [expr {$ring_right + 0.6}] $rail_top \
        $ring_left $tie_bottom [expr {$ring_right + 0.6}] $tie_top \
        $ring_left 0 [expr {$ring_left + 0.6}] $tie_top \
        $ring_right 0 [expr {$ring_right + 0.6}] $tie_top] {
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Well and its tie row over the PMOS devices
set well_left [expr {$pmos_left - 0.6}]
set well_right [expr {$logic_right + 0.6}]
rect nwell $well_left [expr {$row4 - 0.07 - 0.5}] $well_right [expr {$well_tie + 1.3}]
rect nsd [expr {$well_left + 0.4}] $well_tie [expr {$well_right - 0.4}] [expr {$well_tie + 1.0}]
rect nsc [expr {$well_left + 0.6}] [expr {$well_tie + 0.42}] [expr {$well_right - 0.6}] [expr {$well_tie + 0.58}]
rect m1 [expr {$well_left + 0.45}] [expr {$well_tie + 0.2}] [expr {$well_right - 0.45}] [expr {$well_tie + 0.8}]

puts "wiring"

# VSS: sources down to the rail, dummies to the ring
foreach {name side} {xm8 R xm7 L xmgn2 L xmgn1 R xmi1n R xmi2n L} {
    strip $name $side [expr {$rail_top - 0.1}] 0
}
foreach name {xmb xmt} {
    strips $name 1 [expr {$rail_top - 0.1}] 0
}
foreach name {xdl0 xdu0 xdl1 xdu1} {
    dummy $name
}
foreach name {xdl0 xdu0} {
    set y [expr {($top($name) + $bottom($name)) / 2.0}]
    rect m1 [expr {$ring_left + 0.3}] [expr {$y - 0.2}] [expr {$L($name) + 0.1}] [expr {$y + 0.2}]
}
foreach name {xdl1 xdu1} {
    set y [expr {($top($name) + $bottom($name)) / 2.0}]
    rect m1 [expr {$R($name) - 0.1}] [expr {$y - 0.2}] [expr {$ring_right + 0.3}] [expr {$y + 0.2}]
}

# VDD: PMOS sources up to the tie row
foreach {name side} {xm5 R xmda R xmxb R xmxa L xmdb L xm6 L xmgp1 L xmi1p R xmi2p L} {
    strip $name $side [expr {$well_tie + 0.4}] 0
}

# IB_CMP
set x_ib [lindex $strips(xmb) 1]
track $y0a {*}[strips xmb 0 $y0a] $x_ib
track $y1a [gate xmb $y1a] [gate xmt $y1a] $x_ib
link $x_ib $y0a $y1a

# TAIL
set x_tail [lindex $strips(xmt) 1]
foreach x [lrange $strips(xmt) 1 end] {
    if {abs($x - $centre) < abs($x_tail - $centre)} {
        set x_tail $x
    }
}
track $y0a {*}[strips xmt 0 $y0a] $x_tail
track $y1b [strip xm1a R $y1b] [strip xm2a L $y1b] $x_tail
track $y3a [strip xm2b R $y3a] [strip xm1b L $y3a] $x_tail
link $x_tail $y0a $y1b $y3a

# INS and INR, crossed between the two rows of the quad
set reach [expr {$pair_l / 4.0}]
track $y2a [gate xm1a $y2a [expr {-$reach}]] [gate xm1b $y2a $reach]
track $y2b [gate xm2a $y2b [expr {-$reach}]] [gate xm2b $y2b $reach]

# OUTA
set x_outa1 [expr {$L(xm1a) - 0.6}]
set x_outa2 [expr {$R(xm1b) + 0.6}]
track $y1b [strip xm1a L $y1b] $x_outa1
track $y3a [strip xm1b R $y3a] $x_outa2
track $y3b [gate xm5 $y3b] [gate xmda $y3b] [gate xmxb $y3b] $x_outa1
track $y4a [strip xmda L $y4a] [strip xmxa R $y4a] $x_outa1 $x_outa2
link $x_outa1 $y1b $y3b $y4a
link $x_outa2 $y3a $y4a

# OUTB
set x_outb1 [expr {$R(xm2a) - 0.6}]
set x_outb2 [expr {$L(xm2b) + 0.6}]
track $y1b [strip xm2a R $y1b] $x_outb1
track $y3a [strip xm2b L $y3a] $x_outb2
track $y3b [gate xmxa $y3b] [gate xmdb $y3b] [gate xm6 $y3b] $x_outb1
track $y4b [strip xmxb L $y4b] [strip xmdb R $y4b] $x_outb1 $x_outb2
link $x_outb1 $y1b $y3b $y4b
link $x_outb2 $y3a $y4b

# MIR
set x_mir [free [expr {$GX(xm7) - 0.6}] [expr {$L(xm7) + 0.5}] [expr {$column(xmgn2) - 0.3}]]
track $y0a [strip xm7 R $y0a] $x_mir
track $y1a2 [gate xm8 $y1a2] [gate xm7 $y1a2] $x_mir
track $y4c [strip xm6 R $y4c] $x_mir
link $x_mir $y0a $y1a2 $y4c

# OUT2, with the resistor's first segment
set x_out2a [expr {$L(xm5) - 0.5}]
set x_out2b [expr {$column(xmgn1) + 0.5}]
via via1 $bottom_x(0) $y0b
track $y0b $x_out2a [strip xm8 L $y0b] $x_out2b $bottom_x(0)
track $y4b [strip xm5 L $y4b] $x_out2a
track $y1a [gate xmgn1 $y1a] $x_out2b
track $y3b [gate xmgp2 $y3b] $x_out2b
link $x_out2a $y0b $y4b
link $x_out2b $y0b $y1a $y3b

# Resistor segments in series, the last one to the rail
for {set i 0} {$i < $pull_segments - 1} {incr i} {
    if {$i % 2 == 0} {
        rect m1 [expr {$top_x($i) - 0.2}] [expr {$top_y - 0.08}] [expr {$top_x([expr {$i + 1}]) + 0.2}] [expr {$top_y + 0.08}]
    } else {
        rect m1 [expr {$bottom_x($i) - 0.2}] [expr {$bottom_y - 0.08}] [expr {$bottom_x([expr {$i + 1}]) + 0.2}] [expr {$bottom_y + 0.08}]
    }
}
set last [expr {$pull_segments - 1}]
rect m1 [expr {$bottom_x($last) - 0.1}] [expr {$rail_top - 0.1}] [expr {$bottom_x($last) + 0.1}] $bottom_y
rect m1 [expr {$ring_right + 0.3}] 0.05 [expr {$bottom_x($last) + 0.2}] [expr {$rail_top - 0.05}]

# HOLD
set x_hold [expr {$column(xmgn2) + 0.5}]
track $y1a [gate xmgn2 $y1a] $x_hold
track $y3b [gate xmgp1 $y3b] $x_hold
link $x_hold $y1a $y3b

# GATEP
track $y4a [strip xmgp1 R $y4a] [strip xmgp2 L $y4a]

# GATE
set x_gate1 [expr {$column(xmgn2) + $logic_pitch / 2.0}]
set x_gate2 [expr {$column(xmi1n) + 0.5}]
track $y0a [strip xmgn2 R $y0a] [strip xmgn1 L $y0a] $x_gate1
track $y4b [strip xmgp2 R $y4b] $x_gate1 $x_gate2
track $y1a [gate xmi1n $y1a] $x_gate2
track $y3b [gate xmi1p $y3b] $x_gate2
link $x_gate1 $y0a $y4b
link $x_gate2 $y1a $y3b $y4b

# GATEB
set x_gateb1 [expr {$L(xmi1n) - 0.5}]
set x_gateb2 [expr {$column(xmi2n) - 0.5}]
track $y0a [strip xmi1n L $y0a] $x_gateb1
track $y4a [strip xmi1p L $y4a] $x_gateb1 $x_gateb2
track $y1a [gate xmi2n $y1a] $x_gateb2
track $y3b [gate xmi2p $y3b] $x_gateb2
link $x_gateb1 $y0a $y4a
link $x_gateb2 $y1a $y3b $y4a

# FLAG
set x_flag [expr {$R(xmi2n) + 0.55}]
track $y0a [strip xmi2n R $y0a] $x_flag
track $y4b [strip xmi2p R $y4b] $x_flag
link $x_flag $y0a $y4b

# Ports
pin INS m2 $centre $y2a
pin INR m2 $centre $y2b
pin HOLD m2 [expr {($GX(xmgn2) + $x_hold) / 2.0}] $y1a
pin FLAG m2 [expr {($R(xmi2n) + $x_flag) / 2.0}] $y0a
pin IB_CMP m2 [expr {($GX(xmb) + $x_ib) / 2.0}] $y1a
pin VDD m1 [expr {($well_left + $well_right) / 2.0}] [expr {$well_tie + 0.3}]
pin VSS m1 $centre 0.15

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
