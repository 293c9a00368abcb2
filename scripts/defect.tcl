#!/usr/bin/env tclsh
# ============================================================================
# defect.tcl    Read-port open defect sweep and its summary
# ============================================================================
#
# Usage: tclsh scripts/defect.tcl [-logs | -only BENCH...]   (from the project root)
# -logs rebuilds the summary from the run folders of an earlier run, and
# -only reruns the benches named and takes the others from their folders.

set defect_config  scripts/defect.toml
set defect_benches {defect_timing defect_o1 defect_o2 defect_o3}
set defect_corner  tt
set defect_jobs    2

set defect_names {defect_o1 O1 defect_o2 O2 defect_o3 O3}
set sequence_names {1 W1-W1-W0-R0 0 W0-W0-W0-R0}
set last_write 2
set run_keys {vdd_mv dout_mv before_mv rbl_mv charge_ns}
set timing_names {wd_delay_ns rst_off_ns rst_on_ns wr_rise_ns wr_fall_ns wl_rise_ns wl_fall_ns}

# ---------------------------------------------------------------- parsing

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# Reads the run log of one defect deck. Returns a dict with runs (a list of
# dicts: bench value first cycle margin and every key=value of the line) and
# error ("" when every line reads and the deck reached its end).
proc parse_defect_log {text bench} {
    global run_keys
    set runs {}
    set errors {}
    set count ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^runs = (\S+)$} $line -> count]} {
            continue
        }
        if {![string match "defect: *" $line]} {
            continue
        }
        set words [lrange [split [regsub -all {\s+} $line " "] " "] 1 end]
        lassign $words name value first cycle margin
        set run [dict create bench $name value $value first $first cycle $cycle margin $margin]
        set bad [expr {$name ne $bench || [llength $words] < 5 || ![is_number $value]
                       || $first ni {0 1} || ![string is integer -strict $cycle]
                       || $margin ni {0 1}}]
        foreach item [lrange $words 5 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $item -> key number] || ![is_number $number]} {
                set bad 1
                break
            }
            dict set run $key $number
        }
        foreach key $run_keys {
            if {![dict exists $run $key]} {
                set bad 1
            }
        }
        if {$bad} {
            lappend errors "unreadable line '$line'"
            continue
        }
        lappend runs $run
    }
    if {![llength $runs] && ![llength $errors]} {
        lappend errors "no run of $bench in its log"
    } elseif {$count eq ""} {
        lappend errors "$bench stopped before its last run"
    } elseif {![string is integer -strict $count] || $count != [llength $runs] + [llength $errors]} {
        lappend errors "$bench printed $count runs, [llength $runs] read"
    }
    return [dict create runs $runs error [join $errors "; "]]
}

# Figures of a plain bench, "name = number" a line
proc parse_figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [is_number $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ngspice's accounting of the whole deck, seconds
proc elapsed_seconds {text} {
    if {[regexp {Total elapsed time \(seconds\) = (\S+)} $text -> seconds] && [is_number $seconds]} {
        return $seconds
    }
    return ""
}

# ---------------------------------------------------------------- judging

# A read 0 passes when DOUT sits below half VDD at the sample. The sample of
# the read before is row 14's read 1, which the far cell must not disturb.
proc judge {run} {
    set half [expr {[dict get $run vdd_mv] / 2.0}]
    dict set run read0 [expr {[dict get $run dout_mv] < $half}]
    dict set run read1 [expr {[dict get $run before_mv] > $half}]
    return $run
}

proc gap_name {cycle} {
    global last_write
    set cycles [expr {$cycle - $last_write}]
    return [expr {$cycles == 1 ? "short" : "long ($cycles cycles)"}]
}

# Runs of one defect value, sequence and gap, keyed by margin
proc pair {runs value first cycle} {
    set result {}
    foreach run $runs {
        if {[dict get $run value] == $value && [dict get $run first] == $first
                && [dict get $run cycle] == $cycle} {
            dict set result [dict get $run margin] $run
        }
    }
    return $result
}

proc sorted_values {runs} {
    set values {}
    foreach run $runs {
        if {[dict get $run value] ni $values} {
            lappend values [dict get $run value]
        }
    }
    return [lsort -real $values]
}

proc distinct {runs key} {
    set found {}
    foreach run $runs {
        if {[dict get $run $key] ni $found} {
            lappend found [dict get $run $key]
        }
    }
    return [lsort $found]
}

# Lowest value at which the read 0 fails in one mode, sequence and gap, or
# "" when every value passes. monotonic is 0 when a higher value passes again.
proc first_failure {runs first cycle margin} {
    set lowest ""
    set highest_pass ""
    foreach run $runs {
        if {[dict get $run first] != $first || [dict get $run cycle] != $cycle
                || [dict get $run margin] != $margin} {
            continue
        }
        set value [dict get $run value]
        if {![dict get $run read0]} {
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
            }
        } elseif {$highest_pass eq "" || $value > $highest_pass} {
            set highest_pass $value
        }
    }
    set monotonic [expr {$lowest eq "" || $highest_pass eq "" || $highest_pass < $lowest}]
    return [list $lowest $monotonic]
}

