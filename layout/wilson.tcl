# Wilson mirror layout

set build build/layout
set ports {vdd vss iin iins out vbn vbp rset}
set nets [concat $ports {s g vl fd fs}]

source layout/common.tcl
load wilson

# Width of a net's track and trunk, wide where the heater current flows
# The kit's process specification (libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.15, 11 years at
# 105 C) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 and 0.4 mA per
# Via1 to Via4 cut. The limit's 4.1 mA runs on 3 um Metal3 tracks and Metal4 trunks (6 mA), a unit's
# share of it (0.41 mA) on 0.8 um Metal1 source bars and 1.2 um Metal2 straps.
proc trackwidth {net {owner {}}} {
    if {$net in {out vdd} || ($net eq "s" && [string match limit* $owner])} { return 3.0 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net eq "vdd"} { return 6.0 }
    if {$net in {out s}} { return 3.0 }
    return 0.4
}

# Draw one MOS with a tap of its own, sources strapped below, gates above and drains on metal2
# A heavy device gets a source bar and drain strap wide enough for 1.1 mA and a wide drain stub.
proc mos {kind w l ng d g s b {heavy 0}} {
    global band bandy bandtop cursor heavies
    set x [expr {$cursor + 4.3}]
    set y $bandy($band)
    set finger [expr {double($w) / $ng}]
    set pitch [expr {$l + 0.38}]
    set active [expr {$ng * $pitch + 0.3}]
    if {$heavy} { lappend heavies [list $band $x $y $active $finger] }
    set bar [expr {$heavy ? 1.3 : 0.3}]
    set strap [expr {$heavy ? 0.5 : 0.15}]
    place [format "%s_w%s_l%s_ng%d" $kind [string map {. p} $w] [string map {. p} $l] $ng] $x $y

    # Strap the sources
    for {set k 0} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * $pitch}]
        rect m1 $strip [expr {$y - 0.8}] [expr {$strip + 0.16}] [expr {$y + 0.05}]
    }
    rect m1 [expr {$x - 1.35}] [expr {$y - 0.8 - $bar}] [expr {$strip + 0.16}] [expr {$y - 0.8}]
    if {$heavy} {
        # Stack the source bar up to a TopMetal1 plate along its whole length, because the limit's
        # gate drive is set by a replica on vdd, and 10 ohm of source wiring took 9% off the limit.
        set x1 [expr {$strip + 0.16}]
        set y0 [expr {$y - 0.8 - $bar}]
        foreach layer {m2 m3 m4 m5} { rect $layer [expr {$x - 1.35}] $y0 $x1 [expr {$y - 0.8}] }
        foreach layer {via1 via2 via3 via4} { rect $layer [expr {$x - 1.35}] $y0 $x1 [expr {$y - 0.8}] }
        rect via5 [expr {$x - 0.85}] [expr {$y0 + 0.1}] [expr {$x1 - 0.5}] [expr {$y - 0.9}]
        rect m6 [expr {$x - 1.35}] [expr {$y0 - 0.5}] $x1 [expr {$y + 6.0}]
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

    # Tie a heavy device's well along its top too, because rule LU.a allows 20 um to the nearest tie
    if {$heavy} {
        set top [expr {$y + $finger}]
        place ntap_w138 $x [expr {$top + 1.6}]
        rect m1 [expr {$x - 3.8}] [expr {$top + 1.77}] [expr {$x + 1.0}] [expr {$top + 2.43}]
        rect via1 [expr {$x - 3.65}] [expr {$top + 1.95}] [expr {$x - 3.35}] [expr {$top + 2.25}]
        set height [expr {$height + 3.0}]
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {$x - 4.3}] [expr {$y - 0.62}] [expr {$x + $active + 0.62}] [expr {$y + $height + 0.62}]
    }

    set bandtop [expr {max($bandtop, $y + $height + 1.1)}]
    set cursor [expr {$x + $active + 4.15}]
    return $x
}

