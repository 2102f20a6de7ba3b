# ---------------------------------------------------------------------------
# comparator.tcl    comparator cut from the core, and its decks
# ---------------------------------------------------------------------------

namespace eval comparator {
    # inner nets of the comparator in a flat core
    variable prefix  xcomparator_
    # core nets and the comparator's ports, in its port order
    variable nets    {ifp ifn dp dn clk bit vdd vss}
    variable ports   {inp inn dp dn clk bit vdd vss}
    # core nets that no other block joins
    variable own     {dp dn clk bit}
    # dither, clock and output wiring
    variable wiring  {dp dn clk bit vdd vss}
}

# ---------------------------------------------------------------------------
# Cut
# ---------------------------------------------------------------------------
# Header and flat body of the core in a netlist file. The schematic core
# is flattened the way the extraction names its nets, so both cut alike.
proc comparator::core {path} {
    if {[catch {netlist::load $path} text]} {
        error "comparator: cannot read '$path': $text"
    }
    set lines [netlist::logical_lines $text]
    set header [lindex [netlist::subcircuit $lines core] 0]
    return [list $header [netlist::flatten $lines core]]
}

# Devices of a flat core body as dicts, split into the comparator's and
# the rest. A line that is neither a device, a comment nor blank fails,
# since a device left unread would drop out of both parts.
proc comparator::split {body} {
    variable prefix
    variable own
    variable wiring
    set inside {}
    set outside {}
    foreach line $body {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        set device [netlist::device $line]
        if {![dict size $device] || [llength [dict get $device nodes]] < 2} {
            error "comparator: unreadable line in the core: $line"
        }
        set nodes [dict get $device nodes]
        set on_comparator 0
        set all_wiring 1
        foreach node $nodes {
            if {[string match $prefix* $node] || [lsearch -exact $own $node] >= 0} {
                set on_comparator 1
            }
            if {[lsearch -exact $wiring $node] < 0} {
                set all_wiring 0
            }
        }
        if {$on_comparator || $all_wiring} {
            lappend inside $device
        } else {
            lappend outside $device
        }
    }
    return [list $inside $outside]
}

# The comparator's devices from the core of a netlist file, as a
# subcircuit with the comparator's ports and any inner nets given as
# extra ports. Inner nets lose their prefix, so that they read as in the
# schematic (xcomparator_tap_inp becomes tap_inp). A wiring capacitor
# from a comparator net to another block's inner net is moved to vss.
# Returns a dict: text, devices and grounded (capacitors moved).
proc comparator::cut {path {name comparator_cut} {extra {}}} {
    variable prefix
    variable nets
    variable ports
    lassign [comparator::core $path] header body
    lassign [comparator::split $body] inside outside
    if {![llength $inside]} {
        error "comparator: no comparator device in the core of '$path'"
    }
    set core_nodes [netlist::nodes $header $body]
    foreach net $nets {
        if {[lsearch -exact $core_nodes $net] < 0} {
            error "comparator: net $net not found in the core of '$path'"
        }
    }

    set map [dict create 0 0]
    foreach net $nets port $ports {
        dict set map $net $port
    }
    set grounded 0
    set used {}
    set inner {}
    set lines {}
    foreach device $inside {
        set nodes {}
        foreach node [dict get $device nodes] {
            if {[dict exists $map $node]} {
                set node [dict get $map $node]
            } elseif {[string match $prefix* $node]} {
                set node [string range $node [string length $prefix] end]
                if {[lsearch -exact $ports $node] >= 0} {
                    error "comparator: inner net $prefix$node reads as the port $node"
                }
                lappend inner $node
            } elseif {[netlist::kind $device] eq "capacitor"} {
                set node vss
                incr grounded
            } else {
                error "comparator: [dict get $device name] joins the comparator to $node of another block"
            }
            lappend nodes $node
            lappend used $node
        }
        dict set device nodes $nodes
        lappend lines [netlist::line_of $device]
    }
    foreach port $ports {
        if {[lsearch -exact $used $port] < 0} {
            error "comparator: no comparator device on net [dict get [lreverse $map] $port] in '$path'"
        }
    }
    foreach net $extra {
        if {[lsearch -exact $inner $net] < 0} {
            error "comparator: no inner net $net to bring out"
        }
    }
    set text [join [list ".subckt $name [join [concat $ports $extra]]" {*}$lines ".ends $name"] \n]
    return [dict create text $text devices [llength $lines] grounded $grounded]
}

