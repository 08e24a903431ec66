# Constant-temperature amplifier layout

set build build/layout
set ports {vdd vss mode rset hsense vctrl cct ccts vbn vbp}
set nets [concat $ports {cpmode inp inn tail fold1 fold2 nb vcn nrep vcn2 lev mid1 pb pa pm1 pm2 fgate fsrc fdrv wsrc wgate}]

source layout/common.tcl
load ctamp

# Repeat the ties of tall and wide pmos wells
set wellties 1

proc trackwidth {net} {
    if {$net in {vdd vss}} { return 1.2 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net in {vdd vss}} { return 3.0 }
    return 0.4
}

# Draw a resistor as a string of equal rppd segments, heads joined on metal1 in turn below and above
proc rstring {width length count first last} {
    global band bandy bandtop cursor
    set cell [format "rppd_w%s_l%s" [string map {. p} $width] [string map {. p} $length]]
    set y $bandy($band)
    set pitch [expr {$width + 0.75}]
    set x [expr {$cursor + 1.0}]
    set head(bottom) [list [expr {$y - 0.43}] [expr {$y - 0.13}]]
    set head(top) [list [expr {$y + $length + 0.13}] [expr {$y + $length + 0.43}]]
    for {set k 0} {$k < $count} {incr k} {
        set ux [expr {$x + $k * $pitch}]
        place $cell $ux $y
        set entry [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set exit [expr {$entry eq "bottom" ? "top" : "bottom"}]
        if {$k == 0} {
            lassign $head($entry) y0 y1
            rect via1 [expr {$ux + 0.1}] $y0 [expr {$ux + $width - 0.1}] $y1
            stub $first [expr {$ux + 0.1}] $y0 m2 [expr {$width - 0.2}]
        } else {
            lassign $head($entry) y0 y1
            rect m1 [expr {$ux - $pitch + 0.02}] $y0 [expr {$ux + $width - 0.02}] $y1
        }
        if {$k == $count - 1} {
            lassign $head($exit) y0 y1
            rect via1 [expr {$ux + 0.1}] $y0 [expr {$ux + $width - 0.1}] $y1
            stub $last [expr {$ux + 0.1}] $y0 m2 [expr {$width - 0.2}]
        }
    }
    set bandtop [expr {max($bandtop, $y + $length + 0.61)}]
    set cursor [expr {$x + $count * $pitch + 1.0}]
}

# Give each net of the band a metal3 track above it, in the order of nets, and return the channel's top
# A track ends just past its own net's last stub, which keeps the input nets' capacitance down.
proc channel {} {
    global band bandtop stubs nets track trackright
    set used {}
    foreach item $stubs {
        lassign $item owner net x y layer width
        if {$owner eq $band} {
            if {$net ni $used} {
                lappend used $net
                set trackright($band,$net) 0
            }
            set trackright($band,$net) [expr {max($trackright($band,$net), $x + $width + 0.7)}]
        }
    }
    set y [expr {$bandtop + 1.5}]
    foreach net $nets {
        if {$net in $used} {
            set track($band,$net) $y
            set y [expr {$y + [trackwidth $net] + 0.6}]
        }
    }
    return [expr {$y + 0.5}]
}

set arrayx 2.0
set stubs {}
set y 1.0

# Place the resistors in strings of 45 um and 55 um segments, then the floor and the clamp
band control $y
rstring 1 45 6 vcn nb
rstring 1 45 10 pa pb
rstring 1 55 14 fsrc vss
rstring 0.5 45 10 wgate wsrc
mos pmos 1 20 1 fgate vbp vdd vdd
mos nmos 4 20 1 fgate fgate fsrc vss
mos pmos 1 20 1 fdrv vbp vdd vdd
mos nmos 4 20 1 fdrv fgate cct vss
mos pmos 4 2 1 cct fdrv vdd vdd
cmim 20 fdrv vdd
mos nmos 2 2 1 vdd vctrl wsrc vss
mos nmos 2 2 1 wsrc vbn vss vss
mos pmos 2 2 1 wgate vbp vdd vdd
mos pmos 10 2 1 vss wgate cct cct
set y [channel]

# Place the fold sinks and their replica, the sinks in common centroid over two bands
band sinks_low [expr {$y + 2.0}]
foreach unit {fold1 fold2 nrep fold2 fold1} { mos nmos 80 40 4 $unit nb vss vss }
set y [channel]
band sinks_high [expr {$y + 2.0}]
foreach unit {fold2 fold1 nrep fold1 fold2} { mos nmos 80 40 4 $unit nb vss vss }
set y [channel]

# Place the mode inverter and the input switches next to the pair, to keep inp and inn short
band pair [expr {$y + 2.0}]
mos nmos 1 0.45 1 cpmode mode vss vss
mos pmos 2 0.45 1 cpmode mode vdd vdd
mos nmos 2 1 1 rset mode inp vss
mos pmos 4 1 1 rset cpmode inp vdd
mos nmos 2 1 1 vctrl cpmode inp vss
mos pmos 4 1 1 vctrl mode inp vdd
mos nmos 2 1 1 hsense mode inn vss
mos pmos 4 1 1 hsense cpmode inn vdd
mos nmos 2 1 1 ccts cpmode inn vss
mos pmos 4 1 1 ccts mode inn vdd

# Place the input pair in common centroid and its tail
foreach side {a b b a} {
    if {$side eq "a"} { mos pmos 20 4 1 fold1 inp tail tail } else { mos pmos 20 4 1 fold2 inn tail tail }
}
mos pmos 4 2 1 tail vbp vdd vdd
set y [channel]

# Place the cascode load, its mirror devices interleaved, then the fold cascodes and their bias
band load [expr {$y + 2.0}]
foreach side {a b b a a b b a} {
    set drain [expr {$side eq "a" ? "pm1" : "pm2"}]
    mos pmos 20 20 1 $drain pa vdd vdd
}
mos pmos 40 2 2 pa pb pm1 vdd
mos pmos 40 2 2 cct pb pm2 vdd
mos pmos 2.5 2 1 vcn vbp vdd vdd
mos nmos 40 4 2 nb vcn nrep vss
mos nmos 80 4 4 mid1 vcn fold1 vss
mos nmos 80 4 4 pb vcn2 mid1 vss
mos nmos 80 4 4 cct vcn fold2 vss
mos pmos 1 2 1 vcn2 vbp vdd vdd
mos nmos 10 4 1 vcn2 vcn2 lev vss
mos nmos 10 4 1 lev lev vss vss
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

# Join each net's tracks by a metal4 trunk of its own along the left side, the ports' down to the bottom edge
set edge -2.0
set tx 0.0
foreach net $nets { set tx [expr {$tx - [trunkwidth $net] - 0.6}] }
set tx [expr {$tx - 1.0}]
foreach net $nets {
    set tw [trunkwidth $net]
    set low {}
    set high {}
    foreach key [array names track *,$net] {
        set owner [lindex [split $key ,] 0]
        set ty $track($key)
        set top [expr {$ty + [trackwidth $net]}]
        rect m3 $tx $ty $trackright($key) $top
        rect via3 [expr {$tx + 0.05}] [expr {$ty + 0.05}] [expr {$tx + $tw - 0.05}] [expr {$top - 0.05}]
        if {$low eq "" || $ty < $low} { set low $ty }
        if {$high eq "" || $ty > $high} { set high $ty }
    }
    if {$net in $ports} { set low [expr {$edge + 2.0}] }
    rect m4 $tx [expr {$low - 2.0}] [expr {$tx + $tw}] [expr {$high + [trackwidth $net]}]
    set trunk($net) [list $tx $tw]
    set tx [expr {$tx + $tw + 0.6}]
}

# Label the ports at the foot of their trunks on the bottom edge, in the schematic's order
set order 1
foreach net $ports {
    lassign $trunk($net) tx tw
    box values $tx $edge [expr {$tx + $tw}] [expr {$edge + 1.0}]
    label $net c metal4
    port make $order
    incr order
}

select top cell
puts "ctamp size [box size]"
gds write $build/ctamp.gds
quit -noprompt
