# ---------------------------------------------------------------------------
# test_measure.tcl    known-answer tests of the measurement code
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]

# ---------------------------------------------------------------------------
# Coherent DFT
# ---------------------------------------------------------------------------
set samples {}
for {set n 0} {$n < 256} {incr n} {
    lappend samples [expr {0.1 + 0.3 * cos(2 * $pi * 4 * $n / 256 + 0.5) + 0.02 * sin(2 * $pi * 12 * $n / 256)}]
}
lassign [measure::dft_bin $samples 4] amplitude phase
check "dft amplitude of bin 4"     [near $amplitude 0.3 1e-9]
check "dft phase of bin 4"         [near $phase 0.5 1e-9]
check "dft direct level"           [near [measure::amplitude $samples 0] 0.1 1e-9]
check "dft sine of bin 12"         [near [measure::amplitude $samples 12] 0.02 1e-9]
check "dft empty bin"              [near [measure::amplitude $samples 5] 0.0 1e-9]

# ---------------------------------------------------------------------------
# Gain and IIP3
# ---------------------------------------------------------------------------
check "gain of two"                [near [measure::gain_db 2.0 1.0] 6.0206 1e-3]
check "gain below one is negative" [near [measure::gain_db 1.0 2.0] -6.0206 1e-3]
check "iip3 worse lower product"   [near [measure::iip3_dbm -25 1.0 1.0 0.01 0.001] -5.0 1e-9]
check "iip3 worse upper product"   [near [measure::iip3_dbm -25 1.0 1.0 0.001 0.01] -5.0 1e-9]
check "iip3 neighbouring tone"     [near [measure::iip3_dbm -25 2.0 1.0 0.01 0.01] -5.0 1e-9]

set levels_dbm {-20 -15 -10 -5}
check "p1db between levels"        [near [measure::p1db_dbm $levels_dbm {16.0 15.8 15.2 14.0}] -9.16667 1e-4]
check "p1db at a level"            [near [measure::p1db_dbm $levels_dbm {16.0 15.0 14.0 13.0}] -15.0 1e-9]
check "p1db not reached fails"     [fails_with {measure::p1db_dbm $levels_dbm {16.0 15.9 15.8 15.7}} "*less than 1 dB*"]

# ---------------------------------------------------------------------------
# Records and crossings
# ---------------------------------------------------------------------------
set times {}
set wave {}
for {set n 0} {$n <= 400} {incr n} {
    set t [expr {$n * 1e-9}]
    lappend times $t
    lappend wave [expr {sin(2 * $pi * 10e6 * $t)}]
}
set table [dict create time $times wave $wave]
set rises [measure::crossings $table wave 0.5 rise]
set falls [measure::crossings $table wave 0.5 fall]
check "rising crossings counted"   [expr {[llength $rises] == 4}]
check "first rising crossing"      [near [lindex $rises 0] [expr {1.0 / 12 / 10e6}] 0.2e-9]
check "first falling crossing"     [near [lindex $falls 0] [expr {5.0 / 12 / 10e6}] 0.2e-9]
check "value between samples"      [near [measure::value_at $table wave 25.5e-9] 1.0 1e-3]
check "window length"              [expr {[llength [measure::window $table wave 100e-9 200e-9]] == 200}]
check "window outside the record"  [fails_with {measure::window $table wave 300e-9 200e-9} "*outside the record*"]

# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------
set levels {}
for {set code 0} {$code < 256} {incr code} {
    lappend levels [expr {$code < 128 ? $code * 0.01 : $code * 0.01 + 0.005}]
}
set steps [measure::dnl $levels]
check "dnl at the major carry"     [near [lindex $steps 127] 0.498 0.002]
check "dnl away from the carry"    [near [lindex $steps 10] -0.002 0.001]
# Steps of -0.3 LSB into code 10 and +0.2 LSB into code 200, then swapped
proc stepped_levels {low high} {
    set result {}
    for {set code 0} {$code < 256} {incr code} {
        set level [expr {$code * 0.01}]
        if {$code >= 10} {
            set level [expr {$level + $low}]
        }
        if {$code >= 200} {
            set level [expr {$level + $high}]
        }
        lappend result $level
    }
    return $result
}
set first_worse [stepped_levels -0.003 0.002]
set last_worse  [stepped_levels -0.002 0.003]
check "worst dnl, lower code worse" [expr {[lindex [measure::worst_dnl $first_worse] 1] == 10}]
check "worst dnl, upper code worse" [expr {[lindex [measure::worst_dnl $last_worse] 1] == 200}]
check "worst dnl keeps its sign"    [expr {[lindex [measure::worst_dnl $first_worse] 0] < 0}]

# ---------------------------------------------------------------------------
# Dither sequence
# ---------------------------------------------------------------------------
# Reference register kept as a list of bits, oldest first
proc reference_codes {seed count} {
    set bits {}
    for {set i 30} {$i >= 0} {incr i -1} {
        lappend bits [expr {($seed >> $i) & 1}]
    }
    set codes {}
    for {set sample 0} {$sample < $count} {incr sample} {
        set code 0
        foreach bit [lrange $bits 23 30] {
            set code [expr {($code << 1) | $bit}]
        }
        lappend codes $code
        for {set step 0} {$step < 8} {incr step} {
            set feedback [expr {[lindex $bits 0] ^ [lindex $bits 3]}]
            set bits [concat [lrange $bits 1 end] $feedback]
        }
    }
    return $codes
}
check "lfsr against a bit-list register" \
    [expr {[measure::lfsr_codes 0x2A5AC3E1 200 8] eq [reference_codes 0x2A5AC3E1 200]}]
