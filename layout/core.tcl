# ---------------------------------------------------------------------------
# core.tcl    quad, TIA and comparator placed and joined as one cell
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Floor plan, um
# ---------------------------------------------------------------------------
set block_gap         20.0
set left_margin       16.0
set right_margin      12.0
set landing           2.5
set inner_bus         8.0
set outer_bus         14.0
set port_reach        18.0
set strap_inset       6.0
set track_inset       6.0
set track_pitch       4.0

set wire_width        1.0
set supply_width      3.0
set supply_clearance  6.0

# Routing layers, outside the blocks
set horizontal        metal2
set vertical          metal3

# Block pads and their edges
#   block        label            edge
set interface {
    quad         rfp              left
    quad         rfn              left
    quad         bbp              right
    quad         bbn              right
    quad         lop              bottom
    quad         lon              bottom
    quad         vss              supply
    tia          inp              left
    tia          inn              left
    tia          outp             right
    tia          outn             right
    tia          vdd              supply
    tia          vss              supply
    tia          sum_p            probe
    tia          sum_n            probe
    comparator   inp              left
    comparator   inn              left
    comparator   dp               bottom
    comparator   dn               bottom
    comparator   clk              bottom
    comparator   bit              bottom
    comparator   vdd              supply
    comparator   vss              supply
    comparator   tap_inp          probe
    comparator   tap_inn          probe
    comparator   tap_dp           probe
    comparator   tap_dn           probe
    comparator   clock_inverse    probe
}

# Schematic instance names
array set instance {quad XQUAD tia XTIA comparator XCOMPARATOR}

# Schematic port order
set port_index [dict create rfp 1 rfn 2 lop 3 lon 4 dp 5 dn 6 clk 7 ifp 8 ifn 9 bit 10 vdd 11 vss 12]

# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    set a [on_grid [expr {min($x1, $x2)}]]
    set b [on_grid [expr {min($y1, $y2)}]]
    set c [on_grid [expr {max($x1, $x2)}]]
    set d [on_grid [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

proc draw_via {level x y half} {
    set a [on_grid [expr {$x - $half}]]
    set b [on_grid [expr {$y - $half}]]
    set c [on_grid [expr {$x + $half}]]
    set d [on_grid [expr {$y + $half}]]
    box ${a}um ${b}um ${c}um ${d}um
    sky130::${level}_draw
}

# Straight run, squared ends
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                     [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc metal_level {layer} {
    if {![regexp {^metal([1-5])$} $layer -> level]} {
        fail "a pad on $layer, where only metal1 to metal5 are joined"
    }
    return $level
}

# Via stack at a point
proc stack {x y from to {half 0.2}} {
    set low  [expr {min([metal_level $from], [metal_level $to])}]
    set high [expr {max([metal_level $from], [metal_level $to])}]
    for {set level $low} {$level < $high} {incr level} {
        set size [expr {$level == 4 ? max($half, 0.6) : $half}]
        set land [expr {$level == 4 ? max($size + 0.2, 0.8) : $size + 0.1}]
        foreach metal [list metal$level metal[expr {$level + 1}]] {
            paint_box $metal [expr {$x - $land}] [expr {$y - $land}] [expr {$x + $land}] [expr {$y + $land}]
        }
        draw_via via$level $x $y $size
    }
}

proc label_at {name layer x1 y1 x2 y2 {index 0}} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

proc fail {message} {
    puts stderr "core: $message"
    quit -noprompt
}

# ---------------------------------------------------------------------------
# Blocks as drawn
# ---------------------------------------------------------------------------
# Bounding box and label pads
proc read_block {block} {
    global interface
    if {![file exists $block.mag]} {
        fail "no $block.mag in this folder; its own script draws it first"
    }
    load $block
    select top cell
    set record [dict create bbox [box values]]
    foreach {owner name edge} $interface {
        if {$owner ne $block} continue
        findlabel $name
        set rect [box values]
        select clear
        select area labels
        set texts  [setlabel text]
        set layers [setlabel layer]
        select clear
        set found [lsearch -exact $texts $name]
        if {$found < 0} {
            fail "$block carries no label $name"
        }
        set layer [lindex $layers $found]
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        box ${x}um ${y}um ${x}um ${y}um
        select chunk $layer
        set chunk [select bbox]
        select clear
        lassign $chunk left bottom right top
        if {!($left <= $x && $x <= $right && $bottom <= $y && $y <= $top && $right > $left)} {
            fail "$block has no $layer under its label $name"
        }
        set entry [dict create layer $layer x $x y $y chunk $chunk edge $edge]
        if {$edge eq "supply"} {
            dict set entry pieces [rail_pieces $layer $y [dict get $record bbox]]
        }
        dict set record labels $name $entry
    }
    return $record
}

# Vias break a rail into several chunks, so the rail is sampled along its
# length at the label's height.
proc rail_pieces {layer y bbox} {
    lassign $bbox left bottom right top
    set pieces {}
    for {set x [expr {ceil($left)}]} {$x < $right} {set x [expr {$x + 1.0}]} {
        box ${x}um ${y}um ${x}um ${y}um
        select chunk $layer
        lassign [select bbox] x1 y1 x2 y2
        select clear
        if {$x2 > $x1 && $x1 <= $x && $x <= $x2 && [lsearch -exact $pieces [list $x1 $x2]] < 0} {
            lappend pieces [list $x1 $x2]
        }
    }
    return $pieces
}

# The kit's via procedures read the box in internal units, so microns are
# set only while the blocks are read.
units microns
foreach block {quad tia comparator} {
    set blocks($block) [read_block $block]
}
units internal

proc label_of {block name} {
    global blocks
    return [dict get $blocks($block) labels $name]
}

proc middle {block first second} {
    return [expr {([dict get [label_of $block $first] y] + [dict get [label_of $block $second] y]) / 2.0}]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Left to right, signal pairs centred
set offset_y(quad)       0.0
set offset_y(tia)        [on_grid [expr {[middle quad bbp bbn] - [middle tia inp inn]}]]
set offset_y(comparator) [on_grid [expr {[middle tia outp outn] + $offset_y(tia) - [middle comparator inp inn]}]]

set next_x $left_margin
foreach block {quad tia comparator} {
    lassign [dict get $blocks($block) bbox] x1 y1 x2 y2
    set offset_x($block) [on_grid [expr {$next_x - $x1}]]
    set next_x [expr {$next_x + ($x2 - $x1) + $block_gap}]
}

# Remove a stale core first, since load would reopen it
file delete -force core.mag
load core
foreach block {quad tia comparator} {
    box 0 0 0 0
    getcell $block child 0 0 parent $offset_x($block)um $offset_y($block)um
    identify $instance($block)
    select clear
}

# Outlines in core coordinates
foreach block {quad tia comparator} {
    lassign [dict get $blocks($block) bbox] x1 y1 x2 y2
    set outline($block) [list [expr {$x1 + $offset_x($block)}] [expr {$y1 + $offset_y($block)}] \
                              [expr {$x2 + $offset_x($block)}] [expr {$y2 + $offset_y($block)}]]
}

proc placed {block name} {
    global offset_x offset_y
    set record [label_of $block $name]
    lassign [dict get $record chunk] x1 y1 x2 y2
    dict set record x [expr {[dict get $record x] + $offset_x($block)}]
    dict set record y [expr {[dict get $record y] + $offset_y($block)}]
    dict set record chunk [list [expr {$x1 + $offset_x($block)}] [expr {$y1 + $offset_y($block)}] \
                                [expr {$x2 + $offset_x($block)}] [expr {$y2 + $offset_y($block)}]]
    return $record
}

set blocks_bottom [expr {min([lindex $outline(quad) 1], [lindex $outline(tia) 1], [lindex $outline(comparator) 1])}]
set blocks_top    [expr {max([lindex $outline(quad) 3], [lindex $outline(tia) 3], [lindex $outline(comparator) 3])}]
set core_left     0.0
set core_right    [expr {[lindex $outline(comparator) 2] + $right_margin}]
set core_bottom   [expr {$blocks_bottom - $port_reach}]

# ---------------------------------------------------------------------------
# Stubs out of the blocks
# ---------------------------------------------------------------------------
# Stubs no wider than the pad
proc exit_point {block name edge width {along ""} {chunk ""}} {
    global outline landing
    set record [placed $block $name]
    set layer [dict get $record layer]
    if {$chunk eq ""} {
        set chunk [dict get $record chunk]
    }
    lassign $chunk x1 y1 x2 y2
    lassign $outline($block) left bottom right top
    if {$edge in {left right}} {
        set width [expr {min($width, $y2 - $y1)}]
        if {$along eq ""} {
            set along [dict get $record y]
        }
        set along [expr {min(max($along, $y1 + $width / 2.0), $y2 - $width / 2.0)}]
        set start [dict get $record x]
        set end   [expr {$edge eq "left" ? $left - $landing : $right + $landing}]
        paint_box $layer $start [expr {$along - $width / 2.0}] $end [expr {$along + $width / 2.0}]
        return [list $layer $end $along $width]
    }
    set width [expr {min($width, $x2 - $x1)}]
    if {$along eq ""} {
        set along [dict get $record x]
    }
    set along [expr {min(max($along, $x1 + $width / 2.0), $x2 - $width / 2.0)}]
    set start [dict get $record y]
    set end   [expr {$edge eq "bottom" ? $bottom - $landing : $top + $landing}]
    paint_box $layer [expr {$along - $width / 2.0}] $start [expr {$along + $width / 2.0}] $end
    return [list $layer $along $end $width]
}

# Supply stubs clear of signal pads
proc clear_spot {block net edge width} {
    global interface supply_clearance offset_x
    set record [placed $block $net]
    set others {}
    foreach {owner name side} $interface {
        if {$owner eq $block && $side eq $edge} {
            lappend others [dict get [placed $block $name] x]
        }
    }
    set wanted [dict get $record x]
    set best ""
    foreach piece [dict get $record pieces] {
        lassign $piece x1 x2
        set low  [expr {$x1 + $offset_x($block) + $width / 2.0}]
        set high [expr {$x2 + $offset_x($block) - $width / 2.0}]
        for {set x $low} {$x <= $high} {set x [expr {$x + 0.5}]} {
            set clear 1
            foreach other $others {
                if {abs($x - $other) < $supply_clearance} {
                    set clear 0
                }
            }
            if {$clear && ($best eq "" || abs($x - $wanted) < abs($best - $wanted))} {
                set best  $x
                set where [list [expr {$x1 + $offset_x($block)}] [expr {$x2 + $offset_x($block)}]]
            }
        }
    }
    if {$best eq ""} {
        fail "$block has no room on its $net rail for a stub clear of its $edge pads"
    }
    return [list $best $where]
}

# ---------------------------------------------------------------------------
# Signal joins between neighbours
# ---------------------------------------------------------------------------
# One jog on a gap track
proc join_across {from_block from_name to_block to_name track} {
    global horizontal vertical wire_width
    lassign [exit_point $from_block $from_name right $wire_width] layer_a xa ya width_a
    lassign [exit_point $to_block $to_name left $wire_width] layer_b xb yb width_b
    stack $xa $ya $layer_a $horizontal
    stack $xb $yb $layer_b $horizontal
    if {abs($ya - $yb) < 0.01} {
        wire $horizontal $xa $ya $xb $ya $wire_width
        return [list $xa $ya $xb $ya]
    }
    wire $horizontal $xa $ya $track $ya $wire_width
    stack $track $ya $horizontal $vertical
    wire $vertical $track $ya $track $yb $wire_width
    stack $track $yb $horizontal $vertical
    wire $horizontal $track $yb $xb $yb $wire_width
    return [list $xa $ya $track $ya]
}

set first_track  [expr {[lindex $outline(quad) 2] + $track_inset}]
set second_track [expr {[lindex $outline(tia) 2] + $track_inset}]

#   from         pad    to            pad   track                                    label   index
set joins [list \
    quad         bbp    tia           inp   $first_track                             bbp     0 \
    quad         bbn    tia           inn   [expr {$first_track + $track_pitch}]     bbn     0 \
    tia          outp   comparator    inp   $second_track                            ifp     8 \
    tia          outn   comparator    inn   [expr {$second_track + $track_pitch}]    ifn     9]

foreach {from from_pad to to_pad track text index} $joins {
    lassign [join_across $from $from_pad $to $to_pad $track] x1 y x2
    set x [expr {$x1 + 1.0}]
    label_at $text $horizontal $x [expr {$y - $wire_width / 2.0}] [expr {$x + 1.0}] [expr {$y + $wire_width / 2.0}] $index
}

# ---------------------------------------------------------------------------
# Supply buses
# ---------------------------------------------------------------------------
# vss inner below, vdd inner above
set bus_y(vss,bottom) [expr {$blocks_bottom - $inner_bus}]
set bus_y(vdd,bottom) [expr {$blocks_bottom - $outer_bus}]
set bus_y(vdd,top)    [expr {$blocks_top + $inner_bus}]
set bus_y(vss,top)    [expr {$blocks_top + $outer_bus}]

foreach key [array names bus_y] {
    wire $horizontal [expr {$core_left + $strap_inset}] $bus_y($key) \
                     [expr {$core_right - $strap_inset}] $bus_y($key) $supply_width
}
foreach {net x} [list vss [expr {$core_left + $strap_inset}] vdd [expr {$core_right - $strap_inset}]] {
    wire $vertical $x $bus_y($net,bottom) $x $bus_y($net,top) $supply_width
    stack $x $bus_y($net,bottom) $horizontal $vertical 0.5
    stack $x $bus_y($net,top) $horizontal $vertical 0.5
}

proc join_supply {block net} {
    global outline vertical horizontal supply_width bus_y
    set record [placed $block $net]
    lassign $outline($block) left bottom right top
    set side [expr {[dict get $record y] > ($bottom + $top) / 2.0 ? "top" : "bottom"}]
    lassign [clear_spot $block $net $side $supply_width] along piece
    lassign [dict get $record chunk] x1 y1 x2 y2
    lassign $piece x1 x2
    lassign [exit_point $block $net $side $supply_width $along [list $x1 $y1 $x2 $y2]] layer x y width
    stack $x $y $layer $vertical 0.5
    wire $vertical $x $y $x $bus_y($net,$side) $width
    stack $x $bus_y($net,$side) $horizontal $vertical 0.5
}

foreach {block net} {quad vss tia vdd tia vss comparator vdd comparator vss} {
    join_supply $block $net
}

set x [expr {$core_left + $strap_inset + 4.0}]
foreach net {vss vdd} {
    set y $bus_y($net,bottom)
    label_at $net $horizontal $x [expr {$y - 1.0}] [expr {$x + 2.0}] [expr {$y + 1.0}] [dict get $port_index $net]
}

# ---------------------------------------------------------------------------
# Core ports
# ---------------------------------------------------------------------------
# RF, dither and clock ports run out to the core's boundary. The LO ports
# end just below the quad, because every um of LO wire loads the buffer,
# whose skew row has no margin at ss_cold.
foreach {block net edge} {quad rfp left quad rfn left
                          comparator dp bottom comparator dn bottom
                          comparator clk bottom comparator bit bottom} {
    lassign [exit_point $block $net $edge $wire_width] layer x y width
    set index [dict get $port_index $net]
    if {$edge eq "left"} {
        stack $x $y $layer $horizontal
        wire $horizontal $x $y $core_left $y $width
        label_at $net $horizontal $core_left [expr {$y - $width / 2.0}] \
                                  [expr {$core_left + 1.0}] [expr {$y + $width / 2.0}] $index
    } else {
        stack $x $y $layer $vertical
        wire $vertical $x $y $x $core_bottom $width
        label_at $net $vertical [expr {$x - $width / 2.0}] $core_bottom \
                                [expr {$x + $width / 2.0}] [expr {$core_bottom + 1.0}] $index
    }
}

foreach net {lop lon} {
    lassign [exit_point quad $net bottom $wire_width] layer x y width
    label_at $net $layer [expr {$x - $width / 2.0}] [expr {$y - 1.0}] \
                         [expr {$x + $width / 2.0}] $y [dict get $port_index $net]
}

# ---------------------------------------------------------------------------
# Probed inner nets
# ---------------------------------------------------------------------------
# A label over metal that only a block holds is lost, so each probe label
# sits on a patch that repeats the block's metal under it. The text is the
# net's name in the extraction, instance and net joined by an underscore
# (xtia_sum_p); a slash or a dot in it is not taken as that name.
foreach {block net} {tia sum_p tia sum_n comparator tap_inp comparator tap_inn
                     comparator tap_dp comparator tap_dn comparator clock_inverse} {
    set record [placed $block $net]
    lassign [dict get $record chunk] x1 y1 x2 y2
    set x [dict get $record x]
    set y [dict get $record y]
    label_at [string tolower $instance($block)]_$net [dict get $record layer] \
        [expr {max($x1, $x - 0.5)}] [expr {max($y1, $y - 0.5)}] \
        [expr {min($x2, $x + 0.5)}] [expr {min($y2, $y + 0.5)}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
save core
gds write core
quit -noprompt
