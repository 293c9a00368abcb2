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

# ---------------------------------------------------------------- weak port

# Pure RC: 100 kohm into 10 fF to half the supply is ln 2 times 1 ns, and
# the slope there is 0.6 V over 1 ns
set plain [dict create V_SW 0.6 I_STACK 1.0 C_TRIP 10e-15 R_ON 0.0 G_KEEP 0.0 T_CAPTURE 0.0 S_CAPTURE 0.0]
lassign [trip_time $plain 1.2 100e3] time slope
report "RC trip time" [near $time [expr {log(2.0)}] 1e-9] "trip = $time ns"
report "RC slope at the trip" [near $slope 0.6 1e-9] "slope = $slope V/ns"

# Saturated stack: 10 uA takes 10 fF down 0.6 V in 0.6 ns
set saturated [dict merge $plain {I_STACK 10e-6 R_ON 1e3}]
lassign [trip_time $saturated 1.2 0.0] time slope
report "saturated trip time" [near $time 0.6 1e-9] "trip = $time ns"
report "saturated slope" [near $slope 1.0 1e-9] "slope = $slope V/ns"

# A keeper of 10 uS against 100 kohm balances the bitline at 0.6 V, so it
# never reaches a trip there; at 200 kohm the keeper alone fails it too
set kept [dict merge $plain {G_KEEP 10e-6}]
report "keeper that balances the port stops the read" [expr {[trip_time $kept 1.2 100e3] eq {}}] \
    "got [trip_time $kept 1.2 100e3]"
report "no capture when the keeper wins" [expr {[capture_time $kept 1.2 200e3] == -1}] \
    "got [capture_time $kept 1.2 200e3]"

# Keeper of 5 uS against 100 kohm: tau = 10 fF / 15 uS, level 0.4 V,
# ln((1.2 - 0.4) / (0.6 - 0.4)) = ln 4
set keep [dict merge $plain {G_KEEP 5e-6}]
lassign [trip_time $keep 1.2 100e3] time slope
report "trip against a keeper" [near $time [expr {10.0 / 15.0 * log(4.0)}] 1e-9] "trip = $time ns"
report "slope against a keeper" [near $slope [expr {0.2 * 1.5}] 1e-9] "slope = $slope V/ns"

# Capture: trip plus T_CAPTURE plus sqrt(S_CAPTURE / slope)
set capture [dict merge $plain {T_CAPTURE 0.05 S_CAPTURE 0.24}]
report "capture time" [near [capture_time $capture 1.2 100e3] [expr {log(2.0) + 0.05 + sqrt(0.4)}] 1e-9] \
    "capture = [capture_time $capture 1.2 100e3]"

# Fit of known parameters from their own two reads, in both orders
set known [dict create V_SW 0.75 I_STACK 50e-6 C_TRIP 13e-15 R_ON 15e3 G_KEEP 5e-6 T_CAPTURE 0.02 S_CAPTURE 0.2]
proc weak_read {port resistance} {
    return [list $resistance [lindex [trip_time $port 1.2 $resistance] 0] [capture_time $port 1.2 $resistance]]
}
set points [list [weak_read $known 30e3] [weak_read $known 60e3]]
foreach order {forward reverse} {
    set fit [port_fit 1.2 0.75 50e-6 5e-6 [expr {$order eq "forward" ? $points : [lreverse $points]}]]
    set good [expr {[near [dict get $fit C_TRIP] 13e-15 1e-20] && [near [dict get $fit R_ON] 15e3 1e-3]
        && [near [dict get $fit T_CAPTURE] 0.02 1e-9] && [near [dict get $fit S_CAPTURE] 0.2 1e-9]}]
    report "fit recovers the port, $order" $good "got $fit"
}
report "fit of equal resistances fails" [raises {
    port_fit 1.2 0.75 50e-6 5e-6 [list [lindex $points 0] [lindex $points 0]]
} "*not apart*"] "two reads at one resistance were accepted"
report "capture before the trip fails" [raises {
    port_fit 1.2 0.75 50e-6 5e-6 [list {30e3 0.3 0.2} [lindex $points 1]]
} "*out of order*"] "a capture ahead of its trip was accepted"
report "capture sooner for a slower bitline fails" [raises {
    port_fit 1.2 0.75 50e-6 5e-6 [list [lindex $points 0] [list 60e3 [lindex $points 1 1] [expr {[lindex $points 1 1] + 0.05}]]]
} "*sooner*"] "a shorter capture delay at the slower bitline was accepted"

