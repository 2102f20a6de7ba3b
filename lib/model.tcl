# ---------------------------------------------------------------------------
# model.tcl    block runs, parameters and records of the channel model
# ---------------------------------------------------------------------------

namespace eval model {
    # -----------------------------------------------------------------------
    # Block runs
    # -----------------------------------------------------------------------
    # The quad and TIA settle well inside 0.15 us; port, quad current and
    # IF agree with a 0.3 us settle within 0.01%.
    variable settle_s        0.15e-6
    variable window_s        0.5e-6
    variable points          4096
    variable low_hz          10.0e3
    variable shaping_hz      2.0e6
    # drains held at half the latch NMOS threshold for the noise density
    variable hold_v          0.2
    variable trigger_v       0.4

    # -----------------------------------------------------------------------
    # Model sources
    # -----------------------------------------------------------------------
    variable sources {
        model/channel_arguments.sv
        model/channel_port.sv
        model/channel_conversion.sv
        model/channel_third_order.sv
        model/channel_shaping.sv
        model/channel_if.sv
        model/dither_levels.sv
        model/comparator_noise.sv
        model/comparator_decision.sv
        model/channel_front.sv
        model/channel.sv
        rtl/dither_lfsr.sv
        rtl/selftest.sv
    }
}

# ---------------------------------------------------------------------------
# Deck text from the block benches
# ---------------------------------------------------------------------------
# Each pair is an exact line and its replacement; a line that is not
# found exactly once is an error, so a changed bench cannot be read wrong.
proc model::rewrite {text pairs} {
    set lines [split $text \n]
    foreach {old new} $pairs {
        set found [lsearch -all -exact $lines $old]
        if {[llength $found] != 1} {
            error "expected one line \"$old\", found [llength $found]"
        }
        set lines [lreplace $lines $found $found {*}$new]
    }
    return [join $lines \n]
}

proc model::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines from the one starting with the first pattern up to, not including,
# the one starting with the second
proc model::cut {text first second} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^[string map {* \\*} $first]"]
    set end   [lsearch -regexp $lines "^[string map {* \\*} $second]"]
    if {$start < 0 || $end <= $start} {
        error "no lines from \"$first\" to \"$second\""
    }
    return [join [lreplace $lines $start [expr {$end - 1}]] \n]
}

# ---------------------------------------------------------------------------
# Block decks
# ---------------------------------------------------------------------------
# The core with a meter in each lead from the quad to the TIA: every
# device joining a baseband net to the TIA's summing node (its input
# resistor, and the wiring between them) moves to a new TIA input net, and
# a zero-volt source joins the two. Inner nets take the extraction's names
# for the schematic core too, so both are spliced alike. Extra ports
# expose nets to the bench.
proc model::metered_core {netlist name {extra {}}} {
    set lines [netlist::logical_lines [netlist::load $netlist]]
    set header [lindex [netlist::subcircuit $lines core] 0]
    set body [netlist::flatten $lines core]
    set nodes [netlist::nodes $header $body]
    foreach net [concat {bbp bbn xtia_sum_p xtia_sum_n} $extra] {
        if {$net ni {tia_input_p tia_input_n} && [lsearch -exact $nodes $net] < 0} {
            error "net $net not found in the core"
        }
    }
    foreach {baseband sum input} {bbp xtia_sum_p tia_input_p bbn xtia_sum_n tia_input_n} {
        if {[lsearch -exact $nodes $input] >= 0} {
            error "net $input already exists in the core"
        }
        lassign [netlist::split_between $body $baseband $sum $input] body kinds
        if {[llength [lsearch -all -exact $kinds resistor]] != 1} {
            error "expected one resistor from $baseband to $sum, found: $kinds"
        }
    }
    regsub -nocase {^(\s*\.subckt\s+)core\M} $header "\\1$name" header
    return [join [list "$header $extra" {*}$body \
        "VQUADP bbp tia_input_p 0" \
        "VQUADN bbn tia_input_n 0" \
        ".ends $name"] \n]
}

