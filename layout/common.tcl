# Shared block layout procedures

# Read the kit's cells
gds readonly true
gds rescale false
foreach file [lsort [glob $build/pcells/*.gds]] {
    gds read $file
}

# Leave the pmos wells with their one tap unless the block asks for more
set wellties 0

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

# Note a stub, the vertical wire from a terminal to its net's track, above the band or in reach below
proc stub {net x y {layer m2} {width 0.3}} {
    global band stubs reach
    set owner $band
    if {[info exists reach($net)]} { set owner $reach($net) }
    lappend stubs [list $owner $net $x $y $layer $width]
}

# Width of a net's track in the band that owns it
proc trackwidth {net {owner {}}} {
    return 0.4
}

# Start a band of devices, whose channel of tracks lies above it
proc band {name y} {
    global band bandy bandtop cursor arrayx
    set band $name
    set bandy($name) $y
    set bandtop $y
    set cursor $arrayx
}

# Join the gates of a device on a poly bar with metal1 above its fingers
proc gatebar {x y finger l ng pitch active} {
    set top [expr {$y + $finger}]
    for {set k 0} {$k < $ng} {incr k} {
        set gate [expr {$x + 0.34 + $k * $pitch}]
        set centre [expr {$gate + $l / 2.0}]
        rect poly $gate [expr {$top + 0.1}] [expr {$gate + $l}] [expr {$top + 0.7}]
        rect poly [expr {$centre - 0.25}] [expr {$top + 0.6}] [expr {$centre + 0.25}] [expr {$top + 1.1}]
        rect pc [expr {$centre - 0.1}] [expr {$top + 0.75}] [expr {$centre + 0.1}] [expr {$top + 0.95}]
    }
    rect poly [expr {$x + 0.34}] [expr {$top + 0.6}] [expr {$gate + $l}] [expr {$top + 1.1}]
    set centre [expr {$x + $active / 2.0}]
    set left [expr {min($x + 0.34 + $l / 2.0, $centre) - 0.2}]
    set right [expr {max($gate + $l / 2.0, $centre) + 0.2}]
    rect m1 $left [expr {$top + 0.65}] $right [expr {$top + 1.05}]
}

# Draw one MOS with a tap of its own, sources strapped below, gates above and drains on metal2
proc mos {kind w l ng d g s b} {
    global band bandy bandtop cursor wellties
    set x [expr {$cursor + 4.3}]
    set y $bandy($band)
    set finger [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set active [expr {$ng * $pitch + 0.3}]
    place [format "%s_w%s_l%s_ng%d" $kind [string map {. p} $w] [string map {. p} $l] $ng] $x $y

    # Strap the sources
    for {set k 0} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * $pitch}]
        rect m1 $strip [expr {$y - 0.8}] [expr {$strip + 0.16}] [expr {$y + 0.05}]
    }
    rect m1 [expr {$x - 1.35}] [expr {$y - 1.1}] [expr {$strip + 0.16}] [expr {$y - 0.8}]
    rect via1 [expr {$x - 1.35}] [expr {$y - 1.1}] [expr {$x - 1.05}] [expr {$y - 0.8}]
    stub $s [expr {$x - 1.35}] [expr {$y - 1.1}]

    # Strap the drains
    set middle [expr {$y + $finger / 2.0}]
    for {set k 1} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * $pitch}]
        rect via1 [expr {$strip - 0.07}] [expr {$middle - 0.15}] [expr {$strip + 0.23}] [expr {$middle + 0.15}]
    }
    rect m2 [expr {$x + $pitch}] [expr {$middle - 0.15}] [expr {$x + $active + 1.35}] [expr {$middle + 0.15}]
    stub $d [expr {$x + $active + 1.05}] [expr {$middle - 0.15}]

    # Contact the gates on a poly bar above the fingers
    gatebar $x $y $finger $l $ng $pitch $active
    set centre [expr {$x + $active / 2.0}]
    set top [expr {$y + $finger}]
    rect via1 [expr {$centre - 0.15}] [expr {$top + 0.7}] [expr {$centre + 0.15}] [expr {$top + 1.0}]
    stub $g [expr {$centre - 0.15}] [expr {$top + 0.7}]

    # Tie the body, a pmos in a well of its own
    if {$kind eq "nmos"} { place ptap [expr {$x - 4.0}] $y } else { place ntap [expr {$x - 4.0}] $y }
    rect via1 [expr {$x - 3.65}] [expr {$y + 1.85}] [expr {$x - 3.35}] [expr {$y + 2.15}]
    stub $b [expr {$x - 3.65}] [expr {$y + 1.85}]
    set height [expr {max($finger, 4.0)}]
    set extra 0.0
    if {$kind eq "nmos" && ($active > 14.0 || $finger > 16.0)} {
        # No part of N+ active may lie more than 20 um from a substrate tie (LU.b): where the left tap is too
        # far, run a row of tie across the device above its gates, and below it too if it is wide and tall,
        # each joined to the left tap on metal1. layout/pcells.py makes the rows by the same test.
        set row [format "ptaprow_%s_w%s_l%s_ng%d" $kind [string map {. p} $w] [string map {. p} $l] $ng]
        set above [expr {$y + $height + 1.6}]
        place $row [expr {$x - 4.0}] $above
        rect m1 [expr {$x - 3.65}] [expr {$y + 3.5}] [expr {$x - 3.35}] [expr {$above + 0.5}]
        if {$active > 14.0 && $finger > 16.0} {
            set below [expr {$y - 2.6}]
            place $row [expr {$x - 4.0}] $below
            rect m1 [expr {$x - 3.65}] [expr {$below + 0.5}] [expr {$x - 3.35}] [expr {$y + 0.5}]
        }
    }
    if {$kind eq "pmos"} {
        if {$wellties} {
            # Repeat the well ties up the left side, and down the right of a wide device, because no P+ active
            # may lie more than 20 um from a tie (LU.a).
            set sides [list [expr {$x - 4.0}]]
            if {$active > 14.0} {
                set extra 2.0
                set right [expr {$x + $active + 1.7}]
                lappend sides $right
                place ntap $right $y
                rect via1 [expr {$right + 0.35}] [expr {$y + 1.85}] [expr {$right + 0.65}] [expr {$y + 2.15}]
                stub $b [expr {$right + 0.35}] [expr {$y + 1.85}]
            }
            foreach side $sides {
                for {set ty [expr {$y + 8.0}]} {$ty + 4.0 <= $y + $height} {set ty [expr {$ty + 8.0}]} {
                    place ntap $side $ty
                }
                rect m1 [expr {$side + 0.35}] [expr {$y + 0.17}] [expr {$side + 0.65}] [expr {$ty - 4.17}]
            }
        }
        rect nwell [expr {$x - 4.3}] [expr {$y - 0.62}] [expr {$x + $active + 0.62 + $extra}] [expr {$y + $height + 0.62}]
    }

    set bandtop [expr {max($bandtop, $y + $height + 1.1)}]
    set cursor [expr {$x + $active + 4.15 + $extra}]
}

# Draw one MIM capacitor, bottom plate up on metal5 at its left, top plate up on TopMetal1 at its right
proc cmim {size top bottom} {
    global band bandy bandtop cursor
    set x [expr {$cursor + 1.0}]
    set y $bandy($band)
    place cmim[string map {. p} $size] $x $y
    rect m5 [expr {$x - 0.6}] [expr {$y + $size - 2.0}] [expr {$x + 0.6}] [expr {$y + $size + 0.6}]
    stub $bottom [expr {$x - 0.6}] [expr {$y + $size}] m5
    rect m6 [expr {$x + $size - 2.4}] [expr {$y + $size - 2.4}] [expr {$x + $size - 0.4}] [expr {$y + $size}]
    stub $top [expr {$x + $size - 2.4}] [expr {$y + $size}] m6
    set bandtop [expr {max($bandtop, $y + $size + 0.6)}]
    set cursor [expr {$x + $size + 6.0}]
}

# Give each net of the band a metal3 track above it, in the order of nets, and return the channel's top
proc channel {} {
    global band bandtop stubs nets track bandright
    set used {}
    set right 0
    foreach item $stubs {
        lassign $item owner net x y layer width
        if {$owner eq $band} {
            if {$net ni $used} { lappend used $net }
            set right [expr {max($right, $x + $width + 0.7)}]
        }
    }
    set y [expr {$bandtop + 1.5}]
    foreach net $nets {
        if {$net in $used} {
            set track($band,$net) $y
            set y [expr {$y + [trackwidth $net $band] + 0.6}]
        }
    }
    set bandright($band) $right
    return [expr {$y + 0.5}]
}

# Find a unit's x in the rppd unit row
proc unitx {column} {
    global arrayx unitpitch
    return [expr {$arrayx + ($column + 1) * $unitpitch}]
}

# Find a unit's head as a box
proc headbox {column y side} {
    global head
    lassign $head($side) x0 y0 x1 y1
    set ux [unitx $column]
    return [list [expr {$ux + $x0}] [expr {$y + $y0}] [expr {$ux + $x1}] [expr {$y + $y1}]]
}

# Take a net from a unit's head up to its track, through two vias on the head's middle
proc headstub {net column y side} {
    lassign [headbox $column $y $side] x0 y0 x1 y1
    rect via1 [expr {$x0 + 0.08}] $y0 [expr {$x1 - 0.08}] $y1
    stub $net [expr {$x0 + 0.08}] $y0 m2 0.8
}

# Short a dummy unit and tie it to vss
proc dummy {column y} {
    lassign [headbox $column $y bottom] x0 y0 x1 y1
    rect m1 [expr {$x0 + 0.33}] $y0 [expr {$x1 - 0.33}] [expr {$y + 19.63}]
    headstub vss $column $y top
}
