#!/usr/bin/env tclsh
# ============================================================================
# test_defect.tcl    Known-answer tests of scripts/defect.tcl
# ============================================================================
#
# Run from the project root: tclsh tests/test_defect.tcl

set cases tests/cases
source [file join [file dirname [info script]] support.tcl]
source scripts/defect.tcl

proc near {value expected tolerance} {
    return [expr {$value ne "" && abs($value - $expected) <= $tolerance}]
}

# Lines of a log in the opposite order, the closing lines kept last
proc reversed {text} {
    set runs {}
    set rest {}
    foreach line [split $text "\n"] {
        if {[string match "defect: *" $line]} {
            lappend runs $line
        } else {
            lappend rest $line
        }
    }
    return [join [concat [lreverse $runs] $rest] "\n"]
}

# ---------------------------------------------------------------- parsing

set text [read_case defect_o2_run.txt]
set parsed [parse_defect_log $text defect_o2]
set runs [lmap run [dict get $parsed runs] {judge $run}]
report "clean log reads" [expr {[dict get $parsed error] eq "" && [llength $runs] == 12}] \
    "[llength $runs] runs, error '[dict get $parsed error]'"
set run [lindex $runs 2]
report "fields of a run" [expr {[dict get $run value] == 1e7 && [dict get $run first] == 1
    && [dict get $run cycle] == 3 && [dict get $run margin] == 0
    && [dict get $run grd_mv] == 600 && [dict get $run charge_ns] == 5}] "run '$run'"
report "exponent with a capital E" [near [dict get [lindex $runs 0] dout_mv] 6.8e-5 1e-12] \
    "dout_mv = [dict get [lindex $runs 0] dout_mv]"
report "elapsed seconds" [near [elapsed_seconds $text] 312.5 1e-9] "got '[elapsed_seconds $text]'"

# ---------------------------------------------------------------- judging

report "599 mV of 1200 reads 0" [dict get [lindex $runs 2] read0] "read0 = [dict get [lindex $runs 2] read0]"
report "1199.9 mV reads 1, a failed read 0" [expr {![dict get [lindex $runs 3] read0]}] \
    "read0 = [dict get [lindex $runs 3] read0]"
report "601 mV fails read 0" [expr {![dict get [lindex $runs 11] read0]}] \
    "read0 = [dict get [lindex $runs 11] read0]"
report "601 mV before the read is row 14's read 1" [dict get [lindex $runs 9] read1] \
    "read1 = [dict get [lindex $runs 9] read1]"
set low [judge [dict replace [lindex $runs 9] before_mv 599]]
report "599 mV before the read fails row 14's read 1" [expr {![dict get $low read1]}] \
    "read1 = [dict get $low read1]"

# ---------------------------------------------------------------- findings, both orders

set reversed_runs [lmap run [dict get [parse_defect_log [reversed $text] defect_o2] runs] {judge $run}]
foreach {order list} [list "in order" $runs "reversed" $reversed_runs] {
    report "W1-W1-W0 margin fails from 10 M, $order" \
        [expr {[first_failure $list 1 3 1] eq {1e7 1}}] "got '[first_failure $list 1 3 1]'"
    report "W1-W1-W0 normal fails from 100 M, $order" \
        [expr {[first_failure $list 1 3 0] eq {1e8 1}}] "got '[first_failure $list 1 3 0]'"
    report "W0-W0-W0 margin fails from 100 M, $order" \
        [expr {[first_failure $list 0 3 1] eq {1e8 1}}] "got '[first_failure $list 0 3 1]'"
    report "W0-W0-W0 normal never fails, $order" \
        [expr {[first_failure $list 0 3 0] eq {{} 1}}] "got '[first_failure $list 0 3 0]'"
    report "masked runs, $order" [expr {[masked $list] eq {{1e7 3 1} {1e8 3 0}}}] \
        "got '[masked $list]'"
    report "normal-mode gate threshold, $order" [expr {[gate_threshold $list 0] eq {60 300}}] \
        "got '[gate_threshold $list 0]'"
    report "margin-mode gate threshold, $order" [expr {[gate_threshold $list 1] eq {600 1190}}] \
        "got '[gate_threshold $list 1]'"
    # tau = 5 ns / ln 2 at 10 M and 25 ns / ln(4/3) at 100 M
    lassign [gate_capacitance $list] count lowest median highest
    report "gate capacitance, $order" [expr {$count == 4 && [near $lowest 0.72135 2e-5]
        && [near $highest 0.86901 2e-5] && [near $median 0.79518 2e-5]}] \
        "got $count $lowest $median $highest"
}