# The quad in its surroundings, driven by the LO buffer and loaded by the
# TIA and the stopped comparator's network, with one tone at the port; the
# port current flows through VMETER and the quad's output current through
# the metered core's leads
proc model::conversion_deck {header netlist root vdd dbm} {
    variable settle_s
    variable window_s
    variable points
    set top [bench::top_level [file join $root cells bhavi.spice]]
    if {[regsub -line -nocase {^(\s*XCORE\s.*\s)core\s*$} $top {\1core_metered} top] != 1} {
        error "no XCORE line ending in core in the top level"
    }
    set meter_p v.xa.xcore.vquadp
    set meter_n v.xa.xcore.vquadn
    set vectors [list \
        rf      "v(rfp) - v(rfn)" \
        current "i(VMETER)" \
        quad    "i($meter_p) - i($meter_n)" \
        if      "v(ifp) - v(ifn)" \
        tap_if  "v(xa.xcore.xcomparator_tap_inp) - v(xa.xcore.xcomparator_tap_inn)"]
    set saves "rfp rfn ifp ifn xa.xcore.xcomparator_tap_inp xa.xcore.xcomparator_tap_inn vmeter#branch $meter_p#branch $meter_n#branch"
    return [join [list \
        "* conversion.sp    quad with its TIA load, one tone at $dbm dBm" \
        ".include $header" ".include $netlist" \
        [metered_core $netlist core_metered] $top \
        [circuit::sources $vdd $dbm [list $circuit::tone_low_hz]] \
        [circuit::stopped_sampler] [circuit::instance] \
        [circuit::run_and_write $points conversion.txt $saves $vectors $settle_s $window_s]] \n]
}

# The whole chain clocked through the controller, one tone at the port
proc model::chain_deck {supplied vdd dbm} {
    variable settle_s
    variable window_s
    variable points
    set vectors [list rf "v(rfp) - v(rfn)" if "v(ifp) - v(ifn)"]
    return [join [list \
        "* chain.sp    whole circuit clocked, one tone at $dbm dBm" \
        $supplied \
        [circuit::sources $vdd $dbm [list $circuit::tone_low_hz]] \
        [circuit::clocked_sampler $vdd] [circuit::instance] \
        [circuit::run_and_write $points chain.txt "rfp rfn ifp ifn" $vectors $settle_s $window_s]] \n]
}

# IF shaping: current into the TIA's inputs with the quad in one LO phase
# and the RF port open, read at the IF and at the comparator's taps. The
# port is left open because its DC blocks would shape the response. The
# test current enters on the TIA's side of the meters, and the current
# that the quad's side takes back is read through them, so the
# transimpedance is the IF over the current that the TIA itself takes.
proc model::shaping_deck {header netlist vdd frequencies} {
    set probed [metered_core $netlist core_probed \
        {tia_input_p tia_input_n xcomparator_tap_inp xcomparator_tap_inn}]

    set runs {}
    set index 0
    foreach hz $frequencies {
        lappend runs "ac lin 1 $hz $hz" \
            "let into_tia = 1 + i(v.xcore.vquadp) - i(v.xcore.vquadn)" \
            "let tia = (v(ifp) - v(ifn)) / into_tia" \
            "let network = (v(tap_p) - v(tap_n)) / (v(ifp) - v(ifn))" \
            "let tia_real_$index = real(tia)" \
            "let tia_imag_$index = imag(tia)" \
            "let network_real_$index = real(network)" \
            "let network_imag_$index = imag(network)" \
            "print tia_real_$index tia_imag_$index network_real_$index network_imag_$index" \
            "destroy"
        incr index
    }
    set runs [join $runs \n]
    set third [expr {$vdd / 3.0}]
    return [subst -nocommands {* shaping.sp    TIA and comparator network at the IF lines
.include $header
.include $netlist

$probed

VDD     vdd       0         $vdd
* quad held in one LO phase, RF port open
VLOP    lop       0         $vdd
VLON    lon       0         0
RRFP    rfp       0         1G
RRFN    rfn       0         1G
* sampler clock held low, dither inputs at vdd/3 through the DAC's 3 kohm
VCLK    clk       0         0
VDITHER dither    0         $third
RDP     dither    dp        3k
RDN     dither    dn        3k
* differential test current into the TIA's inputs, 1 A from side to side
IBBP    0         tia_p     dc 0 ac 0.5
IBBN    tia_n     0         dc 0 ac 0.5
XCORE   rfp rfn lop lon dp dn clk ifp ifn bit vdd 0 tia_p tia_n tap_p tap_n core_probed
* With no DC current through Rin or Rf every signal node of the TIA sits at
* its output common mode, vdd/3. Start the DC solution there, since at
* ss_cold with mismatch it otherwise fails and falls back to a transient
* that can leave the TIA in a wrong state.
.nodeset v(ifp)=$third v(ifn)=$third v(tia_p)=$third v(tia_n)=$third
+ v(xcore.bbp)=$third v(xcore.bbn)=$third v(xcore.xtia_sum_p)=$third v(xcore.xtia_sum_n)=$third

.control
set num_threads=1
option numdgt=10
op
$runs
.endc
.end
}]
}

