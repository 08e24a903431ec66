# Control voltage selector layout

set build build/layout
set ports {vdd vss mode vctrl cct vin vbn vbp}
set nets [concat $ports {cpmode out tail first diode zero}]

source layout/common.tcl
load ctsel

# Repeat the ties of tall and wide pmos wells
set wellties 1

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

set arrayx 0.0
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
