# casc_bias layout

# Finger sizes, w and l (um)
# Each half of a series pair is two parallel fingers of half its width, so that
# both fingers can sit at mirror positions about their row's centre.
array set size {
    NC    {2.2 8}
    NS    {2 8}
    PC    {3.85 3.5}
    PS    {3.5 3.5}
    CASC  {5 1}
    KN    {1 1}
    KP    {1 2}
    OFF   {2 0.5}
}
set res_w 0.5
set res_l 7.35
set res_units 56

# Grid (um)
set finger_gap 0.42
set row_gap 1.9
set strap_pitch 0.6
set strap_half 0.13
set strap_clear 0.5
set trunk_pitch 0.6
set rows_left 1.2
set loose_gap 6

# Split a series pair into A B B A, the right two fingers mirrored
proc pair {instance_a instance_b type key top gate middle rail group} {
    set a0 [list $instance_a $type $key $top $gate $middle 0 $group A]
    set b0 [list $instance_b $type $key $middle $gate $rail 0 $group B]
    set b1 [list $instance_b $type $key $middle $gate $rail 1 $group B]
    set a1 [list $instance_a $type $key $top $gate $middle 1 $group A]
    return [list $a0 $b0 $b1 $a1]
}

# Make a row-end dummy tied to its rail
proc dummy {instance type key rail} {
    return [list $instance $type $key $rail $rail $rail 0 dummy -]
}

# End a row of fingers with a dummy on each side
proc matched {type key rail dummies fingers} {
    lassign $dummies left right
    return [list [dummy $left $type $key $rail] {*}$fingers [dummy $right $type $key $rail]]
}

# Rows, each finger as {instance type size drain gate source flip group half}.
# flip 0 puts the drain on the left (ds), 1 the source (sd). A finger of group -
# is no part of a matched row and stays out of the placement.
set row(ncopy) [matched nmos NC VSS {XDNC1 XDNC2} [pair XMN1CA XMN1CB nmos NC nm VBN nmm VSS ncopy]]
set row(nsense) [matched nmos NS VSS {XDNS1 XDNS2} [pair XMNSA XMNSB nmos NS nsp VBN nsm VSS nsense]]
set row(ndiode) [matched nmos NS VSS {XDND1 XDND2} [pair XMNDA XMNDB nmos NS psn psn ndm VSS ndiode]]
set row(nfeed) [matched nmos NS VSS {XDNF1 XDNF2} [pair XMNFA XMNFB nmos NS VBPC psn nfm VSS nfeed]]
set row(ncasc) [matched nmos CASC VSS {XDN2C1 XDN2C2} [list {XMN2C nmos CASC VBNC VBNC nc0 0 ncasc -}]]
set row(nloose) {
    {XMNK nmos KN nm KICK VSS 0 - -}
    {XMSUK nmos KP VBPC KICK VSS 0 - -}
    {XMOFFP nmos OFF VBPC ENB_H VSS 0 - -}
}
set row(pcasc) [matched pmos CASC VDD {XDP2C1 XDP2C2} [list {XMP2C pmos CASC VBPC VBPC pc0 0 pcasc -}]]
set row(ploose) {
    {XMOFFN pmos OFF VBNC EN_H VDD 0 - -}
}
set row(pcopy) [matched pmos PC VDD {XDPC1 XDPC2} [pair XMP1CA XMP1CB pmos PC pm VBP pmm VDD pcopy]]
set row(psense) [matched pmos PS VDD {XDPS1 XDPS2} [pair XMPSA XMPSB pmos PS psn VBP psm VDD psense]]
set row(pdiode) [matched pmos PS VDD {XDPD1 XDPD2} [pair XMPDA XMPDB pmos PS nsp nsp pdm VDD pdiode]]
set row(pfeed) [matched pmos PS VDD {XDPF1 XDPF2} [pair XMPFA XMPFB pmos PS VBNC nsp pfm VDD pfeed]]

# Channels between the bands, bottom up: gate nets of the band below, then
# terminal nets of the band above. A supply in a channel's taps list is drawn on
# a tap strip, so that every device stays near a substrate or well tie.
set channels {
    {{} {VSS nm nmm}}
    {{VBN} {nsp VSS nsm}}
    {{VBN} {VSS psn ndm}}
    {{psn} {VBPC VSS nfm}}
    {{psn} {VSS VBNC nc0 nm VBPC}}
    {{VBNC KICK ENB_H} {nc0 nm}}
    {{pm pc0} {VBPC VBNC VDD}}
    {{VBPC EN_H} {VDD pm psn pmm psm}}
    {{VBP} {nsp VBNC VDD pdm pfm}}
    {{nsp} {VDD}}
}
set taps {0 VSS 2 VSS 4 VSS 7 VDD 9 VDD}