# Values, modes and gaps at which W1-W1-W0-R0 fails and W0-W0-W0-R0 passes
proc masked {runs} {
    set found {}
    foreach run $runs {
        if {[dict get $run first] != 1 || [dict get $run read0]} {
            continue
        }
        foreach other $runs {
            if {[dict get $other first] == 0 && [dict get $other read0]
                    && [dict get $other value] == [dict get $run value]
                    && [dict get $other cycle] == [dict get $run cycle]
                    && [dict get $other margin] == [dict get $run margin]} {
                lappend found [list [dict get $run value] [dict get $run cycle] [dict get $run margin]]
            }
        }
    }
    return [lsort -index 0 -real $found]
}

# Gate capacitance of the RD gate open, from each run whose gate sits
# between a tenth and nine tenths of VDD at the read: a single RC from QB
# gives tau = t / ln(VDD / (VDD - V)). Returns {count lowest median highest}
# in fF, or {0 {} {} {}}.
proc gate_capacitance {runs} {
    set values {}
    foreach run $runs {
        if {![dict exists $run grd_mv]} {
            continue
        }
        set supply [dict get $run vdd_mv]
        set gate [dict get $run grd_mv]
        if {$gate < 0.1 * $supply || $gate > 0.9 * $supply} {
            continue
        }
        set tau [expr {[dict get $run charge_ns] * 1e-9 / log(double($supply) / ($supply - $gate))}]
        lappend values [expr {$tau / [dict get $run value] * 1e15}]
    }
    if {![llength $values]} {
        return {0 {} {} {}}
    }
    set values [lsort -real $values]
    set count [llength $values]
    set middle [expr {$count / 2}]
    set median [expr {$count % 2 ? [lindex $values $middle]
                      : ([lindex $values [expr {$middle - 1}]] + [lindex $values $middle]) / 2.0}]
    return [list $count [lindex $values 0] $median [lindex $values end]]
}

# RD gate voltage at the read that separates passing and failing reads in
# one mode: {highest failing, lowest passing} in mV, "" where none
proc gate_threshold {runs margin} {
    set failing ""
    set passing ""
    foreach run $runs {
        if {![dict exists $run grd_mv] || [dict get $run margin] != $margin} {
            continue
        }
        set gate [dict get $run grd_mv]
        if {[dict get $run read0]} {
            if {$passing eq "" || $gate < $passing} {
                set passing $gate
            }
        } elseif {$failing eq "" || $gate > $failing} {
            set failing $gate
        }
    }
    return [list $failing $passing]
}

# ---------------------------------------------------------------- summary

proc verdict {run} {
    return [expr {[dict get $run read0] ? "pass" : "FAIL"}]
}

proc value_text {value} {
    if {$value >= 1e6} {
        return "[format %g [expr {$value / 1e6}]] M"
    } elseif {$value >= 1e3} {
        return "[format %g [expr {$value / 1e3}]] k"
    }
    return [format %g $value]
}