# Search start: the model's own at 30 kohm, and its capture time at ten
# resistances a decade from 3 to 300 kohm; under 1 kohm, a reference at
# 1 kohm that is no start of its own. A keeper of 5 uS holds the bitline
# above a 0.6 V trip from 200 kohm, so that port's table stops at 189 kohm.
lassign [search_reference $known 1.2 30e3] resistance start fixed table
report "search starts at the model's own" [expr {$resistance == 30e3 && $fixed == 1
    && [near $start [capture_time $known 1.2 30e3] 1e-12]}] "got $resistance $start $fixed"
report "capture table from a tenth to ten times the start" [expr {[llength $table] == 42
    && [near [lindex $table 0] 3e3 1e-6] && [near [lindex $table end-1] 300e3 1e-3]
    && [near [lindex $table 21] [capture_time $known 1.2 30e3] 1e-12]}] "got $table"
lassign [search_reference $known 1.2 0.0] resistance start fixed table
report "healthy failure gives a reference only" [expr {$resistance == 1000.0 && $fixed == 0}] \
    "got $resistance $fixed"
lassign [search_reference $keep 1.2 30e3] resistance start fixed table
report "capture table ends where the keeper wins" \
    [expr {[llength $table] == 38 && [near [lindex $table end-1] 189.287e3 1]}] "got $table"
report "keeper that wins at the start fails" [raises { search_reference $kept 1.2 200e3 } "*never reaches*"] \
    "a start past the keeper's balance was accepted"

# ---------------------------------------------------------------- weak column

set flat [weak_column [read_case model_column_flat.spice]]
report "flat column renamed with its parameter" \
    [string match ".subckt rf_bitcol_weak WWL0 WWL1 WWL15 RWL0 RWL1 RWL15 PCH_B STROBE DOUT VDD VSS rweak=1\n*" $flat] \
    "got [lindex [split $flat \n] 0]"
report "flat column: the far port's bitline side moves" \
    [string match "*\nX2 xcell15_rm RWL15 weak_port VSS sg13_lv_nmos ad=59f as=0.104p w=0.2u l=0.13u\n*" $flat] $flat
report "flat column: resistance from the bitline" [string match "*\nRWEAK rbl weak_port {rweak}\n.ends rf_bitcol_weak\n" $flat] $flat
report "flat column: other ports and the stack stay" \
    [expr {[string match "*\nX0 rbl RWL0 xcell0_rm VSS*" $flat] && [string match "*\nX3 xcell15_rm xcell15_qb VSS VSS*" $flat]}] $flat
set swapped [string map {"X2 xcell15_rm RWL15 rbl VSS" "X2 rbl RWL15 xcell15_rm VSS"} [read_case model_column_flat.spice]]
report "flat column: bitline on the drain side" \
    [string match "*\nX2 weak_port RWL15 xcell15_rm VSS*" [weak_column $swapped]] [weak_column $swapped]
set cells [weak_column [read_case model_column_cells.spice]]
report "schematic column: the far cell's RBL pin moves" \
    [string match "*\nXCELL15 WWL15 RWL15 WBL WBLB weak_port VDD VSS rf_cell\nXPCH RBL PCH_B SO VDD rf_precharge*" $cells] $cells
