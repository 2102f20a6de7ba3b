# ---------------------------------------------------------------------------
# model_gain.tcl    model conversion gain against the transistor chain
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib comparator.tcl]
source [file join $root lib model.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "model_gain: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Level and record
# ---------------------------------------------------------------------------
set tone_dbm      -25.0
set record_length 65536

# ---------------------------------------------------------------------------
# Block runs and the transistor chain, side by side
# ---------------------------------------------------------------------------
if {[catch {
    set top [bench::top_level [file join $root cells bhavi.spice]]
    set supplied [join [list ".include $header" ".include $netlist" $top] \n]
    set chain [model::chain_deck $supplied $vdd $tone_dbm]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

cd $dir
if {[catch {
    circuit::build_logic $root
    set parameters [model::block_runs $root $header $netlist $vdd $tone_dbm [dict create chain $chain]]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Model and transistor gains
# ---------------------------------------------------------------------------
if {[catch {
    set program [model::build $root $record_length]
    set printed [model::record $program gain [concat [model::plusargs $parameters] +power_dbm=$tone_dbm]]
    if {![dict exists $printed model_gain_db]} {
        error "the model printed no model_gain_db"
    }
    set model_db [dict get $printed model_gain_db]

    set window_s $model::window_s
    set table [measure::read_table chain.txt]
    set rf_record [measure::window $table rf $model::settle_s $window_s]
    set if_record [measure::window $table if $model::settle_s $window_s]
    set port_v [measure::amplitude $rf_record [expr {round($circuit::tone_low_hz * $window_s)}]]
    set if_v [measure::amplitude $if_record [expr {round(($circuit::tone_low_hz - $circuit::lo_hz) * $window_s)}]]
    set chain_db [measure::gain_db $if_v $port_v]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "error_db = %.3f"              [expr {abs($model_db - $chain_db)}]]
puts [format "signed_error_db = %.3f"       [expr {$model_db - $chain_db}]]
puts [format "model_gain_db = %.3f"         $model_db]
puts [format "transistor_gain_db = %.3f"    $chain_db]
puts [format "port_real_ohm = %.2f"         [dict get $parameters port_real_ohm]]
puts [format "port_imag_ohm = %.2f"         [dict get $parameters port_imag_ohm]]
puts [format "conversion_gain = %.4f"       [dict get $parameters conversion_gain]]
puts [format "tia_pole_mhz = %.2f"          [expr {1e-6 * [dict get $parameters tia_pole_hz]}]]
puts [format "network_pole_mhz = %.2f"      [expr {1e-6 * [dict get $parameters network_pole_hz]}]]
puts [format "network_attenuation = %.4f"   [dict get $parameters attenuation]]
dict for {name time} [dict get $parameters seconds] {
    puts [format "simulation_${name}_s = %.1f" $time]
}
