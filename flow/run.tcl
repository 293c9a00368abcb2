#!/usr/bin/env tclsh
# ============================================================================
# run.tcl    March C engine through the stock OpenROAD flow
# ============================================================================
#
# Usage: tclsh flow/run.tcl [RUN_FOLDER]   (from the project root)
# The run folder defaults to $SIGNOFF_DIR, else build/flow.

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# ---------------------------------------------------------------- parsing

# Violations in the detailed router's DRC report. Each has a type line, a
# sources line and a box line; an empty report has none.
proc drc_count {text} {
    set types 0
    set boxes 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^violation type: \S} $line]} {
            incr types
        } elseif {[regexp {^\s+srcs:} $line]} {
            continue
        } elseif {[regexp {^\s+bbox = \(.*\) - \(.*\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "unexpected line in the DRC report: '$line'"
        }
    }
    if {$types != $boxes} {
        error "DRC report has $types violation types but $boxes boxes"
    }
    return $types
}

# Net violations from the log of check_antennas
proc antenna_count {text} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $text]
    if {[llength $counts] != 2} {
        error "expected one antenna summary, found [expr {[llength $counts] / 2}]"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "antenna count '$count' is not a number"
    }
    return [scan $count %d]
}

# Count printed by check_routing.tcl
proc unrouted_count {text} {
    set counts [regexp -all -inline -line {^unrouted nets: (\S+)$} $text]
    if {[llength $counts] != 2} {
        error "expected one unrouted-net count, found [expr {[llength $counts] / 2}]"
    }
    set count [lindex $counts 1]
    if {![string is digit -strict $count]} {
        error "unrouted-net count '$count' is not a number"
    }
    return [scan $count %d]
}

# Worst slack of a report written by time_corner.tcl. The report must name
# the corner and the derates, every path must be of the expected type (max
# for setup, min for hold), and a slack's sign must agree with its verdict.
proc worst_slack {text corner type} {
    global number
    set headers [regexp -all -inline -line {^timing corner (\S+) liberty (\S+) derate (\S+) (\S+)$} $text]
    if {[llength $headers] != 5} {
        error "expected one timing header, found [expr {[llength $headers] / 5}]"
    }
    lassign $headers -> found liberty early late
    if {$found ne $corner || ![string match "*_${corner}_*" $liberty]} {
        error "report is of corner $found with $liberty, not $corner"
    }
    if {$early != 0.95 || $late != 1.05} {
        error "report was timed with derates $early and $late, not 0.95 and 1.05"
    }
    set types [regexp -all -inline -line {^Path Type: (\S+)$} $text]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((\S+)\)$} $text]
    if {![llength $slacks]} {
        error "no slack in the $corner report"
    }
    if {[llength $types] / 2 != [llength $slacks] / 3} {
        error "the $corner report has [expr {[llength $types] / 2}] path types\
            for [expr {[llength $slacks] / 3}] slacks"
    }
    foreach {-> path} $types {
        if {$path ne $type} {
            error "the $corner report holds a $path path, not $type"
        }
    }
    set worst ""
    foreach {-> value verdict} $slacks {
        if {![regexp "^$number\$" $value]} {
            error "slack '$value' is not a number"
        }
        if {!(($verdict eq "MET" && $value >= 0) || ($verdict eq "VIOLATED" && $value < 0))} {
            error "slack $value disagrees with its verdict $verdict"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# The three figures from the four reports of one run
proc flow_figures {drc_report routing_log slow_log fast_log} {
    set routing [read_text $routing_log]
    set violations [expr {[drc_count [read_text $drc_report]]
        + [antenna_count $routing] + [unrouted_count $routing]}]
    return [dict create \
        violations     $violations \
        setup_slack_ns [worst_slack [read_text $slow_log] slow max] \
        hold_slack_ns  [worst_slack [read_text $fast_log] fast min]]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- flow

proc run_step {name log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set handle [open $log]
        set tail [lrange [split [read $handle] "\n"] end-20 end]
        close $handle
        error "$name failed, see $log:\n[join $tail "\n"]"
    }
}

proc run_flow {root run} {
    global env
    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not name an OpenROAD flow"
    }
    file mkdir $run
    set run [file normalize $run]
    foreach folder {logs objects reports results} {
        file delete -force [file join $run $folder]
    }

    # Every stray file of the flow lands in the run folder.
    cd $run
    run_step "the flow" $run/flow_make.log \
        make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$run finish

    set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
    set results $run/results/ihp-sg13g2/rf_bist/base
    set reports $run/reports/ihp-sg13g2/rf_bist/base
    set env(FLOW_RESULTS) $results
    set env(FLOW_REPORTS) $run
    set env(FLOW_SDC)     $root/flow/constraint.sdc
    set openroad [list openroad -no_init -threads 2 -exit]

    run_step "the routing check" $run/flow_routing.log {*}$openroad $root/flow/check_routing.tcl
    foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set env(FLOW_CORNER)  $corner
        set env(FLOW_LIBERTY) $platform/lib/$liberty
        run_step "timing at $corner" $run/flow_$corner.log {*}$openroad $root/flow/time_corner.tcl
    }

    set figures [flow_figures $reports/5_route_drc.rpt $run/flow_routing.log \
        $run/flow_slow.log $run/flow_fast.log]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv]} {
        set run [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set run $env(SIGNOFF_DIR)
    } else {
        set run $root/build/flow
    }
    if {[catch {run_flow $root $run} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