report "schematic column: resistance from RBL" [string match "*\nRWEAK RBL weak_port {rweak}\n*" $cells] $cells
report "column without a port on RWL15 fails" [raises {
    weak_column [string map {RWL15 RWL14} [read_case model_column_cells.spice]]
} "*0 read ports*"] "a column without RWL15 was accepted"
report "column with two ports on RWL15 fails" [raises {
    weak_column [string map {"XCELL0 WWL0 RWL0" "XCELL0 WWL0 RWL15"} [read_case model_column_cells.spice]]
} "*2 read ports*"] "two ports on RWL15 were accepted"
report "netlist without rf_bitcol fails" [raises { weak_column ".subckt other A B\n.ends\n" } "*no whole rf_bitcol*"] \
    "a netlist without the column was accepted"

# ---------------------------------------------------------------- reference trials

set trials [weak_trials [read_case model_weak_reference.txt] case]
report "trials read" [expr {[llength $trials] == 5}] "got $trials"
report "normal bracket" [expr {[fail_bracket $trials normal] eq {61000.0 63000.0}}] \
    "got [fail_bracket $trials normal]"
report "margin bracket, largest pass and smallest failure" \
    [expr {[fail_bracket [lreverse $trials] margin] eq {32000.0 34000.0}}] "got [fail_bracket $trials margin]"
report "healthy failure brackets from 0" \
    [expr {[fail_bracket {{margin 3000.0 1} {margin 1.0 1}} margin] eq {0.0 1.0}}] \
    "got [fail_bracket {{margin 3000.0 1} {margin 1.0 1}} margin]"
report "pass above a failure fails" [raises { fail_bracket {{normal 5e4 1} {normal 6e4 0}} normal } "*above a failure*"] \
    "a pass above a failure was accepted"
report "mode without a pass fails" [raises { fail_bracket {{normal 5e4 1}} normal } "*passed*"] \
    "a mode without a passing trial was accepted"
report "mode without trials fails" [raises { fail_bracket {} margin } "*failed*"] "a mode without trials was accepted"
report "garbled trial fails" [raises { weak_trials "weak trial normal 6x4 1\n" case } "*unreadable*"] \
    "a garbled trial was accepted"
set lines [ratio_lines [dict create fail_normal_ohm 62000.0 fail_margin_ohm 31000.0] $trials]
set ratio [expr {sqrt(32000.0 * 34000.0) / sqrt(61000.0 * 63000.0)}]
report "transistor ratio from the brackets' centres" \
    [expr {[lindex $lines 1] eq [format "transistor_ratio = %.4f" $ratio]}] "got '[lindex $lines 1]'"
report "ratio error is the model's distance from it" \
    [expr {[lindex $lines 0] eq [format "ratio_error = %.4f" [expr {$ratio - 0.5}]]}] "got '[lindex $lines 0]'"
report "ratio span covers the brackets' ends" \
    [expr {[lindex $lines 2] eq [format "transistor_ratio_span = %.4f" [expr {34000.0 / 61000.0 - $ratio}]]}] \
    "got '[lindex $lines 2]'"
set windows [weak_windows [read_case model_weak_reference.txt] case]
report "mean windows" [expr {[near [dict get $windows normal] 1.11 1e-9] && [near [dict get $windows margin] 0.71 1e-9]}] \
    "got $windows"
report "missing mode's window fails" [raises { weak_windows "weak window normal 1.1\n" case } "*no margin-mode window*"] \
    "a log without margin-mode windows was accepted"
report "garbled window fails" [raises { weak_windows "weak window margin -0.7\n" case } "*unreadable*"] \
    "a negative window was accepted"

# ---------------------------------------------------------------- parameters

# The column's weak reads come from a known port: 12 fF to the trip, a
# 10 kohm stack, a 3 uA keeper at the 0.6 V trip (5 uS), T_CAPTURE 0.03 ns
# and S_CAPTURE 0.15 V ns
set column_port [dict create V_SW 0.6 I_STACK 50e-6 C_TRIP 12e-15 R_ON 10e3 G_KEEP 5e-6 \
    T_CAPTURE 0.03 S_CAPTURE 0.15]

