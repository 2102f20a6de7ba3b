# ---------------------------------------------------------------------------
# tia_loop.tcl    TIA differential and common-mode loop gain
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "tia_loop: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Loop breaks
# ---------------------------------------------------------------------------
# device   net moved from   net moved to
set breaks {
    XRF1   outn             feedback_n
    XCF1   outn             feedback_n
    XRF2   outp             feedback_p
    XCF2   outp             feedback_p
    XM11   common_mid       common_in
}
set ground vss

# ---------------------------------------------------------------------------
# Netlist splice
# ---------------------------------------------------------------------------
# Lines of a netlist with continuations joined
proc logical_lines {text} {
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
proc subcircuit {lines name} {
    set start [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "no .subckt $name in the netlist"
    }
    set end [lsearch -regexp -nocase -start $start $lines {^\s*\.ends\M}]
    if {$end < 0} {
        error ".subckt $name has no .ends"
    }
    return [list [lindex $lines $start] [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]]
}

# Every node named in a subcircuit, its ports included
proc subcircuit_nodes {header body} {
    set nodes [lrange [regexp -all -inline {\S+} $header] 2 end]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^[A-Za-z]} [lindex $words 0]]} {
            lappend nodes {*}[lrange [call_nodes $words] 1 end]
        }
    }
    return [lsort -unique [string tolower $nodes]]
}

# Name and nodes of a subcircuit call: the words before the first parameter,
# less the last one, which names the subcircuit
proc call_nodes {words} {
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    return [lrange $words 0 [expr {$first - 2}]]
}

# Body with one terminal of a device moved from one net to another
proc move_terminal {body device from to} {
    set found [lsearch -all -regexp -nocase $body "^\\s*$device\\s"]
    if {[llength $found] == 0} {
        error "device $device not found in the tia"
    }
    if {[llength $found] > 1} {
        error "device $device appears [llength $found] times in the tia"
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $body $index]]
    set terminals [lsearch -all -exact -nocase [lrange [call_nodes $words] 1 end] $from]
    if {[llength $terminals] != 1} {
        error "device $device has [llength $terminals] terminals on net $from, not one"
    }
    lset words [expr {[lindex $terminals 0] + 1}] $to
    return [lreplace $body $index $index [join $words " "]]
}

if {[catch {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle

    lassign [subcircuit [logical_lines $text] tia] header body
    set nodes [subcircuit_nodes $header $body]
    if {[lsearch -exact $nodes $ground] < 0} {
        error "net $ground not found in the tia"
    }
    foreach {device from to} $breaks {
        if {[lsearch -exact $nodes $from] < 0} {
            error "net $from not found in the tia"
        }
        if {[lsearch -exact $nodes $to] >= 0} {
            error "net $to already exists in the tia"
        }
    }
    foreach {device from to} $breaks {
        set body [move_terminal $body $device $from $to]
    }
    regsub -nocase {^(\s*\.subckt\s+)tia} $header {\1tia_probed} header
} message]} {
    puts stderr "tia_loop: $netlist: $message"
    exit 1
}

# Zero-volt sources carry the loop current; zero-amp sources inject into
# the load side of each break.
set probed [join [list $header {*}$body \
    "VLOOPP feedback_p outp 0" \
    "ILOOPP $ground feedback_p 0" \
    "VLOOPN feedback_n outn 0" \
    "ILOOPN $ground feedback_n 0" \
    "VLOOPC common_in common_mid 0" \
    "ILOOPC $ground common_in 0" \
    ".ends tia_probed"] \n]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
cd $dir

set deck [subst -nocommands {* tia_loop.sp    TIA differential and common-mode loop gain
.include $env(SIGNOFF_HEADER)
.include $netlist

* ---------------------------------------------------------------------------
* TIA with loop probes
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
* Signal path
* ---------------------------------------------------------------------------
XQUAD   rfp  rfn  lop  lon  bbp  bbn  0            quad
XTIA    bbp  bbn  ifp  ifn  vdd  0                 tia_probed

* ---------------------------------------------------------------------------
* Sampler load
* ---------------------------------------------------------------------------
* clock held low, tails off
VCLK    clk       0         0
* dither inputs at vdd/3 through 3 kohm
VDITHER dither    0         {vdd/3}
RDP     dither    dp        3k
RDN     dither    dn        3k
XSAMPLER ifp ifn dp dn clk bit vdd 0           comparator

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
alter @v.xtia.vloopn[acmag] = 1
alter @v.xtia.vloopp[acmag] = 1
alter @v.xtia.vloopp[acphase] = 180
ac dec 50 10k 3G
let tv = -(v(ifn) - v(ifp))/(v(xtia.feedback_n) - v(xtia.feedback_p))
alter @v.xtia.vloopn[acmag] = 0
alter @v.xtia.vloopp[acmag] = 0

* differential current injection
alter @i.xtia.iloopn[acmag] = 1
alter @i.xtia.iloopp[acmag] = 1
alter @i.xtia.iloopp[acphase] = 180
ac dec 50 10k 3G
let probe = (i(v.xtia.vloopn) - i(v.xtia.vloopp))/2
let ti = probe/(1 - probe)
alter @i.xtia.iloopn[acmag] = 0
alter @i.xtia.iloopp[acmag] = 0

* common-mode voltage injection in the sense path
alter @v.xtia.vloopc[acmag] = 1
ac dec 50 10k 3G
let tv = -v(xtia.common_mid)/v(xtia.common_in)
alter @v.xtia.vloopc[acmag] = 0

* common-mode current injection
alter @i.xtia.iloopc[acmag] = 1
ac dec 50 10k 3G
let probe = i(v.xtia.vloopc)
let ti = probe/(1 - probe)
alter @i.xtia.iloopc[acmag] = 0

* closed loop from the source
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac dec 50 10k 3G
let gain_db = db(v(ifp) - v(ifn))
let open_db = db((v(ifp) - v(ifn))/(v(xtia.sum_p) - v(xtia.sum_n)))
let loop_diff = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let loop_cm = (ac3.tv*ac4.ti - 1)/(ac3.tv + ac4.ti + 2)
let diff_db = db(loop_diff)
let diff_deg = cph(loop_diff)*180/pi
let cm_db = db(loop_cm)
let cm_deg = cph(loop_cm)*180/pi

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
