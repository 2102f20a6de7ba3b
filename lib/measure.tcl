# ---------------------------------------------------------------------------
# measure.tcl    spectral, linearity and sampler measurements
# ---------------------------------------------------------------------------

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------
# A table has one header line of column names, then rows of numbers.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: data file '$path' does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: data file '$path' holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: data file '$path' has no header line of column names"
        }
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "measure: $path line $number has [llength $values] values, not $width"
        }
        for {set i 0} {$i < $width} {incr i} {
            set value [lindex $values $i]
            if {![string is double -strict $value]} {
                error "measure: $path line $number holds '$value', which is not a number"
            }
            lset columns $i end+1 $value
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: column '$name' is missing (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ---------------------------------------------------------------------------
# Coherent DFT
# ---------------------------------------------------------------------------
# Amplitude and phase of bin k of a record that holds a whole number of
# periods, with no window.
proc measure::dft_bin {samples k} {
    variable pi
    set count [llength $samples]
    set step [expr {2.0 * $pi * $k / $count}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach x $samples {
        set real      [expr {$real + $x * cos($step * $n)}]
        set imaginary [expr {$imaginary - $x * sin($step * $n)}]
        incr n
    }
    set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    if {$k == 0} {
        set amplitude [expr {$amplitude / 2.0}]
    }
    return [list $amplitude [expr {atan2($imaginary, $real)}]]
}

proc measure::amplitude {samples k} {
    return [lindex [dft_bin $samples $k] 0]
}

proc measure::db {ratio} {
    if {$ratio <= 0.0} {
        error "measure: level ratio $ratio is not positive"
    }
    return [expr {20.0 * log10($ratio)}]
}

# ---------------------------------------------------------------------------
# Uniform records
# ---------------------------------------------------------------------------
# Samples of a column over [start, start + span), where the time column is
# uniform; a record that is not uniform or too short is an error.
proc measure::window {table name start span} {
    set times  [column $table time]
    set values [column $table $name]
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0.0} {
        error "measure: time column does not increase"
    }
    set first [expr {round(($start - [lindex $times 0]) / $step)}]
    set count [expr {round($span / $step)}]
    if {abs($count * $step - $span) > 1e-3 * $step} {
        error "measure: a span of $span s is not a whole number of $step s steps"
    }
    if {$first < 0 || $first + $count > [llength $times]} {
        error "measure: window $start + $span s lies outside the record"
    }
    set last [expr {$first + $count - 1}]
    set drift [expr {[lindex $times $last] - [lindex $times $first] - ($count - 1) * $step}]
    if {abs($drift) > 1e-3 * $step} {
        error "measure: time column is not uniform"
    }
    return [lrange $values $first $last]
}

# Linear interpolation of a column at one instant
proc measure::value_at {table name time} {
    set times  [column $table time]
    set values [column $table $name]
    set start [lindex $times 0]
    set step [expr {[lindex $times 1] - $start}]
    set index [expr {int(floor(($time - $start) / $step))}]
    if {$index < 0 || $index + 1 >= [llength $times]} {
        error "measure: instant $time s lies outside the record"
    }
    set t0 [lindex $times $index]
    set fraction [expr {($time - $t0) / $step}]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + $fraction * ($v1 - $v0)}]
}

# Instants where a column crosses a level in one direction
proc measure::crossings {table name level direction} {
    set times  [column $table time]
    set values [column $table $name]
    set result {}
    set previous [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        set rising  [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend result [expr {$t0 + ($level - $previous) / ($value - $previous) * ($t1 - $t0)}]
        }
        set previous $value
    }
    return $result
}

# ---------------------------------------------------------------------------
# Gain and intermodulation
# ---------------------------------------------------------------------------
proc measure::gain_db {output_amplitude input_amplitude} {
    return [db [expr {double($output_amplitude) / $input_amplitude}]]
}

# Input IP3 from the worse of the two products. Each product is set
# against its neighbouring tone: the lower product (2 f1 - f2) against
# the tone at f1, the upper product (2 f2 - f1) against the tone at f2.
proc measure::iip3_dbm {input_dbm tone_low tone_high product_low product_high} {
    set low  [expr {$input_dbm + 0.5 * [db [expr {double($tone_low)  / $product_low}]]}]
    set high [expr {$input_dbm + 0.5 * [db [expr {double($tone_high) / $product_high}]]}]
    return [expr {min($low, $high)}]
}

# Input level where the gain has fallen 1 dB below its value at the lowest
# level, by linear interpolation between the levels around it
proc measure::p1db_dbm {input_dbm gain_db} {
    if {[llength $input_dbm] < 2 || [llength $input_dbm] != [llength $gain_db]} {
        error "measure: compression needs two or more levels in equal lists"
    }
    set target [expr {[lindex $gain_db 0] - 1.0}]
    for {set i 1} {$i < [llength $gain_db]} {incr i} {
        set g1 [lindex $gain_db $i]
        if {$g1 <= $target} {
            set g0 [lindex $gain_db [expr {$i - 1}]]
            set p0 [lindex $input_dbm [expr {$i - 1}]]
            set p1 [lindex $input_dbm $i]
            return [expr {$p0 + ($g0 - $target) / ($g0 - $g1) * ($p1 - $p0)}]
        }
    }
    error "measure: gain fell less than 1 dB up to [lindex $input_dbm end] dBm"
}