proc block_figures {vdd} {
    set figures [dict create \
        control_read   [dict create t_rd_en_ns 0.30 rd_en_rise_ns 0.09 vdd_v $vdd] \
        decoder        [dict create t_decode_ns 0.24 rwl_rise_ns 0.13 vdd_v $vdd] \
        column         [dict create c_rbl_ff 20.0 t_sense_ns 0.40 \
                            t_dout_fall_ns 0.37 t_dout_rise_ns 0.44 vdd_v $vdd] \
        replica_normal [dict create c_replica_ff 40.0 v_detect_v 0.20 t_window_ns 0.80 \
                            t_replica_wl_ns 0.35 detect_rise_ns 0.07 t_strobe_ns 0.13 \
                            strobe_rise_ns 0.12 vdd_v $vdd] \
        replica_margin [dict create c_replica_ff 40.0 v_detect_v 0.10 t_window_ns 0.40 \
                            t_replica_wl_ns 0.35 detect_rise_ns 0.06 t_strobe_ns 0.13 \
                            strobe_rise_ns 0.12 vdd_v $vdd] \
        stack          [dict create i_full_ua 50.0 i_high_ua [{*}$::law 0.9] \
                            i_low_ua [{*}$::law 0.6] vdd_v $vdd v_boost_v 0.1] \
        sense          [dict create v_switch_v 0.60 vdd_v $vdd] \
        keeper         [dict create i_keep_ua 3.0 vdd_v $vdd]]
    set weak [dict create vdd_v $vdd]
    foreach name {a b} resistance [port_resistances $figures 1.2] {
        dict set weak r_${name}_ohm $resistance
        dict set weak trip_${name}_ns [lindex [trip_time $::column_port 1.2 $resistance] 0]
        dict set weak capture_${name}_ns [capture_time $::column_port 1.2 $resistance]
    }
    dict set figures weak_column $weak
    return $figures
}

# Windows 0.35 - 0.24 + 0.13 + 0.80 = 1.04 ns and 0.64 ns; less the 0.40 ns
# sense time over 1.5 x 20 fF x ln 2, 30.78 kohm and 11.54 kohm
set figures [block_figures 1.2]
set scale [expr {1.5 * 20e-15 * log(2.0) * 1e9}]
lassign [port_resistances $figures 1.2] margin normal
report "weak reads near the failing resistances" \
    [expr {[near $normal [expr {0.64 / $scale}] 1e-6] && [near $margin [expr {0.24 / $scale}] 1e-6]}] \
    "got $margin and $normal ohm"
dict set figures replica_margin t_window_ns 0.10
lassign [port_resistances $figures 1.2] margin normal
report "margin-mode read kept at a quarter of the other" [near $margin [expr {$normal / 4}] 1e-6] \
    "got $margin and $normal ohm"
dict set figures replica_normal t_window_ns 0.10
report "normal window under the sense time fails" [raises { port_resistances $figures 1.2 } "*shorter*"] \
    "a normal window under the column's sense time was accepted"

set parameters [model_parameters [block_figures 1.2] 1.2]
report "port recovered from the column's weak reads" \
    [expr {[near [dict get $parameters C_TRIP] 12e-15 1e-20] && [near [dict get $parameters R_ON] 10e3 1e-3]
        && [near [dict get $parameters T_CAPTURE] 0.03 1e-9] && [near [dict get $parameters S_CAPTURE] 0.15 1e-9]}] \
    "got C_TRIP [dict get $parameters C_TRIP], R_ON [dict get $parameters R_ON],\
        T_CAPTURE [dict get $parameters T_CAPTURE], S_CAPTURE [dict get $parameters S_CAPTURE]"
report "keeper conductance from its current over its drain voltage" \
    [near [dict get $parameters G_KEEP] 5e-6 1e-15] "G_KEEP = [dict get $parameters G_KEEP]"
report "stack current in amperes" [near [dict get $parameters I_STACK] 50e-6 1e-15] \
    "I_STACK = [dict get $parameters I_STACK]"
