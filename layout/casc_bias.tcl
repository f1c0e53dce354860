# casc_bias layout

# Device sizes, w and l (um)
array set size {
    MPS   {7 3.5}
    MPD   {1.75 3.5}
    MNS   {4 8}
    MND   {1 8}
    MENN  {4 0.5}
    MENP  {8 0.5}
    MSU1  {2 1}
    MSU2  {0.5 40}
    MSU34 {1 2}
    MSU4  {0.5 0.5}
    MOFF  {2 0.5}
}
set res_w 0.5
set res_l 7.35
set res_units 26

# Grid (um)
set finger_gap 0.42
set strap_pitch 0.6
set strap_half 0.13
set strap_clear 0.5
set trunk_pitch 0.6
set rows_left 1.2

# Rows from left to right, each finger as {name type size left gate right}
set row_n1 {
    {DMNS1 nmos MNS VSS VSS VSS}
    {MNSA nmos MNS VBPC VBN nsm}
    {MNSB nmos MNS nsm VBN VSS}
    {DMNS2 nmos MNS VSS VSS VSS}
}
set row_n2 {
    {DMND1 nmos MND VSS VSS VSS}
    {MNDA nmos MND VBNC VBNC ndm}
    {MNDB nmos MND ndm VBNC nm}
    {DMND2 nmos MND VSS VSS VSS}
    {MSUK nmos MSU34 VBPC KICK VSS}
}
set row_n3 {
    {MENN nmos MENN nm12 EN_H VSS}
    {MSU1 nmos MSU1 su VBN VSS}
    {MSU3 nmos MSU34 VBPC su VSS}
    {MSU4 nmos MSU4 su ENB_H VSS}
    {MOFFP nmos MOFF VBPC ENB_H VSS}
}
set row_p1 {
    {DMPS1 pmos MPS VDD VDD VDD}
    {MPSA pmos MPS VBNC VBP psm}
    {MPSB pmos MPS psm VBP VDD}
    {DMPS2 pmos MPS VDD VDD VDD}
    {DMPD1 pmos MPD VDD VDD VDD}
    {MPDA pmos MPD VBPC VBPC pdm}
    {MPDB pmos MPD pdm VBPC pm}
    {DMPD2 pmos MPD VDD VDD VDD}
    {MENP pmos MENP pm0 ENB_H VDD}
    {MOFFN pmos MOFF VBNC EN_H VDD}
}
set row_p2 {
    {MSU2 pmos MSU2 su ENB_H VDD}
}

# Straps between rows, bottom up: gate nets of the row below, then terminal nets of the row above
set channels {
    {{} {VSS VBPC}}
    {{VBN} {VSS VBPC nm VBNC}}
    {{VBNC KICK} {nm nm12 VSS su VBPC}}
    {{EN_H VBN su ENB_H} {pm0 pm VBNC VDD VBPC}}
    {{VBP VBPC ENB_H EN_H} {su VDD}}
    {{ENB_H} {VDD}}
}

# Nets joined by a bar between neighbouring fingers, not by straps
set bridged {nsm ndm psm pdm}
set ports {VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS}
set inner {nm nm12 pm0 pm su}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc tag {text layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $text c $layer
}

# Tap strip of diffusion, contact and Metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Record a Metal2 stub from a terminal to the strap of its net
# side is "down" for terminals above the channel and "up" for those below it.
proc stub {channel side net x y} {
    global stubs
    lappend stubs [list $channel $side $net $x $y]
}

cellname create casc_bias
load casc_bias
box values 0 0 0 0
set stubs {}