# Rows of the run table: defect value sequence gap normal margin, RBL at the
# strobe in each mode, the far-cell probe at the read and row 14's read 1
proc table_rows {bench runs} {
    global defect_names sequence_names
    set label [dict get $defect_names $bench]
    set rows {}
    foreach value [sorted_values $runs] {
        foreach first {1 0} {
            foreach cycle [distinct $runs cycle] {
                set modes [pair $runs $value $first $cycle]
                if {![dict exists $modes 0] || ![dict exists $modes 1]} {
                    continue
                }
                set normal [dict get $modes 0]
                set margin [dict get $modes 1]
                set probe -
                foreach key {grd_mv fn_mv} {
                    if {[dict exists $normal $key]} {
                        set probe [format %.0f [dict get $normal $key]]
                    }
                }
                set victim [expr {[dict get $normal read1] && [dict get $margin read1] ? "pass" : "FAIL"}]
                lappend rows [list $label [value_text $value] [dict get $sequence_names $first] \
                    [gap_name $cycle] [verdict $normal] [verdict $margin] \
                    [format %.0f [dict get $normal rbl_mv]] [format %.0f [dict get $margin rbl_mv]] \
                    $probe $victim]
            }
        }
    }
    return $rows
}

proc o2_findings {runs} {
    global sequence_names
    set lines {}
    foreach first {1 0} {
        foreach cycle [distinct $runs cycle] {
            lassign [first_failure $runs $first $cycle 0] normal normal_monotonic
            lassign [first_failure $runs $first $cycle 1] margin margin_monotonic
            set text "[dict get $sequence_names $first], [gap_name $cycle] gap: margin mode fails from "
            append text [expr {$margin eq "" ? "none swept" : "[value_text $margin]ohm"}]
            append text ", normal mode from "
            append text [expr {$normal eq "" ? "none swept" : "[value_text $normal]ohm"}]
            if {!$normal_monotonic || !$margin_monotonic} {
                append text " (a higher value passes again)"
            }
            lappend lines $text
        }
    }
    set found [masked $runs]
    if {![llength $found]} {
        lappend lines "W0-W0-W0-R0 passes no run that W1-W1-W0-R0 fails"
    } else {
        foreach entry $found {
            lassign $entry value cycle margin
            lappend lines "W0-W0-W0-R0 masks [value_text $value]ohm, [gap_name $cycle] gap, [expr {$margin ? "margin" : "normal"}] mode"
        }
    }
    foreach margin {0 1} {
        lassign [gate_threshold $runs $margin] failing passing
        if {$failing eq "" || $passing eq ""} {
            continue
        }
        lappend lines [format "%s mode: the read fails with the RD gate at %.0f mV and passes at %.0f mV%s" \
            [expr {$margin ? "Margin" : "Normal"}] $failing $passing \
            [expr {$failing < $passing ? "" : " (the ranges overlap)"}]]
    }
    lassign [gate_capacitance $runs] count lowest median highest
    if {$count} {
        lappend lines [format "RD gate capacitance from %d runs: %.3f fF (%.3f to %.3f), so tau = R x %.3f fF (%.2f ns at 10 Mohm)" \
            $count $median $lowest $highest $median [expr {$median * 1e-15 * 1e7 * 1e9}]]
    } else {
        lappend lines "RD gate capacitance: no run left the gate between 0.1 and 0.9 VDD"
    }
    return $lines
}

proc summary_text {parsed timing header} {
    global defect_names timing_names
    set lines [list {*}$header ""]
    set format "%-4s %-10s %-12s %-17s %-6s %-6s %7s %7s %6s %s"
    lappend lines [format $format Open Value Sequence Gap Normal Margin "RBL n" "RBL m" Probe "Row 14 R1"]
    set failures {}
    foreach bench [dict keys $defect_names] {
        if {![dict exists $parsed $bench]} {
            continue
        }
        set result [dict get $parsed $bench]
        if {[dict get $result error] ne ""} {
            lappend failures "$bench: [dict get $result error]"
        }
        set runs [lmap run [dict get $result runs] {judge $run}]
        foreach row [table_rows $bench $runs] {
            lappend lines [format $format {*}$row]
        }
    }
    lappend lines "" "RBL n and RBL m: read bitline at the strobe (mV), normal and margin mode." \
        "Probe: far-cell gate at the read (mV), RD gate for O2, RDaux gate FN for O1." \
        "Row 14 R1: the read of row 14 in the cycle before, with the far cell storing 0 unless W1-W1-W0-R0 at the short gap."

    if {[dict exists $parsed defect_o2]} {
        set runs [lmap run [dict get $parsed defect_o2 runs] {judge $run}]
        lappend lines "" "RD gate open (O2)" {*}[o2_findings $runs]
    }

    lappend lines "" "Write edges of rf_control at this corner (defect_timing, ns)"
    foreach name $timing_names {
        if {[dict exists $timing $name]} {
            lappend lines [format "%-18s %s" $name [dict get $timing $name]]
        } else {
            lappend lines [format "%-18s %s" $name "not measured"]
            lappend failures "defect_timing: no $name"
        }
    }

    lappend lines "" "Failed runs"
    if {[llength $failures]} {
        lappend lines {*}$failures
    } else {
        lappend lines none
    }
    return [list "[join $lines \n]\n" [llength $failures]]
}

