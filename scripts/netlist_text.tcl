# ============================================================================
# netlist_text.tcl    Text helpers shared by the netlist generators
# ============================================================================

# SPICE continuation lines of at most 76 characters
proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length "$line $word"] > 76} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [string trimleft [join $lines "\n"]]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
