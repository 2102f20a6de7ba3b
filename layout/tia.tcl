# ---------------------------------------------------------------------------
# tia.tcl    TIA layout from the kit's device generators
# ---------------------------------------------------------------------------

# Miller capacitor unit side in um, two units per side
set miller_side 22

# ---------------------------------------------------------------------------
# Drawing steps
# ---------------------------------------------------------------------------
# Coordinates are in um and snap to the 5 nm grid.
proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Horizontal and vertical wires by centre line
proc wire_h {layer x1 x2 y width} {
    paint_box $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc wire_v {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Via by centre, at least the kit's smallest
proc via {level x y {width 0} {height 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]
    set width  [expr {max($width, $least)}]
    set height [expr {max($height, $least)}]
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
         [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::via${level}_draw
}

# Stack of vias from one metal to a higher one
proc stack {from to x y {width 0} {height 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $width $height
    }
}

# Device from a generator, centred on a point
proc place {name device x y parameters {orientation 0}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    if {$orientation eq "0"} {
        getcell $definition child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $definition $orientation child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
}

# ---------------------------------------------------------------------------
# MOS devices
# ---------------------------------------------------------------------------
# The generator puts source and drain columns at (k - nf/2) pitch, gate pads
# above and below each finger, and a guard ring at 0.57 um past the outer
# columns. Short NMOS fingers stretch the pitch to a 0.19 um gate.
proc mos {name device width length fingers x y {extra {}}} {
    global devices
    set parameters [list w $width l $length nf $fingers guard 1 viagl 100 viagr 100 {*}$extra]
    place $name $device $x $y $parameters
    dict set devices $name [dict create width $width length $length fingers $fingers x $x y $y \
        pitch [expr {max($length, 0.19) + 0.29}] pmos [string match *pfet* $device]]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of source or drain column k
proc column {name k} {
    return [expr {[field $name x] + ($k - [field $name fingers] / 2.0) * [field $name pitch]}]
}

# x of finger f, between columns f and f + 1
proc finger {name f} {
    return [expr {[column $name $f] + [field $name pitch] / 2.0}]
}

# y of the gate pad row, top or bottom
proc pad_y {name side} {
    set offset [expr {[field $name width] / 2.0 + ([field $name pmos] ? 0.32 : 0.275)}]
    return [expr {[field $name y] + ($side eq "top" ? $offset : -$offset)}]
}

# x of the guard ring's left or right side
proc ring_x {name side} {
    set half [expr {[field $name fingers] / 2.0 * [field $name pitch] + 0.57}]
    return [expr {[field $name x] + ($side eq "left" ? -$half : $half)}]
}

# Metal 1 strap over the gate pads of one side
proc gate_strap {name side} {
    set y [pad_y $name $side]
    set x1 [expr {[column $name 0] + 0.2}]
    set x2 [expr {[column $name [field $name fingers]] - 0.2}]
    wire_h metal1 $x1 $x2 $y 0.17
    return $y
}

# Via to metal 2 on the gate strap at x
proc gate_via {name side x} {
    via 1 $x [pad_y $name $side]
}

# Columns joined by a metal 2 strap at y, vias of the given height
proc columns {name ks y {height 1.0} {x1 ""} {x2 ""}} {
    set xs {}
    foreach k $ks {
        set x [column $name $k]
        via 1 $x $y 0.26 $height
        lappend xs $x
    }
    if {$x1 eq ""} { set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] }
    if {$x2 eq ""} { set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] }
    wire_h metal2 $x1 $x2 $y [expr {$height + 0.2}]
}

# Via from the guard ring's metal 1 side to metal 2 at y
proc ring_via {name side y {height 1.0}} {
    via 1 [ring_x $name $side] $y 0.26 $height
}

# Even and odd columns
proc evens {name} {
    set ks {}
    for {set k 0} {$k <= [field $name fingers]} {incr k 2} { lappend ks $k }
    return $ks
}

proc odds {name} {
    set ks {}
    for {set k 1} {$k <= [field $name fingers]} {incr k 2} { lappend ks $k }
    return $ks
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
set devices [dict create]
set tail_trunk [dict create]
drc off
load tia
snap internal

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The P half lies above y = 0 and the N half below, mirrored. Gate tracks
# run in bands above and below the devices, in the same order; the sums'
# tracks span the pair only.
set pair_x      132.0
set track [dict create sum_p 97.9 sum_n 98.9 bias_p 99.9 bias_n 100.9 \
    common_drive 101.9 pulldown_gate 102.9]
# vss rail at -rail_y, vdd rail at top_y, the bias region's vss bus between
set rail_y      106.0
set vss_bus_y   105.0
set top_y       186.0
# The sums run on metal 5 spines beside the axis, sum_n above and sum_p
# below, from Rin to Cf. Over the Miller capacitors the spines narrow to
# keep off the first-stage plates.
set spine_left  2.0
set spine_right 412.0
set spine_near  2.0
set spine_far   22.0
set spine_notch {242.0 272.0 10.0}
set spine_side  [dict create sum_n 1 sum_p -1]
set tap_y       12.0
set tap_height  16.0

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------
# Two rows, each of two segments of 18 fingers about an n-tap column, so no
# diffusion lies 15 um from a tap. A segment has a dummy at each end; the
# drain columns are shared by finger pairs, ABBA along the top row and
# BAAB along the bottom.
set pair_finger 93.75
set pair_row    49.11
set pair_half   12.18
foreach row {top bottom} sign {1 -1} {
    foreach part {left right} side {-1 1} {
        mos pair_${row}_$part sky130_fd_pr__pfet_01v8_lvt $pair_finger 1 18 \
            [expr {$pair_x + $side * $pair_half}] [expr {$sign * $pair_row}] {guard 0}
    }
}

# common guard ring and n-well, with the middle tap column strapped in
# metal 1 up to the vdd rail
set pair_ring 24.9
set_box [expr {$pair_x - $pair_ring}] -97.0 [expr {$pair_x + $pair_ring}] 97.0
sky130::nwell_draw
foreach side {-1 1} {
    set_box [expr {$pair_x + $side * $pair_ring - 0.085}] -95.0 [expr {$pair_x + $side * $pair_ring + 0.085}] 95.0
    sky130::mcon_draw
}
paint_box locali [expr {$pair_x - 0.085}] -97.0 [expr {$pair_x + 0.085}] 97.0
paint_box nsubdiff [expr {$pair_x - 0.125}] -97.0 [expr {$pair_x + 0.125}] 97.0
paint_box nsubdiffcont [expr {$pair_x - 0.085}] -96.6 [expr {$pair_x + 0.085}] 96.6
set_box [expr {$pair_x - 0.085}] -96.6 [expr {$pair_x + 0.085}] 96.6
sky130::mcon_draw
wire_v metal1 $pair_x -96.0 103.8 0.23
stack 1 3 $pair_x 103.65 0.26 0.26
wire_v metal3 $pair_x 103.5 $top_y 0.6

# A finger pair j belongs to sum_p where j mod 4 is 0 or 3 on the top row
proc pair_net {row j} {
    set first [expr {($j % 4) == 0 || ($j % 4) == 3}]
    if {$row eq "bottom"} { set first [expr {!$first}] }
    return [expr {$first ? "p" : "n"}]
}

foreach row {top bottom} sign {1 -1} {
    foreach part {left right} offset {0 8} {
        set name pair_${row}_$part
        set drains_p {}
        set drains_n {}
        set tails {0 18}
        for {set k 1} {$k <= 17} {incr k 2} { lappend tails $k }
        for {set i 0} {$i < 8} {incr i} {
            set net [pair_net $row [expr {$i + $offset}]]
            lappend drains_$net [expr {2 * $i + 2}]
            # gate stubs: outer pads to the band, inner pads to the middle tracks
            foreach f [list [expr {2 * $i + 1}] [expr {2 * $i + 2}]] {
                set x [finger $name $f]
                set outer [pad_y $name [expr {$sign > 0 ? "top" : "bottom"}]]
                set inner [pad_y $name [expr {$sign > 0 ? "bottom" : "top"}]]
                set band  [expr {$sign * [dict get $track sum_$net]}]
                set middle [expr {$net eq "p" ? $sign * 1.0 : 0.0}]
                wire_v metal1 $x $outer $band 0.36
                via 1 $x $band
                wire_v metal1 $x $inner $middle 0.36
                via 1 $x $middle
            }
        }
        # dummies: gate pads joined to their outer column, on the tail
        foreach f {0 17} k {0 18} {
            set xc [column $name $k]
            set xf [finger $name $f]
            foreach side {top bottom} {
                set yp [pad_y $name $side]
                set ye [expr {[field $name y] + ($side eq "top" ? 1 : -1) * ($pair_finger / 2.0 - 0.5)}]
                paint_box metal1 [expr {$xc - 0.115}] $ye [expr {($xc + $xf) / 2.0}] \
                    [expr {$yp + ($side eq "top" ? 0.115 : -0.115)}]
            }
        }
        # source and drain straps: tail near the axis, drains outside
        foreach y {8 19 30 41} {
            columns $name $tails [expr {$sign * $y}] 1.0 [expr {$pair_x - 42.5}] [expr {$pair_x + 42.5}]
        }
        foreach y {55 69 83} {
            columns $name $drains_p [expr {$sign * $y}] 1.0 [expr {$pair_x - 24.0}] [expr {$pair_x + 51.3}]
        }
        foreach y {62 76 90} {
            columns $name $drains_n [expr {$sign * $y}] 1.0 [expr {$pair_x - 24.0}] [expr {$pair_x + 52.8}]
        }
    }
}

# middle and band gate tracks across the pair only
foreach y [list 1.0 -1.0 0.0 [dict get $track sum_p] [dict get $track sum_n]] {
    foreach sign {1 -1} {
        wire_h metal2 [expr {$pair_x - 24.0}] [expr {$pair_x + 24.0}] [expr {$sign * $y}] 0.4
    }
}

# Gate lanes: metal 4 over the pair, sum_p and sum_n in turn at a 4 um
# pitch. Each lane drops to its net's bands and middle tracks and rises
# to its spine, so no gate lies more than 4 um of metal 2 from a lane.
# Lanes at a 2 um pitch added 0.4 pF between the sums.
for {set i 0} {$i < 6} {incr i} {
    foreach net {sum_p sum_n} offset {0.0 4.0} {
        set x [expr {$pair_x - 22.0 + 8.0 * $i + $offset}]
        set band [dict get $track $net]
        wire_v metal4 $x -99.3 99.3 1.2
        foreach sign {1 -1} { stack 2 4 $x [expr {$sign * $band}] 2.0 0.28 }
        foreach y [expr {$net eq "sum_p" ? {1.0 -1.0} : {0.0}}] { via 2 $x $y 2.0 0.28 }
        paint_box metal3 [expr {$x - 1.0}] -1.2 [expr {$x + 1.0}] 1.2
        via 3 $x 0.0 2.0 2.4
        via 4 $x [expr {[dict get $spine_side $net] * $tap_y}] 1.18 $tap_height
    }
}

# ---------------------------------------------------------------------------
# Tail
# ---------------------------------------------------------------------------
# Two halves of three 90 um fingers beside the pair, sources at the outer
# column of each half; the drains meet the pair's tail straps.
set tail_offset 40.2
foreach name {tail_left tail_right} sign {-1 1} sources {{0 2} {1 3}} drains {{1 3} {0 2}} {
    mos $name sky130_fd_pr__pfet_01v8_lvt 90 1 3 [expr {$pair_x + $sign * $tail_offset}] 0
    set outer [expr {[ring_x $name [expr {$sign < 0 ? "left" : "right"}]] + $sign * 1.3}]
    foreach y {8 19 30 41} {
        foreach s {1 -1} { columns $name $drains [expr {$s * $y}] }
    }
    foreach y {0 13.5 24.5 35.5} {
        foreach s {1 -1} {
            set ys [expr {$s * $y}]
            columns $name $sources $ys 1.0 [expr {min($outer, [column $name 0] - 0.2)}] \
                [expr {max($outer, [column $name 3] + 0.2)}]
            ring_via $name [expr {$sign < 0 ? "left" : "right"}] $ys
            via 2 $outer $ys
        }
    }
    wire_v metal3 $outer -36.2 $top_y 0.6
    dict set tail_trunk $name $outer
    # gates to the bias_p tracks above and below
    set xg [field $name x]
    foreach side {top bottom} s {1 -1} {
        gate_strap $name $side
        gate_via $name $side $xg
        via 2 $xg [pad_y $name $side]
        via 2 $xg [expr {$s * [dict get $track bias_p]}]
    }
    wire_v metal3 $xg [expr {-[dict get $track bias_p]}] [dict get $track bias_p] 0.4
}

# ---------------------------------------------------------------------------
# Drain buses
# ---------------------------------------------------------------------------
set first_p_x [expr {$pair_x + 51.0}]
set first_n_x [expr {$pair_x + 52.5}]
foreach y {55 69 83} {
    foreach s {1 -1} { via 2 $first_p_x [expr {$s * $y}] }
}
foreach y {62 76 90} {
    foreach s {1 -1} { via 2 $first_n_x [expr {$s * $y}] }
}
wire_v metal3 $first_p_x -83.5 83.5 0.6
wire_v metal3 $first_n_x -90.5 90.5 0.6

# ---------------------------------------------------------------------------
# Loads, second stage and output sources
# ---------------------------------------------------------------------------
# Drawn for the P half with y mirrored for the N half; the vss and vdd
# trunks run through both halves to the rails.
proc half {sign} {
    global track first_p_x first_n_x
    set part [expr {$sign > 0 ? "top" : "bottom"}]
    set first_x [expr {$sign > 0 ? $first_p_x : $first_n_x}]
    # [{*}$y v] is v in the P half and -v in the N half
    set y [list apply {{sign v} { expr {$sign * $v} }} $sign]

    # fixed load and its degeneration
    set load load_$part
    mos $load sky130_fd_pr__nfet_01v8_lvt 58.75 2 2 189 [{*}$y 31.5]
    foreach yy {30 40 50} {
        columns $load {1} [{*}$y $yy] 1.0 [expr {$first_x - 0.2}] 189.2
        via 2 $first_x [{*}$y $yy]
    }
    columns $load {0 2} [{*}$y 14.27] 1.0 186.5 201.3
    set degeneration degeneration_$part
    place $degeneration sky130_fd_pr__res_high_po_1p41 197.5 [{*}$y 10] {l 6.54 nx 4}
    foreach dx {-2.835 -0.945 0.945 2.835} {
        via 1 [expr {197.5 + $dx}] [{*}$y 14.27] 1.0 1.5
        via 1 [expr {197.5 + $dx}] [{*}$y 5.73] 1.0 1.5
    }
    wire_h metal2 186.0 201.3 [{*}$y 5.73] 1.7
    foreach side {left right} { ring_via $load $side [{*}$y 5.73] }
    via 2 192.985 [{*}$y 5.73]
    gate_strap $load [expr {$sign > 0 ? "top" : "bottom"}]
    gate_via $load [expr {$sign > 0 ? "top" : "bottom"}] 189
    via 2 189 [pad_y $load [expr {$sign > 0 ? "top" : "bottom"}]]
    via 2 189 [{*}$y [dict get $track bias_n]]
    wire_v metal3 189 [pad_y $load [expr {$sign > 0 ? "top" : "bottom"}]] [{*}$y [dict get $track bias_n]] 0.4

    # common-mode controlled load
    set control control_$part
    mos $control sky130_fd_pr__nfet_01v8_lvt 2 1 7 197.5 [{*}$y 24]
    columns $control {1 3 5 7} [{*}$y 24.55] 0.26
    columns $control {0 2 4 6} [{*}$y 23.45] 0.26 192.3 202.7
    foreach side {left right} { ring_via $control $side [{*}$y 23.45] 0.26 }
    via 2 192.985 [{*}$y 23.45]
    via 2 196.855 [{*}$y 24.55]
    via 2 196.855 [{*}$y 40]
    wire_v metal3 196.855 [{*}$y 24.55] [{*}$y 40] 0.4
    gate_strap $control [expr {$sign > 0 ? "top" : "bottom"}]
    gate_via $control [expr {$sign > 0 ? "top" : "bottom"}] 199.9
    via 2 199.9 [pad_y $control [expr {$sign > 0 ? "top" : "bottom"}]]
    via 2 199.9 [{*}$y [dict get $track common_drive]]
    wire_v metal3 199.9 [pad_y $control [expr {$sign > 0 ? "top" : "bottom"}]] [{*}$y [dict get $track common_drive]] 0.4

    # second stage
    set second second_$part
    mos $second sky130_fd_pr__nfet_01v8_lvt 22.5 0.3 4 206 [{*}$y 20]
    columns $second {1 3} [{*}$y 26] 1.0
    foreach yy {16 28} {
        columns $second {0 2 4} [{*}$y $yy] 1.0 204.2 207.95
        foreach side {left right} { ring_via $second $side [{*}$y $yy] }
        via 2 204.4 [{*}$y $yy]
    }
    # column 2 is a source, so the output lane reaches the drains by metal 3
    via 2 206 [{*}$y 10]
    via 2 206 [{*}$y 26]
    wire_v metal3 206 [{*}$y 10] [{*}$y 26] 0.4
    gate_strap $second top
    gate_strap $second bottom
    gate_via $second [expr {$sign > 0 ? "top" : "bottom"}] 206
    via 2 206 [pad_y $second [expr {$sign > 0 ? "top" : "bottom"}]]
    via 2 206 [{*}$y 40]
    wire_v metal3 206 [pad_y $second [expr {$sign > 0 ? "top" : "bottom"}]] [{*}$y 40] 0.4

    # start-up pull-down
    set pulldown pulldown_$part
    mos $pulldown sky130_fd_pr__nfet_01v8_lvt 80 0.15 1 211 [{*}$y 48]
    foreach yy {10 50 80} {
        via 1 211.24 [{*}$y $yy] 0.26 1.0
        via 2 211.24 [{*}$y $yy]
    }
    wire_h metal2 211.0 211.5 [{*}$y 50] 1.2
    wire_h metal2 211.0 211.5 [{*}$y 80] 1.2
    wire_v metal3 211.24 [{*}$y 10] [{*}$y 80] 0.4
    foreach yy {30 65} {
        columns $pulldown {0} [{*}$y $yy] 1.0 209.1 211.0
        ring_via $pulldown left [{*}$y $yy]
        via 2 209.3 [{*}$y $yy]
    }
    gate_via $pulldown [expr {$sign > 0 ? "top" : "bottom"}] 211
    # the unused pad gets metal up to the minimum area
    set inner [pad_y $pulldown [expr {$sign > 0 ? "bottom" : "top"}]]
    paint_box metal1 210.855 [expr {$inner - $sign * 0.115}] 211.145 [expr {$inner - $sign * 0.55}]
    via 2 211 [pad_y $pulldown [expr {$sign > 0 ? "top" : "bottom"}]]
    via 2 211 [{*}$y [dict get $track pulldown_gate]]
    wire_v metal3 211 [pad_y $pulldown [expr {$sign > 0 ? "top" : "bottom"}]] [{*}$y [dict get $track pulldown_gate]] 0.4

    # output source
    set source source_$part
    mos $source sky130_fd_pr__pfet_01v8_lvt 90 1 6 225 [{*}$y 50]
    set drain_x [column $source 1]
    foreach yy {10 30 50 70 90} {
        columns $source [odds $source] [{*}$y $yy] 1.0
        via 2 $drain_x [{*}$y $yy]
    }
    wire_v metal3 $drain_x [{*}$y 10] [{*}$y 90] 0.4
    foreach yy {20 60 80} {
        columns $source [evens $source] [{*}$y $yy] 1.0 [expr {[ring_x $source left] - 0.3}] 234.3
        foreach side {left right} { ring_via $source $side [{*}$y $yy] }
        via 2 234.0 [{*}$y $yy]
    }
    gate_strap $source [expr {$sign > 0 ? "top" : "bottom"}]
    gate_via $source [expr {$sign > 0 ? "top" : "bottom"}] 225
    via 2 225 [pad_y $source [expr {$sign > 0 ? "top" : "bottom"}]]
    via 2 225 [{*}$y [dict get $track bias_p]]
    wire_v metal3 225 [pad_y $source [expr {$sign > 0 ? "top" : "bottom"}]] [{*}$y [dict get $track bias_p]] 0.4

    # output lane and first-stage lane
    wire_h metal2 205.8 240.0 [{*}$y 10] 1.2
    wire_h metal2 [expr {$first_x - 0.2}] 240.0 [{*}$y 40] 1.2
}
half 1
half -1

# supply trunks through both halves, vss up to the bias region's bus
wire_v metal3 192.985 -$rail_y 105.2 0.4
wire_v metal3 204.4 -$rail_y 105.2 0.4
wire_v metal3 209.3 -$rail_y 105.2 0.4
wire_v metal3 234.0 -80.2 $top_y 0.6

# gate bands joined across the axis, right of the pair
foreach net {bias_n common_drive pulldown_gate} x {159.5 161.0 162.5} {
    set band [dict get $track $net]
    via 2 $x $band
    via 2 $x -$band
    wire_v metal3 $x -$band $band 0.4
}

# ---------------------------------------------------------------------------
# Input resistors
# ---------------------------------------------------------------------------
# Rin stripes side by side across the axis: inp enters the left stripe at
# its top and inn the right stripe at its bottom.
place input_resistors sky130_fd_pr__res_generic_po 8.0 0 {w 5 l 10.26 nx 2}
via 1 5.4 6.8 1.0 0.26
via 1 10.6 -6.8 1.0 0.26
wire_h metal2 0.0 5.9 6.8 0.4
wire_h metal2 0.0 11.1 -6.8 0.4
# Each sum end rises across the full head, metal 3 then steps toward the
# axis, clear of the inn lane under the left stripe, and rises to its spine.
foreach x {5.4 10.6} net {sum_p sum_n} {
    set sign [dict get $spine_side $net]
    stack 1 3 $x [expr {$sign * 5.8}] 4.0 1.0
    # one metal 3 rectangle over both stacks leaves no notch (met3.3c)
    paint_box metal3 [expr {$x - 2.1}] [expr {$sign * 6.4}] [expr {$x + 2.1}] [expr {$sign * 2.0}]
    stack 3 5 $x [expr {$sign * 3.5}] 4.0 2.8
}

# ---------------------------------------------------------------------------
# Shunt capacitors
# ---------------------------------------------------------------------------
# Two columns of four 28 um units: the left column from sum_p to sum_n,
# the right one from sum_n to sum_p, side by side row by row. The right
# column's top plates and the left column's bottom plates share the
# sum_n bus between them.
set shunt_left  32.0
set shunt_right 65.0
set index 1
foreach y {46.5 15.5 -15.5 -46.5} {
    foreach x [list $shunt_left $shunt_right] {
        place shunt_$index sky130_fd_pr__cap_mim_m3_1 $x $y {w 28 l 28}
        incr index
    }
    # left top plate to the sum_p bus in metal 4
    wire_h metal4 15.2 [expr {$shunt_left - 13.0}] $y 2.0
    # left bottom plate and right top plate to the sum_n bus
    wire_h metal3 [expr {$shunt_left + 14.0}] 48.6 $y 2.0
    wire_h metal4 47.9 [expr {$shunt_right - 13.0}] $y 2.0
    via 3 48.2 $y 0.32 1.6
    # right bottom plate to the sum_p bus in metal 3
    wire_h metal3 [expr {$shunt_right + 14.0}] 82.0 $y 2.0
}
# Buses as wide as the plates allow, each tapped to its spine. Metal 3
# keeps 1.34 um from any other plate (capm.11).
wire_v metal4 15.7 -47.5 47.5 2.0
paint_box metal3 [expr {$shunt_left + 14.5}] -47.5 [expr {$shunt_left + 16.9}] 47.5
paint_box metal3 [expr {$shunt_right + 14.5}] -47.5 82.3 47.5
via 4 15.7 [expr {-$tap_y}] 2.0 $tap_height
stack 3 5 48.2 $tap_y 1.18 $tap_height
stack 3 5 81.5 [expr {-$tap_y}] 1.18 $tap_height

# ---------------------------------------------------------------------------
# Bands and rails
# ---------------------------------------------------------------------------
foreach sign {1 -1} {
    foreach {net x1 x2} {bias_p 91.0 226.0 bias_n 139.0 190.0 common_drive 143.0 201.0
                         pulldown_gate 145.0 212.0} {
        wire_h metal2 $x1 $x2 [expr {$sign * [dict get $track $net]}] 0.4
    }
}

# ---------------------------------------------------------------------------
# Miller capacitors and nulling resistors
# ---------------------------------------------------------------------------
# Two units a side; the top plates take the first-stage lane, the bottom
# plates run down to the nulling resistor on the axis.
set miller_x 258.0
set miller_reach [expr {$miller_side / 2.0 + 0.73}]
foreach sign {1 -1} part {top bottom} {
    foreach y {22 47} number {1 2} {
        set yy [expr {$sign * $y}]
        place miller_${part}_$number sky130_fd_pr__cap_mim_m3_1 $miller_x $yy [list w $miller_side l $miller_side]
        wire_h metal4 243.7 [expr {$miller_x - $miller_side / 2.0 + 1.0}] $yy 2.0
        wire_h metal3 [expr {$miller_x + $miller_side / 2.0}] 271.5 $yy 2.0
    }
    wire_h metal2 240.0 244.3 [expr {$sign * 40}] 1.2
    stack 2 4 244.0 [expr {$sign * 40}] 0.6 0.6
    wire_v metal4 244.0 [expr {$sign * 22}] [expr {$sign * 47}] 0.6
    wire_v metal3 271.0 [expr {$sign * 1.1}] [expr {$sign * 47}] 0.6
    stack 1 3 271.0 [expr {$sign * 1.1}] 1.0 0.26
}
place nulling_resistors sky130_fd_pr__res_generic_po 292.0 0 {w 4 l 40 nx 2} 90
foreach sign {1 -1} {
    stack 1 3 313.08 [expr {$sign * 1.1}] 1.0 0.26
    wire_v metal3 313.08 [expr {$sign * 1.1}] [expr {$sign * 10}] 0.6
    via 2 313.08 [expr {$sign * 10}]
}

# ---------------------------------------------------------------------------
# Feedback resistors
# ---------------------------------------------------------------------------
# Rf stripes side by side across the axis, output at the left end
place feedback_resistors sky130_fd_pr__res_high_po_2p85 330.0 0 {l 9.27 nx 2} 90
foreach sign {1 -1} net {sum_n sum_p} {
    set ys [expr {$sign * 1.665}]
    stack 1 3 324.365 $ys 1.0 0.6
    wire_v metal3 324.365 $ys [expr {$sign * 10}] 0.6
    via 2 324.365 [expr {$sign * 10}]
    # sum end over the whole head, then metal 4 out to the spine
    stack 1 4 335.635 $ys 1.6 2.4
    paint_box metal4 334.835 $ys 336.435 [expr {$sign * 6.4}]
    via 4 335.635 [expr {$sign * 5.0}] 1.6 2.8
}

# ---------------------------------------------------------------------------
# Feedback capacitors
# ---------------------------------------------------------------------------
# Two columns of five 28 um units, the left one outp to sum_n and the
# right one outn to sum_p, side by side row by row.
set feedback_left  360.0
set feedback_right 393.0
set index 1
foreach y {62 31 0 -31 -62} {
    foreach x [list $feedback_left $feedback_right] {
        place feedback_$index sky130_fd_pr__cap_mim_m3_1 $x $y {w 28 l 28}
        incr index
    }
    wire_h metal4 343.0 [expr {$feedback_left - 13.0}] $y 2.0
    wire_h metal3 [expr {$feedback_left + 14.0}] 376.7 $y 2.0
    wire_h metal4 377.2 [expr {$feedback_right - 13.0}] $y 2.0
    wire_h metal3 [expr {$feedback_right + 14.0}] 410.0 $y 2.0
}
wire_v metal4 343.5 -63.0 63.0 1.0
wire_v metal4 377.5 -80.3 63.0 0.6
# Bottom-plate buses fill the gap right of each column and are tapped to
# their spines at mirrored points, so both sums see the same wiring.
foreach x [list $feedback_left $feedback_right] net {sum_n sum_p} {
    paint_box metal3 [expr {$x + 14.5}] -63.0 [expr {$x + 16.9}] 63.0
    stack 3 5 [expr {$x + 16.0}] [expr {[dict get $spine_side $net] * $tap_y}] 1.18 $tap_height
}
stack 2 4 343.5 10.0 0.6 0.6
# outn taken down below the array, clear of the plates
stack 2 4 377.5 -80.0 0.32 0.6
wire_v metal2 377.5 -80.0 -10.0 0.6

# ---------------------------------------------------------------------------
# Sum spines
# ---------------------------------------------------------------------------
dict for {net sign} $spine_side {
    lassign $spine_notch notch_left notch_right notch_far
    foreach {x1 x2 far} [list $spine_left $notch_left $spine_far $notch_left $notch_right $notch_far \
                             $notch_right $spine_right $spine_far] {
        paint_box metal5 $x1 [expr {$sign * $spine_near}] $x2 [expr {$sign * $far}]
    }
}

# ---------------------------------------------------------------------------
# Common-mode sense
# ---------------------------------------------------------------------------
# Sixteen 5 kohm stripes, the outp chain on the even stripes and the outn
# chain on the odd ones, joined at alternate ends by metal 2 jumpers at
# two heights so the chains cross without touching.
set sense_x 425.0
place sense_resistors sky130_fd_pr__res_high_po_0p69 $sense_x 0 {l 9.5 nx 16}
proc stripe {i} {
    global sense_x
    return [expr {$sense_x + ($i - 7.5) * 1.17}]
}
foreach {a b y} {2 4 5.2  6 8 5.2  10 12 5.2  1 3 6.3  5 7 6.3  9 11 6.3  13 15 6.3
                 0 2 -5.2  4 6 -5.2  8 10 -5.2  12 14 -5.2  3 5 -6.3  7 9 -6.3  11 13 -6.3} {
    via 1 [stripe $a] $y
    via 1 [stripe $b] $y
    wire_h metal2 [stripe $a] [stripe $b] $y 0.36
}
via 1 [stripe 0] 5.2
wire_v metal2 [stripe 0] 5.2 10.0 0.36
via 1 [stripe 1] -6.3
wire_v metal2 [stripe 1] -10.0 -6.3 0.36
set common_mid_x 436.5
via 1 [stripe 14] 5.2
wire_h metal2 [stripe 14] [expr {$common_mid_x + 0.2}] 5.2 0.36
via 1 [stripe 15] -6.3
wire_h metal2 [stripe 15] [expr {$common_mid_x + 0.2}] -6.3 0.36
foreach y {5.2 -6.3} { via 2 $common_mid_x $y }

# sense capacitors above and below the stripes
foreach sign {1 -1} part {top bottom} {
    set y [expr {$sign * 30.0}]
    place sense_capacitor_$part sky130_fd_pr__cap_mim_m3_1 $sense_x $y {w 16 l 16}
    wire_v metal4 420.0 [expr {$sign * 10.0}] $y 1.0
    stack 2 4 420.0 [expr {$sign * 10.0}] 0.6 0.6
    wire_h metal3 [expr {$sense_x + 8.0}] [expr {$common_mid_x + 0.3}] $y 2.0
}

# output lanes to the right edge
foreach sign {1 -1} {
    wire_h metal2 240.0 440.0 [expr {$sign * 10}] 1.2
}
wire_v metal3 $common_mid_x -31.0 118.0 0.6

# ---------------------------------------------------------------------------
# Input mid-point resistors
# ---------------------------------------------------------------------------
# 40 kohm from each sum to input_mid, one stripe in each half
foreach sign {1 -1} part {top bottom} net {sum_n sum_p} {
    place input_divider_$part sky130_fd_pr__res_high_po_0p69 290.0 [expr {$sign * 52.0}] {l 83.8}
    set outer [expr {$sign * (52.0 + 43.45)}]
    set inner [expr {$sign * (52.0 - 43.45)}]
    stack 1 3 290.0 $outer 0.26 1.0
    wire_v metal3 290.0 $outer [expr {$sign * $tap_y}] 0.6
    stack 3 5 290.0 [expr {$sign * $tap_y}] 1.18 1.18
    via 1 290.0 $inner 0.26 1.0
    wire_h metal2 289.8 292.2 $inner 1.0
    via 2 292.0 $inner
}
wire_v metal3 292.0 -8.55 113.2 0.6

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
wire_h metal3 0.0 440.0 -$rail_y 3.0
wire_h metal2 0.0 440.0 -$rail_y 3.0
wire_h metal3 0.0 440.0 $top_y 3.0
wire_h metal2 0.0 440.0 $top_y 3.0
foreach x {20 60 100 160 260 300 340 380 420} {
    via 2 $x -$rail_y 2.0 2.0
    via 2 $x $top_y 2.0 2.0
}
wire_h metal2 0.0 440.0 $vss_bus_y 1.5
foreach x {192.985 204.4 209.3} { via 2 $x $vss_bus_y 0.28 1.0 }

# ---------------------------------------------------------------------------
# Bias, common-mode feedback and start-up detector
# ---------------------------------------------------------------------------
# A row of small devices above a channel of metal 2 tracks, one a net.
# Each terminal drops in metal 3 to its track; vdd rises to the top rail
# and vss drops through the channel to the bus below it.
set channel [dict create]
set y 106.6
foreach net {bias_p bias_drive bias_set bias_start bias_replica bias_n bias_source
             bias_detect input_mid reference limit common_tail common_drive common_spill
             common_mid detect_tail detect_mirror pulldown_gate} {
    dict set channel $net $y
    set y [expr {$y + 0.8}]
}
set row_y 122.0
set reach [dict create]

# Metal 3 from a metal 2 pin at (x, y) to the net's track, rail or bus
proc drop {net x y} {
    global channel reach top_y vss_bus_y
    via 2 $x $y
    if {$net eq "vdd"} {
        wire_v metal3 $x $y $top_y 0.4
        return
    }
    set target [expr {$net eq "vss" ? $vss_bus_y : [dict get $channel $net]}]
    wire_v metal3 $x $target $y 0.4
    via 2 $x $target
    if {$net ne "vss"} { dict lappend reach $net $x }
}

# Small device with its terminals dropped; nets are listed as
# first column, middle or second column, gate, and for two fingers the
# outer columns share the first net.
proc small {name device width length fingers x nets} {
    global row_y
    lassign $nets outer inner gate
    set pmos [string match *pfet* $device]
    set half [expr {$width / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set y [expr {$row_y + $half}]
    mos $name $device $width $length $fingers $x $y
    set pitch [field $name pitch]
    set jog [expr {$pitch < 2.0 ? 0.6 : 0.0}]
    set c0 [column $name 0]
    set cn [column $name $fingers]
    if {$fingers == 1} {
        # at the shortest pitch the two column vias sit at two heights
        set split [expr {$pitch < 0.62 ? 0.25 : 0.0}]
        set y0 [expr {$y - $split}]
        set y1 [expr {$y + $split}]
        via 1 $c0 $y0
        wire_h metal2 [expr {$c0 - $jog - 0.19}] [expr {$c0 + 0.18}] $y0 0.36
        drop $outer [expr {$c0 - $jog}] $y0
        via 1 $cn $y1
        wire_h metal2 [expr {$cn - 0.18}] [expr {$cn + $jog + 0.19}] $y1 0.36
        drop $inner [expr {$cn + $jog}] $y1
        set gate_x $x
        set gate_drop $x
    } else {
        set offset [expr {min($width / 4.0, 2.0)}]
        set low [expr {$y - $offset}]
        via 1 $c0 $low
        via 1 $cn $low
        wire_h metal2 [expr {$c0 - 0.79}] [expr {$cn + 0.18}] $low 0.46
        drop $outer [expr {$c0 - 0.6}] $low
        via 1 $x [expr {$y + $offset}]
        drop $inner $x [expr {$y + $offset}]
        set gate_x [finger $name 1]
        set gate_drop [expr {$cn + 0.6}]
    }
    # gate from the bottom pads, the top pads widened to the minimum area
    set gy [gate_strap $name bottom]
    gate_strap $name top
    for {set f 0} {$f < $fingers} {incr f} {
        set fx [finger $name $f]
        set ty [pad_y $name top]
        paint_box metal1 [expr {$fx - 0.14}] [expr {$ty - 0.115}] [expr {$fx + 0.14}] [expr {$ty + 0.45}]
        set by [pad_y $name bottom]
        paint_box metal1 [expr {$fx - 0.14}] [expr {$by + 0.115}] [expr {$fx + 0.14}] [expr {$by - 0.45}]
    }
    via 1 $gate_x $gy
    wire_h metal2 [expr {min($gate_x, $gate_drop) - 0.18}] [expr {max($gate_x, $gate_drop) + 0.18}] $gy 0.36
    drop $gate $gate_drop $gy
    # guard ring to its supply, left of the device
    set rx [ring_x $name left]
    set ty [expr {$y + $width / 2.0 + 0.3}]
    via 1 $rx $ty 0.26 0.26
    wire_h metal2 [expr {$rx - 1.19}] [expr {$rx + 0.18}] $ty 0.46
    drop [expr {$pmos ? "vdd" : "vss"}] [expr {$rx - 1.0}] $ty
    return [expr {[ring_x $name right] + 0.7}]
}

# Place devices left to right, stepping over the columns kept for the
# supply trunks and the mid-point nets that cross the channel. The vss
# trunks that end at the bus are kept too, since a drop beside one's end
# fails the metal 3 spacing.
set kept [list [expr {[dict get $tail_trunk tail_right] + 0.2}] 192.985 204.4 209.3 234.0 292.0]
set cursor 150.0
proc next_x {half} {
    global cursor kept
    set x [expr {$cursor + $half + 1.2}]
    foreach k $kept {
        if {abs($x - $k) < $half + 1.8} { set x [expr {$k + $half + 1.8}] }
    }
    set cursor [expr {$x + $half + 1.2}]
    return $x
}

foreach {name device width length fingers nets} {
    bias_diode          sky130_fd_pr__pfet_01v8_lvt 10   1    1 {vdd bias_p bias_p}
    bias_mirror         sky130_fd_pr__pfet_01v8_lvt 10   1    1 {vdd bias_drive bias_p}
    bias_sense          sky130_fd_pr__nfet_01v8_lvt 40   2    1 {vss bias_drive bias_set}
    bias_follower       sky130_fd_pr__nfet_01v8_lvt 40   1    1 {bias_set bias_p bias_drive}
    start_pullup        sky130_fd_pr__pfet_01v8     0.42 8    1 {vdd bias_start vss}
    start_sense         sky130_fd_pr__nfet_01v8_lvt 10   2    1 {vss bias_start bias_set}
    start_kick          sky130_fd_pr__nfet_01v8_lvt 1    1    1 {bias_set bias_p bias_start}
    replica_source      sky130_fd_pr__pfet_01v8_lvt 10   1    1 {vdd bias_replica bias_p}
    replica_pair        sky130_fd_pr__pfet_01v8_lvt 55   1    2 {bias_replica bias_n input_mid}
    replica_load        sky130_fd_pr__nfet_01v8_lvt 5    2    1 {bias_source bias_n bias_n}
    detect_source       sky130_fd_pr__pfet_01v8_lvt 10   1    1 {vdd bias_detect bias_p}
    detect_load         sky130_fd_pr__nfet_01v8_lvt 5    2    1 {vss bias_detect bias_detect}
    common_source       sky130_fd_pr__pfet_01v8_lvt 20   1    1 {vdd common_tail bias_p}
    sense_pair          sky130_fd_pr__pfet_01v8_lvt 55   1    2 {common_tail common_drive common_mid}
    reference_pair      sky130_fd_pr__pfet_01v8_lvt 55   1    2 {common_tail common_spill reference}
    common_diode        sky130_fd_pr__nfet_01v8_lvt 2    1    2 {vss common_drive common_drive}
    spill_diode         sky130_fd_pr__nfet_01v8_lvt 2    1    2 {vss common_spill common_spill}
    detect_tail_source  sky130_fd_pr__nfet_01v8_lvt 5    2    1 {vss detect_tail bias_detect}
    detect_input        sky130_fd_pr__nfet_01v8_lvt 20   0.5  2 {detect_tail detect_mirror input_mid}
    detect_limit        sky130_fd_pr__nfet_01v8_lvt 20   0.5  2 {detect_tail vdd limit}
    detect_diode        sky130_fd_pr__pfet_01v8_lvt 2    0.5  1 {vdd detect_mirror detect_mirror}
    detect_copy         sky130_fd_pr__pfet_01v8_lvt 4    0.5  1 {vdd pulldown_gate detect_mirror}
    dead_band           sky130_fd_pr__nfet_01v8_lvt 5    2    1 {vss pulldown_gate bias_detect}
    pulldown_diode      sky130_fd_pr__nfet_01v8_lvt 1    0.15 1 {vss pulldown_gate pulldown_gate}
} {
    set pitch [expr {max($length, 0.19) + 0.29}]
    set half [expr {$fingers / 2.0 * $pitch + 0.57 + 1.6}]
    small $name $device $width $length $fingers [next_x $half] $nets
}

# Reference divider: twelve stripes in series, limit and reference at the
# joints after the seventh and eighth
set divider_x 100.0
set divider_y [expr {$row_y + 7.4}]
place reference_divider sky130_fd_pr__res_high_po_0p69 $divider_x $divider_y {l 9.5 nx 12}
proc divider_stripe {i} {
    global divider_x
    return [expr {$divider_x + ($i - 5.5) * 1.17}]
}
set divider_top    [expr {$divider_y + 5.75}]
set divider_bottom [expr {$divider_y - 5.75}]
foreach {a b y} [list 0 1 $divider_bottom 2 3 $divider_bottom 4 5 $divider_bottom 6 7 $divider_bottom \
                      8 9 $divider_bottom 10 11 $divider_bottom 1 2 $divider_top 3 4 $divider_top \
                      5 6 $divider_top 7 8 $divider_top 9 10 $divider_top] {
    paint_box metal1 [expr {[divider_stripe $a] - 0.295}] [expr {$y - 1.0}] [expr {[divider_stripe $b] + 0.295}] [expr {$y + 1.0}]
}
via 1 [divider_stripe 0] $divider_top
drop vdd [divider_stripe 0] $divider_top
set x [expr {([divider_stripe 6] + [divider_stripe 7]) / 2.0}]
via 1 $x $divider_bottom
drop limit $x $divider_bottom
set x [expr {([divider_stripe 7] + [divider_stripe 8]) / 2.0}]
via 1 $x $divider_top
drop reference $x $divider_top
via 1 [divider_stripe 11] $divider_top
drop vss [divider_stripe 11] $divider_top

# bias resistor
set resistor_y [expr {$row_y + 24.65}]
place bias_resistor sky130_fd_pr__res_high_po_0p69 112.0 $resistor_y {l 45}
via 1 112.0 [expr {$resistor_y + 23.5}]
wire_h metal2 111.8 113.2 [expr {$resistor_y + 23.5}] 0.36
drop bias_set 113.0 [expr {$resistor_y + 23.5}]
via 1 112.0 [expr {$resistor_y - 23.5}]
drop vss 112.0 [expr {$resistor_y - 23.5}]

# replica load degeneration: five stripes in series
set chain_y [expr {$row_y + 6.6}]
place replica_degeneration sky130_fd_pr__res_high_po_1p41 122.0 $chain_y {l 7.9 nx 5}
proc chain_stripe {i} { return [expr {122.0 + ($i - 2) * 1.89}] }
set chain_top    [expr {$chain_y + 4.95}]
set chain_bottom [expr {$chain_y - 4.95}]
foreach {a b y} [list 0 1 $chain_bottom 2 3 $chain_bottom 1 2 $chain_top 3 4 $chain_top] {
    paint_box metal1 [expr {[chain_stripe $a] - 0.655}] [expr {$y - 1.0}] [expr {[chain_stripe $b] + 0.655}] [expr {$y + 1.0}]
}
via 1 [chain_stripe 0] $chain_top
drop bias_source [chain_stripe 0] $chain_top
via 1 [chain_stripe 4] $chain_bottom
drop vss [chain_stripe 4] $chain_bottom

# bias_p and reference capacitors, 20 um units
foreach {name x net bottom} {bias_capacitor 30.0 bias_p vdd reference_capacitor 60.0 reference vss} {
    set y 140.0
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y {w 20 l 20}
    set tap [expr {$x - 12.5}]
    wire_h metal4 [expr {$tap - 0.3}] [expr {$x - 9.0}] $y 2.0
    via 3 $tap $y
    drop $net $tap $y
    if {$bottom eq "vdd"} {
        wire_v metal3 $x [expr {$y + 10.0}] $top_y 2.0
    } else {
        wire_v metal3 $x $vss_bus_y [expr {$y - 10.0}] 2.0
        via 2 $x $vss_bus_y 1.0 1.0
    }
}

# nets that come from the bands and the signal area
foreach net {bias_p bias_n common_drive pulldown_gate} x {140.0 142.0 144.0 146.0} {
    set band [dict get $track $net]
    set lane [dict get $channel $net]
    via 2 $x $band
    via 2 $x $lane
    wire_v metal3 $x $band $lane 0.4
    dict lappend reach $net $x
}
via 2 292.0 [dict get $channel input_mid]
dict lappend reach input_mid 292.0
via 2 $common_mid_x [dict get $channel common_mid]
dict lappend reach common_mid $common_mid_x

# channel tracks
dict for {net xs} $reach {
    set y [dict get $channel $net]
    wire_h metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.4
}

# ---------------------------------------------------------------------------
# Ports and probe labels
# ---------------------------------------------------------------------------
set right_x 440.0
foreach {name layer x1 y1 x2 y2} [list \
    inp  metal2 0.0 5.8 2.0 7.8 \
    inn  metal2 0.0 -7.8 2.0 -5.8 \
    outp metal2 [expr {$right_x - 2.0}] 9.0 $right_x 11.0 \
    outn metal2 [expr {$right_x - 2.0}] -11.0 $right_x -9.0 \
    vdd  metal3 0.0 [expr {$top_y - 1.5}] $right_x [expr {$top_y + 1.5}] \
    vss  metal3 0.0 [expr {-$rail_y - 1.5}] $right_x [expr {-$rail_y + 1.5}]] index {1 2 3 4 5 6} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
foreach name {vdd vss} {
    port $name class inout
    port $name use [expr {$name eq "vdd" ? "power" : "ground"}]
}
foreach name {sum_p sum_n} {
    set y [expr {[dict get $spine_side $name] * $tap_y}]
    paint_box metal5 99.5 [expr {$y - 0.5}] 100.5 [expr {$y + 0.5}]
    label $name c metal5
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write tia
quit -noprompt
