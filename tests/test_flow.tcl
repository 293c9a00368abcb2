#!/usr/bin/env tclsh
# ============================================================================
# test_flow.tcl    Known-answer tests of the figures of flow/run.tcl
# ============================================================================
#
# Run from the project root: tclsh tests/test_flow.tcl

set cases tests/cases
source [file join [file dirname [info script]] support.tcl]
source flow/run.tcl

proc case {name} {
    global cases
    return [read_text [file join $cases $name]]
}

# Result of a script, or "error: message"
proc outcome {script} {
    if {[catch {uplevel #0 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc fails {name script pattern} {
    set result [outcome $script]
    report $name [string match "error: $pattern" $result] "got '$result'"
}

# ---------------------------------------------------------------- DRC report

set result [outcome {drc_count [case flow_drc_three.rpt]}]
report "three DRC violations read as 3" [expr {$result eq "3"}] "got '$result'"
set result [outcome {drc_count [case flow_drc_empty.rpt]}]
report "empty DRC report reads 0" [expr {$result eq "0"}] "got '$result'"
fails "cut DRC report fails" {drc_count [case flow_drc_garbled.rpt]} "unexpected line*"
fails "missing DRC report fails" {drc_count [case flow_drc_none.rpt]} "*missing*"

# ---------------------------------------------------------------- antennas and unrouted nets

set result [outcome {list [antenna_count [case flow_routing_faults.txt]] \
    [unrouted_count [case flow_routing_faults.txt]]}]
report "two antenna nets and one unrouted net" [expr {$result eq "2 1"}] "got '$result'"
set result [outcome {list [antenna_count [case flow_routing_clean.txt]] \
    [unrouted_count [case flow_routing_clean.txt]]}]
report "clean routing reads 0 and 0" [expr {$result eq "0 0"}] "got '$result'"
fails "worded antenna count fails" {antenna_count [case flow_routing_garbled.txt]} "*not a number"
fails "missing unrouted count fails" {unrouted_count [case flow_routing_cut.txt]} "expected one*found 0"
fails "missing antenna summary fails" {antenna_count [case flow_slow_met_first.txt]} "expected one*found 0"

# ---------------------------------------------------------------- setup and hold slack

foreach name {flow_slow_met_first.txt flow_slow_worst_first.txt} {
    set result [outcome {worst_slack [case $name] slow max}]
    report "worst setup slack of $name is -0.412" [expr {$result eq "-0.412"}] "got '$result'"
}
foreach name {flow_fast_met_first.txt flow_fast_worst_first.txt} {
    set result [outcome {worst_slack [case $name] fast min}]
    report "worst hold slack of $name is 0.042" [expr {$result eq "0.042"}] "got '$result'"
}
fails "fast report read as slow fails" {worst_slack [case flow_slow_other_corner.txt] slow max} \
    "*corner fast*"
fails "fast Liberty under a slow header fails" {worst_slack [case flow_slow_fast_liberty.txt] slow max} \
    "*corner slow with sg13g2_stdcell_fast*"
fails "hold path in a setup report fails" {worst_slack [case flow_slow_hold_path.txt] slow max} \
    "*min path*"
fails "setup report read for hold fails" {worst_slack [case flow_slow_met_first.txt] fast min} "*corner*"
fails "violated slack with a plus sign fails" {worst_slack [case flow_slow_wrong_sign.txt] slow max} \
    "*disagrees*"
fails "report without paths fails" {worst_slack [case flow_slow_no_paths.txt] slow max} "no slack*"
fails "garbled slack fails" {worst_slack [case flow_slow_garbled.txt] slow max} "*not a number"
fails "report without the derates fails" {worst_slack [case flow_slow_no_derate.txt] slow max} \
    "*derates 1.0 and 1.0*"
fails "missing timing report fails" {worst_slack [case flow_slow_none.txt] slow max} "*missing*"

# ---------------------------------------------------------------- figures of one run

set result [outcome {flow_figures $cases/flow_drc_three.rpt $cases/flow_routing_faults.txt \
    $cases/flow_slow_met_first.txt $cases/flow_fast_worst_first.txt}]
report "figures sum the violations and keep each slack" \
    [expr {$result eq "violations 6 setup_slack_ns -0.412 hold_slack_ns 0.042"}] "got '$result'"
fails "a missing report fails the figures" {flow_figures $cases/flow_drc_three.rpt \
    $cases/flow_routing_faults.txt $cases/flow_slow_met_first.txt $cases/flow_fast_none.txt} "*missing*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
