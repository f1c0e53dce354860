# dist: cascoded mirror array

# unit fingers (um)
set pmirror_w 14
set pmirror_l 3.5
set pcasc_w 10
set pcasc_l 1
set nmirror_w 8
set nmirror_l 8
set ncasc_w 5
set ncasc_l 1
set park_w 2
set park_l 0.5

# pitches and clearances (um)
set finger_gap 0.34
set track_pitch 0.7
set track_width 0.3
set line_width 0.38
set rail_width 0.6
set row_clear 0.8
set rail_clear 1.2

# mirror-symmetric order of the left half, centre last
set porder {S0 S1 S2 S3 C R}
set norder {S0 S1 S2 S3 R}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc paint_box {layer left bottom right top} {
    box values [snap $left]um [snap $bottom]um [snap $right]um [snap $top]um
    paint $layer
}

# Draw one finger with its drain label at the given point.
# The generator draws about its own origin, so the label is the anchor.
set cells [dict create]
proc device {kind w l side xc yc} {
    global cells
    set key "$kind $w $l $side"
    if {![dict exists $cells $key]} {
        set top [expr {$side eq "top"}]
        magic::gencell sg13g2::$kind scratch w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}]
        dict set cells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    set xd [snap [expr {$xc - $l / 2.0 - 0.19}]]
    getcell [dict get $cells $key] child label D parent ${xd}um [snap $yc]um
}

# Tracks are Metal2 lines that grow to every point joined to them
set tracks [dict create]
set uplinks {}
proc track {net y height xs} {
    global tracks
    dict set tracks $y [list $net $height $xs]
}

proc grow {y x} {
    global tracks
    lassign [dict get $tracks $y] net height xs
    lappend xs $x
    dict set tracks $y [list $net $height $xs]
}

# Join two heights at x with Metal3, with a Via2 at each end that lands on Metal2
proc link {x y1 y2 {vias {1 1}}} {
    global uplinks tracks
    lappend uplinks [list $x $y1 $y2 $vias]
    foreach y [list $y1 $y2] {
        if {[dict exists $tracks $y]} {grow $y $x}
    }
}

# Land a Via2 0.15 inside the end of a terminal strip, which stops 0.03 short
# of the channel edge. Gate pads are centred 0.22 beyond the channel edge.
proc strip_end {w yc direction} {
    return [expr {$yc + $direction * ($w / 2.0 - 0.18)}]
}

proc pad_centre {w yc side} {
    set direction [expr {$side eq "top" ? 1 : -1}]
    return [expr {$yc + $direction * ($w / 2.0 + 0.22)}]
}

proc toward {yc target} {
    return [expr {$target > $yc ? 1 : -1}]
}

# finger pitch and half width of a row
proc pitch {l} {
    return [expr {$l + 0.68 + $::finger_gap}]
}

proc reach {fingers l} {
    return [expr {([llength $fingers] - 1) / 2.0 * [pitch $l] + $l / 2.0 + 0.34}]
}

# Draw a row of fingers centred on x 0, each {drain gate source}.
# A finger off the row's gate net, such as a dummy, takes its gate contact on
# the far side and its own link, so the gate line passes under it.
proc row {kind w l side yc fingers targets gate_net} {
    set pitch [pitch $l]
    set first [expr {-([llength $fingers] - 1) / 2.0 * $pitch}]
    set index 0
    foreach nets $fingers {
        lassign $nets drain gate source
        set xc [expr {$first + $index * $pitch}]
        set xd [expr {$xc - $l / 2.0 - 0.19}]
        set xs [expr {$xc + $l / 2.0 + 0.19}]
        if {$gate ne $gate_net} {
            set far [expr {$side eq "top" ? "bottom" : "top"}]
            device $kind $w $l $far $xc $yc
            link $xc [pad_centre $w $yc $far] [dict get $targets $gate]
        } else {
            device $kind $w $l $side $xc $yc
        }
        foreach x [list $xd $xs] net [list $drain $source] {
            set target [dict get $targets $net]
            link $x [strip_end $w $yc [toward $yc $target]] $target
        }
        incr index
    }

    # gate line across every pad, clear of the terminal strips
    set reach_x [reach $fingers $l]
    if {$side eq "top"} {
        set y [expr {$yc + $w / 2.0 + 0.19 + $::line_width / 2.0}]
    } else {
        set y [expr {$yc - $w / 2.0 - 0.19 - $::line_width / 2.0}]
    }
    track $gate_net [snap $y] $::line_width [list -$reach_x $reach_x]
    return [snap $y]
}

