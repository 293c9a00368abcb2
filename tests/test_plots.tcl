#!/usr/bin/env tclsh
# ============================================================================
# test_plots.tcl    Known-answer tests of the plot script's readers
# ============================================================================
#
# Run from the project root: tclsh tests/test_plots.tcl

source [file join [file dirname [info script]] support.tcl]
source scripts/plots.tcl

# values.csv
set text "row,where,value,unit,netlist\naccess,tt temp=-40,2.10202,ns,schematic\naccess,tt temp=85,2.18327,ns,schematic\nmargin_ratio,tt,0.47718,,schematic\nhold_snm,\"tt, 3sigma of 30 samples\",426.64,mV,configured\n"
set values [read_values $text]
report "access at one temperature" [expr {[value_at $values access "tt temp=85"] == 2.18327}] \
    "got [value_at $values access {tt temp=85}]"
report "the other temperature is kept apart" [expr {[value_at $values access "tt temp=-40"] == 2.10202}] \
    "got [value_at $values access {tt temp=-40}]"
report "row with an empty unit" [expr {[value_at $values margin_ratio tt] == 0.47718}] \
    "got [value_at $values margin_ratio tt]"
report "quoted place with a comma" [expr {[value_at $values hold_snm "tt, 3sigma of 30 samples"] == 426.64}] \
    "quoted field not read"
report "missing row fails" [raises { value_at $values access "ss temp=85" } "*no access at ss*"] \
    "a missing corner was accepted"
report "missing header fails" [raises { read_values "access,tt,2.1,ns,schematic\n" } "*header*"] \
    "a file without its header was accepted"
report "garbled value fails" [raises {
    read_values "row,where,value,unit,netlist\naccess,tt,2.1x,ns,schematic\n"
} "*not understood*"] "a garbled value was accepted"

# Bench log figures
set log "transistor_access_ns = 2.0952\naccess_ns = 2.0688\nratio = 0.4002\n"
report "access_ns is not transistor_access_ns" [expr {[log_figure $log access_ns] == 2.0688}] \
    "got [log_figure $log access_ns]"
report "negative figure keeps its sign" [expr {[log_figure "ratio = -0.25\n" ratio] == -0.25}] \
    "got [log_figure {ratio = -0.25} ratio]"
report "missing figure fails" [raises { log_figure $log t_hold_ns } "*found 0*"] \
    "a missing figure was accepted"
report "repeated figure fails" [raises { log_figure "ratio = 0.4\nratio = 0.5\n" ratio } "*found 2*"] \
    "a repeated figure was accepted"

# wrdata waves, time in seconds in every other column
set waves " 1.00000000e-09  1.0  1.00000000e-09  0.5\n"
for {set step 2} {$step <= 14} {incr step} {
    append waves " ${step}.0e-09  [expr {$step / 10.0}]  ${step}.0e-09  0.25\n"
}
set rows [read_waves $waves 2.0 13.0]
report "wave window and units" [expr {[llength $rows] == 12 && [lindex $rows 0] eq "2.0000 0.20000 0.25000"}] \
    "got [llength $rows] rows, first '[lindex $rows 0]'"
report "too few points fail" [raises { read_waves $waves 2.0 5.0 } "*fewer than ten*"] \
    "four points were accepted"
report "odd column count fails" [raises { read_waves " 1e-9 0.5 1e-9\n" 0 2 } "*not understood*"] \
    "an odd line was accepted"

puts "$passed passed, $failed failed"
