# dist: cascoded mirror array

# unit fingers (um)
# Each half of a series mirror device is two parallel fingers of half its width,
# so that both fingers can sit at mirror positions about the row's centre.
set pmirror_w 7
set pmirror_l 3.5
set pcasc_w 5
set pcasc_l 1
set copy_w 4
set copy_l 0.5
set nmirror_w 4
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
# The PMOS copy's cascode XMP2C is drawn apart from the cascode row, at the row's right.
set porder {S0 S1 S2 S3 C R}
set pcasc_order {S0 S1 S2 S3 R}
set norder {S0 S1 S2 S3 R}

# Remove the old placement first, so that a failed run leaves none beside an old GDS
file delete dist.placement
set placement {}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc paint_box {layer left bottom right top} {
    box values [snap $left]um [snap $bottom]um [snap $right]um [snap $top]um
    paint $layer
}

# Draw one finger with its drain label at the given point, with any more generator settings.
# The generator draws about its own origin, so the label is the anchor.
set cells [dict create]
proc device {kind w l side xc yc args} {
    global cells
    set key "$kind $w $l $side $args"
    if {![dict exists $cells $key]} {
        set top [expr {$side eq "top"}]
        magic::gencell sg13g2::$kind scratch w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] {*}$args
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
    if {[dict exists $tracks $y]} {error "tracks [lindex [dict get $tracks $y] 0] and $net share the height $y"}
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

# centre of a row whose gate line is centred at the given height
proc row_centre {line w side} {
    set direction [expr {$side eq "top" ? -1 : 1}]
    return [expr {$line + $direction * ($::line_width / 2.0 + 0.19 + $w / 2.0)}]
}

# Draw a row of fingers centred on x 0, each {drain gate source instance group half},
# drain on the left, and add its fingers to the placement.
# A finger off the row's gate net, such as a dummy, takes its gate contact on
# the far side and its own link, so the gate line passes under it.
proc row {name kind w l side yc fingers targets gate_net} {
    global placement
    set pitch [pitch $l]
    set first [expr {-([llength $fingers] - 1) / 2.0 * $pitch}]
    set index 0
    foreach finger $fingers {
        lassign $finger drain gate source instance group half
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
        lappend placement [format "%s %d %s %s %s ds %.3f %.3f" $name $index $instance $group $half [snap $xc] [snap $yc]]
        incr index
    }

    # gate line across every pad, clear of the terminal strips
    set reach_x [reach $fingers $l]
    set direction [expr {$side eq "top" ? 1 : -1}]
    set y [snap [expr {$yc + $direction * ($w / 2.0 + 0.19 + $::line_width / 2.0)}]]
    track $gate_net $y $::line_width [list -$reach_x $reach_x]
    return $y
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
    link [expr {$x - $::park_l / 2.0 - 0.19}] [strip_end $::park_w $y [toward $y $drain_target]] $drain_target
    link [expr {$x + $::park_l / 2.0 + 0.19}] [strip_end $::park_w $y [toward $y $source_target]] $source_target
    set pad [pad_centre $::park_w $y top]
    paint_box metal2 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$pad + 0.6}]
    port_label $gate_net metal2 $x [expr {$pad + 0.45}]
}

# Mirror the left half of a group order into the row, between its end dummies
proc mirror_row {order fingers dummies} {
    set half [lmap group $order {dict get $fingers $group}]
    return [list [lindex $dummies 0] {*}$half {*}[lreverse $half] [lindex $dummies 1]]
}

