# ---------------------------------------------------------------------------
# netlist.tcl    SPICE netlist splicing by net, for bench copies
# ---------------------------------------------------------------------------

namespace eval netlist {}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
proc netlist::load {path} {
    if {![file exists $path]} {
        error "netlist: '$path' does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines with continuations joined
proc netlist::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Header line and body lines of one subcircuit, its .ends left out
proc netlist::subcircuit {lines name} {
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "netlist: no .subckt $name"
    }
    set end [lsearch -regexp -nocase -start $start $lines {^\s*\.ends\M}]
    if {$end < 0} {
        error "netlist: .subckt $name has no .ends"
    }
    return [list [lindex $lines $start] [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]]
}

# Ports of a subcircuit header
proc netlist::ports {header} {
    return [string tolower [lrange [regexp -all -inline {\S+} $header] 2 end]]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# A device line as a dict: name, nodes, model (empty for a plain element)
# and the remaining words. A subcircuit call's nodes are the words before
# the first parameter less the last one, which names the model.
proc netlist::device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {![regexp {^[A-Za-z]} $name]} {
        return {}
    }
    switch -nocase -- [string index $name 0] {
        x {
            set first [lsearch -glob $words *=*]
            if {$first < 0} {
                set first [llength $words]
            }
            set nodes [lrange $words 1 [expr {$first - 2}]]
            set model [lindex $words [expr {$first - 1}]]
            set rest  [lrange $words $first end]
        }
        c - r - l - v - i {
            set nodes [lrange $words 1 2]
            set model ""
            set rest  [lrange $words 3 end]
        }
        default {
            return {}
        }
    }
    return [dict create name $name nodes [string tolower $nodes] model [string tolower $model] rest $rest]
}

proc netlist::line_of {device} {
    set words [list [dict get $device name] {*}[dict get $device nodes]]
    if {[dict get $device model] ne ""} {
        lappend words [dict get $device model]
    }
    return [join [list {*}$words {*}[dict get $device rest]] " "]
}

# Every node named in a subcircuit, its ports included
proc netlist::nodes {header body} {
    set nodes [netlist::ports $header]
    foreach line $body {
        set device [netlist::device $line]
        if {[dict size $device]} {
            lappend nodes {*}[dict get $device nodes]
        }
    }
    return [lsort -unique $nodes]
}

# Kind of a device from its model: mos, resistor, mim, capacitor or other
proc netlist::kind {device} {
    set model [dict get $device model]
    set name  [string tolower [dict get $device name]]
    if {[string match *fet* $model]} {
        return mos
    } elseif {[string match *res_* $model]} {
        return resistor
    } elseif {[string match *cap_mim* $model]} {
        return mim
    } elseif {$model eq "" && [string index $name 0] eq "c"} {
        return capacitor
    }
    return other
}

# ---------------------------------------------------------------------------
# Splicing
# ---------------------------------------------------------------------------
# Every device joining net_a and net_b has its net_a terminal moved to
# new_net. Returns the body and the kinds of the devices moved.
proc netlist::split_between {body net_a net_b new_net} {
    set kinds {}
    set index 0
    foreach line $body {
        set device [netlist::device $line]
        if {[dict size $device]} {
            set nodes [dict get $device nodes]
            set kind [netlist::kind $device]
            if {$kind ne "mos" && [lsearch -exact $nodes $net_a] >= 0 && [lsearch -exact $nodes $net_b] >= 0} {
                set position [lsearch -exact $nodes $net_a]
                dict set device nodes [lreplace $nodes $position $position $new_net]
                lset body $index [netlist::line_of $device]
                lappend kinds $kind
            }
        }
        incr index
    }
    return [list $body $kinds]
}

# Every MOS with its gate on gate_net and its source on source_net has its
# gate moved to new_net. Source and drain are taken either way round,
# since the extraction writes the fingers of one device in both
# orientations. Returns the body and the count moved.
proc netlist::move_gate {body gate_net source_net new_net} {
    set moved 0
    set index 0
    foreach line $body {
        set device [netlist::device $line]
        if {[dict size $device] && [netlist::kind $device] eq "mos"} {
            set nodes [dict get $device nodes]
            if {[lindex $nodes 1] eq $gate_net && ([lindex $nodes 2] eq $source_net || [lindex $nodes 0] eq $source_net)} {
                dict set device nodes [lreplace $nodes 1 1 $new_net]
                lset body $index [netlist::line_of $device]
                incr moved
            }
        }
        incr index
    }
    return [list $body $moved]
}

# The kit's fixed-width res_high_po subcircuits make no noise in .noise,
# since their bodies are behavioural. This maps each to the generic model
# of the same width and length, which does. Returns the text and a count.
proc netlist::noisy_resistors {text} {
    set widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    set count 0
    set lines {}
    foreach line [netlist::logical_lines $text] {
        set device [netlist::device $line]
        if {[dict size $device] && [regexp {^sky130_fd_pr__res_high_po_(\d+p\d+)$} [dict get $device model] -> tag]} {
            if {![dict exists $widths $tag]} {
                error "netlist: no width known for [dict get $device model]"
            }
            dict set device model sky130_fd_pr__res_high_po
            dict set device rest [list w=[dict get $widths $tag] {*}[dict get $device rest]]
            set line [netlist::line_of $device]
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# ---------------------------------------------------------------------------
# Parallel fingers
# ---------------------------------------------------------------------------
# A SPICE number with its scale suffix, as a double
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "netlist: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The extraction writes one device for every finger. Fingers of one model,
# length and finger width on the same four nets (drain and source either
# way round) are written here as one device with their finger count, their
# total width and the sums of their junction areas and perimeters, which
# simulates alike in a fraction of the time. A device with parameters
# other than these is left as it is. Returns the text and the MOS counts
# before and after.
proc netlist::merged_fingers {text} {
    set lines [netlist::logical_lines $text]
    set kept {}
    set groups [dict create]
    set before 0
    set scope ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> scope]} {
            lappend kept [list line $line]
            continue
        }
        set device [netlist::device $line]
        if {![dict size $device] || [netlist::kind $device] ne "mos" || [llength [dict get $device nodes]] != 4} {
            lappend kept [list line $line]
            continue
        }
        incr before
        set values [dict create nf 1]
        set plain 1
        foreach word [dict get $device rest] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> name value]
                || [lsearch -exact {w l nf ad as pd ps} [string tolower $name]] < 0} {
                set plain 0
                break
            }
            dict set values [string tolower $name] [netlist::number $value]
        }
        if {!$plain || ![dict exists $values w] || ![dict exists $values l]} {
            lappend kept [list line $line]
            continue
        }
        lassign [dict get $device nodes] drain gate source bulk
        set finger_w [expr {[dict get $values w] / [dict get $values nf]}]
        set key [list $scope [dict get $device model] [lsort [list $drain $source]] $gate $bulk \
                      [format %.6g [dict get $values l]] [format %.6g $finger_w]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create device $device values $values line $line count 1]
            lappend kept [list merged $key]
            continue
        }
        # A finger written the other way round brings its drain junction
        # to the group's source.
        set group [dict get $groups $key]
        set first [lindex [dict get $group device nodes] 0]
        set swap [expr {$drain ne $first}]
        set sums [dict get $group values]
        foreach name {w nf ad as pd ps} {
            set from [expr {$swap ? [dict get {w w nf nf ad as as ad pd ps ps pd} $name] : $name}]
            if {[dict exists $values $from]} {
                dict set sums $name [expr {[dict get $sums $name] + [dict get $values $from]}]
            }
        }
        dict set groups $key values $sums
        dict set groups $key count [expr {[dict get $group count] + 1}]
    }
    set output {}
    set after 0
    foreach entry $kept {
        lassign $entry type payload
        if {$type eq "merged"} {
            set group [dict get $groups $payload]
            set device [dict get $group device]
            set rest {}
            dict for {name value} [dict get $group values] {
                lappend rest [format "%s=%.10g" $name $value]
            }
            dict set device rest $rest
            lappend output [expr {[dict get $group count] > 1 ? [netlist::line_of $device] : [dict get $group line]}]
            incr after
        } else {
            set device [netlist::device $payload]
            if {[dict size $device] && [netlist::kind $device] eq "mos"} {
                incr after
            }
            lappend output $payload
        }
    }
    return [list [join $output \n] $before $after]
}

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------
# Body of a subcircuit with every call of another subcircuit defined in
# the same lines expanded in place. Inner nets and devices take the
# instance name as a prefix (x1/n becomes x1_n), as the extraction names
# them, so a bench sees the schematic and the drawn core alike.
proc netlist::flatten {lines name} {
    lassign [netlist::subcircuit $lines $name] header body
    set defined {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> subcircuit]} {
            lappend defined [string tolower $subcircuit]
        }
    }
    set flat {}
    foreach line $body {
        set device [netlist::device $line]
        if {![dict size $device] || [lsearch -exact $defined [dict get $device model]] < 0} {
            lappend flat $line
            continue
        }
        set instance [string tolower [dict get $device name]]
        lassign [netlist::subcircuit $lines [dict get $device model]] inner_header inner_body
        set ports [netlist::ports $inner_header]
        if {[llength $ports] != [llength [dict get $device nodes]]} {
            error "netlist: $instance has [llength [dict get $device nodes]] nodes for the [llength $ports] ports of [dict get $device model]"
        }
        set map [dict create]
        foreach port $ports node [dict get $device nodes] {
            dict set map $port $node
        }
        set inner_lines [list $inner_header {*}[netlist::flatten $lines [dict get $device model]]]
        foreach inner [lrange $inner_lines 1 end] {
            set part [netlist::device $inner]
            if {![dict size $part]} {
                continue
            }
            set nodes {}
            foreach node [dict get $part nodes] {
                if {[dict exists $map $node]} {
                    lappend nodes [dict get $map $node]
                } elseif {$node eq "0"} {
                    lappend nodes 0
                } else {
                    lappend nodes ${instance}_$node
                }
            }
            set part_name [dict get $part name]
            dict set part name "[string index $part_name 0]${instance}_[string tolower $part_name]"
            dict set part nodes $nodes
            lappend flat [netlist::line_of $part]
        }
    }
    return $flat
}
