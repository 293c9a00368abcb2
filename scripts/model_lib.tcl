# ============================================================================
# model_lib.tcl    Figures, parameters and comparison of the model bench
# ============================================================================

# Figures that each block deck must print
set deck_figures {
    reference      {access_read0_ns access_read1_ns rd_en_ns rwl_ns replica_wl_ns
                    strobe_det_ns strobe_ns so_ns dout_low_v dout_high_v vdd_v}
    control_read   {t_rd_en_ns rd_en_rise_ns vdd_v}
    decoder        {t_decode_ns rwl_rise_ns vdd_v}
    column         {c_rbl_ff t_sense_ns t_dout_fall_ns t_dout_rise_ns vdd_v}
    replica_normal {c_replica_ff v_detect_v t_window_ns t_replica_wl_ns detect_rise_ns
                    t_strobe_ns strobe_rise_ns vdd_v}
    replica_margin {c_replica_ff v_detect_v t_window_ns t_replica_wl_ns detect_rise_ns
                    t_strobe_ns strobe_rise_ns vdd_v}
    stack          {i_full_ua i_high_ua i_low_ua vdd_v v_boost_v}
    sense          {v_switch_v vdd_v}
    keeper         {i_keep_ua vdd_v}
    weak_column    {r_a_ohm trip_a_ns capture_a_ns r_b_ohm trip_b_ns capture_b_ns vdd_v}
    weak_reference {vdd_v}
    model          {access_read0_ns access_read1_ns fail_normal_ohm fail_margin_ohm}
}

proc larger {a b} { expr {$a > $b ? $a : $b} }

# Reads "name = value" lines. Every name in wanted must appear once with a
# finite number; anything else that looks like a figure line but doesn't
# parse is an error too.
proc parse_figures {text wanted source} {
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {![regexp $number $value]} {
            error "$source: $name is not a number ($value)"
        }
        if {[dict exists $found $name]} {
            error "$source: $name printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "$source: no figure $name"
        }
    }
    return $found
}

# Writes and runs one deck in dir; returns its figures
proc run_deck {dir name text} {
    global deck_figures
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck -o $log 2>@1} message]} {
        error "ngspice failed on $name.sp: [string range $message 0 300]"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {[regexp -line {^(?:Error|.*[Ee]rror:).*$} $output line]} {
        error "$name.sp: $line"
    }
    return [parse_figures $output [dict get $deck_figures $name] $name.log]
}

# V_T and ALPHA of I = I0 * ((Vg - V_T) / (VDD - V_T))^ALPHA from the
# currents at Vg = VDD, 0.75 VDD and 0.5 VDD. Bisection on V_T, 60 steps.
proc gate_law {vdd full high low} {
    if {!($full > $high && $high > $low && $low > 0)} {
        error "read-stack currents not rising with the gate ($low, $high, $full)"
    }
    set r1 [expr {log($high / $full)}]
    set r2 [expr {log($low / $full)}]
    set residual {apply {{vdd vt r1 r2} {
        set a [expr {log((0.75*$vdd - $vt) / ($vdd - $vt))}]
        set b [expr {log((0.5*$vdd - $vt) / ($vdd - $vt))}]
        expr {$r1 / $r2 - $a / $b}
    }}}
    set lower 0.0
    set upper [expr {0.5 * $vdd * 0.999}]
    set at_lower [{*}$residual $vdd $lower $r1 $r2]
    set at_upper [{*}$residual $vdd $upper $r1 $r2]
    if {$at_lower * $at_upper > 0} {
        error "no threshold between 0 and 0.5 VDD fits the read-stack currents"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        set at_middle [{*}$residual $vdd $middle $r1 $r2]
        if {$at_middle * $at_lower > 0} {
            set lower $middle
            set at_lower $at_middle
        } else {
            set upper $middle
        }
    }
    set vt [expr {($lower + $upper) / 2}]
    set alpha [expr {$r1 / log((0.75*$vdd - $vt) / ($vdd - $vt))}]
    return [list $vt $alpha]
}

# ---------------------------------------------------------------- weak port