# Give every edge of a top-gated row's gate net a VDD neighbour on its own plane.
# Magic puts the fringe that reaches past its 8 um side halo on the substrate unless a conductor
# on the same plane faces the edge within the halo. The NWell and lower plates do not stop it.
proc shield_row {fingers l w yc rail_y left right {pad_clear 0.65}} {
    set last [expr {([llength $fingers] - 1) / 2.0 * [pitch $l]}]
    set first [expr {-$last}]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]

    # band on the rail, clear of the far-side gate pads (M2.e)
    foreach layer {metal1 metal2} {
        paint_box $layer $left [expr {$rail_y + 0.3}] $right [expr {$bottom - $pad_clear}]
    }

    # poly guards past both ends of the gates, Metal1 guard past the pads
    set poly_left [expr {$first - $l / 2.0}]
    set poly_right [expr {$last + $l / 2.0}]
    paint_box poly $poly_left [expr {$top + 0.62}] $poly_right [expr {$top + 0.92}]
    paint_box poly $poly_left [expr {$bottom - 0.92}] $poly_right [expr {$bottom - 0.62}]
    paint_box metal1 [expr {$poly_left - 0.34}] [expr {$top + 0.575}] [expr {$poly_right + 0.34}] [expr {$top + 0.875}]

    # tie the guards to the end dummies' gates and outer strips
    foreach xc [list $first $last] side {-1 1} {
        paint_box poly [expr {$xc - $l / 2.0}] [expr {$top + 0.1}] [expr {$xc + $l / 2.0}] [expr {$top + 0.62}]
        paint_box poly [expr {$xc - $l / 2.0}] [expr {$bottom - 0.62}] [expr {$xc + $l / 2.0}] [expr {$bottom - 0.3}]
        set inner [expr {$xc + $side * ($l / 2.0 + 0.04)}]
        set outer [expr {$xc + $side * ($l / 2.0 + 0.34)}]
        paint_box metal1 [expr {min($inner, $outer)}] [expr {$top - 0.2}] [expr {max($inner, $outer)}] [expr {$top + 0.6}]
    }
}

cellname create dist
load dist
box values 0 0 0 0

# nets of each group; the PMOS reference alone has its gates on VBP
set pdrain [dict create S0 ISRC0 S1 ISRC1 S2 ISRC2 S3 ISRC3 R VBP C VBN]
set ptop [dict create S0 ps0 S1 ps1 S2 ps2 S3 ps3 R pr C pc]
set ndrain [dict create S0 ISNK0 S1 ISNK1 S2 ISNK2 S3 ISNK3 R VBN]
set ntop [dict create S0 ns0 S1 ns1 S2 ns2 S3 ns3 R nr]
foreach name {pa pb pcas na nb ncas} {
    set $name [dict create]
}
dict for {group net} $ptop {
    set gate [expr {$group eq "R" ? "VBP" : "VBPF"}]
    dict set pa $group [list $net $gate ${net}m XMP1${group}A $group A]
    dict set pb $group [list ${net}m $gate VDD XMP1${group}B $group B]
    dict set pcas $group [list [dict get $pdrain $group] VBPC $net XMP2$group $group -]
}
dict for {group net} $ntop {
    dict set na $group [list $net VBN ${net}m XMN1${group}A $group A]
    dict set nb $group [list ${net}m VBN VSS XMN1${group}B $group B]
    dict set ncas $group [list [dict get $ndrain $group] VBNC $net XMN2$group $group -]
}
set ptops [lmap group $porder {dict get $ptop $group}]
set ntops [lmap group $norder {dict get $ntop $group}]
set pmids [lmap net $ptops {string cat $net m}]
set nmids [lmap net $ntops {string cat $net m}]

# end dummies, tied to the row's rail
proc dummies {net args} {
    return [lmap instance $args {list $net $net $net $instance dummy -}]
}

# rows and their half widths
set pcasc_row [mirror_row $pcasc_order $pcas [dummies VDD XMP2D0 XMP2D1]]
set pmirror_a_row [mirror_row $porder $pa [dummies VDD XMPD0 XMPD1]]
set pmirror_b_row [mirror_row $porder $pb [dummies VDD XMPD2 XMPD3]]
set nmirror_a_row [mirror_row $norder $na [dummies VSS XMND0 XMND1]]
set nmirror_b_row [mirror_row $norder $nb [dummies VSS XMND2 XMND3]]
set ncasc_row [mirror_row $norder $ncas [dummies VSS XMN2D0 XMN2D1]]
set pcasc_reach [reach $pcasc_row $pcasc_l]
set pmirror_reach [reach $pmirror_a_row $pmirror_l]
set nmirror_reach [reach $nmirror_a_row $nmirror_l]
set ncasc_reach [reach $ncasc_row $ncasc_l]