# Stack a zone of tracks upward from start
proc zone {start step nets} {
    set heights [dict create]
    set y $start
    foreach net $nets {
        dict set heights $net [snap $y]
        track $net [snap $y] $::track_width {}
        set y [expr {$y + $step}]
    }
    return $heights
}

# Supply rail on a tap strip, Metal1 and Metal2 joined by Via1
proc rail {net y left right tap_left tap_right diffusion contact} {
    track $net $y $::rail_width [list $left $right]
    paint_box $diffusion $tap_left [expr {$y - 0.5}] $tap_right [expr {$y + 0.5}]
    paint_box $contact [expr {$tap_left + 0.2}] [expr {$y - 0.08}] [expr {$tap_right - 0.2}] [expr {$y + 0.08}]
    paint_box metal1 [expr {$tap_left + 0.1}] [expr {$y - 0.3}] [expr {$tap_right - 0.1}] [expr {$y + 0.3}]
    for {set x [expr {$tap_left + 0.5}]} {$x < $tap_right - 0.5} {set x [expr {$x + 1.0}]} {
        paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Label a net on metal, as a port unless told otherwise
proc port_label {net layer x y {port 1}} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Draw a park switch with its drain and source dropped to the given heights
proc park {kind x y drain_target source_target gate_net} {
    device $kind $::park_w $::park_l top $x $y
    set bottom [strip_end $::park_w $y -1]
    link [expr {$x - $::park_l / 2.0 - 0.19}] $bottom $drain_target
    link [expr {$x + $::park_l / 2.0 + 0.19}] $bottom $source_target
    set pad [pad_centre $::park_w $y top]
    paint_box metal2 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$pad + 0.6}]
    port_label $gate_net metal2 $x [expr {$pad + 0.45}]
}

# Mirror the left half of a group order into the row, with its end dummies
proc mirror_row {order copies left_nets right_nets dummy} {
    set half {}
    foreach group $order {
        for {set copy 0} {$copy < $copies} {incr copy} {lappend half $group}
    }
    set fingers [list $dummy]
    foreach group $half {lappend fingers [dict get $left_nets $group]}
    foreach group [lreverse $half] {lappend fingers [dict get $right_nets $group]}
    lappend fingers $dummy
    return $fingers
}

cellname create dist
load dist
box values 0 0 0 0

# nets of each group
set pdrain [dict create S0 ISRC0 S1 ISRC1 S2 ISRC2 S3 ISRC3 R VBP C VBN]
set ptop [dict create S0 ps0 S1 ps1 S2 ps2 S3 ps3 R pr C pc]
set ndrain [dict create S0 ISNK0 S1 ISNK1 S2 ISNK2 S3 ISNK3 R VBN]
set ntop [dict create S0 ns0 S1 ns1 S2 ns2 S3 ns3 R nr]
foreach name {pa pb pcas na nb ncas} {
    set $name [dict create]
}
dict for {group net} $ptop {
    dict set pa $group [list $net VBP ${net}m]
    dict set pb $group [list ${net}m VBP VDD]
    dict set pcas $group [list [dict get $pdrain $group] VBPC $net]
}
dict for {group net} $ntop {
    dict set na $group [list $net VBN ${net}m]
    dict set nb $group [list ${net}m VBN VSS]
    dict set ncas $group [list [dict get $ndrain $group] VBNC $net]
}
set ptops [lmap group $porder {dict get $ptop $group}]
set ntops [lmap group $norder {dict get $ntop $group}]
set pmids [lmap net $ptops {string cat $net m}]
set nmids [lmap net $ntops {string cat $net m}]