# Draw the long foldback resistor upright, with a substrate tap at its left, both heads up to tracks
proc rlong {plus minus} {
    global band bandy bandtop cursor
    set x [expr {$cursor + 4.0}]
    set y $bandy($band)
    place ptap [expr {$x - 3.0}] $y
    rect via1 [expr {$x - 2.65}] [expr {$y + 1.85}] [expr {$x - 2.35}] [expr {$y + 2.15}]
    stub vss [expr {$x - 2.65}] [expr {$y + 1.85}]
    place rppd_w0p5_l200 $x $y
    rect via1 [expr {$x + 0.1}] [expr {$y + 200.13}] [expr {$x + 0.4}] [expr {$y + 200.43}]
    stub $plus [expr {$x + 0.1}] [expr {$y + 200.13}]
    rect via1 [expr {$x + 0.1}] [expr {$y - 0.43}] [expr {$x + 0.4}] [expr {$y - 0.13}]
    rect m2 [expr {$x + 0.1}] [expr {$y - 0.43}] [expr {$x + 1.5}] [expr {$y - 0.13}]
    stub $minus [expr {$x + 1.2}] [expr {$y - 0.43}]
    set bandtop [expr {max($bandtop, $y + 201.0)}]
    set cursor [expr {$x + 3.0}]
}

# Bring a resistor's bottom head down onto the s bus by a pad of metal1 and a via1 array
proc landing {x y} {
    rect m1 $x [expr {$y - 7.0}] [expr {$x + 3.96}] $y
    rect via1 [expr {$x + 0.3}] [expr {$y - 6.8}] [expr {$x + 3.66}] [expr {$y - 3.4}]
}

set stubs {}
set heavies {}
set arrayx 10.0
set y 0.0

# Place the current limit, 400 fingers as four devices of 100
foreach row {0 1} {
    band limit$row [expr {$y + 3.0}]
    mos pmos 800 1 100 s vl vdd vdd 1
    mos pmos 800 1 100 s vl vdd vdd 1
    set y [channel]
}

# Place the mirror, a column for each unit with its source resistor below it and its upper device above
# The columns run b0 to b4, the left copy resistors, a, e, the right copy resistors, b5 to b9, so that
# the input unit and the copy sit at the centroid of the output units.
set resistory [expr {$y + 16.0}]
set lowery [expr {$resistory + 11.53}]
band lower $lowery
set columns {}
foreach unit {b0 b1 b2 b3 b4 left a e right b5 b6 b7 b8 b9} {
    if {$unit in {left right}} {
        set gap($unit) [expr {$cursor + 1.0}]
        set cursor [expr {$cursor + 30.0}]
        continue
    }
    set x [expr {$cursor + 4.3}]
    set ng [expr {$unit eq "e" ? 1 : 10}]
    set active [expr {$ng * 0.88 + 0.3}]
    set w [expr {$unit eq "e" ? 20 : 200}]
    place pmos_w${w}_l0p5_ng$ng $x $lowery
    lappend columns [list $unit $x $ng $active]

    # Join the source strips on a bar that sits on the resistor's top head
    for {set k 0} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * 0.88}]
        rect m1 $strip [expr {$lowery - 0.8}] [expr {$strip + 0.16}] [expr {$lowery + 0.05}]
    }
    rect m1 [expr {$x - 1.0}] [expr {$lowery - 1.65}] [expr {$strip + 0.16}] [expr {$lowery - 0.8}]
    if {$unit ne "e"} { place rppd_w4_l9p5 [expr {$x - 1.0}] $resistory }

    # Strap the drains, out past the active area to the strap that rises to the upper device
    set middle [expr {$lowery + 10.0}]
    for {set k 1} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * 0.88}]
        rect via1 [expr {$strip - 0.07}] [expr {$middle - 0.5}] [expr {$strip + 0.23}] [expr {$middle + 0.5}]
    }
    rect m2 [expr {$x + 0.88}] [expr {$middle - 0.5}] [expr {$x + $active + 1.5}] [expr {$middle + 0.5}]

    # Gates on g, the output units' own drains, the input unit's and the copy's by a stub
    gatebar $x $lowery 20 0.5 $ng 0.88 $active
    set top [expr {$lowery + 20.0}]
    if {[string match b* $unit]} {
        rect m1 [expr {$x + $active / 2.0}] [expr {$top + 0.65}] [expr {$x + $active + 1.5}] [expr {$top + 1.05}]
        rect via1 [expr {$x + $active + 0.35}] [expr {$top + 0.7}] [expr {$x + $active + 1.45}] [expr {$top + 1.0}]
        stub g [expr {$x + $active + 0.3}] $middle m2 1.2
    } else {
        set centre [expr {$x + $active / 2.0}]
        rect via1 [expr {$centre - 0.15}] [expr {$top + 0.7}] [expr {$centre + 0.15}] [expr {$top + 1.0}]
        stub g [expr {$centre - 0.15}] [expr {$top + 0.7}]
    }

    # Tie the body to s in a well of its own
    place ntap [expr {$x - 4.0}] $lowery
    rect via1 [expr {$x - 3.65}] [expr {$lowery + 1.85}] [expr {$x - 3.35}] [expr {$lowery + 2.15}]
    stub s [expr {$x - 3.65}] [expr {$lowery + 1.85}]
    rect nwell [expr {$x - 4.3}] [expr {$lowery - 0.62}] [expr {$x + $active + 0.62}] [expr {$lowery + 20.62}]
    set bandtop [expr {max($bandtop, $lowery + 21.1)}]
    set cursor [expr {$x + $active + 4.15}]
}
set y [channel]

