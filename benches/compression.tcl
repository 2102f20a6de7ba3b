# ---------------------------------------------------------------------------
# compression.tcl    one-tone gain against input level, P1dB
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "compression: $message"
    exit 1
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "compression: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
set levels_dbm      {-25 -10 -8 -6 -4}
set tone_hz         436.0e6
set if_hz           2.0e6
set lo_hz           434.0e6
set source_ohm      50.0
set level_s         0.6e-6
set window_s        0.5e-6
set points          4096
set edge_s          100.0e-12
set ramp_s          5.0e-9

set step_s [expr {$window_s / $points}]
set stop_s [expr {$level_s * [llength $levels_dbm]}]
set lo_period_s [expr {1.0 / $lo_hz}]

# Amplitude held at each level, ramped between them
set corners {}
set index 0
foreach level $levels_dbm {
    set amplitude [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $level / 10.0))}]
    set start [expr {$index * $level_s}]
    lappend corners [expr {$index == 0 ? 0.0 : $start + $ramp_s}] $amplitude
    lappend corners [expr {$start + $level_s}] $amplitude
    incr index
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
set top [bench::top_level [file join $root cells bhavi.spice]]
set stopped [circuit::stopped_sampler]
set leg_ohm [expr {$source_ohm / 2.0}]
set lo_width [expr {$lo_period_s / 2.0 - $edge_s}]
cd $dir

set deck [subst -nocommands {* compression.sp    BHAVI one tone stepped in level
.include $env(SIGNOFF_HEADER)
.include $netlist
$top

* ---------------------------------------------------------------------------
* Supply and sources
* ---------------------------------------------------------------------------
VDD  vdd 0 $vdd
VAMP amplitude 0 pwl($corners)
BTP  tone_p 0 V = 0.5*v(amplitude)*sin(2*pi*$tone_hz*time)
BTN  tone_n 0 V = -0.5*v(amplitude)*sin(2*pi*$tone_hz*time)
RSP  tone_p block_p $leg_ohm
RSN  tone_n block_n $leg_ohm
CBP  block_p rfp 1n
CBN  block_n rfn 1n
VLO  lo_source 0 pulse(0 $vdd 0 $edge_s $edge_s $lo_width $lo_period_s)
RLO  lo_source lo 50

$stopped

XDUT rfp rfn lo clk dither7 dither6 dither5 dither4 dither3 dither2 dither1 dither0
+    ifp ifn bit vdd 0 bhavi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option klu
save rfp rfn ifp ifn
tran $step_s $stop_s 0 20p
linearize
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata compression.txt rf if
.endc
.end
}]

if {[catch {bench::run_ngspice compression $deck} simulation_s]} {
    puts stderr "compression: $simulation_s"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
if {[catch {
    set data [measure::read_table compression.txt]
    set gains {}
    set index 0
    foreach level $levels_dbm {
        set start [expr {($index + 1) * $level_s - $window_s}]
        set rf [measure::window $data rf $start $window_s]
        set if [measure::window $data if $start $window_s]
        set gain [measure::gain_db \
            [measure::amplitude $if [expr {round($if_hz * $window_s)}]] \
            [measure::amplitude $rf [expr {round($tone_hz * $window_s)}]]]
        lappend gains $gain
        puts [format "gain_at_minus_%d_dbm = %.3f" [expr {abs($level)}] $gain]
        incr index
    }
    set p1db [measure::p1db_dbm $levels_dbm $gains]
} message]} {
    puts stderr "compression: $message"
    exit 1
}

puts [format "p1db_dbm = %.2f"       $p1db]
puts [format "simulation_s = %.1f"   $simulation_s]
