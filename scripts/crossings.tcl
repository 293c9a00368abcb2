#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl    Short benches at the extra corner crossings
# ============================================================================
#
# Usage: tclsh scripts/crossings.tcl [-skip BENCH]...   (from the project root)

set crossing_corners {ss_cold ff_hot_low ff_cold_high fs_cold_high ss_bcs ff_wcs}
set crossing_benches {snm leakage rbl write_mc restore access}

# ---------------------------------------------------------------- parsing

# Reads the output of one `signoff sim` run. Returns a dict with figures
# (name value ...), rows (verdict lines) and error ("" when the run printed
# figures and every value is a number).
proc parse_run {text bench corner} {
    set result [dict create figures {} rows {} error ""]
    set found 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "row *" $line]} {
            dict lappend result rows $line
            continue
        }
        set head "$bench $corner: "
        if {$found || [string first $head $line] != 0} {
            continue
        }
        set found 1
        set rest [string range $line [string length $head] end]
        set figures {}
        foreach item [split $rest ","] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]
                    || ![string is double -strict $value]} {
                dict set result error $rest
                set figures {}
                break
            }
            lappend figures $name $value
        }
        dict set result figures $figures
    }
    if {!$found} {
        dict set result error "no figure line for $bench at $corner"
    } elseif {[dict get $result error] eq "" && ![llength [dict get $result figures]]} {
        dict set result error "empty figure line for $bench at $corner"
    }
    return $result
}

# ---------------------------------------------------------------- summary

# results: list of {corner bench parsed-dict}
proc summary_text {results title} {
    set lines [list $title ""]
    lappend lines [format "%-14s %-10s %-22s %s" Corner Bench Figure Value]
    foreach entry $results {
        lassign $entry corner bench parsed
        foreach {name value} [dict get $parsed figures] {
            lappend lines [format "%-14s %-10s %-22s %s" $corner $bench $name $value]
        }
    }

    lappend lines "" "Rows judged at these corners"
    foreach entry $results {
        lassign $entry corner bench parsed
        foreach row [dict get $parsed rows] {
            lappend lines [format "%-14s %-10s %s" $corner $bench $row]
        }
    }

    lappend lines "" "Failed runs"
    set failures 0
    foreach entry $results {
        lassign $entry corner bench parsed
        if {[dict get $parsed error] ne ""} {
            lappend lines [format "%-14s %-10s %s" $corner $bench [dict get $parsed error]]
            incr failures
        }
    }
    if {!$failures} {
        lappend lines "none"
    }
    return "[join $lines \n]\n"
}

proc failure_count {results} {
    set count 0
    foreach entry $results {
        if {[dict get [lindex $entry 2] error] ne ""} {
            incr count
        }
    }
    return $count
}

# ---------------------------------------------------------------- runs

proc run_crossings {config out corners benches} {
    file mkdir $out
    set results {}
    set title "Crossings of $config, one nominal run each (signoff sim --samples 0)"
    foreach corner $corners {
        foreach bench $benches {
            set status [catch {exec signoff sim $config $bench --corner $corner \
                --samples 0 -j 1 2>@1} text]
            set handle [open [file join $out $bench.$corner.log] w]
            puts $handle $text
            close $handle
            set parsed [parse_run $text $bench $corner]
            if {$status && [dict get $parsed error] eq ""} {
                dict set parsed error "signoff exited with an error, see $bench.$corner.log"
            }
            lappend results [list $corner $bench $parsed]
            set handle [open [file join $out summary.txt] w]
            puts -nonewline $handle [summary_text $results $title]
            close $handle
            puts "$corner $bench: [expr {[dict get $parsed error] eq "" ? "done" : "failed"}]"
        }
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set benches $crossing_benches
    foreach {flag value} $argv {
        if {$flag ne "-skip" || $value eq ""} {
            puts stderr "usage: tclsh scripts/crossings.tcl \[-skip BENCH\]..."
            exit 2
        }
        set benches [lsearch -all -inline -not -exact $benches $value]
    }
    set results [run_crossings scripts/crossings.toml build/crossings $crossing_corners $benches]
    puts "summary in build/crossings/summary.txt"
    exit [expr {[failure_count $results] > 0}]
}
