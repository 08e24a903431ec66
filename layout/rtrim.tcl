# R_REF layout

set build build/layout
set ports {x vss trim4 trim3 trim2 trim1 trim0}
set nets [concat $ports {sw4 sw3 sw2 sw1 sw0}]

source layout/common.tcl
load rtrim

# Width of a net's track and trunk, wide for the nets that carry R_REF's current
proc trackwidth {net {owner {}}} {
    if {$net in {x vss}} { return 1.2 }
    return 0.4
}

proc trunkwidth {net} {
    if {$net in {x vss}} { return 3.0 }
    return 0.4
}

# Unit array
# Every resistor is a whole number of the unit runit (rppd, 1 um x 19.2 um) in series, and two units make R1
# in vtoi. The main resistor is a string of 3 units in parallel with one of 10 (30/13 units), and the legs
# are 15, 30, 60, 120 and 240 units, so that code 16 gives exactly two units and no leg has a remainder.
# The strings run through the array's cells in turn, left to right in even rows and back in odd ones,
# so that the short strings, which carry most of the current, fill row 0 next to the ports, leg2 row 1, leg1
# rows 2 and 3, and leg0 rows 4 to 7. A row ends in a dummy unit on each side, and the two spare cells of
# row 0 are dummies too, each shorted to vss.
# The wiring and vias add about 20 ohm to the 3-unit string and 22 ohm to R1 at 27 C (0.12% of R_REF at code
# 16 against 0.22% of R1), which the trim takes out. Metal and vias rise about 3500 ppm/K against rppd's
# 170 ppm/K, so the ratio moves a further 0.03% by 105 C at wcs.
set columns 60
set rows 8
set unitpitch 1.75
set strings {{main_a x vss 3} {main_b x vss 10} {leg4 x sw4 15} {leg3 x sw3 30} {spare vss vss 2}
    {leg2 x sw2 60} {leg1 x sw1 120} {leg0 x sw0 240}}
set arrayx 2.0
set stubs {}
set y 1.0

# Unit heads, above and below the body, as metal1 rectangles relative to the unit's origin
array set head {bottom {0.02 -0.43 0.98 -0.13} top {0.02 19.33 0.98 19.63}}

proc opposite {side} {
    if {$side eq "bottom"} { return top } else { return bottom }
}

# Map the cells to strings in turn
set cells {}
foreach item $strings {
    lassign $item name first last count
    for {set k 0} {$k < $count} {incr k} {
        if {$name eq "spare"} { lappend cells {} } else { lappend cells [list $name $k $count $first $last] }
    }
}

set index 0
for {set row 0} {$row < $rows} {incr row} {
    band row$row $y
    set rowy($row) $y

    # Place the row and its dummies
    for {set column -1} {$column <= $columns} {incr column} {
        place runit [unitx $column] $y
    }
    foreach column [list -1 $columns] {
        dummy $column $y
    }

    # Join each unit to the one before it in its string
    for {set step 0} {$step < $columns} {incr step} {
        set column [expr {$row % 2 == 0 ? $step : $columns - 1 - $step}]
        set cell [lindex $cells $index]
        incr index
        if {$cell eq ""} {
            dummy $column $y
            continue
        }
        lassign $cell name k count first last
        if {$k == 0} {
            set entry bottom
            headstub $first $column $y $entry
        } elseif {$previous(row) == $row} {
            set entry $previous(exit)
            lassign [headbox $previous(column) $y $entry] a0 b0 a1 b1
            lassign [headbox $column $y $entry] c0 d0 c1 d1
            rect m1 [expr {min($a0, $c0)}] $b0 [expr {max($a1, $c1)}] $b1
        } else {
            # Climb from the last unit of the row below, over that unit on metal2
            set entry bottom
            lassign [headbox $column $previous(y) $previous(exit)] a0 b0 a1 b1
            lassign [headbox $column $y bottom] c0 d0 c1 d1
            rect via1 [expr {$a0 + 0.08}] $b0 [expr {$a1 - 0.08}] $b1
            rect via1 [expr {$c0 + 0.08}] $d0 [expr {$c1 - 0.08}] $d1
            rect m2 [expr {$a0 + 0.08}] $b0 [expr {$a1 - 0.08}] $d1
        }
        set exit [opposite $entry]
        if {$k == $count - 1} { headstub $last $column $y $exit }
        array set previous [list row $row column $column y $y exit $exit]
    }
    set bandtop [expr {$y + 19.81}]
    set y [expr {[channel] + 1.5}]
}

# Place the leg switches, widths scaled with the leg conductances
band switches [expr {$y + 2.0}]
mos nmos 32 0.45 8 sw4 trim4 vss vss
mos nmos 16 0.45 4 sw3 trim3 vss vss
mos nmos 8 0.45 2 sw2 trim2 vss vss
mos nmos 4 0.45 1 sw1 trim1 vss vss
mos nmos 2 0.45 1 sw0 trim0 vss vss
set y [channel]

# Run every stub up to its track
foreach item $stubs {
    lassign $item owner net x y0 layer width
    set ty $track($owner,$net)
    set top [expr {$ty + [trackwidth $net] - 0.05}]
    rect m2 $x $y0 [expr {$x + $width}] $top
    rect via2 $x [expr {$ty + 0.05}] [expr {$x + $width}] $top
}

# Join each net's tracks by a metal4 trunk of its own along the left side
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
puts "rtrim size [box size]"
gds write $build/rtrim.gds
quit -noprompt