# Read-0 of a stack with the given drive behind a series resistance: the
# time from RWL to the bitline at V_SW and the bitline's slope there in
# V/ns, or an empty list when the keeper holds the bitline above the trip.
# The stack carries at most its saturated current and, below the knee,
# conducts as R_ON / drive in series with the resistance. The keeper is a
# conductance G_KEEP to VDD.
proc trip_time {port vdd resistance {drive 1.0}} {
    dict with port {}
    set current [expr {$I_STACK * $drive}]
    set linear [expr {$resistance + $R_ON / $drive}]
    set knee [expr {$current * $linear}]
    set net [expr {min($current, $V_SW / $linear) - $G_KEEP * ($vdd - $V_SW)}]
    if {$net <= 0} {
        return {}
    }
    set time 0.0
    if {$knee < $vdd} {
        set level [expr {max($knee, $V_SW)}]
        if {$G_KEEP > 0} {
            set time [expr {$C_TRIP / $G_KEEP * log($current / ($current - $G_KEEP * ($vdd - $level)))}]
        } else {
            set time [expr {$C_TRIP * ($vdd - $level) / $current}]
        }
    }
    if {$knee > $V_SW} {
        set tau [expr {$C_TRIP / ($G_KEEP + 1.0 / $linear)}]
        set balance [expr {$G_KEEP * $vdd * $tau / $C_TRIP}]
        set start [expr {min($knee, $vdd)}]
        set time [expr {$time + $tau * log(($start - $balance) / ($V_SW - $balance))}]
    }
    return [list [expr {$time * 1e9}] [expr {$net / $C_TRIP * 1e-9}]]
}

# Earliest strobe after RWL that reads 0, ns; -1 when none does
proc capture_time {port vdd resistance {drive 1.0}} {
    set trip [trip_time $port $vdd $resistance $drive]
    if {![llength $trip]} {
        return -1
    }
    lassign $trip time slope
    return [expr {$time + [dict get $port T_CAPTURE] + sqrt([dict get $port S_CAPTURE] / $slope)}]
}

# Where a search for the transistors' failing resistance starts: the
# model's own, 1 kohm at least, its capture time in ns, 1 when the model's
# own is a start, 0 when it is under 1 kohm, and the model's capture time
# at ten resistances a decade from a tenth to ten times it, {ohm ns ...},
# up to where the keeper holds the bitline above the trip
proc search_reference {port vdd prediction} {
    set resistance [expr {max($prediction, 1000.0)}]
    set capture [capture_time $port $vdd $resistance]
    if {$capture < 0} {
        error "the model's bitline never reaches the trip at [format %.4g $resistance] ohm"
    }
    set table {}
    for {set step -10} {$step <= 10} {incr step} {
        set value [expr {$resistance * pow(10.0, $step / 10.0)}]
        set time [capture_time $port $vdd $value]
        if {$time < 0} {
            break
        }
        lappend table $value $time
    }
    return [list $resistance $capture [expr {$prediction >= 1000.0}] $table]
}

