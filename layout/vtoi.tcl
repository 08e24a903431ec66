# V-to-I converter layout

set build build/layout
set ports {vdd vss vctrl i1 drv gate vbn vbp}
set nets [concat $ports {tail fold1 fold2 f nb vcn nrep pb pa pm1 pm2 kp k vcg ncg km cm}]

source layout/common.tcl
load vtoi

# Repeat the ties of tall and wide pmos wells
set wellties 1

# Width of a net's track and trunk, wide for the nets that carry I1 through R1
proc trackwidth {net {owner {}}} {
    if {$net in {f vss}} { return 1.2 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net in {f vss}} { return 3.0 }
    return 0.4
}

# Unit heads, above and below the body, as metal1 rectangles relative to the unit's origin
array set head {bottom {0.02 -0.43 0.98 -0.13} top {0.02 19.33 0.98 19.63}}
set unitpitch 1.75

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
