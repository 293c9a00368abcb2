# ============================================================================
# bench_parts.tcl    Read state, lumped column loads and cell states for the decks
# ============================================================================

source [file join [file dirname [info script]] wire_estimates.tcl]

set cell_folder [file normalize [file join [file dirname [info script]] .. cells]]

# Device and instance lines of a cell file, comments and continuations joined
proc cell_lines {cell} {
    global cell_folder
    set handle [open [file join $cell_folder $cell.spice]]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set lines {}
    foreach line [split $text "\n"] {
        regsub {;.*$} $line "" line
        if {[regexp {^X\S+\s} $line]} { lappend lines [string trim $line] }
    }
    return $lines
}

# MOS gates on node in a cell, as a list of {model l w}, widths summed per
# model and length
proc gate_load {cell node} {
    set totals [dict create]
    foreach line [cell_lines $cell] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 6 || ![string match sg13_lv_?mos [lindex $words 5]]} continue
        if {[lindex $words 2] ne $node} continue
        set model [lindex $words 5]
        set w 0
        set l 0
        set m 1
        foreach word [lrange $words 6 end] {
            regexp {^w=([0-9.]+)u$} $word -> w
            regexp {^l=([0-9.]+)u$} $word -> l
            regexp {^m=([0-9]+)$} $word -> m
        }
        if {$w == 0 || $l == 0} {
            error "$cell.spice: no w or l in '$line'"
        }
        set key [list $model $l]
        set sum [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0}]
        dict set totals $key [expr {$sum + $w * $m}]
    }
    if {![dict size $totals]} {
        error "$cell.spice: no gate on $node"
    }
    set loads {}
    foreach key [lsort [dict keys $totals]] {
        lassign $key model l
        lappend loads [list $model $l [dict get $totals $key]]
    }
    return $loads
}

# Gates of node_in_cell in count copies of cell, lumped on node, and the
# line's wire of wires pitches
proc line_load {name node cell node_in_cell count per_pitch wires} {
    set text ""
    set index 0
    foreach load [gate_load $cell $node_in_cell] {
        lassign $load model l w
        set rail [expr {$model eq "sg13_lv_pmos" ? "vdd" : "0"}]
        incr index
        append text [format "XG%-9s %-4s %-6s %-4s %-4s %s w=%.2fu l=%su m=%d\n" \
            ${name}_$index $rail $node $rail $rail $model $w $l $count]
    }
    if {$wires > 0} {
        append text [format "XC%-9s %-6s 0    cparasitic c=%s\n" $name $node [wire_total $per_pitch $wires]]
    }
    return $text
}

proc wordline_load {node others wires} {
    global rwl_c
    return [line_load [string toupper $node] $node rf_cell RWL $others $rwl_c $wires]
}

proc precharge_load {others wires} {
    global pch_c
    return [line_load PCH pch_b rf_precharge PCH_B $others $pch_c $wires]
}

proc strobe_load {others wires} {
    global strobe_c
    return [line_load STB strobe rf_sense STROBE $others $strobe_c $wires]
}

# The other fifteen columns on every read wordline, PCH_B and STROBE. wires
# is 16 beside a column copy that carries none of these wires, 15 beside
# the drawn column, whose extraction carries its own.
proc column_loads {wires} {
    set text "* Fifteen other columns on the read wordlines, PCH_B and STROBE, and\n"
    append text "* the wire of [expr {$wires == 16 ? "sixteen" : "fifteen"}] columns\n"
    for {set row 0} {$row < 16} {incr row} {
        append text [wordline_load rwl$row 15 $wires]
    }
    append text [precharge_load 15 $wires]
    append text [strobe_load 15 $wires]
    return $text
}

# rf_control's read state, taken from its file with the decks' node names,
# the tie-high that sets READ and any other ties a deck asks for
proc read_state {{ties {}}} {
    set text "* Read state, as in rf_control\n"
    append text "XTIEH  high vddl 0 sg13g2_tiehi\n"
    foreach tie $ties { append text "$tie\n" }
    set count 0
    foreach line [cell_lines rf_control] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ni {XDETB XREAD XRDEN XPCH}} continue
        set nodes {}
        foreach word [lrange $words 1 end-1] {
            lappend nodes [expr {$word eq "VSS" ? "0" : [string tolower $word]}]
        }
        append text [format "%-6s %-7s %-22s %s\n" [lindex $words 0] [lindex $nodes 0] \
            [join [lrange $nodes 1 end] " "] [lindex $words end]]
        incr count
    }
    if {$count != 4} {
        error "rf_control.spice: expected XDETB, XREAD, XRDEN and XPCH"
    }
    return $text
}

# Operating point guess, the idle read and strobe state. The strobe state's
# own node takes a plain 0, since a drawn replica whose extraction lacks the
# label only warns on it.
proc read_state_nodeset {} {
    return [string cat \
        ".nodeset v(read)=0 v(rd_en)=0 v(pch_b)=0 v(strobe_det)=0 v(detb)={vddl}\n" \
        ".nodeset v(strobe)={vdd} v(xrep.rblr)={vdd}\n" \
        ".nodeset v(xrep.state_b)=0\n"]
}

# .ic lines of a column whose row 15 stores 0 and every other row 1. node
# is a command prefix that names a cell's storage node, called with the row
# and q or qb, so one list serves the schematic and the extraction.
proc far_zero_states {node} {
    set text ""
    for {set row 0} {$row < 16} {incr row} {
        set q [expr {$row == 15 ? "0" : "{vdd}"}]
        set qb [expr {$row == 15 ? "{vdd}" : "0"}]
        append text ".ic v([{*}$node $row q])=$q v([{*}$node $row qb])=$qb\n"
    }
    return $text
}
