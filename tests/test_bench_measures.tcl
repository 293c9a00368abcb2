#!/usr/bin/env tclsh
# ============================================================================
# test_bench_measures.tcl    Known-answer tests of the benches' measurements
# ============================================================================
#
# Run from the project root: tclsh tests/test_bench_measures.tcl
# Each case takes a committed bench, swaps its circuit for a stand-in from
# tests/cases with known waveforms, runs ngspice and checks the figures.

source [file join [file dirname [info script]] support.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set models $pdk/ihp-sg13g2/libs.tech/ngspice/models
set work [file normalize build/tests/measures]
file mkdir $work

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Bench text with its .include lines replaced by the stand-in and models
proc build_deck {bench standin params} {
    global models
    set lines {}
    set title 1
    foreach line [split [read_file $bench] "\n"] {
        if {$title} {
            lappend lines $line
            lappend lines ".lib $models/cornerMOSlv.lib mos_tt"
            lappend lines ".lib $models/cornerCAP.lib cap_typ"
            lappend lines ".lib $models/cornerRES.lib res_typ"
            lappend lines ".param vdd=1.2 vddl=1.2 $params"
            lappend lines ".include [file normalize $standin]"
            set title 0
            continue
        }
        if {[string match ".include *" $line]} continue
        if {[string match ".param margin=*" $line]} continue
        lappend lines $line
    }
    return [join $lines "\n"]
}

# Runs a deck and returns {status figures}, figures as a dict
proc run_deck {name text} {
    global work
    set folder $work/$name
    file mkdir $folder
    set handle [open $folder/run.sp w]
    puts $handle $text
    close $handle
    # The kit's MOS models are compiled Verilog-A, loaded by the run folder's
    # own .spiceinit so that no home folder is needed
    global pdk
    set handle [open $folder/.spiceinit w]
    puts $handle "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi $pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $handle
    set status [catch {exec sh -c "cd $folder && ngspice -b run.sp" 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

proc near {figures key expected tolerance} {
    if {![dict exists $figures $key]} {
        return [list 0 "$key missing"]
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} {
        return [list 0 "$key = $value is not a number"]
    }
    set ok [expr {abs($value - $expected) <= $tolerance}]
    return [list $ok "$key = $value, expected $expected +- $tolerance"]
}

proc check {name figures key expected tolerance} {
    lassign [near $figures $key $expected $tolerance] ok detail
    report "$name: $key" $ok $detail
}

if {[catch {exec sh -c "command -v ngspice"}]} {
    report "ngspice on PATH" 0 "ngspice is missing"
    puts "$passed passed, $failed failed"
    exit 1
}

# ---------------------------------------------------------------- access
# Later read access counts: read-0 later in the first case, read-1 in the
# second. Hold is the earliest DOUT change of the four reads.

lassign [run_deck access_a [build_deck benches/access.sp tests/cases/access_fake_slice.spice \
    "acc_read1=1.4n acc_read0=1.6n bit3=0"]] status figures
check "access, read-0 later" $figures t_access_ns 1.60 0.01
check "access, read-0 later" $figures t_hold_ns 1.20 0.01
check "access, read-0 later" $figures rho_n 3.0 0.03
check "access, read-0 later" $figures rho_m 1.5 0.02
check "access, read-0 later" $figures dout_errors 0 0
check "access, read-0 later" $figures stage_rwl_ns 0.5 0.01
check "access, read-0 later" $figures stage_strobe_ns 1.4 0.01
check "access, read-0 later" $figures stage_trip_ns 1.125 0.01
check "access, read-0 later" $figures v_detect_mv 450 3

lassign [run_deck access_b [build_deck benches/access.sp tests/cases/access_fake_slice.spice \
    "acc_read1=1.7n acc_read0=1.5n bit3=0"]] status figures
check "access, read-1 later" $figures t_access_ns 1.70 0.01
check "access, read-1 later" $figures t_access_read0_ns 1.50 0.01

# A wrong bit in both reads of word 15
lassign [run_deck access_c [build_deck benches/access.sp tests/cases/access_fake_slice.spice \
    "acc_read1=1.4n acc_read0=1.6n bit3=1"]] status figures
check "access, wrong bit 3" $figures dout_errors 2 0

# A stand-in without the sense node must give no read window
set text [build_deck benches/access.sp tests/cases/access_fake_slice.spice "acc_read1=1.4n acc_read0=1.6n bit3=0"]
set text [string map {"VSO SO VSS" "VSO SOX VSS"} [string map [list [read_file tests/cases/access_fake_slice.spice] ""] $text]]
set standin [string map {"VSO SO VSS" "VSO SOX VSS"} [read_file tests/cases/access_fake_slice.spice]]
set handle [open $work/access_missing.spice w]
puts $handle $standin
close $handle
lassign [run_deck access_d [build_deck benches/access.sp $work/access_missing.spice \
    "acc_read1=1.4n acc_read0=1.6n bit3=0"]] status figures
report "access, missing sense node gives no rho_n" [expr {![dict exists $figures rho_n] || ![string is double -strict [dict get $figures rho_n]]}] \
    "rho_n = [expr {[dict exists $figures rho_n] ? [dict get $figures rho_n] : {}}]"

# A stand-in without the detector's output must give no trip crossing
set standin [string map {"VD1   D1   0" "VD1   D1X  0"} [read_file tests/cases/access_fake_slice.spice]]
set handle [open $work/access_no_detector.spice w]
puts $handle $standin
close $handle
lassign [run_deck access_e [build_deck benches/access.sp $work/access_no_detector.spice \
    "acc_read1=1.4n acc_read0=1.6n bit3=0"]] status figures
report "access, missing detector output gives no trip crossing" \
    [expr {![dict exists $figures stage_trip_ns] || ![string is double -strict [dict get $figures stage_trip_ns]]}] \
    "stage_trip_ns = [expr {[dict exists $figures stage_trip_ns] ? [dict get $figures stage_trip_ns] : {}}]"

# ---------------------------------------------------------------- rbl
# The lower of the two bitlines counts, in either order.

foreach {name normal margin} {"rbl, normal lower" 1.00 1.10 "rbl, margin lower" 1.10 1.00} {
    lassign [run_deck [string map {" " _ , ""} $name] [build_deck benches/rbl.sp tests/cases/rbl_fake_slice.spice \
        "rbl_normal=$normal rbl_margin=$margin trip=0.7"]] status figures
    check $name $figures v_trip_mv 700 3
    check $name $figures v_rbl_mv 1000 1
    check $name $figures margin_mv 300 3
}

# ---------------------------------------------------------------- rfail
# The healthy read gives a 24.5 fF bitline at 0.79 V when SO crosses, so
# the first brackets lie around 98 kohm in normal mode and 59 kohm in margin
# mode. Failing resistances of 40 kohm and 8 kohm then give a ratio of 0.2
# within the search's 4.4 % resolution. A port that never fails, or one
# that fails even when healthy, leaves no ratio.

proc no_ratio {name figures} {
    report $name [expr {![dict exists $figures ratio] || ![string is double -strict [dict get $figures ratio]]}] \
        "ratio = [expr {[dict exists $figures ratio] ? [dict get $figures ratio] : {}}]"
}

lassign [run_deck rfail_a [build_deck benches/rfail.sp tests/cases/rfail_fake_cells.spice \
    "margin=0 rweak=1k fail_normal=40e3 fail_margin=8e3"]] status figures
check "rfail, known resistances" $figures c_rbl_ff 24.5 0.5
check "rfail, known resistances" $figures r_normal_kohm 40.9 0.9
check "rfail, known resistances" $figures r_margin_kohm 8.18 0.18
check "rfail, known resistances" $figures ratio 0.2 0.009

lassign [run_deck rfail_b [build_deck benches/rfail.sp tests/cases/rfail_fake_cells.spice \
    "margin=0 rweak=1k fail_normal=1e9 fail_margin=4e3"]] status figures
no_ratio "rfail, no failure near the estimate gives no ratio" $figures
report "rfail, no failure near the estimate stops ngspice" [expr {$status != 0}] "exit status 0"

lassign [run_deck rfail_c [build_deck benches/rfail.sp tests/cases/rfail_fake_cells.spice \
    "margin=0 rweak=1k fail_normal=500 fail_margin=4e3"]] status figures
no_ratio "rfail, a failing healthy read gives no ratio" $figures

# ---------------------------------------------------------------- core
# Delays from a 50 % crossing to a 50 % crossing, in ps. A sense node or a
# detector that never switches must leave no figure.

foreach {name at expected} {"core column, 300 ps" 2.825n 300 "core column, 600 ps" 3.125n 600} {
    lassign [run_deck [string map {" " _ , ""} $name] [build_deck benches/core_column.sp \
        tests/cases/core_column_fake.spice "so_at=$at c_rbl=20f pch_until=1"]] status figures
    check $name $figures rwl_to_so_ps $expected 2
}
# RBL's capacitance from the restoring charge, at two values a factor of 2
# apart
foreach {name c_rbl expected} {"core column, 20 fF" 20f 20 "core column, 40 fF" 40f 40} {
    lassign [run_deck [string map {" " _ , ""} $name] [build_deck benches/core_column.sp \
        tests/cases/core_column_fake.spice "so_at=2.825n c_rbl=$c_rbl pch_until=1"]] status figures
    check $name $figures c_rbl_ff $expected [expr {$expected * 0.02}]
}
lassign [run_deck core_column_missing [build_deck benches/core_column.sp \
    tests/cases/core_column_fake.spice "so_at=10n c_rbl=20f pch_until=1"]] status figures
report "core column, no sense edge gives no delay" \
    [expr {![dict exists $figures rwl_to_so_ps] || ![string is double -strict [dict get $figures rwl_to_so_ps]]}] \
    "rwl_to_so_ps = [expr {[dict exists $figures rwl_to_so_ps] ? [dict get $figures rwl_to_so_ps] : {}}]"
lassign [run_deck core_column_no_restore [build_deck benches/core_column.sp \
    tests/cases/core_column_fake.spice "so_at=2.825n c_rbl=20f pch_until=4.9n"]] status figures
report "core column, no restore gives no capacitance" \
    [expr {![dict exists $figures c_rbl_ff] || ![string is double -strict [dict get $figures c_rbl_ff]]}] \
    "c_rbl_ff = [expr {[dict exists $figures c_rbl_ff] ? [dict get $figures c_rbl_ff] : {}}]"

foreach {name at expected} {"core replica, 1000 ps" 3.525n 1000 "core replica, 1500 ps" 4.025n 1500} {
    lassign [run_deck [string map {" " _ , ""} $name] [build_deck benches/core_replica.sp \
        tests/cases/core_replica_fake.spice "det_at=$at"]] status figures
    check $name $figures en_to_strobe_ps $expected 2
}
lassign [run_deck core_replica_missing [build_deck benches/core_replica.sp \
    tests/cases/core_replica_fake.spice "det_at=10n"]] status figures
report "core replica, no detector edge gives no delay" \
    [expr {![dict exists $figures en_to_strobe_ps] || ![string is double -strict [dict get $figures en_to_strobe_ps]]}] \
    "en_to_strobe_ps = [expr {[dict exists $figures en_to_strobe_ps] ? [dict get $figures en_to_strobe_ps] : {}}]"

# ---------------------------------------------------------------- leakage
# The worst of the three standby windows counts, whichever it is. 48 nA in
# a column is 3.0 nA a bit and 32 nA is 2.0. A DOUT left high after the
# read-0 counts as an error in the column and in the reference stage, and a
# deck that lacks the replica stops ngspice and prints no figure.

proc leakage_params {column sense {dout 0}} {
    lassign $column a b c
    lassign $sense d e f
    return "col_powerup=$a col_low=$b col_high=$c sense_powerup=$d sense_low=$e sense_high=$f dout_low=$dout"
}

foreach {name column sense worst powerup sense_worst} {
    "leakage, power-up worst" {48n 16n 32n} {5n 1n 2n} 3.0 3.0 5.0
    "leakage, after read-0 worst" {16n 48n 32n} {1n 5n 2n} 3.0 1.0 5.0
    "leakage, after read-1 worst" {32n 16n 48n} {2n 1n 5n} 3.0 2.0 5.0
} {
    lassign [run_deck [string map {" " _ , "" - _} $name] [build_deck benches/leakage.sp \
        tests/cases/leakage_fake_column.spice [leakage_params $column $sense]]] status figures
    check $name $figures per_bit_na $worst 0.03
    check $name $figures powerup_per_bit_na $powerup 0.02
    check $name $figures sense_na $sense_worst 0.05
    check $name $figures state_errors 0 0
}

lassign [run_deck leakage_wrong_dout [build_deck benches/leakage.sp \
    tests/cases/leakage_fake_column.spice [leakage_params {16n 16n 16n} {1n 1n 1n} 1.2]]] status figures
check "leakage, DOUT high after the read-0" $figures state_errors 2 0

set standin [regsub {\.subckt rf_replica .*?\.ends rf_replica} [read_file tests/cases/leakage_fake_column.spice] ""]
set handle [open $work/leakage_no_replica.spice w]
puts $handle $standin
close $handle
lassign [run_deck leakage_no_replica [build_deck benches/leakage.sp $work/leakage_no_replica.spice \
    [leakage_params {16n 16n 16n} {1n 1n 1n}]]] status figures
report "leakage, a deck without the replica prints no figure" \
    [expr {![dict exists $figures per_bit_na] || ![string is double -strict [dict get $figures per_bit_na]]}] \
    "per_bit_na = [expr {[dict exists $figures per_bit_na] ? [dict get $figures per_bit_na] : {}}]"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
