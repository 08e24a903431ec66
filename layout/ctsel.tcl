# Control voltage selector layout

set build build/layout
set ports {vdd vss mode vctrl cct vin vbn vbp}
set nets [concat $ports {cpmode out tail first diode zero}]

# Read the kit's cells
gds readonly true
gds rescale false
foreach file [lsort [glob $build/pcells/*.gds]] {
    gds read $file
}
load ctsel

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

# Start a band of devices, whose channel of tracks lies above it
proc band {name y} {
    global band bandy bandtop cursor left
    set band $name
    set bandy($name) $y
    set bandtop $y
    set cursor $left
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
    if {$kind eq "pmos"} {
        # Repeat the well ties up the left side, because no P+ active may lie more than 20 um from a tie (LU.a)
        set side [expr {$x - 4.0}]
        for {set ty [expr {$y + 8.0}]} {$ty + 4.0 <= $y + $height} {set ty [expr {$ty + 8.0}]} {
            place ntap $side $ty
        }
        rect m1 [expr {$side + 0.35}] [expr {$y + 0.17}] [expr {$side + 0.65}] [expr {$ty - 4.17}]
        rect nwell [expr {$x - 4.3}] [expr {$y - 0.62}] [expr {$x + $active + 0.62}] [expr {$y + $height + 0.62}]
    }

    set bandtop [expr {max($bandtop, $y + $height + 1.1)}]
    set cursor [expr {$x + $active + 4.15}]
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

# Draw one rppd resistor upright, its lower head led out to the right on metal1
proc rppd {cell length top bottom} {
    global band bandy bandtop cursor
    set x [expr {$cursor + 1.0}]
    set y $bandy($band)
    place $cell $x $y
    rect m1 [expr {$x + 0.02}] [expr {$y - 0.43}] [expr {$x + 2.4}] [expr {$y - 0.13}]
    rect m1 [expr {$x + 1.6}] [expr {$y - 0.6}] [expr {$x + 2.4}] [expr {$y + 0.1}]
    rect via1 [expr {$x + 1.85}] [expr {$y - 0.4}] [expr {$x + 2.15}] [expr {$y - 0.1}]
    stub $bottom [expr {$x + 1.85}] [expr {$y - 0.4}]
    set head [expr {$y + $length + 0.13}]
    rect via1 [expr {$x + 0.1}] $head [expr {$x + 0.9}] [expr {$head + 0.3}]
    stub $top [expr {$x + 0.1}] $head m2 0.8
    set bandtop [expr {max($bandtop, $y + $length + 0.61)}]
    set cursor [expr {$x + 5.0}]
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
            set y [expr {$y + 1.0}]
        }
    }
    set bandright($band) $right
    return [expr {$y + 0.5}]
}

set left 0.0
set stubs {}

# Place the mode inverter and the two switch pairs next to the ports
band switches 1.0
mos nmos 4 0.45 1 vctrl cpmode vin vss
mos pmos 8 0.45 1 vctrl mode vin vdd
mos nmos 4 0.45 1 out mode vin vss
mos pmos 8 0.45 1 out cpmode vin vdd
mos nmos 1 0.45 1 cpmode mode vss vss
mos pmos 2 0.45 1 cpmode mode vdd vdd
set y [channel]

# Place the input pair in halves, centred on one axis, then the tail and the output load
band pair [expr {$y + 2.0}]
foreach side {cct vctrl out out vctrl cct} {
    switch $side {
        cct { mos pmos 50 4 2 first cct tail vdd }
        vctrl { mos pmos 50 4 2 first vctrl tail vdd }
        out { mos pmos 50 4 2 diode out tail vdd }
    }
}
mos pmos 2 2 1 tail vbp vdd vdd
mos pmos 4 2 1 out vbp vdd vdd
set y [channel]

# Lay one well under the pair band and its channel
# Metal of tail over bare substrate gave it 15 fF to vss, and the driver's transient start then
# crawled. Over the well, that coupling goes to vdd, which the tail follows.
rect nwell [expr {-1.0 * [llength $nets] - 2.0}] [expr {$bandy(pair) - 1.5}] [expr {$bandright(pair) + 1.0}] $y

# Place the mirror load and the output stage
band sinks [expr {$y + 2.0}]
mos nmos 5 5 1 diode diode vss vss
mos nmos 5 5 1 first diode vss vss
mos nmos 20 5 4 out first vss vss
set y [channel]

# Place the Miller capacitor in two halves and its nulling resistor
band miller [expr {$y + 2.0}]
rppd rppd_w1_l80 80 first zero
cmim 58 zero out
cmim 58 zero out
set y [channel]

# Run every stub up to its track
foreach item $stubs {
    lassign $item owner net x y0 layer width
    set ty $track($owner,$net)
    switch $layer {
        m2 {
            set top [expr {$ty + 0.35}]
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

# Find the span of each net's stubs
foreach item $stubs {
    lassign $item owner net x y0 layer width
    switch $layer { m5 { set width 1.2 } m6 { set width 2.0 } }
    set key $owner,$net
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x + $width)}]]
    } else {
        set span($key) [list $x [expr {$x + $width}]]
    }
}

# Join each net's tracks by a metal4 trunk along the left side, down to the cell's foot
# vbn reaches no device here, so its port is a bare stretch of trunk.
# An inner net of one band keeps a track only as long as its stubs, and no trunk, to keep its
# capacitance to the substrate down.
set foot -3.0
set tx [expr {-1.0 * [llength $nets] - 1.0}]
foreach net $nets {
    set keys [array names track *,$net]
    if {$net ni $ports && [llength $keys] == 1} {
        set key [lindex $keys 0]
        set ty $track($key)
        lassign $span($key) low high
        rect m3 $low $ty $high [expr {$ty + 0.4}]
        set tx [expr {$tx + 1.0}]
        continue
    }
    set high [expr {$foot + 1.0}]
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        rect m3 $tx $ty $bandright($owner) [expr {$ty + 0.4}]
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + 0.35}] [expr {$ty + 0.35}]
        set high [expr {max($high, $ty + 0.4)}]
    }
    rect m4 $tx $foot [expr {$tx + 0.4}] $high
    set trunk($net) $tx
    set tx [expr {$tx + 1.0}]
}

# Label the ports at the foot of their trunks, in the schematic's order
set order 1
foreach net $ports {
    set tx $trunk($net)
    box values $tx $foot [expr {$tx + 0.4}] [expr {$foot + 1.0}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "ctsel size [box size]"
gds write $build/ctsel.gds
quit -noprompt
