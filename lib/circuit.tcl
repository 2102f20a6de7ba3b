# ---------------------------------------------------------------------------
# circuit.tcl    whole-circuit deck pieces shared by the command benches
# ---------------------------------------------------------------------------

namespace eval circuit {
    # -----------------------------------------------------------------------
    # Signal plan
    # -----------------------------------------------------------------------
    variable tone_low_hz     436.0e6
    variable tone_high_hz    436.5e6
    variable lo_hz           434.0e6
    variable sample_hz       17.0e6
    variable source_ohm      50.0
    variable settle_s        1.0e-6
    variable window_s        2.0e-6
    variable clock_delay_s   50.0e-9
    variable clock_high_s    10.0e-9
    variable edge_s          100.0e-12
    variable largest_step_s  20.0e-12
    variable lfsr_steps      8
}

# Open-circuit differential amplitude of one tone for its available power
proc circuit::tone_volts {dbm} {
    variable source_ohm
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Coherent bins of the window
proc circuit::bin {hz} {
    variable window_s
    return [expr {round($hz * $window_s)}]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# Block schematics from cells/ with their includes left out, for decks
# that must hold the schematic whatever the core's layout is
proc circuit::block_schematics {root names} {
    set texts {}
    foreach name $names {
        lappend texts [bench::top_level [file join $root cells $name.spice]]
    }
    return [join $texts \n]
}

# The core of a netlist with its comparator taken out: every device with a
# node on one of the comparator's inner nets or on a sampler port goes, so
# the wiring of the IF tracks to the comparator stays. Inner nets take the
# extraction's names for the schematic core too.
proc circuit::bare_core {netlist} {
    set sampler_ports {dp dn clk bit}
    set lines [netlist::logical_lines [netlist::load $netlist]]
    set header [lindex [netlist::subcircuit $lines core] 0]
    set kept {}
    set removed 0
    foreach line [netlist::flatten $lines core] {
        set device [netlist::device $line]
        if {[dict size $device]} {
            set nodes [dict get $device nodes]
            set on_sampler [expr {[lsearch -glob $nodes xcomparator_*] >= 0}]
            foreach port $sampler_ports {
                if {$port in $nodes} {
                    set on_sampler 1
                }
            }
            if {$on_sampler} {
                incr removed
                continue
            }
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "no comparator device found in the core of $netlist"
    }
    set ports [lmap port [netlist::ports $header] {expr {$port in $sampler_ports ? [continue] : $port}}]
    return [join [list ".subckt core_bare $ports" {*}$kept ".ends core_bare"] \n]
}

# Circuit with no sampler: the LO buffer and the bare core
proc circuit::bare_top {netlist} {
    return [join [list [bare_core $netlist] {
.subckt bare rfp rfn lo ifp ifn vdd vss
XLO_BUFFER  lo lop lon vdd vss                 lo_buffer
XCORE       rfp rfn lop lon ifp ifn vdd vss    core_bare
.ends bare
}] \n]
}

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
# Builds the controller for d_cosim in the working folder and returns the
# LFSR seed that the RTL resets to
proc circuit::build_logic {root} {
    set sources [list [file join $root rtl bhavi_cosim.v] \
                      [file join $root rtl dither_lfsr.sv] \
                      [file join $root rtl selftest.sv]]
    file delete -force bhavi_cosim.so bhavi_cosim_obj_dir
    if {[catch {exec ngspice vlnggen {*}$sources >& vlnggen.log}] || ![file exists bhavi_cosim.so]} {
        error "ngspice vlnggen failed; see [file join [pwd] vlnggen.log]"
    }

    set handle [open [file join $root rtl dither_lfsr.sv] r]
    set rtl [read $handle]
    close $handle
    if {![regexp {SEED\s*=\s*31'h([0-9A-Fa-f_]+)} $rtl -> seed_hex]} {
        error "no SEED parameter found in rtl/dither_lfsr.sv"
    }
    return [expr {"0x[string map {_ {}} $seed_hex]"}]
}

# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
# Supply, tones from 50 ohm differential through 1 nF blocks, and the LO
# from 50 ohm; nodes vdd, rfp, rfn and lo. The port current flows through
# VMETER. Both tones unless a list of frequencies is given.
proc circuit::sources {vdd tone_dbm {frequencies {}}} {
    variable tone_low_hz
    variable tone_high_hz
    variable lo_hz
    variable source_ohm
    variable edge_s
    if {![llength $frequencies]} {
        set frequencies [list $tone_low_hz $tone_high_hz]
    }
    set amplitude [expr {[tone_volts $tone_dbm] / 2.0}]
    set leg_ohm [expr {$source_ohm / 2.0}]
    set lo_period_s [expr {1.0 / $lo_hz}]
    set lo_width [expr {$lo_period_s / 2.0 - $edge_s}]

    # one source a tone in each leg, in series
    set tones {}
    set previous_p 0
    set previous_n 0
    set index 1
    foreach hz $frequencies {
        lappend tones [format "VT%dP tone_p%d %-7s sin(0 %s %s)" $index $index $previous_p $amplitude $hz]
        lappend tones [format "VT%dN tone_n%d %-7s sin(0 -%s %s)" $index $index $previous_n $amplitude $hz]
        set previous_p tone_p$index
        set previous_n tone_n$index
        incr index
    }
    set tones [join $tones \n]
    set count [llength $frequencies]
    return [subst -nocommands {
* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VDD  vdd 0 $vdd

* ---------------------------------------------------------------------------
* $count tone(s) at $tone_dbm dBm each, 50 ohm differential, DC-blocked
* ---------------------------------------------------------------------------
$tones
RSP  $previous_p meter_p $leg_ohm
VMETER meter_p block_p 0
RSN  $previous_n block_n $leg_ohm
CBP  block_p rfp 1n
CBN  block_n rfn 1n

* ---------------------------------------------------------------------------
* LO from 50 ohm
* ---------------------------------------------------------------------------
VLO  lo_source 0 pulse(0 $vdd 0 $edge_s $edge_s $lo_width $lo_period_s)
RLO  lo_source lo 50
}]
}

# Sample clock from 50 ohm and the controller through d_cosim; nodes clk,
# dither7 to dither0 and bit, with the controller's code on code_7 to
# code_0 and its stream on stream_data, stream_valid and done
proc circuit::clocked_sampler {vdd} {
    variable sample_hz
    variable clock_delay_s
    variable clock_high_s
    variable edge_s
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $sample_hz}]
    set clock_width [expr {$clock_high_s - $edge_s}]
    set start_end [expr {$clock_delay_s + $clock_high_s + $period / 2.0}]
    set start_fall [expr {$start_end + 0.1e-9}]
    return [subst -nocommands {
* ---------------------------------------------------------------------------
* Sample clock from 50 ohm
* ---------------------------------------------------------------------------
* The first rising edge follows a whole low phase, so the reset code has
* settled in the DAC like every later one.
VCLK clk_source 0 pulse(0 $vdd $clock_delay_s $edge_s $edge_s $clock_width $period)
RCLK clk_source clk 50

* ---------------------------------------------------------------------------
* Controller through d_cosim
* ---------------------------------------------------------------------------
* Reset falls after the start so the asynchronous reset sees an edge.
* Start is high at the first falling clock edge, so the record opens
* there and the LFSR reloads its seed.
VRST reset_n 0 pwl(0 0 0.5n 0 0.6n $vdd 1n $vdd 1.1n 0 2n 0 2.1n $vdd)
VSTART start 0 pwl(0 0 3n 0 3.1n $vdd $start_end $vdd $start_fall 0)
AIN  [reset_n clk start bit] [logic_reset_n logic_clk logic_start logic_bit] logic_in
.model logic_in adc_bridge(in_low=$half in_high=$half rise_delay=10p fall_delay=10p)
ALOG [logic_reset_n logic_clk logic_start logic_bit]
+    [logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0
+     logic_stream_data logic_stream_valid logic_done] controller
.model controller d_cosim simulation="./bhavi_cosim.so"
AOUT [logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0
+     logic_stream_data logic_stream_valid logic_done]
+    [code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
+     stream_data stream_valid done] logic_out
.model logic_out dac_bridge(out_low=0 out_high=$vdd t_rise=$edge_s t_fall=$edge_s)
RD7  code_7 dither7 100
RD6  code_6 dither6 100
RD5  code_5 dither5 100
RD4  code_4 dither4 100
RD3  code_3 dither3 100
RD2  code_2 dither2 100
RD1  code_1 dither1 100
RD0  code_0 dither0 100
}]
}

# Sample clock held low through 50 ohm and the dither held at mid-scale
proc circuit::stopped_sampler {} {
    return {
* ---------------------------------------------------------------------------
* Sampler stopped, dither at mid-scale
* ---------------------------------------------------------------------------
RCLK 0 clk 50
RD7  vdd dither7 100
RD6  0 dither6 100
RD5  0 dither5 100
RD4  0 dither4 100
RD3  0 dither3 100
RD2  0 dither2 100
RD1  0 dither1 100
RD0  0 dither0 100
}
}

# The whole circuit on the nodes of the pieces above
proc circuit::instance {} {
    return {
* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
XA rfp rfn lo clk dither7 dither6 dither5 dither4 dither3 dither2 dither1 dither0
+  ifp ifn bit vdd 0 bhavi
}
}

# Transient over settling and window, written as a uniform table; the
# signal plan's settling and window unless others are given
proc circuit::run_and_write {points file saves vectors {settle_s {}} {window_s {}}} {
    variable largest_step_s
    if {$settle_s eq {}} {
        set settle_s $circuit::settle_s
    }
    if {$window_s eq {}} {
        set window_s $circuit::window_s
    }
    set step_s [expr {$window_s / $points}]
    set stop_s [expr {$settle_s + $window_s}]
    set lets {}
    set names {}
    foreach {name expression} $vectors {
        lappend lets "let $name = $expression"
        lappend names $name
    }
    set lets [join $lets \n]
    set names [join $names]
    return [subst -nocommands {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* KLU solves these circuits about a fifth faster than the default sparse
* solver, with the same results; .noise still needs the sparse one.
option klu
save $saves
tran $step_s $stop_s 0 $largest_step_s
linearize
$lets
wrdata $file $names
.endc
.end
}]
}
