# ---------------------------------------------------------------------------
# noise.tcl    mixer noise figure estimate at 2 MHz IF
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "noise: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Core copy with noisy resistors
# ---------------------------------------------------------------------------
# Where a kit makes the fixed-width res_high_po subcircuits behavioural,
# they make no noise in .noise. This copy maps each to the generic model of
# the same width and length, so every figure below includes the poly
# resistors' thermal noise on any kit. The core is flattened
# the way the extraction names its nets, and its devices are grouped by
# the nets they join.
if {[catch {
    lassign [netlist::noisy_resistors [netlist::load $netlist]] text mapped
    set lines [netlist::logical_lines $text]
    set header [lindex [netlist::subcircuit $lines core] 0]
    set body [netlist::flatten $lines core]

    set groups [dict create rin {} rf {} quad {} load {}]
    foreach line $body {
        set device [netlist::device $line]
        if {![dict size $device]} {
            continue
        }
        set name [string tolower [dict get $device name]]
        set nodes [dict get $device nodes]
        switch -- [netlist::kind $device] {
            resistor {
                if {[lsearch -regexp $nodes {^xcomparator_}] >= 0} {
                    dict lappend groups load $name
                } elseif {[lsearch -exact $nodes xtia_sum_p] >= 0 && [lsearch -regexp $nodes {^(ifn|ifp)$}] >= 0
                          || [lsearch -exact $nodes xtia_sum_n] >= 0 && [lsearch -regexp $nodes {^(ifn|ifp)$}] >= 0} {
                    dict lappend groups rf $name
                } elseif {[lsearch -regexp $nodes {^bb[pn]$}] >= 0 && [lsearch -regexp $nodes {^xtia_sum_[pn]$}] >= 0} {
                    dict lappend groups rin $name
                }
            }
            mos {
                if {[lsearch -regexp [lrange $nodes 0 2] {^rf[pn]$}] >= 0} {
                    dict lappend groups quad $name
                }
            }
        }
    }
    foreach group {rin rf quad} {
        if {![llength [dict get $groups $group]]} {
            error "no devices found for $group"
        }
    }
    regsub -nocase {^(\s*\.subckt\s+)core\M} $header {\1core_flat} header
    set core [join [list $header {*}$body ".ends core_flat"] \n]
} message]} {
    puts stderr "noise: $netlist: $message"
    exit 1
}

# Squared noise contributions of a group's devices, as an ngspice sum; a
# high-po resistor is its head and body, a generic one its own element, a
# MOS its inner model
proc contributions {body names} {
    set terms {}
    foreach line $body {
        set device [netlist::device $line]
        if {![dict size $device]} {
            continue
        }
        set name [string tolower [dict get $device name]]
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {[netlist::kind $device] eq "mos"} {
            lappend terms "onoise.m.xcore.$name.msky130_fd_pr__nfet_01v8_lvt^2"
        } elseif {[string match *generic* [dict get $device model]]} {
            lappend terms "onoise_r.xcore.$name.rsky130_fd_pr__res_generic_po^2"
        } else {
            lappend terms "onoise_r.xcore.$name.rbody^2" "onoise_r.xcore.$name.rhead^2"
        }
    }
    return [join $terms " + "]
}

set rin_noise  [contributions $body [dict get $groups rin]]
set rf_noise   [contributions $body [dict get $groups rf]]
set load_noise [contributions $body [dict get $groups load]]
set quad_noise [contributions $body [dict get $groups quad]]
if {$load_noise eq ""} {
    set load_noise 0
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
set phase_lines {}
foreach phase {1 2} {
    lappend phase_lines [subst -nocommands {
noise v(ifp,ifn) vsource lin 1 2e6 2e6 1
setplot noise$phase
let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let rin = $rin_noise
let rf = $rf_noise
let quad = $quad_noise
let load = $load_noise
let nf_phase${phase}_db = 10*log10(total/((8/pi^2)*source))
let opamp_share_phase$phase = (total - source - rin - rf - quad - load)/total
let output_noise_phase${phase}_nv = 1e9*onoise_spectrum
let rf_noise_phase${phase}_nv = 1e9*sqrt(rf)
let rin_noise_phase${phase}_nv = 1e9*sqrt(rin)
print nf_phase${phase}_db opamp_share_phase$phase output_noise_phase${phase}_nv rf_noise_phase${phase}_nv rin_noise_phase${phase}_nv
}]
}

lassign $phase_lines phase_one phase_two
set deck [subst -nocommands {* noise.sp    mixer noise figure estimate at 2 MHz IF
.include $env(SIGNOFF_HEADER)
$text
$core

* KLU gives wrong .noise results; keep the sparse solver.
.option sparse

* ---------------------------------------------------------------------------
* Supply and LO
* ---------------------------------------------------------------------------
VDD     vdd       0         {vdd}
* phase one first; the control block swaps them
VLOP    lop       0         {vdd}
VLON    lon       0         0

* ---------------------------------------------------------------------------
* RF source
* ---------------------------------------------------------------------------
* 50 ohm differential, 25 ohm per leg
VSOURCE source_p  source_n  0  ac 1
VRETURN source_n  0         0
RSP     source_p  block_p   25
RSN     source_n  block_n   25
* The 1 nF blocks of the loop bench are 80 ohm at 2 MHz but a short at
* the 436 MHz RF; 1 uF here keeps the static-LO run at RF conditions.
CBP     block_p   rfp       1u
CBN     block_n   rfn       1u

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* sampler clock held low, tails off
VCLK    clk       0         0
* dither inputs at vdd/3 through the DAC's 3 kohm
VDITHER dither    0         {vdd/3}
RDP     dither    dp        3k
RDN     dither    dn        3k
XCORE   rfp  rfn  lop  lon  dp  dn  clk  ifp  ifn  bit  vdd  0  core_flat

* ---------------------------------------------------------------------------
* Noise figure
* ---------------------------------------------------------------------------
* This is an estimate from .noise with the quad held in each LO phase:
* F = N_total / ((8/pi^2) N_source), N_source from the two 25 ohm legs.
* The op-amp share is everything except the source, Rin, Rf, the quad's
* switches and the sampler's input network.

.control
set num_threads=1
op
let supply = v(vdd)
set full_supply = \$&supply
$phase_one
alter vlop dc = 0
alter vlon dc = \$full_supply
$phase_two
* poly resistors must show thermal noise
if noise1.rf_noise_phase1_nv gt 0
  let nf_dsb_db = noise1.nf_phase1_db gt nf_phase2_db ? noise1.nf_phase1_db : nf_phase2_db
  print nf_dsb_db
else
  echo "noise: Rf shows no noise"
end
.endc
.end
}]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
cd $dir
if {[catch {bench::run_ngspice noise $deck} message]} {
    puts stderr "noise: $message"
    exit 1
}
set values [bench::printed_values noise.log]
if {![dict exists $values nf_dsb_db]} {
    puts stderr "noise: no noise figure printed; see [file join $dir noise.log]"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
foreach {name form} {
    nf_dsb_db                %.3f
    nf_phase1_db             %.3f
    nf_phase2_db             %.3f
    opamp_share_phase1       %.4f
    opamp_share_phase2       %.4f
    output_noise_phase1_nv   %.3f
    output_noise_phase2_nv   %.3f
    rf_noise_phase1_nv       %.3f
    rin_noise_phase1_nv      %.3f
} {
    if {![dict exists $values $name]} {
        puts stderr "noise: $name not printed"
        exit 1
    }
    puts [format "$name = $form" [dict get $values $name]]
}
puts [format "noisy_resistors_mapped = %d" $mapped]
