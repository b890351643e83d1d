#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

set cell_limit 2500                     ;# synthesis cells beyond which the route would outgrow its time
set jemalloc /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
set liberty_files {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# READING
proc read_text {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text what} {
    if {![string is double -strict $text] || [string match -nocase *inf* $text] || [string match -nocase *nan* $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

proc count {text what} {
    if {![string is digit -strict $text]} { error "$what is not a count: '$text'" }
    return [scan $text %d]
}

# The file list of the RTL is kept once, in the co-simulation's SOURCES.
proc rtl_sources {root} {
    set path [file join $root model cosim.py]
    if {![regexp {(?w)^SOURCES\s*=\s*\[([^\]]*)\]} [read_text $path] -> body]} {
        error "no SOURCES list in $path"
    }
    set files {}
    foreach {-> name} [regexp -all -inline {"([^"]+)"} $body] {
        set file [file join $root rtl $name]
        if {![file isfile $file]} { error "SOURCES names $name, which is not in rtl/" }
        lappend files $file
    }
    if {![llength $files]} { error "SOURCES in $path is empty" }
    return $files
}

# REPORT PARSING
proc synthesis_cells {text} {
    set cells [regexp -all -inline -line {^\s*(\S+)\s+\S+\s+cells$} $text]
    set area [regexp -all -inline -line {^\s*Chip area for module '\\sparrow_ctrl': (\S+)$} $text]
    if {[llength $cells] != 2 || [llength $area] != 2} { error "synthesis report has no single cell count and area" }
    return [list [count [lindex $cells 1] "synthesis cell count"] [number [lindex $area 1] "synthesis area"]]
}

# side is max (setup) or min (hold)
proc worst_slack {text side} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\$" $text]
    if {[llength $found] != 2} { error "timing log has no single worst $side slack" }
    return [number [lindex $found 1] "worst $side slack"]
}

proc check_setup_clean {text} {
    foreach line [split $text \n] {
        if {[string match "Warning: There *" $line]} { error "constraints incomplete: $line" }
    }
    if {![regexp -line {^corner (slow|fast)$} $text]} { error "timing log has no corner line" }
}

proc design_area {text} {
    set found [regexp -all -inline -line {^Design area (\S+) um\^2 (\S+)% utilization\.$} $text]
    if {[llength $found] != 3} { error "timing log has no single design area" }
    return [list [number [lindex $found 1] "design area"] [number [lindex $found 2] "utilisation"]]
}

# The derate as the timer holds it, read back from its own write_sdc. Every cell and net delay must
# carry an early and a late factor, and the figure is the smaller margin of the two.
proc derate_pct {text} {
    foreach type {cell_delay net_delay} {
        foreach side {early late} { set factor($type,$side) "" }
    }
    foreach line [split $text \n] {
        if {![string match "set_timing_derate *" $line]} continue
        set words [lrange $line 1 end]
        set value [number [lindex $words end] "derate factor"]
        set side [expr {"-early" in $words ? "early" : ("-late" in $words ? "late" : "")}]
        if {$side eq ""} { error "derate line without -early or -late: $line" }
        if {"-clock" in $words || "-data" in $words || "-cell_check" in $words} continue
        set types {}
        foreach type {cell_delay net_delay} { if {"-$type" in $words} { lappend types $type } }
        if {![llength $types]} { set types {cell_delay net_delay} }
        foreach type $types { set factor($type,$side) $value }
    }
    set margins {}
    foreach type {cell_delay net_delay} {
        if {$factor($type,early) eq "" || $factor($type,late) eq ""} {
            error "no early and late derate on every $type"
        }
        lappend margins [expr {1.0 - $factor($type,early)}] [expr {$factor($type,late) - 1.0}]
    }
    return [expr {round(100000.0 * [tcl::mathfunc::min {*}$margins]) / 1000.0}]
}

# The router's last count must agree with the violations listed in its report.
proc route_violations {log report} {
    set found [regexp -all -inline -line {Number of violations = (\S+)\.$} $log]
    if {![llength $found]} { error "route log has no violation count" }
    set last [count [lindex $found end] "route violation count"]
    set listed [llength [regexp -all -inline -line {^violation type:} $report]]
    if {$last != $listed} { error "route log counts $last violations, its report lists $listed" }
    return $last
}

proc antenna_violations {text} {
    set nets [regexp -all -inline -line {ANT-0002\] Found (\S+) net violations\.$} $text]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\S+) pin violations\.$} $text]
    if {[llength $nets] != 2 || [llength $pins] != 2} { error "timing log has no single antenna check" }
    set nets [count [lindex $nets 1] "antenna net violations"]
    set pins [count [lindex $pins 1] "antenna pin violations"]
    if {($nets == 0) != ($pins == 0)} { error "antenna check counts $nets nets and $pins pins" }
    return $nets
}

