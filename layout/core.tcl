# Core layout

set build build/layout
set ports {vdd vss i1 i1s i2 i2s i3 i3s iout y x o1 o2 vbn vbp}
set nets [concat $ports {q1c q2c q3c q4c a b c f1 g2 g3 vcl vch2 vch3 ys xs nb pb tail}]

source layout/common.tcl
load core

# Width of a net's track, wide for the quad's emitter and base straps in the array's bands
proc trackwidth {net {owner {}}} {
    global quadnets strapwidth
    if {[string match array* $owner] && $net in $quadnets} { return $strapwidth }
    return 0.4
}

# Map the quad's 16 x 16 units in common centroid, mirrored about both middles, in a ring of dummies
# Each device takes eight units in each of eight rows, and all four share the array's centre.
set pattern {{1 2} {3 4}}
array set collector {1 q1c 2 q2c 3 q3c 4 q4c}
array set base {1 a 2 b 3 b 4 c}
array set emitter {1 vss 2 a 3 c 4 vss}
for {set row 0} {$row < 18} {incr row} {
    for {set column 0} {$column < 18} {incr column} {
        set cnet($column,$row) vss
        set bnet($column,$row) vss
        set enet($column,$row) vss
        if {$row > 0 && $row < 17 && $column > 0 && $column < 17} {
            set i [expr {$column - 1}]
            set j [expr {$row - 1}]
            set device [lindex $pattern [expr {($j % 2) ^ ($j >= 8)}] [expr {($i % 2) ^ ($i >= 8)}]]
            set cnet($column,$row) $collector($device)
            set bnet($column,$row) $base($device)
            set enet($column,$row) $emitter($device)
        }
    }
}

set stubs {}
set y 0.0
set arrayx 10.0
set pitch 10.0

# Quad wiring, which doc/quad_wiring.py reads back from build/layout/quad_wiring.txt
# Every array row has a strap of metal3 to metal5 for each of its emitter and base nets, and each
# net's straps meet on a TopMetal1 spine of its own near the array's middle column. The spine is fed
# at the array's centre by a TopMetal2 bar from the net's trunk, its only joint with the rest of the net,
# so that no other block's current flows through the quad's wiring.
set quadnets {vss a b c}
set strapwidth 2.4
set emitterwidth 2.6
set basewidth 2.0
set baselow 2.45
set spinewidth 16.0
set feedwidth 4.0
array set spinex {a 71.5 vss 90.0 c 108.5 b 127.0}
set wiring [open $build/quad_wiring.txt w]

# Place the quad, a band for each row of units
for {set row 0} {$row < 18} {incr row} {
    band array$row [expr {$y + 3.33}]
    set uy $bandy(array$row)
    for {set column 0} {$column < 18} {incr column} {
        set ux [expr {$arrayx + 3.35 + $column * $pitch}]
        place npn2 $ux $uy
        rect via1 [expr {$ux - 0.75}] [expr {$uy + 1.09}] [expr {$ux - 0.45}] [expr {$uy + 1.39}]
        stub $cnet($column,$row) [expr {$ux - 0.75}] [expr {$uy + 1.09}]
        stub $enet($column,$row) $ux [expr {$uy + 0.3}] m2 $emitterwidth
        # Bring the base out past the unit's ring, clear of the next unit's collector stub
        rect m1 [expr {$ux + 2.7}] [expr {$uy - $baselow}] [expr {$ux + 6.0}] [expr {$uy - 1.02}]
        rect via1 [expr {$ux + 6.0 - $basewidth + 0.05}] [expr {$uy - $baselow + 0.05}] [expr {$ux + 5.95}] [expr {$uy - 1.07}]
        stub $bnet($column,$row) [expr {$ux + 6.0 - $basewidth}] [expr {$uy - $baselow}] m2 $basewidth
        puts $wiring "unit $row $column $ux $uy $cnet($column,$row) $bnet($column,$row) $enet($column,$row)"
    }
    place ptap [expr {$arrayx - 2.0}] [expr {$uy - 2.0}]
    rect via1 [expr {$arrayx - 1.65}] [expr {$uy - 0.15}] [expr {$arrayx - 1.35}] [expr {$uy + 0.15}]
    stub vss [expr {$arrayx - 1.65}] [expr {$uy - 0.15}]
    set bandtop [expr {$uy + 3.78}]
    set y [channel]
}

# Place the quad's servos, followers and cascode bias
band servo [expr {$y + 2.0}]
mos nmos 10 1 1 vdd i1s f1 vss
mos nmos 2.5 2 1 f1 vbn vss vss
mos pmos 20 0.5 2 vss f1 b b
mos pmos 10 2 1 b vbp vdd vdd
mos nmos 10 1 1 vdd i2s g2 vss
mos nmos 2.5 2 1 g2 vbn vss vss
mos nmos 20 2 1 a g2 vss vss
mos nmos 10 1 1 vdd i3s g3 vss
mos nmos 2.5 2 1 g3 vbn vss vss
mos nmos 20 2 1 c g3 vss vss
mos pmos 10 2 1 vcl vbp vdd vdd
mos nmos 1 2.5 1 vcl vcl vss vss
mos pmos 5 2 1 vch2 vbp vdd vdd
mos nmos 1 6 1 vch2 vch2 a vss
mos pmos 5 2 1 vch3 vbp vdd vdd
mos nmos 1.5 6 1 vch3 vch3 c vss
set y [channel]

# Place the collector cascodes
band cascode [expr {$y + 2.0}]
mos nmos 60 0.5 6 i1 vcl q1c vss
mos nmos 40 0.5 4 i2 vch2 q2c vss
mos nmos 60 0.5 6 i3 vch3 q3c vss
mos nmos 400 0.5 40 iout vcl q4c vss
set y [channel]