# Place the upper devices over their columns: xp_c on the output units, xp_d on a and xp_f on e
set uppery [expr {$y + 3.6}]
band upper $uppery
foreach item $columns {
    lassign $item unit x ng active
    set w [expr {$unit eq "e" ? 20 : 200}]
    place pmos_w${w}_l0p5_ng$ng $x $uppery
    switch -glob $unit {
        b* { set drain out; set gate iins }
        a { set drain iin; set gate iin }
        e { set drain rset; set gate iins }
    }

    # Strap the sources, with the body tap, to the strap from the lower device's drain
    for {set k 0} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * 0.88}]
        rect m1 $strip [expr {$uppery - 0.8}] [expr {$strip + 0.16}] [expr {$uppery + 0.05}]
    }
    rect m1 [expr {$x - 3.92}] [expr {$uppery - 1.6}] [expr {$x + $active + 1.5}] [expr {$uppery - 0.8}]
    rect m1 [expr {$x - 3.92}] [expr {$uppery - 1.6}] [expr {$x - 3.08}] [expr {$uppery + 0.5}]
    rect via1 [expr {$x + $active + 0.35}] [expr {$uppery - 1.55}] [expr {$x + $active + 1.45}] [expr {$uppery - 0.85}]
    rect m2 [expr {$x + $active + 0.3}] [expr {$lowery + 9.5}] [expr {$x + $active + 1.5}] [expr {$uppery - 0.8}]
    place ntap [expr {$x - 4.0}] $uppery
    rect nwell [expr {$x - 4.3}] [expr {$uppery - 0.62}] [expr {$x + $active + 0.62}] [expr {$uppery + 20.62}]

    # Strap the drains
    set middle [expr {$uppery + 10.0}]
    for {set k 1} {$k <= $ng} {incr k 2} {
        set strip [expr {$x + 0.07 + $k * 0.88}]
        rect via1 [expr {$strip - 0.07}] [expr {$middle - 0.5}] [expr {$strip + 0.23}] [expr {$middle + 0.5}]
    }
    rect m2 [expr {$x + 0.88}] [expr {$middle - 0.5}] [expr {$x + $active + 1.5}] [expr {$middle + 0.5}]
    stub $drain [expr {$x + $active + 0.3}] [expr {$middle - 0.5}] m2 1.2

    # Contact the gates
    gatebar $x $uppery 20 0.5 $ng 0.88 $active
    set centre [expr {$x + $active / 2.0}]
    rect via1 [expr {$centre - 0.15}] [expr {$uppery + 20.7}] [expr {$centre + 0.15}] [expr {$uppery + 21.0}]
    stub $gate [expr {$centre - 0.15}] [expr {$uppery + 20.7}]
    set column($unit) $x
}
set bandtop [expr {$uppery + 21.1}]
set y [channel]

# Place the limit replica and the foldback
band replica [expr {$y + 2.0}]
mos nmos 5 2 1 vl vbn vss vss
mos pmos 8 1 1 vl vl vdd vdd
mos nmos 20 2 2 fd out fs vss
mos pmos 8 2 1 fd fd vdd vdd
mos pmos 8 2 1 vl fd vdd vdd
set y [channel]

# Place the foldback capacitor, the input capacitor and the foldback resistor
band caps [expr {$y + 2.0}]
cmim 36.5 out vl
cmim 60 iin vss
rlong fs vss
set y [channel]

# Copy resistors, ten in series from s to the copy's source
# Each side holds five, joined head to head on metal1. The chain starts at the left side's inner
# resistor, next to the input unit's, crosses from the left side's outer top head to the right side's
# outer one on metal3 and metal4, and ends at the right side's inner resistor, next to the copy.
foreach side {left right} {
    for {set i 0} {$i < 5} {incr i} {
        set rx [expr {$gap($side) + 1.0 + $i * 6.0}]
        place rppd_w4_l9p5 $rx $resistory
        lappend copy($side) $rx
    }
}
set chain [concat [lreverse $copy(left)] [lreverse $copy(right)]]
set toptop [expr {$resistory + 9.93}]
set bottom [expr {$resistory - 0.13}]
for {set i 0} {$i < 9} {incr i} {
    if {$i == 4} { continue }
    set a [lindex $chain $i]
    set b [lindex $chain [expr {$i + 1}]]
    set x0 [expr {min($a, $b) + 0.02}]
    set x1 [expr {max($a, $b) + 3.98}]
    if {$i % 2 == 0} {
        rect m1 $x0 [expr {$toptop - 1.5}] $x1 $toptop
    } else {
        rect m1 $x0 [expr {$bottom - 2.0}] $x1 $bottom
    }
}

