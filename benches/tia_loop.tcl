# ---------------------------------------------------------------------------
# tia_loop.tcl    TIA differential and common-mode loop gain
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "tia_loop: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Loop breaks
# ---------------------------------------------------------------------------
# The extraction renumbers devices, so each break is found by the nets its
# devices join. The schematic core is flattened the way the extraction
# names its nets, so both are spliced alike.
set ground      vss
set outp        ifp
set outn        ifn
set sum_p       xtia_sum_p
set sum_n       xtia_sum_n
set common_mid  xtia_common_mid
set common_tail xtia_common_tail

if {[catch {
    set lines [netlist::logical_lines [netlist::load $netlist]]
    set header [lindex [netlist::subcircuit $lines core] 0]
    set body [netlist::flatten $lines core]

    set nodes [netlist::nodes $header $body]
    foreach net [list $ground $outp $outn $sum_p $sum_n $common_mid $common_tail] {
        if {[lsearch -exact $nodes $net] < 0} {
            error "net $net not found in the core"
        }
    }
    foreach net {feedback_p feedback_n common_in} {
        if {[lsearch -exact $nodes $net] >= 0} {
            error "net $net already exists in the core"
        }
    }

    # Rf, Cf and their wiring capacitance at each output
    foreach {output sum feedback} [list $outn $sum_p feedback_n $outp $sum_n feedback_p] {
        lassign [netlist::split_between $body $output $sum $feedback] body kinds
        if {[lsearch -exact $kinds resistor] < 0 || [lsearch -exact $kinds mim] < 0} {
            error "no resistor and MIM capacitor join $output and $sum (found: $kinds)"
        }
    }

    # common-mode sense device
    lassign [netlist::move_gate $body $common_mid $common_tail common_in] body moved
    if {$moved == 0} {
        error "no MOS has its gate on $common_mid and its source on $common_tail"
    }
    regsub -nocase {^(\s*\.subckt\s+)core\M} $header {\1core_probed} header
} message]} {
    puts stderr "tia_loop: $netlist: $message"
    exit 1
}

# Zero-volt sources carry the loop current; zero-amp sources inject into
# the load side of each break.
set probed [join [list $header {*}$body \
    "VLOOPP feedback_p $outp 0" \
    "ILOOPP $ground feedback_p 0" \
    "VLOOPN feedback_n $outn 0" \
    "ILOOPN $ground feedback_n 0" \
    "VLOOPC common_in $common_mid 0" \
    "ILOOPC $ground common_in 0" \
    ".ends core_probed"] \n]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
cd $dir

