# ---------------------------------------------------------------------------
# test_comparator.tcl    known-answer tests of the comparator cut
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib comparator.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases]

set scratch [file join [pwd] build test_comparator]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
}

proc lines_of {cut} {
    return [split [dict get $cut text] \n]
}

# ---------------------------------------------------------------------------
# Flat core
# ---------------------------------------------------------------------------
# X1 to X11 and Cw1 to Cw5 are the comparator's; Cw2 and Cw3 couple it to
# the TIA's inner nets.
set flat [file join $cases comparator_core.spice]
set cut [comparator::cut $flat]
set lines [lines_of $cut]
check "ports in the comparator's order" [expr {[lindex $lines 0] eq ".subckt comparator_cut inp inn dp dn clk bit vdd vss"}]
check "closed by its own .ends"         [expr {[lindex $lines end] eq ".ends comparator_cut"}]
check "comparator's devices only"       [expr {[dict get $cut devices] == 16 && [llength $lines] == 18}]
check "IF nets become the inputs"       [expr {[lsearch -exact $lines "X1 inp tap_inp vss sky130_fd_pr__res_high_po_1p41 l=50"] >= 0}]
check "inner nets lose their prefix"    [expr {[lsearch -glob $lines "X7 tail tap_dp drain_inp vdd sky130_fd_pr__pfet_01v8 *"] >= 0}]
check "clock and output wiring kept"    [expr {[lsearch -glob $lines "X11 bit clk vss vss *"] >= 0 \
                                              && [lsearch -exact $lines "Cw4 bit vss 1.7e-14"] >= 0 \
                                              && [lsearch -exact $lines "Cw5 dp dn 1e-17"] >= 0}]
check "coupling to the IF kept"         [expr {[lsearch -exact $lines "Cw1 inp tap_inp 1.5e-16"] >= 0}]
check "coupling to the TIA to vss"      [expr {[lsearch -exact $lines "Cw2 drain_inp vss 2e-17"] >= 0 \
                                              && [lsearch -exact $lines "Cw3 dp vss 3e-17"] >= 0}]
check "grounded capacitors counted"     [expr {[dict get $cut grounded] == 2}]
check "other blocks left out"           [expr {[lsearch -glob $lines "X1\[2-5\] *"] < 0 \
                                              && [lsearch -glob $lines "Cw0 *"] < 0 \
                                              && [lsearch -glob $lines "Cw6 *"] < 0}]

set extra [lines_of [comparator::cut $flat comparator_held {drain_inp drain_inn}]]
check "inner nets brought out"          [expr {[lindex $extra 0] eq ".subckt comparator_held inp inn dp dn clk bit vdd vss drain_inp drain_inn"}]

set rest [split [comparator::rest $flat] \n]
check "rest keeps the core's ports"     [expr {[lindex $rest 0] eq ".subckt core_rest rfp rfn lop lon dp dn clk ifp ifn bit vdd vss"}]
check "rest holds the other blocks"     [expr {[llength $rest] == 8 && [lsearch -glob $rest "X12 ifp xtia_sum_n *"] >= 0 \
                                              && [lsearch -glob $rest "X1 *"] < 0}]

# ---------------------------------------------------------------------------
# Schematic core
# ---------------------------------------------------------------------------
set lines [lines_of [comparator::cut [file join $cases comparator_schematic.spice]]]
check "schematic flattened and cut"     [expr {[llength $lines] == 10 \
                                              && [lsearch -exact $lines "Xxcomparator_xrip inp tap_inp vss sky130_fd_pr__res_high_po_1p41 l=50"] >= 0}]
check "schematic continuation joined"   [expr {[lsearch -glob $lines "Xxcomparator_xmt tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 *"] >= 0}]
check "schematic TIA left out"          [expr {[lsearch -glob $lines "Xxtia_*"] < 0}]

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
set handle [open $flat r]
set text [read $handle]
close $handle

check "missing netlist fails"           [fails_with {comparator::cut [file join $cases absent.spice]} "*cannot read*"]
check "garbled device line fails"       [fails_with {comparator::cut [file join $cases comparator_garbled.spice]} "*unreadable line*"]
check "core with no comparator fails"   [fails_with {comparator::cut [file join $cases small_core.spice]} "*no comparator device*"]
check "netlist without a core fails"    [fails_with {comparator::cut [file join $cases port_mismatch.spice]} "*nodes for the*"]

write [file join $scratch no_clock.spice] [regsub -all -line {^X.* clk .*$} $text {}]
check "missing clock net fails"         [fails_with {comparator::cut [file join $scratch no_clock.spice]} "*no comparator device on net clk*"]
write [file join $scratch foreign.spice] [string map {".ends core" "XR9 xcomparator_tail xtia_bias_p vss sky130_fd_pr__res_high_po_1p41 l=5\n.ends core"} $text]
check "foreign resistor fails"          [fails_with {comparator::cut [file join $scratch foreign.spice]} "*XR9 joins the comparator to xtia_bias_p*"]
write [file join $scratch clash.spice] [string map {xcomparator_tail xcomparator_bit} $text]
check "inner net named as a port fails" [fails_with {comparator::cut [file join $scratch clash.spice]} "*reads as the port bit*"]
check "absent inner port fails"         [fails_with {comparator::cut $flat comparator_held {hold_p}} "*no inner net hold_p*"]

# ---------------------------------------------------------------------------
# Bench templates
# ---------------------------------------------------------------------------
set speed [comparator::speed_deck $root header.spice [dict get $cut text]]
check "speed template fills"            [string match "*\nX1 inp tap_inp *" $speed]
set threshold [comparator::threshold_deck $root header.spice cells.spice [dict get $cut text] 0.011 0.001]
check "threshold template fills"        [expr {[string match "*alter vcmstep dc = 0.011\n*" $threshold] \
                                              && [string match "*alter vcmstep dc = 0.001\n*" $threshold]}]
write [file join $scratch template.sp] "* title\n.include @header@\n@comparator@\n"
check "unfilled template fails"         [fails_with {comparator::fill [file join $scratch template.sp] {header h.spice}} "*@comparator@ left unfilled*"]

finish comparator