# Place one row of fingers with their Activ bottoms at y, return the top of their gates
proc place_row {row x y below above} {
    global size finger_gap bridged
    set top $y
    set previous {}
    foreach finger $row {
        lassign $finger name type key left gate right
        lassign $size($key) w l

        # Draw the finger; the generator box is the poly (nmos) or the NWell (pmos)
        if {$type eq "nmos"} {set margin_x 0; set margin_y 0.18} else {set margin_x 0.62; set margin_y 0.62}
        box values 0 0 0 0
        box position [snap [expr {$x - $margin_x}]]um [snap [expr {$y - $margin_y}]]um
        magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set xc [snap [expr {($x1 + $x2) / 2.0}]]
        if {abs($x1 - ($x - $margin_x)) > 0.003 || abs($y1 - ($y - $margin_y)) > 0.003} {
            error "finger $name landed at $x1 $y1"
        }
        select clear

        # Terminal bars of the generator cell
        set bar [expr {$l / 2.0 + 0.19}]
        set bar_bottom [expr {$y + 0.03}]
        set bar_top [expr {$y + $w - 0.03}]
        set gate_top [expr {$y + $w + 0.365}]
        if {$gate_top > $top} {set top $gate_top}
        set xl [expr {$xc - $bar}]
        set xr [expr {$xc + $bar}]

        # Tie the gate to the left bar on dummies and diodes
        if {$gate eq $left} {
            rect metal2 [expr {$xl - 0.1}] [expr {$bar_top - 0.25}] [expr {$xc - $l / 2.0 + 0.31}] $gate_top
        }
        set dummy [expr {$left eq $gate && $gate eq $right}]
        if {!$dummy} {stub $above up $gate $xc $gate_top}

        # Join a mid node to the neighbour's bar, or drop the bar to its strap
        if {[lsearch -exact $bridged $left] >= 0} {
            lassign $previous other_net other_x
            if {$other_net ne $left} {error "$name: $left has no neighbour"}
            set middle [expr {($bar_bottom + $bar_top) / 2.0}]
            rect metal2 [expr {$other_x - 0.1}] [expr {$middle - 0.15}] [expr {$xl + 0.1}] [expr {$middle + 0.15}]
            tag $left metal2 [expr {($other_x + $xl) / 2.0}] $middle
        } else {
            stub $below down $left $xl $bar_bottom
        }
        if {[lsearch -exact $bridged $right] < 0} {
            stub $below down $right $xr $bar_bottom
        }
        set previous [list $right $xr]
        set x [expr {$x + $l + 0.68 + $finger_gap}]
    }
    return [list $top [expr {$x - $finger_gap}]]
}

# Strap heights of one channel, from the top of the row below
proc channel_straps {index start} {
    global channels strap_pitch strap_y
    lassign [lindex $channels $index] low high
    set y $start
    foreach net [concat $low $high] {
        set strap_y($index,$net) $y
        set y [expr {$y + $strap_pitch}]
    }
    return [expr {$y - $strap_pitch}]
}

# Bottom tap strip and first channel
set y 0.15
channel_straps 0 $y
set y [expr {$strap_y(0,VBPC) + $strap_clear}]

# Source row of the PMOS cascode bias
lassign [place_row $row_n1 $rows_left $y 0 1] top right_n1
set y [channel_straps 1 [expr {$top + $strap_clear}]]
set y [expr {$y + $strap_clear}]

# NMOS replica diode row
lassign [place_row $row_n2 $rows_left $y 1 2] top right_n2
set y [channel_straps 2 [expr {$top + $strap_clear}]]
set y [expr {$y + $strap_clear}]

# Margin resistor array, its guard ring's Activ at the row's bottom
box values 0 0 0 0
box position [snap $rows_left]um [snap $y]um
magic::gencell sg13g2::rppd RM w $res_w l $res_l nx $res_units bar 0 guard 1
select cell RM
lassign [box values] ring_left ring_bottom ring_right ring_top
select clear
set rx [expr {($ring_left + $ring_right) / 2.0}]
set ry [expr {($ring_bottom + $ring_top) / 2.0}]
set unit_pitch [expr {$res_w + 0.48}]
set pad_near [expr {$res_l / 2.0 + 0.055}]
set pad_far [expr {$res_l / 2.0 + 0.425}]

proc unit_x {index} {
    global rx unit_pitch res_units
    return [expr {$rx + ($index - ($res_units - 1) / 2.0) * $unit_pitch}]
}

# Join pads of neighbouring units, on top (1) or bottom (-1)
proc join_units {first side} {
    global ry pad_near pad_far
    set y1 [expr {$ry + $side * $pad_near}]
    set y2 [expr {$ry + $side * $pad_far}]
    rect metal2 [expr {[unit_x $first] - 0.18}] [expr {min($y1, $y2)}] [expr {[unit_x [expr {$first + 1}]] + 0.18}] [expr {max($y1, $y2)}]
}

# Short both ends of the end units to the guard ring, as in the schematic
foreach index [list 0 [expr {$res_units - 1}]] {
    set x [unit_x $index]
    set edge [expr {$index == 0 ? $ring_left + 0.2 : $ring_right - 0.2}]
    foreach side {1 -1} {
        set y1 [expr {$ry + $side * ($res_l / 2.0 + 0.095)}]
        set y2 [expr {$ry + $side * ($res_l / 2.0 + 0.385)}]
        rect metal1 [expr {min($x, $edge)}] [expr {min($y1, $y2)}] [expr {max($x, $edge)}] [expr {max($y1, $y2)}]

        # A lone pad is under the Metal2 area rule, so widen it toward the body
        set y1 [expr {$ry + $side * ($res_l / 2.0 - 0.05)}]
        set y2 [expr {$ry + $side * $pad_far}]
        rect metal2 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}]
    }
}

# NMOS margin string, units 1 to 12, both ends at the bottom
for {set index 1} {$index < 12} {incr index} {
    join_units $index [expr {$index % 2 ? 1 : -1}]
}
stub 2 down nm [unit_x 1] [expr {$ry - $pad_far}]
stub 2 down nm12 [unit_x 12] [expr {$ry - $pad_far}]

