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

# Deck and simulator settings in the working folder, then one batch run;
# returns the wall time in seconds
proc bench::run_ngspice {name deck} {
    set handle [open $name.sp w]
    puts $handle $deck
    close $handle

    set handle [open .spiceinit w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1"
    close $handle

    set start [clock milliseconds]
    set status [catch {exec ngspice -b $name.sp >& $name.log}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set handle [open $name.log r]
    set log [read $handle]
    close $handle
    if {$status || [regexp -line {^\s*Error|simulation\(s\) aborted|Timestep too small} $log]} {
        error "ngspice failed; see [file join [pwd] $name.log]"
    }
    return $seconds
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

# Mean of a list
proc bench::mean {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}