# Returns the crossings, or fails on one that does not end on a synchroniser's first flop.
proc crossings {text} {
    if {![regexp -line {^crossings done$} $text]} { error "crossing log is incomplete" }
    set found {}
    foreach line [split $text \n] {
        if {![string match "crossing *" $line]} continue
        if {[llength $line] != 6 || [lindex $line 4] ne "loads"} { error "unparsed crossing line: $line" }
        lassign $line -> from to endpoint -> loads
        set loads [split $loads ,]
        if {![string match */D $endpoint]} { error "crossing from $from ends on $endpoint, not on a flop's D" }
        if {[llength $loads] != 1 || ![string match "*/D@$to" [lindex $loads 0]]} {
            error "crossing from $from at $endpoint loads '[join $loads ,]', not one flop of $to"
        }
        lappend found $endpoint
    }
    if {![llength $found]} { error "no crossing found between the clocks" }
    return $found
}

# Process time of this process and of the children it has waited for.
proc cpu_seconds {} {
    set stat [string trim [read_text /proc/self/stat]]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    lassign [lrange $fields 11 14] user system children_user children_system
    return [expr {double($user + $system + $children_user + $children_system) / [exec getconf CLK_TCK]}]
}

# Pin access and the detailed router spend nearly half their time in malloc and free. jemalloc takes a
# third off pin access and gives the same layout. Without the library the C library's allocator is kept.
proc preload_allocator {library} {
    if {![file isfile $library]} { return glibc }
    set preload [expr {[info exists ::env(LD_PRELOAD)] ? $::env(LD_PRELOAD) : ""}]
    if {[lsearch -exact [split $preload ": "] $library] < 0} {
        set ::env(LD_PRELOAD) [string trim "$library $preload"]
    }
    return [file tail $library]
}

# STEPS
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: [lindex [split $message \n] 0]"
    }
}

proc write_config {path root sources} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set sdc [file join $root flow sparrow_ctrl.sdc]
    set lines [list \
        "DESIGN_NAME = sparrow_ctrl" \
        "PLATFORM = sky130hd" \
        "VERILOG_FILES = [join $sources]" \
        "VERILOG_INCLUDE_DIRS = [file join $root rtl]" \
        "SYNTH_HDL_FRONTEND = slang" \
        "SDC_FILE = $sdc" \
        "SPARROW_SDC = $sdc" \
        "CORNERS = slow fast" \
        "SLOW_LIB_FILES = [file join $library [dict get $::liberty_files slow]]" \
        "FAST_LIB_FILES = [file join $library [dict get $::liberty_files fast]]" \
        "CORE_UTILIZATION = 30" \
        "PLACE_DENSITY = 0.45" \
        "CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2" \
        "CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1" \
        "HOLD_SLACK_MARGIN = 0.1" \
        "SKIP_CTS_REPAIR_TIMING = 1" \
        "POST_CTS_TCL = [file join $root flow post_cts.tcl]" \
        "PRE_GLOBAL_ROUTE_TCL = [file join $root flow pre_global_route.tcl]" \
        "PRE_DETAIL_ROUTE_TCL = [file join $root flow pre_detail_route.tcl]" \
        "DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5" \
        "PWR_NETS_VOLTAGES =" \
        "GND_NETS_VOLTAGES =" \
    ]
    set channel [open $path w]
    puts $channel "# Generated by flow/sparrow_ctrl.tcl for one run."
    foreach line $lines { puts $channel "export $line" }
    close $channel
}