# All 256 static DAC levels, from the DAC's own bench
proc model::dac_deck {root header netlist vdd} {
    set text [read_file [file join $root benches dac_static.sp]]
    set text [rewrite $text [list \
        ".include ../cells/dither_dac.spice" [list ".include $header" ".include $netlist"]]]
    return [string map [list "{vdd}" $vdd] $text]
}

# The comparator's clocked threshold at 16 codes through the DAC and the
# input networks, from the threshold bench, with the comparator cut from
# the core and the TIA's common mode at its measured difference from the
# DAC's. The common-mode deck runs first, in the working folder.
proc model::threshold_deck {root header netlist} {
    set comparator [dict get [comparator::cut $netlist] text]
    set difference [comparator::common_mode_difference $header $netlist $comparator \
        [comparator::rest $netlist]]
    set text [comparator::threshold_deck $root $header $netlist $comparator $difference $difference]
    set text [rewrite $text [list "while case < 2" [list "while case < 1"]]]
    return [cut $text "* Line fit" ".endc"]
}

# Time from the comparator's internal clock edge until its drains reach
# the latch NMOS threshold, inputs balanced, on the comparator cut from
# the core
proc model::integration_deck {header netlist vdd} {
    variable trigger_v
    set third [expr {$vdd / 3.0}]
    set half [expr {$vdd / 2.0}]
    set comparator [dict get [comparator::cut $netlist] text]
    return [subst -nocommands {* integration.sp    comparator integration time
.include $header
$comparator

VDD     vdd       0         $vdd
VCLK    clk_src   0         pulse(0 $vdd 2n 100p 100p 9.9n 58.8235n)
RCLK    clk_src   clk       50
VCM     cm        0         $third
RIP     cm        inp       10
RIN     cm        inn       10
RDP     cm        dp        3k
RDN     cm        dn        3k
X1      inp inn dp dn clk bit vdd 0 comparator_cut

.control
set num_threads=1
option numdgt=10
tran 5p 8n
let drains = (v(x1.drain_inp) + v(x1.drain_inn)) / 2
meas tran edge_s  when v(x1.clock_inverse) = $half fall = 1
meas tran reach_s when drains = $trigger_v rise = 1
let integration_s = reach_s - edge_s
print integration_s
.endc
.end
}]
}

# Input-referred noise density of the comparator cut from the core, in
# its integration phase: tails on, drains held by sources whose currents
# are read through noiseless current-controlled sources
proc model::noise_deck {header netlist vdd} {
    variable hold_v
    set comparator [dict get [comparator::cut $netlist comparator_cut {drain_inp drain_inn}] text]
    set third [expr {$vdd / 3.0}]
    return [subst -nocommands {* noise.sp    comparator input noise in its integration phase
.include $header
$comparator

VDD     vdd       0         $vdd
VCLK    clk       0         $vdd
VCM     cm        0         $third
* differential IF of one volt split about the common mode
VIN     in        0         dc 0 ac 1
EINP    inp_src   cm        in 0 0.5
EINN    inn_src   cm        in 0 -0.5
RIP     inp_src   inp       10
RIN     inn_src   inn       10
RDP     cm        dp        3k
RDN     cm        dn        3k
VHOLDP  hold_p    0         $hold_v
VHOLDN  hold_n    0         $hold_v
HSENSEP sense_p   0         VHOLDP 1
HSENSEN sense_n   0         VHOLDN 1
X1      inp inn dp dn clk bit vdd 0 hold_p hold_n comparator_cut

.control
set num_threads=1
option numdgt=10
noise v(sense_p, sense_n) vin dec 40 1e5 1e11
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum inoise_spectrum
.endc
.end
}]
}

# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------
# Phasor of a record at bin k as a real and imaginary pair
proc model::phasor {samples k} {
    lassign [measure::dft_bin $samples $k] amplitude phase
    return [list [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
}

proc model::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set square [expr {$c * $c + $d * $d}]
    if {$square == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a * $c + $b * $d) / $square}] [expr {($b * $c - $a * $d) / $square}]]
}

proc model::magnitude {pair} {
    return [expr {hypot([lindex $pair 0], [lindex $pair 1])}]
}

proc model::angle {pair} {
    return [expr {atan2([lindex $pair 1], [lindex $pair 0])}]
}

# One-pole frequency that gives the phase of a response at f_high against
# its phase at f_low: tan(lag) (p^2 + f_high f_low) = (f_high - f_low) p
proc model::pole_hz {low high low_hz high_hz} {
    set lag [expr {-[angle [divide $high $low]]}]
    if {$lag <= 0.0} {
        error "a response leads at $high_hz Hz, so it has no pole to fit"
    }
    set ratio [expr {tan($lag)}]
    set span [expr {$high_hz - $low_hz}]
    set discriminant [expr {$span * $span - 4.0 * $ratio * $ratio * $high_hz * $low_hz}]
    if {$discriminant < 0.0} {
        error "a lag of $lag rad between $low_hz and $high_hz Hz fits no single pole"
    }
    return [expr {($span + sqrt($discriminant)) / (2.0 * $ratio)}]
}

# Port impedance, the quad's transconductance from the port voltage to its
# IF current into the TIA, tap tone and TIA offset from the conversion run.
# The IF at the TIA's output is kept for the report only; no parameter is
# taken from it.
proc model::conversion_figures {table} {
    variable settle_s
    variable window_s
    set bin_rf [expr {round($circuit::tone_low_hz * $window_s)}]
    set bin_if [expr {round(($circuit::tone_low_hz - $circuit::lo_hz) * $window_s)}]
    foreach name {rf current quad if tap_if} {
        set record($name) [measure::window $table $name $settle_s $window_s]
    }
    set port_v [phasor $record(rf) $bin_rf]
    set port_a [phasor $record(current) $bin_rf]
    set impedance [divide $port_v $port_a]
    set quad_a [measure::amplitude $record(quad) $bin_if]
    return [dict create \
        port_real_ohm [lindex $impedance 0] \
        port_imag_ohm [lindex $impedance 1] \
        port_v        [magnitude $port_v] \
        quad_a        $quad_a \
        quad_siemens  [expr {$quad_a / [magnitude $port_v]}] \
        stopped_if_v  [measure::amplitude $record(if) $bin_if] \
        tap_v         [measure::amplitude $record(tap_if) $bin_if] \
        tia_offset_v  [bench::mean $record(if)]]
}

# TIA transimpedance on its plateau and pole, network pole and network
# attenuation from the shaping run
proc model::shaping_figures {log} {
    variable low_hz
    variable shaping_hz
    bench::check_operating_point [file rootname $log]
    set values [bench::printed_values $log]
    foreach index {0 1} {
        foreach name {tia network} {
            foreach part {real imag} {
                set key ${name}_${part}_$index
                if {![dict exists $values $key]} {
                    error "$key missing from $log"
                }
            }
            set response($name,$index) [list [dict get $values ${name}_real_$index] \
                                             [dict get $values ${name}_imag_$index]]
        }
    }
    return [dict create \
        tia_ohm         [magnitude $response(tia,0)] \
        tia_pole_hz     [pole_hz $response(tia,0) $response(tia,1) $low_hz $shaping_hz] \
        network_pole_hz [pole_hz $response(network,0) $response(network,1) $low_hz $shaping_hz] \
        attenuation     [magnitude $response(network,0)]]
}

# The DAC's levels as "code level_v" lines for the model
proc model::write_dac_levels {source target} {
    set table [measure::read_table $source]
    set levels [measure::column $table level_v]
    if {[llength $levels] != 256} {
        error "$source holds [llength $levels] levels, not 256"
    }
    set handle [open $target w]
    set code 0
    foreach level $levels {
        puts $handle "$code $level"
        incr code
    }
    close $handle
    return $levels
}