# C_TRIP, R_ON, T_CAPTURE and S_CAPTURE from the column's weak reads at two
# resistances, each {resistance trip_ns capture_ns}. The trip times fix the
# bitline's capacitance and the stack's resistance; the capture delays after
# the trip fix the sense stage's fixed delay and its slope term.
proc port_fit {vdd v_switch i_stack g_keep points} {
    if {[llength $points] != 2} {
        error "the weak port needs two weak reads, not [llength $points]"
    }
    lassign [lsort -real -index 0 $points] low high
    lassign $low r_a trip_a capture_a
    lassign $high r_b trip_b capture_b
    if {$r_a <= 0 || $r_b <= 1.2 * $r_a} {
        error "the weak reads' resistances $r_a and $r_b ohm are not apart"
    }
    if {!($trip_a > 0 && $trip_b > $trip_a && $capture_a > $trip_a && $capture_b > $trip_b)} {
        error "the weak reads' times are out of order (trip $trip_a, $trip_b ns, capture $capture_a, $capture_b ns)"
    }

    # Trip time scales with the capacitance, so the ratio of the two trip
    # times sets R_ON alone. Where the stack runs into the bitline as its
    # knee, the ratio falls as R_ON grows; it climbs where the smaller
    # resistance still saturates the stack and again where the keeper nearly
    # balances the port, so the first fall through the target is taken.
    set port [dict create V_SW $v_switch I_STACK $i_stack G_KEEP $g_keep C_TRIP 1e-15 \
        R_ON 0.0 T_CAPTURE 0.0 S_CAPTURE 0.0]
    set residual {apply {{port vdd r_a r_b target r_on} {
        dict set port R_ON $r_on
        set a [trip_time $port $vdd $r_a]
        set b [trip_time $port $vdd $r_b]
        expr {[lindex $b 0] / [lindex $a 0] - $target}
    }}}
    set target [expr {$trip_b / $trip_a}]
    set limit 1e6
    if {$g_keep > 0} {
        set limit [expr {min($limit, 0.999 * ($v_switch / ($g_keep * ($vdd - $v_switch)) - $r_b))}]
    }
    if {$limit <= 0} {
        error "the keeper holds the bitline above the trip at $r_b ohm"
    }
    set lower 0.0
    set above [expr {[{*}$residual $port $vdd $r_a $r_b $target $lower] > 0}]
    set upper {}
    for {set step 0} {$step <= 400} {incr step} {
        set value [expr {$limit * pow(1e-5, 1.0 - $step / 400.0)}]
        set now [expr {[{*}$residual $port $vdd $r_a $r_b $target $value] > 0}]
        if {$above && !$now} {
            set upper $value
            break
        }
        set above $now
        set lower $value
    }
    if {$upper eq {}} {
        error "no stack resistance under [format %.3g $limit] ohm fits the weak reads' trip times $trip_a and $trip_b ns"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[{*}$residual $port $vdd $r_a $r_b $target $middle] > 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    dict set port R_ON [expr {($lower + $upper) / 2}]
    dict set port C_TRIP [expr {1e-15 * $trip_a / [lindex [trip_time $port $vdd $r_a] 0]}]

    # Capture delay after the trip: T_CAPTURE + sqrt(S_CAPTURE / slope)
    set slope_a [lindex [trip_time $port $vdd $r_a] 1]
    set slope_b [lindex [trip_time $port $vdd $r_b] 1]
    set root [expr {(($capture_b - $trip_b) - ($capture_a - $trip_a)) / (1.0 / sqrt($slope_b) - 1.0 / sqrt($slope_a))}]
    if {$root < 0} {
        error "the sense stage captures a slower bitline sooner after its trip"
    }
    dict set port S_CAPTURE [expr {$root * $root}]
    dict set port T_CAPTURE [expr {$capture_a - $trip_a - $root / sqrt($slope_a)}]
    return [dict remove $port V_SW I_STACK]
}

# SPICE lines with their continuations joined
proc spice_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# rf_bitcol of the netlist as rf_bitcol_weak, with the far cell's read port
# behind RWEAK (parameter rweak) between the bitline and the RDaux drain, as
# in rfail. A flat extraction gives the one device gated by RWL15 and the
# bitline as the channel net that the read devices share; a schematic gives
# the rf_cell instance on RWL15 (WWL RWL WBL WBLB RBL VDD VSS).
proc weak_column {netlist} {
    set lines [spice_lines $netlist]
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+rf_bitcol\s}]
    set stop [lsearch -start [expr {$start + 1}] -regexp $lines {(?i)^\.ends}]
    if {$start < 0 || $stop < 0} {
        error "the netlist holds no whole rf_bitcol"
    }
    set body [lrange $lines $start+1 $stop-1]

    set shared [dict create]
    set found {}
    set index 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 6
                && [string match -nocase *nmos* [lindex $words 5]]
                && [regexp {(?i)^rwl[0-9]+$} [lindex $words 2]]} {
            foreach net [lsort -unique [list [string tolower [lindex $words 1]] [string tolower [lindex $words 3]]]] {
                dict incr shared $net
            }
            if {[string equal -nocase [lindex $words 2] RWL15]} {
                lappend found [list $index device]
            }
        } elseif {[string match -nocase x* [lindex $words 0]] && [llength $words] == 9
                && [string equal -nocase [lindex $words 8] rf_cell]
                && [string equal -nocase [lindex $words 2] RWL15]} {
            lappend found [list $index 5]
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "rf_bitcol has [llength $found] read ports on RWL15, not one"
    }
    lassign [lindex $found 0] index position
    set words [regexp -all -inline {\S+} [lindex $body $index]]
    if {$position eq "device"} {
        set drain [dict get $shared [string tolower [lindex $words 1]]]
        set source [dict get $shared [string tolower [lindex $words 3]]]
        if {max($drain, $source) < 2} {
            error "the read devices of rf_bitcol share no bitline"
        }
        set position [expr {$drain >= $source ? 1 : 3}]
    }
    set bitline [lindex $words $position]
    lset words $position weak_port
    set body [lreplace $body $index $index [join $words " "]]
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    return [join [list ".subckt rf_bitcol_weak [join [lrange $header 2 end] { }] rweak=1" \
        {*}$body "RWEAK $bitline weak_port {rweak}" ".ends rf_bitcol_weak" ""] "\n"]
}

