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
    KD    {1 1}
    KP    {1 2}
    OFF   {2 0.5}
    CAPN  {3 10}
    CAPP  {7 10}
}
set res_w 0.5
set res_l 7.35

# Grid (um)
set finger_gap 0.42
set row_gap 1.9
set strap_pitch 0.6
set strap_half 0.13
set strap_clear 0.5
set trunk_pitch 0.6
set rows_left 1.2
set loose_gap 6

# Rows whose drains follow the other rail than their dummies get this much more room
# between each end dummy and the next finger
set end_gap 1.5
set end_gapped {nsense nfeed pfeed psense}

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
set row(ndiode) [matched nmos NS VSS {XDND1 XDND2} [pair XMNDA XMNDB nmos NS psn psn ndm VSS ndiode]]
set row(nsense) [matched nmos NS VSS {XDNS1 XDNS2} [pair XMNSA XMNSB nmos NS nsp VBN nsm VSS nsense]]
set row(nfeed) [matched nmos NS VSS {XDNF1 XDNF2} [pair XMNFA XMNFB nmos NS VBPC psn nfm VSS nfeed]]
set row(nloose) {
    {XMSUK nmos KP VSS KICK VBPC 1 - -}
    {XMOFFP nmos OFF VBPC ENB_H VSS 0 - -}
}
set row(ncasc) [matched nmos CASC VSS {XDN2C1 XDN2C2} [list {XMN2C nmos CASC VBNC VBNC nc0 0 ncasc -}]]
set row(ncap) {
    {XMCN nmos CAPN VSS VBNC VSS 0 - -}
}
set row(kickloose) {
    {XMNKD nmos KD nm nm nk 0 - -}
    {XMNK nmos KN nk KICK VSS 0 - -}
}
set row(pfeed) [matched pmos PS VDD {XDPF1 XDPF2} [pair XMPFA XMPFB pmos PS VBNC nsp pfm VDD pfeed]]
set row(psense) [matched pmos PS VDD {XDPS1 XDPS2} [pair XMPSA XMPSB pmos PS psn VBP psm VDD psense]]
set row(ploose) {
    {XMOFFN pmos OFF VBNC EN_H VDD 0 - -}
}
set row(pcasc) [matched pmos CASC VDD {XDP2C1 XDP2C2} [list {XMP2C pmos CASC VBPC VBPC pc0 0 pcasc -}]]
set row(pcap) {
    {XMCP pmos CAPP VDD VBPC VDD 0 - -}
    {XMCP pmos CAPP VDD VBPC VDD 0 - -}
}
set row(pcopy) [matched pmos PC VDD {XDPC1 XDPC2} [pair XMP1CA XMP1CB pmos PC pm VBP pmm VDD pcopy]]
set row(pdiode) [matched pmos PS VDD {XDPD1 XDPD2} [pair XMPDA XMPDB pmos PS nsp nsp pdm VDD pdiode]]

# Channels between the bands, bottom up: gate nets of the band below, then
# terminal nets of the band above. A supply in a channel's taps list is drawn on
# a tap strip, so that every device stays near a substrate or well tie.
# A strap that follows VDD never faces one that follows VSS: supply straps stand between
# them. A supply strap with no terminal is a guard across the channel, and a second one
# takes a suffix (VDD/2). The top strap faces the gate ends of the band above, so it is a
# supply or a net of the same kind as those gates.
set channels {
    {{} {VSS nm nmm}}
    {{VBN} {VSS psn ndm}}
    {{psn} {nsm VSS/2 VDD nsp VDD/2 VSS}}
    {{VBN} {nfm VSS/2 VDD VBPC VDD/2 VSS}}
    {{psn KICK ENB_H} {VSS nk nm nc0 VBNC}}
    {{VBNC KICK} {nc0 nm}}
    {{} {VBNC psn VSS VDD pfm psm}}
    {{nsp VBP EN_H} {VDD VBPC pc0 pm pmm}}
    {{VBPC VBP} {pdm VDD nsp pc0 pm}}
    {{nsp} {VDD}}
}
set taps {0 VSS 4 VSS 7 VDD 9 VDD}

# Trunks on the right, left to right: the nets that follow VSS, a VSS and a VDD guard, the
# nets that follow VDD and one more VDD guard beside the VDD spine
set trunks_vss {VBN KICK nm nc0 psn VBNC}
set trunks_vdd {VBPC nsp VBP pm pc0 EN_H}

set ports {VBP VBN VBPC VBNC KICK EN_H ENB_H VDD VSS}
set inner {nm nk nmm nc0 nsp nsm psn ndm nfm pm pmm pc0 psm pdm pfm}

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
        if {$name in $::end_gapped && $index in [list 1 [expr {[llength $row($name)] - 1}]]} {
            set x [expr {$x + $::end_gap}]
        }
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

# NMOS bands: the VBNC column's mirror rows, the VBPC feed and its switches, then the
# VBNC cascode copy, its capacitor and the kick switch
set channel 0
foreach names {ncopy ndiode nsense {nfeed nloose} {ncasc ncap kickloose}} {
    lassign [place_band $names $y $channel [expr {$channel + 1}]] top right
    lappend rights $right
    incr channel
    set y [expr {[channel_straps $channel [expr {$top + $strap_clear}]] + $strap_clear}]
}

