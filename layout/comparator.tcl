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
proc pin {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    global origin_x origin_y
    box values [internal [expr {$x - 0.3 + $origin_x}]] [internal [expr {$y - 0.3 + $origin_y}]] \
               [internal [expr {$x + 0.3 + $origin_x}]] [internal [expr {$y + 0.3 + $origin_y}]]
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
set core_y             93.5

# Middle tracks run along the bottom and first-node tracks across the
# middle of the stripes, through the first group's middle plate, since
# the stripes now fill the height that the first tracks had above them.
set middle_track {inp 2.6 inn 3.2 dp 3.8 dn 4.4}
set first_track  [dict create \
    inp [expr {$first_capacitor_y - 1.2}] inn [expr {$first_capacitor_y - 0.6}] \
    dp  $first_capacitor_y                dn  [expr {$first_capacitor_y + 0.6}]]
set tap_track    [dict create \
    inp [expr {$core_y + 3.8}] dn [expr {$core_y + 3.0}] \
    inn [expr {$core_y - 3.0}] dp [expr {$core_y - 3.8}]]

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
# Local coordinates from the pair's centre. The pair is one row of eight
# fingers, A C D B B D C A for the IF pair (A, B) and the dither pair
# (C, D), so that both pairs share one centroid.
at_origin $core_x $core_y
set pair_pitch 1.29

proc pair_column {index} {
    global pair_pitch
    return [expr {-5.16 + $index * $pair_pitch}]
}
proc pair_finger {index} {
    global pair_pitch
    return [expr {-4.515 + $index * $pair_pitch}]
}

# A generator cell without its top or bottom gate contacts is centred on
# what remains, so the diffusion of such a PMOS sits 0.18 um above the
# cell's centre and that of such an NMOS 0.155 um below.
set pmos_shift 0.18
set nmos_shift 0.155

# m2 tracks below the PMOS: each latch node between vss shields, then the
# inverse clock. Keep a shield between the two latch tracks, since side by
# side they coupled 3.6 fF, which the opposite swings of regeneration
# double, and slowed the decision at ss_cold.
set shield_tracks    {-10.0 -12.0 -14.0}
set latch_inp_track  -11.0
set latch_inn_track  -13.0
set clock_track      -15.0

place pair      sky130_fd_pr__pfet_01v8 0      0 "" {w 4 l 1 nf 8 guard 0}
place latch_p   sky130_fd_pr__pfet_01v8 -9.0   0 "" {w 16 l 0.15 nf 2 guard 0}
place latch_n   sky130_fd_pr__pfet_01v8 9.0    0 h  {w 16 l 0.15 nf 2 guard 0}
place tail_if   sky130_fd_pr__pfet_01v8 -13.5 -$pmos_shift "" {w 8 l 0.15 nf 1 guard 0 topc 0}
place tail_dith sky130_fd_pr__pfet_01v8 13.5  -$pmos_shift h  {w 8 l 0.15 nf 1 guard 0 topc 0}

# ties
set ring_half 14.6
box values [internal [expr {-$ring_half + $origin_x}]] [internal [expr {-9.7 + $origin_y}]] \
           [internal [expr {$ring_half + $origin_x}]] [internal [expr {10.5 + $origin_y}]]
sky130::nwell_draw

# pair sources and drains, m2 straps over the diffusion
set pair_nets {tail_if drain_inp tail_dither drain_inn tail_if drain_inn tail_dither drain_inp tail_if}
set strap_y   {tail_if 1.35 drain_inn 0.45 drain_inp -0.45 tail_dither -1.35}
for {set index 0} {$index <= 8} {incr index} {
    via 1 [pair_column $index] [dict get $strap_y [lindex $pair_nets $index]]
}
# Both drain straps span all eight fingers, so that each drain lies over
# every gate equally and couples the same charge into each tap.
horizontal metal2 1.35  -13.28 [pair_column 8]
horizontal metal2 0.45  [pair_column 0] 9.48
horizontal metal2 -0.45 -9.48 [pair_column 8]
horizontal metal2 -1.35 [pair_column 2] 13.28

# tails and latch sources onto the straps
foreach {x y} {-13.28 1.35 13.28 -1.35 -9.48 -0.45 -8.52 -0.45 8.52 0.45 9.48 0.45} {
    via 1 $x $y
}

# tail sources up to the ring
vertical metal1 -13.72 3.9 10.5 0.23
vertical metal1 13.72 3.9 10.5 0.23

# Gate lines start 0.03 um inside their pads, so that their ends do not
# reach towards the source and drain columns.
# pair gates: A and D from the top pads, B and C from the bottom pads
foreach {finger y} {0 3.8 7 3.8 2 3.0 5 3.0} {
    vertical metal1 [pair_finger $finger] 2.35 $y
}
horizontal metal1 3.8 [pair_finger 0] [pair_finger 7]
horizontal metal1 3.0 [pair_finger 2] [pair_finger 5]
foreach {finger y} {1 -3.8 6 -3.8 3 -3.0 4 -3.0} {
    vertical metal1 [pair_finger $finger] -2.35 $y
}
horizontal metal1 -3.8 [pair_finger 1] [pair_finger 6]
horizontal metal1 -3.0 [pair_finger 3] [pair_finger 4]

# taps leave to the left on their tracks
foreach {input finger} {inp 0 dn 2 inn 3 dp 1} {
    set y [expr {[dict get $tap_track $input] - $core_y}]
    set x [pair_finger $finger]
    via 1 $x $y
    horizontal metal2 $y $x [expr {[dict get $stripe third_$input] - $core_x}]
}
# The tap tracks pass over latch_p, whose sources are drain_inp, on their
# way out. Carry all four out over latch_n too, and the drain_inn drop up
# across them, so that each drain couples alike to every tap.
foreach {input finger} {inp 0 dn 2 inn 3 dp 1} {
    set y [expr {[dict get $tap_track $input] - $core_y}]
    horizontal metal2 $y [pair_finger $finger] 10.0
}

# latch drains down to the latch tracks
foreach {x drop track} [list -9.0 -7.4 $latch_inp_track 9.0 7.4 $latch_inn_track] {
    via 1 $x -6.0
    horizontal metal2 -6.0 $x $drop
    via 2 $drop -6.0
    vertical metal3 $drop -6.0 $track
    via 2 $drop $track
}

# latch gates, crossed
foreach {x_top x_bottom x_drop track} [list -8.76 -9.24 -10.4 $latch_inn_track 8.76 9.24 10.4 $latch_inp_track] {
    vertical metal1 $x_top 8.35 9.0 0.29
    via 1 $x_top 9.0
    horizontal metal2 9.0 $x_top $x_drop
    vertical metal1 $x_bottom -8.35 -9.0 0.29
    via 1 $x_bottom -9.0
    horizontal metal2 -9.0 $x_bottom $x_drop
    via 2 $x_drop 9.0
    via 2 $x_drop -9.0
    vertical metal3 $x_drop 9.0 $track
    via 2 $x_drop $track
}

# tail gates down to the clock track
foreach {x x_drop} {-13.5 -12.6 13.5 12.6} {
    vertical metal1 $x -4.35 -5.0 0.29
    via 1 $x -5.0
    horizontal metal2 -5.0 $x $x_drop
    via 2 $x_drop -5.0
    vertical metal3 $x_drop -5.0 $clock_track
    via 2 $x_drop $clock_track
}

# latch, clock and inverse clock tracks
set logic_pitch 3.6
proc logic_x {index} {
    global logic_pitch
    return [expr {18.0 + $index * $logic_pitch}]
}
# Both latch tracks span the same length between vss shields tied on the
# axis, so that the latch nodes carry equal wiring loads and no clock edge
# reaches one of them more than the other.
set track_end [expr {[logic_x 1] + 0.4}]
foreach y [list {*}$shield_tracks $latch_inp_track $latch_inn_track] {
    horizontal metal2 $y -10.8 $track_end
}
foreach y $shield_tracks {
    via 1 0 $y
}
vertical metal1 0 [lindex $shield_tracks 0] -20.0
horizontal metal2 $clock_track -12.6 [expr {[logic_x 8] + 1.3}]

# ---------------------------------------------------------------------------
# StrongARM NMOS
# ---------------------------------------------------------------------------
# Gates are contacted on top only, so that sources run straight down to
# the vss bus. Drains sit on the outer column of each device.
set nmos_y -17.5
set strongarm_nmos {
    latch_np -3.0  4   latch_nn 3.0  4
    reset_lp -6.0  0.5 reset_ln 6.0  0.5
    reset_dp -9.0  0.5 reset_dn 9.0  0.5
    reset_ti -12.0 0.5 reset_td 12.0 0.5
}
foreach {name x width} $strongarm_nmos {
    place $name sky130_fd_pr__nfet_01v8 $x [expr {$nmos_y + $nmos_shift}] "" \
        [list w $width l 0.15 nf 1 guard 0 botc 0]
    set source [expr {$x < 0 ? $x + 0.22 : $x - 0.22}]
    vertical metal1 $source [expr {$nmos_y - $width / 2.0}] -20.0 0.23
}
set nmos_ring 13.4
box values [internal [expr {-$nmos_ring + $origin_x}]] [internal [expr {-21.0 + $origin_y}]] \
           [internal [expr {$nmos_ring + $origin_x}]] [internal [expr {-14.3 + $origin_y}]]
sky130::subconn_guard_draw

# gates: latch pair crossed, resets on the inverse clock
vertical metal1 -3.0 [expr {$nmos_y + 2.305}] $latch_inn_track 0.29
via 1 -3.0 $latch_inn_track
vertical metal1 3.0 [expr {$nmos_y + 2.305}] $latch_inp_track 0.29
via 1 3.0 $latch_inp_track
foreach x {-6.0 6.0 -9.0 9.0 -12.0 12.0} {
    vertical metal1 $x [expr {$nmos_y + 0.555}] $clock_track 0.29
    via 1 $x $clock_track
}

# drains: latch nodes
foreach {sign track} [list -1 $latch_inp_track 1 $latch_inn_track] {
    set drop [expr {$sign * 4.3}]
    via 1 [expr {$sign * 3.22}] $nmos_y
    column_via [expr {$sign * 6.22}] $nmos_y 0.5
    horizontal metal2 $nmos_y [expr {$sign * 3.22}] [expr {$sign * 6.22}]
    via 2 $drop $nmos_y
    vertical metal3 $drop $nmos_y $track
    via 2 $drop $track
}

# drains: tails up to their straps
foreach {drain drop strap} {-12.22 -11.6 1.35 12.22 11.6 -1.35} {
    column_via $drain $nmos_y 0.5
    horizontal metal2 $nmos_y $drain $drop
    via 2 $drop $nmos_y
    vertical metal3 $drop $nmos_y $strap
    via 2 $drop $strap
}

# Drains: shared drains up to their straps and down to their integrating
# capacitors, below the vss bus, where no m3 of the StrongARM runs. The
# capacitors are smaller than the schematic's first 4.5 um squares by the
# drains' wiring, about 19 fF, so that the drawn drains carry the same
# total; their top edge stays where it was.
set integrating_side 3.3
set integrating_half [expr {$integrating_side / 2.0}]
set integrating_y    [expr {-27.75 - $integrating_half}]
foreach {drain drop strap} {-9.22 -8.9 -0.45 9.22 8.9 0.45} {
    column_via $drain $nmos_y 0.5
    horizontal metal2 $nmos_y $drain $drop
    via 2 $drop $nmos_y
    set reach [expr {$drop < 0 ? $strap : 4.3}]
    vertical metal3 $drop -25.8 $reach
    via 2 $drop $strap
    place integrating_[expr {$drop < 0 ? "p" : "n"}] sky130_fd_pr__cap_mim_m3_1 $drop $integrating_y "" \
        [list w $integrating_side l $integrating_side nx 1 ny 1]
    rect metal4 [expr {$drop - 0.26}] -28.0 [expr {$drop + 0.26}] -25.6
    via 3 $drop -25.8
    vertical metal3 [expr {$drop + 1.2}] [expr {$integrating_y - $integrating_half - 0.35}] [expr {1.0 - $core_y}]
    via 2 [expr {$drop + 1.2}] [expr {1.0 - $core_y}]
}

# ---------------------------------------------------------------------------
# Clock buffer and output latch
# ---------------------------------------------------------------------------
# One column for each inverter or NOR input, PMOS above and NMOS below,
# joined by the gate line between them. Each output runs down its column
# on m3, and each input arrives on its own m2 level.
set pmos_y -4.0
set logic_columns {
    reset_buffer  {1   0.42 latch_inp        reset_inverse}
    set_buffer    {1   0.42 latch_inn        set_inverse}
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
foreach name {reset_buffer set_buffer reset_driver set_driver set_nor_a reset_nor_a
              clock_three clock_two clock_one} {
    set x [logic_x [lsearch [dict keys $logic_columns] $name]]
    set pmos_width [lindex [dict get $logic_width $name] 0]
    vertical metal1 [expr {$x - 0.22}] [expr {$pmos_y + $pmos_width / 2.0}] 10.5 0.23
}

# NOR stacks, lower PMOS drain to upper PMOS source
foreach first {4 6} {
    rect metal1 [expr {[logic_x $first] + 0.105}] [expr {$pmos_y - 0.15}] \
                [expr {[logic_x [expr {$first + 1}]] - 0.105}] [expr {$pmos_y + 0.15}]
}

# outputs: PMOS drain and NMOS drain to the column's m3
foreach {column pmos_column nmos_columns} {0 0 {0} 1 1 {1} 2 2 {2} 3 3 {3} 5 5 {4 5} 7 7 {6 7}
                                            8 8 {8} 9 9 {9} 10 10 {10}} {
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
foreach {from to level} {0 2 -7.0 1 3 -7.6 2 6 -8.2 3 4 -8.8 5 7 -7.0 7 5 -7.6 10 9 -7.0 9 8 -7.6} {
    set drop [expr {[logic_x $from] + 1.3}]
    set gate [logic_x $to]
    via 2 $drop $level
    horizontal metal2 $level $drop $gate
    via 1 $gate $level
}

# inverse clock onto the clock track, latch nodes onto the buffers
via 2 [expr {[logic_x 8] + 1.3}] $clock_track
via 1 [logic_x 0] $latch_inp_track
via 1 [logic_x 1] $latch_inn_track

# clock input from the bottom edge
set clock_x [expr {[logic_x 10] - 1.0}]
vertical metal3 $clock_x [expr {0.21 - $core_y}] -8.2
via 2 $clock_x -8.2
horizontal metal2 -8.2 $clock_x [logic_x 10]
via 1 [logic_x 10] -8.2

# bit down to the bottom edge
set bit_x [expr {[logic_x 7] + 1.3}]
vertical metal3 $bit_x $nmos_y [expr {0.21 - $core_y}]

# ties
set logic_right [expr {[logic_x 10] + 3.0}]
box values [internal [expr {15.2 + $origin_x}]] [internal [expr {-6.6 + $origin_y}]] \
           [internal [expr {$logic_right + $origin_x}]] [internal [expr {10.5 + $origin_y}]]
sky130::nwell_draw
rect nwell 14.5 -6.865 15.5 10.765
box values [internal [expr {15.2 + $origin_x}]] [internal [expr {-21.0 + $origin_y}]] \
           [internal [expr {$logic_right + $origin_x}]] [internal [expr {-14.3 + $origin_y}]]
sky130::subconn_guard_draw

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
# ring tops under the vdd rail, ring bottoms on the vss bus
foreach {left right} [list -14.3 14.3 15.5 [expr {$logic_right - 0.3}]] {
    box values [internal [expr {$left + $origin_x}]] [internal [expr {10.415 + $origin_y}]] \
               [internal [expr {$right + $origin_x}]] [internal [expr {10.585 + $origin_y}]]
    sky130::mcon_draw
    rect metal1 $left 10.25 $right 10.75
    for {set x [expr {$left + 0.5}]} {$x < $right - 0.3} {set x [expr {$x + 1.0}]} {
        via 1 $x 10.5
    }
}
foreach {left right} [list -13.1 13.1 15.5 [expr {$logic_right - 0.3}]] {
    box values [internal [expr {$left + $origin_x}]] [internal [expr {-21.085 + $origin_y}]] \
               [internal [expr {$right + $origin_x}]] [internal [expr {-20.915 + $origin_y}]]
    sky130::mcon_draw
}
rect metal1 -14.2 -21.2 $logic_right -19.9

# vss bus down to the rail
foreach x [list -13.9 14.9 30.0 46.0] {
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
    pin tap_$input metal2 [expr {$core_x - 16.0}] [dict get $tap_track $input]
}
pin clock_inverse metal2 [expr {$core_x + 16.0}] [expr {$core_y + $clock_track}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write comparator

quit -noprompt