# Cross over the input unit and the copy on metal3 and metal4, with via arrays above both heads
foreach rx [list [lindex $chain 4] [lindex $chain 5]] {
    foreach layer {m1 m2 m3 m4} {
        rect $layer [expr {$rx + 0.02}] [expr {$toptop - 1.0}] [expr {$rx + 3.98}] [expr {$toptop + 5.0}]
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$rx + 0.3}] [expr {$toptop + 0.6}] [expr {$rx + 3.66}] [expr {$toptop + 4.4}]
    }
}
set crossleft [expr {[lindex $chain 4] + 0.02}]
set crossright [expr {[lindex $chain 5] + 3.98}]
rect m3 $crossleft [expr {$toptop + 0.5}] $crossright [expr {$toptop + 4.5}]
rect m4 $crossleft [expr {$toptop + 0.5}] $crossright [expr {$toptop + 4.5}]

# Bring the far end, se, to a pad under the copy's source bar on metal2
set rx [lindex $chain 9]
set ex $column(e)
rect m1 [expr {$rx + 0.02}] [expr {$bottom - 2.6}] [expr {$rx + 3.98}] $bottom
rect via1 [expr {$rx + 0.3}] [expr {$bottom - 2.4}] [expr {$rx + 3.66}] [expr {$bottom - 0.5}]
rect m2 [expr {$ex - 3.5}] [expr {$bottom - 2.6}] [expr {$rx + 3.98}] [expr {$bottom - 0.3}]
rect m2 [expr {$ex - 3.5}] [expr {$bottom - 2.6}] [expr {$ex + 0.9}] [expr {$lowery - 0.9}]
rect m1 [expr {$ex - 3.5}] [expr {$resistory + 1.0}] [expr {$ex + 0.9}] [expr {$lowery - 0.8}]
rect via1 [expr {$ex - 3.2}] [expr {$resistory + 1.3}] [expr {$ex + 0.6}] [expr {$lowery - 1.1}]

# Kelvin taps of s: every output unit's resistor, the input unit's and the copy chain's first each
# reach the s bus through a via1 array of their own, and the limit's current enters the bus on
# TopMetal2 over the input unit's and the copy's taps. The bus is Metal2 to TopMetal1, joined by via
# arrays over its area.
set landings {}
foreach item $columns {
    lassign $item unit x
    if {$unit ne "e"} { lappend landings [list $unit [expr {$x - 0.98}]] }
}
lappend landings [list e0 [expr {[lindex $chain 0] + 0.02}]]
set xs {}
foreach item $landings {
    lassign $item unit lx
    landing $lx $bottom
    lappend xs $lx
}
set xs [lsort -real $xs]
set busleft [expr {[lindex $xs 0] - 0.5}]
set busright [expr {[lindex $xs end] + 4.46}]
set buslow [expr {$bottom - 14.0}]
set bushigh [expr {$bottom - 3.2}]
foreach layer {m2 m3 m4 m5 m6} { rect $layer $busleft $buslow $busright $bushigh }
foreach layer {via2 via3 via4} {
    rect $layer [expr {$busleft + 0.1}] [expr {$buslow + 0.1}] [expr {$busright - 0.1}] [expr {$bushigh - 0.1}]
}
rect via5 [expr {$busleft + 0.5}] [expr {$buslow + 0.5}] [expr {$busright - 0.5}] [expr {$bushigh - 0.5}]
set feedx [expr {[lindex $chain 0] + 0.02}]
set feedwidth [expr {$column(a) + 2.98 - $feedx}]
rect m7 $feedx $track(limit0,s) [expr {$feedx + $feedwidth}] $bushigh
rect via6 $feedx [expr {$buslow + 0.5}] [expr {$feedx + $feedwidth}] [expr {$bushigh - 0.5}]