# side columns
# VBN comes down past the right end dummies of the NMOS mirror, over no channel, between two
# VSS guard columns that keep it off the VDD rail joins further out.
set guard_offset 0.7
set x_vbn [snap [expr {$nmirror_reach + 1.5}]]
set half_width [snap [expr {$nmirror_reach + 4.2}]]
set x_vbpf [snap [expr {$pmirror_reach + 1.0}]]
set x_vbp [snap [expr {-$pmirror_reach - 2.0}]]
set x_ppark [expr {$x_vbp - 3.5}]
set well_left [expr {$x_ppark - 2.5}]
set well_right [expr {$pmirror_reach + 3.0}]
set x_npark [snap [expr {$ncasc_reach + 5.0}]]

# The PMOS links from cascode sources to mirror drains keep a pitch more to the right of the
# cascode row, clear of the A halves' strip links. XMP2C stands right of them in a well of
# its own, and the top of the common well stops short of it, so that VBN's link and run
# leave the well.
set x_plinks [snap [expr {$pcasc_reach + [pitch $pcasc_l] + 1.0}]]
set x_copy [snap [expr {$x_plinks + [llength $ptops] * $track_pitch + 0.6 + $copy_l / 2.0}]]
set x_notch [snap [expr {$x_copy - 1.0}]]

# heights, bottom up: NMOS cascodes, the A and B halves of the NMOS mirror
set y_pads 0.5
set y_vss_low 2.0
set nout [zone [expr {$y_vss_low + $rail_clear}] $track_pitch {ISNK3 ISNK2 ISNK1 ISNK0 VSS VBN}]
set y_ncasc [expr {[dict get $nout VBN] + $row_clear + $ncasc_w / 2.0}]
set y_nline [expr {$y_ncasc + $ncasc_w / 2.0 + 0.19 + $line_width}]
set nlow [zone [expr {$y_nline + 0.4 + $track_width / 2.0}] $track_pitch $ntops]
set nhigh [zone [expr {[dict get $nlow nr] + $track_pitch}] $track_pitch $ntops]
set y_nmirror_a [expr {[dict get $nhigh nr] + $row_clear + $nmirror_w / 2.0}]
set y_nline [expr {$y_nmirror_a + $nmirror_w / 2.0 + 0.19 + $line_width}]
set nmid [zone [expr {$y_nline + 0.4 + $track_width / 2.0}] $track_pitch $nmids]
set y_nmirror_b [expr {[dict get $nmid nrm] + $row_clear + $nmirror_w / 2.0}]
set y_nline [expr {$y_nmirror_b + $nmirror_w / 2.0 + 0.19 + $line_width}]
set y_vss_high [snap [expr {$y_nline + $rail_clear}]]

# then the B and A halves of the PMOS mirror, each on a tap with its gate line above it, and the PMOS cascodes.
# A tap between the halves keeps the A fingers within LU.a of a well tie.
# A VDD track runs first above each VBPF line, and VBP last in the midpoint zone.
set y_well [expr {$y_vss_high + 1.85}]
set y_vdd_low [snap [expr {$y_well + 1.2}]]
# VBP runs under the B halves, to reach the reference's far-side gate pads past the end dummies
set y_pmirror_b [expr {$y_vdd_low + $rail_clear + 1.2 + $pmirror_w / 2.0}]
set y_vbp_low [snap [expr {$y_pmirror_b - $pmirror_w / 2.0 - 0.82}]]
track VBP $y_vbp_low $track_width {}

