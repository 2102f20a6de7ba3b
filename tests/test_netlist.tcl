# ---------------------------------------------------------------------------
# test_netlist.tcl    known-answer tests of the netlist splicing
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib netlist.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases]

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------
set lines [netlist::logical_lines [netlist::load [file join $cases small_core.spice]]]
set flat [netlist::flatten $lines core]
check "flatten keeps every device"      [expr {[llength $flat] == 8}]
check "flatten maps ports"              [expr {[lsearch -exact $flat "Xxamp_xrf b xamp_sum vss sky130_fd_pr__res_high_po_0p69 l=10"] >= 0}]
check "flatten prefixes inner nets"     [expr {[lsearch -glob $flat "Xxamp_xm1 xamp_first xamp_sum xamp_tail vdd *"] >= 0}]
check "flatten keeps the caller's own"  [expr {[lsearch -exact $flat "C1 b xamp_sum 1f"] >= 0}]
check "continuation lines joined"       [expr {[llength [netlist::logical_lines "a b\n+ c\nd"]] == 2}]

# ---------------------------------------------------------------------------
# Loop breaks
# ---------------------------------------------------------------------------
# The resistor lists the output first and the MIM the sum first, so both
# orders of the two nets are found.
lassign [netlist::split_between $flat b xamp_sum feedback] split kinds
check "split finds resistor, MIM, wire" [expr {[lsort $kinds] eq [lsort {resistor mim capacitor}]}]
check "split moves the output side"     [expr {[lsearch -exact $split "Xxamp_xrf feedback xamp_sum vss sky130_fd_pr__res_high_po_0p69 l=10"] >= 0}]
check "split leaves the MIM's sum side" [expr {[lsearch -exact $split "Xxamp_xcf xamp_sum feedback sky130_fd_pr__cap_mim_m3_1 w=10 l=10"] >= 0}]
lassign [netlist::split_between $flat xamp_sum b feedback] reversed kinds
check "split by the other net"          [expr {[llength $kinds] == 3 && [lsearch -glob $reversed "Xxamp_xrf b feedback *"] >= 0}]
lassign [netlist::split_between $flat xamp_sum xamp_tail feedback] untouched kinds
check "split ignores MOS channels"      [expr {[llength $kinds] == 0 && $untouched eq $flat}]

lassign [netlist::move_gate $flat xamp_mid xamp_tail common_in] moved count
# XM4 is a finger written drain for source, as the extraction may
check "gate moved on both fingers"      [expr {$count == 2}]
check "gate moved on the right devices" [expr {[lsearch -glob $moved "Xxamp_xm2 xamp_first common_in xamp_tail *"] >= 0 \
                                              && [lsearch -glob $moved "Xxamp_xm4 xamp_tail common_in xamp_first *"] >= 0 \
                                              && [lsearch -glob $moved "Xxamp_xm3 xamp_first xamp_mid xamp_other *"] >= 0}]

# ---------------------------------------------------------------------------
# Noisy resistors
# ---------------------------------------------------------------------------
lassign [netlist::noisy_resistors [netlist::load [file join $cases small_core.spice]]] text count
check "fixed-width resistor mapped"     [expr {$count == 1 && [string match "*XRF outp sum vss sky130_fd_pr__res_high_po w=0.69 l=10*" $text]}]
check "generic resistor left alone"     [string match "*XRIN inp sum sky130_fd_pr__res_generic_po w=5 l=10*" $text]
check "unknown width fails"             [fails_with {netlist::noisy_resistors "XR a b c sky130_fd_pr__res_high_po_9p99 l=1"} "*no width known*"]

# ---------------------------------------------------------------------------
# Parallel fingers
# ---------------------------------------------------------------------------
check "number with a scale"             [near [netlist::number 1.35285k] 1352.85 1e-9]
check "number with meg"                 [near [netlist::number 2meg] 2.0e6 1e-6]
check "number with f"                   [near [netlist::number 25f] 25.0e-15 1e-24]
check "garbled number fails"            [fails_with {netlist::number 1.2.3} "*not a number*"]
lassign [netlist::merged_fingers [netlist::load [file join $cases fingers.spice]]] text before after
# X1 is X0 written the other way round, so its drain junction joins X0's
# source; X2 has another length, X3 a multiplier and X4 other nets.
check "fingers counted before and after" [expr {$before == 5 && $after == 4}]
check "fingers merged both ways round"  [string match "*X0 a b c vdd sky130_fd_pr__pfet_01v8_lvt nf=2 ad=6 pd=24 as=4 ps=17 w=8 l=1*" $text]
check "another length stays apart"      [string match "*X2 a b c vdd sky130_fd_pr__pfet_01v8_lvt ad=1k pd=1 as=1 ps=1 w=4 l=2*" $text]
check "a multiplier stays apart"        [string match "*X3 a b c vdd * mult=2*" $text]
check "other nets stay apart"           [string match "*X4 a c b vdd *" $text]
check "other devices kept"              [string match "*C0 a c 1f*" $text]

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
check "missing file fails"              [fails_with {netlist::load [file join $cases absent.spice]} "*does not exist*"]
check "missing subcircuit fails"        [fails_with {netlist::flatten $lines top} "*no .subckt top*"]
set short [netlist::logical_lines [netlist::load [file join $cases port_mismatch.spice]]]
check "node count mismatch fails"       [fails_with {netlist::flatten $short core} "*3 nodes for the 4 ports*"]
check "unterminated subcircuit fails"   [fails_with {netlist::subcircuit {".subckt core a b" "R1 a b 1"} core} "*no .ends*"]

finish netlist
