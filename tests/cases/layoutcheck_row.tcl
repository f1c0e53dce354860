# Matched nmos row for the centroid check

set order [split [string trim $env(ROW_ORDER)]]
set output $env(ROW_GDS)
set pitch 1.6

# Terminal Metal2 of the generator cell at w 1 l 0.5, from its origin (um)
set drain_x -0.44
set source_x 0.44
set diffusion_bottom -0.565
set gate_bottom 0.48

# Name the drain, gate and source nets of a finger
proc finger_nets {kind} {
    switch -- $kind {
        D {return {VSS VSS VSS}}
        default {return [list OUT$kind VG VSS]}
    }
}

cellname create row
load row
box values 0 0 0 0

# Place one finger per generator call
set terminals {}
set index 0
foreach kind $order {
    set x [expr {$index * $pitch}]
    box position ${x}um 0um
    magic::gencell sg13g2::sg13_hv_nmos F$index w 1 l 0.5 nf 1 guard 0 topc 1 botc 0

    # Find the cell origin, which is the middle of its box because the generator
    # draws about the origin while gencell places the box corner at the cursor
    select cell F$index
    lassign [box values] left bottom right top
    set middle [expr {($left + $right) / 2.0}]
    set centre [expr {($bottom + $top) / 2.0}]

    lassign [finger_nets $kind] drain gate source
    lappend terminals [list [expr {$middle + $drain_x}] [expr {$centre + $diffusion_bottom}] $drain]
    lappend terminals [list $middle [expr {$centre + $gate_bottom}] $gate]
    lappend terminals [list [expr {$middle + $source_x}] [expr {$centre + $diffusion_bottom}] $source]
    incr index
}

# Give every net its own Metal1 strap below the row
set straps [dict create]
set level -1.4
foreach terminal $terminals {
    set net [lindex $terminal 2]
    if {![dict exists $straps $net]} {
        dict set straps $net $level
        set level [expr {$level - 0.7}]
    }
}

# Drop a Metal2 stub from every terminal to its strap, then label the strap
dict for {net y} $straps {
    set xs {}
    foreach terminal $terminals {
        lassign $terminal x top name
        if {$name ne $net} continue
        lappend xs $x
        box values [expr {$x - 0.1}]um [expr {$y - 0.13}]um [expr {$x + 0.1}]um ${top}um
        paint metal2
        box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
        paint via1
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    box values ${left}um [expr {$y - 0.13}]um ${right}um [expr {$y + 0.13}]um
    paint metal1
    box values ${left}um [expr {$y - 0.13}]um [expr {$left + 0.2}]um [expr {$y + 0.13}]um
    label $net c metal1
}

# Write the row
select top cell
gds write $output
quit -noprompt