set y_pline [expr {$y_pmirror_b + $pmirror_w / 2.0 + 0.19 + $line_width}]
set pmid [zone [expr {$y_pline + 0.4 + $track_width / 2.0}] $track_pitch [list VDD {*}$pmids VBP]]
set y_vdd_mid [snap [expr {[dict get $pmid VBP] + $rail_clear}]]
set y_pmirror_a [expr {$y_vdd_mid + $rail_clear + 0.4 + $pmirror_w / 2.0}]
set y_pline [expr {$y_pmirror_a + $pmirror_w / 2.0 + 0.19 + $line_width}]
set plow [zone [expr {$y_pline + 0.4 + $track_width / 2.0}] $track_pitch [list VDD {*}$ptops]]
# XMP2R's drains come down to VBP's track between two VDD tracks under the cascode gate line,
# among the source tracks that follow VDD, and stay off the output tracks above the row.
set phigh [zone [expr {[dict get $plow pr] + $track_pitch}] $track_pitch $ptops]
set pvbp [zone [expr {[dict get $phigh pr] + $track_pitch}] $track_pitch {VDD VBP}]
set y_vdd_over [snap [expr {[dict get $pvbp VBP] + $track_pitch}]]
track VDD $y_vdd_over $track_width {}
set y_pline [expr {$y_vdd_over + $track_width / 2.0 + 0.4 + $line_width / 2.0}]
set y_pcasc [row_centre $y_pline $pcasc_w bottom]
set pout [zone [expr {$y_pcasc + $pcasc_w / 2.0 + $row_clear}] $track_pitch {ISRC0 ISRC1 ISRC2 ISRC3}]

# VBN leaves XMP2C's drain on a track between two VSS guards
set y_guard_low [snap [expr {[dict get $pout ISRC3] + $track_pitch}]]
set y_vbn_run [snap [expr {$y_guard_low + $track_pitch}]]
set y_guard_high [snap [expr {$y_vbn_run + $track_pitch}]]
track VSS $y_guard_low $track_width {}
track VBN $y_vbn_run $track_width {}
track VSS $y_guard_high $track_width {}
set y_vdd_high [snap [expr {$y_guard_high + $rail_clear}]]
set y_top [expr {$y_vdd_high + 2.2}]

# supply rails on their tap strips
rail VSS $y_vss_low -$half_width $half_width -$half_width $half_width hvpsd hvpsc
rail VSS $y_vss_high -$half_width $half_width -$half_width $half_width hvpsd hvpsc
paint_box nwell $well_left $y_well $well_right [expr {$y_vdd_high + 1.2}]
rail VDD $y_vdd_low -$half_width $half_width [expr {$well_left + 1}] [expr {$well_right - 1}] hvnsd hvnsc
rail VDD $y_vdd_mid -$half_width $half_width [expr {$well_left + 1}] [expr {$well_right - 1}] hvnsd hvnsc
rail VDD $y_vdd_high -$half_width $half_width [expr {$well_left + 1}] [expr {$x_notch - 1}] hvnsd hvnsc

# PMOS cascodes
puts "dist: drawing the six rows"
set targets [dict merge $pout $phigh [dict create VDD $y_vdd_high VBP [dict get $pvbp VBP]]]
set line_vbpc [row pcasc sg13_hv_pmos $pcasc_w $pcasc_l bottom $y_pcasc $pcasc_row $targets VBPC]

# PMOS mirror, A halves over B halves
set targets [dict merge $plow $pmid [dict create VDD $y_vdd_mid]]
set line_pa [row pmirror_a sg13_hv_pmos $pmirror_w $pmirror_l top $y_pmirror_a $pmirror_a_row $targets VBPF]
set targets [dict merge $pmid [dict create VDD $y_vdd_low VBP $y_vbp_low]]
set line_pb [row pmirror_b sg13_hv_pmos $pmirror_w $pmirror_l top $y_pmirror_b $pmirror_b_row $targets VBPF]

# NMOS mirror, B halves over A halves
set targets [dict merge $nhigh $nmid [dict create VSS $y_vss_high]]
set line_nb [row nmirror_b sg13_hv_nmos $nmirror_w $nmirror_l top $y_nmirror_b $nmirror_b_row $targets VBN]
set line_na [row nmirror_a sg13_hv_nmos $nmirror_w $nmirror_l top $y_nmirror_a $nmirror_a_row $targets VBN]

