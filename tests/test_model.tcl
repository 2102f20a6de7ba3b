# ---------------------------------------------------------------------------
# test_model.tcl    known-answer tests of the model's block figures
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib model.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]
set scratch [file join [pwd] build test_model]
file delete -force $scratch
file mkdir $scratch
cd $scratch

proc write {name text} {
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------------------
# Phasors
# ---------------------------------------------------------------------------
lassign [model::divide {3.0 4.0} {1.0 2.0}] real imaginary
check "complex division"           [expr {[near $real 2.2 1e-12] && [near $imaginary -0.4 1e-12]}]
lassign [model::divide {1.0 2.0} {3.0 4.0}] real imaginary
check "complex division reversed"  [expr {[near $real 0.44 1e-12] && [near $imaginary 0.08 1e-12]}]
check "division by zero fails"     [fails_with {model::divide {1.0 0.0} {0.0 0.0}} "*zero phasor*"]

# one-pole response at 10 kHz and 2 MHz with its pole at 20 MHz
proc one_pole {gain pole hz} {
    set ratio [expr {$hz / $pole}]
    set square [expr {1.0 + $ratio * $ratio}]
    return [list [expr {$gain / $square}] [expr {-$gain * $ratio / $square}]]
}
set low  [one_pole 1200.0 20.0e6 10.0e3]
set high [one_pole 1200.0 20.0e6 2.0e6]
check "pole of a one-pole response" [near [model::pole_hz $low $high 10.0e3 2.0e6] 20.0e6 1e3]
set high [one_pole 0.25 40.0e6 2.0e6]
set low  [one_pole 0.25 40.0e6 10.0e3]
check "pole of an attenuator"      [near [model::pole_hz $low $high 10.0e3 2.0e6] 40.0e6 2e3]
check "a leading response fails"   [fails_with {model::pole_hz $high $low 10.0e3 2.0e6} "*leads*"]

# ---------------------------------------------------------------------------
# Conversion run
# ---------------------------------------------------------------------------
# Port at 436 MHz with 40 mV across 80 - j20 ohm, the quad's IF current
# of 280 uA, and an IF tone of 300 mV at 2 MHz with 5 mV of offset, in the
# run's window
set window_s $model::window_s
set settle_s $model::settle_s
set points 4096
set step [expr {$window_s / $points}]
set port_v 0.040
set impedance {80.0 -20.0}
set current_a [expr {$port_v / hypot(80.0, -20.0)}]
set lag [expr {atan2(-20.0, 80.0)}]
set lines [list "time rf current quad if tap_if"]
set count [expr {round(($settle_s + $window_s) / $step)}]
for {set n 0} {$n < $count} {incr n} {
    set t [expr {$n * $step}]
    set rf_phase [expr {2.0 * $pi * $circuit::tone_low_hz * $t}]
    set if_phase [expr {2.0 * $pi * ($circuit::tone_low_hz - $circuit::lo_hz) * $t}]
    lappend lines [format "%.12e %.9e %.9e %.9e %.9e %.9e" $t \
        [expr {$port_v * cos($rf_phase)}] \
        [expr {$current_a * cos($rf_phase - $lag)}] \
        [expr {280.0e-6 * sin($if_phase)}] \
        [expr {0.005 + 0.300 * cos($if_phase)}] \
        [expr {0.075 * cos($if_phase)}]]
}
write conversion.txt [join $lines \n]\n
set figures [model::conversion_figures [measure::read_table conversion.txt]]
check "port resistance"            [near [dict get $figures port_real_ohm] 80.0 1e-3]
check "port reactance and its sign" [near [dict get $figures port_imag_ohm] -20.0 1e-3]
check "quad transconductance"      [near [dict get $figures quad_siemens] 7.0e-3 1e-9]
check "IF of the stopped run"      [near [dict get $figures stopped_if_v] 0.300 1e-6]
check "tap tone"                   [near [dict get $figures tap_v] 0.075 1e-6]
check "TIA offset"                 [near [dict get $figures tia_offset_v] 0.005 1e-6]
set handle [open conversion.txt]
set rows [split [string trim [read $handle]] \n]
close $handle
write no_quad.txt [join [lmap row $rows {join [lreplace $row 3 3] " "}] \n]\n
check "a run without the quad's current fails" \
    [fails_with {model::conversion_figures [measure::read_table no_quad.txt]} "*"]

# Shaping run: 1200 ohm with its pole at 20 MHz, and a network of 0.25
# with its pole at 40 MHz
set tia_low   [one_pole 1200.0 20.0e6 10.0e3]
set tia_high  [one_pole 1200.0 20.0e6 2.0e6]
set net_low   [one_pole 0.25 40.0e6 10.0e3]
set net_high  [one_pole 0.25 40.0e6 2.0e6]
set lines {}
foreach index {0 1} tia [list $tia_low $tia_high] network [list $net_low $net_high] {
    lappend lines "tia_real_$index = [lindex $tia 0]" "tia_imag_$index = [lindex $tia 1]" \
        "network_real_$index = [lindex $network 0]" "network_imag_$index = [lindex $network 1]"
}
write shaping.log [join $lines \n]\n
set figures [model::shaping_figures shaping.log]
check "TIA transimpedance on its plateau" [near [dict get $figures tia_ohm] 1200.0 0.01]
check "TIA pole"                   [near [dict get $figures tia_pole_hz] 20.0e6 1e3]
check "network pole"               [near [dict get $figures network_pole_hz] 40.0e6 2e3]
check "network attenuation"        [near [dict get $figures attenuation] 0.25 1e-4]
write short_shaping.log [join [lrange $lines 0 5] \n]\n
check "a shaping run without its second line fails" \
    [fails_with {model::shaping_figures short_shaping.log} "*missing*"]

# ---------------------------------------------------------------------------
# Tables for the model
# ---------------------------------------------------------------------------
set lines [list " v-sweep level_v"]
for {set code 0} {$code < 256} {incr code} {
    lappend lines "$code [expr {(2.0 * $code - 255.0) / 256.0}]"
}
write levels.txt [join $lines \n]\n
set levels [model::write_dac_levels levels.txt model_levels.txt]
check "256 DAC levels"             [expr {[llength $levels] == 256}]
write short_levels.txt [join [lrange $lines 0 100] \n]\n
check "short level table fails"    [fails_with {model::write_dac_levels short_levels.txt out.txt} "*not 256*"]

# Thresholds falling with the code at 1 V full scale, code 0 first
set lines [list "code dither_v threshold_v case"]
for {set code 0} {$code < 256} {incr code 17} {
    lappend lines "$code 0 [expr {(255.0 - 2.0 * $code) / 256.0 + 0.01}] cm_high"
}
write thresholds.txt [join $lines \n]\n
check "full scale from the end codes" \
    [near [model::write_threshold_table thresholds.txt model_thresholds.txt] 1.0 1e-9]
write reversed.txt [join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] \n]\n
check "full scale in either order"  \
    [near [model::write_threshold_table reversed.txt model_reversed.txt] 1.0 1e-9]