# Drop the feed to each of the limit's s tracks
foreach row {0 1} {
    set ty $track(limit$row,s)
    set tw [trackwidth s limit$row]
    rect m4 $feedx $ty [expr {$feedx + $feedwidth}] [expr {$ty + $tw}]
    rect m5 $feedx $ty [expr {$feedx + $feedwidth}] [expr {$ty + $tw}]
    rect m6 $feedx $ty [expr {$feedx + $feedwidth}] [expr {$ty + $tw}]
    rect via3 [expr {$feedx + 0.05}] [expr {$ty + 0.05}] [expr {$feedx + $feedwidth - 0.05}] [expr {$ty + $tw - 0.05}]
    rect via4 [expr {$feedx + 0.05}] [expr {$ty + 0.05}] [expr {$feedx + $feedwidth - 0.05}] [expr {$ty + $tw - 0.05}]
    rect via5 [expr {$feedx + 0.3}] [expr {$ty + 0.3}] [expr {$feedx + $feedwidth - 0.3}] [expr {$ty + $tw - 0.3}]
    rect via6 [expr {$feedx + 0.5}] [expr {$ty + 0.2}] [expr {$feedx + $feedwidth - 0.5}] [expr {$ty + $tw - 0.2}]
}

# Run every stub up to its track
foreach item $stubs {
    lassign $item owner net x y0 layer width
    set ty $track($owner,$net)
    switch $layer {
        m2 {
            set top [expr {$ty + [trackwidth $net $owner] - 0.05}]
            rect m2 $x $y0 [expr {$x + $width}] $top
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

# Join each net's tracks by a metal4 trunk of its own along the left side
set tx 0.0
foreach net [lreverse $nets] {
    set tx [expr {$tx - [trunkwidth $net] - 0.6}]
    set trunkx($net) $tx
}
foreach net $nets {
    set tx $trunkx($net)
    set width [trunkwidth $net]
    set low {}
    set high {}
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        set tw [trackwidth $net $owner]
        rect m3 $tx $ty $bandright($owner) [expr {$ty + $tw}]
        set vw [expr {min($width, $tw)}]
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + $vw - 0.05}] [expr {$ty + $tw - 0.05}]
        if {$low eq "" || $ty < $low} { set low $ty }
        if {$high eq "" || $ty > $high} { set high $ty }
    }
    if {$low eq ""} {
        set low 0.0
        set high 0.0
    }
    rect m4 $tx [expr {$low - 2.0}] [expr {$tx + $width}] [expr {$high + max($width, 0.4)}]
    set trunk($net) [list $tx [expr {$low - 2.0}]]
}

# Join each limit band's TopMetal1 plates and take them to the vdd trunk
set tx $trunkx(vdd)
foreach item $heavies {
    lassign $item owner x y active
    set low [expr {$y - 2.6}]
    rect m6 $tx $low [expr {$x + 1.0}] [expr {$y + 6.0}]
    rect m4 $tx $low [expr {$tx + 6.0}] [expr {max($y + 6.0, [lindex $trunk(vdd) 1] + 1.0)}]
    rect m5 $tx $low [expr {$tx + 6.0}] [expr {$y + 6.0}]
    rect via4 [expr {$tx + 0.1}] [expr {$low + 0.1}] [expr {$tx + 5.9}] [expr {$y + 5.9}]
    rect via5 [expr {$tx + 0.5}] [expr {$low + 0.5}] [expr {$tx + 5.5}] [expr {$y + 5.5}]
}

# Write the heater path's geometry for doc/wilson_wiring.py
set wiring [open $build/wilson_wiring.txt w]
foreach item $landings {
    lassign $item unit lx
    puts $wiring "landing $unit $lx"
}
foreach rx $chain { puts $wiring "chain $rx" }
foreach item $columns {
    lassign $item unit x ng active
    puts $wiring "column $unit $x $ng $active"
}
foreach name {resistory lowery uppery toptop bottom busleft busright buslow bushigh feedx feedwidth crossleft crossright} {
    puts $wiring "param $name [set $name]"
}
foreach item $heavies { puts $wiring "limit $item" }
foreach key [array names track] {
    lassign [split $key ,] owner net
    puts $wiring "track $owner $net $track($key) [trackwidth $net $owner] $bandright($owner)"
}
foreach net $nets {
    puts $wiring "trunk $net $trunkx($net) [trunkwidth $net] [lindex $trunk($net) 1]"
}
close $wiring

# Label the ports on their trunks, in the schematic's order
set order 1
foreach net $ports {
    lassign $trunk($net) tx ty
    box values $tx $ty [expr {$tx + 0.4}] [expr {$ty + 1.0}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "wilson size [box size]"
gds write $build/wilson.gds
quit -noprompt
