#!/usr/bin/env tclsh
# ============================================================================
# test_model.tcl    Known-answer tests of the model bench and the model
# ============================================================================
#
# Run from the project root: tclsh tests/test_model.tcl

source [file join [file dirname [info script]] support.tcl]
source scripts/model_lib.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- figures

set figures [parse_figures [read_case model_column.txt] [dict get $deck_figures column] column.log]
report "column figures read" [expr {[dict size $figures] == 5}] "got $figures"
report "capacitance value" [near [dict get $figures c_rbl_ff] 22.7897 1e-9] \
    "c_rbl_ff = [dict get $figures c_rbl_ff]"
report "measure lines of the same name are not figures" \
    [near [dict get $figures t_sense_ns] 0.414958 1e-9] "t_sense_ns = [dict get $figures t_sense_ns]"
report "missing figure fails" [raises {
    parse_figures [read_case model_column_short.txt] [dict get $deck_figures column] column.log
} "*no figure t_dout_rise_ns*"] "a log without t_dout_rise_ns was accepted"
report "garbled figure fails" [raises {
    parse_figures "c_rbl_ff = 2x.5\n" {c_rbl_ff} case
} "*not a number*"] "a garbled value was accepted"
report "figure printed twice fails" [raises {
    parse_figures "t_sense_ns = 0.4\nt_sense_ns = 0.5\n" {t_sense_ns} case
} "*twice*"] "a repeated figure was accepted"

# ---------------------------------------------------------------- gate law

# Currents from a known law, I = 50 * ((Vg - 0.45) / (1.2 - 0.45))^1.3
set law {apply {{vg} { expr {50.0 * pow(($vg - 0.45) / 0.75, 1.3)} }}}
lassign [gate_law 1.2 [{*}$law 1.2] [{*}$law [expr {0.75 * 1.2}]] [{*}$law [expr {0.5 * 1.2}]]] vt alpha
report "gate law threshold" [near $vt 0.45 1e-6] "V_T = $vt"
report "gate law exponent" [near $alpha 1.3 1e-5] "ALPHA = $alpha"
report "currents out of order fail" [raises { gate_law 1.2 10.0 30.0 40.0 } "*not rising*"] \
    "falling currents were accepted"

# ---------------------------------------------------------------- parameters

proc block_figures {vdd} {
    return [dict create \
        control_read   [dict create t_rd_en_ns 0.30 rd_en_rise_ns 0.09 vdd_v $vdd] \
        control_strobe [dict create t_strobe_ns 0.13 strobe_rise_ns 0.12 vdd_v $vdd] \
        decoder        [dict create t_decode_ns 0.24 rwl_rise_ns 0.13 vdd_v $vdd] \
        column         [dict create c_rbl_ff 20.0 t_sense_ns 0.40 \
                            t_dout_fall_ns 0.37 t_dout_rise_ns 0.44 vdd_v $vdd] \
        replica_normal [dict create c_replica_ff 40.0 v_detect_v 0.20 t_window_ns 0.80 \
                            t_replica_wl_ns 0.35 detect_rise_ns 0.07 vdd_v $vdd] \
        replica_margin [dict create c_replica_ff 40.0 v_detect_v 0.10 t_window_ns 0.40 \
                            t_replica_wl_ns 0.35 detect_rise_ns 0.06 vdd_v $vdd] \
        stack          [dict create i_full_ua 50.0 i_high_ua [{*}$::law 0.9] \
                            i_low_ua [{*}$::law 0.6] vdd_v $vdd v_boost_v 0.1] \
        sense          [dict create v_switch_v 0.60 vdd_v $vdd]]
}

set parameters [model_parameters [block_figures 1.2] 1.2]
# 50 uA through 20 fF to 0.6 V as an RC of 0.6 V / (50 uA ln 2) takes
# 0.24 ns of the 0.40 ns sense time; 40 fF over 1.0 V in 0.8 and 0.4 ns
report "sense stage delay" [near [dict get $parameters T_INV] 0.16 1e-9] \
    "T_INV = [dict get $parameters T_INV]"
report "stack current in amperes" [near [dict get $parameters I_STACK] 50e-6 1e-15] \
    "I_STACK = [dict get $parameters I_STACK]"
report "normal replica current" [near [dict get $parameters I_NORMAL] 50e-6 1e-12] \
    "I_NORMAL = [dict get $parameters I_NORMAL]"
