#!/usr/bin/env tclsh
# ============================================================================
# model_bench.tcl    Model parameters and access check at one corner
# ============================================================================
#
# Usage: tclsh scripts/model_bench.tcl   (from the project root, under signoff)

set root [file normalize [file dirname [info script]]/..]
source [file join $root scripts model_lib.tcl]
source [file join $root scripts bench_parts.tcl]

# ---------------------------------------------------------------- decks

# Every deck starts with the corner's header and the listed blocks
proc deck_start {title} {
    global env
    return "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

# Every transient deck prints the supply it ran at, which the parameters
# check against the corner, and ngspice's accounting
proc deck_end {} {
    return "let vdd_v = v(vdd)\[0\]\necho \"vdd_v = \$&vdd_v\"\nrusage all\n.endc\n.end\n"
}

# The netlist that signoff lists for the corner, read once
proc listed_netlist {} {
    global env listed_text
    if {![info exists listed_text]} {
        set handle [open $env(SIGNOFF_NETLIST)]
        set listed_text [read $handle]
        close $handle
    }
    return $listed_text
}

# A net inside a cell of the listed column: a flat extraction names it
# xcell15_q, the schematic xcell15.q
proc cell_node {row node} {
    set separator [expr {[regexp -nocase -line {^XCELL0[ \t].*[ \t]rf_cell[ \t]*$} [listed_netlist]] ? "." : "_"}]
    return "xcol.xcell$row$separator$node"
}

proc column_instance {rwl_nodes} {
    set words {XCOL}
    for {set row 0} {$row < 16} {incr row} { lappend words wwl }
    foreach node $rwl_nodes { lappend words $node }
    lappend words wbl wblb pch_b strobe dout vdd 0 rf_bitcol
    return "[join $words { }]\n"
}

# Transistor reference: row 14 (stores 1) read at 2 ns, row 15 (stores 0)
# at 12 ns, row 14 again at 22 ns, in normal mode
proc reference_deck {} {
    set text [deck_start "rf_model transistor reference read"]
    append text "\nVDD  vdd  0 {vdd}\nVDDL vddl 0 {vddl}\n"
    append text "VCLK clk_src 0 PULSE(0 {vddl} 2n 0.05n 0.05n 4.95n 10n)\nRCLK clk_src clk 100\n"
    append text "VRA0 ra0_src 0 PWL(0 0 8n 0 8.1n {vddl} 18n {vddl} 18.1n 0)\nRRA0 ra0_src ra0 500\n"
    append text "VMS ms_src 0 0\nRMS ms_src ms 500\nVLOW low 0 0\n\n"
    append text [read_state]
    set words {XRDEC ra0 high high high rd_en}
    for {set row 0} {$row < 16} {incr row} { lappend words rwl$row }
    append text "[join [concat $words {vdd 0 rf_decoder}] { }]\n"
    append text "XREP rd_en ms pch_b strobe_det strobe vdd 0 rf_replica\n"
    append text "XWD low low low wbl wblb vdd 0 rf_write_driver\nRWWL wwl low 100\n"
    append text [column_loads 15]
    set nodes {}
    for {set row 0} {$row < 16} {incr row} { lappend nodes rwl$row }
    append text [column_instance $nodes]
    append text "XCD dout 0 cparasitic c=10f\n"
    append text [far_zero_states cell_node]
    append text [read_state_nodeset]
    append text ".nodeset v(xcol.rbl)={vdd} v(xcol.so)=0 v(wbl)={vdd} v(wblb)={vdd}\n"
    append text ".options sparse\n.tran 20p 27n\n"
    append text ".save v(vdd) v(clk) v(rd_en) v(rwl15) v(xrep.rwln) v(strobe_det) v(strobe) v(dout) v(xcol.so)\n"
    append text ".control\nrun\nlet half = v(vdd)\[0\]/2\n"
    foreach {name node edge from} {
        clk0 clk rise 11.5n  dout0 dout fall 12n  clk1 clk rise 21.5n  dout1 dout rise 22n
        rden rd_en rise 12n  rwl rwl15 rise 12n  replica_wl xrep.rwln rise 12n
        det strobe_det rise 12n  stb strobe rise 12n  so xcol.so rise 12n
    } {
        append text "meas tran $name when v($node)=half $edge=1 from=$from\n"
    }
    append text "meas tran dout_low find v(dout) at=21.8n\nmeas tran dout_high find v(dout) at=26.8n\n"
    foreach {name expression} {
        access_read0_ns {(dout0 - clk0)*1e9}   access_read1_ns {(dout1 - clk1)*1e9}
        rd_en_ns {(rden - clk0)*1e9}           rwl_ns {(rwl - clk0)*1e9}
        replica_wl_ns {(replica_wl - clk0)*1e9} strobe_det_ns {(det - clk0)*1e9}
        strobe_ns {(stb - clk0)*1e9}           so_ns {(so - clk0)*1e9}
        dout_low_v dout_low                   dout_high_v dout_high
    } {
        append text "let $name = $expression\necho \"$name = \$&$name\"\n"
    }
    append text [deck_end]
    return $text
}

# A ramp like a measured edge: 10 to 90 % in rise_ns
proc ramp {name node start rise_ns supply} {
    set full [expr {$rise_ns / 0.8}]
    return "V$name ${name}_src 0 PWL(0 0 ${start}n 0 [format %.5g [expr {$start + $full}]]n $supply)\nR$name ${name}_src $node 100\n"
}

# 10 to 90 % rise time of node after from, in ns, as figure name
proc rise_time {name node from} {
    return [string cat \
        "meas tran ${name}_lo when v($node)=\$&low rise=1 from=$from\n" \
        "meas tran ${name}_hi when v($node)=\$&high rise=1 from=$from\n" \
        "let $name = (${name}_hi - ${name}_lo)*1e9\necho \"$name = \$&$name\"\n"]
}
proc levels {} {
    return "let half = v(vdd)\[0\]/2\nlet low = 0.1*v(vdd)\[0\]\nlet high = 0.9*v(vdd)\[0\]\n"
}

proc control_instance {} {
    set words {XCTL clk}
    for {set pin 0} {$pin < 24} {incr pin} { lappend words low }
    lappend words low low strobe_det
    foreach name {raq0 raq1 raq2 raq3 waq0 waq1 waq2 waq3} { lappend words $name }
    for {set bit 0} {$bit < 16} {incr bit} { lappend words wdq$bit }
    lappend words msq rd_en pch_b wr_en wbl_rst_b vddl 0 rf_control
    append text "[join $words { }]\n"
    append text "* RD_EN drives four predecode NANDs, one gate pair each, and the replica\n"
    append text "XGENN 0   rd_en 0   0   sg13_lv_nmos w=1.80u l=0.13u m=4\n"
    append text "XGENP vdd rd_en vdd vdd sg13_lv_pmos w=1.00u l=0.13u m=4\n"
    append text [line_load EN rd_en rf_replica RD_EN 1 0 0]
    append text "* PCH_B: sixteen columns and the replica's precharge\n"
    append text [precharge_load 16 16]
    append text "XGPCHR vdd pch_b vdd vdd sg13_lv_pmos w=0.60u l=0.13u\n"
    append text ".nodeset v(xctl.read)=0\n"
    return $text
}

# rf_control from CLK to RD_EN, into the gates and wire that the macro
# hangs on its outputs
proc control_read_deck {} {
    set text [deck_start "rf_model control block, read start"]
    append text "\nVDD  vdd  0 {vdd}\nVDDL vddl 0 {vddl}\nVLOW low 0 0\n"
    append text "* A STROBE_DET pulse clears READ, whatever state it powers up in\n"
    append text "VDET det_src 0 PWL(0 {vddl} 0.5n {vddl} 0.55n 0)\nRDET det_src strobe_det 200\n"
    append text "VCLK clk_src 0 PULSE(0 {vddl} 2n 0.05n 0.05n 4.95n 10n)\nRCLK clk_src clk 100\n"
    append text [control_instance]
    append text ".tran 10p 3.5n\n.save v(vdd) v(clk) v(rd_en)\n"
    append text ".control\nrun\n[levels]"
    append text "meas tran clk0 when v(clk)=half rise=1 from=1.5n\n"
    append text "meas tran rden when v(rd_en)=half rise=1 from=2n\n"
    append text "let t_rd_en_ns = (rden - clk0)*1e9\necho \"t_rd_en_ns = \$&t_rd_en_ns\"\n"
    append text [rise_time rd_en_rise_ns rd_en 2n]
    append text [deck_end]
    return $text
}

# rf_decoder from RD_EN, with rf_control's edge, to RWL15
proc decoder_deck {enable_rise} {
    set text [deck_start "rf_model decoder block"]
    append text "\nVDD  vdd  0 {vdd}\nVHIGH high 0 {vdd}\n"
    append text [ramp EN rd_en 2.0 $enable_rise {{vdd}}]
    set words {XRDEC high high high high rd_en}
    for {set row 0} {$row < 16} {incr row} { lappend words rwl$row }
    append text "[join [concat $words {vdd 0 rf_decoder}] { }]\n"
    append text "* Row 15 carries sixteen read stacks and the wire across sixteen columns\n"
    append text [wordline_load rwl15 16 16]
    append text ".tran 5p 4n\n.save v(vdd) v(rd_en) v(rwl15)\n"
    append text ".control\nrun\n[levels]"
    append text "meas tran en when v(rd_en)=half rise=1\n"
    append text "meas tran wl when v(rwl15)=half rise=1\n"
    append text "let t_decode_ns = (wl - en)*1e9\necho \"t_decode_ns = \$&t_decode_ns\"\n"
    append text [rise_time rwl_rise_ns rwl15 1n]
    append text [deck_end]
    return $text
}

# Column: row 15 reads 0 against fifteen leaking rows, the precharge
# restores RBL (its supply charge gives C_RBL), then a read with no row
# selected gives DOUT rising. RWL and STROBE have the decoder's and the
# control's edges.
proc column_deck {wordline_rise strobe_rise} {
    set text [deck_start "rf_model column block"]
    append text "\nVDD  vdd  0 {vdd}\n"
    append text "VWWL wwl_src 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)\nRWWL wwl_src wwl 100\n"
    append text "VWBL wbl_src 0 0\nRWBL wbl_src wbl 200\nVWBN wblb_src 0 {vdd}\nRWBN wblb_src wblb 200\n"
    append text "VPCH pch_src 0 PWL(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd})\nRPCH pch_src pch_b 100\n"
    set full [expr {$wordline_rise / 0.8}]
    append text "VRWL rwl_src 0 PWL(0 0 2.5n 0 [format %.5g [expr {2.5 + $full}]]n {vdd} 4.6n {vdd} [format %.5g [expr {4.6 + $full}]]n 0)\nRRWL rwl_src rwl15 100\n"
    set full [expr {$strobe_rise / 0.8}]
    append text "* A strobe at 1.4 ns, with RBL precharged, sets DOUT high before the read\n"
    append text "VSTB stb_src 0 PWL(0 0 1.4n 0 [format %.5g [expr {1.4 + $full}]]n {vdd} 1.9n {vdd} 1.95n 0 4.4n 0 [format %.5g [expr {4.4 + $full}]]n {vdd} 8n {vdd} 8.05n 0 9n 0 [format %.5g [expr {9.0 + $full}]]n {vdd})\nRSTB stb_src strobe 100\n"
    append text "RIDL rwl_idle 0 100\n"
    set nodes {}
    for {set row 0} {$row < 15} {incr row} { lappend nodes rwl_idle }
    lappend nodes rwl15
    append text [column_instance $nodes]
    append text "XCD dout 0 cparasitic c=10f\n"
    append text ".tran 5p 11n\n.save v(vdd) v(rwl15) v(xcol.so) v(xcol.rbl) v(strobe) v(dout) i(VDD)\n"
    append text ".control\nrun\n[levels]"
    append text "meas tran wl when v(rwl15)=half rise=1\n"
    append text "meas tran so when v(xcol.so)=half rise=1 from=2.4n\n"
    append text "meas tran stb0 when v(strobe)=half rise=1 from=4n\n"
    append text "meas tran fall when v(dout)=half fall=1 from=4n\n"
    append text "meas tran stb1 when v(strobe)=half rise=1 from=8.5n\n"
    append text "meas tran rise when v(dout)=half rise=1 from=8.5n\n"
    append text "meas tran v_low find v(xcol.rbl) at=5.0n\n"
    append text "meas tran v_high find v(xcol.rbl) at=7.5n\n"
    append text "meas tran q_restore integ i(VDD) from=5.0n to=7.5n\n"
    append text "let c_rbl_ff = -q_restore/(v_high - v_low)*1e15\necho \"c_rbl_ff = \$&c_rbl_ff\"\n"
    append text "let t_sense_ns = (so - wl)*1e9\necho \"t_sense_ns = \$&t_sense_ns\"\n"
    append text "let t_dout_fall_ns = (fall - stb0)*1e9\necho \"t_dout_fall_ns = \$&t_dout_fall_ns\"\n"
    append text "let t_dout_rise_ns = (rise - stb1)*1e9\necho \"t_dout_rise_ns = \$&t_dout_rise_ns\"\n"
    append text [deck_end]
    return $text
}

# Replica in one mode, RD_EN with rf_control's edge, into sixteen sense
# stages on STROBE and rf_control's clear inverter on STROBE_DET. The
# detector's trip, where D1 crosses half supply, splits the replica's
# discharge from the strobe path. The precharge restores the replica
# bitline from 6 ns, once both replica wordlines are low, and its supply
# charge gives the replica's capacitance.
proc replica_deck {mode enable_rise} {
    set text [deck_start "rf_model replica block, MS = $mode"]
    append text "\nVDD  vdd  0 {vdd}\n"
    append text "VPCH pch_src 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)\nRPCH pch_src pch_b 100\n"
    set full [expr {$enable_rise / 0.8}]
    append text "* RD_EN starts high and falls, as at the end of a read, before the read at 2.5 ns\n"
    append text "VEN en_src 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 2.5n 0 [format %.5g [expr {2.5 + $full}]]n {vdd} 4.9n {vdd} 4.95n 0)\nREN en_src rd_en 100\n"
    append text "VMS ms_src 0 [expr {$mode ? "{vdd}" : "0"}]\nRMS ms_src ms 100\n"
    append text "XREP rd_en ms pch_b strobe_det strobe vdd 0 rf_replica\n"
    append text "XDETB detb strobe_det vdd 0 sg13g2_inv_2\n"
    append text [strobe_load 16 16]
    append text ".tran 5p 9n\n.save v(vdd) v(rd_en) v(xrep.rwln) v(xrep.rblr) v(xrep.d1) v(strobe_det) v(strobe) i(VDD)\n"
    append text ".control\nrun\n[levels]"
    append text "meas tran en when v(rd_en)=half rise=1 from=2n\n"
    append text "meas tran wl when v(xrep.rwln)=half rise=1 from=2n\n"
    append text "meas tran trip when v(xrep.d1)=half rise=1 from=2.5n\n"
    append text "meas tran stb when v(strobe)=half rise=1 from=2.5n\n"
    append text "meas tran v_detect_v find v(xrep.rblr) at=trip\n"
    append text "meas tran v_low find v(xrep.rblr) at=6.0n\n"
    append text "meas tran v_high find v(xrep.rblr) at=9.0n\n"
    append text "meas tran q_restore integ i(VDD) from=6.0n to=9.0n\n"
    append text "let c_replica_ff = -q_restore/(v_high - v_low)*1e15\necho \"c_replica_ff = \$&c_replica_ff\"\n"
    append text "echo \"v_detect_v = \$&v_detect_v\"\n"
    append text "let t_window_ns = (trip - wl)*1e9\necho \"t_window_ns = \$&t_window_ns\"\n"
    append text "let t_replica_wl_ns = (wl - en)*1e9\necho \"t_replica_wl_ns = \$&t_replica_wl_ns\"\n"
    append text "let t_strobe_ns = (stb - trip)*1e9\necho \"t_strobe_ns = \$&t_strobe_ns\"\n"
    append text [rise_time strobe_rise_ns strobe 2.5n]
    append text [rise_time detect_rise_ns strobe_det 2n]
    append text [deck_end]
    return $text
}

# Read stacks with RDaux on and RBL held at VDD, the RD gate at VDD, 0.75 VDD
# and 0.5 VDD, from which V_T and ALPHA of the gate-open law follow. A
# fourth stack reads a 23 fF bitline with its RD gate behind 1 Gohm from
# 0.6 VDD, as a gate open holds it, and gives the gate's rise when RDaux
# turns on and its drain couples the gate up.
proc stack_deck {} {
    set w [format %.2fu [lindex [gate_load rf_cell RWL] 0 2]]
    set text [deck_start "rf_model read stack block"]
    append text "\nVDD vdd 0 {vdd}\n"
    foreach {name share} {full 1.0 high 0.75 low 0.5} {
        append text "VRBL_$name rbl_$name 0 {vdd}\nVG_$name gate_$name 0 {$share*vdd}\n"
        append text "XRA_$name rbl_$name vdd mid_$name 0 sg13_lv_nmos w=$w l=0.13u\n"
        append text "XRD_$name mid_$name gate_$name 0 0 sg13_lv_nmos w=$w l=0.13u\n"
    }
    append text "VRWL rwl_src 0 PWL(0 0 0.5n 0 0.6n {vdd})\nRRWL rwl_src rwl 100\n"
    append text "XCRBL rbl 0 cparasitic c=23f\n"
    append text "XRA rbl rwl mid 0 sg13_lv_nmos w=$w l=0.13u\n"
    append text "XRD mid gate 0 0 sg13_lv_nmos w=$w l=0.13u\n"
    append text "VGO gate_src 0 {0.6*vdd}\nRGO gate_src gate 1G\n"
    append text ".ic v(rbl)={vdd} v(gate)={0.6*vdd} v(mid)=0\n"
    append text ".control\nop\n"
    foreach name {full high low} {
        append text "let i_${name}_ua = -i(VRBL_$name)*1e6\necho \"i_${name}_ua = \$&i_${name}_ua\"\n"
    }
    append text "let vdd_v = v(vdd)\necho \"vdd_v = \$&vdd_v\"\n"
    append text "tran 2p 1.5n\nlet half = v(vdd)\[0\]/2\n"
    append text "meas tran wl when v(rwl)=half rise=1\n"
    append text "meas tran gate_read find v(gate) at=\$&wl+0.3n\n"
    append text "let v_boost_v = gate_read - 0.6*v(vdd)\[0\]\necho \"v_boost_v = \$&v_boost_v\"\n"
    append text ".endc\n.end\n"
    return $text
}

# Sense stage alone on a slow rising ramp, header on: the bitline voltage
# at which SO falls through VDD/2 is its switching trip
proc sense_deck {} {
    set text [deck_start "rf_model sense stage"]
    append text ".include [file join $::root cells rf_sense.spice]\n"
    append text "\nVDD vdd 0 {vdd}\nVIN rbl 0 PWL(0 0 20n {vdd})\nVSTB strobe 0 0\n"
    append text "XSEN rbl strobe dout so vdd 0 rf_sense\nXCD dout 0 cparasitic c=10f\n"
    append text ".tran 20p 20n\n.save v(vdd) v(rbl) v(so)\n"
    append text ".control\nrun\nlet half = v(vdd)\[0\]/2\n"
    append text "meas tran at_trip when v(so)=half fall=1\n"
    append text "meas tran v_switch_v find v(rbl) at=at_trip\necho \"v_switch_v = \$&v_switch_v\"\n"
    append text "let vdd_v = v(vdd)\[0\]\necho \"vdd_v = \$&vdd_v\"\n.endc\n.end\n"
    return $text
}

# Keeper of the precharge block with the bitline at the sense trip, the
# precharge off and SO low
proc keeper_deck {v_switch} {
    set text [deck_start "rf_model keeper"]
    append text ".include [file join $::root cells rf_precharge.spice]\n"
    append text "\nVDD vdd 0 {vdd}\nVRBL rbl 0 [format %.5g $v_switch]\nVPCH pch_b 0 {vdd}\nVSO so 0 0\n"
    append text "XPCH rbl pch_b so vdd rf_precharge\n"
    append text ".control\nop\nlet i_keep_ua = i(VRBL)*1e6\necho \"i_keep_ua = \$&i_keep_ua\"\n"
    append text "let vdd_v = v(vdd)\necho \"vdd_v = \$&vdd_v\"\n.endc\n.end\n"
    return $text
}

# The listed column with its far cell's read port behind a resistance, read
# at each resistance in turn. The first read has its strobe at a guess and
# gives the bitline's trip time and SO, then a bisection of the strobe finds
# the earliest one that still reads 0, between SO and SO's delay after the
# trip again, to a thirty-second of that span or finer. Times are from
# RWL15 at VDD/2 to STROBE at VDD/2; RWL15, STROBE and PCH_B have their
# drivers' edges.
proc weak_column_deck {reads v_switch wordline_rise strobe_rise enable_rise dout_fall} {
    set text [deck_start "rf_model weak column block"]
    append text [weak_column [listed_netlist]]
    set rwl_start 0.6
    set rwl_full [expr {$wordline_rise / 0.8}]
    set strobe_full [expr {$strobe_rise / 0.8}]
    set wordline [expr {$rwl_start + $rwl_full / 2}]
    append text "\n.param rweak=1 delay=1n"
    append text " stop={delay+[format %.5g [expr {$wordline + 1.5 * $dout_fall + 0.2}]]n}\n"
    append text "VDD  vdd  0 {vdd}\nVLOW low 0 0\nRWWL wwl low 100\n"
    append text "VWBL wbl_src 0 {vdd}\nRWBL wbl_src wbl 200\nVWBN wblb_src 0 {vdd}\nRWBN wblb_src wblb 200\n"
    append text "VPCH pch_src 0 PWL(0 0 0.3n 0 [format %.5g [expr {0.3 + $enable_rise / 0.8}]]n {vdd})\nRPCH pch_src pch_b 100\n"
    append text "VRWL rwl_src 0 PWL(0 0 ${rwl_start}n 0 [format %.5g [expr {$rwl_start + $rwl_full}]]n {vdd})\nRRWL rwl_src rwl15 100\n"
    append text "* STROBE low at the start opens the sense latch onto SO, which holds it at 0\n"
    append text "* once STROBE rises at 0.1 ns; the read start takes it low again at 0.3 ns\n"
    set half [format %.5g [expr {$strobe_full / 2}]]
    append text "VSTB stb_src 0 PWL(0 0 0.1n 0 [format %.5g [expr {0.1 + $strobe_full}]]n {vdd} 0.3n {vdd}"
    append text " [format %.5g [expr {0.3 + $strobe_full}]]n 0 {[format %.5g $wordline]n+delay-${half}n} 0"
    append text " {[format %.5g $wordline]n+delay+${half}n} {vdd})\nRSTB stb_src strobe 100\n"
    append text "RIDL rwl_idle 0 100\n"
    set nodes {}
    for {set row 0} {$row < 15} {incr row} { lappend nodes rwl_idle }
    lappend nodes rwl15
    append text [string map {" rf_bitcol\n" " rf_bitcol_weak rweak={rweak}\n"} [column_instance $nodes]]
    append text "XCD dout 0 cparasitic c=10f\n"
    append text [far_zero_states cell_node]
    append text ".nodeset v(xcol.rbl)={vdd} v(xcol.so)=0\n"
    append text ".tran 20p {stop}\n.save v(vdd) v(rwl15) v(xcol.rbl) v(xcol.so) v(strobe) v(dout)\n"
    append text ".control\n* Search state lives in shell variables, which outlast each run's plot\n"
    foreach name {a b} read $reads {
        lassign $read resistance guess
        append text "\n* Read at [format %.5g $resistance] ohm with its strobe [format %.5g $guess] ns after RWL\n"
        append text "alterparam rweak = [format %.6g $resistance]\nalterparam delay = [format %.5g $guess]n\nreset\nrun\n"
        append text "let half = v(vdd)\[0\]/2\n"
        append text "meas tran wl when v(rwl15)=half rise=1\n"
        append text "meas tran trip when v(xcol.rbl)=[format %.5g $v_switch] fall=1 from=${rwl_start}n\n"
        append text "meas tran so when v(xcol.so)=half rise=1 from=${rwl_start}n\n"
        append text "let sample_at = time\[length(time)-1\] - 1e-11\nmeas tran sample find v(dout) at=\$&sample_at\n"
        append text "let r_${name}_ohm = [format %.6g $resistance]\necho \"r_${name}_ohm = \$&r_${name}_ohm\"\n"
        append text "let trip_${name}_ns = (trip - wl)*1e9\necho \"trip_${name}_ns = \$&trip_${name}_ns\"\n"
        append text "let lower = so - wl\nlet upper = 2*(so - wl) - (trip - wl)\nlet guess = [format %.5g $guess]e-9\n"
        append text "if (sample gt half) & (guess gt lower) & (guess lt upper)\n  let lower = guess\nend\n"
        append text "if (sample lt half) & (guess gt lower) & (guess lt upper)\n  let upper = guess\nend\n"
        append text "set lower = \"\$&lower\"\nset upper = \"\$&upper\"\n"
        append text "let lower_start = so - wl\nlet upper_start = 2*(so - wl) - (trip - wl)\n"
        append text "set lower_start = \"\$&lower_start\"\nset upper_start = \"\$&upper_start\"\n"
        append text "repeat 5\n  let middle = (\$lower + \$upper)/2\n  set delay = \"\$&middle\"\n"
        append text "  alterparam delay = \$delay\n  reset\n  run\n"
        append text "  let sample_at = time\[length(time)-1\] - 1e-11\n  meas tran sample find v(dout) at=\$&sample_at\n"
        append text "  let failed = sample gt v(vdd)\[0\]/2\n"
        append text "  if failed\n    set lower = \$delay\n  else\n    set upper = \$delay\n  end\nend\n"
        append text "let stuck = (\$lower eq \$lower_start) | (\$upper eq \$upper_start)\n"
        append text "if stuck\n  echo \"model: the strobe search at [format %.5g $resistance] ohm ended on its bound\"\n  quit 1\nend\n"
        append text "let half = v(vdd)\[0\]/2\n"
        append text "meas tran wl when v(rwl15)=half rise=1\nmeas tran stb when v(strobe)=half rise=2\n"
        append text "let capture_${name}_ns = ((\$lower + \$upper)/2 + (stb - wl) - \$delay)*1e9\n"
        append text "echo \"capture_${name}_ns = \$&capture_${name}_ns\"\n"
    }
    append text [deck_end]
    return $text
}

# A read of row 15 with its port open, which leaves the sense latch holding
# a 1 as rfail's read of row 14 does
proc weak_open {indent} {
    set text ""
    foreach line {
        "alter @r.xcol.rweak[resistance] = 1e12"
        "let cycle = cycle + 1"
        "let cycle_end = (10*cycle - 2)*1e-9"
        "stop when time = $&cycle_end"
        "resume"
    } {
        append text "$indent$line\n"
    }
    return $text
}

# One read of row 15 in the weak reference with the port behind the
# resistance in shell variable name, after an open-port read when the
# previous read passed, so that every trial starts from a latched 1. DOUT
# is sampled 5.8 ns after the edge, as in rfail.
proc weak_trial {mode name indent} {
    set text "${indent}if \$last_passed\n[weak_open "$indent  "]${indent}end\n"
    foreach line {
        "alter @r.xcol.rweak[resistance] = $NAME"
        "let cycle = cycle + 1"
        "let trials = trials + 1"
        "let cycle_end = (10*cycle - 2)*1e-9"
        "stop when time = $&cycle_end"
        "resume"
        "let sample_at = cycle_end - 0.2e-9"
        "meas tran sample find v(dout) at=$&sample_at"
        "let wrong = sample gt v(vdd)[0]/2"
        "let right = 1 - wrong"
        "set failed = \"$&wrong\""
        "set last_passed = \"$&right\""
        "echo \"weak trial MODE $NAME $failed\""
        "let edge_at = cycle_end - 6e-9"
        "meas tran rwl_at when v(rwl15)=half rise=1 from=$&edge_at"
        "meas tran strobe_at when v(strobe)=half rise=1 from=$&edge_at"
        "let window = (strobe_at - rwl_at)*1e9"
        "echo \"weak window MODE $&window\""
    } {
        append text "$indent[string map [list NAME $name MODE $mode] $line]\n"
    }
    return $text
}

# Search of one mode's failing resistance around the model's own, with a
# trial 1.5 % above it, which should fail, and one below, which should pass,
# each moved out by 3 %, then 9 %, 30 % and so on until it does. A healthy
# port is tried when nothing passes, and bisection then narrows the bracket
# to 3.1 %, within seven trials but for the healthy one, which bounds the
# reads that a model far from the transistors costs. Reference
# {ohm ns fixed table} comes from search_reference.
# When the model's own failing resistance is under 1 kohm, or its window
# misses the last read's by over 60 ps, the search starts instead where the
# model's capture time, interpolated in the table, meets the last read's
# window.
proc weak_search {mode reference} {
    lassign $reference resistance capture fixed table
    set step 1.015
    set text "\n* ------------------------------------------------ $mode mode\n"
    append text "let edge_at = cycle_end - 6e-9\n"
    append text "meas tran rwl_at when v(rwl15)=half rise=1 from=\$&edge_at\n"
    append text "meas tran strobe_at when v(strobe)=half rise=1 from=\$&edge_at\n"
    append text "let window = (strobe_at - rwl_at)*1e9\n"
    append text "let centre = [format %.6g $resistance]\n"
    append text "if ($fixed = 0) | (abs(window - [format %.6g $capture]) > 0.06)\n"
    set last [expr {[llength $table] - 2}]
    for {set index 0} {$index < $last} {incr index 2} {
        lassign [lrange $table $index [expr {$index + 3}]] low early high late
        set from [expr {$index == 0 ? "" : "(window >= [format %.6g $early]) & "}]
        set to [expr {$index == $last - 2 ? "" : "(window < [format %.6g $late])"}]
        set test [string trimright "$from$to" " &"]
        if {$test eq ""} {
            set test 1
        }
        append text "  if $test\n    let centre = [format %.6g $low]*exp(ln([format %.6g [expr {$high / $low}]])"
        append text "*(window - [format %.6g $early])/[format %.6g [expr {$late - $early}]])\n  end\n"
    }
    append text "end\nif centre < 100\n  let centre = 100\nend\n"
    append text "set r_pass = 0\nset r_fail = 0\nlet trials = 0\n"
    append text "let step = 1.03\nlet next = centre*$step\nset r_try = \"\$&next\"\n"
    append text "repeat 6\n  if (\$r_fail = 0) & (trials < 7)\n[weak_trial $mode r_try {    }]"
    append text "    if \$failed\n      set r_fail = \$r_try\n    else\n      set r_pass = \$r_try\n"
    append text "      let next = \$r_try*step\n      set r_try = \"\$&next\"\n      let step = step*step*step\n    end\n  end\nend\n"
    append text "let step = 1.03\nlet next = centre/$step\nset r_try = \"\$&next\"\n"
    append text "repeat 6\n  if (\$r_pass = 0) & (trials < 7)\n[weak_trial $mode r_try {    }]"
    append text "    if \$failed\n      set r_fail = \$r_try\n      let next = \$r_try/step\n      set r_try = \"\$&next\"\n"
    append text "      let step = step*step*step\n    else\n      set r_pass = \$r_try\n    end\n  end\nend\n"
    append text "if \$r_pass = 0\n  set r_try = 1\n[weak_trial $mode r_try {  }]end\n"
    append text "repeat 5\n  if (\$r_pass > 0) & (\$r_fail > \$r_pass*1.031) & (trials < 7)\n"
    append text "    let middle = sqrt(\$r_pass*\$r_fail)\n    set r_try = \"\$&middle\"\n[weak_trial $mode r_try {    }]"
    append text "    if \$failed\n      set r_fail = \$r_try\n    else\n      set r_pass = \$r_try\n    end\n  end\nend\n"
    return $text
}

# Transistor reference of the failing resistance in each mode: the reference
# read's circuit with row 15 read in every cycle, its read port behind a
# resistance, and an open-port read first in each mode. As in rfail, each
# trial follows a read that latched a 1 and is judged by DOUT 5.8 ns after
# its edge at 100 MHz, with a 100 ps step. The resistance changes between
# reads of one transient instead of between runs, and MS rises between the
# modes. Each mode's search starts from reference {ohm ns ns/ohm} of
# weak_search, and the transient holds the 34 reads that the searches can take.
proc weak_reference_deck {reference normal margin} {
    set lines [split $reference "\n"]
    set cut [lsearch -regexp $lines {^\.tran\s}]
    if {$cut < 0} {
        error "the reference deck has no .tran line"
    }
    set lines [lrange $lines 1 $cut-1]
    foreach {pattern replacement} {
        {^VRA0\s}                {VRA0 ra0_src 0 {vddl}}
        {^VMS\s}                 {VMS ms_src 0 PWL(0 0 1 0)}
    } {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0 || [lsearch -start [expr {$index + 1}] -regexp $lines $pattern] >= 0} {
            error "the reference deck has not one line like $pattern"
        }
        lset lines $index $replacement
    }
    set index [lsearch -regexp $lines {^XCOL\s.*\srf_bitcol$}]
    if {$index < 0} {
        error "the reference deck has no rf_bitcol instance"
    }
    lset lines $index "[lindex $lines $index]_weak rweak=1e12"

    set text "rf_model transistor reference of the weak port\n[join $lines "\n"]\n"
    append text [weak_column [listed_netlist]]
    # At ff one trial's resume stopped with "timestep too small" on the
    # clock at the default 1 pA current tolerance; 0.1 pA takes it through
    append text ".options abstol=1e-13\n"
    append text ".tran 100p 350n\n.save v(vdd) v(vddl) v(dout) v(rwl15) v(strobe)\n"
    append text ".control\nlet cycle = 1\nlet cycle_end = 8e-9\nstop when time = 8n\nrun\n"
    append text "set last_passed = 0\nlet vddl_v = v(vddl)\[0\]\nlet half = v(vdd)\[0\]/2\n"
    append text [weak_search normal $normal]
    append text "\n* MS rises 0.5 ns after the last normal-mode cycle, then an open-port read\n"
    append text "let ms_at = (10*cycle - 1.5)*1e-9\nlet ms_end = ms_at + 0.1e-9\n"
    append text "alter @vms\[pwl\] = \[ 0 0 \$&ms_at 0 \$&ms_end \$&vddl_v \]\n"
    append text "[weak_open {}]set last_passed = 0\n"
    append text [weak_search margin $margin]
    append text [deck_end]
    return $text
}

