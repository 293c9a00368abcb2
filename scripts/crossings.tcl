#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl    Short benches at the extra corner crossings
# ============================================================================
#
# Usage: tclsh scripts/crossings.tcl [-skip BENCH]... [-logs]   (from the project root)
# -logs rebuilds the summary from the logs of an earlier run.

set crossing_corners {ss_cold ff_hot_low ff_cold_high fs_cold_high ss_bcs ff_wcs}
set crossing_benches {snm leakage rbl write_mc restore powerup access}

# ---------------------------------------------------------------- parsing

# Reads the output of one `signoff sim` run. Returns a dict with figures
# (a list of {where name value}), rows (verdict lines), more (figures that
# signoff left out of its lines) and error ("" when every figure line reads).
# A line is "BENCH CORNER[ where]: name=value, ..."; a value is a number or a
# range "low..high" over several runs.
proc parse_run {text bench corner} {
    set result [dict create figures {} rows {} more 0 error ""]
    set lines 0
    set errors {}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match "row *" $line]} {
            dict lappend result rows $line
            continue
        }
        set pattern "^[string map {. \\.} "$bench $corner"]( \[^:\]*)?: (.*)\$"
        if {![regexp $pattern $line -> where rest]} {
            continue
        }
        incr lines
        set where [string trim $where]
        if {[regexp {^(.*) and ([0-9]+) more$} $rest -> head count]} {
            set rest $head
            dict incr result more $count
        }
        set figures {}
        foreach item [split $rest ","] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]
                    || !([regexp "^$number\$" $value]
                         || [regexp "^$number\\.\\.$number\$" $value])} {
                lappend errors [string trim "$where $rest"]
                set figures {}
                break
            }
            lappend figures [list $where $name $value]
        }
        dict set result figures [concat [dict get $result figures] $figures]
    }
    dict set result error [join $errors "; "]
    if {!$lines} {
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
    lappend lines [format "%-14s %-10s %-10s %-22s %s" Corner Bench Where Figure Value]
    foreach entry $results {
        lassign $entry corner bench parsed
        foreach figure [dict get $parsed figures] {
            lassign $figure where name value
            if {$where eq ""} {
                set where -
            }
            lappend lines [format "%-14s %-10s %-10s %-22s %s" $corner $bench $where $name $value]
        }
        if {[dict get $parsed more]} {
            lappend lines [format "%-14s %-10s %-10s %s" $corner $bench - \
                "[dict get $parsed more] more figures in $bench.$corner.log"]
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

proc write_summary {out results} {
    set title "Crossings of scripts/crossings.toml, one nominal run each (signoff sim --samples 0)"
    set handle [open [file join $out summary.txt] w]
    puts -nonewline $handle [summary_text $results $title]
    close $handle
}

# With rerun 0, reads the logs of an earlier run instead of simulating
proc run_crossings {config out corners benches rerun} {
    file mkdir $out
    set results {}
    foreach corner $corners {
        foreach bench $benches {
            set log [file join $out $bench.$corner.log]
            set status 0
            if {$rerun} {
                set status [catch {exec signoff sim $config $bench --corner $corner \
                    --samples 0 -j 1 2>@1} text]
                set handle [open $log w]
                puts $handle $text
                close $handle
            } elseif {[file exists $log]} {
                set handle [open $log]
                set text [read $handle]
                close $handle
            } else {
                set text ""
            }
            set parsed [parse_run $text $bench $corner]
            if {$status && [dict get $parsed error] eq ""} {
                dict set parsed error "signoff exited with an error, see $bench.$corner.log"
            }
            lappend results [list $corner $bench $parsed]
            write_summary $out $results
            puts "$corner $bench: [expr {[dict get $parsed error] eq "" ? "done" : "failed"}]"
        }
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set benches $crossing_benches
    set rerun 1
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set flag [lindex $argv $index]
        if {$flag eq "-logs"} {
            set rerun 0
        } elseif {$flag eq "-skip" && $index + 1 < [llength $argv]} {
            incr index
            set benches [lsearch -all -inline -not -exact $benches [lindex $argv $index]]
        } else {
            puts stderr "usage: tclsh scripts/crossings.tcl \[-skip BENCH\]... \[-logs\]"
            exit 2
        }
    }
    set results [run_crossings scripts/crossings.toml build/crossings \
        $crossing_corners $benches $rerun]
    puts "summary in build/crossings/summary.txt"
    exit [expr {[failure_count $results] > 0}]
}