# rows and their half widths
set pcasc_row [mirror_row $porder 2 $pcas $pcas {VDD VDD VDD}]
set pmirror_row [mirror_row $porder 1 $pa $pb {VDD VDD VDD}]
set nmirror_row [mirror_row $norder 1 $na $nb {VSS VSS VSS}]
set ncasc_row [mirror_row $norder 1 $ncas $ncas {VSS VSS VSS}]
set pcasc_reach [reach $pcasc_row $pcasc_l]
set pmirror_reach [reach $pmirror_row $pmirror_l]
set nmirror_reach [reach $nmirror_row $nmirror_l]
set ncasc_reach [reach $ncasc_row $ncasc_l]

# side columns
set half_width [snap [expr {$nmirror_reach + 1.0}]]
set x_vbp [snap [expr {-$pmirror_reach - 2.0}]]
set x_ppark [expr {$x_vbp - 3.5}]
set well_left [expr {$x_ppark - 2.5}]
set well_right [expr {$pmirror_reach + 2.0}]
set x_npark [snap [expr {-$ncasc_reach - 5.0}]]

# heights, bottom up
set y_pads 0.5
set y_vss_low 2.0
set nout [zone [expr {$y_vss_low + $rail_clear}] $track_pitch {VBN ISNK3 ISNK2 ISNK1 ISNK0}]
set y_ncasc [expr {[dict get $nout ISNK0] + $row_clear + $ncasc_w / 2.0}]
set y_nline [expr {$y_ncasc + $ncasc_w / 2.0 + 0.19 + $line_width}]
set nlow [zone [expr {$y_nline + 0.4 + $track_width / 2.0}] $track_pitch $ntops]
set nhigh [zone [expr {[dict get $nlow nr] + $track_pitch}] $track_pitch $ntops]
set y_nmirror [expr {[dict get $nhigh nr] + $row_clear + $nmirror_w / 2.0}]
set y_nline [expr {$y_nmirror + $nmirror_w / 2.0 + 0.19 + $line_width}]
set nmid [zone [expr {$y_nline + 0.4 + $track_width / 2.0}] $track_pitch $nmids]
set y_vss_high [snap [expr {[dict get $nmid nrm] + $rail_clear}]]
set y_well [expr {$y_vss_high + 1.85}]
set y_vdd_low [snap [expr {$y_well + 1.2}]]
set pmid [zone [expr {$y_vdd_low + $rail_clear}] $track_pitch [lreverse $pmids]]
set y_pline [expr {[dict get $pmid ps0m] + 0.15 + 0.4 + $line_width}]
set y_pmirror [expr {$y_pline + 0.19 + $pmirror_w / 2.0}]
set plow [zone [expr {$y_pmirror + $pmirror_w / 2.0 + $row_clear}] $track_pitch $ptops]
set phigh [zone [expr {[dict get $plow pr] + $track_pitch}] $track_pitch $ptops]
set y_pline [expr {[dict get $phigh pr] + 0.15 + 0.4 + $line_width}]
set y_pcasc [expr {$y_pline + 0.19 + $pcasc_w / 2.0}]
set pout [zone [expr {$y_pcasc + $pcasc_w / 2.0 + $row_clear}] $track_pitch {ISRC0 ISRC1 ISRC2 ISRC3 VBN VBP}]
set y_vdd_high [snap [expr {[dict get $pout VBP] + $rail_clear}]]
set y_top [expr {$y_vdd_high + 2.2}]

# supply rails on their tap strips
rail VSS $y_vss_low -$half_width $half_width -$half_width $half_width hvpsd hvpsc
rail VSS $y_vss_high -$half_width $half_width -$half_width $half_width hvpsd hvpsc
paint_box nwell $well_left $y_well $well_right [expr {$y_vdd_high + 1.2}]
rail VDD $y_vdd_low -$half_width $half_width [expr {$well_left + 1}] [expr {$well_right - 1}] hvnsd hvnsc
rail VDD $y_vdd_high -$half_width $half_width [expr {$well_left + 1}] [expr {$well_right - 1}] hvnsd hvnsc

# PMOS cascodes
puts "dist: drawing the four rows"
set targets [dict merge $pout $phigh [dict create VDD $y_vdd_high]]
set line_vbpc [row sg13_hv_pmos $pcasc_w $pcasc_l bottom $y_pcasc $pcasc_row $targets VBPC]

