#!/usr/bin/env tclsh
# ============================================================================
# snm.tcl    Hold noise margin from two butterfly curves
# ============================================================================
#
# tclsh scripts/snm.tcl ?Q_CURVE QB_CURVE?
#
# The default curves are snm_vtc_q.txt and snm_vtc_qb.txt in $SIGNOFF_DIR.
# Each holds the sweep, the forced node and the other node in three columns.

proc fail {message} {
    puts stderr "snm.tcl: $message"
    exit 1
}

# Tolerances, in volts
set zero_tolerance   1e-4
set range_tolerance  1e-3
set merge_distance   5e-3
set open_distance    1e-2

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# NaN fails the comparison with itself, and Inf the bound
proc is_voltage {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {$text == $text && abs($text) < 100.0}]
}

# Returns {forced response} as two lists. Blank lines and # comments are
# skipped, and one line of column names may come before the data.
proc read_curve {path} {
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set forced {}
    set response {}
    set number 0
    set header 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            fail "$path:$number: expected three columns: $line"
        }
        set numeric 0
        foreach field $line {
            incr numeric [is_voltage $field]
        }
        if {$numeric == 0 && !$header && [llength $forced] == 0} {
            set header 1
            continue
        }
        if {$numeric != 3} {
            fail "$path:$number: not a row of voltages: $line"
        }
        lappend forced [lindex $line 1]
        lappend response [lindex $line 2]
    }
    if {[llength $forced] < 3} {
        fail "$path: fewer than three points"
    }
    return [list $forced $response]
}

# Both sweeps must run over the same range, and that range must hold every
# response, or a lobe can be cut off before its stable point.
proc check_sweeps {paths curves} {
    global range_tolerance
    foreach path $paths curve $curves {
        lassign $curve forced response
        set previous [lindex $forced 0]
        foreach value $forced {
            if {$value < $previous - $range_tolerance} {
                fail "$path: the forced node does not rise monotonically"
            }
            set previous $value
        }
        set low  [tcl::mathfunc::min {*}$forced]
        set high [tcl::mathfunc::max {*}$forced]
        lappend lows $low
        lappend highs $high
        if {$high - $low < 0.1} {
            fail "$path: sweep spans less than 100 mV"
        }
        if {[tcl::mathfunc::min {*}$response] < $low - $range_tolerance ||
            [tcl::mathfunc::max {*}$response] > $high + $range_tolerance} {
            fail "$path: the response leaves the sweep range\
                  [format {%.4f to %.4f V} $low $high], so a lobe may not close"
        }
    }
    if {abs([lindex $lows 0] - [lindex $lows 1]) > $range_tolerance ||
        abs([lindex $highs 0] - [lindex $highs 1]) > $range_tolerance} {
        fail "the two sweeps cover different ranges\
              ([format {%.4f to %.4f V and %.4f to %.4f V} \
                [lindex $lows 0] [lindex $highs 0] [lindex $lows 1] [lindex $highs 1]])"
    }
}

# ----------------------------------------------------------------------------
# Rotated frame
# ----------------------------------------------------------------------------