# ---------------------------------------------------------------- run

proc main {argv} {
    global env root
    set dir $env(SIGNOFF_DIR)
    set figures [dict create]

    # Each block sees the edge that its driver makes in the one before
    dict set figures control_read [run_deck $dir control_read [control_read_deck]]
    set enable_rise [dict get $figures control_read rd_en_rise_ns]
    dict set figures decoder [run_deck $dir decoder [decoder_deck $enable_rise]]
    dict set figures replica_normal [run_deck $dir replica_normal [replica_deck 0 $enable_rise]]
    dict set figures replica_margin [run_deck $dir replica_margin [replica_deck 1 $enable_rise]]
    dict set figures column [run_deck $dir column [column_deck \
        [dict get $figures decoder rwl_rise_ns] [dict get $figures replica_normal strobe_rise_ns]]]
    dict set figures stack [run_deck $dir stack [stack_deck]]
    dict set figures sense [run_deck $dir sense [sense_deck]]
    set v_switch [dict get $figures sense v_switch_v]
    dict set figures keeper [run_deck $dir keeper [keeper_deck $v_switch]]

    # The column's weak reads, each first strobed at its mode's window
    set windows [windows $figures]
    set reads {}
    foreach resistance [port_resistances $figures $env(SIGNOFF_VDD)] mode {margin normal} {
        lappend reads [list $resistance [dict get $windows $mode]]
    }
    dict set figures weak_column [run_deck $dir weak_column [weak_column_deck $reads $v_switch \
        [dict get $figures decoder rwl_rise_ns] [dict get $figures replica_normal strobe_rise_ns] \
        [dict get $figures control_read rd_en_rise_ns] [dict get $figures column t_dout_fall_ns]]]
    set reference_text [reference_deck]
    dict set figures reference [run_deck $dir reference $reference_text]

    set parameters [model_parameters $figures $env(SIGNOFF_VDD)]
    set reference [dict get $figures reference]
    set supply [dict get $parameters VDD]
    if {[dict get $reference dout_low_v] > 0.2 * $supply} {
        error "the transistor read of row 15 left DOUT high"
    }
    if {[dict get $reference dout_high_v] < 0.8 * $supply} {
        error "the transistor read of row 14 left DOUT low"
    }
    set transistor [larger [dict get $reference access_read0_ns] [dict get $reference access_read1_ns]]
    set model [run_model $dir $root $parameters]

    # Transistor reference of the failing resistances, around the model's own
    set port [dict filter $parameters key V_SW I_STACK C_TRIP R_ON G_KEEP T_CAPTURE S_CAPTURE]
    dict set figures weak_reference [run_deck $dir weak_reference [weak_reference_deck $reference_text \
        [search_reference $port $supply [dict get $model fail_normal_ohm]] \
        [search_reference $port $supply [dict get $model fail_margin_ohm]]]]
    set handle [open [file join $dir weak_reference.log]]
    set log [read $handle]
    close $handle
    set trials [weak_trials $log weak_reference.log]
    set windows [weak_windows $log weak_reference.log]

    foreach line [figure_lines $parameters $model $transistor] { puts $line }
    foreach line [ratio_lines $model $trials] { puts $line }
    foreach line [window_lines $parameters $windows] { puts $line }
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
