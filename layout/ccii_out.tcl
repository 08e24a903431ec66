# CCII output stage layout

set build build/layout
set ports {vdd vss o1 o2 x z drv gate vbn vbp}
set nets [concat $ports {cm vcas px pz}]
set local {px pz}

source layout/common.tcl
load ccii_out

proc trackwidth {net {owner {}}} {
    if {$net in {vdd px pz}} { return 1.2 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net eq "vdd"} { return 3.0 }
    return 0.4
}

# Draw one MOS with a tap of its own, sources strapped below, gates above and drains on metal2
# A heavy device's source bar is stacked up to a TopMetal1 plate on a band fed from the vdd trunk,
# because the Z/X ratio moves by about 1% for each mV between the X and Z units' sources at 180 uA.
proc mos {kind w l ng d g s b {heavy 0}} {
    global band bandy bandtop cursor heavies
    set x [expr {$cursor + 4.3}]
    set y $bandy($band)
    set finger [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set active [expr {$ng * $pitch + 0.3}]
    set bar [expr {$heavy ? 1.3 : 0.3}]
    set strap [expr {$heavy ? 0.5 : 0.15}]
    place [format "%s_w%s_l%s_ng%d" $kind [string map {. p} $w] [string map {. p} $l] $ng] $x $y

    # Strap the sources
    for {set k 0} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * $pitch}]
        rect m1 $strip [expr {$y - 0.8}] [expr {$strip + 0.16}] [expr {$y + 0.05}]
    }
    set x1 [expr {$strip + 0.16}]
    set y0 [expr {$y - 0.8 - $bar}]
    rect m1 [expr {$x - 1.35}] $y0 $x1 [expr {$y - 0.8}]
    if {$heavy} {
        foreach layer {m2 m3 m4 m5} { rect $layer [expr {$x - 1.35}] $y0 $x1 [expr {$y - 0.8}] }
        foreach layer {via1 via2 via3 via4} { rect $layer [expr {$x - 1.35}] $y0 $x1 [expr {$y - 0.8}] }
        rect via5 [expr {$x - 0.85}] [expr {$y0 + 0.1}] [expr {$x1 - 0.5}] [expr {$y - 0.9}]
        rect m6 [expr {$x - 1.35}] [expr {$y0 - 0.5}] $x1 [expr {$y + 6.0}]
        lappend heavies [list $band $x $y $active]
        stub $s [expr {$x - 1.35}] $y0 m2 1.2
    } else {
        rect via1 [expr {$x - 1.35}] [expr {$y - 1.1}] [expr {$x - 1.05}] [expr {$y - 0.8}]
        stub $s [expr {$x - 1.35}] [expr {$y - 1.1}]
    }

    # Strap the drains
    set middle [expr {$y + $finger / 2.0}]
    for {set k 1} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * $pitch}]
        rect via1 [expr {$strip - 0.07}] [expr {$middle - $strap}] [expr {$strip + 0.23}] [expr {$middle + $strap}]
    }
    rect m2 [expr {$x + $pitch}] [expr {$middle - $strap}] [expr {$x + $active + 1.35}] [expr {$middle + $strap}]
    if {$heavy} {
        stub $d [expr {$x + $active + 0.15}] [expr {$middle - $strap}] m2 1.2
    } else {
        stub $d [expr {$x + $active + 1.05}] [expr {$middle - $strap}]
    }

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
    return $x
}

# Cursor that centres a row of equal MOS units on a given x
proc centred {centre l ng count} {
    set active [expr {$ng * ($l + 0.38) + 0.3}]
    set extra [expr {$active > 14.0 ? 2.0 : 0.0}]
    set span [expr {($count - 1) * ($active + 8.45 + $extra) + $active}]
    return [expr {$centre - $span / 2.0 - 4.3}]
}

# Draw an upright rppd with a substrate tap at its left, two vias on each head
proc resistor {cell length plus minus} {
    global band bandy bandtop cursor
    set x [expr {$cursor + 4.0}]
    set y $bandy($band)
    place ptap [expr {$x - 3.0}] $y
    rect via1 [expr {$x - 2.65}] [expr {$y + 1.85}] [expr {$x - 2.35}] [expr {$y + 2.15}]
    stub vss [expr {$x - 2.65}] [expr {$y + 1.85}]
    place $cell $x $y
    rect via1 [expr {$x + 0.1}] [expr {$y + $length + 0.13}] [expr {$x + 0.9}] [expr {$y + $length + 0.43}]
    stub $plus [expr {$x + 0.1}] [expr {$y + $length + 0.13}] m2 0.8
    rect via1 [expr {$x + 0.1}] [expr {$y - 0.43}] [expr {$x + 0.9}] [expr {$y - 0.13}]
    rect m2 [expr {$x + 0.1}] [expr {$y - 0.43}] [expr {$x + 2.3}] [expr {$y - 0.13}]
    stub $minus [expr {$x + 1.5}] [expr {$y - 0.43}] m2 0.8
    set bandtop [expr {max($bandtop, $y + $length + 1.0)}]
    set cursor [expr {$x + 3.5}]
}

set arrayx 2.0
set stubs {}
set heavies {}
set base 0.0

