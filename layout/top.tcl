# saaflowheater macro

set build build/layout
set ports {vdd vss heat hsense vctrl iref2 ibias trim4 trim3 trim2 trim1 trim0 mode rset cct}

# Block ports on the macro's nets, as blocks/saaflowheater.spice joins them with every pair closed
set blocks {
    bias {vdd vdd vss vss ibias ibias vbn vbn vbp vbp}
    ctsel {vdd vdd vss vss mode mode vctrl vctrl cct cct vin vin vbn vbn vbp vbp}
    vtoi {vdd vdd vss vss vctrl vin i1 i1 drv vgate gate vgate vbn vbn vbp vbp}
    core {vdd vdd vss vss i1 i1 i1s i1 i2 iref2 i2s iref2 i3 i3 i3s i3 iout iout y hsense x x o1 o1 o2 o2 vbn vbn vbp vbp}
    ccii_out {vdd vdd vss vss o1 o1 o2 o2 x x z i3 drv xgate gate xgate vbn vbn vbp vbp}
    rtrim {x x vss vss trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0}
    wilson {vdd vdd vss vss iin iout iins iout out heat vbn vbn vbp vbp rset rset}
    ctamp {vdd vdd vss vss mode mode rset rset hsense hsense vctrl vctrl cct cct ccts cct vbn vbn vbp vbp}
}

# Tracks of the channel from the macro's edge inwards: supplies and heater, then the pins grouped, then inner nets
set tracks {vdd vss heat hsense vctrl iref2 ibias trim4 trim3 trim2 trim1 trim0 mode rset cct
    vbn vbp i1 i3 iout x o1 o2 xgate vgate vin}

# Read the drawn blocks with their kit cells
gds readonly true
gds rescale false
foreach {name map} $blocks { gds read $build/$name.gds }
load saaflowheater

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Width of a track: the supplies and the heater take 4 mA, 6 um of Metal3 carries 12 mA
proc trackwidth {net} {
    if {$net in {vdd vss heat}} { return 6.0 }
    return 1.0
}

# Read the blocks' outlines and port trunks
set file [open $build/ports.txt]
while {[gets $file line] >= 0} {
    switch [lindex $line 0] {
        bbox { set outline([lindex $line 1]) [lrange $line 2 end] }
        trunk { set trunk([lindex $line 1],[lindex $line 2]) [lrange $line 3 end] }
    }
}
close $file

# Place the blocks in one row, bottoms level, 20 um apart
set x 0.0
set bottom 0.0
foreach {name map} $blocks {
    lassign $outline($name) left low right high
    set offset($name) [list [expr {$x - $left}] [expr {-$low}]]
    getcell $name child 0 0 parent [expr {$x - $left}] [expr {-$low}]
    set x [expr {$x + $right - $left + 20.0}]
}
set macroright [expr {$x - 20.0}]

# Lay the channel's tracks below the row, the first one nearest the blocks
set ty -12.0
foreach net $tracks {
    set ty [expr {$ty - [trackwidth $net]}]
    set track($net) $ty
    set ty [expr {$ty - 1.5}]
}
set macrobottom [expr {$ty - 4.0}]

# Drop every port trunk onto its net's track, through a via3 array where they cross
foreach {name map} $blocks {
    lassign $offset($name) dx dy
    foreach {port net} $map {
        lassign $trunk($name,$port) x0 y0 x1 y1
        set x0 [expr {$x0 + $dx}]
        set x1 [expr {$x1 + $dx}]
        set y0 [expr {$y0 + $dy}]
        set ty $track($net)
        set tw [trackwidth $net]
        rect m4 $x0 $ty $x1 [expr {$y0 + 1.0}]
        rect via3 [expr {$x0 + 0.05}] [expr {$ty + 0.05}] [expr {$x1 - 0.05}] [expr {$ty + $tw - 0.05}]
        lappend reach($net) $x0 $x1
    }
}

# Run each track across its drops, a pin's out to the macro's left edge
set macroleft -12.0
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    set from [lindex $xs 0]
    if {$net in $ports} { set from $macroleft }
    rect m3 $from $track($net) [lindex $xs end] [expr {$track($net) + [trackwidth $net]}]
}

# Label the pins at the macro's left edge, in the schematic's order
set order 1
foreach net $ports {
    box values $macroleft $track($net) [expr {$macroleft + 1.0}] [expr {$track($net) + [trackwidth $net]}]
    label $net c metal3
    port make $order
    incr order
}

select top cell
puts "saaflowheater size [box size]"
gds write $build/saaflowheater.gds
quit -noprompt
