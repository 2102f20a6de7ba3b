# ---------------------------------------------------------------------------
# twotone.tcl    whole-circuit two-tone run, sampler clocked and stopped
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "twotone: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)

# ---------------------------------------------------------------------------
# Signal plan
# ---------------------------------------------------------------------------
set tone_low_hz     436.0e6
set tone_high_hz    436.5e6
set lo_hz           434.0e6
set sample_hz       17.0e6
set tone_dbm        -25.0
set source_ohm      50.0
set settle_s        1.0e-6
set window_s        2.0e-6
set points          16384
set clock_delay_s   50.0e-9
set clock_high_s    10.0e-9
set edge_s          100.0e-12
set guard_v         2.0e-3
set lfsr_steps      8

# Open-circuit differential amplitude of one tone for its available power
set tone_v [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $tone_dbm / 10.0))}]
set step_s [expr {$window_s / $points}]
set stop_s [expr {$settle_s + $window_s}]
set lo_period_s [expr {1.0 / $lo_hz}]
set sample_period_s [expr {1.0 / $sample_hz}]

# ---------------------------------------------------------------------------
# Logic for d_cosim
# ---------------------------------------------------------------------------
set sources [list [file join $root rtl bhavi_cosim.v] \
                  [file join $root rtl dither_lfsr.sv] \
                  [file join $root rtl selftest.sv]]
cd $dir
file delete -force bhavi_cosim.so bhavi_cosim_obj_dir
if {[catch {exec ngspice vlnggen {*}$sources >& vlnggen.log}] || ![file exists bhavi_cosim.so]} {
    puts stderr "twotone: ngspice vlnggen failed; see $dir/vlnggen.log"
    exit 1
}

