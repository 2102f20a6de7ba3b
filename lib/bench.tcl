# ---------------------------------------------------------------------------
# bench.tcl    shared steps of the command benches
# ---------------------------------------------------------------------------

namespace eval bench {}

# Environment that signoff sets for a command bench
proc bench::require_environment {names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set; run the bench through signoff"
        }
    }
}

# Top-level subcircuit without its includes, since signoff supplies the
# listed cells itself
proc bench::top_level {path} {
    set handle [open $path r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    close $handle
    return [join $lines \n]
}

# Simulator settings in the working folder
proc bench::write_spiceinit {} {
    set handle [open .spiceinit w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
    close $handle
}

# Log of a finished run, checked for ngspice's own failures
proc bench::check_log {name status} {
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    if {$status || [regexp -line {^\s*Error|simulation\(s\) aborted|Timestep too small} $log]} {
        error "ngspice failed; see [file join [pwd] $name.log]"
    }
}

# A run whose DC solution failed: ngspice then takes a transient's end
# state as the operating point, which can hold the TIA or a latch in a
# wrong state, so an AC figure or a level read from it cannot be trusted
proc bench::check_operating_point {name} {
    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    if {[string first "Transient op started" $log] >= 0} {
        error "the operating point of $name did not converge; see [file join [pwd] $name.log]"
    }
}

# Deck and simulator settings in the working folder, then one batch run;
# returns the wall time in seconds
proc bench::run_ngspice {name deck} {
    set handle [open $name.sp w]
    puts $handle $deck
    close $handle
    bench::write_spiceinit

    set start [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp >& $name.log}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    bench::check_log $name $status
    return $seconds
}

# Several decks as separate batch runs side by side, one thread each;
# takes a dict of name and deck, returns a dict of name and wall time
proc bench::run_ngspice_parallel {decks} {
    dict for {name deck} $decks {
        set handle [open $name.sp w]
        puts $handle $deck
        close $handle
        file delete -force $name.status
    }
    bench::write_spiceinit

    # Each run writes its exit status and its start and end times.
    set script {
        for name in "$@"; do
            (start=$(date +%s.%N)
             ngspice -b "$name.sp" > "$name.log" 2>&1
             echo "$? $start $(date +%s.%N)" > "$name.status") &
        done
        wait
    }
    exec sh -c $script sh {*}[dict keys $decks]

    set seconds [dict create]
    set failures {}
    foreach name [dict keys $decks] {
        if {![file exists $name.status]} {
            lappend failures "$name left no status"
            continue
        }
        set handle [open $name.status r]
        lassign [read $handle] status start end
        close $handle
        if {[catch {bench::check_log $name $status} message]} {
            lappend failures $message
            continue
        }
        dict set seconds $name [expr {$end - $start}]
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $seconds
}

# A copy of a netlist in the run folder with every device's parallel
# fingers written as one device (netlist::merged_fingers), since the
# extraction's one device a finger sets the time of every whole-circuit
# run; returns its path
proc bench::merged_netlist {path folder} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    lassign [netlist::merged_fingers $text] merged before after
    set target [file join $folder netlist_merged.spice]
    set handle [open $target w]
    puts $handle "* $path with parallel fingers merged: $before MOS lines written as $after"
    puts $handle $merged
    close $handle
    return $target
}

# Whether the core in a netlist is the extracted, flat one
proc bench::core_is_drawn {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.subckt\s+core\s} $text]} {
        error "no .subckt core in $path"
    }
    return [expr {![regexp -nocase -line {^\s*x\S*\s.*\s(quad|tia|comparator)\s*$} $text]}]
}

# Path of a block's inner net inside a core instance: the extraction
# flattens x1/n to x1_n
proc bench::core_net {drawn core block net} {
    if {$drawn} {
        return "$core.x${block}_$net"
    }
    return "$core.x$block.$net"
}

# Values that ngspice printed as "name = number" in a log, as a dict; the
# last print of a name wins
proc bench::printed_values {path} {
    set handle [open $path r]
    set log [read $handle]
    close $handle
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $log] {
        dict set values $name $value
    }
    return $values
}

# Prints each named figure of a dict in its format and returns the names
# that the dict lacks, so that a row cannot pass on a stale value
proc bench::report_values {values forms} {
    set missing {}
    foreach {name form} $forms {
        if {[dict exists $values $name]} {
            puts [format "$name = $form" [dict get $values $name]]
        } else {
            lappend missing $name
        }
    }
    return $missing
}

# Mean of a list
proc bench::mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}