# Read window in each mode, far RWL to STROBE, ns. Each mode has its own
# replica wordline lag and detector to STROBE delay, both shorter in margin
# mode.
proc windows {figures} {
    set decode [dict get $figures decoder t_decode_ns]
    set result [dict create]
    foreach mode {normal margin} {
        set replica [dict get $figures replica_$mode]
        dict set result $mode [expr {[dict get $replica t_replica_wl_ns] - $decode
            + [dict get $replica t_window_ns] + [dict get $replica t_strobe_ns]}]
    }
    return $result
}

# Resistances at which the column's weak reads are taken, near the failing
# ones. An RC decay to the trip over each window less the column's healthy
# sense time overestimates them by about half again, because the sense
# stage and its latch take longer after a slowly falling bitline, so two
# thirds of it is taken. The margin-mode one is kept at a quarter to two
# thirds of the other, so the two reads span the slopes of both modes even
# when margin mode has little window to spare.
proc port_resistances {figures vdd} {
    set v_switch [dict get $figures sense v_switch_v]
    set scale [expr {1.5 * [dict get $figures column c_rbl_ff] * 1e-15 * log($vdd / $v_switch) * 1e9}]
    set sense [dict get $figures column t_sense_ns]
    set windows [windows $figures]
    set normal [expr {([dict get $windows normal] - $sense) / $scale}]
    if {$normal <= 0} {
        error "the normal-mode window is shorter than the column's sense time"
    }
    set margin [expr {([dict get $windows margin] - $sense) / $scale}]
    set margin [expr {min(max($margin, $normal / 4), $normal / 1.5)}]
    return [list $margin $normal]
}

# Model parameters from the block figures, in the model's units
proc model_parameters {figures vdd} {
    foreach block {control_read decoder column replica_normal replica_margin
            stack sense keeper weak_column} {
        set seen [dict get $figures $block vdd_v]
        if {abs($seen - $vdd) > 0.005} {
            error "$block ran at $seen V, not the corner's $vdd V"
        }
    }
    set column [dict get $figures column]
    set normal [dict get $figures replica_normal]
    set margin [dict get $figures replica_margin]
    set stack [dict get $figures stack]
    set weak [dict get $figures weak_column]

    set v_switch [dict get $figures sense v_switch_v]
    set c_replica [expr {[dict get $normal c_replica_ff] * 1e-15}]
    set v_detect [dict get $normal v_detect_v]
    set i_stack [expr {[dict get $stack i_full_ua] * 1e-6}]
    set i_keep [expr {[dict get $figures keeper i_keep_ua] * 1e-6}]
    foreach {name value} [list C_RBL [expr {[dict get $column c_rbl_ff] * 1e-15}] C_REPLICA $c_replica] {
        if {$value < 5e-15 || $value > 200e-15} {
            error "$name of [expr {$value * 1e15}] fF is outside 5 to 200 fF"
        }
    }
    foreach {name value} [list V_SW $v_switch V_DETECT $v_detect] {
        if {$value <= 0 || $value >= $vdd} {
            error "$name of $value V is outside the supply"
        }
    }
    foreach {name value} [list sense [dict get $column t_sense_ns] \
            normal [dict get $normal t_window_ns] margin [dict get $margin t_window_ns]] {
        if {$value <= 0} {
            error "the $name time of $value ns is not positive"
        }
    }
    # The model has one wordline lag and one strobe delay, the normal
    # mode's, so the margin-mode current is taken over what is left of the
    # margin window, which holds that mode's shorter lag and delay
    set windows [windows $figures]
    set margin_detect [expr {[dict get $windows margin] - [dict get $normal t_replica_wl_ns]
        + [dict get $figures decoder t_decode_ns] - [dict get $normal t_strobe_ns]}]
    if {$margin_detect <= 0} {
        error "the margin-mode window of [dict get $windows margin] ns leaves no time to detect"
    }
    if {$i_keep < 0 || $i_keep >= $i_stack} {
        error "a keeper current of [expr {$i_keep * 1e6}] uA is not between 0 and the stack's"
    }

    set g_keep [expr {$i_keep / ($vdd - $v_switch)}]
    set port [port_fit $vdd $v_switch $i_stack $g_keep [list \
        [list [dict get $weak r_a_ohm] [dict get $weak trip_a_ns] [dict get $weak capture_a_ns]] \
        [list [dict get $weak r_b_ohm] [dict get $weak trip_b_ns] [dict get $weak capture_b_ns]]]]
    lassign [gate_law $vdd [dict get $stack i_full_ua] [dict get $stack i_high_ua] \
        [dict get $stack i_low_ua]] v_t alpha

    return [dict create \
        VDD          $vdd \
        T_RD_EN      [dict get $figures control_read t_rd_en_ns] \
        T_DECODE     [dict get $figures decoder t_decode_ns] \
        T_REPLICA_WL [dict get $normal t_replica_wl_ns] \
        V_SW         $v_switch \
        I_STACK      $i_stack \
        C_TRIP       [dict get $port C_TRIP] \
        R_ON         [dict get $port R_ON] \
        G_KEEP       $g_keep \
        T_CAPTURE    [dict get $port T_CAPTURE] \
        S_CAPTURE    [dict get $port S_CAPTURE] \
        C_REPLICA    $c_replica \
        V_DETECT     $v_detect \
        I_NORMAL     [expr {$c_replica * ($vdd - $v_detect) / ([dict get $normal t_window_ns] * 1e-9)}] \
        I_MARGIN     [expr {$c_replica * ($vdd - $v_detect) / ($margin_detect * 1e-9)}] \
        T_STROBE     [dict get $normal t_strobe_ns] \
        T_DOUT_FALL  [dict get $column t_dout_fall_ns] \
        T_DOUT_RISE  [dict get $column t_dout_rise_ns] \
        V_T          $v_t \
        ALPHA        $alpha \
        V_BOOST      [dict get $stack v_boost_v]]
}