# Draw a margin resistor array of units units with its guard ring's Activ at x, y,
# return {ring_left ring_bottom ring_right ring_top}.
# Both end units are dummies, shorted to the guard ring as in the schematic.
set unit_pitch [expr {$res_w + 0.48}]
set pad_near [expr {$res_l / 2.0 + 0.055}]
set pad_far [expr {$res_l / 2.0 + 0.425}]
proc res_array {name units x y well} {
    global res_w res_l array_centre
    box values 0 0 0 0
    box position [snap $x]um [snap $y]um
    magic::gencell sg13g2::rppd $name w $res_w l $res_l nx $units bar 0 guard 1 n_guard $well
    select cell $name
    set ring [box values]
    select clear
    lassign $ring ring_left ring_bottom ring_right ring_top
    set array_centre($name) [list [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] $units]

    foreach index [list 0 [expr {$units - 1}]] {
        set ux [unit_x $name $index]
        set edge [expr {$index == 0 ? $ring_left + 0.2 : $ring_right - 0.2}]
        set ry [unit_y $name 0]
        foreach side {1 -1} {
            set y1 [expr {$ry + $side * ($res_l / 2.0 + 0.095)}]
            set y2 [expr {$ry + $side * ($res_l / 2.0 + 0.385)}]
            rect metal1 [expr {min($ux, $edge)}] [expr {min($y1, $y2)}] [expr {max($ux, $edge)}] [expr {max($y1, $y2)}]

            # A lone pad is under the Metal2 area rule, so widen it toward the body
            set y1 [expr {$ry + $side * ($res_l / 2.0 - 0.05)}]
            set y2 [expr {$ry + $side * $::pad_far}]
            rect metal2 [expr {$ux - 0.18}] [expr {min($y1, $y2)}] [expr {$ux + 0.18}] [expr {max($y1, $y2)}]
        }
    }
    return $ring
}

proc unit_x {name index} {
    global array_centre unit_pitch
    lassign $array_centre($name) rx ry units
    return [expr {$rx + ($index - ($units - 1) / 2.0) * $unit_pitch}]
}

# Height of a unit's pad row on top (1) or bottom (-1), or of the array's centre (0)
proc unit_y {name side} {
    global array_centre pad_far
    lassign $array_centre($name) rx ry units
    return [expr {$ry + $side * $pad_far}]
}

# Join pads of neighbouring units, on top (1) or bottom (-1)
proc join_units {name first side} {
    global pad_near pad_far
    set ry [unit_y $name 0]
    set y1 [expr {$ry + $side * $pad_near}]
    set y2 [expr {$ry + $side * $pad_far}]
    rect metal2 [expr {[unit_x $name $first] - 0.18}] [expr {min($y1, $y2)}] [expr {[unit_x $name [expr {$first + 1}]] + 0.18}] [expr {max($y1, $y2)}]
}

# Join units 1 to count of an array in series, both ends at the bottom
proc string_units {name count} {
    for {set index 1} {$index < $count} {incr index} {
        join_units $name $index [expr {$index % 2 ? 1 : -1}]
    }
}

# NMOS margin string on the substrate, 30 units between two dummies, both ends down to channel 5
lassign [res_array RN 32 $rows_left $y 0] ring_left ring_bottom ring_right ring_top
lappend rights $ring_right
string_units RN 30
stub 5 down nc0 [unit_x RN 1] [unit_y RN -1]
stub 5 down nm [unit_x RN 30] [unit_y RN -1]
set n_ring_left $ring_left
set n_ring_y [unit_y RN 0]
set band_top $ring_top

# The NWell starts between the VSS and the VDD strap of channel 6, so that VBNC and psn
# lie over the substrate and the PMOS drain nets over the well.
set y [expr {[channel_straps 6 [expr {$ring_top + $strap_clear}]] + $strap_clear}]
set well_bottom [expr {$strap_y(6,VDD) - $strap_pitch / 2.0}]

# PMOS bands in one NWell: the feeds of VBNC and psn with the VBNC park switch, the VBPC
# cascode copy with its capacitor and the M1 copy, then the nsp diode beside the PMOS margin string
set channel 6
foreach names {{pfeed psense ploose} {pcasc pcap pcopy} pdiode} {
    lassign [place_band $names $y $channel [expr {$channel + 1}]] top right
    lappend rights $right
    incr channel
    if {$channel < 9} {set y [expr {[channel_straps $channel [expr {$top + $strap_clear}]] + $strap_clear}]}
}