report "margin replica current" [near [dict get $parameters I_MARGIN] 100e-6 1e-12] \
    "I_MARGIN = [dict get $parameters I_MARGIN]"
report "replica wordline from the replica, decode from the decoder" \
    [expr {[dict get $parameters T_REPLICA_WL] == 0.35 && [dict get $parameters T_DECODE] == 0.24}] \
    "T_REPLICA_WL = [dict get $parameters T_REPLICA_WL], T_DECODE = [dict get $parameters T_DECODE]"
report "block at another supply fails" [raises {
    model_parameters [block_figures 1.08] 1.2
} "*not the corner's*"] "a block run at 1.08 V was accepted for a 1.2 V corner"
set broken [block_figures 1.2]
dict set broken column c_rbl_ff 0.02
report "capacitance without its prefix fails" [raises {
    model_parameters $broken 1.2
} "*outside 5 to 200 fF*"] "a 0.02 fF bitline was accepted"
set broken [block_figures 1.2]
dict set broken replica_margin t_window_ns -0.1
report "negative window fails" [raises { model_parameters $broken 1.2 } "*not positive*"] \
    "a negative window was accepted"
set broken [block_figures 1.2]
dict set broken column t_sense_ns 0.2
report "sense faster than the stack's discharge fails" [raises {
    model_parameters $broken 1.2
} "*faster than its stack*"] "a sense time under the RC discharge was accepted"

# ---------------------------------------------------------------- comparison

set model [dict create access_read0_ns 2.0 access_read1_ns 2.2 fail_normal_ohm 20e3 fail_margin_ohm 8e3]
set lines [figure_lines $parameters $model 2.0]
report "error of the later read, model slow" [expr {[lindex $lines 0] eq "access_error_pct = 10.000"}] \
    "got '[lindex $lines 0]'"
dict set model access_read0_ns 1.8
dict set model access_read1_ns 1.6
set lines [figure_lines $parameters $model 2.0]
report "error of the later read, model fast, order swapped" \
    [expr {[lindex $lines 0] eq "access_error_pct = 10.000"}] "got '[lindex $lines 0]'"
report "model ratio is margin over normal" [expr {[lindex $lines 3] eq "ratio = 0.4000"}] \
    "got '[lindex $lines 3]'"
report "negative failing resistance fails" [raises {
    figure_lines $parameters [dict create access_read0_ns 2 access_read1_ns 2 \
        fail_normal_ohm -1 fail_margin_ohm 8e3] 2.0
} "*positive*"] "a negative resistance was accepted"

# ---------------------------------------------------------------- model

# The model's own read testbench with the parameters above. Access is
# T_RD_EN + T_REPLICA_WL + 40 fF * 1.0 V / 50 uA + T_STROBE + T_DOUT:
# 0.30 + 0.35 + 0.80 + 0.13 + 0.37 = 1.95 ns falling, 2.02 ns rising.
set directory [file join build tests model]
file mkdir $directory
if {[catch {run_model $directory [pwd] $parameters} result]} {
    report "model runs" 0 $result
} else {
    report "model read 0 access" [near [dict get $result access_read0_ns] 1.95 1e-4] \
        "access_read0_ns = [dict get $result access_read0_ns]"
    report "model read 1 access" [near [dict get $result access_read1_ns] 2.02 1e-4] \
        "access_read1_ns = [dict get $result access_read1_ns]"
    # Window from the far RWL: 0.35 - 0.24 + 0.80 + 0.13 = 1.04 ns normal,
    # 0.64 ns margin. Less the 0.16 ns sense stage, the RC to 0.6 V takes
    # the rest at R = (W - 0.16 ns) / (20 fF ln 2), less the stack's own
    # 0.6 V / (50 uA ln 2).
    set stack [expr {0.6 / (50e-6 * log(2.0))}]
    set normal [expr {0.88e-9 / (20e-15 * log(2.0)) - $stack}]
    set margin [expr {0.48e-9 / (20e-15 * log(2.0)) - $stack}]
    report "model normal-mode failing resistance" \
        [near [dict get $result fail_normal_ohm] $normal [expr {1e-4 * $normal}]] \
        "fail_normal_ohm = [dict get $result fail_normal_ohm], expected $normal"
    report "model margin-mode failing resistance" \
        [near [dict get $result fail_margin_ohm] $margin [expr {1e-4 * $margin}]] \
        "fail_margin_ohm = [dict get $result fail_margin_ohm], expected $margin"
}

puts "$passed passed, $failed failed"