check "lfsr from seed one"         [expr {[lrange [measure::lfsr_codes 1 4 8] 0 3] eq {1 0 0 0}}]
check "lfsr rejects a zero seed"   [fails_with {measure::lfsr_codes 0 4 8} "*all-zero*"]

# ---------------------------------------------------------------------------
# Sampler decisions
# ---------------------------------------------------------------------------
proc decisions_for {codes flip_bit shift_level invert} {
    set result {}
    set index 0
    foreach code $codes {
        set dither [expr {0.002 * ($code - 127.5)}]
        if {$index == $shift_level} {
            set dither [expr {$dither + 0.0015}]
        }
        set if_v [expr {0.1 * sin($index)}]
        set bit [expr {$if_v + $dither > 0 ? 1 : 0}]
        if {$index == $flip_bit} {
            set bit [expr {1 - $bit}]
        }
        if {$invert} {
            set bit [expr {1 - $bit}]
        }
        lappend result [dict create if_v $if_v dither_v $dither code $code bit $bit]
        incr index
    }
    return $result
}
set codes [measure::lfsr_codes 0x2A5AC3E1 51 8]
set clean [measure::sampler_errors [decisions_for $codes -1 -1 0] 0.0005]
check "sampler, clean run"         [expr {[dict get $clean total] == 0}]
check "sampler, lsb from the fit"  [near [dict get $clean lsb_v] 0.002 1e-9]
set flipped [measure::sampler_errors [decisions_for $codes 7 -1 0] 0.0005]
check "sampler, one wrong bit"     [expr {[dict get $flipped bits] == 1}]
set shifted [measure::sampler_errors [decisions_for $codes -1 9 0] 0.0005]
check "sampler, one wrong level"   [expr {[dict get $shifted levels] == 1}]
set inverted [measure::sampler_errors [decisions_for $codes -1 -1 1] 0.0005]
check "sampler, swapped sign"      [expr {[dict get $inverted bits] >= 45}]

# Decisions of a comparator whose threshold sits at offset_v, both signs
proc offset_decisions {codes offset_v} {
    set result {}
    set index 0
    foreach code $codes {
        set dither [expr {0.002 * ($code - 127.5)}]
        set if_v [expr {0.1 * sin($index)}]
        lappend result [dict create if_v $if_v dither_v $dither code $code \
            bit [expr {$if_v + $dither > $offset_v ? 1 : 0}]]
        incr index
    }
    return $result
}
proc shifted_by {decisions threshold} {
    set result {}
    foreach decision $decisions {
        dict set decision if_v [expr {[dict get $decision if_v] - $threshold}]
        lappend result $decision
    }
    return $result
}
set high_offset [offset_decisions $codes 0.012]
set low_offset  [offset_decisions $codes -0.012]
set high_threshold [measure::decision_threshold $high_offset]
set low_threshold  [measure::decision_threshold $low_offset]
check "threshold, positive offset"  [expr {$high_threshold > 0.006 && $high_threshold < 0.018}]
check "threshold, negative offset"  [expr {$low_threshold < -0.006 && $low_threshold > -0.018}]
check "threshold, none about zero"  [expr {abs([measure::decision_threshold [decisions_for $codes -1 -1 0]]) < 0.006}]
check "offset run clean once fit"   [expr {[dict get [measure::sampler_errors [shifted_by $high_offset $high_threshold] 0.0005] bits] == 0}]
check "offset run fails unfit"      [expr {[dict get [measure::sampler_errors $high_offset 0.0005] bits] >= 1}]
set one_wrong [offset_decisions $codes 0.012]
set flipped_decision [lindex $one_wrong 7]
dict set flipped_decision bit [expr {1 - [dict get $flipped_decision bit]}]
lset one_wrong 7 $flipped_decision
check "fit keeps a wrong bit"       [expr {[dict get [measure::sampler_errors [shifted_by $one_wrong [measure::decision_threshold $one_wrong]] 0.0005] bits] == 1}]
set inverted_decisions [decisions_for $codes -1 -1 1]
check "fit keeps a swapped sign"    [expr {[dict get [measure::sampler_errors [shifted_by $inverted_decisions [measure::decision_threshold $inverted_decisions]] 0.0005] bits] >= 20}]
set stuck [list [dict create if_v 0.01 dither_v 0.0 code 1 bit 1] [dict create if_v -0.01 dither_v 0.0 code 2 bit 1]]
check "stuck decisions fail"        [fails_with {measure::decision_threshold $stuck} "*no threshold*"]
set guarded [list [dict create if_v 0.0004 dither_v -0.0001 code 1 bit 0] \
                  [dict create if_v 0.0 dither_v 0.002 code 2 bit 1] \
                  [dict create if_v 0.0 dither_v 0.004 code 3 bit 1]]
check "sampler, guard band"        [expr {[dict get [measure::sampler_errors $guarded 0.0005] bits] == 0}]

# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------
set cases [file join $root tests cases]
check "missing file fails"         [fails_with {measure::read_table [file join $cases absent.txt]} "*does not exist*"]
check "garbled number fails"       [fails_with {measure::read_table [file join $cases garbled_levels.txt]} "*not a number*"]
check "missing header fails"       [fails_with {measure::read_table [file join $cases headerless_levels.txt]} "*no header*"]
set status [catch {exec tclsh [file join $root lib measure.tcl] dnl [file join $cases short_levels.txt]} message]
check "short level file exits non-zero" [expr {$status != 0 && [string match "*not 256*" $message]}]
set status [catch {exec tclsh [file join $root lib measure.tcl] dnl [file join $cases absent.txt]} message]
check "missing level file exits non-zero" [expr {$status != 0 && [string match "*does not exist*" $message]}]

finish measure