# NMOS cascodes
set targets [dict merge $nlow $nout [dict create VSS $y_vss_low]]
set line_vbnc [row ncasc sg13_hv_nmos $ncasc_w $ncasc_l top $y_ncasc $ncasc_row $targets VBNC]

# cascode sources to mirror drains, right of the cascode rows
set x $x_plinks
foreach net $ptops {
    link $x [dict get $phigh $net] [dict get $plow $net]
    set x [expr {$x + $track_pitch}]
}
set x [snap [expr {$ncasc_reach + 1.0}]]
foreach net $ntops {
    link $x [dict get $nhigh $net] [dict get $nlow $net]
    set x [expr {$x + $track_pitch}]
}

# PMOS copy's cascode. Its drain strip carries no Metal2, so that VBN couples little to the
# source strip, and a Metal2 pad at its top end takes VBN up.
set xd [expr {$x_copy - $copy_l / 2.0 - 0.19}]
set xs [expr {$x_copy + $copy_l / 2.0 + 0.19}]
set y_copy [expr {$y_pcasc - ($pcasc_w - $copy_w) / 2.0}]
device sg13_hv_pmos $copy_w $copy_l bottom $x_copy $y_copy viadrn 0
grow $line_vbpc $x_copy
set y_drain [expr {[strip_end $copy_w $y_copy 1] - 0.1}]
paint_box via1 [expr {$xd - 0.1}] [expr {$y_drain - 0.1}] [expr {$xd + 0.1}] [expr {$y_drain + 0.1}]
paint_box metal2 [expr {$xd - 0.15}] [expr {$y_drain - 0.25}] [expr {$xd + 0.15}] [expr {$y_drain + 0.25}]
link $xd $y_drain $y_vbn_run
link $xs [strip_end $copy_w $y_copy -1] [dict get $phigh pc]

# No well under VBN's link and run, beyond XMP2C's own
box values [snap $x_notch]um [snap $y_copy]um [snap $well_right]um [snap [expr {$y_vdd_high + 1.2}]]um
erase nwell

# VBP, VBPF and VBN gate lines joined
link $x_vbp [dict get $pvbp VBP] [dict get $pmid VBP]
link $x_vbp [dict get $pmid VBP] $y_vbp_low

# VDD guards beside VBP's column and its top track
foreach x [list [expr {$x_vbp - $guard_offset}] [expr {$x_vbp + $guard_offset}]] {
    link $x $y_vdd_low $y_vdd_mid
    link $x $y_vdd_mid [dict get $pvbp VDD]
    link $x [dict get $pvbp VDD] $y_vdd_over
    link $x $y_vdd_over $y_vdd_high
}
link $x_vbpf $line_pa $line_pb
link $x_vbn $y_vbn_run $line_nb
link $x_vbn $line_nb $line_na
link $x_vbn $line_na [dict get $nout VBN]

# VSS guards beside VBN: the run's tracks, a column each side and the track under VBN below
foreach y [list $y_guard_low $y_guard_high] {
    grow $y [expr {$xd - 1.0}]
}
foreach x [list [expr {$x_vbn - $guard_offset}] [expr {$x_vbn + $guard_offset}]] {
    link $x $y_vss_low $y_vss_high
    link $x $y_vss_high $y_guard_low
    link $x $y_guard_low $y_guard_high
}
link [expr {$x_vbn - $guard_offset}] $y_vss_low [dict get $nout VSS]

# rails joined at both ends
foreach x [list [expr {-$half_width + 0.5}] [expr {$half_width - 0.5}]] {
    link $x $y_vss_low $y_vss_high
    link $x $y_vdd_low $y_vdd_high
    link $x $y_vdd_low $y_vdd_mid
}

# VBPF shields
set band_left [expr {-$pmirror_reach - 1.0}]
set band_right [expr {$x_vbpf + 0.6}]
shield_row $pmirror_a_row $pmirror_l $pmirror_w $y_pmirror_a $y_vdd_mid $band_left $band_right
shield_row $pmirror_b_row $pmirror_l $pmirror_w $y_pmirror_b $y_vdd_low $band_left $band_right 1.35