# A higher value that passes again is flagged
set bumpy [lmap run $runs {
    expr {[dict get $run value] == 1e8 && [dict get $run first] == 1 && [dict get $run margin] == 1
          ? [dict replace $run read0 1] : $run}
}]
report "non-monotonic sweep flagged" [expr {[first_failure $bumpy 1 3 1] eq {1e7 0}}] \
    "got '[first_failure $bumpy 1 3 1]'"

# ---------------------------------------------------------------- bad input

foreach {name bench expected} {
    defect_o2_garbled.txt     defect_o2 "unreadable line*79O*"
    defect_o2_missing_key.txt defect_o2 "unreadable line*rbl_mv=402*"
    defect_o2_truncated.txt   defect_o2 "*stopped before its last run"
    defect_o2_run.txt         defect_o3 "unreadable line*"
} {
    set parsed [parse_defect_log [read_case $name] $bench]
    report "$name as $bench is an error" [string match $expected [dict get $parsed error]] \
        "error '[dict get $parsed error]'"
}
set parsed [parse_defect_log "" defect_o2]
report "empty log is an error" [string match "no run*" [dict get $parsed error]] \
    "error '[dict get $parsed error]'"
set parsed [parse_defect_log [string map {"runs = 12" "runs = 13"} $text] defect_o2]
report "run count mismatch is an error" [string match "*printed 13 runs, 12 read" \
    [dict get $parsed error]] "error '[dict get $parsed error]'"
report "no elapsed time" [expr {[elapsed_seconds "Total elapsed time (seconds) = nan"] eq ""}] \
    "got '[elapsed_seconds "Total elapsed time (seconds) = nan"]'"

# ---------------------------------------------------------------- timing and summary

set timing [parse_figures [read_case defect_timing_run.txt]]
report "timing figures" [expr {[dict get $timing wr_fall_ns] == 1.97601
    && [near [dict get $timing clk_rise] 1.2033e-8 1e-15]}] "timing '$timing'"
report "garbled timing figure dropped" [expr {![dict exists $timing wl_rise_ns]}] "timing '$timing'"

lassign [summary_text [dict create defect_o2 [parse_defect_log $text defect_o2]] $timing {title}] \
    summary failures
report "missing timing figures fail the summary" [expr {$failures == 3
    && [string match "*defect_timing: no wl_rise_ns*" $summary]}] "failures $failures"
report "summary row" [regexp {O2\s+10 M\s+W1-W1-W0-R0\s+short\s+pass\s+FAIL\s+310\s+790\s+600 pass} \
    $summary] $summary
report "summary threshold" [string match "*Margin mode: the read fails with the RD gate at 600 mV and passes at 1190 mV\n*" \
    $summary] $summary
report "summary finding" [string match "*W1-W1-W0-R0, short gap: margin mode fails from 10 Mohm, normal mode from 100 Mohm*" \
    $summary] $summary
set complete [dict merge $timing {wl_rise_ns 0.39 wl_fall_ns 2.22 rst_on_ns 0.26}]
lassign [summary_text [dict create defect_o2 [parse_defect_log $text defect_o2]] $complete {title}] \
    summary failures
report "clean summary has no failure" [expr {$failures == 0}] "failures $failures"
lassign [summary_text [dict create defect_o2 [parse_defect_log "" defect_o2]] $complete {title}] \
    summary failures
report "empty log fails the summary" [expr {$failures == 1}] "failures $failures"

puts "$passed passed, $failed failed"