# ---------------------------------------------------------------- runs

proc run_log {config bench corner} {
    return [file join build signoff [file rootname [file tail $config]].sim.$bench spec $bench $corner run.log]
}

proc read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc job_output {channel bench} {
    global job_text job_status running
    append job_text($bench) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job_status($bench) [catch {close $channel}]
    incr running -1
    puts "$bench: [expr {$job_status($bench) ? "signoff failed" : "done"}]"
    start_jobs
}

proc start_jobs {} {
    global queue running defect_jobs defect_config defect_corner job_text
    while {$running < $defect_jobs && [llength $queue]} {
        set bench [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set job_text($bench) ""
        set handle [open [file join build defect $bench.commit] w]
        puts $handle [commit_text]
        close $handle
        set channel [open "|signoff sim $defect_config $bench --corner $defect_corner -j 1 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list job_output $channel $bench]
        incr running
        puts "$bench: started"
    }
    if {!$running && ![llength $queue]} {
        set ::all_done 1
    }
}

proc run_benches {benches} {
    global queue running job_status
    set queue $benches
    set running 0
    start_jobs
    vwait ::all_done
    return [array get job_status]
}

proc commit_text {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "an unknown commit"
    }
    if {![catch {exec git status --porcelain -- benches netlists cells scripts} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return "commit $commit"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rerun $defect_benches
    if {$argv eq "-logs"} {
        set rerun {}
    } elseif {[lindex $argv 0] eq "-only" && [llength $argv] > 1} {
        set rerun [lrange $argv 1 end]
        foreach bench $rerun {
            if {$bench ni $defect_benches} {
                puts stderr "defect.tcl: no bench $bench in $defect_config"
                exit 2
            }
        }
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh scripts/defect.tcl \[-logs | -only BENCH...\]"
        exit 2
    }
    set out build/defect
    file mkdir $out
    set statuses {}
    if {[llength $rerun]} {
        set statuses [run_benches $rerun]
    }

    set parsed {}
    set timing {}
    set seconds 0.0
    set failed 0
    foreach bench $defect_benches {
        set text [read_text [run_log $defect_config $bench $defect_corner]]
        set handle [open [file join $out $bench.log] w]
        puts -nonewline $handle $text
        close $handle
        set elapsed [elapsed_seconds $text]
        if {$elapsed ne ""} {
            set seconds [expr {$seconds + $elapsed}]
        }
        if {[dict exists $statuses $bench] && [dict get $statuses $bench]} {
            incr failed
        }
        if {$bench eq "defect_timing"} {
            set timing [parse_figures $text]
        } else {
            dict set parsed $bench [parse_defect_log $text $bench]
        }
    }
    set count 0
    foreach bench [dict keys $parsed] {
        incr count [llength [dict get $parsed $bench runs]]
    }
    set header [list "Read-port open defects of the far cell (row 15, column 15) at $defect_corner" \
        "Made by scripts/defect.tcl on [commit_text], from the signoff sim logs in $out" \
        [format "%d runs, %.1f CPU minutes of ngspice" $count [expr {$seconds / 60}]]]
    foreach bench $defect_benches {
        set stamp [string trim [read_text [file join $out $bench.commit]]]
        lappend header [format "%-14s run on %s" $bench [expr {$stamp eq "" ? "an unknown commit" : $stamp}]]
    }
    lassign [summary_text $parsed $timing $header] text failures
    set handle [open [file join $out summary.txt] w]
    puts -nonewline $handle $text
    close $handle
    puts -nonewline $text
    puts "summary in $out/summary.txt"
    exit [expr {$failures + $failed > 0}]
}