proc main {root} {
    set start [clock milliseconds]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build flow]}]
    set work [file normalize $work]
    set orfs [file join $work orfs]
    set results [file join $orfs results sky130hd sparrow_ctrl base]
    set reports [file join $orfs reports sky130hd sparrow_ctrl base]
    set logs [file join $orfs logs sky130hd sparrow_ctrl base]
    set timing [file join $work timing]

    # CONFIGURATION
    file delete -force $orfs $timing
    file mkdir $orfs $timing
    write_config [file join $work config.mk] $root [rtl_sources $root]
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $work config.mk] \
                  WORK_HOME=$orfs NUM_CORES=2]

    # Run from the work folder so that nothing the flow writes lands outside it. A calling make's flags
    # would reach the flow's own make and override its variables, so they are dropped.
    cd $work
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($name) }
    puts "allocator: [preload_allocator $::jemalloc]"

    # SYNTHESIS
    run [file join $work synth.log] {*}$make synth
    lassign [synthesis_cells [read_text [file join $reports synth_stat.txt]]] cells area
    puts [format "synthesis: %d cells, %.0f um2" $cells $area]
    if {$cells > $::cell_limit} { error "synthesis gave $cells cells, over the $::cell_limit this flow is sized for" }

    # PLACE AND ROUTE
    run [file join $work route.log] {*}$make route
    set drc [route_violations [read_text [file join $logs 5_2_route.log]] \
                 [read_text [file join $reports 5_route_drc.rpt]]]

    # SIGN-OFF TIMING
    # Each Liberty corner is timed in its own session on the routed block, as the sign-off does, and a
    # third session checks the crossings.
    foreach corner {slow fast crossings} {
        set library [dict get $::liberty_files [expr {$corner eq "fast" ? "fast" : "slow"}]]
        set ::env(SPARROW_CORNER) $corner
        set ::env(SPARROW_LIB) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $library]
        set ::env(SPARROW_ODB) [file join $results 5_route.odb]
        set ::env(SPARROW_SDC) [file join $root flow sparrow_ctrl.sdc]
        set ::env(SPARROW_RCX) [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
        set ::env(SPARROW_REPORTS) $timing
        set log [file join $timing $corner.log]
        run [file join $timing $corner.out] openroad -exit -no_init -threads 2 -log $log \
            [file join $root flow timing.tcl]
        set text($corner) [read_text $log]
    }
    foreach corner {slow fast} {
        check_setup_clean $text($corner)
        set setup($corner) [worst_slack $text($corner) max]
        set hold($corner) [worst_slack $text($corner) min]
        set derate($corner) [derate_pct [read_text [file join $timing $corner.sdc]]]
    }
    set antennas [antenna_violations $text(slow)]
    set crossed [crossings $text(crossings)]
    lassign [design_area $text(slow)] routed_area utilisation

    # FIGURES
    puts "routed: $routed_area um2 of cells at $utilisation% utilisation, [llength $crossed] crossings through sync2"
    puts "setup_slack_slow_ns = $setup(slow)"
    puts "setup_slack_fast_ns = $setup(fast)"
    puts "hold_slack_slow_ns = $hold(slow)"
    puts "hold_slack_fast_ns = $hold(fast)"
    puts [format "derate_pct = %g" [tcl::mathfunc::min $derate(slow) $derate(fast)]]
    puts "drc_violations = $drc"
    puts "antenna_violations = $antennas"
    puts "wall time: [expr {([clock milliseconds] - $start) / 1000}] s"
    puts [format "cpu_s = %.0f" [cpu_seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
