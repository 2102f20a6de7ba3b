# ---------------------------------------------------------------------------
# model_gain.tcl    model conversion gain against the transistor chain
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib model.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "model_gain: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "model_gain: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Level
# ---------------------------------------------------------------------------
set tone_dbm -25.0

# ---------------------------------------------------------------------------
# Block runs of the analog front and the transistor chain, side by side
# ---------------------------------------------------------------------------
# The model's parameters come from the quad's conversion run and the TIA's
# current-driven run alone; the clocked chain is only the reference.
if {[catch {
    set top [bench::top_level [file join $root cells bhavi.spice]]
    set supplied [join [list ".include $header" ".include $netlist" $top] \n]
    set decks [model::front_decks $root $header $netlist $vdd $tone_dbm]
    dict set decks chain [model::chain_deck $supplied $vdd $tone_dbm]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

cd $dir
if {[catch {
    circuit::build_logic $root
    set seconds [bench::run_ngspice_parallel $decks]
    set parameters [model::front_parameters]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Model and transistor tones
# ---------------------------------------------------------------------------
# Both sides are driven from the same source EMF, so the IF tone of each
# over that EMF holds the port divider as well as the conversion.
if {[catch {
    set program [model::build $root 0 model/gain.cpp gain channel_front]
    set printed [model::record $program gain [concat [model::front_plusargs $parameters] +power_dbm=$tone_dbm]]
    foreach name {model_gain_db model_if_mv model_port_mv model_source_mv} {
        if {![dict exists $printed $name]} {
            error "the model printed no $name"
        }
    }
    set model_if_v     [expr {1e-3 * [dict get $printed model_if_mv]}]
    set model_port_v   [expr {1e-3 * [dict get $printed model_port_mv]}]
    set source_v       [circuit::tone_volts $tone_dbm]
    if {abs(1e-3 * [dict get $printed model_source_mv] / $source_v - 1.0) > 1e-6} {
        error "the model's source EMF differs from the bench's"
    }

    set window_s $model::window_s
    set table [measure::read_table chain.txt]
    set rf_record [measure::window $table rf $model::settle_s $window_s]
    set if_record [measure::window $table if $model::settle_s $window_s]
    set port_v [measure::amplitude $rf_record [expr {round($circuit::tone_low_hz * $window_s)}]]
    set if_v [measure::amplitude $if_record [expr {round(($circuit::tone_low_hz - $circuit::lo_hz) * $window_s)}]]

    set model_source_db      [measure::gain_db $model_if_v $source_v]
    set transistor_source_db [measure::gain_db $if_v $source_v]
    set error [expr {$model_source_db - $transistor_source_db}]
} message]} {
    puts stderr "model_gain: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "error_db = %.3f"                   [expr {abs($error)}]]
puts [format "signed_error_db = %.3f"            $error]
puts [format "model_source_gain_db = %.3f"       $model_source_db]
puts [format "transistor_source_gain_db = %.3f"  $transistor_source_db]
puts [format "model_gain_db = %.3f"              [dict get $printed model_gain_db]]
puts [format "transistor_gain_db = %.3f"         [measure::gain_db $if_v $port_v]]
puts [format "port_error_db = %.3f"              [measure::gain_db $model_port_v $port_v]]
puts [format "port_real_ohm = %.2f"              [dict get $parameters port_real_ohm]]
puts [format "port_imag_ohm = %.2f"              [dict get $parameters port_imag_ohm]]
puts [format "quad_ms = %.4f"                    [expr {1e3 * [dict get $parameters quad_siemens]}]]
puts [format "tia_ohm = %.2f"                    [dict get $parameters tia_ohm]]
puts [format "tia_pole_mhz = %.2f"               [expr {1e-6 * [dict get $parameters tia_pole_hz]}]]
puts [format "network_pole_mhz = %.2f"           [expr {1e-6 * [dict get $parameters network_pole_hz]}]]
puts [format "network_attenuation = %.4f"        [dict get $parameters attenuation]]
puts [format "stopped_gain_db = %.3f"            [measure::gain_db [dict get $parameters stopped_if_v] [dict get $parameters port_v]]]
dict for {name time} $seconds {
    puts [format "simulation_${name}_s = %.1f" $time]
}
