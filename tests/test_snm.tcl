#!/usr/bin/env tclsh
# ============================================================================
# test_snm.tcl    Known-answer tests of scripts/snm.tcl
# ============================================================================
#
# Run from the project root: tclsh tests/test_snm.tcl

unset -nocomplain env(SIGNOFF_DIR)
set cases tests/cases
source [file join [file dirname [info script]] support.tcl]

# Returns {exit_code output}, stderr merged into the output
proc run_snm {args} {
    set status [catch {exec [info nameofexecutable] scripts/snm.tcl {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Expected figures in mV, to within 0.5 mV
proc expect_margin {name q0 q1 hold args} {
    lassign [run_snm {*}$args] code output
    if {$code != 0} {
        report $name 0 "exit $code: $output"
        return
    }
    foreach {figure_name wanted} [list lobe_q0_mv $q0 lobe_q1_mv $q1 hold_snm_mv $hold] {
        set value [figure $output $figure_name]
        if {![string is double -strict $value] || abs($value - $wanted) > 0.5} {
            report $name 0 "$figure_name = '$value', expected $wanted"
            return
        }
    }
    report $name 1 ""
}

proc expect_failure {name args} {
    lassign [run_snm {*}$args] code output
    if {$code == 0} {
        report $name 0 "exit 0, expected a failure: $output"
    } elseif {[figure $output hold_snm_mv] ne ""} {
        report $name 0 "failed but printed a margin: $output"
    } elseif {![string match "snm.tcl: *" $output]} {
        report $name 0 "no message: $output"
    } else {
        report $name 1 ""
    }
}

# ----------------------------------------------------------------------------
# Known margins
# ----------------------------------------------------------------------------

# Ideal inverters switching at VM on a supply V give lobes of min(VM_q, V - VM_qb)
# and min(V - VM_q, VM_qb). A piecewise-linear pair of gain k, centred on V/2,
# gives V (k - 1) / (2 k) in each lobe.
expect_margin "step inverters, VDD/2" 600 600 600 \
    $cases/snm_step_q.txt $cases/snm_step_qb.txt
expect_margin "gain of 4, 1.2 V * 3 / 8" 450 450 450 \
    $cases/snm_gain4_q.txt $cases/snm_gain4_qb.txt
expect_margin "unequal lobes, small lobe holds 0" 300 600 300 \
    $cases/snm_skew_q.txt $cases/snm_skew_qb.txt
expect_margin "unequal lobes, files swapped" 600 300 300 \
    $cases/snm_skew_qb.txt $cases/snm_skew_q.txt
expect_margin "one crossing in mid-sweep" 0 0 0 \
    $cases/snm_mono_q.txt $cases/snm_mono_qb.txt
expect_margin "one crossing at a corner" 0 0 0 \
    $cases/snm_step_q.txt $cases/snm_weak_qb.txt

# Default curves from the run folder
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set folder [file join $temporary test_snm_[pid]]
file mkdir $folder
file copy $cases/snm_skew_q.txt [file join $folder snm_vtc_q.txt]
file copy $cases/snm_skew_qb.txt [file join $folder snm_vtc_qb.txt]
set env(SIGNOFF_DIR) $folder
expect_margin "curves from SIGNOFF_DIR" 300 600 300
unset env(SIGNOFF_DIR)

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

expect_failure "no SIGNOFF_DIR and no curves"
expect_failure "missing file" \
    $cases/snm_absent.txt $cases/snm_step_qb.txt
set empty [file join $folder empty.txt]
close [open $empty w]
expect_failure "empty file" \
    $cases/snm_step_q.txt $empty
expect_failure "column names and no data" \
    $cases/snm_header_only.txt $cases/snm_step_qb.txt
expect_failure "garbled value" \
    $cases/snm_garbled_q.txt $cases/snm_step_qb.txt
expect_failure "row with two columns" \
    $cases/snm_short_row_q.txt $cases/snm_step_qb.txt
expect_failure "one sweep cut short" \
    $cases/snm_half_q.txt $cases/snm_step_qb.txt
expect_failure "both sweeps cut short, one crossing left" \
    $cases/snm_half_q.txt $cases/snm_half_qb.txt
expect_failure "one crossing, near miss at an end" \
    $cases/snm_mono_q.txt $cases/snm_nearly_qb.txt
expect_failure "two crossings, one lobe closed" \
    $cases/snm_step_q.txt $cases/snm_touch_qb.txt
file delete -force $folder

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
