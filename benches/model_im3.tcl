# ---------------------------------------------------------------------------
# model_im3.tcl    host reading of the full record against the model's IF
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib comparator.tcl]
source [file join $root lib model.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}} message]} {
    puts stderr "model_im3: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner  $env(SIGNOFF_CORNER)
# The nominal run has no seed.
set sample  0
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set sample $env(SIGNOFF_SEED)
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The sample clock sits 2.7 ppm low, 91.8 bins of the full record, and the
# RF tones are moved off their nominal frequencies, so that no line falls
# on the record's bin grid.
set tone_dbm      -20.0
set iip3_dbm      2.0
set record_length 34000000
set clock_hz      [expr {17.0e6 * (1.0 - 2.7e-6)}]
set tone_low_hz   [expr {$circuit::tone_low_hz + 1370.0}]
set tone_high_hz  [expr {$circuit::tone_high_hz - 2110.0}]

# The phase sets, noise levels and top gain run at the corner with the
# smallest dither range.
set extra_corner  ss_cold
set phase_sets    {2 3 4}
set noise_levels  {0 0.3}
set top_gain_db   20.0

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
cd $dir
if {[catch {
    set parameters [model::block_runs $root $header $netlist $vdd $tone_dbm]
    set program [model::build $root $record_length]
} message]} {
    puts stderr "model_im3: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Records and host readings
# ---------------------------------------------------------------------------
set common [concat [model::plusargs $parameters] [list \
    +power_dbm=$tone_dbm +iip3_dbm=$iip3_dbm +clock_hz=$clock_hz \
    +tone_low_hz=$tone_low_hz +tone_high_hz=$tone_high_hz +noise_seed=[expr {100 + $sample}]]]

# Error of one record: the bit reading less the analog one, and both
proc record_error {name arguments {analog {}}} {
    global root program
    set printed [model::record $program $name $arguments]
    set bits [model::estimate $root $name.bits]
    if {$analog eq {}} {
        set analog [model::estimate $root $name.analog]
    }
    return [list [expr {[dict get $bits im3_dbc] - [dict get $analog im3_dbc]}] $bits $analog $printed]
}

if {[catch {
    lassign [record_error main [concat $common +phase_seed=1]] error bits analog printed

    # tone over the dither's full scale, model against transistors, in the
    # IF input's plane
    set transistor_ratio [expr {[dict get $parameters tap_v] / [dict get $parameters attenuation] \
                                / [dict get $parameters full_scale_v]}]
    set model_ratio [dict get $printed model_tone_over_full_scale]
    set plane_error [expr {100.0 * ($model_ratio / $transistor_ratio - 1.0)}]

    set extras [dict create]
    if {$corner eq $extra_corner} {
        foreach set $phase_sets {
            dict set extras phase_$set [lindex [record_error phase_$set [concat $common +phase_seed=$set]] 0]
        }
        foreach level $noise_levels {
            set label [string map {. p} $level]
            dict set extras noise_$label [lindex [record_error noise_$label \
                [concat $common +phase_seed=1 +noise_lsb=$level] $analog] 0]
        }
        dict set extras gain_top [lindex [record_error gain_top \
            [concat $common +phase_seed=1 +gain_db=$top_gain_db]] 0]
    }
} message]} {
    puts stderr "model_im3: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "error_db = %.3f"                         [expr {abs($error)}]]
puts [format "signed_error_db = %.3f"                  $error]
puts [format "host_im3_dbc = %.3f"                     [dict get $bits im3_dbc]]
puts [format "analog_im3_dbc = %.3f"                   [dict get $analog im3_dbc]]
puts [format "host_tone_over_full_scale = %.4f"        [dict get $bits tone_low]]
puts [format "tone_over_full_scale_error_percent = %.2f" $plane_error]
puts [format "model_tone_over_full_scale = %.4f"       $model_ratio]
puts [format "transistor_tone_over_full_scale = %.4f"  $transistor_ratio]
puts [format "model_noise_lsb = %.4f"                  [dict get $printed model_noise_lsb]]
puts [format "model_gain_db = %.3f"                    [dict get $printed model_gain_db]]
puts [format "full_scale_v = %.4f"                     [dict get $parameters full_scale_v]]
puts [format "tia_offset_mv = %.3f"                    [expr {1e3 * [dict get $parameters tia_offset_v]}]]
puts [format "integration_ns = %.3f"                   [expr {1e9 * [dict get $parameters integration_s]}]]
if {[dict size $extras]} {
    set worst_phase 0.0
    dict for {name value} $extras {
        puts [format "error_${name}_db = %.3f" $value]
    }
    foreach set $phase_sets {
        set worst_phase [expr {max($worst_phase, abs([dict get $extras phase_$set]))}]
    }
    set worst_noise 0.0
    foreach level $noise_levels {
        set worst_noise [expr {max($worst_noise, abs([dict get $extras noise_[string map {. p} $level]]))}]
    }
    puts [format "phase_error_db = %.3f"    [expr {max($worst_phase, abs($error))}]]
    puts [format "noise_error_db = %.3f"    $worst_noise]
    puts [format "gain_top_error_db = %.3f" [expr {abs([dict get $extras gain_top])}]]
}
dict for {name time} [dict get $parameters seconds] {
    puts [format "simulation_${name}_s = %.1f" $time]
}
