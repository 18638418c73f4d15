# CFIA port array layout
#
# Draws one matched port array (cfia_quad_n or cfia_quad_p) from the
# parameter file named by QUAD_PARAMS and writes CELL.mag and CELL.gds into
# QUAD_OUT. Run it as
#   QUAD_PARAMS=build/layout/sky130/cfia_quad_n.params.tcl QUAD_OUT=build/layout/sky130 \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/cfia_quad.tcl

source $::env(QUAD_PARAMS)
set out [file normalize $::env(QUAD_OUT)]
cd $out
units internal
snap internal

# Magic's internal unit is 5 nm, the manufacturing grid
proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc microns {value} {
    return [expr {$value / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer xc yc size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

proc selection_box {layer x0 y0 x1 y1} {
    select clear
    box values $x0 $y0 $x1 $y1
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "cfia_quad: no $layer found in the unit cell"
    }
    return [lmap value $found {microns $value}]
}

# Tile the 4 x 4 common-centroid square

# Each device appears once in every row and column, and the square is point
# symmetric, so all four devices share the centre. Larger arrays repeat it.
set base {{A B C D} {C D A B} {B A D C} {D C B A}}
set repeat [expr {int(round(sqrt($quad(units) / 4.0)))}]
if {4 * $repeat * $repeat != $quad(units)} {
    error "cfia_quad: units must be 4, 16, 36 and so on, not $quad(units)"
}
set core [expr {4 * $repeat}]
set size [expr {$core + 2}]
set pattern {}
for {set row 0} {$row < $size} {incr row} {
    set line {}
    for {set column 0} {$column < $size} {incr column} {
        if {$row == 0 || $column == 0 || $row == $size - 1 || $column == $size - 1} {
            lappend line X
        } else {
            lappend line [lindex $base [expr {($row - 1) % 4}] [expr {($column - 1) % 4}]]
        }
    }
    lappend pattern $line
}

# Name each device's nets

# Device X is the dummy, with every terminal on the body net.
set body $quad(body)
foreach device {A B C D} {
    set gate_net($device) [dict get $quad(gate) $device]
    set drain_net($device) [dict get $quad(drain) $device]
    set source_net($device) [dict get $quad(source) $device]
}
set gate_net(X) $body
set drain_net(X) $body
set source_net(X) $body

# Generate the unit transistor
load cfia_quad_scratch
box 0 0 0 0
magic::gencell sky130::$quad(device) unit w $quad(finger_w) l $quad(l) nf $quad(fingers) \
    guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1
set unit [lindex [cellname list children cfia_quad_scratch] 0]

# Measure the unit around its origin
load $unit
select top cell
set cell_box [box values]
lassign $cell_box cx0 cy0 cx1 cy1
set diff [selection_box $quad(diff_type) $cx0 $cy0 $cx1 $cy1]
lassign $diff dx0 dy0 dx1 dy1
set gate_pad [selection_box metal1 $cx0 [expr {[grid $dy1] + 1}] $cx1 [expr {$cy1 + 400}]]
set half_l [grid [expr {$quad(l) / 2.0}]]
set first_strip [selection_box metal1 [grid $dx0] [grid $dy0] [expr {[grid $dx0] + $half_l}] [grid $dy1]]
set last_strip [selection_box metal1 [expr {[grid $dx1] - $half_l}] [grid $dy0] [grid $dx1] [grid $dy1]]
set strip_width [expr {[lindex $first_strip 2] - [lindex $first_strip 0]}]
set strip_pitch [expr {([lindex $last_strip 0] - [lindex $first_strip 0]) / $quad(fingers)}]
set strip_offset [expr {[lindex $first_strip 0] - $dx0}]
lassign $gate_pad gx0 gy0 gx1 gy1
puts "cfia_quad: unit $unit diff [format %.3f [expr {$dx1 - $dx0}]] x [format %.3f [expr {$dy1 - $dy0}]] um, strip pitch [format %.3f $strip_pitch] um"

# Work out the row and track positions

# A channel under each row carries that row's source and drain tracks, and
# the channel over it that row's gate tracks, on metal2.
set pitch $quad(track_pitch)
set margin $quad(channel_margin)
set unit_height [expr {$gy1 - $dy0}]
proc row_nets {line kind} {
    upvar gate_net gate_net drain_net drain_net source_net source_net
    set nets {}
    foreach device $line {
        if {$kind eq "gate"} {
            set candidates [list $gate_net($device)]
        } else {
            set candidates [list $drain_net($device) $source_net($device)]
        }
        foreach net $candidates {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

set inner [expr {$quad(ring_space) + $quad(ring_width) + $quad(ring_gap)}]
set y $inner
for {set row 0} {$row < $size} {incr row} {
    set line [lindex $pattern $row]
    set y [expr {$y + $margin}]
    if {$row > 0} {
        set rung_y($row) [expr {$y - $margin / 2.0 - $pitch / 2.0}]
    }
    foreach net [row_nets $line drain] {
        set sd_track($row,$net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y + $margin}]
    set row_bottom($row) $y
    set y [expr {$y + $unit_height + $margin}]
    foreach net [row_nets $line gate] {
        set gate_track($row,$net) $y
        set y [expr {$y + $pitch}]
    }
}
set array_top [expr {$y + $margin + $quad(ring_gap)}]
set array_left $inner
set unit_pitch [expr {$dx1 - $dx0 + $quad(unit_space)}]
set array_right [expr {$array_left + $quad(channel_margin) + $size * $unit_pitch}]

# Place the units
load ${quad(cell)}_build
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set x [expr {$array_left + $quad(channel_margin) + $column * $unit_pitch - $dx0}]
        set ybase [expr {$row_bottom($row) - $dy0}]
        box values [grid $x] [grid $ybase] [grid $x] [grid $ybase]
        getcell $unit child 0 0 parent [grid $x] [grid $ybase]
        set origin($row,$column) [list $x $ybase]
    }
}

# Wire every unit to its tracks
set via $quad(via_size)
set half_via [expr {$via / 2.0}]
for {set row 0} {$row < $size} {incr row} {
    for {set column 0} {$column < $size} {incr column} {
        set device [lindex $pattern $row $column]
        lassign $origin($row,$column) ox oy

        # Drop sources and drains to the channel below
        for {set strip 0} {$strip <= $quad(fingers)} {incr strip} {
            set net [expr {$strip % 2 == 0 ? $source_net($device) : $drain_net($device)}]
            set track $sd_track($row,$net)
            set x0 [expr {$ox + $dx0 + $strip_offset + $strip * $strip_pitch}]
            set x1 [expr {$x0 + $strip_width}]
            rect metal1 $x0 [expr {$track - $half_via}] $x1 [expr {$oy + $dy0 + 0.01}]
            square via1 [expr {($x0 + $x1) / 2.0}] $track $via
            lappend track_x($row,sd,$net) [expr {($x0 + $x1) / 2.0}]
        }

        # Join the gate pads and rise to the channel above
        rect metal1 [expr {$ox + $gx0}] [expr {$oy + $gy0}] [expr {$ox + $gx1}] [expr {$oy + $gy1}]
        set net $gate_net($device)
        set track $gate_track($row,$net)
        set x0 [expr {$ox + $gx0 + 0.1}]
        set x1 [expr {$x0 + $strip_width}]
        rect metal1 $x0 [expr {$oy + $gy1 - 0.01}] $x1 [expr {$track + $half_via}]
        square via1 [expr {($x0 + $x1) / 2.0}] $track $via
        lappend track_x($row,gate,$net) [expr {($x0 + $x1) / 2.0}]
    }
}

# Assign one metal3 spine to each signal net
set spine_x [expr {$array_right + $quad(spine_pitch)}]
foreach net $quad(ports) {
    if {$net eq $body} {
        continue
    }
    set spine($net) $spine_x
    set spine_x [expr {$spine_x + $quad(spine_pitch)}]
}
set spines_right [expr {$spine_x - $quad(spine_pitch) + $quad(spine_width)}]

# Draw the tracks and their vias to the spines
foreach key [array names track_x] {
    lassign [split $key ,] row kind net
    set track [expr {$kind eq "gate" ? $gate_track($row,$net) : $sd_track($row,$net)}]
    set xs [lsort -real $track_x($key)]
    set left [expr {[lindex $xs 0] - $half_via}]
    if {$net eq $body} {
        set left [expr {$quad(ring_space) + ($quad(ring_width) - $via) / 2.0}]
        square via1 [expr {$left + $half_via}] $track $via
        set right [expr {[lindex $xs end] + $half_via}]
    } else {
        set right [expr {$spine($net) + $quad(spine_width) / 2.0}]
        square via2 $spine($net) $track $quad(spine_width)
        lappend spine_y($net) $track
    }
    rect metal2 $left [expr {$track - $quad(track_width) / 2.0}] $right [expr {$track + $quad(track_width) / 2.0}]
}
foreach net [array names spine_y] {
    set ys [lsort -real $spine_y($net)]
    set half [expr {$quad(spine_width) / 2.0}]
    rect metal3 [expr {$spine($net) - $half}] [expr {[lindex $ys 0] - $half}] \
        [expr {$spine($net) + $half}] [expr {[lindex $ys end] + $half}]
    set spine_top($net) [expr {[lindex $ys end] + $half}]
    set spine_bottom($net) [expr {[lindex $ys 0] - $half}]
}

# Draw the guard ring

# The tap ring is the body contact of the whole array, so it carries the body
# net. Its contact strip runs down the middle with local interconnect and
# metal1 on top.
proc ring {tap contact x0 y0 x1 y1 width} {
    set inset [expr {($width - 0.34) / 2.0}]
    set metal_inset [expr {($width - 0.6) / 2.0}]
    foreach layer [list $tap $contact viali metal1] edge [list 0 $inset $inset $metal_inset] {
        set a [expr {$x0 + $edge}]
        set b [expr {$y0 + $edge}]
        set c [expr {$x1 - $edge}]
        set d [expr {$y1 - $edge}]
        set w [expr {$width - 2 * $edge}]
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
    }
}
# Tie the body between rows

# A contacted tap rung crosses every channel and joins the ring at both ends,
# because the kit's latch-up rule wants a tap within 15 um of every diffusion.
# The rungs carry local interconnect only, so the metal1 drops pass over them.
proc rung {tap contact x0 x1 yc} {
    rect $tap $x0 [expr {$yc - 0.3}] $x1 [expr {$yc + 0.3}]
    rect $contact $x0 [expr {$yc - 0.17}] $x1 [expr {$yc + 0.17}]
}
set ring_x0 $quad(ring_space)
set ring_y0 $quad(ring_space)
set ring_x1 [expr {$spines_right + $quad(ring_gap) + $quad(ring_width)}]
set ring_y1 [expr {$array_top + $quad(ring_width)}]
ring $quad(tap_type) $quad(tap_contact) $ring_x0 $ring_y0 $ring_x1 $ring_y1 $quad(ring_width)
foreach row [array names rung_y] {
    set middle [expr {$quad(ring_width) / 2.0}]
    rung $quad(tap_type) $quad(tap_contact) [expr {$ring_x0 + $middle}] [expr {$ring_x1 - $middle}] $rung_y($row)
}

# Cover a PMOS array with one n-well
if {$quad(well) ne ""} {
    set edge $quad(well_margin)
    rect $quad(well) [expr {$ring_x0 - $edge}] [expr {$ring_y0 - $edge}] \
        [expr {$ring_x1 + $edge}] [expr {$ring_y1 + $edge}]
}

# Flatten into the named cell

# Magic joins the implants and the thick-oxide marker of abutting units only
# within one cell, so the array is written flat.
flatten $quad(cell)
load $quad(cell)
cellname delete ${quad(cell)}_build
cellname delete cfia_quad_scratch

# Label the ports on metal
set index 1
foreach net $quad(ports) {
    if {$net eq $body} {
        set y [expr {($ring_y0 + $ring_y1) / 2.0}]
        set x [expr {$ring_x0 + ($quad(ring_width) - 0.6) / 2.0}]
        box values [grid $x] [grid $y] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.2}]]
        label $net c metal1
    } else {
        set x $spine($net)
        set y $spine_top($net)
        box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.3}]] [grid [expr {$x + 0.1}]] [grid [expr {$y - 0.1}]]
        label $net c metal3
    }
    port make $index
    incr index
}

# Write the views
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "cfia_quad: $quad(cell) [format %.2f [microns [expr {$bx1 - $bx0}]]] x [format %.2f [microns [expr {$by1 - $by0}]]] um, [expr {$size * $size}] units of which [expr {$size * $size - 4 * $quad(units)}] dummies"
save $quad(cell)
gds write $quad(cell).gds
puts "cfia_quad: wrote $out/$quad(cell).mag and $out/$quad(cell).gds"
quit -noprompt