# Place the level shifters' bias chain, then their sources and followers finger by finger, interdigitated
band shift [expr {$y + 2.0}]
mos pmos 2.5 2 1 nb vbp vdd vdd
mos nmos 4 4 1 nb nb vss vss
mos nmos 4 4 1 pb nb vss vss
mos pmos 15 8 1 pb pb vdd vdd
foreach side {y x x y y x x y} {
    mos pmos 15 8 1 ${side}s pb vdd vdd
}
foreach side {y x x y y x x y} {
    mos pmos 20 6 1 vss $side ${side}s ${side}s
}
set y [channel]

# Place the CCII input pair finger by finger in common centroid, then its tail
band pair [expr {$y + 2.0}]
foreach side {1 2 2 1 1 2 2 1} {
    if {$side == 1} { mos nmos 25 12 1 o1 ys tail vss } else { mos nmos 25 12 1 o2 xs tail vss }
}
mos nmos 0.5 2 1 tail vbn vss vss
set y [channel]

# Place the servo compensation capacitors
band caps [expr {$y + 2.0}]
cmim 40 i1 vss
cmim 45 i2 vss
cmim 60 i3 vss
cmim 26 i1 b
set y [channel]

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

# Strap the quad's emitters and bases, each net's straps joined on its spine by stacked vias
set trunkx [expr {-[llength $nets] - 2.0}]
array set feedoffset {a -9.75 vss -3.25 c 3.25 b 9.75}
set centre [expr {($track(array0,vss) + $track(array17,vss) + $strapwidth) / 2.0}]
foreach net $quadnets {
    set x0 [expr {$spinex($net) - $spinewidth / 2.0}]
    set x1 [expr {$spinex($net) + $spinewidth / 2.0}]
    set low {}
    set high {}
    foreach key [array names track array*,$net] {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        set top [expr {$ty + $strapwidth}]
        set left [expr {$arrayx - 2.0}]
        rect m3 $left $ty $bandright($owner) $top
        rect m4 $left $ty $bandright($owner) $top
        rect m5 $left $ty $bandright($owner) $top
        rect via3 [expr {$left + 0.05}] [expr {$ty + 0.05}] [expr {$bandright($owner) - 0.05}] [expr {$top - 0.05}]
        rect via4 [expr {$left + 0.05}] [expr {$ty + 0.05}] [expr {$bandright($owner) - 0.05}] [expr {$top - 0.05}]
        rect via5 [expr {$x0 + 0.35}] [expr {$ty + 0.05}] [expr {$x1 - 0.35}] [expr {$top - 0.05}]
        puts $wiring "strap [string range $owner 5 end] $net $ty $left $bandright($owner)"
        if {$low eq "" || $ty < $low} { set low $ty }
        if {$high eq "" || $ty > $high} { set high $ty }
    }
    rect m6 $x0 [expr {$low - 0.5}] $x1 [expr {$high + $strapwidth + 0.5}]
    puts $wiring "spine $net $x0 $x1 [expr {$low - 0.5}] [expr {$high + $strapwidth + 0.5}]"

    # Feed the spine at the array's centre from the net's trunk
    set tx [expr {$trunkx + [lsearch $nets $net]}]
    set fy [expr {$centre + $feedoffset($net) - $feedwidth / 2.0}]
    set cy [expr {$fy + $feedwidth / 2.0}]
    rect m7 [expr {$tx - 0.8}] $fy $x1 [expr {$fy + $feedwidth}]
    rect via6 $x0 $fy $x1 [expr {$fy + $feedwidth}]
    rect m6 [expr {$tx - 0.8}] [expr {$cy - 1.0}] [expr {$tx + 1.2}] [expr {$cy + 1.0}]
    rect via6 [expr {$tx - 0.8}] [expr {$cy - 1.0}] [expr {$tx + 1.2}] [expr {$cy + 1.0}]
    rect m5 [expr {$tx - 0.3}] [expr {$cy - 0.5}] [expr {$tx + 0.7}] [expr {$cy + 0.5}]
    rect via5 [expr {$tx - 0.11}] [expr {$cy - 0.31}] [expr {$tx + 0.51}] [expr {$cy + 0.31}]
    rect via4 [expr {$tx + 0.05}] [expr {$cy - 0.15}] [expr {$tx + 0.35}] [expr {$cy + 0.15}]
    set feed($net) $cy
    puts $wiring "feed $net $cy $tx"
}
foreach name {strapwidth emitterwidth basewidth baselow spinewidth feedwidth} {
    puts $wiring "param $name [set $name]"
}
close $wiring

# Join each net's tracks by a metal4 trunk of its own along the left side, the quad's straps by their feed
set index 0
foreach net $nets {
    set tx [expr {$trunkx + $index}]
    set low {}
    set high {}
    if {[info exists feed($net)]} {
        set low [expr {$feed($net) - 0.2}]
        set high $low
    }
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        if {[string match array* $owner] && $net in $quadnets} { continue }
        set ty $track($key)
        rect m3 $tx $ty $bandright($owner) [expr {$ty + 0.4}]
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + 0.35}] [expr {$ty + 0.35}]
        if {$low eq "" || $ty < $low} { set low $ty }
        if {$high eq "" || $ty > $high} { set high $ty }
    }
    rect m4 $tx [expr {$low - 2.0}] [expr {$tx + 0.4}] [expr {$high + 0.4}]
    set trunk($net) [list $tx [expr {$low - 2.0}]]
    incr index
}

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
puts "core size [box size]"
gds write $build/core.gds
quit -noprompt
