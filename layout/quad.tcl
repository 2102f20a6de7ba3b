# ---------------------------------------------------------------------------
# quad.tcl    switching quad and baseband capacitor layout
# ---------------------------------------------------------------------------

# Fresh cell each run
cellname rename "(UNNAMED)" quad
units internal

# ---------------------------------------------------------------------------
# Sizes, um
# ---------------------------------------------------------------------------
set finger_width     10
set finger_count     8
set gate_length      0.15
set finger_pitch     0.48

set quad_x           12.0
set column_offset    5.8
set row_offset       7.5
set trunk_offset     1.5
set trunk_half       0.3

set strap_near       1.25
set strap_far        3.75
set strap_half       0.8
set strap_reach      2.2
set gate_bar_offset  5.275
set gate_bar_half    0.2
set ring_side        2.375
set ring_top         5.76

set unit_size        25
set units_per_column 4
set column_a_x       39.5
set column_b_x       70.5
set plate_via_from   -10.0
set plate_via_to     8.0
set strip_left       12.91
set strip_right      13.43
set bb_y             15.4
set line_stack_x     23.4
set edge_stack_x     85.2

set cell_width       88.0
set cell_bottom      -57.0
set rail_height      2.0
set pad_size         1.0
set ground_label_x   30.0

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc draw_via {level x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${level}_draw
}