# Place the pair load unit by unit, interdigitated, then the cascode bias load and the gain device
band load 4.0
foreach side {3 4 4 3} {
    if {$side == 3} { mos pmos 2 8 1 o1 o1 vdd vdd } else { mos pmos 2 8 1 o2 o1 vdd vdd }
}
mos pmos 2.5 2 1 vcas vcas vdd vdd
mos pmos 100 1 5 drv o2 vdd vdd
set y [channel]

# Place the gain stage's sink, the cascode bias sink, the nulling resistor and the feed-forward capacitor
band sinks [expr {$y + 2.0}]
mos nmos 10 2 1 drv vbn vss vss
mos nmos 2.5 2 1 vcas vbn vss vss
resistor rppd_w1_l19 19 drv cm
cmim 44.72 x o1
set y [channel]

# Place the X pass device and the Z copy in common centroid, two units each
band pass [expr {$y + 4.0}]
set units {}
foreach side {x z z x} { lappend units [mos pmos 120 2.8 6 p$side gate vdd vdd 1] }
set centre [expr {([lindex $units 0] + [lindex $units end] + 6 * 3.18 + 0.3) / 2.0}]
set y [channel]

# Place their cascodes above them about the same centre
# Their sources and wells drop straight onto the px and pz tracks of the pass band's channel below.
band cascode [expr {$y + 2.0}]
array set reach {px pass pz pass}
set cursor [centred $centre 1 5 4]
foreach side {x z z x} { mos pmos 100 1 5 $side vcas p$side p$side }
array unset reach
set y [channel]

# Place the Miller capacitors, three to a band
foreach row {0 1} {
    band caps$row [expr {$y + 2.0}]
    for {set k 0} {$k < 3} {incr k} { cmim 66.535 cm o2 }
    set y [channel]
}

# Run every stub up to its track
foreach item $stubs {
    lassign $item owner net x y0 layer width
    set ty $track($owner,$net)
    switch $layer {
        m2 {
            set top [expr {$ty + [trackwidth $net] - 0.05}]
            rect m2 $x [expr {min($y0, $ty + 0.05)}] [expr {$x + $width}] [expr {max($top, $y0 + 0.3)}]
            if {$width > 0.3} {
                rect via2 [expr {$x + 0.05}] [expr {$ty + 0.05}] [expr {$x + $width - 0.05}] $top
            } else {
                rect via2 $x [expr {$ty + 0.05}] [expr {$x + 0.3}] $top
            }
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

# Lay the tracks of the nets that stay in one band across that band alone
foreach net $local {
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        rect m3 $arrayx $track($key) $bandright($owner) [expr {$track($key) + [trackwidth $net]}]
    }
}

# Join each net's tracks by a metal4 trunk of its own along the left side, down to the cell's foot
# vbp reaches no device here, so its port is a bare stretch of trunk.
set trunks [lmap net $nets { expr {$net in $local ? [continue] : $net} }]
set tx 0.0
foreach net $trunks { set tx [expr {$tx - [trunkwidth $net] - 0.6}] }
foreach net $trunks {
    set tw [trunkwidth $net]
    set high [expr {$base + 2.0}]
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        set top [expr {$ty + [trackwidth $net]}]
        rect m3 $tx $ty $bandright($owner) $top
        set vw [expr {min($tw, [trackwidth $net])}]
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + $vw - 0.05}] [expr {$top - 0.05}]
        set high [expr {max($high, $top)}]
    }
    rect m4 $tx $base [expr {$tx + $tw}] $high
    set trunkx($net) $tx
    set tx [expr {$tx + $tw + 0.6}]
}

# Feed the pass units' TopMetal1 plates along their band from the vdd trunk
set tx $trunkx(vdd)
set tw [trunkwidth vdd]
foreach item $heavies {
    lassign $item owner x y active
    set low [expr {$y - 2.6}]
    rect m6 $tx $low [expr {$x + 1.0}] [expr {$y + 6.0}]
    rect m5 $tx $low [expr {$tx + $tw}] [expr {$y + 6.0}]
    rect via4 [expr {$tx + 0.1}] [expr {$low + 0.1}] [expr {$tx + $tw - 0.1}] [expr {$y + 5.9}]
    rect via5 [expr {$tx + 0.5}] [expr {$low + 0.5}] [expr {$tx + $tw - 0.5}] [expr {$y + 5.5}]
}

# Write the pass units' geometry for doc/ccii_wiring.py
set wiring [open $build/ccii_wiring.txt w]
foreach item $heavies { puts $wiring "unit $item" }
foreach item $stubs {
    lassign $item owner net x y0 layer width
    if {$net in $local} { puts $wiring "stub $owner $net $x $y0 $width" }
}
foreach key [array names track] {
    lassign [split $key ,] owner net
    puts $wiring "track $owner $net $track($key) [trackwidth $net] $bandright($owner)"
}
foreach net $trunks { puts $wiring "trunk $net $trunkx($net) [trunkwidth $net] $base" }
close $wiring

# Label the ports at the foot of their trunks, on the cell's lower edge, in the schematic's order
set order 1
foreach net $ports {
    set tx $trunkx($net)
    box values $tx $base [expr {$tx + [trunkwidth $net]}] [expr {$base + 1.0}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "ccii_out size [box size]"
gds write $build/ccii_out.gds
quit -noprompt