# PMOS margin string in the well, its body on VDD, 24 units between two dummies, both ends
# down to channel 8
lassign [res_array RP 26 [expr {$right + $row_gap}] $y 1] ring_left ring_bottom ring_right ring_top
lappend rights $ring_right
string_units RP 24
stub 8 down pc0 [unit_x RP 1] [unit_y RP -1]
stub 8 down pm [unit_x RP 24] [unit_y RP -1]
set p_ring_right $ring_right
set p_ring_y [unit_y RP 0]
if {$ring_top > $top} {set top $ring_top}
channel_straps 9 [expr {$top + $strap_clear}]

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
foreach net $trunks {
    if {$net ni [concat $trunks_vss $trunks_vdd]} {error "trunk $net is in neither trunk group"}
}
set order {}
foreach net $trunks_vss {if {$net in $trunks} {lappend order $net}}
lappend order VSS VDD
foreach net $trunks_vdd {if {$net in $trunks} {lappend order $net}}
lappend order VDD
set index 0
foreach net $order {
    set x [expr {$right + 0.5 + $index * $trunk_pitch}]
    lappend trunk_xs($net) $x
    incr index
}
set spine_right [expr {$right + 0.5 + $index * $trunk_pitch}]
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

# Draw the straps, out to the VSS tap on the left, the VDD spine or a trunk on the right.
# Every supply strap also lands on its guard trunks.
proc via_at {x y} {
    rect via1 [expr {$x - $::strap_half}] [expr {$y - $::strap_half}] [expr {$x + $::strap_half}] [expr {$y + $::strap_half}]
}
foreach key [lsort -dictionary [array names strap_y]] {
    lassign [split $key ,] channel net
    set net [lindex [split $net /] 0]
    set ys $strap_y($key)
    if {[info exists reach($key)]} {
        set xs $reach($key)
    } else {
        set xs [concat {*}[lmap other [array names reach $channel,*] {set reach($other)}]]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq "VSS"} {
        set x1 0
        set x2 [expr {$trunk_xs(VSS) + 0.3}]
    }
    if {$net eq "VDD"} {set x2 $block_right}
    if {[info exists trunk_xs($net)]} {
        foreach x $trunk_xs($net) {
            via_at $x $ys
            lappend trunk_ys($net) $ys
        }
        if {$net ni {VSS VDD}} {set x2 [expr {$trunk_xs($net) + 0.3}]}
    }
    if {$key in {0,VSS 9,VDD}} {
        if {$key eq "0,VSS"} {rect metal1 $right [expr {$ys - $strap_half}] $x2 [expr {$ys + $strap_half}]}
        continue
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

# Draw the trunks, the VSS guard up past the nets that follow VSS and the VDD guards down
# past the nets that follow VDD
set vss_ys {}
set vdd_ys {}
foreach net $trunks {
    if {$net in $trunks_vss} {lappend vss_ys {*}$trunk_ys($net)} else {lappend vdd_ys {*}$trunk_ys($net)}
}
set vss_top [tcl::mathfunc::max {*}$vss_ys]
set vdd_bottom [tcl::mathfunc::min {*}$vdd_ys]
foreach net $order {
    foreach x $trunk_xs($net) {
        set ys $trunk_ys($net)
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net eq "VSS"} {set high [expr {max($high, $vss_top)}]}
        if {$net eq "VDD"} {set low [expr {min($low, $vdd_bottom)}]}
        rect metal2 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
    }
}

# VSS tap up the left side, tied to the NMOS array's guard ring
tap p 0 0 0.3 [expr {$band_top - 0.2}]
rect metal1 0 [expr {$n_ring_y - 0.15}] [expr {$n_ring_left + 0.2}] [expr {$n_ring_y + 0.15}]

# PMOS array's guard ring out to the VDD spine
rect metal1 [expr {$p_ring_right - 0.2}] [expr {$p_ring_y - 0.15}] $block_right [expr {$p_ring_y + 0.15}]

# VDD spine on the right, down to the lowest VDD strap
set vdd_low [tcl::mathfunc::min {*}[lmap key [array names strap_y *,VDD*] {set strap_y($key)}]]
rect metal1 $spine_right [expr {$vdd_low - $strap_half}] $block_right $top_strap

# One NWell over the PMOS bands and the VDD tap, reaching down under the trunks that follow
# VDD and in a narrow strip under their straps in the NMOS channels, so that their area
# capacitance goes to VDD while the gates of the NMOS rows stay clear of the well
rect nwell -0.4 $well_bottom [expr {$block_right + 0.4}] [expr {$top_strap + 0.8}]
set nw_left [expr {([lindex $trunk_xs(VSS) 0] + [lindex $trunk_xs(VDD) 0]) / 2.0}]
rect nwell $nw_left [expr {$strap_y(2,nsp) - 0.31}] [expr {$block_right + 0.4}] $well_bottom
foreach channel {2 3} {
    set xs [concat {*}[lmap key [array names reach $channel,*] {set reach($key)}]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set net [lindex [dict get {2 nsp 3 VBPC} $channel]]
    rect nwell $x1 [expr {$strap_y($channel,$net) - 0.31}] $nw_left [expr {$strap_y($channel,$net) + 0.31}]
}

puts "casc_bias: writing casc_bias.gds and casc_bias.placement, [llength $placement] fingers in matched rows"
select top cell
gds write casc_bias.gds
set file [open casc_bias.placement w]
puts $file "# row index instance group half orient x_um y_um"
puts $file [join $placement \n]
close $file
quit -noprompt