# ---------------------------------------------------------------------------
# Static linearity
# ---------------------------------------------------------------------------
# DNL in LSB of each step of a level list ordered by code, against the
# end-point LSB
proc measure::dnl {levels} {
    set count [llength $levels]
    if {$count < 3} {
        error "measure: DNL needs at least three levels, got $count"
    }
    set lsb [expr {([lindex $levels end] - [lindex $levels 0]) / ($count - 1.0)}]
    if {$lsb == 0.0} {
        error "measure: end-point levels are equal, no LSB"
    }
    set result {}
    for {set code 1} {$code < $count} {incr code} {
        set step [expr {[lindex $levels $code] - [lindex $levels [expr {$code - 1}]]}]
        lappend result [expr {$step / $lsb - 1.0}]
    }
    return $result
}

# Worst DNL of the step into a code, and that code
proc measure::worst_dnl {levels} {
    set worst 0.0
    set worst_code 0
    set code 1
    foreach value [dnl $levels] {
        if {abs($value) > abs($worst)} {
            set worst $value
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Least-squares line through points, as {offset slope}
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: line fit needs two or more points in equal lists"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0.0} {
        error "measure: line fit over a single abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    return [list $offset $slope]
}

# ---------------------------------------------------------------------------
# Dither sequence
# ---------------------------------------------------------------------------
# Codes of x^31 + x^28 + 1 leaping a number of steps per sample, the first
# code being the seed's low byte
proc measure::lfsr_codes {seed count steps} {
    set state [expr {$seed & 0x7FFFFFFF}]
    if {$state == 0} {
        error "measure: an all-zero LFSR seed never moves"
    }
    set codes {}
    for {set i 0} {$i < $count} {incr i} {
        lappend codes [expr {$state & 0xFF}]
        for {set step 0} {$step < $steps} {incr step} {
            set feedback [expr {(($state >> 30) ^ ($state >> 27)) & 1}]
            set state [expr {(($state << 1) & 0x7FFFFFFF) | $feedback}]
        }
    }
    return $codes
}

# Threshold of the decisions in the plane of if_v + dither_v: the midpoint
# between two neighbouring totals that the fewest decisions disagree with,
# the one nearest zero among equals. The comparator's offset is untrimmed,
# so a drawn comparator decides about this level rather than zero. A set
# of decisions that are all alike has no threshold inside its range.
proc measure::decision_threshold {decisions} {
    set pairs {}
    foreach decision $decisions {
        lappend pairs [list [expr {[dict get $decision if_v] + [dict get $decision dither_v]}] [dict get $decision bit]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set ones 0
    foreach pair $pairs {
        incr ones [lindex $pair 1]
    }
    if {$ones == 0 || $ones == [llength $pairs]} {
        error "measure: every decision is [lindex $pairs 0 1], so the sampler has no threshold"
    }

    # A candidate between totals i and i + 1 expects 0 from the decisions
    # below it and 1 from those above.
    set wrong_below 0
    set wrong_above [expr {[llength $pairs] - $ones}]
    set best ""
    set best_wrong 0
    for {set i 0} {$i < [llength $pairs] - 1} {incr i} {
        lassign [lindex $pairs $i] total bit
        if {$bit} {
            incr wrong_below
        } else {
            incr wrong_above -1
        }
        set wrong [expr {$wrong_below + $wrong_above}]
        set next [lindex $pairs [expr {$i + 1}] 0]
        if {$next == $total} {
            continue
        }
        set candidate [expr {($total + $next) / 2.0}]
        if {$best eq "" || $wrong < $best_wrong || ($wrong == $best_wrong && abs($candidate) < abs($best))} {
            set best $candidate
            set best_wrong $wrong
        }
    }
    if {$best eq ""} {
        error "measure: the decisions' totals are all equal, so the sampler has no threshold"
    }
    return $best
}

# ---------------------------------------------------------------------------
# Sampler decisions
# ---------------------------------------------------------------------------
# Counts decisions that disagree with the sign of IF plus dither beyond the
# guard, and dither levels that are not the predicted code. Each decision
# is a dict of if_v, dither_v (at the comparator's input), code and bit.
proc measure::sampler_errors {decisions guard_v} {
    if {[llength $decisions] < 3} {
        error "measure: too few decisions ([llength $decisions]) to judge the sampler"
    }
    set codes {}
    set levels {}
    foreach decision $decisions {
        lappend codes  [dict get $decision code]
        lappend levels [dict get $decision dither_v]
    }
    lassign [line_fit $codes $levels] offset slope

    set wrong_bits 0
    set wrong_levels 0
    foreach decision $decisions {
        set total [expr {[dict get $decision if_v] + [dict get $decision dither_v]}]
        if {abs($total) >= $guard_v} {
            set expected [expr {$total > 0.0 ? 1 : 0}]
            if {$expected != [dict get $decision bit]} {
                incr wrong_bits
            }
        }
        set residual [expr {[dict get $decision dither_v] - $offset - $slope * [dict get $decision code]}]
        if {!($slope > 0.0) || abs($residual) >= 0.5 * $slope} {
            incr wrong_levels
        }
    }
    return [dict create bits $wrong_bits levels $wrong_levels lsb_v $slope \
                total [expr {$wrong_bits + $wrong_levels}]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
# tclsh measure.tcl dnl FILE prints the worst DNL of a two-column level file
proc measure::main {arguments} {
    lassign $arguments command path
    switch -- $command {
        dnl {
            set table [read_table $path]
            set levels [column $table level_v]
            if {[llength $levels] != 256} {
                error "measure: $path holds [llength $levels] levels, not 256"
            }
            lassign [worst_dnl $levels] worst code
            set carry [lindex [dnl $levels] 127]
            puts [format "dnl_worst_lsb = %.5f" $worst]
            puts [format "dnl_worst_code = %d" $code]
            puts [format "dnl_major_carry_lsb = %.5f" $carry]
        }
        default {
            error "measure: unknown command '$command' (have: dnl)"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
