#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl    Datasheet plots from a sign-off run
# ============================================================================
#
# Usage: tclsh scripts/plots.tcl [RUN_FOLDER] [PLOT_FOLDER]   (from the project root)
# RUN_FOLDER is a sign-off run's spec folder, build/signoff/regfile/spec by
# default, and PLOT_FOLDER is doc. gnuplot draws the PNG files.

set corners {tt ss ff sf fs}

# ---------------------------------------------------------------- reading

proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Fields of one CSV line, where a quoted field may hold commas
proc csv_fields {line} {
    set fields {}
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields $field
        } else {
            error "values.csv line not understood: $line"
        }
        if {$separator eq ""} {
            return $fields
        }
        set line $rest
    }
}

# Rows of values.csv as a dict keyed by "row,where", each {value unit source}
proc read_values {text} {
    set lines [split [string trim $text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv does not start with its header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "values.csv line not understood: $line"
        }
        lassign $fields row where value unit source
        dict set values "$row,$where" [list $value $unit $source]
    }
    return $values
}

proc value_at {values row where} {
    if {![dict exists $values "$row,$where"]} {
        error "values.csv has no $row at $where"
    }
    return [lindex [dict get $values "$row,$where"] 0]
}

# One "name = number" figure of a bench log
proc log_figure {text name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^$name = ($number)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "expected one figure $name, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# wrdata columns (time value pairs) as rows of time and the values, in ns
# and volts, between start and stop ns
proc read_waves {text start stop} {
    set rows {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] % 2 || ![string is double -strict [lindex $fields 0]]} {
            error "wrdata line not understood: $line"
        }
        set time [expr {[lindex $fields 0] * 1e9}]
        if {$time < $start || $time > $stop} {
            continue
        }
        set row [list [format %.4f $time]]
        foreach {at value} $fields {
            lappend row [format %.5f $value]
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        error "fewer than ten wave points between $start and $stop ns"
    }
    return $rows
}

# ---------------------------------------------------------------- drawing

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc gnuplot {folder name script} {
    set path [file join $folder $name.gp]
    write_lines $path [list $script]
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $name: $message"
    }
}

proc main {argv} {
    global corners
    set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/regfile/spec"}]
    set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
    set work build/plots
    file mkdir $work $out
    set values [read_values [read_file [file join $run values.csv]]]
    set terminal "set terminal pngcairo size 640,400 font 'sans,10'"

    # Access against corner, transistors at both temperatures and the model
    set rows {}
    set index 0
    foreach corner $corners {
        set model [log_figure [read_file [file join $run model $corner command.log]] access_ns]
        lappend rows [list $index $corner [value_at $values access "$corner temp=-40"] \
            [value_at $values access "$corner temp=85"] $model]
        incr index
    }
    write_lines $work/access.dat $rows
    gnuplot $work access [join [list $terminal \
        "set output '$out/access_corners.png'" \
        "set ylabel 'clock to DOUT (ns)'" "set yrange \[0:4\]" "set xrange \[-0.5:4.5\]" \
        "set key top right" "set grid ytics" \
        "plot '$work/access.dat' using 1:3:xtic(2) with points pt 7 ps 1.3 title 'transistors, -40 C', \
              '' using 1:4 with points pt 5 ps 1.3 title 'transistors, 85 C', \
              '' using 1:5 with points pt 6 ps 1.6 title 'model, corner temperature', \
              3.0 with lines dt 2 lc rgb 'red' title 'limit', \
              2.0 with lines dt 3 lw 2 lc rgb 'dark-orange' title 'stretch'"] "\n"]

    # Failing resistance ratio: rfail, the model bench's transistor
    # reference and the model
    set rows {}
    set index 0
    foreach corner $corners {
        set log [read_file [file join $run model $corner command.log]]
        lappend rows [list $index $corner [value_at $values margin_ratio $corner] \
            [log_figure $log transistor_ratio] [log_figure $log ratio]]
        incr index
    }
    write_lines $work/ratio.dat $rows
    gnuplot $work ratio [join [list $terminal \
        "set output '$out/fail_ratio.png'" \
        "set ylabel 'failing resistance, margin over normal'" "set yrange \[0:0.6\]" \
        "set xrange \[-0.5:4.5\]" "set key bottom right" "set grid ytics" \
        "plot '$work/ratio.dat' using 1:3:xtic(2) with points pt 7 ps 1.3 title 'transistors (rfail)', \
              '' using 1:4 with points pt 5 ps 1.3 title 'transistors (model bench reference)', \
              '' using 1:5 with points pt 6 ps 1.6 title 'model', \
              0.5 with lines dt 2 lc rgb 'red' title 'limit'"] "\n"]

    # Read and replica bitlines of the read-0 in each mode, tt at 85 C
    set text [read_file [file join $run access tt_temp_85 bitlines.txt]]
    set normal [read_waves $text 14.8 19.0]
    set margin [read_waves $text 34.8 39.0]
    write_lines $work/normal.dat $normal
    write_lines $work/margin.dat $margin
    set panel {}
    foreach {mode edge} {normal 15.0 margin 35.0} {
        lappend panel "set title '$mode mode'" \
            "plot '$work/$mode.dat' using (\$1-$edge):2 with lines lw 2 title 'RWL15', \
                  '' using (\$1-$edge):3 with lines lw 2 title 'RBL', \
                  '' using (\$1-$edge):4 with lines lw 2 title 'replica RBL', \
                  '' using (\$1-$edge):5 with lines lw 2 dt 2 title 'STROBE'"
    }
    gnuplot $work bitlines [join [concat [list \
        "set terminal pngcairo size 640,560 font 'sans,10'" \
        "set output '$out/bitlines_tt.png'" "set multiplot layout 2,1" \
        "set xlabel 'time from CLK (ns)'" "set ylabel 'V'" "set xrange \[-0.2:4\]" \
        "set yrange \[-0.05:1.3\]" "set key outside right" "set grid"] $panel \
        [list "unset multiplot"]] "\n"]

    puts "plots: $out/access_corners.png $out/fail_ratio.png $out/bitlines_tt.png"
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
