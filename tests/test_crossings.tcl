#!/usr/bin/env tclsh
# ============================================================================
# test_crossings.tcl    Known-answer tests of scripts/crossings.tcl
# ============================================================================
#
# Run from the project root: tclsh tests/test_crossings.tcl

set cases tests/cases
source [file join [file dirname [info script]] support.tcl]
source scripts/crossings.tcl

# Value of one figure, or "" when it is missing
proc value_of {parsed name {where ""}} {
    foreach figure [dict get $parsed figures] {
        if {[lindex $figure 0] eq $where && [lindex $figure 1] eq $name} {
            return [lindex $figure 2]
        }
    }
    return ""
}

# Figures in order, with signs and exponents kept
set parsed [parse_run [read_case crossings_leakage_run.txt] leakage ss_cold]
set figures {}
foreach figure [dict get $parsed figures] {
    lappend figures [lindex $figure 1] [lindex $figure 2]
}
report "leakage figures read" [expr {[dict get $parsed error] eq ""
    && [llength $figures] == 8}] "got '$figures', error '[dict get $parsed error]'"
report "per_bit_na value" [expr {[dict get $figures per_bit_na] == 2.3405}] \
    "per_bit_na = [dict get $figures per_bit_na]"
report "negative value keeps its sign" [expr {[dict get $figures i_driver] == -3.3391e-09}] \
    "i_driver = [dict get $figures i_driver]"
report "exponent kept" [expr {abs([dict get $figures i_column] / 3.7448e-08 - 1) < 1e-9}] \
    "i_column = [dict get $figures i_column]"
report "row verdicts kept" [expr {[llength [dict get $parsed rows]] == 2}] \
    "rows '[dict get $parsed rows]'"

# A run whose measure failed
set parsed [parse_run [read_case crossings_failed_run.txt] restore fs_cold_high]
report "failed run is an error" [expr {[string match "*rst_end found nothing*" \
    [dict get $parsed error]] && ![llength [dict get $parsed figures]]}] \
    "error '[dict get $parsed error]'"

# A value that is not a number
set parsed [parse_run [read_case crossings_garbled_run.txt] snm ff_wcs]
report "garbled value is an error" [expr {[dict get $parsed error] ne ""
    && ![llength [dict get $parsed figures]]}] "figures '[dict get $parsed figures]'"

# Output of another corner, and no output at all
set parsed [parse_run [read_case crossings_other_corner_run.txt] snm ff_wcs]
report "other corner is an error" [expr {[dict get $parsed error] ne ""}] \
    "figures '[dict get $parsed figures]'"
set parsed [parse_run "" snm ff_wcs]
report "empty output is an error" [expr {[dict get $parsed error] ne ""}] "no error"
set parsed [parse_run "snm ff_wcs: " snm ff_wcs]
report "empty figure line is an error" [expr {[dict get $parsed error] ne ""}] "no error"

# Two temperatures, a range value and figures that signoff left out
set parsed [parse_run [read_case crossings_access_run.txt] access ss_cold]
report "both temperatures read" [expr {[value_of $parsed t_access_ns temp=-40] == 1.9013
    && [value_of $parsed t_access_ns temp=85] == 1.8577}] "figures '[dict get $parsed figures]'"
report "range value kept" [expr {[value_of $parsed sample temp=85] eq "2.7137e-06..1.08"}] \
    "sample = '[value_of $parsed sample temp=85]'"
report "left-out figures counted" [expr {[dict get $parsed more] == 12}] "more = [dict get $parsed more]"
report "no error on a clean access run" [expr {[dict get $parsed error] eq ""}] [dict get $parsed error]

# One temperature failed, the other still read
set parsed [parse_run [read_case crossings_access_half_run.txt] access ss_cold]
report "failed temperature is an error" [string match "temp=-40 the measure*" \
    [dict get $parsed error]] "error '[dict get $parsed error]'"
report "other temperature still read" [expr {[value_of $parsed t_access_ns temp=85] == 1.8577}] \
    "figures '[dict get $parsed figures]'"

# Summary lists figures, rows and failures
set results [list \
    [list ss_cold leakage [parse_run [read_case crossings_leakage_run.txt] leakage ss_cold]] \
    [list fs_cold_high restore [parse_run [read_case crossings_failed_run.txt] restore fs_cold_high]]]
set text [summary_text $results "title"]
report "summary holds a figure" [regexp -line {^ss_cold +leakage +- +per_bit_na +2.3405$} $text] $text
report "summary holds a failure" [regexp -line {^fs_cold_high +restore +the measure rst_end} $text] $text
report "summary holds a row" [regexp -line {^ss_cold +leakage +row leakage, missed} $text] $text
report "failures counted" [expr {[failure_count $results] == 1}] "[failure_count $results]"
set clean [list [lindex $results 0]]
report "clean summary says none" [regexp -line {^none$} [summary_text $clean "title"]] "no 'none'"

puts "$passed passed, $failed failed"