# PMOS margin string, units 13 to 24, both ends at the top
for {set index 13} {$index < 24} {incr index} {
    join_units $index [expr {$index % 2 ? -1 : 1}]
}
stub 3 up pm0 [unit_x 13] [expr {$ry + $pad_far}]
stub 3 up pm [unit_x 24] [expr {$ry + $pad_far}]

# Start-up, enables and park switch beside the array
lassign [place_row $row_n3 [expr {$ring_right + 0.8}] $y 2 3] top right_n3
if {$ring_top > $top} {set top $ring_top}
set band_top $top
set y [channel_straps 3 [expr {$top + $strap_clear}]]
set y [expr {$y + $strap_clear}]
set well_bottom [expr {$y - 1.2}]

# PMOS rows in one NWell
lassign [place_row $row_p1 $rows_left $y 3 4] top right_p1
set y [channel_straps 4 [expr {$top + $strap_clear}]]
set y [expr {$y + $strap_clear}]
lassign [place_row $row_p2 $rows_left $y 4 5] top right_p2
channel_straps 5 [expr {$top + $strap_clear}]

# Nets with terminals in more than one channel get a Metal2 trunk on the right
set right [expr {max($right_n1, $right_n2, $right_n3, $right_p1, $right_p2) + 0.62}]
foreach item $stubs {
    lassign $item channel side net x
    lappend reach($channel,$net) $x
    lappend spans($net) $channel
}
set trunks {}
foreach net [lsort [array names spans]] {
    if {$net ni {VDD VSS} && [llength [lsort -unique $spans($net)]] > 1} {lappend trunks $net}
}
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$right + 0.5 + $index * $trunk_pitch}]
    incr index
}
set spine_right [expr {$right + 0.5 + $index * $trunk_pitch + 0.3}]
set block_right [expr {$spine_right + 0.3}]

# Draw the stubs down or up to their straps
foreach item $stubs {
    lassign $item channel side net x y
    if {![info exists strap_y($channel,$net)]} {error "channel $channel has no strap for $net"}
    set ys $strap_y($channel,$net)
    if {$side eq "down"} {
        rect metal2 [expr {$x - 0.1}] [expr {$ys - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$ys + 0.15}]
    }
    rect via1 [expr {$x - $strap_half}] [expr {$ys - $strap_half}] [expr {$x + $strap_half}] [expr {$ys + $strap_half}]
}

# Tap strips along the bottom (VSS) and the top (VDD)
set ys $strap_y(0,VSS)
tap p 0 [expr {$ys - 0.15}] $right [expr {$ys + 0.15}]
tag VSS metal1 0.2 $ys
set top_strap $strap_y(5,VDD)
tap n 0 [expr {$top_strap - 0.15}] $block_right [expr {$top_strap + 0.15}]
tag VDD metal1 0.2 $top_strap

# Draw the straps, out to the VSS tap on the left, the VDD spine or a trunk on the right
foreach key [lsort -dictionary [array names reach]] {
    lassign [split $key ,] channel net
    if {$key in {0,VSS 5,VDD}} continue
    set ys $strap_y($key)
    set x1 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.3}]
    if {$net eq "VSS"} {set x1 0}
    if {$net eq "VDD"} {set x2 $block_right}
    if {[info exists trunk_x($net)]} {
        set x2 [expr {$trunk_x($net) + 0.3}]
        rect via1 [expr {$trunk_x($net) - $strap_half}] [expr {$ys - $strap_half}] [expr {$trunk_x($net) + $strap_half}] [expr {$ys + $strap_half}]
        lappend trunk_ys($net) $ys
    }
    rect metal1 $x1 [expr {$ys - $strap_half}] $x2 [expr {$ys + $strap_half}]
    if {($net in $ports || $net in $inner) && ![info exists tagged($net)]} {
        tag $net metal1 [expr {$x1 + 0.2}] $ys
        set tagged($net) 1
    }
}

# Draw the trunks
foreach net $trunks {
    set ys $trunk_ys($net)
    rect metal2 [expr {$trunk_x($net) - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$trunk_x($net) + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# VSS tap up the left side, tied to the array's guard ring
tap p 0 0 0.3 [expr {$band_top - 0.2}]
rect metal1 0 [expr {$ry - 0.15}] [expr {$ring_left + 0.2}] [expr {$ry + 0.15}]

# VDD spine on the right, down to the lowest VDD strap
set vdd_low [expr {min($strap_y(3,VDD), $strap_y(4,VDD))}]
rect metal1 $spine_right [expr {$vdd_low - $strap_half}] $block_right $top_strap

# One NWell over the PMOS rows and the VDD tap
rect nwell -0.4 $well_bottom [expr {$block_right + 0.4}] [expr {$top_strap + 0.8}]

select top cell
gds write casc_bias.gds
quit -noprompt
