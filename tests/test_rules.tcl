#!/usr/bin/env tclsh
# ============================================================================
# test_rules.tcl    Known-answer tests of layout/rules.py
# ============================================================================
#
# Run from the project root: tclsh tests/test_rules.tcl
# The layouts are written at test time by tests/cases/make_rule_cases.py.

source [file join [file dirname [info script]] support.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set cases tests/cases
set work build/tests/rules

# Returns {exit_code output}, stderr merged into the output
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    return [list $code $output]
}

proc run_rules {args} {
    global python
    return [run_command $python layout/rules.py {*}$args]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc gds {name} {
    global work
    return [file join $work $name.gds]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The figure may sit above the exact distance by the search tolerance, never
# below it.
proc expect_tie {name wanted args} {
    lassign [run_rules {*}$args] code output
    set value [figure $output tie_distance_um]
    if {$code != 0} {
        report $name 0 "exit $code: $output"
    } elseif {![string is double -strict $value]} {
        report $name 0 "tie_distance_um = '$value'"
    } elseif {$value < $wanted - 0.0005 || $value > $wanted + 0.05} {
        report $name 0 "tie_distance_um = $value, expected $wanted"
    } else {
        report $name 1 ""
    }
    return $output
}

proc expect_spacing {name wanted args} {
    lassign [run_rules {*}$args] code output
    set value [figure $output spacing_violations]
    set lines [regexp -all -line {^violation .* um < } $output]
    if {$code != 0} {
        report $name 0 "exit $code: $output"
    } elseif {$value ne $wanted} {
        report $name 0 "spacing_violations = '$value', expected $wanted"
    } elseif {$lines != $wanted} {
        report $name 0 "$lines violation lines for $wanted violations: $output"
    } else {
        report $name 1 ""
    }
    return $output
}

proc expect_line {name pattern output} {
    report $name [regexp -line -- $pattern $output] "no line like '$pattern' in: $output"
}

proc expect_failure {name args} {
    lassign [run_rules {*}$args] code output
    if {$code == 0} {
        report $name 0 "exit 0, expected a failure: $output"
    } elseif {[regexp -line {^\w+ = } $output]} {
        report $name 0 "failed but printed a figure: $output"
    } elseif {![string match "rules.py: *" $output]} {
        report $name 0 "no message: $output"
    } else {
        report $name 1 ""
    }
}

# ----------------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------------

# A missing Python or klayout module fails here and stops the run
lassign [run_command $python tests/cases/make_rule_cases.py $work] code output
if {$code != 0} {
    report "test layouts written by $python" 0 $output
    puts "$passed passed, $failed failed"
    exit 1
}

# ----------------------------------------------------------------------------
# Tie distance
# ----------------------------------------------------------------------------

expect_tie "N+ 19.5 um from a tie"           19.5  [gds tie_19p5]
set output [expect_tie "N+ 20.5 um from a tie" 20.5 [gds tie_20p5]]
expect_line "LU.b violation at the far end" \
    {^violation +Activ +LU\.b +20\.50\d um > 20\.0 um at \(21\.500, } $output
expect_tie "diagonal, 19.5 um"               19.5  [gds tie_diagonal_19p5]
expect_tie "diagonal, 20.5 um"               20.5  [gds tie_diagonal_20p5]
expect_tie "midway between two ties"         19.5  [gds tie_between_19p5]
expect_tie "two areas, far one first"        19.5  [gds tie_two_far_first]
expect_tie "two areas, near one first"       19.5  [gds tie_two_near_first]
expect_tie "one near area"                   12.207 [gds tie_near_12p2]
expect_tie "two files, far one first"        19.5  [gds tie_19p5] [gds tie_near_12p2]
expect_tie "two files, near one first"       19.5  [gds tie_near_12p2] [gds tie_19p5]
expect_tie "n-tap in NWell is no tie"        24.0  [gds tie_decoy_ntap]
expect_tie "p+ in NWell is no tie"           24.0  [gds tie_decoy_pdiff_in_nwell]
expect_tie "uncontacted p+ is no tie"        24.0  [gds tie_decoy_uncontacted]
expect_tie "N+ in NWell needs no tie"        5.0   [gds tie_nwell_n_5]
expect_tie "named top cell, far"             19.5  [gds two_tops]:far
expect_tie "named top cell, near"            12.207 [gds two_tops]:near

# No tie anywhere must fail a 20 um limit, whatever else the files hold
foreach files [list [list [gds tie_none]] [list [gds tie_19p5] [gds tie_none]]] {
    lassign [run_rules {*}$files] code output
    set value [figure $output tie_distance_um]
    set name "no tie in [file tail [lindex $files end]] of [llength $files] files"
    if {$value eq ""} {
        report $name 0 "no figure: $output"
    } elseif {[string is double -strict $value] && $value <= 20.0} {
        report $name 0 "tie_distance_um = $value passes 20 um"
    } else {
        report $name 1 ""
    }
}

# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

set output [expect_spacing "Metal1 0.21 um beside 0.31 um"  1 [gds m1_wide_0p21]]
expect_line "M1.e violation at the gap" \
    {^violation +Metal1 +M1\.e +0\.210 um < 0\.22 um at \(0\.415, 1\.000\)$} $output
expect_spacing "Metal1 0.23 um beside 0.31 um"      0 [gds m1_wide_0p23]
expect_spacing "Metal1 0.21 um beside 0.29 um"      0 [gds m1_narrow_0p21]
expect_spacing "Metal1 run of 0.9 um"               0 [gds m1_run_0p9]
expect_spacing "Metal1 run of 1.1 um"               1 [gds m1_run_1p1]
expect_spacing "Metal1 two wide lines, one gap"     1 [gds m1_both_wide_0p21]
set output [expect_spacing "Metal2 0.23 um beside 0.40 um" 1 [gds m2_wide_0p23]]
expect_line "M2.e violation" {^violation +Metal2 +M2\.e +0\.230 um < 0\.24 um } $output
expect_spacing "Metal2 0.25 um beside 0.40 um"      0 [gds m2_wide_0p25]
expect_spacing "Metal2 0.23 um beside 0.38 um"      0 [gds m2_narrow_0p23]
set output [expect_spacing "Metal5 0.23 um beside 0.40 um" 1 [gds m5_wide_0p23]]
expect_line "M5.e violation" {^violation +Metal5 +M5\.e +0\.230 um < 0\.24 um } $output
expect_spacing "Metal5 0.25 um beside 0.40 um"      0 [gds m5_wide_0p25]
set output [expect_spacing "Metal1 0.59 um beside 10.1 um" 1 [gds m1_huge_0p59]]
expect_line "M1.f violation" {^violation +Metal1 +M1\.f +0\.590 um < 0\.60 um } $output
expect_spacing "Metal1 0.61 um beside 10.1 um"      0 [gds m1_huge_0p61]
expect_spacing "Metal1 0.59 um, run of 9 um"        0 [gds m1_huge_run_9]
expect_spacing "Metal4 0.59 um beside 10.1 um"      1 [gds m4_huge_0p59]
expect_spacing "Metal4 0.61 um beside 10.1 um"      0 [gds m4_huge_0p61]
set output [expect_spacing "TopMetal2 4.9 um, run of 51 um" 1 [gds tm2_4p9]]
expect_line "TM2.bR violation" {^violation +TopMetal2 +TM2\.bR +4\.900 um < 5\.00 um } $output
expect_spacing "TopMetal2 5.1 um, run of 51 um"     0 [gds tm2_5p1]
expect_spacing "TopMetal2 4.9 um, run of 49 um"     0 [gds tm2_run_49]
expect_spacing "violations summed over files"       3 \
    [gds m1_wide_0p21] [gds m1_wide_0p23] [gds m2_wide_0p23] [gds tm2_4p9]

# ----------------------------------------------------------------------------
# Netlist of the same cell
# ----------------------------------------------------------------------------

expect_tie "two gates, one device of two fingers" 5.099 \
    --netlist $cases/rules_gates_flat.spice [gds gates_two]
expect_tie "two gates, two devices in a subcircuit" 5.099 \
    --netlist $cases/rules_gates_nested.spice [gds gates_two]
expect_failure "one transistor for two gates" \
    --netlist $cases/rules_gates_one.spice [gds gates_two]
expect_failure "no subcircuit of the top cell's name" \
    --netlist $cases/rules_gates_other.spice [gds gates_two]
expect_failure "missing netlist" \
    --netlist $cases/rules_gates_absent.spice [gds gates_two]

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

expect_failure "no file given"
expect_failure "missing file"                 [gds absent]
expect_failure "missing file after a good one" [gds tie_19p5] [gds absent]
expect_failure "garbled file"                 [gds garbled]
expect_failure "truncated file"               [gds truncated]
expect_failure "no cell at all"               [gds no_cells]
expect_failure "empty top cell"               [gds empty]
expect_failure "two top cells, none named"    [gds two_tops]
expect_failure "named cell missing"           [gds tie_19p5]:absent

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
