# Bias rails layout

set build build/layout
set ports {vdd vss ibias vbn vbp}
set nets $ports

source layout/common.tcl
load bias

set arrayx 0.0
set stubs {}

# Place the NMOS units as one matched row, the reference in the middle
band nmos 1.0
mos nmos 5 2 1 vbp ibias vss vss
mos nmos 5 2 1 ibias ibias vss vss
mos nmos 5 2 1 vbn vbn vss vss
set y [channel]

# Place the PMOS units as one matched row
band pmos [expr {$y + 2.0}]
mos pmos 10 2 1 vbp vbp vdd vdd
mos pmos 10 2 1 vbn vbp vdd vdd
set y [channel]

# Place the rail decoupling
band caps [expr {$y + 2.0}]
cmim 20 vbp vdd
cmim 20 vbn vss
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

# Join each net's tracks by a metal4 trunk along the left side, down to the cell's foot
set foot -3.0
set tx [expr {-1.0 * [llength $nets] - 1.0}]
foreach net $nets {
    set high $foot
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
puts "bias size [box size]"
gds write $build/bias.gds
quit -noprompt