# The core less the comparator's devices, with the core's ports; with
# the cut beside it, the whole core at DC
proc comparator::rest {path {name core_rest}} {
    lassign [comparator::core $path] header body
    lassign [comparator::split $body] inside outside
    set lines [lmap device $outside {netlist::line_of $device}]
    set ports [netlist::ports $header]
    return [join [list ".subckt $name [join $ports]" {*}$lines ".ends $name"] \n]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# A bench template with each @name@ replaced; a name left unfilled fails
proc comparator::fill {path values} {
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    } message]} {
        error "comparator: cannot read '$path': $message"
    }
    set pairs {}
    dict for {key value} $values {
        lappend pairs "@$key@" $value
    }
    set text [string map $pairs $text]
    if {[regexp {@[a-z_]+@} $text left]} {
        error "comparator: $left left unfilled in '$path'"
    }
    return $text
}

# Decision time and power at 1 mV about the comparator's own threshold
proc comparator::speed_deck {root header cut} {
    return [comparator::fill [file join $root benches comparator_speed.sp] \
        [dict create header $header comparator $cut]]
}

# Clocked threshold against the dither code, with the TIA's common mode
# at two offsets from the DAC's, in volts
proc comparator::threshold_deck {root header netlist cut cm_high cm_low} {
    return [comparator::fill [file join $root benches comparator_threshold.sp] \
        [dict create header $header netlist $netlist comparator $cut \
            cm_high [format %.6g $cm_high] cm_low [format %.6g $cm_low]]]
}

# The whole core with the DAC at code 128, sampler stopped and quad held
# in one LO phase. The comparator comes first and the DAC second, as in
# the threshold deck, since a sample draws its mismatch in the order of
# the instances; the rest of the core follows.
proc comparator::common_mode_deck {header netlist cut rest} {
    return [subst -nocommands {* common_mode.sp    TIA output common mode less the DAC's
.include $header
.include $netlist

$cut

$rest

* ---------------------------------------------------------------------------
* Supply, LO, RF port and sampler
* ---------------------------------------------------------------------------
VDD     vdd       0         {vdd}
* quad held in one LO phase
VLOP    lop       0         {vdd}
VLON    lon       0         0
* 50 ohm differential, DC-blocked
RSP     0         block_p   25
RSN     0         block_n   25
CBP     block_p   rfp       1n
CBN     block_n   rfn       1n
* sample clock held low through 50 ohm
RCLK    0         clk       50

* ---------------------------------------------------------------------------
* DAC at code 128
* ---------------------------------------------------------------------------
VD7     d7        0         {vdd}
VD6     d6        0         0
VD5     d5        0         0
VD4     d4        0         0
VD3     d3        0         0
VD2     d2        0         0
VD1     d1        0         0
VD0     d0        0         0
* links opened for a moment to read the open-circuit level
RLINKP  dac_p     dp        1m
RLINKN  dac_n     dn        1m

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
XCOMPARATOR ifp ifn dp dn clk bit vdd 0                                comparator_cut
XDAC        d7 d6 d5 d4 d3 d2 d1 d0 dac_p dac_n vdd 0                  dither_dac
XREST       rfp rfn lop lon dp dn clk ifp ifn bit vdd 0                core_rest
* the TIA's signal nodes start at their common mode, as in the model's
* shaping deck, since the DC solution otherwise fails at ss_cold
.nodeset v(ifp)={vdd/3} v(ifn)={vdd/3} v(xrest.bbp)={vdd/3} v(xrest.bbn)={vdd/3}
+ v(xrest.xtia_sum_p)={vdd/3} v(xrest.xtia_sum_n)={vdd/3}

.control
set num_threads=1
option numdgt=10
* kept in the constant plot, since destroy removes the analysis's own
let tia_cm_v = vector(1)
op
let tia_cm_v[0] = (v(ifp) + v(ifn))/2
destroy
alter rlinkp r = 1e12
alter rlinkn r = 1e12
op
let dac_cm_v = (v(dac_p) + v(dac_n))/2
let cm_difference_mv = 1e3*(tia_cm_v - dac_cm_v)
echo "tia_cm_v = $&tia_cm_v"
echo "dac_cm_v = $&dac_cm_v"
echo "cm_difference_mv = $&cm_difference_mv"
.endc
.end
}]
}

# Runs the common-mode deck in the working folder; returns the TIA's
# output common mode less the DAC's open-circuit one, in volts
proc comparator::common_mode_difference {header netlist cut rest} {
    bench::run_ngspice common_mode [comparator::common_mode_deck $header $netlist $cut $rest]
    bench::check_operating_point common_mode
    set values [bench::printed_values common_mode.log]
    if {![dict exists $values cm_difference_mv]} {
        error "no common-mode difference in [file join [pwd] common_mode.log]"
    }
    return [expr {1e-3 * [dict get $values cm_difference_mv]}]
}
