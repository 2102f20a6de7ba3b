# ---------------------------------------------------------------------------
# logic_flow.tcl    self-test controller through the stock flow, sky130hd
# ---------------------------------------------------------------------------

set root [pwd]

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

# Whole text of a file, or a failure naming it
proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Constraint lines of an SDC that the flow wrote, clock propagation aside
proc constraint_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(#|$)|^set_propagated_clock } $line]} continue
        lappend lines $line
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Tools and folders
# ---------------------------------------------------------------------------
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file readable [file join $flow_home Makefile]]} {
    fail "no flow Makefile in $flow_home"
}

set config [file join $root flow config.mk]
if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build work_flow run]
}
file mkdir $dir
cd $dir

# Clear the flow's folders first, so that no result of an earlier run
# stands in for a step that failed to write its own.
foreach folder {results logs reports objects} {
    file delete -force $folder
}

set make [list make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config WORK_HOME=$dir]

# Keep TMPDIR short for the flow, since Yosys's abc stalls on a long one
# where TERM is unset or dumb.
set env(TMPDIR) /tmp

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
set start [clock milliseconds]
if {[catch {exec {*}$make >& flow.log}]} {
    fail "the flow failed; see [file join $dir flow.log]"
}
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# Folders and corner libraries as the flow resolved them
set variables {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make -s {*}[lmap name $variables { string cat print- $name }] 2>@1} printed]} {
    fail "the flow's variables could not be printed: $printed"
}
foreach name $variables {
    if {![regexp -line "^$name: (\\S+)\$" $printed -> value]} {
        fail "the flow printed no single path for $name"
    }
    set flow($name) $value
}
set results $flow(RESULTS_DIR)

# ---------------------------------------------------------------------------
# Routing violations
# ---------------------------------------------------------------------------
# The router's metric and its marker report must agree.
set metrics [read_text [file join $flow(LOG_DIR) 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)\s*[,\}]} $metrics -> route_violations]} {
    fail "no detailedroute__route__drc_errors in 5_2_route.json"
}
set markers [regexp -all -line {^\s*violation type:} \
    [read_text [file join $flow(REPORTS_DIR) 5_route_drc.rpt]]]
if {$markers != $route_violations} {
    fail "5_route_drc.rpt holds $markers violations, the router's metric $route_violations"
}

# ---------------------------------------------------------------------------
# Constraints as the flow left them
# ---------------------------------------------------------------------------
# The flow's reference-clock report redefines the clock by its period
# alone, and flow/global_route_clocks.tcl reads the constraints again
# after it. The final SDC must hold what the flow wrote at synthesis.
set first [constraint_lines [file join $results 1_synth.sdc]]
if {![llength $first]} {
    fail "1_synth.sdc holds no constraints"
}
if {[constraint_lines [file join $results 6_final.sdc]] ne $first} {
    fail "6_final.sdc differs from 1_synth.sdc in more than the propagated clock"
}

# ---------------------------------------------------------------------------
# Routed design
# ---------------------------------------------------------------------------
# One OpenROAD session holds the final database and SDC, both corners,
# and the flow's one extraction at each. The derate is the worst slow
# path's data delay with the SDC's derates over its delay without them.
set script {
    proc fail {message} {
        puts "error $message"
        exit 1
    }

    proc seconds_to_ns {value} {
        return [expr {$value * 1e9}]
    }

    # Least slack of a search, whose path ends live until the next one
    proc worst_slack {ends} {
        return [tcl::mathfunc::min {*}[lmap end $ends { $end slack }]]
    }

    # Delay from a path's startpoint to its endpoint
    proc data_delay {end} {
        return [expr {[$end data_arrival_time] - [[[$end path] start_path] arrival]}]
    }

    define_corners slow fast
    read_liberty -corner slow $::env(FIGURES_SLOW_LIB)
    read_liberty -corner fast $::env(FIGURES_FAST_LIB)
    read_db $::env(FIGURES_RESULTS)/6_final.odb
    read_sdc $::env(FIGURES_RESULTS)/6_final.sdc
    set_propagated_clock [all_clocks]
    read_spef -corner slow $::env(FIGURES_RESULTS)/6_final.spef
    read_spef -corner fast $::env(FIGURES_RESULTS)/6_final.spef

    # Constraints and extraction complete
    with_output_to_variable setup_report { check_setup -verbose }
    if {[string trim $setup_report] ne ""} {
        fail "check_setup: [string trim $setup_report]"
    }
    with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
    foreach line [split $annotation \n] {
        if {![regexp {^\s+(\S+)$} $line -> name]} continue
        set pin [sta::find_pin $name]
        if {$pin eq "NULL" || [$pin net] ne "NULL"} {
            fail "$name drives a net without parasitics"
        }
    }

    # Worst slack at each corner
    foreach corner {slow fast} {
        foreach {side delay} {setup max hold min} {
            set ends [find_timing_paths -path_delay $delay -scenes $corner \
                -group_path_count 1 -sort_by_slack]
            if {![llength $ends]} {
                fail "no $side path at $corner"
            }
            puts [format "figure %s_slack_%s_ns %.4f" $side $corner [seconds_to_ns [worst_slack $ends]]]
        }
    }

    # Slow corner, the timer's default activity
    with_output_to_variable power_report { report_power -scene slow -digits 6 }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> total_w]
            || ![string is double -strict $total_w]} {
        fail "no total in report_power"
    }
    puts [format "figure power_mw %.4f" [expr {$total_w * 1e3}]]

    # Standard cells, taps and fillers aside
    set block [ord::get_db_block]
    set per_um [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $per_um / $per_um}]
    }
    puts [format "figure cell_count %d" $cells]
    puts [format "figure area_um2 %.1f" $area]

    # Late derate on the worst slow setup path
    set worst [lindex [find_timing_paths -path_delay max -scenes slow -sort_by_slack] 0]
    if {$worst eq ""} {
        fail "no setup path at slow"
    }
    set from [get_full_name [[[$worst path] start_path] pin]]
    set to [get_full_name [$worst pin]]
    set derated [data_delay $worst]
    unset_timing_derate
    set bare [lindex [find_timing_paths -path_delay max -scenes slow \
        -through [sta::find_pin $from] -to [sta::find_pin $to]] 0]
    if {$bare eq "" || [data_delay $bare] <= 0.0} {
        fail "no data delay from $from to $to without derates"
    }
    puts [format "figure derate_percent %.2f" [expr {($derated / [data_delay $bare] - 1.0) * 100.0}]]
}
set handle [open figures.tcl w]
puts $handle $script
close $handle

set env(FIGURES_RESULTS)  $results
set env(FIGURES_SLOW_LIB) $flow(SLOW_LIB_FILES)
set env(FIGURES_FAST_LIB) $flow(FAST_LIB_FILES)
set status [catch {exec openroad -exit -no_init -threads 2 figures.tcl >& figures.log}]
set log [read_text figures.log]
if {[regexp -line {^error (.*)$} $log -> message]} {
    fail $message
}
if {$status} {
    fail "the timing session failed; see [file join $dir figures.log]"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set names {
    derate_percent
    setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
    area_um2 power_mw cell_count
}
foreach name $names {
    set found [regexp -all -inline -line "^figure $name (\\S+)\$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "no single figure $name in figures.log"
    }
    set figure($name) [lindex $found 1]
}

puts "route_violations = $route_violations"
foreach name $names {
    puts "$name = $figure($name)"
}
puts [format "flow_seconds = %.1f" $flow_seconds]
