# ============================================================================
# model_lib.tcl    Figures, parameters and comparison of the model bench
# ============================================================================

# Figures that each block deck must print
set deck_figures {
    reference      {access_read0_ns access_read1_ns rd_en_ns rwl_ns replica_wl_ns
                    strobe_det_ns strobe_ns so_ns dout_low_v dout_high_v vdd_v}
    control_read   {t_rd_en_ns rd_en_rise_ns vdd_v}
    control_strobe {t_strobe_ns strobe_rise_ns vdd_v}
    decoder        {t_decode_ns rwl_rise_ns vdd_v}
    column         {c_rbl_ff t_sense_ns t_dout_fall_ns t_dout_rise_ns vdd_v}
    replica_normal {c_replica_ff v_detect_v t_window_ns t_replica_wl_ns detect_rise_ns vdd_v}
    replica_margin {c_replica_ff v_detect_v t_window_ns t_replica_wl_ns detect_rise_ns vdd_v}
    stack          {i_full_ua i_high_ua i_low_ua vdd_v v_boost_v}
    sense          {v_switch_v vdd_v}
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

# Model parameters from the block figures, in the model's units
proc model_parameters {figures vdd} {
    foreach block {control_read control_strobe decoder column replica_normal replica_margin
            stack sense} {
        set seen [dict get $figures $block vdd_v]
        if {abs($seen - $vdd) > 0.005} {
            error "$block ran at $seen V, not the corner's $vdd V"
        }
    }
    set column [dict get $figures column]
    set normal [dict get $figures replica_normal]
    set margin [dict get $figures replica_margin]
    set stack [dict get $figures stack]

    set c_rbl [expr {[dict get $column c_rbl_ff] * 1e-15}]
    set v_switch [dict get $figures sense v_switch_v]
    set c_replica [expr {[dict get $normal c_replica_ff] * 1e-15}]
    set v_detect [dict get $normal v_detect_v]
    set i_stack [expr {[dict get $stack i_full_ua] * 1e-6}]
    foreach {name value} [list C_RBL $c_rbl C_REPLICA $c_replica] {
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

    # The healthy stack discharges RBL to the switching trip as an RC, and
    # the rest of the column's sense time is the sense stage's own delay
    set stack_ohm [expr {($vdd - $v_switch) / ($i_stack * log($vdd / $v_switch))}]
    set t_inv [expr {[dict get $column t_sense_ns] - $stack_ohm * $c_rbl * log($vdd / $v_switch) * 1e9}]
    if {$t_inv <= 0} {
        error "the column senses faster than its stack's RC discharge to the trip"
    }
    lassign [gate_law $vdd [dict get $stack i_full_ua] [dict get $stack i_high_ua] \
        [dict get $stack i_low_ua]] v_t alpha

    return [dict create \
        VDD          $vdd \
        T_RD_EN      [dict get $figures control_read t_rd_en_ns] \
        T_DECODE     [dict get $figures decoder t_decode_ns] \
        T_REPLICA_WL [dict get $normal t_replica_wl_ns] \
        C_RBL        $c_rbl \
        V_SW         $v_switch \
        I_STACK      $i_stack \
        T_INV        $t_inv \
        C_REPLICA    $c_replica \
        V_DETECT     $v_detect \
        I_NORMAL     [expr {$c_replica * ($vdd - $v_detect) / ([dict get $normal t_window_ns] * 1e-9)}] \
        I_MARGIN     [expr {$c_replica * ($vdd - $v_detect) / ([dict get $margin t_window_ns] * 1e-9)}] \
        T_STROBE     [dict get $figures control_strobe t_strobe_ns] \
        T_DOUT_FALL  [dict get $column t_dout_fall_ns] \
        T_DOUT_RISE  [dict get $column t_dout_rise_ns] \
        V_T          $v_t \
        ALPHA        $alpha \
        V_BOOST      [dict get $stack v_boost_v]]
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
    if {$normal <= 0 || $margin <= 0} {
        error "failing resistances must be positive ($normal, $margin ohm)"
    }
    set lines {}
    lappend lines [format "access_error_pct = %.3f" [expr {100.0 * abs($access - $transistor) / $transistor}]]
    lappend lines [format "access_ns = %.4f" $access]
    lappend lines [format "transistor_access_ns = %.4f" $transistor]
    lappend lines [format "ratio = %.4f" [expr {$margin / $normal}]]
    lappend lines [format "fail_normal_kohm = %.3f" [expr {$normal / 1e3}]]
    lappend lines [format "fail_margin_kohm = %.3f" [expr {$margin / 1e3}]]
    foreach {name scale unit} {T_RD_EN 1 ns T_DECODE 1 ns T_REPLICA_WL 1 ns C_RBL 1e15 ff
            V_SW 1 v I_STACK 1e6 ua T_INV 1 ns C_REPLICA 1e15 ff V_DETECT 1 v I_NORMAL 1e6 ua
            I_MARGIN 1e6 ua T_STROBE 1 ns T_DOUT_FALL 1 ns T_DOUT_RISE 1 ns V_T 1 v ALPHA 1 x
            V_BOOST 1 v} {
        set label [string tolower $name]
        if {$unit ne "x"} { append label _$unit }
        lappend lines [format "%s = %.5g" $label [expr {[dict get $parameters $name] * $scale}]]
    }
    return $lines
}