# VDD ring round the VBPF link, landed on the middle rail and on the VDD tracks over the lines,
# with Metal2 stubs past the line ends
set ring_left [expr {$x_vbpf - 0.7}]
set ring_right [expr {$x_vbpf + 0.8}]
set ring_bottom [expr {$line_pb - 0.65}]
set ring_top [expr {[dict get $plow VDD] + 0.35}]
foreach x [list $ring_left $ring_right] {
    paint_box metal3 [expr {$x - 0.1}] $ring_bottom [expr {$x + 0.1}] $ring_top
    foreach y [list $y_vdd_mid [dict get $plow VDD] [dict get $pmid VDD]] {
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
grow [dict get $pmid VDD] [expr {$x_ppark - 1.0}]
foreach heights [list $plow $pmid] {
    grow [dict get $heights VDD] -$pmirror_reach
    grow [dict get $heights VDD] $ring_right
}
foreach y [list $ring_bottom [expr {$ring_top - 0.2}]] {
    paint_box metal3 [expr {$ring_left - 0.1}] $y [expr {$ring_right + 0.1}] [expr {$y + 0.2}]
}
foreach y [list $line_pa $line_pb] {
    paint_box metal2 [expr {$ring_right - 0.2}] [expr {$y - 0.2}] [expr {$ring_right + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$ring_right - 0.1}] [expr {$y - 0.1}] [expr {$ring_right + 0.1}] [expr {$y + 0.1}]
}

# park switches
puts "dist: park switches and pads"
park sg13_hv_pmos $x_ppark $y_pmirror_b [dict get $pmid VBP] $y_vdd_low EN_H

# VDD guard left of XMOFFP's drain and its link up to VBP, which would otherwise face the substrate
set x_park_guard [snap [expr {$x_ppark - $park_l / 2.0 - 0.19 - $guard_offset}]]
link $x_park_guard $y_vdd_low $y_vdd_mid
set y_park_low [expr {$y_pmirror_b - $park_w / 2.0}]
paint_box metal2 [expr {$x_park_guard - 0.15}] $y_park_low [expr {$x_park_guard + 0.15}] [expr {$y_park_low + $park_w + 0.6}]
paint_box via2 [expr {$x_park_guard - 0.1}] [expr {$y_pmirror_b - 0.1}] [expr {$x_park_guard + 0.1}] [expr {$y_pmirror_b + 0.1}]
park sg13_hv_nmos $x_npark $y_ncasc [dict get $nout VBN] $y_vss_low ENB_H

# output pads
# Each source pad rises straight above its own drain in the right half of the cascode row,
# right of VBP's track and its drain links, so that no output runs beside or over VBP.
set pad_pitch [pitch $pcasc_l]
foreach net {ISRC3 ISRC2 ISRC1 ISRC0} offset {1.5 2.5 3.5 4.5} {
    set x [snap [expr {$offset * $pad_pitch - $pcasc_l / 2.0 - 0.19}]]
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

# The guards under VBN and VBP reach as far as those tracks
grow [dict get $nout VSS] [lindex [lsort -real [lindex [dict get $tracks [dict get $nout VBN]] 2]] 0]
set vbp_end [lindex [lsort -real [lindex [dict get $tracks [dict get $pvbp VBP]] 2]] end]
foreach y [list [dict get $pvbp VDD] $y_vdd_over] {
    grow $y $vbp_end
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
set ports {VBP VBPF VBN VBPC VBNC VDD VSS}
set named {}
dict for {y entry} $tracks {
    lassign $entry net height xs
    if {$net in $named} continue
    lappend named $net
    set x [expr {[lindex [lsort -real $xs] 0] - 0.1}]
    port_label $net metal2 $x $y [expr {$net in $ports}]
}

select top cell
puts "dist: writing dist.gds and dist.placement, [llength $placement] fingers in matched rows"
gds write dist
set file [open dist.placement w]
puts $file "# row index instance group half orient x_um y_um"
puts $file [join $placement \n]
close $file
quit -noprompt