# The butterfly is drawn with x = V(Q) and y = V(QB). Every square of a lobe
# has its diagonal along x = y, so each curve is taken as t = x + y against
# p = x - y. For a falling curve p is monotonic and t is single valued.
proc rotate {path xs ys} {
    global range_tolerance
    set points {}
    foreach x $xs y $ys {
        lappend points [list [expr {$x - $y}] [expr {$x + $y}]]
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    set direction [expr {$last >= $first ? 1 : -1}]
    set previous $first
    foreach point $points {
        set p [lindex $point 0]
        if {$direction * ($p - $previous) < -$range_tolerance} {
            fail "$path: not a falling transfer curve"
        }
        set previous $p
    }
    return [lsort -real -index 0 $points]
}

proc interpolate {points p} {
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle 0] <= $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $points $low] p0 t0
    lassign [lindex $points $high] p1 t1
    if {$p1 <= $p0} {
        return $t1
    }
    set fraction [expr {min(1.0, max(0.0, ($p - $p0) / ($p1 - $p0)))}]
    return [expr {$t0 + $fraction * ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

if {$argc == 2} {
    lassign $argv q_path qb_path
} elseif {$argc == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set and no curves were given"
    }
    set q_path [file join $env(SIGNOFF_DIR) snm_vtc_q.txt]
    set qb_path [file join $env(SIGNOFF_DIR) snm_vtc_qb.txt]
} else {
    fail "usage: tclsh scripts/snm.tcl ?Q_CURVE QB_CURVE?"
}

set q_curve [read_curve $q_path]
set qb_curve [read_curve $qb_path]
check_sweeps [list $q_path $qb_path] [list $q_curve $qb_curve]

# Q forced gives y(x), QB forced gives x(y)
set curve_a [rotate $q_path [lindex $q_curve 0] [lindex $q_curve 1]]
set curve_b [rotate $qb_path [lindex $qb_curve 1] [lindex $qb_curve 0]]

set p_start [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
set p_end [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
if {$p_end <= $p_start} {
    fail "the curves do not overlap"
}

# ----------------------------------------------------------------------------
# Separation and crossings
# ----------------------------------------------------------------------------

# Separation d = t_a - t_b at every vertex of either curve. A square of side
# s spans 2 s in t, and d is piecewise linear, so its extremes lie on
# vertices.
set grid [list $p_start $p_end]
foreach point [concat $curve_a $curve_b] {
    set p [lindex $point 0]
    if {$p > $p_start && $p < $p_end} {
        lappend grid $p
    }
}
set grid [lsort -real -unique $grid]

set separation {}
foreach p $grid {
    lappend separation [expr {[interpolate $curve_a $p] - [interpolate $curve_b $p]}]
}

set crossings {}
set last_sign 0
set last_index -1
set index 0
foreach p $grid d $separation {
    set sign [expr {abs($d) <= $zero_tolerance ? 0 : ($d > 0 ? 1 : -1)}]
    if {$sign == 0 && ($index == 0 || $index == [llength $grid] - 1)} {
        lappend crossings $p
    } elseif {$sign != 0} {
        if {$last_sign != 0 && $sign != $last_sign} {
            set p_last [lindex $grid $last_index]
            set d_last [lindex $separation $last_index]
            if {$last_index == $index - 1} {
                lappend crossings [expr {$p_last + ($p - $p_last) * $d_last / ($d_last - $d)}]
            } else {
                lappend crossings [expr {($p_last + $p) / 2.0}]
            }
        }
        set last_sign $sign
        set last_index $index
    }
    incr index
}
if {$last_index < 0} {
    fail "the curves coincide"
}

# Crossings closer than 5 mV are one crossing seen twice
set merged {}
foreach p $crossings {
    if {[llength $merged] == 0 || $p - [lindex $merged end] > $merge_distance} {
        lappend merged $p
    }
}
set crossings $merged

# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------

# A stable point of a healthy cell lies within microvolts of a corner of the
# butterfly, so an end of the overlap counts as a crossing where the curves
# meet. Two curves that cross once, and stand at least 10 mV apart at every
# end that is not that crossing, describe a cell with one stable state, and
# its margin is reported as 0. Every other count short of three means a lobe
# is open and the data can't be judged.
set count [llength $crossings]
if {$count == 1} {
    foreach d [list [lindex $separation 0] [lindex $separation end]] {
        if {abs($d) > $zero_tolerance && abs($d) < $open_distance} {
            fail "the curves cross once but nearly meet at an end of the sweep"
        }
    }
    puts stderr "snm.tcl: the curves cross once, the cell has one stable state"
    puts "lobe_q0_mv = 0"
    puts "lobe_q1_mv = 0"
    puts "hold_snm_mv = 0"
    exit 0
}
if {$count < 3} {
    fail "the curves cross $count times, a lobe does not close"
}

# The lobe above x = y holds Q = 0 and has d > 0
set first [lindex $crossings 0]
set last [lindex $crossings end]
set lobe_q0 0.0
set lobe_q1 0.0
foreach p $grid d $separation {
    if {$p > $first && $p < $last} {
        set lobe_q0 [expr {max($lobe_q0, $d / 2.0)}]
        set lobe_q1 [expr {max($lobe_q1, -$d / 2.0)}]
    }
}

puts [format "lobe_q0_mv = %.1f" [expr {1000.0 * $lobe_q0}]]
puts [format "lobe_q1_mv = %.1f" [expr {1000.0 * $lobe_q1}]]
puts [format "hold_snm_mv = %.1f" [expr {1000.0 * min($lobe_q0, $lobe_q1)}]]