# Trials of the transistor reference, one "weak trial MODE OHM FAILED"
# line each, as {mode resistance failed}
proc weak_trials {text source} {
    set trials {}
    foreach line [split $text "\n"] {
        if {![string match "weak trial*" $line]} {
            continue
        }
        if {![regexp {^weak trial (normal|margin) ([0-9.eE+-]+) ([01])\s*$} $line -> mode resistance failed]
                || ![string is double -strict $resistance] || $resistance <= 0} {
            error "$source: unreadable trial '$line'"
        }
        lappend trials [list $mode [expr {double($resistance)}] $failed]
    }
    return $trials
}

# Mean read window of each mode over the reference's trials, ns, from its
# "weak window MODE NS" lines
proc weak_windows {text source} {
    set sums [dict create normal {} margin {}]
    foreach line [split $text "\n"] {
        if {![string match "weak window*" $line]} {
            continue
        }
        if {![regexp {^weak window (normal|margin) (\S+)\s*$} $line -> mode value]
                || ![string is double -strict $value] || $value <= 0} {
            error "$source: unreadable window '$line'"
        }
        dict lappend sums $mode $value
    }
    set means [dict create]
    dict for {mode values} $sums {
        if {![llength $values]} {
            error "$source: no $mode-mode window"
        }
        dict set means $mode [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $means
}

# The model's read windows beside the transistors'
proc window_lines {parameters windows} {
    set lines {}
    foreach {mode current} {normal I_NORMAL margin I_MARGIN} {
        set own [expr {[dict get $parameters T_REPLICA_WL] - [dict get $parameters T_DECODE]
            + [dict get $parameters C_REPLICA] * ([dict get $parameters VDD] - [dict get $parameters V_DETECT])
            / [dict get $parameters $current] * 1e9 + [dict get $parameters T_STROBE]}]
        lappend lines [format "window_%s_ns = %.4f" $mode $own]
        lappend lines [format "transistor_window_%s_ns = %.4f" $mode [dict get $windows $mode]]
    }
    return $lines
}

# Largest passing and smallest failing resistance of one mode. A failure
# at 1 ohm or less is a healthy port that fails, whose bracket starts at 0.
proc fail_bracket {trials mode} {
    set passes {}
    set failures {}
    foreach trial $trials {
        lassign $trial name resistance failed
        if {$name ne $mode} {
            continue
        }
        if {$failed} {
            lappend failures $resistance
        } else {
            lappend passes $resistance
        }
    }
    if {![llength $failures]} {
        error "no $mode-mode trial failed"
    }
    set fail [tcl::mathfunc::min {*}$failures]
    if {![llength $passes]} {
        if {$fail > 1.0} {
            error "no $mode-mode trial passed"
        }
        return [list 0.0 $fail]
    }
    set pass [tcl::mathfunc::max {*}$passes]
    if {$pass >= $fail} {
        error "$mode-mode trials pass at $pass ohm above a failure at $fail ohm"
    }
    return [list $pass $fail]
}

# The transistors' failing resistances and ratio from the brackets' centres,
# and the model's ratio against them
proc ratio_lines {model trials} {
    set normal [fail_bracket $trials normal]
    set margin [fail_bracket $trials margin]
    foreach {name bracket} [list normal $normal margin $margin] {
        lassign $bracket pass fail
        set centre($name) [expr {$pass > 0 ? sqrt($pass * $fail) : 0.0}]
    }
    if {$centre(normal) <= 0} {
        error "a healthy normal-mode read fails on transistors"
    }
    set ratio [expr {$centre(margin) / $centre(normal)}]
    set low [expr {[lindex $margin 0] / [lindex $normal 1]}]
    set high [expr {[lindex $margin 1] / [lindex $normal 0]}]
    set own [expr {[dict get $model fail_margin_ohm] / [dict get $model fail_normal_ohm]}]
    return [list \
        [format "ratio_error = %.4f" [expr {abs($own - $ratio)}]] \
        [format "transistor_ratio = %.4f" $ratio] \
        [format "transistor_ratio_span = %.4f" [expr {max($ratio - $low, $high - $ratio)}]] \
        [format "transistor_fail_normal_kohm = %.3f" [expr {$centre(normal) / 1e3}]] \
        [format "transistor_fail_margin_kohm = %.3f" [expr {$centre(margin) / 1e3}]]]
}

# Compiles the model with its parameters and runs its read testbench
proc run_model {dir root parameters} {
    global deck_figures
    set command [list iverilog -g2012 -o [file join $dir model.vvp]]
    dict for {name value} $parameters {
        lappend command -Pmodel_read.$name=[format %.6g $value]
    }
    lappend command [file join $root rtl rf_model.sv] [file join $root benches model_read.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed: [string range $message 0 300]"
    }
    if {[catch {exec vvp -n [file join $dir model.vvp] 2>@1} output]} {
        error "vvp failed: [string range $output 0 300]"
    }
    set handle [open [file join $dir model.log] w]
    puts -nonewline $handle $output
    close $handle
    return [parse_figures $output [dict get $deck_figures model] model.log]
}

# Lines that the bench prints: the error of the later read each way, the
# model's own failing-resistance ratio and the figures behind them
proc figure_lines {parameters model transistor} {
    set access [larger [dict get $model access_read0_ns] [dict get $model access_read1_ns]]
    if {$transistor <= 0 || $access <= 0} {
        error "access times must be positive (model $access ns, transistors $transistor ns)"
    }
    set normal [dict get $model fail_normal_ohm]
    set margin [dict get $model fail_margin_ohm]
    if {$normal <= 0 || $margin < 0} {
        error "the normal-mode failing resistance must be positive and the margin-mode one not negative ($normal, $margin ohm)"
    }
    set lines {}
    lappend lines [format "access_error_pct = %.3f" [expr {100.0 * abs($access - $transistor) / $transistor}]]
    lappend lines [format "access_ns = %.4f" $access]
    lappend lines [format "transistor_access_ns = %.4f" $transistor]
    lappend lines [format "ratio = %.4f" [expr {$margin / $normal}]]
    lappend lines [format "fail_normal_kohm = %.3f" [expr {$normal / 1e3}]]
    lappend lines [format "fail_margin_kohm = %.3f" [expr {$margin / 1e3}]]
    foreach {name scale unit} {T_RD_EN 1 ns T_DECODE 1 ns T_REPLICA_WL 1 ns V_SW 1 v
            I_STACK 1e6 ua C_TRIP 1e15 ff R_ON 1e-3 kohm G_KEEP 1e6 us T_CAPTURE 1 ns
            S_CAPTURE 1 vns C_REPLICA 1e15 ff V_DETECT 1 v I_NORMAL 1e6 ua I_MARGIN 1e6 ua
            T_STROBE 1 ns T_DOUT_FALL 1 ns T_DOUT_RISE 1 ns V_T 1 v ALPHA 1 x V_BOOST 1 v} {
        set label [string tolower $name]
        if {$unit ne "x"} { append label _$unit }
        lappend lines [format "%s = %.5g" $label [expr {[dict get $parameters $name] * $scale}]]
    }
    return $lines
}
