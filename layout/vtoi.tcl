# V-to-I converter layout

set build build/layout
set ports {vdd vss vctrl i1 drv gate vbn vbp}
set nets [concat $ports {tail fold1 fold2 f nb vcn nrep pb pa pm1 pm2 kp k vcg ncg km cm}]

# Read the kit's cells
gds readonly true
gds rescale false
foreach file [lsort [glob $build/pcells/*.gds]] {
    gds read $file
}
load vtoi

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

# Note a stub, the vertical wire from a terminal up to its net's track above the band
proc stub {net x y {layer m2} {width 0.3}} {
    global band stubs
    lappend stubs [list $band $net $x $y $layer $width]
}

# Width of a net's track and trunk, wide for the nets that carry I1 through R1
proc trackwidth {net} {
    if {$net in {f vss}} { return 1.2 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net in {f vss}} { return 3.0 }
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

# Draw one MOS with a tap of its own, sources strapped below, gates above and drains on metal2
proc mos {kind w l ng d g s b} {
    global band bandy bandtop cursor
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
    rect via1 [expr {$centre - 0.15}] [expr {$top + 0.7}] [expr {$centre + 0.15}] [expr {$top + 1.0}]
    stub $g [expr {$centre - 0.15}] [expr {$top + 0.7}]

    # Tie the body, a pmos in a well of its own
    if {$kind eq "nmos"} { place ptap [expr {$x - 4.0}] $y } else { place ntap [expr {$x - 4.0}] $y }
    rect via1 [expr {$x - 3.65}] [expr {$y + 1.85}] [expr {$x - 3.35}] [expr {$y + 2.15}]
    stub $b [expr {$x - 3.65}] [expr {$y + 1.85}]
    set height [expr {max($finger, 4.0)}]
    set extra 0.0
    if {$kind eq "pmos"} {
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
    place cmim$size $x $y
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
            set y [expr {$y + [trackwidth $net] + 0.6}]
        }
    }
    set bandright($band) $right
    return [expr {$y + 0.5}]
}

# Unit heads, above and below the body, as metal1 rectangles relative to the unit's origin
array set head {bottom {0.02 -0.43 0.98 -0.13} top {0.02 19.33 0.98 19.63}}
set unitpitch 1.75

proc unitx {column} {
    global arrayx unitpitch
    return [expr {$arrayx + ($column + 1) * $unitpitch}]
}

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

set arrayx 2.0
set stubs {}
set y 1.0

# Place the resistors in one row of rtrim's rppd unit, each a string of units joined on metal1
# R1 (two units) sits at the row's left end, next to the f and vss trunks, with a dummy unit on its left.
set strings {{r1 f vss 2} {load pa pb 15} {bias vcn nb 13} {cg ncg vss 52}}
band resistors $y
set column 0
foreach item $strings {
    lassign $item name first last count
    for {set k 0} {$k < $count} {incr k} {
        place runit [unitx $column] $y
        set entry [expr {$k % 2 == 0 ? "bottom" : "top"}]
        if {$k == 0} {
            headstub $first $column $y $entry
        } else {
            lassign [headbox [expr {$column - 1}] $y $entry] a0 b0 a1 b1
            lassign [headbox $column $y $entry] c0 d0 c1 d1
            rect m1 $a0 $b0 $c1 $d1
        }
        if {$k == $count - 1} {
            headstub $last $column $y [expr {$entry eq "bottom" ? "top" : "bottom"}]
        }
        incr column
    }
}
foreach end [list -1 $column] {
    place runit [unitx $end] $y
    dummy $end $y
}
set bandtop [expr {$y + 19.81}]
set y [channel]

# Place the input pair unit by unit in common centroid, then the tail
band pair [expr {$y + 2.0}]
foreach side {a b b a a b b a} {
    if {$side eq "a"} { mos pmos 125 4 5 fold1 vctrl tail vdd } else { mos pmos 125 4 5 fold2 f tail vdd }
}
mos pmos 10 2 1 tail vbp vdd vdd
set y [channel]

# Place the fold sinks
band sinks [expr {$y + 2.0}]
mos nmos 160 20 8 fold1 nb vss vss
mos nmos 160 20 8 fold2 nb vss vss
set y [channel]

# Place the fold cascodes with their bias, and the cascode load
band load [expr {$y + 2.0}]
mos nmos 80 20 4 nrep nb vss vss
mos nmos 20 1 1 nb vcn nrep vss
mos nmos 20 1 1 pb vcn fold1 vss
mos nmos 20 1 1 drv vcn fold2 vss
mos pmos 5 2 1 vcn vbp vdd vdd
mos pmos 80 8 4 pm1 pa vdd vdd
mos pmos 20 1 1 pa pb pm1 vdd
mos pmos 80 8 4 pm2 pa vdd vdd
mos pmos 20 1 1 drv pb pm2 vdd
mos pmos 5 2 1 vcg vbp vdd vdd
set y [channel]

# Place the pass follower, its cascode and the cascode's gate bias
band pass [expr {$y + 2.0}]
mos nmos 50 1 2 kp gate f vss
mos nmos 100 1 4 k vcg kp vss
mos nmos 10 1 1 vcg vcg ncg vss
set y [channel]

# Place the I1 mirror
band mirror [expr {$y + 2.0}]
mos pmos 500 2 10 km k vdd vdd
mos pmos 200 1 4 k pb km vdd
mos pmos 500 2 10 cm k vdd vdd
mos pmos 200 1 4 i1 pb cm vdd
set y [channel]

# Place the compensation capacitor
band caps [expr {$y + 2.0}]
cmim 65 drv vss
set y [channel]

# Run every stub up to its track
foreach item $stubs {
    lassign $item owner net x y0 layer width
    set ty $track($owner,$net)
    switch $layer {
        m2 {
            set top [expr {$ty + [trackwidth $net] - 0.05}]
            rect m2 $x $y0 [expr {$x + $width}] $top
            rect via2 $x [expr {$ty + 0.05}] [expr {$x + $width}] $top
        }
        m5 {
            rect m5 $x $y0 [expr {$x + 1.2}] [expr {$ty + 0.4}]
            rect m4 [expr {$x + 0.4}] $ty [expr {$x + 0.8}] [expr {$ty + 0.4}]
            rect via4 [expr {$x + 0.45}] [expr {$ty + 0.05}] [expr {$x + 0.75}] [expr {$ty + 0.35}]
            rect via3 [expr {$x + 0.45}] [expr {$ty + 0.05}] [expr {$x + 0.75}] [expr {$ty + 0.35}]
        }
        m6 {
            rect m6 $x $y0 [expr {$x + 2.0}] [expr {$ty + 1.0}]
            rect m5 [expr {$x + 0.5}] [expr {$ty - 0.3}] [expr {$x + 1.5}] [expr {$ty + 0.7}]
            rect via5 [expr {$x + 0.69}] [expr {$ty - 0.11}] [expr {$x + 1.31}] [expr {$ty + 0.51}]
            rect m4 [expr {$x + 0.8}] $ty [expr {$x + 1.2}] [expr {$ty + 0.4}]
            rect via4 [expr {$x + 0.85}] [expr {$ty + 0.05}] [expr {$x + 1.15}] [expr {$ty + 0.35}]
            rect via3 [expr {$x + 0.85}] [expr {$ty + 0.05}] [expr {$x + 1.15}] [expr {$ty + 0.35}]
        }
    }
}

# Join each net's tracks by a metal4 trunk of its own along the left side
# vbn reaches no device here, so its port is a bare stretch of trunk.
set tx 0.0
foreach net $nets { set tx [expr {$tx - [trunkwidth $net] - 0.6}] }
set tx [expr {$tx - 1.0}]
foreach net $nets {
    set tw [trunkwidth $net]
    set low 0.0
    set high 0.0
    set keys [array names track *,$net]
    if {$keys ne ""} {
        set low {}
        set high {}
    }
    foreach key $keys {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        set top [expr {$ty + [trackwidth $net]}]
        rect m3 $tx $ty $bandright($owner) $top
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + $tw - 0.05}] [expr {$top - 0.05}]
        if {$low eq "" || $ty < $low} { set low $ty }
        if {$high eq "" || $ty > $high} { set high $ty }
    }
    rect m4 $tx [expr {$low - 2.0}] [expr {$tx + $tw}] [expr {$high + [trackwidth $net]}]
    set trunk($net) [list $tx [expr {$low - 2.0}] $tw]
    set tx [expr {$tx + $tw + 0.6}]
}

# Label the ports at the foot of their trunks, in the schematic's order
set order 1
foreach net $ports {
    lassign $trunk($net) tx ty tw
    box values $tx $ty [expr {$tx + $tw}] [expr {$ty + 1.0}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "vtoi size [box size]"
gds write $build/vtoi.gds
quit -noprompt