write garbled.txt [join [lreplace $lines 5 5 "68 0 many cm_high"] \n]\n
check "garbled threshold fails"    [fails_with {model::write_threshold_table garbled.txt out.txt} "*unreadable*"]
write short.txt [join [lrange $lines 0 10] \n]\n
check "short threshold table fails" [fails_with {model::write_threshold_table short.txt out.txt} "*not 16*"]
check "missing table fails"        [fails_with {model::write_threshold_table nothing.txt out.txt} "*"]

# ---------------------------------------------------------------------------
# Noise over the integration window
# ---------------------------------------------------------------------------
# A white output current of 1 pA/rtHz through 1 mS to 10 THz, windowed
# over 1 ns, gives 1 pA / sqrt(2 ns) at the output and 22.4 uV at the IF.
set lines [list " frequency onoise_spectrum inoise_spectrum"]
for {set decade 0.0} {$decade <= 8.0} {set decade [expr {$decade + 0.0125}]} {
    set hz [expr {1.0e5 * pow(10.0, $decade)}]
    lappend lines [format "%.10e %.10e %.10e" $hz 1.0e-12 1.0e-9]
}
write white.txt [join $lines \n]\n
set expected [expr {1.0e-12 / sqrt(2.0 * 1.0e-9) / 1.0e-3}]
check "white noise over the window" [near [model::noise_volts white.txt 1.0e-9] $expected [expr {0.02 * $expected}]]
check "twice the window, 3 dB less" [near [model::noise_volts white.txt 2.0e-9] [expr {$expected / sqrt(2.0)}] [expr {0.02 * $expected}]]
write sparse.txt [join [lrange $lines 0 4] \n]\n
check "too few noise points fail"  [fails_with {model::noise_volts sparse.txt 1.0e-9} "*too few*"]

# ---------------------------------------------------------------------------
# Dither headroom
# ---------------------------------------------------------------------------
# Thresholds from +0.51 V at code 0 to -0.49 V at code 255, a 200 mV tone
# with the TIA's pole at 20 MHz, and 3 mV of TIA offset
set lines {}
for {set code 0} {$code < 256} {incr code 17} {
    lappend lines "$code [expr {0.51 - $code / 255.0}]"
}
write headroom_table.txt [join $lines \n]\n
set front [dict create stopped_if_v 0.200 tia_pole_hz 20.0e6 tia_offset_v -0.003]
set ratio [expr {sqrt((1.0 + 0.01) / (1.0 + 0.015625))}]
set expected [expr {0.95 * 0.5 - 0.2 * (1.0 + $ratio) - 0.01 - 0.003}]
set figures [model::headroom $front headroom_table.txt]
check "headroom margin"            [near [dict get $figures margin_v] $expected 1e-9]
check "two-tone peak"              [near [dict get $figures peak_v] [expr {0.2 * (1.0 + $ratio)}] 1e-9]
check "thresholds' centre"         [near [dict get $figures centre_v] 0.01 1e-9]
set lines {}
for {set code 0} {$code < 256} {incr code 17} {
    lappend lines "$code [expr {0.49 - $code / 255.0}]"
}
write headroom_low.txt [join $lines \n]\n
dict set front tia_offset_v 0.003
check "centre and offset of either sign" \
    [near [dict get [model::headroom $front headroom_low.txt] margin_v] $expected 1e-9]
write headroom_short.txt [join [lrange $lines 0 14] \n]\n
check "a table without code 255 fails" [fails_with {model::headroom $front headroom_short.txt} "*code 0 or 255*"]
write headroom_garbled.txt [join [lreplace $lines 3 3 "51 none"] \n]\n
check "a garbled table fails"      [fails_with {model::headroom $front headroom_garbled.txt} "*unreadable*"]

finish model
