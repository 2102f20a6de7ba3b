# ---------------------------------------------------------------------------
# comparator.tcl    comparator layout from the kit's device generators
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
# Coordinates are in um. Each section sets an origin, so that a block can
# be moved as a whole.
set origin_x 0.0
set origin_y 0.0

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y
    box values [internal [expr {min($x1, $x2) + $origin_x}]] \
               [internal [expr {min($y1, $y2) + $origin_y}]] \
               [internal [expr {max($x1, $x2) + $origin_x}]] \
               [internal [expr {max($y1, $y2) + $origin_y}]]
    paint $layer
}

# Lines are as wide as the via pads on them, since a step of a few nm
# between a pad and its line counts as a notch.
proc line_width {layer width} {
    if {$width ne ""} {
        return $width
    }
    return [dict get {metal1 0.3 metal2 0.38 metal3 0.42 metal4 0.52} $layer]
}

proc horizontal {layer y x1 x2 {width ""}} {
    set half [expr {[line_width $layer $width] / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width ""}} {
    set half [expr {[line_width $layer $width] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via of the given level centred on a point, at the kit's smallest box
proc via {level x y} {
    global origin_x origin_y
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box values [internal [expr {$x - $half + $origin_x}]] [internal [expr {$y - $half + $origin_y}]] \
               [internal [expr {$x + $half + $origin_x}]] [internal [expr {$y + $half + $origin_y}]]
    sky130::via${level}_draw
}

# via on a source or drain column, the column widened over its whole
# height so that the via's pad leaves no notch
proc column_via {x y height} {
    vertical metal1 $x [expr {$y - $height / 2.0 + 0.18}] [expr {$y + $height / 2.0 - 0.18}] 0.36
    via 1 $x $y
}

# m1 to m3 at one point, the two vias side by side on m2
proc stack {x y} {
    via 1 $x [expr {$y - 0.45}]
    via 2 $x [expr {$y + 0.45}]
    vertical metal2 $x [expr {$y - 0.45}] [expr {$y + 0.45}] 0.28
}

# generator cell with its centre at a point
proc place {name device x y orientation parameters} {
    global origin_x origin_y
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    set parent_x [expr {($x + $origin_x)}]um
    set parent_y [expr {($y + $origin_y)}]um
    if {$orientation eq ""} {
        getcell $definition child 0 0 parent $parent_x $parent_y
    } else {
        getcell $definition $orientation child 0 0 parent $parent_x $parent_y
    }
    identify $name
    select clear
}

# label on a patch of metal in this cell, as a port when an index is given
proc pin {name layer x y {index 0} {half 0.3}} {
    rect $layer [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    global origin_x origin_y
    box values [internal [expr {$x - 0.3 + $origin_x}]] [internal [expr {$y - $half + $origin_y}]] \
               [internal [expr {$x + 0.3 + $origin_x}]] [internal [expr {$y + $half + $origin_y}]]
    label $name FreeSans 0.4um 0 0 0 c $layer
    if {$index > 0} {
        port make $index
    }
}

proc at_origin {x y} {
    global origin_x origin_y
    set origin_x $x
    set origin_y $y
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
# A stale comparator.mag in the folder would be loaded instead of drawn.
file delete -force comparator.mag comparator.gds
load comparator -silent
cellname delete (UNNAMED)
snap internal
drc off

set cell_width  161.5
set cell_height 105.7

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# resistor stripes, tops aligned at y 87.6
set resistor_top      87.6
set if_first_length   50.90
set dither_length     37.87
set series_length     76.96
set shunt_length      69.14
set stripe_pitch      1.89

# resistor generator columns
set if_first_x        4.0
set dither_first_x    11.0
set series_x          22.8
set shunt_x           35.6

# capacitor array, one column for each input, middle group lowest, tap highest
set capacitor_columns  {inp 46.0 inn 58.0 dp 70.0 dn 82.0}
set unit_side          5.45
set unit_pitch         [expr {$unit_side + 1.6}]
set plate_reach        [expr {$unit_side / 2.0 + 0.2}]
set plate_right        [expr {$unit_side / 2.0 + 0.93}]
set middle_capacitor_y [expr {5.55 + $unit_pitch}]
set first_capacitor_y  [expr {$middle_capacitor_y + 2.5 * $unit_pitch + 1.2}]
set tap_capacitor_y    [expr {$first_capacitor_y + 2.5 * $unit_pitch + 1.2}]

# StrongARM and logic, relative to the pair's centre
set core_x            103.5
set core_y             94.0

# Middle tracks run along the bottom and first-node tracks across the
# middle of the stripes, through the first group's middle plate, since
# the stripes now fill the height that the first tracks had above them.
set middle_track {inp 2.6 inn 3.2 dp 3.8 dn 4.4}
set first_track  [dict create \
    inp [expr {$first_capacitor_y - 1.2}] inn [expr {$first_capacitor_y - 0.6}] \
    dp  $first_capacitor_y                dn  [expr {$first_capacitor_y + 0.6}]]
# Tap tracks run in pairs above the pair rows, and again below them
# from the joins on the left.
set upper_tracks {shield 5.7 inp 6.3 inn 6.9 shield 7.5 dp 8.1 dn 8.7 shield 9.3}
set tap_track    [dict create]
foreach {net y} $upper_tracks {
    if {$net ne "shield"} {
        dict set tap_track $net [expr {$core_y + $y}]
    }
}

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
at_origin 0 0
rect metal2 0 0 $cell_width 2.0
rect metal2 0 [expr {$cell_height - 2.0}] $cell_width $cell_height

# ---------------------------------------------------------------------------
# Input network resistors
# ---------------------------------------------------------------------------
# Four generator cells hold the sixteen stripes: first sections of the IF
# inputs, first sections of the dither inputs, all second and third
# sections side by side, all shunts. Tops are aligned, so each stripe's
# centre follows from its length. First sections are fed at the bottom,
# so that the first node joins two tops and the middle node two bottoms.
proc stripe_centre {length} {
    global resistor_top
    return [expr {$resistor_top - 1.0 - $length / 2.0}]
}

at_origin 0 0
place if_first sky130_fd_pr__res_high_po_1p41 $if_first_x [stripe_centre $if_first_length] "" \
    [list l $if_first_length nx 2 guard 1 viagb 100]
place dither_first sky130_fd_pr__res_high_po_1p41 $dither_first_x [stripe_centre $dither_length] "" \
    [list l $dither_length nx 2 guard 1 viagb 100]
place series sky130_fd_pr__res_high_po_1p41 $series_x [stripe_centre $series_length] "" \
    [list l $series_length nx 8 guard 1 viagb 100]
place shunt sky130_fd_pr__res_high_po_1p41 $shunt_x [stripe_centre $shunt_length] "" \
    [list l $shunt_length nx 4 guard 1 viagb 100]

# stripe x and end pads
proc stripe_x {centre count index} {
    global stripe_pitch
    return [expr {$centre + ($index - ($count - 1) / 2.0) * $stripe_pitch}]
}
proc bottom_pad {length} {
    return [expr {[stripe_centre $length] - $length / 2.0 - 1.0}]
}
proc ring_bottom {length} {
    return [expr {[stripe_centre $length] - $length / 2.0 - 2.645}]
}
# ring tie beyond the last stripe, on the 0.05 um grid
proc ring_tie {centre count} {
    global stripe_pitch
    set offset [expr {($count - 1) * $stripe_pitch / 2.0 + 1.06}]
    return [expr {$centre + round($offset * 20.0) / 20.0}]
}

set stripe [dict create]
dict set stripe first_inp  [stripe_x $if_first_x 2 0]
dict set stripe first_inn  [stripe_x $if_first_x 2 1]
dict set stripe first_dp   [stripe_x $dither_first_x 2 0]
dict set stripe first_dn   [stripe_x $dither_first_x 2 1]
set index 0
foreach input {inp inn dp dn} {
    dict set stripe second_$input [stripe_x $series_x 8 $index]
    dict set stripe third_$input  [stripe_x $series_x 8 [expr {$index + 1}]]
    incr index 2
}
dict set stripe shunt_inp  [stripe_x $shunt_x 4 0]
dict set stripe shunt_inn  [stripe_x $shunt_x 4 1]
dict set stripe shunt_dp   [stripe_x $shunt_x 4 2]
dict set stripe shunt_dn   [stripe_x $shunt_x 4 3]

# shunt bottoms to their own ring
foreach input {inp inn dp dn} {
    set x [dict get $stripe shunt_$input]
    vertical metal1 $x [bottom_pad $shunt_length] [ring_bottom $shunt_length] 0.6
}

# ring ties to the vss rail
foreach {centre count length} [list $if_first_x 2 $if_first_length $dither_first_x 2 $dither_length \
                                    $series_x 8 $series_length $shunt_x 4 $shunt_length] {
    set x [ring_tie $centre $count]
    set y [ring_bottom $length]
    stack $x [expr {$y + 0.45}]
    vertical metal3 $x [expr {$y + 0.9}] 1.0
    via 2 $x 1.0
}

# ---------------------------------------------------------------------------
# Input network capacitors
# ---------------------------------------------------------------------------
# Each input has two units at its middle node, three at its first node and
# two at its tap, all 5.45 um squares, so the four inputs match unit for
# unit. The groups stand 1.2 um further apart than the units of a group,
# since the m4 stubs that the generator leaves beyond each end plate would
# otherwise touch across the gap.
foreach {input x} $capacitor_columns {
    place middle_capacitor_$input sky130_fd_pr__cap_mim_m3_1 $x $middle_capacitor_y "" \
        [list w $unit_side l $unit_side nx 1 ny 2]
    place first_capacitor_$input sky130_fd_pr__cap_mim_m3_1 $x $first_capacitor_y "" \
        [list w $unit_side l $unit_side nx 1 ny 3]
    place tap_capacitor_$input sky130_fd_pr__cap_mim_m3_1 $x $tap_capacitor_y "" \
        [list w $unit_side l $unit_side nx 1 ny 2]

    # group edges on m3, stub ends on m4
    set middle_stub [expr {$middle_capacitor_y - $unit_pitch}]
    set tap_stub    [expr {$tap_capacitor_y + $unit_pitch}]
    set middle_edge [expr {$middle_capacitor_y + $unit_pitch / 2.0 + $plate_reach}]
    set first_edge  [expr {$unit_pitch + $plate_reach}]
    set tap_edge    [expr {$tap_capacitor_y - $unit_pitch / 2.0 - $plate_reach}]

    # bottom plates joined and taken to the vss rail
    rect metal3 [expr {$x + 1.0}] [expr {$middle_edge - 0.15}] \
                [expr {$x + $plate_right}] [expr {$first_capacitor_y - $first_edge + 0.15}]
    rect metal3 [expr {$x + 1.0}] [expr {$first_capacitor_y + $first_edge - 0.15}] \
                [expr {$x + $plate_right}] [expr {$tap_edge + 0.15}]
    vertical metal3 [expr {$x + 2.5}] [expr {$middle_stub + 0.65}] 1.0
    via 2 [expr {$x + 2.5}] 1.0

    # Keep via3 landings 1.34 um from the plates, which is the spacing
    # that Magic's deck asks of metal3 not joined to a bottom plate.
    # middle plate down to its track
    set neck [expr {$x - 0.73}]
    rect metal4 [expr {$x - 0.99}] [expr {$middle_stub + 1.05}] \
                [expr {$x - 0.47}] [expr {$middle_stub - 1.0}]
    via 3 $neck [expr {$middle_stub - 0.75}]
    set track [dict get $middle_track $input]
    vertical metal3 $neck [expr {$middle_stub - 0.75}] $track
    via 2 $neck $track

    # First plate out to the left on m4, between the columns, and down
    # onto its track there, since the groups above and below leave it no
    # way up or down on m3.
    set track  [dict get $first_track $input]
    set island [expr {$x - 6.4}]
    rect metal4 [expr {$x - $unit_side / 2.0 - 0.25}] [expr {$track - 0.3}] $island [expr {$track + 0.3}]
    via 3 $island $track
    via 2 $island $track
    # Widen the island's m3, since the two via pads alone fall short of its
    # minimum area.
    rect metal3 [expr {$island - 0.25}] [expr {$track - 0.3}] [expr {$island + 0.25}] [expr {$track + 0.3}]

    # tap plate up to its track
    set top [expr {$tap_stub - 0.05}]
    rect metal4 [expr {$x - 0.99}] [expr {$top - 0.1}] [expr {$x - 0.47}] [expr {$top + 1.05}]
    via 3 $neck [expr {$top + 0.85}]
    set track [dict get $tap_track $input]
    vertical metal3 $neck [expr {$top + 0.85}] $track
    via 2 $neck $track
}

# ---------------------------------------------------------------------------
# Network wiring
# ---------------------------------------------------------------------------
# middle nodes, second and third bottoms down to the middle tracks
foreach input {inp inn dp dn} {
    set track [dict get $middle_track $input]
    foreach part {second third} {
        set x [dict get $stripe ${part}_$input]
        set y [bottom_pad $series_length]
        stack $x $y
        vertical metal3 $x [expr {$y + 0.45}] $track
        via 2 $x $track
    }
    set capacitor_x [expr {[dict get $capacitor_columns $input] - 0.73}]
    horizontal metal2 $track [dict get $stripe second_$input] $capacitor_x
}

# first nodes, first and second tops down to the first-node tracks
foreach input {inp inn dp dn} {
    set track [dict get $first_track $input]
    foreach part {first second} {
        set x [dict get $stripe ${part}_$input]
        stack $x [expr {$resistor_top + 0.05}]
        vertical metal3 $x [expr {$resistor_top + 0.5}] $track
        via 2 $x $track
    }
    set island [expr {[dict get $capacitor_columns $input] - 6.4}]
    horizontal metal2 $track [dict get $stripe first_$input] $island
}

# taps, third sections and shunts up to the tap tracks
foreach input {inp inn dp dn} {
    set track [dict get $tap_track $input]
    foreach part {third shunt} {
        set x [dict get $stripe ${part}_$input]
        stack $x [expr {$resistor_top + 0.05}]
        vertical metal3 $x [expr {$resistor_top + 0.5}] $track
        via 2 $x $track
    }
}

# IF inputs from the left edge, onto the first sections' bottoms
set y [bottom_pad $if_first_length]
set x [dict get $stripe first_inp]
horizontal metal2 $y 0.19 $x
via 1 $x $y
pin inp metal2 0.3 $y 1
set x [dict get $stripe first_inn]
set feed [expr {$y - 1.5}]
horizontal metal2 $feed 0.19 $x
vertical metal2 $x $feed $y
via 1 $x $y
pin inn metal2 0.3 $feed 2

# dither inputs from the bottom edge, onto the first sections' bottoms
set y [bottom_pad $dither_length]
set x [dict get $stripe first_dp]
vertical metal3 7.0 0.21 $y
via 2 7.0 $y
horizontal metal2 $y 7.0 $x
via 1 $x $y
pin dp metal3 7.0 0.3 3
set x [dict get $stripe first_dn]
set feed [expr {$y - 1.5}]
vertical metal3 7.9 0.21 $feed
via 2 7.9 $feed
horizontal metal2 $feed 7.9 $x
vertical metal2 $x $feed $y
via 1 $x $y
pin dn metal3 7.9 0.3 4

# ---------------------------------------------------------------------------
# StrongARM
# ---------------------------------------------------------------------------
# Local coordinates from the pair's centre. Each net has its mirror image
# about x = 0 in its partner (inp and inn, dp and dn, the two drains, the
# two latch nodes), so that the wiring couples alike into both sides; the
# tails, the inverse clock and vss are their own images.
at_origin $core_x $core_y

# A generator cell without its top or bottom gate contacts is centred on
# what remains, so its diffusion sits 0.18 um (PMOS) or 0.155 um (NMOS)
# from the cell's centre.
set pmos_shift 0.18
set nmos_shift 0.155

# m3 columns either side: tail, upper-row drain, lower-row drain; tap
# joins on the left. The inverse clock comes up outside the ring and in on
# the centreline, clear of the latch nodes.
set tail_drop      7.2
set clock_drop     8.0
set clock_outer    15.4
set upper_drop     8.8
set lower_drop     9.6
set shield_x      -10.4
set join_x         {inp -11.2 inn -12.0 dp -12.8 dn -13.6}
set ring_x         13.8
set ring_top       10.5
set ring_bottom   -20.6

# rows
set row_y          2.6
set tail_half_x    5.6
set latch_row_y   -16.0
set latch_straps  {latch_inp -13.0 drain_inp -14.2 drain_inn -15.4 latch_inn -16.6}
set inverter_x     11.5
set inverter_y    -13.8
set nmos_row_y    -26.0
set bus_top       -28.4
set bus_bottom    -29.45

proc pair_column {index} {
    return [expr {($index - 3.5) * 1.29}]
}
proc pair_finger {index} {
    return [expr {($index - 3) * 1.29}]
}
proc latch_column {index} {
    return [expr {($index - 6.5) * 0.64}]
}
proc latch_finger {index} {
    return [expr {($index - 6) * 0.64}]
}

# m1 column to m3 beside a small device: via on the column, m2 up 0.6 um
proc column_rise {x y height} {
    column_via $x $y $height
    vertical metal2 $x $y [expr {$y + 0.6}]
    via 2 $x [expr {$y + 0.6}]
}

# mcons along one side of a ring, under an m1 strap
proc ring_side {x1 y1 x2 y2 width} {
    global origin_x origin_y
    box values [internal [expr {min($x1, $x2) - 0.085 + $origin_x}]] [internal [expr {min($y1, $y2) - 0.085 + $origin_y}]] \
               [internal [expr {max($x1, $x2) + 0.085 + $origin_x}]] [internal [expr {max($y1, $y2) + 0.085 + $origin_y}]]
    sky130::mcon_draw
    if {$x1 == $x2} {
        vertical metal1 $x1 $y1 $y2 $width
    } else {
        horizontal metal1 $y1 $x1 $x2 $width
    }
}

# ---------------------------------------------------------------------------
# Input pairs and tails
# ---------------------------------------------------------------------------
# Two rows of seven 4 um fingers, A C D B over B D C A for the IF pair
# (A, B) and the dither pair (C, D), with a dummy at each end and one at
# the centre, all gates at vdd. The centre dummy splits the dither pair's
# shared source, so that each tail has four source columns: with two, the
# lighter tail_dither gave the two pairs 2.7% of gain difference at
# ss_cold and bowed the threshold. Gates leave outwards, so the tail
# columns run through the gap between the rows to both tail straps on the
# centreline.
place pair_upper sky130_fd_pr__pfet_01v8 0 [expr {$row_y + $pmos_shift}] "" {w 4 l 1 nf 7 guard 0 botc 0}
place pair_lower sky130_fd_pr__pfet_01v8 0 [expr {-$row_y - $pmos_shift}] "" {w 4 l 1 nf 7 guard 0 topc 0}

# Each tail is two 4 um halves, one at each end of the rows, with their
# gates facing the centreline.
foreach {side name} {-1 left 1 right} {
    set x [expr {$side * $tail_half_x}]
    place tail_if_$name sky130_fd_pr__pfet_01v8 $x [expr {$row_y - $pmos_shift}] "" \
        {w 4 l 0.15 nf 1 guard 0 topc 0}
    place tail_dither_$name sky130_fd_pr__pfet_01v8 $x [expr {-$row_y + $pmos_shift}] "" \
        {w 4 l 0.15 nf 1 guard 0 botc 0}
}

# tail columns through the gap, onto their straps
foreach index {1 3 4 6} {
    vertical metal1 [pair_column $index] -0.9 0.9 0.23
}
horizontal metal2 0.3  -$tail_drop [expr {$tail_half_x - 0.22}]
horizontal metal2 -0.3 [expr {0.22 - $tail_half_x}] $tail_drop
foreach {index y} {1 0.3 6 0.3 3 -0.3 4 -0.3} {
    via 1 [pair_column $index] $y
}
foreach side {-1 1} {
    set drain [expr {$side * ($tail_half_x - 0.22)}]
    via 1 $drain 1.2
    vertical metal2 $drain 1.2 0.3
    via 1 $drain -1.2
    vertical metal2 $drain -1.2 -0.3
}
via 2 -$tail_drop 0.3
via 2 $tail_drop -0.3

# tail gates joined on the centreline and out to the clock columns
foreach side {-1 1} {
    set x     [expr {$side * $tail_half_x}]
    set drop  [expr {$side * $clock_drop}]
    set outer [expr {$side * $clock_outer}]
    vertical metal1 $x -0.28 0.28 0.29
    horizontal metal1 0 $x $drop 0.29
    via 1 $drop 0
    horizontal metal2 0 $drop $outer
    via 2 $outer 0
}

# Tail sources and dummies: the upper ones up to the ring, the lower ones
# down to the dummies' vdd line under the latch
foreach side {-1 1} {
    set source [expr {$side * ($tail_half_x + 0.22)}]
    vertical metal1 $source 1.0 $ring_top 0.23
    vertical metal1 $source -1.0 -11.1 0.23
    foreach sign {1 -1} {
        set column [pair_column [expr {3.5 + 3.5 * $side}]]
        set pad    [expr {$sign * ($row_y + 2.32)}]
        rect metal1 [expr {$column + $side * 0.115}] [expr {$pad - $sign * 0.6}] \
                    [expr {$column - $side * 0.37}] [expr {$pad + $sign * 0.115}]
        horizontal metal1 [expr {$sign * ($row_y + 2.3)}] $column $source
    }
}

# Drains: a strap over each half row, out to the m3 columns
foreach {sign side net drop} [list 1 -1 inp $upper_drop 1 1 inn $upper_drop \
                                   -1 -1 inn $lower_drop -1 1 inp $lower_drop] {
    set y [expr {$sign * $row_y}]
    horizontal metal2 $y [expr {$side * 0.3}] [expr {$side * $drop}]
    via 1 [pair_column [expr {3.5 + 1.5 * $side}]] $y
    via 2 [expr {$side * $drop}] $y
}

# centre dummies' gates up to the ring and down to the latch's vdd line
vertical metal1 0 [expr {$row_y + 2.32}] $ring_top 0.29
vertical metal1 0 [expr {-$row_y - 2.32}] -11.1 0.29

# ---------------------------------------------------------------------------
# Tap tracks
# ---------------------------------------------------------------------------
# Each tap has one track above the rows and one below, joined on the left,
# and each pair of taps lies between vss shields. The order within a pair
# turns over below the rows, so that each tap has one near track and one
# far one. m3 shields stand either side of the joins, against the
# drains' columns and the inverse clock.
set lower_tracks {shield -5.7 inn -6.3 inp -6.9 shield -7.5 dn -8.1 dp -8.7 shield -9.3}
set gates_upper  {1 inp 2 dp 4 dn 5 inn}
set gates_lower  {1 inn 2 dn 4 dp 5 inp}
set track_left   [expr {[dict get $stripe third_inp] - $core_x}]
set outer_shield [expr {[lindex $join_x end] - 0.8}]
set shield_left  [expr {$outer_shield - 0.2}]
set track_right  [expr {-$shield_x + 0.4}]
foreach {net y} $upper_tracks {
    if {$net eq "shield"} {
        horizontal metal2 $y $track_left $track_right
    } else {
        horizontal metal2 $y [expr {[dict get $stripe third_$net] - $core_x}] $track_right
    }
}
foreach {net y} $lower_tracks {
    if {$net eq "shield"} {
        horizontal metal2 $y $shield_left $track_right
    } else {
        set join [dict get $join_x $net]
        set upper [dict get $tap_track $net]
        set upper [expr {$upper - $core_y}]
        horizontal metal2 $y $join $track_right
        vertical metal3 $join $upper $y
        via 2 $join $upper
        via 2 $join $y
    }
}
foreach x [list $shield_x [expr {-$shield_x}] $outer_shield] {
    vertical metal3 $x 9.3 -9.3
}
foreach {gates sign tracks} [list $gates_upper 1 $upper_tracks $gates_lower -1 $lower_tracks] {
    foreach {finger net} $gates {
        set x [pair_finger $finger]
        set y [dict get $tracks $net]
        vertical metal1 $x [expr {$sign * ($row_y + 2.32)}] $y 0.29
        via 1 $x $y
    }
}

# vss spine on the axis, through the shields and down to the rail
vertical metal3 0 9.3 [expr {1.0 - $core_y}]
foreach {net y} $upper_tracks {
    if {$net eq "shield"} {
        foreach x [list 0 $shield_x [expr {-$shield_x}] $outer_shield] {
            via 2 $x $y
            via 2 $x -$y
        }
    }
}

# ---------------------------------------------------------------------------
# Integrating capacitors
# ---------------------------------------------------------------------------
# One over each half of the upper row, bottom plates joined across the
# spine, top plates out on m4 to the drains' columns. The foreign m3
# columns keep 1.34 um from the plates, as Magic's deck asks.
set integrating_side 3.3
set plate_inner      0.25
set landing_y        3.4
foreach {side name drop} [list -1 p $upper_drop 1 n $upper_drop] {
    set centre [expr {$side * ($plate_inner + $integrating_side / 2.0 + 0.93)}]
    place integrating_$name sky130_fd_pr__cap_mim_m3_1 $centre $row_y [expr {$side < 0 ? "" : "h"}] \
        [list w $integrating_side l $integrating_side nx 1 ny 1]
    set outer [expr {$side * ($plate_inner + $integrating_side + 1.66)}]
    rect metal4 [expr {$side * $drop + $side * 0.3}] [expr {$landing_y - 0.3}] \
                [expr {$outer - $side * 0.5}] [expr {$landing_y + 0.3}]
    via 3 [expr {$side * $drop}] $landing_y
}
set plate_half [expr {$integrating_side / 2.0 + 0.2}]
rect metal3 -0.5 [expr {$row_y - $plate_half}] 0.5 [expr {$row_y + $plate_half}]

# Drains' columns down to the latch row, all past both latch straps so
# that each drain crosses each latch node alike
foreach {side drop net} [list -1 $upper_drop drain_inp 1 $upper_drop drain_inn \
                              -1 $lower_drop drain_inn 1 $lower_drop drain_inp] {
    set x [expr {$side * $drop}]
    set top [expr {$drop == $upper_drop ? $landing_y : -$row_y}]
    vertical metal3 $x $top [expr {[dict get $latch_straps latch_inn] - 0.6}]
    via 2 $x [dict get $latch_straps $net]
}

# ---------------------------------------------------------------------------
# Latch PMOS
# ---------------------------------------------------------------------------
# One row of thirteen 8 um fingers, P P and N N twice, with a dummy at each
# end and between each unit, all dummies' gates at vdd. Each unit shares
# its latch node's column and has its drain's columns at its sides.
set latch_nets  {vdd drain_inp latch_inp drain_inp drain_inn latch_inn drain_inn
                 drain_inp latch_inp drain_inp drain_inn latch_inn drain_inn vdd}
set latch_lines  {vdd -11.1 latch_inp -10.5 latch_inn -9.9}
set latch_pad    [expr {$latch_row_y + 4.32}]

place latch sky130_fd_pr__pfet_01v8_lvt 0 [expr {$latch_row_y + $pmos_shift}] "" \
    {w 8 l 0.35 nf 13 guard 0 botc 0}

# straps over the row
foreach {net left right} [list drain_inp -$upper_drop $lower_drop drain_inn -$lower_drop $upper_drop \
                               latch_inp [expr {0.6 - $inverter_x}] [latch_column 8] \
                               latch_inn [latch_column 5] [expr {$inverter_x - 0.6}]] {
    horizontal metal2 [dict get $latch_straps $net] $left $right
}
set index 0
foreach net $latch_nets {
    if {[dict exists $latch_straps $net]} {
        via 1 [latch_column $index] [dict get $latch_straps $net]
    }
    incr index
}

# gates: P units to latch_inn, N units to latch_inp, dummies to vdd
foreach {first net} {1 latch_inn 4 latch_inp 7 latch_inn 10 latch_inp} {
    rect metal1 [expr {[latch_finger $first] - 0.155}] [expr {$latch_pad - 0.115}] \
                [expr {[latch_finger [expr {$first + 1}]] + 0.155}] [expr {$latch_pad + 0.115}]
    set x [latch_column [expr {$first + 1}]]
    vertical metal1 $x $latch_pad [dict get $latch_lines $net] 0.29
    via 1 $x [dict get $latch_lines $net]
}
foreach finger {0 3 6 9 12} {
    set x [latch_finger $finger]
    vertical metal1 $x $latch_pad [dict get $latch_lines vdd] 0.29
    via 1 $x [dict get $latch_lines vdd]
}
foreach side {-1 1} {
    set column [latch_column [expr {$side < 0 ? 0 : 13}]]
    rect metal1 [expr {$column + $side * 0.115}] -12.3 [expr {$column - $side * 0.36}] [expr {$latch_pad + 0.115}]
}
horizontal metal2 [dict get $latch_lines vdd] -$ring_x $ring_x
foreach x [list -$ring_x [expr {-$tail_half_x - 0.22}] [expr {$tail_half_x + 0.22}] $ring_x] {
    via 1 $x [dict get $latch_lines vdd]
}

# gate lines to their straps at the row's ends
horizontal metal2 [dict get $latch_lines latch_inp] -4.9 [latch_column 11]
horizontal metal2 [dict get $latch_lines latch_inn] [latch_column 2] 4.9
foreach {x net} {-4.9 latch_inp 4.9 latch_inn} {
    vertical metal3 $x [dict get $latch_lines latch_inn] [dict get $latch_straps latch_inn]
    via 2 $x [dict get $latch_lines $net]
    via 2 $x [dict get $latch_straps $net]
}

# ---------------------------------------------------------------------------
# First inverters
# ---------------------------------------------------------------------------
# One beside each latch node, mirrored, inside the StrongARM's ring; each
# drives an m3 column on its outer side.
foreach {side name net} {-1 reset latch_inp 1 set latch_inn} {
    set x [expr {$side * $inverter_x}]
    place ${name}_buffer_p sky130_fd_pr__pfet_01v8 $x [expr {$inverter_y - $pmos_shift}] "" \
        {w 1 l 0.15 nf 1 guard 0 topc 0}
    place ${name}_buffer_n sky130_fd_pr__nfet_01v8 $x [expr {$nmos_row_y + $nmos_shift}] "" \
        {w 0.42 l 0.15 nf 1 guard 0 botc 0}
    vertical metal1 $x [expr {$inverter_y - 0.85}] [expr {$nmos_row_y + 0.515}] 0.29

    # node from its strap's end on an m3 jog, under the PMOS
    set jog [expr {$side * ($inverter_x - 0.6)}]
    set strap [dict get $latch_straps $net]
    via 2 $jog $strap
    vertical metal3 $jog $strap -14.9
    via 2 $jog -14.9
    horizontal metal2 -14.9 $jog $x
    via 1 $x -14.9

    set source [expr {$side * ($inverter_x + 0.22)}]
    set drain  [expr {$side * ($inverter_x - 0.22)}]
    set drop   [expr {$side * ($inverter_x + 1.0)}]
    vertical metal1 $source $inverter_y -12.5 0.23
    horizontal metal1 -12.5 $source [expr {$side * $ring_x}]
    vertical metal1 $source [expr {$nmos_row_y - 0.21}] $bus_top 0.23
    foreach {y height} [list $inverter_y 1.0 $nmos_row_y 0.42] {
        column_via $drain $y $height
        horizontal metal2 $y $drain $drop
        via 2 $drop $y
    }
}
vertical metal3 [expr {-$inverter_x - 1.0}] $inverter_y -31.0
vertical metal3 [expr {$inverter_x + 1.0}] $inverter_y -31.6

# ---------------------------------------------------------------------------
# Latch NMOS and resets
# ---------------------------------------------------------------------------
# One row under the latch, mirrored: latch pair on the axis, then the
# latch, drain and tail resets outwards. Drains face the axis.
set nmos_devices {latch 0.9 4 reset_latch 2.5 0.5 reset_drain 4.1 0.5 reset_tail 7.42 0.5}
foreach {name offset width} $nmos_devices {
    foreach {side end} {-1 p 1 n} {
        set x [expr {$side * $offset}]
        place ${name}_$end sky130_fd_pr__nfet_01v8 $x [expr {$nmos_row_y + $nmos_shift}] "" \
            [list w $width l 0.15 nf 1 guard 0 botc 0]
        vertical metal1 [expr {$x + $side * 0.22}] [expr {$nmos_row_y - $width / 2.0}] $bus_top 0.23
    }
}

# latch drains, latch reset drains and the latch nodes' m3 columns
foreach side {-1 1} {
    set inner [expr {$side * 0.68}]
    set reset [expr {$side * 2.28}]
    via 1 $inner $nmos_row_y
    column_via $reset $nmos_row_y 0.5
    horizontal metal2 $nmos_row_y $reset $inner
    via 2 [expr {$side * 1.6}] $nmos_row_y
    set strap [dict get $latch_straps [expr {$side < 0 ? "latch_inp" : "latch_inn"}]]
    vertical metal3 [expr {$side * 1.6}] $nmos_row_y [dict get $latch_straps latch_inp]
    via 2 [expr {$side * 1.6}] $strap
}

# latch gates, crossed
foreach {side level} {-1 -23.3 1 -22.7} {
    set x [expr {$side * 0.9}]
    vertical metal1 $x [expr {$nmos_row_y + 2.305}] $level 0.29
    via 1 $x $level
    horizontal metal2 $level $x [expr {-$side * 1.6}]
    via 2 [expr {-$side * 1.6}] $level
}

# vss shield between the crossed gates and the inverse clock
horizontal metal2 -24.05 -1.9 1.9
via 2 0 -24.05

# drain and tail resets up their m3 columns
foreach side {-1 1} {
    set drain [expr {$side * 3.88}]
    column_rise $drain $nmos_row_y 0.5
    vertical metal3 $drain [expr {$nmos_row_y + 0.6}] [expr {[dict get $latch_straps latch_inp] + 0.6}]
    via 2 $drain [dict get $latch_straps [expr {$side < 0 ? "drain_inp" : "drain_inn"}]]
    set tail [expr {$side * $tail_drop}]
    column_rise $tail $nmos_row_y 0.5
    vertical metal3 $tail [expr {$nmos_row_y + 0.6}] [expr {-$side * 0.3}]
}

# reset gates onto the inverse clock line
set clock_line [expr {$nmos_row_y + 1.2}]
foreach {name offset width} [lrange $nmos_devices 3 end] {
    foreach side {-1 1} {
        set x [expr {$side * $offset}]
        vertical metal1 $x [expr {$nmos_row_y + 0.555}] $clock_line 0.29
        via 1 $x $clock_line
    }
}
foreach side {-1 1} {
    vertical metal3 [expr {$side * $clock_outer}] 0 $clock_line
    via 2 [expr {$side * $clock_outer}] $clock_line
}

# ---------------------------------------------------------------------------
# StrongARM ties
# ---------------------------------------------------------------------------
# One n-well and ring round the pairs, the latch PMOS and the first
# inverters; a p ring round the NMOS, whose bottom side is the vss bus.
box values [internal [expr {-$ring_x + $origin_x}]] [internal [expr {$ring_bottom + $origin_y}]] \
           [internal [expr {$ring_x + $origin_x}]] [internal [expr {$ring_top + $origin_y}]]
sky130::nwell_draw
box values [internal [expr {-$ring_x + $origin_x}]] [internal [expr {-29.0 + $origin_y}]] \
           [internal [expr {$ring_x + $origin_x}]] [internal [expr {-22.0 + $origin_y}]]
sky130::subconn_guard_draw
foreach side {-1 1} {
    ring_side [expr {$side * $ring_x}] [expr {$ring_bottom + 0.4}] [expr {$side * $ring_x}] [expr {$ring_top - 0.25}] 0.5
}
ring_side [expr {0.3 - $ring_x}] -29.0 [expr {$ring_x - 0.3}] -29.0 0.17
rect metal1 [expr {-$ring_x - 0.25}] $bus_bottom [expr {$ring_x + 0.25}] $bus_top
foreach x {-6.0 0 6.0} {
    stack $x -28.45
}
foreach x {-6.0 6.0} {
    vertical metal3 $x -28.0 [expr {1.0 - $core_y}]
}
via 2 0 [expr {1.0 - $core_y}]
foreach x {-6.0 6.0} {
    via 2 $x [expr {1.0 - $core_y}]
}

# ---------------------------------------------------------------------------
# Clock buffer and output latch
# ---------------------------------------------------------------------------
# One column for each inverter or NOR input, PMOS above and NMOS below,
# joined by the gate line between them. Each output runs down its column
# on m3, and each input arrives on its own m2 level.
set pmos_y -4.0
set nmos_y -17.5
set logic_pitch 3.6
proc logic_x {index} {
    global logic_pitch
    return [expr {25.2 + $index * $logic_pitch}]
}
set logic_columns {
    reset_driver  {1   0.42 reset_inverse    reset}
    set_driver    {1   0.42 set_inverse      set}
    set_nor_a     {2   0.42 set              bit_inverse}
    set_nor_b     {2   0.42 bit              bit_inverse}
    reset_nor_a   {2   0.42 reset            bit}
    reset_nor_b   {2   0.42 bit_inverse      bit}
    clock_three   {2.5 1    clock_stage_two  clock_inverse}
    clock_two     {1   0.42 clock_stage_one  clock_stage_two}
    clock_one     {1   0.42 clk              clock_stage_one}
}
set index 0
foreach {name sizes} $logic_columns {
    lassign $sizes pmos_width nmos_width input output
    set x [logic_x $index]
    place ${name}_p sky130_fd_pr__pfet_01v8 $x [expr {$pmos_y - $pmos_shift}] "" \
        [list w $pmos_width l 0.15 nf 1 guard 0 topc 0]
    place ${name}_n sky130_fd_pr__nfet_01v8 $x [expr {$nmos_y + $nmos_shift}] "" \
        [list w $nmos_width l 0.15 nf 1 guard 0 botc 0]
    dict set logic_width $name [list $pmos_width $nmos_width]

    # gate line, PMOS bottom pad to NMOS top pad
    vertical metal1 $x [expr {$pmos_y - $pmos_width / 2.0 - 0.35}] \
                       [expr {$nmos_y + $nmos_width / 2.0 + 0.305}] 0.29

    # NMOS source down to the bus
    vertical metal1 [expr {$x - 0.22}] [expr {$nmos_y - $nmos_width / 2.0}] -20.0 0.23
    incr index
}

# PMOS sources up to the ring, except the upper device of each NOR stack
foreach name {reset_driver set_driver set_nor_a reset_nor_a clock_three clock_two clock_one} {
    set x [logic_x [lsearch [dict keys $logic_columns] $name]]
    set pmos_width [lindex [dict get $logic_width $name] 0]
    vertical metal1 [expr {$x - 0.22}] [expr {$pmos_y + $pmos_width / 2.0}] 10.5 0.23
}

# NOR stacks, lower PMOS drain to upper PMOS source
foreach first {2 4} {
    rect metal1 [expr {[logic_x $first] + 0.105}] [expr {$pmos_y - 0.15}] \
                [expr {[logic_x [expr {$first + 1}]] - 0.105}] [expr {$pmos_y + 0.15}]
}

# outputs: PMOS drain and NMOS drain to the column's m3
foreach {column pmos_column nmos_columns} {0 0 {0} 1 1 {1} 3 3 {2 3} 5 5 {4 5} 6 6 {6} 7 7 {7} 8 8 {8}} {
    set drop [expr {[logic_x $column] + 1.3}]
    set name [lindex [dict keys $logic_columns] $pmos_column]
    set pmos_width [lindex [dict get $logic_width $name] 0]
    set drain [expr {[logic_x $pmos_column] + 0.22}]
    if {$pmos_width < 1.0} {
        column_via $drain $pmos_y $pmos_width
    } else {
        via 1 $drain $pmos_y
    }
    horizontal metal2 $pmos_y $drain $drop
    via 2 $drop $pmos_y
    set left $drop
    foreach nmos_column $nmos_columns {
        set drain [expr {[logic_x $nmos_column] + 0.22}]
        set name [lindex [dict keys $logic_columns] $nmos_column]
        set nmos_width [lindex [dict get $logic_width $name] 1]
        column_via $drain $nmos_y [expr {min($nmos_width, 0.62)}]
        set left [expr {min($left, $drain)}]
    }
    horizontal metal2 $nmos_y $left $drop
    via 2 $drop $nmos_y
    vertical metal3 $drop $pmos_y $nmos_y
}

# inputs: from an output column's m3 to a gate line, each on its own level
foreach {from to level} {0 4 -8.2 1 2 -8.8 3 5 -7.0 5 3 -7.6 8 7 -7.0 7 6 -7.6} {
    set drop [expr {[logic_x $from] + 1.3}]
    set gate [logic_x $to]
    via 2 $drop $level
    horizontal metal2 $level $drop $gate
    via 1 $gate $level
}

# First inverters' outputs under the StrongARM and up to their gates,
# both the same way so that neither passes the drains' columns
foreach {side column level low} {-1 0 -7.0 -31.0 1 1 -7.6 -31.6} {
    set drop [expr {$side * ($inverter_x + 1.0)}]
    set rise [expr {[logic_x $column] - 1.0}]
    via 2 $drop $low
    horizontal metal2 $low $drop $rise
    via 2 $rise $low
    vertical metal3 $rise $low $level
    via 2 $rise $level
    horizontal metal2 $level $rise [logic_x $column]
    via 1 [logic_x $column] $level
}

# inverse clock down to the StrongARM's reset line
set clock_output [expr {[logic_x 6] + 1.3}]
vertical metal3 $clock_output $nmos_y $clock_line
via 2 $clock_output $clock_line
horizontal metal2 $clock_line -$clock_outer $clock_output

# clock input from the bottom edge
set clock_x [expr {[logic_x 8] - 1.0}]
vertical metal3 $clock_x [expr {0.21 - $core_y}] -8.2
via 2 $clock_x -8.2
horizontal metal2 -8.2 $clock_x [logic_x 8]
via 1 [logic_x 8] -8.2

# bit down to the bottom edge
set bit_x [expr {[logic_x 5] + 1.3}]
vertical metal3 $bit_x $nmos_y [expr {0.21 - $core_y}]

# The logic has a well and rings of its own.
set logic_left  [expr {[logic_x 0] - 2.7}]
set logic_right [expr {[logic_x 8] + 3.0}]
box values [internal [expr {$logic_left + $origin_x}]] [internal [expr {-6.6 + $origin_y}]] \
           [internal [expr {$logic_right + $origin_x}]] [internal [expr {10.5 + $origin_y}]]
sky130::nwell_draw
box values [internal [expr {$logic_left + $origin_x}]] [internal [expr {-21.0 + $origin_y}]] \
           [internal [expr {$logic_right + $origin_x}]] [internal [expr {-14.3 + $origin_y}]]
sky130::subconn_guard_draw

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
# ring tops under the vdd rail, the logic's ring bottom on its vss bus
foreach {left right} [list [expr {0.5 - $ring_x}] [expr {$ring_x - 0.5}] \
                           [expr {$logic_left + 0.3}] [expr {$logic_right - 0.3}]] {
    box values [internal [expr {$left + $origin_x}]] [internal [expr {10.415 + $origin_y}]] \
               [internal [expr {$right + $origin_x}]] [internal [expr {10.585 + $origin_y}]]
    sky130::mcon_draw
    rect metal1 [expr {$left - 0.75}] 10.25 [expr {$right + 0.75}] 10.75
    for {set x [expr {$left + 0.5}]} {$x < $right - 0.3} {set x [expr {$x + 1.0}]} {
        via 1 $x 10.5
    }
}
box values [internal [expr {$logic_left + 0.3 + $origin_x}]] [internal [expr {-21.085 + $origin_y}]] \
           [internal [expr {$logic_right - 0.3 + $origin_x}]] [internal [expr {-20.915 + $origin_y}]]
sky130::mcon_draw
rect metal1 [expr {$logic_left - 0.2}] -21.2 $logic_right -19.9

# logic's vss bus down to the rail
foreach x {30.0 46.0} {
    stack $x -20.55
    vertical metal3 $x -20.1 [expr {1.0 - $core_y}]
    via 2 $x [expr {1.0 - $core_y}]
}

# ---------------------------------------------------------------------------
# Ports and probes
# ---------------------------------------------------------------------------
at_origin 0 0
pin clk metal3 [expr {$core_x + $clock_x}] 0.3 5
pin bit metal3 [expr {$core_x + $bit_x}] 0.3 6
pin vdd metal2 1.0 [expr {$cell_height - 1.0}] 7
pin vss metal2 1.0 1.0 8

# probed nets, labelled on their tracks
foreach input {inp inn dp dn} {
    pin tap_$input metal2 [expr {$core_x - 16.0}] [dict get $tap_track $input] 0 0.19
}
pin clock_inverse metal2 [expr {$core_x + 10.5}] [expr {$core_y + $clock_line}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write comparator

quit -noprompt