set handle [open [file join $root rtl dither_lfsr.sv] r]
set rtl [read $handle]
close $handle
if {![regexp {SEED\s*=\s*31'h([0-9A-Fa-f_]+)} $rtl -> seed_hex]} {
    puts stderr "twotone: no SEED parameter found in rtl/dither_lfsr.sv"
    exit 1
}
set seed [expr {"0x[string map {_ {}} $seed_hex]"}]

# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------
set top [bench::top_level [file join $root cells bhavi.spice]]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
set amplitude [expr {$tone_v / 2.0}]
set half [expr {$vdd / 2.0}]
set clock_width [expr {$clock_high_s - $edge_s}]
set lo_width [expr {$lo_period_s / 2.0 - $edge_s}]
set leg_ohm [expr {$source_ohm / 2.0}]

set deck [subst -nocommands {* twotone.sp    BHAVI clocked and stopped, two tones
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$top

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDDA vdd_a 0 $vdd
VDDB vdd_b 0 $vdd

* ---------------------------------------------------------------------------
* Two tones, 50 ohm differential, DC-blocked
* ---------------------------------------------------------------------------
VT1P tone_p1 0     sin(0 $amplitude $tone_low_hz)
VT2P tone_p2 tone_p1 sin(0 $amplitude $tone_high_hz)
VT1N tone_n1 0     sin(0 -$amplitude $tone_low_hz)
VT2N tone_n2 tone_n1 sin(0 -$amplitude $tone_high_hz)
RSPA tone_p2 block_pa $leg_ohm
RSNA tone_n2 block_na $leg_ohm
CBPA block_pa rfp_a 1n
CBNA block_na rfn_a 1n
RSPB tone_p2 block_pb $leg_ohm
RSNB tone_n2 block_nb $leg_ohm
CBPB block_pb rfp_b 1n
CBNB block_nb rfn_b 1n

* ---------------------------------------------------------------------------
* Clocks from 50 ohm
* ---------------------------------------------------------------------------
VLO  lo_source 0 pulse(0 $vdd 0 $edge_s $edge_s $lo_width $lo_period_s)
RLOA lo_source lo_a 50
RLOB lo_source lo_b 50
* The first rising edge follows a whole low phase, so the reset code has
* settled in the DAC like every later one.
VCLK clk_source 0 pulse(0 $vdd $clock_delay_s $edge_s $edge_s $clock_width $sample_period_s)
RCKA clk_source clk_a 50
RCKB 0 clk_b 50

* ---------------------------------------------------------------------------
* Controller through d_cosim
* ---------------------------------------------------------------------------
* Reset falls after the start so the asynchronous reset sees an edge.
VRST reset_n 0 pwl(0 0 0.5n 0 0.6n $vdd 1n $vdd 1.1n 0 2n 0 2.1n $vdd)
AIN  [reset_n clk_a bit_a] [logic_reset_n logic_clk logic_bit] logic_in
.model logic_in adc_bridge(in_low=$half in_high=$half rise_delay=10p fall_delay=10p)
ALOG [logic_reset_n logic_clk logic_bit]
+    [logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_decision] controller
.model controller d_cosim simulation="./bhavi_cosim.so"
AOUT [logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0 logic_decision]
+    [code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 decision] logic_out
.model logic_out dac_bridge(out_low=0 out_high=$vdd t_rise=$edge_s t_fall=$edge_s)
RD7A code_7 dither7_a 100
RD6A code_6 dither6_a 100
RD5A code_5 dither5_a 100
RD4A code_4 dither4_a 100
RD3A code_3 dither3_a 100
RD2A code_2 dither2_a 100
RD1A code_1 dither1_a 100
RD0A code_0 dither0_a 100

* ---------------------------------------------------------------------------
* Stopped sampler, dither at mid-scale
* ---------------------------------------------------------------------------
RD7B vdd_b dither7_b 100
RD6B 0 dither6_b 100
RD5B 0 dither5_b 100
RD4B 0 dither4_b 100
RD3B 0 dither3_b 100
RD2B 0 dither2_b 100
RD1B 0 dither1_b 100
RD0B 0 dither0_b 100

* ---------------------------------------------------------------------------
* Circuits
* ---------------------------------------------------------------------------
XA rfp_a rfn_a lo_a clk_a dither7_a dither6_a dither5_a dither4_a dither3_a
+  dither2_a dither1_a dither0_a ifp_a ifn_a bit_a vdd_a 0 bhavi
XB rfp_b rfn_b lo_b clk_b dither7_b dither6_b dither5_b dither4_b dither3_b
+  dither2_b dither1_b dither0_b ifp_b ifn_b bit_b vdd_b 0 bhavi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save rfp_a rfn_a ifp_a ifn_a ifp_b ifn_b clk_a bit_a decision
+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
+ xa.xcore.xcomparator.tap_inp xa.xcore.xcomparator.tap_inn
+ xa.xcore.xcomparator.tap_dp xa.xcore.xcomparator.tap_dn
+ i(VDDA)
tran $step_s $stop_s 0 20p
linearize
let rf    = v(rfp_a) - v(rfn_a)
let if_a  = v(ifp_a) - v(ifn_a)
let if_b  = v(ifp_b) - v(ifn_b)
let tap_if = v(xa.xcore.xcomparator.tap_inp) - v(xa.xcore.xcomparator.tap_inn)
let tap_dither = v(xa.xcore.xcomparator.tap_dp) - v(xa.xcore.xcomparator.tap_dn)
let supply_a = -i(VDDA)
let clock = v(clk_a)
let decided = v(decision)
let c7 = v(code_7)
let c6 = v(code_6)
let c5 = v(code_5)
let c4 = v(code_4)
let c3 = v(code_3)
let c2 = v(code_2)
let c1 = v(code_1)
let c0 = v(code_0)
wrdata twotone.txt rf if_a if_b tap_if tap_dither supply_a clock decided c7 c6 c5 c4 c3 c2 c1 c0
.endc
.end
}]
# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
if {[catch {bench::run_ngspice twotone $deck} simulation_s]} {
    puts stderr "twotone: $simulation_s"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
if {[catch {
    set data [measure::read_table twotone.txt]
    foreach name {rf if_a if_b tap_if tap_dither supply_a} {
        set record($name) [measure::window $data $name $settle_s $window_s]
    }
    set bin_low      [expr {round(2.0e6  * $window_s)}]
    set bin_high     [expr {round(2.5e6  * $window_s)}]
    set bin_product_low  [expr {round(1.5e6  * $window_s)}]
    set bin_product_high [expr {round(3.0e6  * $window_s)}]
    set bin_rf       [expr {round($tone_low_hz * $window_s)}]
    set bin_alias    [expr {round(($lo_hz + $tone_low_hz) * $window_s)}]

    # gain from the port pins to the IF
    set rf_v [measure::amplitude $record(rf) $bin_rf]
    set if_tone_v [measure::amplitude $record(if_a) $bin_low]
    set gain_db [measure::gain_db $if_tone_v $rf_v]

    # IIP3 of both circuits
    foreach circuit {if_a if_b} {
        set levels($circuit) {}
        foreach bin [list $bin_low $bin_high $bin_product_low $bin_product_high] {
            lappend levels($circuit) [measure::amplitude $record($circuit) $bin]
        }
        set iip3($circuit) [measure::iip3_dbm $tone_dbm {*}$levels($circuit)]
    }

    # folding products at the comparator input
    set tap_tone_v [measure::amplitude $record(tap_if) $bin_low]
    set alias_dbc [measure::db [expr {[measure::amplitude $record(tap_if) $bin_alias] / $tap_tone_v}]]
    set attenuation [expr {$tap_tone_v / $if_tone_v}]

    set power_mw [expr {1e3 * $vdd * [bench::mean $record(supply_a)]}]

    # decisions at each rising clock edge
    set rises [measure::crossings $data clock $half rise]
    set predicted [measure::lfsr_codes $seed [llength $rises] $lfsr_steps]
    set window_samples [expr {round($window_s * $sample_hz)}]
    set decisions {}
    set code_errors 0
    set sampled {}
    set index 0
    foreach rise $rises {
        set if_v [measure::value_at $data tap_if $rise]
        if {$rise >= $settle_s && [llength $sampled] < $window_samples} {
            lappend sampled $if_v
        }
        set read_at [expr {$rise + $clock_high_s + 2e-9}]
        if {$read_at >= $stop_s} {
            break
        }
        set code 0
        foreach name {c7 c6 c5 c4 c3 c2 c1 c0} {
            set code [expr {($code << 1) | ([measure::value_at $data $name $rise] > $half)}]
        }
        if {$code != [lindex $predicted $index]} {
            incr code_errors
        }
        lappend decisions [dict create \
            if_v     $if_v \
            dither_v [measure::value_at $data tap_dither $rise] \
            code     [lindex $predicted $index] \
            bit      [expr {[measure::value_at $data decided $read_at] > $half}]]
        incr index
    }
    set verdict [measure::sampler_errors $decisions [expr {$guard_v * $attenuation}]]
    set sampler_errors [expr {[dict get $verdict total] + $code_errors}]

    # 34-point DFT at the clock edges against the continuous DFT
    if {[llength $sampled] != $window_samples} {
        error "[llength $sampled] clock edges in the window, not $window_samples"
    }
    set worst_delta 0.0
    foreach bin [list $bin_product_low $bin_product_high] {
        set continuous [measure::amplitude $record(tap_if) $bin]
        set discrete [measure::amplitude $sampled $bin]
        set delta [measure::db [expr {$discrete / $continuous}]]
        if {abs($delta) > abs($worst_delta)} {
            set worst_delta $delta
        }
    }
} message]} {
    puts stderr "twotone: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "gain_db = %.3f"                 $gain_db]
puts [format "iip3_dbm = %.3f"                $iip3(if_a)]
puts [format "iip3_stopped_dbm = %.3f"        $iip3(if_b)]
puts [format "sampler_iip3_loss_db = %.3f"    [expr {$iip3(if_b) - $iip3(if_a)}]]
puts [format "power_mw = %.3f"                $power_mw]
puts [format "sampler_errors = %d"            $sampler_errors]
puts [format "sampler_wrong_bits = %d"        [dict get $verdict bits]]
puts [format "sampler_wrong_levels = %d"      [dict get $verdict levels]]
puts [format "sampler_wrong_codes = %d"       $code_errors]
puts [format "decisions = %d"                 [llength $decisions]]
puts [format "alias_dbc = %.2f"               $alias_dbc]
puts [format "sampled_im3_delta_db = %.3f"    $worst_delta]
puts [format "port_tone_mv = %.3f"            [expr {1e3 * $rf_v}]]
puts [format "if_tone_mv = %.3f"              [expr {1e3 * $if_tone_v}]]
puts [format "if_products_uv = %.2f"          [expr {1e6 * max([lindex $levels(if_a) 2], [lindex $levels(if_a) 3])}]]
puts [format "comparator_attenuation = %.4f"  $attenuation]
puts [format "dither_lsb_mv = %.4f"           [expr {1e3 * [dict get $verdict lsb_v]}]]
puts [format "simulation_s = %.1f"            $simulation_s]