report "normal replica current" [near [dict get $parameters I_NORMAL] 50e-6 1e-12] \
    "I_NORMAL = [dict get $parameters I_NORMAL]"
report "margin replica current" [near [dict get $parameters I_MARGIN] 100e-6 1e-12] \
    "I_MARGIN = [dict get $parameters I_MARGIN]"
# A margin mode whose wordline comes 0.02 ns and whose strobe 0.05 ns
# sooner: its window is 0.33 - 0.24 + 0.40 + 0.08 = 0.57 ns, the model's
# lag and delay 0.35 - 0.24 + 0.13, so 0.33 ns is left to detect, and
# 40 fF x 1.0 V / 0.33 ns = 121.2 uA. Later ones in the other order:
# 0.37 and 0.18 ns leave 0.47 ns, 85.1 uA.
set shifted [block_figures 1.2]
dict set shifted replica_margin t_replica_wl_ns 0.33
dict set shifted replica_margin t_strobe_ns 0.08
report "margin window with its own lag and strobe" \
    [near [dict get [windows $shifted] margin] 0.57 1e-9] "got [dict get [windows $shifted] margin] ns"
report "margin current over the margin window's rest, sooner edges" \
    [near [dict get [model_parameters $shifted 1.2] I_MARGIN] [expr {40e-15 / 0.33e-9}] 1e-12] \
    "I_MARGIN = [dict get [model_parameters $shifted 1.2] I_MARGIN]"
dict set shifted replica_margin t_replica_wl_ns 0.37
dict set shifted replica_margin t_strobe_ns 0.18
report "margin current over the margin window's rest, later edges" \
    [near [dict get [model_parameters $shifted 1.2] I_MARGIN] [expr {40e-15 / 0.47e-9}] 1e-12] \
    "I_MARGIN = [dict get [model_parameters $shifted 1.2] I_MARGIN]"
dict set shifted replica_margin t_strobe_ns -0.60
report "margin window with no time to detect fails" \
    [raises { model_parameters $shifted 1.2 } "*no time to detect*"] "a margin window shorter than its lag was accepted"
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
dict set broken keeper i_keep_ua -3.0
report "keeper current of the wrong sign fails" [raises { model_parameters $broken 1.2 } "*keeper current*"] \
    "a negative keeper current was accepted"

set windows [dict create normal 1.05 margin 0.66]
set lines [window_lines $parameters $windows]
report "model windows beside the transistors'" \
    [expr {$lines eq [list "window_normal_ns = 1.0400" "transistor_window_normal_ns = 1.0500" \
        "window_margin_ns = 0.6400" "transistor_window_margin_ns = 0.6600"]}] "got $lines"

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

# Failing resistance where the known port's capture meets a window
proc failing_ohm {port window} {
    set lower 1.0
    set upper 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($lower * $upper)}]
        set capture [capture_time $port 1.2 $middle]
        if {$capture >= 0 && $capture <= $window} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $upper
}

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
    # Windows from the far RWL, 1.04 ns normal and 0.64 ns margin
    set normal [failing_ohm $column_port 1.04]
    set margin [failing_ohm $column_port 0.64]
    report "model normal-mode failing resistance" \
        [near [dict get $result fail_normal_ohm] $normal [expr {1e-5 * $normal}]] \
        "fail_normal_ohm = [dict get $result fail_normal_ohm], expected $normal"
    report "model margin-mode failing resistance" \
        [near [dict get $result fail_margin_ohm] $margin [expr {1e-5 * $margin}]] \
        "fail_margin_ohm = [dict get $result fail_margin_ohm], expected $margin"
}

# A capture delay that a healthy port meets in the normal window alone
set slow $parameters
dict set slow T_CAPTURE 0.45
if {[catch {run_model $directory [pwd] $slow} result]} {
    report "model runs with a slow capture" 0 $result
} else {
    report "healthy port failing margin mode gives 0" [expr {[dict get $result fail_margin_ohm] == 0}] \
        "fail_margin_ohm = [dict get $result fail_margin_ohm]"
}

puts "$passed passed, $failed failed"