set ports {VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS}
set inner {nm nmm nc0 nsp nsm psn ndm nfm pm pmm pc0 psm pdm pfm}

# Remove the old placement first, so that a failed run leaves none beside an old GDS
file delete casc_bias.placement
set placement {}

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
set generated 0

# Place one row of fingers with their Activ bottoms at y, return the top of their gates and the row's right end
proc place_row {name x y below above} {
    global row size finger_gap placement generated
    set top $y
    set index 0
    foreach finger $row($name) {
        lassign $finger instance type key drain gate source flip group half
        lassign $size($key) w l
        if {$flip} {set left $source; set right $drain} else {set left $drain; set right $source}

        # Draw the finger; the generator box is the poly (nmos) or the NWell (pmos)
        if {$type eq "nmos"} {set margin_x 0; set margin_y 0.18} else {set margin_x 0.62; set margin_y 0.62}
        set cell F[incr generated]
        box values 0 0 0 0
        box position [snap [expr {$x - $margin_x}]]um [snap [expr {$y - $margin_y}]]um
        magic::gencell sg13g2::sg13_hv_$type $cell w $w l $l nf 1 guard 0 topc 1 botc 0
        select cell $cell
        lassign [box values] x1 y1 x2 y2
        set xc [snap [expr {($x1 + $x2) / 2.0}]]
        if {abs($x1 - ($x - $margin_x)) > 0.003 || abs($y1 - ($y - $margin_y)) > 0.003} {
            error "finger $instance landed at $x1 $y1"
        }
        select clear
        if {$group ne "-"} {
            lappend placement [format "%s %d %s %s %s %s %.3f %.3f" $name $index $instance $group $half \
                [expr {$flip ? "sd" : "ds"}] $xc [snap [expr {$y + $w / 2.0}]]]
        }
        incr index

        # Terminal bars of the generator cell
        set bar [expr {$l / 2.0 + 0.19}]
        set bar_bottom [expr {$y + 0.03}]
        set bar_top [expr {$y + $w - 0.03}]
        set gate_top [expr {$y + $w + 0.365}]
        if {$gate_top > $top} {set top $gate_top}
        set xl [expr {$xc - $bar}]
        set xr [expr {$xc + $bar}]

        # Tie the gate to its bar on dummies and diodes
        if {$gate eq $left} {
            rect metal2 [expr {$xl - 0.1}] [expr {$bar_top - 0.25}] [expr {$xc - $l / 2.0 + 0.31}] $gate_top
        } elseif {$gate eq $right} {
            rect metal2 [expr {$xc + $l / 2.0 - 0.31}] [expr {$bar_top - 0.25}] [expr {$xr + 0.1}] $gate_top
        }
        set dummy [expr {$left eq $gate && $gate eq $right}]
        if {!$dummy} {stub $above up $gate $xc $gate_top}

        # Drop both bars to their straps
        stub $below down $left $xl $bar_bottom
        stub $below down $right $xr $bar_bottom
        set x [expr {$x + $l + 0.68 + $finger_gap}]
    }
    return [list $top [expr {$x - $finger_gap}]]
}

# Place the rows of one band side by side from the left, return the band's top and right end
proc place_band {names y below above {x ""}} {
    global rows_left row_gap loose_gap
    if {$x eq ""} {set x $rows_left}
    set top $y
    set right $x
    foreach name $names {
        if {[string match *loose $name]} {set x [expr {$x + $loose_gap - $row_gap}]}
        lassign [place_row $name $x $y $below $above] row_top right
        if {$row_top > $top} {set top $row_top}
        set x [expr {$right + $row_gap}]
    }
    return [list $top $right]
}

# Strap heights of one channel, from the top of the band below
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
set y [expr {[channel_straps 0 $y] + $strap_clear}]
set rights {}

# NMOS bands: the VBNC replica's mirror rows, then its cascode copy and the loose switches
set channel 0
foreach names {ncopy nsense ndiode nfeed {ncasc nloose}} {
    lassign [place_band $names $y $channel [expr {$channel + 1}]] top right
    lappend rights $right
    incr channel
    set y [expr {[channel_straps $channel [expr {$top + $strap_clear}]] + $strap_clear}]
}

# Margin resistor array, its guard ring's Activ at the band's bottom
box values 0 0 0 0
box position [snap $rows_left]um [snap $y]um
magic::gencell sg13g2::rppd RM w $res_w l $res_l nx $res_units bar 0 guard 1
select cell RM
lassign [box values] ring_left ring_bottom ring_right ring_top
select clear
lappend rights $ring_right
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