# The threshold table as "code threshold_v" lines for the model; returns
# the full scale that its end codes give
proc model::write_threshold_table {source target} {
    set handle [open $source r]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    if {[llength $lines] != 16} {
        error "$source holds [llength $lines] codes, not 16"
    }
    set handle [open $target w]
    foreach line $lines {
        lassign $line code dither threshold
        if {![string is integer -strict $code] || ![string is double -strict $threshold]} {
            close $handle
            error "unreadable line in $source: $line"
        }
        puts $handle "$code $threshold"
        set at($code) $threshold
    }
    close $handle
    if {![info exists at(0)] || ![info exists at(255)]} {
        error "$source lacks code 0 or 255"
    }
    return [expr {($at(0) - $at(255)) / 2.0 * 256.0 / 255.0}]
}

# Dither headroom at the self-test level, in the plane of the IF input:
# 0.95 of the thresholds' half range less the IF's two-tone peak, the
# thresholds' centre (the comparator's offset with the DAC's) and the
# TIA's output offset. The peak is the sum of the two tones, the low one
# from the single-tone conversion run and the high one through the TIA's
# pole, which bounds the two-tone peak from above.
proc model::headroom {parameters table_path {share 0.95}} {
    set handle [open $table_path r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    foreach row $rows {
        lassign $row code threshold
        if {![string is integer -strict $code] || ![string is double -strict $threshold]} {
            error "unreadable line in $table_path: $row"
        }
        set at($code) $threshold
    }
    if {![info exists at(0)] || ![info exists at(255)]} {
        error "$table_path lacks code 0 or 255"
    }
    set pole [dict get $parameters tia_pole_hz]
    set low [expr {$circuit::tone_low_hz - $circuit::lo_hz}]
    set high [expr {$circuit::tone_high_hz - $circuit::lo_hz}]
    set ratio [expr {sqrt((1.0 + pow($low / $pole, 2)) / (1.0 + pow($high / $pole, 2)))}]
    set peak [expr {[dict get $parameters stopped_if_v] * (1.0 + $ratio)}]
    set half_range [expr {($at(0) - $at(255)) / 2.0}]
    set centre [expr {($at(0) + $at(255)) / 2.0}]
    set offset [dict get $parameters tia_offset_v]
    return [dict create \
        margin_v     [expr {$share * $half_range - $peak - abs($centre) - abs($offset)}] \
        peak_v       $peak \
        half_range_v $half_range \
        centre_v     $centre]
}

# RMS input noise over the integration window: the pair's output noise
# current weighted by the window's sinc^2, integrated by trapezoids over the
# log grid, and referred to the IF through the transconductance in the IF
# band. The sweep starts at 100 kHz, since slower noise moves the
# decisions as an offset and lands near DC, away from the IF lines. The
# output noise is integrated rather than the input-referred
# density, since above the network's poles the latter rises with the
# pair's own noise that no signal reaches.
proc model::noise_volts {density_path integration_s} {
    set table [measure::read_table $density_path]
    set frequencies [measure::column $table frequency]
    set outputs [measure::column $table onoise_spectrum]
    set inputs [measure::column $table inoise_spectrum]
    if {[llength $frequencies] < 10} {
        error "$density_path holds too few points"
    }
    set total 0.0
    set previous {}
    set transconductance {}
    foreach hz $frequencies output $outputs input $inputs {
        if {$transconductance eq {} && $hz >= 1.0e6} {
            set transconductance [expr {$output / $input}]
        }
        set x [expr {3.141592653589793 * $hz * $integration_s}]
        set weight [expr {$x == 0.0 ? 1.0 : pow(sin($x) / $x, 2)}]
        set value [expr {$output * $output * $weight}]
        if {[llength $previous]} {
            lassign $previous last_hz last_value
            set total [expr {$total + ($hz - $last_hz) * ($value + $last_value) / 2.0}]
        }
        set previous [list $hz $value]
    }
    if {$transconductance eq {} || $transconductance <= 0.0} {
        error "$density_path reaches no frequency in the IF band"
    }
    return [expr {sqrt($total) / $transconductance}]
}

# ---------------------------------------------------------------------------
# Block runs of one corner and sample
# ---------------------------------------------------------------------------
# Decks of the analog front: the quad's conversion and the TIA's and
# network's shaping
proc model::front_decks {root header netlist vdd dbm} {
    return [dict create \
        conversion [conversion_deck $header $netlist $root $vdd $dbm] \
        shaping    [shaping_deck $header $netlist $vdd [list $model::low_hz $model::shaping_hz]]]
}

# Parameters of the analog front from its finished runs
proc model::front_parameters {} {
    set parameters [conversion_figures [measure::read_table conversion.txt]]
    return [dict merge $parameters [shaping_figures shaping.log]]
}

# Runs the blocks side by side with any extra decks given, writes the
# model's tables in the working folder, and returns the parameters
proc model::block_runs {root header netlist vdd dbm {extra {}}} {
    set decks [dict merge [front_decks $root $header $netlist $vdd $dbm] [dict create \
        dac         [dac_deck $root $header $netlist $vdd] \
        threshold   [threshold_deck $root $header $netlist] \
        integration [integration_deck $header $netlist $vdd] \
        noise       [noise_deck $header $netlist $vdd]]]
    dict for {name deck} $extra {
        dict set decks $name $deck
    }
    set seconds [bench::run_ngspice_parallel $decks]

    set parameters [front_parameters]
    write_dac_levels dac_levels.txt model_dac_levels.txt
    dict set parameters full_scale_v [write_threshold_table threshold_table.txt model_threshold_table.txt]
    set integration [bench::printed_values integration.log]
    if {![dict exists $integration integration_s] || [dict get $integration integration_s] <= 0.0} {
        error "no integration time in integration.log"
    }
    dict set parameters integration_s [dict get $integration integration_s]
    dict set parameters noise_v [noise_volts noise_density.txt [dict get $integration integration_s]]
    dict set parameters seconds $seconds
    return $parameters
}

# Plusargs of the analog front, and of the whole model with its tables
proc model::front_plusargs {parameters} {
    set arguments {}
    foreach name {port_real_ohm port_imag_ohm quad_siemens tia_ohm tia_pole_hz network_pole_hz} {
        lappend arguments [format "+%s=%.9g" $name [dict get $parameters $name]]
    }
    return $arguments
}

proc model::plusargs {parameters} {
    set arguments [list +dac_levels=model_dac_levels.txt +threshold_table=model_threshold_table.txt]
    foreach name {tia_offset_v noise_v} {
        lappend arguments [format "+%s=%.9g" $name [dict get $parameters $name]]
    }
    return [concat $arguments [front_plusargs $parameters]]
}

# ---------------------------------------------------------------------------
# Model build and record
# ---------------------------------------------------------------------------
# Builds the channel model with the controller's RTL and a C++ harness in
# the working folder; returns the program's path. The analog front alone
# has no record, so it takes no length.
proc model::build {root record_length {harness model/record.cpp} {program record} {top channel}} {
    variable sources
    set length [expr {$top eq "channel" ? [list -GRECORD_LENGTH=$record_length] : {}}]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set folder ${program}_obj
    file delete -force $folder
    if {[catch {exec verilator --cc --exe --build -O2 --top-module $top \
                    {*}$length --Mdir $folder -o $program \
                    {*}$paths [file join $root $harness] >& $program.verilator.log}]
        || ![file exists $folder/$program]} {
        error "the model did not build; see [file join [pwd] $program.verilator.log]"
    }
    return [file join $folder $program]
}

# One record of a built model: runs it and returns what it printed as a dict
proc model::record {program name arguments} {
    if {[catch {exec $program +bits=$name.bits +analog=$name.analog {*}$arguments >& $name.log}]} {
        error "the model's record $name failed; see [file join [pwd] $name.log]"
    }
    return [bench::printed_values $name.log]
}

# The host's reading of a record file, as a dict
proc model::estimate {root path} {
    if {[catch {exec python3 [file join $root host estimate.py] $path 2>@1} output]} {
        error "the host estimate of $path failed: $output"
    }
    set handle [open $path.estimate w]
    puts $handle $output
    close $handle
    set values [bench::printed_values $path.estimate]
    if {![dict exists $values im3_dbc]} {
        error "the host estimate of $path printed no im3_dbc"
    }
    return $values
}
