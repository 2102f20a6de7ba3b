# ---------------------------------------------------------------------------
# logic_reset.tcl    unknown controller outputs after reset, Icarus
# ---------------------------------------------------------------------------

set root [pwd]
set name logic_reset

proc fail {message} {
    global name
    puts stderr "$name: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build work_logic $name]
}

# ---------------------------------------------------------------------------
# Sources and tools
# ---------------------------------------------------------------------------
set sources [list [file join $root benches $name.sv] \
                  [file join $root rtl dither_lfsr.sv] \
                  [file join $root rtl selftest.sv]]
foreach source $sources {
    if {![file exists $source]} {
        fail "missing $source"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
# Icarus says "sorry" and carries on where it cannot model a construct, so
# such a line fails the bench like an error would.
if {[catch {file mkdir $dir} message]} {
    fail $message
}
cd $dir
file delete -force $name.vvp $name.log compile.log

if {[catch {exec iverilog -g2012 -s $name -o $name.vvp {*}$sources >& compile.log}]} {
    fail "iverilog failed; see [file join $dir compile.log]"
}
set handle [open compile.log r]
set compile [read $handle]
close $handle
if {[regexp -line {sorry} $compile] || ![file exists $name.vvp]} {
    fail "iverilog could not model the sources; see [file join $dir compile.log]"
}

if {[catch {exec vvp -n $name.vvp >& $name.log}]} {
    fail "vvp failed; see [file join $dir $name.log]"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# Every check of the sequence must have printed its line.
set handle [open $name.log r]
set log [read $handle]
close $handle

set checks {reset_clock_stopped reset_clock_low reset_clock_high running_clock_low running_clock_high}
foreach check $checks {
    if {![regexp -line "^$check = \\d+ " $log]} {
        fail "no line for $check in [file join $dir $name.log]"
    }
}
foreach figure {unknown_outputs checked_outputs} {
    if {[llength [regexp -all -inline -line "^$figure = \\d+\$" $log]] != 1} {
        fail "no single $figure line in [file join $dir $name.log]"
    }
    regexp -line "^$figure = (\\d+)\$" $log -> value($figure)
}
if {$value(checked_outputs) != 11} {
    fail "checked $value(checked_outputs) output bits, not 11"
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "unknown_outputs = %d" $value(unknown_outputs)]
puts [format "checked_outputs = %d" $value(checked_outputs)]