# NMOS margin string, units 1 to 30, both ends at the bottom
for {set index 1} {$index < 30} {incr index} {
    join_units $index [expr {$index % 2 ? 1 : -1}]
}
stub 5 down nc0 [unit_x 1] [expr {$ry - $pad_far}]
stub 5 down nm [unit_x 30] [expr {$ry - $pad_far}]

# PMOS margin string, units 31 to 54, both ends at the top
for {set index 31} {$index < 54} {incr index} {
    join_units $index [expr {$index % 2 ? -1 : 1}]
}
stub 6 up pm [unit_x 31] [expr {$ry + $pad_far}]
stub 6 up pc0 [unit_x 54] [expr {$ry + $pad_far}]

set band_top $ring_top
set y [expr {[channel_straps 6 [expr {$ring_top + $strap_clear}]] + $strap_clear}]
set well_bottom [expr {$y - 1.2}]

# PMOS bands in one NWell: the VBPC cascode copy and the park switch, then the mirror rows two a band
set channel 6
foreach names {{pcasc ploose} {pcopy psense} {pdiode pfeed}} {
    lassign [place_band $names $y $channel [expr {$channel + 1}]] top right
    lappend rights $right
    incr channel
    set y [channel_straps $channel [expr {$top + $strap_clear}]]
    if {$channel < 9} {set y [expr {$y + $strap_clear}]}
}

# Nets with terminals in more than one channel get a Metal2 trunk on the right
set right [expr {[tcl::mathfunc::max {*}$rights] + 0.62}]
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

# Draw the stubs down or up to their straps, after checking that no two nets' stubs touch
proc stub_span {item} {
    global strap_y
    lassign $item channel side net x y
    if {![info exists strap_y($channel,$net)]} {error "channel $channel has no strap for $net"}
    set ys $strap_y($channel,$net)
    if {$side eq "down"} {return [list [expr {$ys - 0.15}] [expr {$y + 0.1}]]}
    return [list [expr {$y - 0.1}] [expr {$ys + 0.15}]]
}
foreach item $stubs {
    lassign $item channel side net x
    lassign [stub_span $item] low high
    foreach other $stubs {
        lassign $other other_channel other_side other_net other_x
        if {$other_channel != $channel || $other_net eq $net || abs($other_x - $x) >= 0.42} continue
        lassign [stub_span $other] other_low other_high
        if {$other_low < $high + 0.21 && $low < $other_high + 0.21} {
            error "channel $channel: the stubs of $net and $other_net meet near x $x"
        }
    }
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    set ys $strap_y($channel,$net)
    rect via1 [expr {$x - $strap_half}] [expr {$ys - $strap_half}] [expr {$x + $strap_half}] [expr {$ys + $strap_half}]
}

# Tap strips along the bottom (VSS) and the top (VDD)
set ys $strap_y(0,VSS)
tap p 0 [expr {$ys - 0.15}] $right [expr {$ys + 0.15}]
tag VSS metal1 0.2 $ys
set top_strap $strap_y(9,VDD)
tap n 0 [expr {$top_strap - 0.15}] $block_right [expr {$top_strap + 0.15}]
tag VDD metal1 0.2 $top_strap

# Draw the straps, out to the VSS tap on the left, the VDD spine or a trunk on the right
foreach key [lsort -dictionary [array names reach]] {
    lassign [split $key ,] channel net
    if {$key in {0,VSS 9,VDD}} continue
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

# Tap strips under the supply straps of the inner channels
foreach {channel net} $taps {
    if {$channel in {0 9}} continue
    set ys $strap_y($channel,$net)
    if {$net eq "VSS"} {
        tap p 0.6 [expr {$ys - 0.15}] [expr {$right - 0.6}] [expr {$ys + 0.15}]
    } else {
        tap n 0.6 [expr {$ys - 0.15}] [expr {$right - 0.6}] [expr {$ys + 0.15}]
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
set vdd_low [tcl::mathfunc::min {*}[lmap channel {6 7 8} {set strap_y($channel,VDD)}]]
rect metal1 $spine_right [expr {$vdd_low - $strap_half}] $block_right $top_strap

# One NWell over the PMOS bands and the VDD tap
rect nwell -0.4 $well_bottom [expr {$block_right + 0.4}] [expr {$top_strap + 0.8}]

puts "casc_bias: writing casc_bias.gds and casc_bias.placement, [llength $placement] fingers in matched rows"
select top cell
gds write casc_bias.gds
set file [open casc_bias.placement w]
puts $file "# row index instance group half orient x_um y_um"
puts $file [join $placement \n]
close $file
quit -noprompt