# PMOS mirror
set targets [dict merge $plow $pmid [dict create VDD $y_vdd_low]]
set line_vbp [row sg13_hv_pmos $pmirror_w $pmirror_l bottom $y_pmirror $pmirror_row $targets VBP]

# NMOS mirror
set targets [dict merge $nhigh $nmid [dict create VSS $y_vss_high]]
set line_vbn [row sg13_hv_nmos $nmirror_w $nmirror_l top $y_nmirror $nmirror_row $targets VBN]

# NMOS cascodes
set targets [dict merge $nlow $nout [dict create VSS $y_vss_low]]
set line_vbnc [row sg13_hv_nmos $ncasc_w $ncasc_l top $y_ncasc $ncasc_row $targets VBNC]

# cascode sources to mirror drains, right of the cascode rows
set x [snap [expr {$pcasc_reach + 1.0}]]
foreach net $ptops {
    link $x [dict get $phigh $net] [dict get $plow $net]
    set x [expr {$x + $track_pitch}]
}
set x [snap [expr {$ncasc_reach + 1.0}]]
foreach net $ntops {
    link $x [dict get $nhigh $net] [dict get $nlow $net]
    set x [expr {$x + $track_pitch}]
}

# VBP from the reference cascode to its gate line, VBN through both halves.
# VBN crosses the NMOS mirror over the middle of a finger, where no link runs.
link $x_vbp [dict get $pout VBP] $line_vbp
set x_vbn [expr {([llength $nmirror_row] / 2 - 1.5) * [pitch $nmirror_l]}]
link $x_vbn [dict get $pout VBN] $line_vbn
link $x_vbn $line_vbn [dict get $nout VBN]

# rails joined at both ends
foreach x [list [expr {-$half_width + 1}] [expr {$half_width - 1}]] {
    link $x $y_vss_low $y_vss_high
    link $x $y_vdd_low $y_vdd_high
}

# park switches
puts "dist: park switches and pads"
park sg13_hv_pmos $x_ppark [expr {$y_pmirror - 3.0}] $line_vbp $y_vdd_low EN_H
park sg13_hv_nmos $x_npark $y_ncasc [dict get $nout VBN] $y_vss_low ENB_H

# output pads over the middle cascode fingers
set pad_pitch [pitch $pcasc_l]
foreach net {ISRC0 ISRC1 ISRC2 ISRC3} offset {-1.5 -0.5 0.5 1.5} {
    set x [expr {$offset * $pad_pitch}]
    link $x [dict get $pout $net] [expr {$y_top - 0.5}] {1 0}
    paint_box metal3 [expr {$x - 0.5}] [expr {$y_top - 1}] [expr {$x + 0.5}] $y_top
    port_label $net metal3 $x [expr {$y_top - 0.5}]
}
set pad_pitch [pitch $ncasc_l]
foreach net {ISNK0 ISNK1 ISNK2 ISNK3} offset {-1.5 -0.5 0.5 1.5} {
    set x [expr {$offset * $pad_pitch}]
    link $x [dict get $nout $net] $y_pads {1 0}
    paint_box metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1
    port_label $net metal3 $x $y_pads
}

# Metal2 tracks, then the Metal3 links over them, then the vias
puts "dist: [dict size $tracks] tracks, [llength $uplinks] links"
dict for {y entry} $tracks {
    lassign $entry net height xs
    set xs [lsort -real $xs]
    paint_box metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $height / 2.0}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $height / 2.0}]
}
foreach entry $uplinks {
    lassign $entry x y1 y2
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    paint_box metal3 [expr {$x - 0.1}] [expr {$low - 0.15}] [expr {$x + 0.1}] [expr {$high + 0.15}]
}
foreach entry $uplinks {
    lassign $entry x y1 y2 vias
    foreach y [list $y1 $y2] via $vias {
        if {!$via} continue
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# every track named, the gate lines and rails as ports
set ports {VBP VBN VBPC VBNC VDD VSS}
set named {}
dict for {y entry} $tracks {
    lassign $entry net height xs
    if {$net in $named} continue
    lappend named $net
    set x [expr {[lindex [lsort -real $xs] 0] - 0.1}]
    port_label $net metal2 $x $y [expr {$net in $ports}]
}

select top cell
puts "dist: writing dist.gds"
gds write dist
quit -noprompt