set deck [subst -nocommands {* tia_loop.sp    TIA differential and common-mode loop gain
.include $env(SIGNOFF_HEADER)
.include $netlist

* ---------------------------------------------------------------------------
* Core with loop probes in its TIA
* ---------------------------------------------------------------------------
$probed

* ---------------------------------------------------------------------------
* Supply and LO
* ---------------------------------------------------------------------------
VDD     vdd       0         {vdd}
* quad held in one LO phase
VLOP    lop       0         {vdd}
VLON    lon       0         0

* ---------------------------------------------------------------------------
* RF source
* ---------------------------------------------------------------------------
* 50 ohm differential, 25 ohm per leg
VSP     source_p  0         0
VSN     source_n  0         0
RSP     source_p  block_p   25
RSN     source_n  block_n   25
* DC blocks
CBP     block_p   rfp       1n
CBN     block_n   rfn       1n

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* sampler clock held low, tails off
VCLK    clk       0         0
* dither inputs at vdd/3 through the DAC's 3 kohm
VDITHER dither    0         {vdd/3}
RDP     dither    dp        3k
RDN     dither    dn        3k
XCORE   rfp  rfn  lop  lon  dp  dn  clk  ifp  ifn  bit  vdd  0  core_probed

* ---------------------------------------------------------------------------
* Loop gain
* ---------------------------------------------------------------------------
* Tian's method: one voltage and one current injection at each break.
* With Tv = -v(driver)/v(load side) and Ti = i(probe)/(1 - i(probe)),
* T = (Tv Ti - 1) / (Tv + Ti + 2).

.control
set num_threads=1
option numdgt=10
op
let output_cm_v = (v(ifp) + v(ifn))/2
* sampler static with the clock low, so the supply feeds the TIA alone
let tia_power_mw = -1e3*i(vdd)*v(vdd)
print output_cm_v tia_power_mw

* differential voltage injection, opposite phase on the two sides
alter @v.xcore.vloopn[acmag] = 1
alter @v.xcore.vloopp[acmag] = 1
alter @v.xcore.vloopp[acphase] = 180
ac dec 50 10k 3G
let tv = -(v(ifn) - v(ifp))/(v(xcore.feedback_n) - v(xcore.feedback_p))
alter @v.xcore.vloopn[acmag] = 0
alter @v.xcore.vloopp[acmag] = 0

* differential current injection
alter @i.xcore.iloopn[acmag] = 1
alter @i.xcore.iloopp[acmag] = 1
alter @i.xcore.iloopp[acphase] = 180
ac dec 50 10k 3G
let probe = (i(v.xcore.vloopn) - i(v.xcore.vloopp))/2
let ti = probe/(1 - probe)
alter @i.xcore.iloopn[acmag] = 0
alter @i.xcore.iloopp[acmag] = 0

* common-mode voltage injection in the sense path
alter @v.xcore.vloopc[acmag] = 1
ac dec 50 10k 3G
let tv = -v(xcore.$common_mid)/v(xcore.common_in)
alter @v.xcore.vloopc[acmag] = 0

* common-mode current injection
alter @i.xcore.iloopc[acmag] = 1
ac dec 50 10k 3G
let probe = i(v.xcore.vloopc)
let ti = probe/(1 - probe)
alter @i.xcore.iloopc[acmag] = 0

* closed loop from the source
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac dec 50 10k 3G
let gain_db = db(v(ifp) - v(ifn))
let open_db = db((v(ifp) - v(ifn))/(v(xcore.$sum_p) - v(xcore.$sum_n)))
let loop_diff = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let loop_cm = (ac3.tv*ac4.ti - 1)/(ac3.tv + ac4.ti + 2)
let diff_db = db(loop_diff)
let diff_deg = cph(loop_diff)*180/pi
let cm_db = db(loop_cm)
let cm_deg = cph(loop_cm)*180/pi

* loop gain curves for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata tia_loop_gain.txt diff_db diff_deg cm_db cm_deg

* Sentinels show a crossing that was not found.
let fc_diff = -1
let fc_cm = -1
let f_if = -1
meas ac fc_diff when diff_db=0 fall=last
meas ac phase_diff find diff_deg when diff_db=0 fall=last
meas ac fc_cm when cm_db=0 fall=last
meas ac phase_cm find cm_deg when cm_db=0 fall=last
meas ac loop_3mhz find diff_db at=3e6
* open-loop gain at 10 MHz, on the single-pole slope, gives the GBW
meas ac open_10mhz find open_db at=10e6
meas ac gain_peak max gain_db
let gain_edge = gain_peak - 3
meas ac f_if when gain_db=gain_edge fall=last

if fc_diff > 0
  let pm_diff_deg = 180 + phase_diff
  let crossover_diff_mhz = fc_diff/1e6
  print pm_diff_deg crossover_diff_mhz
end
if fc_cm > 0
  let pm_cm_deg = 180 + phase_cm
  let crossover_cm_mhz = fc_cm/1e6
  print pm_cm_deg crossover_cm_mhz
end
if f_if > 0
  let if_bandwidth_mhz = f_if/1e6
  let loop_gain_3mhz_db = loop_3mhz
  let opamp_gbw_mhz = 10*10^(open_10mhz/20)
  print if_bandwidth_mhz loop_gain_3mhz_db opamp_gbw_mhz
end
.endc
.end
}]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
if {[catch {bench::run_ngspice tia_loop $deck} message]} {
    puts stderr "tia_loop: $message"
    exit 1
}
set values [bench::printed_values tia_loop.log]

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# A figure that ngspice did not print is left out, so its row fails as
# missing rather than passing on a stale value.
set figures {
    output_cm_v          %.5f   "operating point not found"
    tia_power_mw         %.4f   "operating point not found"
    pm_diff_deg          %.3f   "differential crossover not found"
    crossover_diff_mhz   %.3f   "differential crossover not found"
    pm_cm_deg            %.3f   "common-mode crossover not found"
    crossover_cm_mhz     %.3f   "common-mode crossover not found"
    if_bandwidth_mhz     %.3f   "IF band edge not found"
    loop_gain_3mhz_db    %.3f   "IF band edge not found"
    opamp_gbw_mhz        %.2f   "IF band edge not found"
}
set missing {}
foreach {name form absence} $figures {
    if {[dict exists $values $name]} {
        puts [format "$name = $form" [dict get $values $name]]
    } elseif {[lsearch -exact $missing $absence] < 0} {
        lappend missing $absence
        puts stderr "tia_loop: $absence"
    }
}
