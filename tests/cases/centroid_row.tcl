# Row drawn from a placement, for the centroid check tests

set drawing $env(CENTROID_DRAW)
set schematic $env(CENTROID_SCHEMATIC)
set output $env(CENTROID_GDS)

# Drain, gate, source, width and length of every instance of the schematic
set instances [dict create]
set file [open $schematic r]
set text [regsub -all {\n\+} [read $file] " "]
close $file
foreach line [split $text \n] {
    set line [lindex [split $line ";"] 0]
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set size [dict create]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set size $key [string trimright $value u]
    }
    dict set instances [lindex $words 0] [list {*}[lrange $words 1 3] [dict get $size w] [dict get $size l]]
}

# Fingers to draw, and how many each instance has
set fingers {}
set file [open $drawing r]
foreach line [split [read $file] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} continue
    lassign $line row index instance group half orient x y
    lappend fingers [list $instance $orient $x $y]
    dict incr shares $instance
}
close $file

cellname create centroid_row
load centroid_row
box values 0 0 0 0

# Place one finger a generator call, its drain label on the left strip.
# The nets of the left and right strips follow the orientation.
set cells [dict create]
set terminals {}
foreach finger $fingers {
    lassign $finger instance orient x y
    lassign [dict get $instances $instance] drain gate source w l
    set w [expr {$w / [dict get $shares $instance]}]
    set key "$w $l"
    if {![dict exists $cells $key]} {
        magic::gencell sg13g2::sg13_hv_nmos scratch w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        dict set cells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    set strip [expr {$l / 2.0 + 0.19}]
    getcell [dict get $cells $key] child label D parent [expr {$x - $strip}]um ${y}um
    if {$orient eq "ds"} {lassign [list $drain $source] left right} else {lassign [list $source $drain] left right}
    set bottom [expr {$y - $w / 2.0 + 0.03}]
    lappend terminals [list [expr {$x - $strip}] $bottom $left]
    lappend terminals [list $x [expr {$y + $w / 2.0 + 0.22}] $gate]
    lappend terminals [list [expr {$x + $strip}] $bottom $right]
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
