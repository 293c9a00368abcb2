#!/usr/bin/env tclsh
# ============================================================================
# test_bench_parts.tcl    Known-answer tests of the decks' shared parts
# ============================================================================
#
# Run from the project root: tclsh tests/test_bench_parts.tcl

source [file join [file dirname [info script]] support.tcl]
source scripts/bench_parts.tcl
set cell_folder [file normalize tests/cases/parts]
set work [file normalize build/tests/parts]
file mkdir $work

proc write_cell {name text} {
    global work
    set handle [open [file join $work $name.spice] w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------- gate loads

set loads [gate_load rf_sense STROBE]
report "three gate groups on STROBE" [expr {[llength $loads] == 3}] "got $loads"
set expected {{sg13_lv_nmos 0.13 0.9} {sg13_lv_pmos 0.13 2.2} {sg13_lv_pmos 0.18 0.75}}
foreach want $expected got $loads {
    lassign $want model l w
    lassign $got got_model got_l got_w
    report "$model l=$l sums to $w um" \
        [expr {$got_model eq $model && $got_l == $l && abs($got_w - $w) < 1e-9}] "got '$got'"
}

set text [strobe_load 15 16]
report "STROBE load repeats fifteen stages" [expr {[regexp -all {m=15\n} $text] == 3}] $text
report "STROBE wire of sixteen columns" [string match "*cparasitic c=[wire_total $strobe_c 16]*" $text] $text
report "no wire when none is asked" [expr {![string match "*cparasitic*" [line_load X n rf_sense STROBE 1 1.0f 0]]}] \
    "a wire was written"
report "wire totals" [expr {[wire_total 0.40f 16] eq "6.4f" && [wire_total 1.0f 15] eq "15.0f"}] \
    "[wire_total 0.40f 16], [wire_total 1.0f 15]"

report "a node with no gate fails" [raises { gate_load rf_sense NOWHERE } "*no gate on NOWHERE*"] \
    "a missing node was accepted"
set cell_folder $work
write_cell rf_sense ".subckt rf_sense STROBE VDD\nXSH SH STROBE VDD VDD sg13_lv_pmos l=0.13u\n.ends\n"
report "a device without a width fails" [raises { gate_load rf_sense STROBE } "*no w or l*"] \
    "a device without w was accepted"

# ---------------------------------------------------------------- read state

set cell_folder [file normalize tests/cases/parts]
set text [read_state]
foreach line {
    {XDETB  detb    strobe_det vddl 0      sg13g2_inv_2}
    {XREAD  read    clk high detb vddl 0   sg13g2_dfrbpq_1}
    {XRDEN  rd_en   read vddl 0            sg13g2_buf_2}
    {XPCH   pch_b   read rd_en vddl 0      sg13g2_or2_2}
} {
    report "read state line [lindex $line 0]" [expr {[string first $line $text] >= 0}] $text
}
report "other cells of rf_control stay out" [expr {[string first XWREN $text] < 0}] $text

set cell_folder $work
write_cell rf_control ".subckt rf_control CLK VDDL VSS\nXDETB DETB STROBE_DET VDDL VSS sg13g2_inv_2\n.ends\n"
report "a read state without its cells fails" [raises { read_state } "*expected XDETB*"] \
    "an incomplete read state was accepted"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