proc label_port {name layer index x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc place_device {name definition x y orientation} {
    box 0 0 0 0
    getcell $definition child 0 0 parent ${x}um ${y}um $orientation
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
# Cross-quad about the axis: lop drives the top-left and bottom-right
# switches and lon the other diagonal.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt switch_cell \
    w $finger_width l $gate_length nf $finger_count guard 1 viagl 100 viagr 100
set switch_definition [instance list celldef switch_cell]
select cell switch_cell
delete

set left_x  [expr {$quad_x - $column_offset}]
set right_x [expr {$quad_x + $column_offset}]

# Rows by RF net, columns by baseband net
#   name     x         y                   orientation  row  lo
set switches [list \
    XMP1     $left_x   $row_offset         0            1    lop \
    XMN1     $right_x  $row_offset         h            1    lon \
    XMN2     $left_x   -$row_offset        v            -1   lon \
    XMP2     $right_x  -$row_offset        180          -1   lop]

foreach {name x y orientation row lo} $switches {
    place_device $name $switch_definition $x $y $orientation
}

# ---------------------------------------------------------------------------
# Source and drain straps
# ---------------------------------------------------------------------------
# Even columns RF, odd baseband
proc strap_rows {row} {
    global strap_near strap_far
    return [list rf [expr {$row * $strap_far}] bb [expr {$row * $strap_near}] \
                 rf [expr {-$row * $strap_near}] bb [expr {-$row * $strap_far}]]
}

foreach {name x y orientation row lo} $switches {
    foreach {kind offset} [strap_rows $row] {
        set strap_y [expr {$y + $offset}]
        set parity  [expr {$kind eq "rf" ? 0 : 1}]
        for {set k $parity} {$k <= $finger_count} {incr k 2} {
            set column_x [expr {$x + ($k - $finger_count / 2.0) * $finger_pitch}]
            draw_via via1 [expr {$column_x - 0.13}] [expr {$strap_y - 0.6}] \
                          [expr {$column_x + 0.13}] [expr {$strap_y + 0.6}]
        }
        if {$kind eq "bb"} {
            paint_box metal2 [expr {$x - $strap_reach}] [expr {$strap_y - $strap_half}] \
                             [expr {$x + $strap_reach}] [expr {$strap_y + $strap_half}]
            draw_via via2 [expr {$x - 1.9}] [expr {$strap_y - 0.5}] \
                          [expr {$x + 1.9}] [expr {$strap_y + 0.5}]
        }
    }
}

# RF straps into the left pads
set strap_end [expr {$right_x + $finger_count / 2.0 * $finger_pitch + 0.28}]
foreach {row net index} {1 rfp 1 -1 rfn 2} {
    set row_y [expr {$row * $row_offset}]
    foreach offset [list $strap_far [expr {-$strap_near}]] {
        set strap_y [expr {$row_y + $row * $offset}]
        paint_box metal2 0 [expr {$strap_y - $strap_half}] \
                         $strap_end [expr {$strap_y + $strap_half}]
    }
    set inner [expr {$row_y - $row * ($strap_near + $strap_half)}]
    set outer [expr {$row_y + $row * ($strap_far + $strap_half)}]
    label_port $net metal2 $index 0 [expr {min($inner, $outer)}] 2.0 [expr {max($inner, $outer)}]
}

# ---------------------------------------------------------------------------
# Gate bars and LO trunks
# ---------------------------------------------------------------------------
# Trunks swap sides at the axis
set near_trunk [expr {$quad_x - $trunk_offset}]
set far_trunk  [expr {$quad_x + $trunk_offset}]

foreach {name x y orientation row lo} $switches {
    # top pad parity
    set top_parity [expr {$orientation in {0 180} ? 1 : 0}]
    foreach side {1 -1} {
        set bar_y  [expr {$y + $side * $gate_bar_offset}]
        set parity [expr {$side > 0 ? $top_parity : 1 - $top_parity}]
        for {set k $parity} {$k < $finger_count} {incr k 2} {
            set pad_x [expr {$x + ($k - ($finger_count - 1) / 2.0) * $finger_pitch}]
            draw_via via1 [expr {$pad_x - 0.13}] [expr {$bar_y - 0.13}] \
                          [expr {$pad_x + 0.13}] [expr {$bar_y + 0.13}]
        }
        set trunk [expr {($lo eq "lop") == ($row > 0) ? $near_trunk : $far_trunk}]
        set x1 [expr {min($x - 1.9, $trunk - $trunk_half)}]
        set x2 [expr {max($x + 1.9, $trunk + $trunk_half)}]
        paint_box metal2 $x1 [expr {$bar_y - $gate_bar_half}] $x2 [expr {$bar_y + $gate_bar_half}]
        draw_via via2 [expr {$trunk - 0.14}] [expr {$bar_y - 0.14}] \
                      [expr {$trunk + 0.14}] [expr {$bar_y + 0.14}]
    }
}

set top_end    [expr {$row_offset + $gate_bar_offset + $gate_bar_half}]
set bottom_end [expr {$cell_bottom + $pad_size}]
set crossing   1.0

# Trunks above and below the crossing
foreach trunk [list $near_trunk $far_trunk] {
    paint_box metal3 [expr {$trunk - $trunk_half}] $crossing \
                     [expr {$trunk + $trunk_half}] $top_end
    paint_box metal3 [expr {$trunk - $trunk_half}] $cell_bottom \
                     [expr {$trunk + $trunk_half}] [expr {-$crossing}]
}

# Crossing, lop on metal2, lon on metal4
foreach {from to level layer} [list $near_trunk $far_trunk via2 metal2 \
                                    $far_trunk $near_trunk via3 metal4] {
    set size [expr {$level eq "via2" ? 0.14 : 0.16}]
    draw_via $level [expr {$from - $size}] [expr {$crossing - $size}] \
                    [expr {$from + $size}] [expr {$crossing + $size}]
    draw_via $level [expr {$to - $size}] [expr {-$crossing - $size}] \
                    [expr {$to + $size}] [expr {-$crossing + $size}]
    paint_box $layer [expr {$from - $trunk_half}] -0.2 [expr {$from + $trunk_half}] [expr {$crossing + 0.2}]
    paint_box $layer [expr {min($from, $to) - $trunk_half}] -0.2 [expr {max($from, $to) + $trunk_half}] 0.2
    paint_box $layer [expr {$to - $trunk_half}] [expr {-$crossing - 0.2}] [expr {$to + $trunk_half}] 0.2
}

label_port lop metal3 3 [expr {$far_trunk - $pad_size / 2}] $cell_bottom \
                        [expr {$far_trunk + $pad_size / 2}] $bottom_end
label_port lon metal3 4 [expr {$near_trunk - $pad_size / 2}] $cell_bottom \
                        [expr {$near_trunk + $pad_size / 2}] $bottom_end

# ---------------------------------------------------------------------------
# Ground
# ---------------------------------------------------------------------------
# Ring sides run down to the rail, widened outward only, so that they keep
# their spacing to the outer source columns.
set rail_top [expr {$cell_bottom + $rail_height}]
foreach x [list $left_x $right_x] {
    foreach side {-1 1} {
        set inner [expr {$x + $side * $ring_side}]
        set outer [expr {$x + $side * ($ring_side + 0.48)}]
        paint_box metal1 [expr {min($inner, $outer)}] $cell_bottom \
                         [expr {max($inner, $outer)}] [expr {$row_offset + $ring_top}]
    }
}
paint_box metal1 0 $cell_bottom $cell_width $rail_top
label_port vss metal1 7 [expr {$ground_label_x - 2.0}] $cell_bottom \
                        [expr {$ground_label_x + 2.0}] $rail_top

# ---------------------------------------------------------------------------
# Baseband capacitor
# ---------------------------------------------------------------------------
# Half the units each way round
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 capacitor_cell \
    w $unit_size l $unit_size nx 1 ny $units_per_column
set capacitor_definition [instance list celldef capacitor_cell]
select cell capacitor_cell
delete
place_device XCA $capacitor_definition $column_a_x 0 0
place_device XCB $capacitor_definition $column_b_x 0 0

# Baseband lines: metal3 from the quad columns, metal5 across the plates
foreach {column_x net row} [list $left_x bbp 1 $right_x bbn -1] {
    set line_y [expr {$row * $bb_y}]
    set far_strap [expr {-$row * ($row_offset + $strap_near + $strap_half)}]
    paint_box metal3 [expr {$column_x - $strap_reach}] [expr {min($far_strap, $line_y)}] \
                     [expr {$column_x + $strap_reach}] [expr {max($far_strap, $line_y)}]
    paint_box metal3 [expr {$column_x - $strap_reach}] [expr {$line_y - $strap_half}] \
                     [expr {$line_stack_x + 0.8}] [expr {$line_y + $strap_half}]
    paint_box metal4 [expr {$line_stack_x - 0.8}] [expr {$line_y - 0.8}] \
                     [expr {$line_stack_x + 0.8}] [expr {$line_y + 0.8}]
    draw_via via3 [expr {$line_stack_x - 0.4}] [expr {$line_y - 0.4}] \
                  [expr {$line_stack_x + 0.4}] [expr {$line_y + 0.4}]
    draw_via via4 [expr {$line_stack_x - 0.59}] [expr {$line_y - 0.59}] \
                  [expr {$line_stack_x + 0.59}] [expr {$line_y + 0.59}]
    paint_box metal5 [expr {$line_stack_x - 1.0}] [expr {$line_y - 1.0}] \
                     [expr {$edge_stack_x + 0.8}] [expr {$line_y + 1.0}]
}

# Top plates, one unit each
foreach {column_x row} [list $column_a_x 1 $column_b_x -1] {
    set line_y [expr {$row * $bb_y}]
    draw_via via4 [expr {$column_x + $plate_via_from}] [expr {$line_y - 0.59}] \
                  [expr {$column_x + $plate_via_to}] [expr {$line_y + 0.59}]
}

# Bottom plates through strip tabs
set line_y [expr {-$bb_y}]
set tab_x  [expr {$column_a_x + $strip_right}]
paint_box metal4 [expr {$column_a_x + $strip_left}] [expr {$line_y - 0.8}] \
                 [expr {$tab_x + 2.2}] [expr {$line_y + 0.8}]
draw_via via4 [expr {$tab_x + 0.6}] [expr {$line_y - 0.59}] \
              [expr {$tab_x + 1.78}] [expr {$line_y + 0.59}]
paint_box metal4 [expr {$column_b_x + $strip_left}] [expr {$bb_y - 0.8}] \
                 [expr {$edge_stack_x + 0.8}] [expr {$bb_y + 0.8}]

# Right-edge pads in metal3; the bbn stack keeps its metal4 spacing to
# column B's strip, which is bbp
foreach {net index row} {bbp 5 1 bbn 6 -1} {
    set line_y [expr {$row * $bb_y}]
    set x1 [expr {$edge_stack_x - 0.8}]
    set x2 [expr {$edge_stack_x + 0.8}]
    paint_box metal4 $x1 [expr {$line_y - 0.8}] $x2 [expr {$line_y + 0.8}]
    draw_via via4 [expr {$edge_stack_x - 0.59}] [expr {$line_y - 0.59}] \
                  [expr {$edge_stack_x + 0.59}] [expr {$line_y + 0.59}]
    draw_via via3 [expr {$edge_stack_x - 0.16}] [expr {$line_y - 0.16}] \
                  [expr {$edge_stack_x + 0.16}] [expr {$line_y + 0.16}]
    paint_box metal3 $x1 [expr {$line_y - 0.8}] $x2 [expr {$line_y + 0.8}]
    label_port $net metal3 $index $x2 [expr {$line_y - 0.8}] $cell_width [expr {$line_y + 0.8}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write quad
quit -noprompt
