# ---------------------------------------------------------------------------
# harness.tcl    pass and fail counting for the Tcl tests
# ---------------------------------------------------------------------------

set failures 0
set passes 0

proc check {name condition} {
    global failures passes
    if {$condition} {
        incr passes
        puts "pass  $name"
    } else {
        incr failures
        puts "FAIL  $name"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc fails_with {script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        return [string match $pattern $message]
    }
    return 0
}

# Closing count line, and the exit status the Makefile reads
proc finish {subject} {
    global failures passes
    puts "$subject tests: $passes passed, $failures failed"
    exit [expr {$failures > 0}]
}
