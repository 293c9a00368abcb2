# ============================================================================
# draw_core.tcl    Bit column and replica layout, Magic batch
# ============================================================================

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
# Magic would load an old copy and draw over it
file delete {*}[glob -nocomplain *.mag *.gds]

# ---------------------------------------------------------------- tile grid, um
# The cell tile is 4.81 um wide and 2.25 um tall. Its NMOS strip (WBL, AX1,
# Q, PD1, VSS, PD2, QB, AX2, WBLB) and the read strip sit on one line, the
# pull-ups on a second line above, and the cross-coupling runs on two Metal1
# tiers between them. Rows are mirrored, so neighbours share their rails.

set tile_w   4.81
set pitch    2.25
set gate_x   0.54               ;# AX1, the first gate of the NMOS strip
set n_y      0.775              ;# NMOS and read strip centre line
set p_y      1.855              ;# pull-up centre line
set low_y    1.145              ;# Q tier, Q to the PD2 and PU2 gate
set high_y   1.485              ;# QB tier, QB to the PD1, PU1 and RD gates

# ---------------------------------------------------------------- drawing helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Straight run of a given width from (x0, y0) to (x1, y1), square ends
proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# A kit device with its gate centred on (x, y), gate contacts left to the
# caller. reach is the distance from the gate's centre to its diffusion
# contacts, 0 for the kit's own. Wide devices stay under 2.6 um, where one
# cut still fills the contact.
proc device {name model w l x y {reach 0}} {
    set extra {}
    if {$reach > 0} {
        # One contact cut a side, so that neighbours of any width share it
        lappend extra gate_to_diffcont [expr {$reach - $l / 2.0}]
        if {$w >= 0.3} { lappend extra diffcov [expr {max(20, int(ceil(1600.0 / ($w * 100 - 14))))}] }
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 {*}$extra
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [grid [expr {$x - ($x1 - $x0) / 2.0}]] [grid [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
    return $name
}

# Gate contact on a 0.30 um poly pad, Metal1 run out along x by the endcap
proc gate_contact {x y} {
    square poly $x $y 0.15
    square pc $x $y 0.08
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Via on a pad of width by height on the metal below and the metal above
proc via {cut x y width height {above {0 0}}} {
    set below [dict get {via1 metal1 via2 metal2} $cut]
    set upper [dict get {via1 metal2 via2 metal3} $cut]
    lassign $above upper_width upper_height
    if {$upper_width == 0} {
        set upper_width $width
        set upper_height $height
    }
    square $cut $x $y 0.1
    rect $below [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    rect $upper [expr {$x - $upper_width / 2.0}] [expr {$y - $upper_height / 2.0}] \
        [expr {$x + $upper_width / 2.0}] [expr {$y + $upper_height / 2.0}]
}

# A port labels a piece of its wire drawn in the top cell itself
proc port_label {name layer x y index} {
    square $layer $x $y 0.1
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- cell tile

load rf_cell_tile
set g $gate_x
set x_ax1 $g
set x_pd1 [expr {$g + 0.57}]
set x_pd2 [expr {$g + 1.51}]
set x_ax2 [expr {$g + 2.08}]
set x_rd  [expr {$g + 3.16}]
set x_ra  [expr {$g + 3.73}]
set x_wbl  [expr {$g - 0.285}]
set x_q    [expr {$g + 0.285}]
set x_vss  [expr {$g + 1.04}]
set x_qb   [expr {$g + 1.795}]
set x_wblb [expr {$g + 2.365}]
set x_rvss [expr {$g + 2.875}]
set x_rm   [expr {$g + 3.445}]
set x_rbl  [expr {$g + 4.015}]

# Devices
device AX1 nmos 0.18 0.13 $x_ax1 $n_y
device PD1 nmos 0.18 0.13 $x_pd1 $n_y
device PD2 nmos 0.18 0.13 $x_pd2 $n_y
device AX2 nmos 0.18 0.13 $x_ax2 $n_y
device PU1 pmos 0.15 0.50 $x_pd1 $p_y
device PU2 pmos 0.15 0.50 $x_pd2 $p_y
device RD  nmos 0.30 0.13 $x_rd  $n_y 0.285
device RA  nmos 0.30 0.13 $x_ra  $n_y 0.285

# The pull-ups sit 0.94 um apart around their shared VDD contact, so the
# VSS diffusion between the pull-downs is widened to match
rect ndiff [expr {$x_pd1 + 0.135}] [expr {$n_y - 0.15}] [expr {$x_pd2 - 0.135}] [expr {$n_y + 0.15}]
square ndc [expr {$x_vss - 0.185}] $n_y 0.08
square ndc [expr {$x_vss + 0.185}] $n_y 0.08

# Gate poly, each inverter's pull-down joined to its pull-up
foreach x [list $x_pd1 $x_pd2] {
    rect poly [expr {$x - 0.065}] [expr {$n_y + 0.09}] [expr {$x + 0.065}] [expr {$p_y - 0.075}]
}
gate_contact $x_pd2 $low_y
gate_contact $x_pd1 $high_y
gate_contact $x_rd  $high_y
gate_contact $x_ra  $low_y
foreach x [list $x_rd $x_ra] {
    rect poly [expr {$x - 0.065}] [expr {$n_y + 0.1}] [expr {$x + 0.065}] [expr {$high_y}]
}

# Write wordline, a poly contact under each access gate and a stack to Metal3
set wwl_y 0.39
foreach {x via} [list $x_ax1 [expr {$g + 0.30}] $x_ax2 [expr {$g + 1.78}]] {
    rect poly [expr {$x - 0.065}] $wwl_y [expr {$x + 0.065}] [expr {$n_y - 0.09}]
    square poly $x $wwl_y 0.15
    square pc $x $wwl_y 0.08
    set left [expr {$x < $via ? $x - 0.08 : $via - 0.145}]
    set right [expr {$x < $via ? $via + 0.145 : $x + 0.08}]
    rect metal1 $left [expr {$wwl_y - 0.105}] $right [expr {$wwl_y + 0.105}]
    rect metal1 [expr {$x - 0.08}] [expr {$wwl_y - 0.13}] [expr {$x + 0.08}] [expr {$wwl_y + 0.13}]
    via via1 $via $wwl_y 0.29 0.21 {0.50 0.29}
    via via2 $via $wwl_y 0.50 0.29
}
rect metal3 0 [expr {$wwl_y - 0.1}] $tile_w [expr {$wwl_y + 0.1}]

# Read wordline, Metal3 on a stack beside the RDaux gate
set rwl_via [expr {$g + 3.60}]
rect metal1 [expr {$rwl_via - 0.145}] [expr {$low_y - 0.105}] [expr {$x_ra + 0.13}] [expr {$low_y + 0.125}]
via via1 $rwl_via $low_y 0.29 0.21 {0.20 0.72}
via via2 $rwl_via $low_y 0.20 0.72 {0.29 0.20}
rect metal3 0 [expr {$low_y - 0.1}] $tile_w [expr {$low_y + 0.1}]

# Q: NMOS drain straight up to its tier, then to the pull-up drain
set x_qp [expr {$g + 0.10}]
wire metal1 0.16 $x_q $n_y $x_q $low_y
wire metal1 0.16 $x_qp $low_y $x_pd2 $low_y
wire metal1 0.16 $x_qp $low_y $x_qp [expr {$p_y + 0.05}]

# QB: NMOS drain over to the pull-up drain's column, then its tier
set x_qbp [expr {$g + 1.98}]
set x_qbv [expr {$x_qbp - 0.005}]
rect metal1 [expr {$x_qb - 0.08}] [expr {$n_y - 0.075}] [expr {$x_qbv + 0.08}] [expr {$n_y + 0.085}]
rect metal1 [expr {$x_qbv - 0.08}] [expr {$n_y - 0.075}] [expr {$x_qbv + 0.08}] [expr {$p_y - 0.02}]
wire metal1 0.16 $x_pd1 $high_y $x_rd $high_y

# Bitlines and supplies on Metal2, rails on Metal1
set x_wblb2 [expr {$x_wblb + 0.02}]
via via1 $x_wbl [expr {$n_y + 0.05}] 0.20 0.20 {0.20 0.29}
via via1 $x_wblb2 [expr {$n_y + 0.05}] 0.20 0.20 {0.20 0.29}
rect metal1 [expr {$x_wbl - 0.185}] 0.69 [expr {$x_wbl + 0.145}] 0.975
rect metal1 [expr {$x_wblb2 - 0.145}] 0.69 [expr {$x_wblb2 + 0.18}] 0.975
wire metal1 0.16 $x_wblb $n_y $x_wblb2 $n_y
via via1 $x_rbl [expr {$n_y - 0.155}] 0.21 0.44 {0.20 0.29}
rect metal1 [expr {$x_vss - 0.265}] 0 [expr {$x_vss + 0.265}] [expr {$n_y + 0.08}]
wire metal1 0.16 $x_rvss 0 $x_rvss [expr {$n_y + 0.05}]
rect metal1 [expr {$x_rm - 0.26}] [expr {$n_y - 0.175}] [expr {$x_rm + 0.26}] [expr {$n_y + 0.08}]
rect metal1 0 -0.08 $tile_w 0.08
wire metal1 0.16 $x_vss $p_y $x_vss $pitch
set x_vdd [expr {$g + 3.06}]
rect metal1 0 [expr {$pitch - 0.08}] [expr {$x_vdd + 0.145}] [expr {$pitch + 0.08}]
via via1 $x_vss 0 0.29 0.21 {0.20 0.29}
via via1 $x_vdd $pitch 0.29 0.21 {0.20 0.29}
foreach x [list $x_wbl $x_wblb2 $x_rbl $x_vss $x_vdd] {
    wire metal2 0.20 $x 0 $x $pitch
}

# Ties on the rails, each shared with the mirrored neighbour
rect psd [expr {$x_rvss - 0.33}] -0.15 [expr {$x_rvss + 0.33}] 0.15
rect psc [expr {$x_rvss - 0.25}] -0.08 [expr {$x_rvss + 0.25}] 0.08
set x_ntap [expr {$g + 2.67}]
rect nsd [expr {$x_ntap - 0.33}] [expr {$pitch - 0.15}] [expr {$x_ntap + 0.33}] [expr {$pitch + 0.15}]
rect nsc [expr {$x_ntap - 0.25}] [expr {$pitch - 0.08}] [expr {$x_ntap + 0.25}] [expr {$pitch + 0.08}]

# NWell over the pull-ups and the tie
rect nwell [expr {$g - 0.36}] [expr {$p_y - 0.46}] [expr {$x_ntap + 0.57}] [expr {$pitch}]

# Labels of the cell's own nets
foreach {name layer x y} [list Q metal1 $x_qp $low_y QB metal1 $x_qbp $high_y \
        WWL metal3 0.2 $wwl_y RWL metal3 0.2 $low_y WBL metal2 $x_wbl 1.5 \
        WBLB metal2 $x_wblb2 1.5 RBL metal2 $x_rbl 1.5 VDD metal2 $x_vdd 1.5 VSS metal2 $x_vss 1.5] {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
save rf_cell_tile
puts [format "cell tile %.2f um by %.2f um, %.2f um2" $tile_w $pitch [expr {$tile_w * $pitch}]]

# ---------------------------------------------------------------- replica tile
# A replica row keeps the cell's read strip, its read wordline stack and its
# Metal3 lines, so the replica bitline sees the real one's wire and junctions
# row by row. RDaux is held off through that stack and line, tied to VSS,
# and RD is held on. The storage strip's place takes the replica units, so
# VSS comes down on Metal2 where the cell has WBL.

load rf_replica_tile
set x_rvss2 $x_wbl
device RD nmos 0.30 0.13 $x_rd $n_y 0.285
device RA nmos 0.30 0.13 $x_ra $n_y 0.285
gate_contact $x_rd $high_y
gate_contact $x_ra $low_y
foreach x [list $x_rd $x_ra] {
    rect poly [expr {$x - 0.065}] [expr {$n_y + 0.1}] [expr {$x + 0.065}] [expr {$high_y}]
}
rect metal1 [expr {$rwl_via - 0.145}] [expr {$low_y - 0.105}] [expr {$x_ra + 0.13}] [expr {$low_y + 0.125}]
via via1 $rwl_via $low_y 0.29 0.21 {0.20 0.72}
via via2 $rwl_via $low_y 0.20 0.72 {0.29 0.20}
rect metal3 0 [expr {$low_y - 0.1}] $tile_w [expr {$low_y + 0.1}]
via via2 $x_rvss2 $low_y 0.20 0.29 {0.29 0.20}
wire metal1 0.16 $x_rd $high_y $x_rd $pitch
rect metal3 0 [expr {$wwl_y - 0.1}] $tile_w [expr {$wwl_y + 0.1}]

via via1 $x_rbl [expr {$n_y - 0.155}] 0.21 0.44 {0.20 0.29}
wire metal1 0.16 $x_rvss 0 $x_rvss [expr {$n_y + 0.05}]
rect metal1 [expr {$x_rm - 0.26}] [expr {$n_y - 0.175}] [expr {$x_rm + 0.26}] [expr {$n_y + 0.08}]

# The VDD rail leaves room at its left end for a unit's link to the next row
rect metal1 0 -0.08 $tile_w 0.08
rect metal1 0.71 [expr {$pitch - 0.08}] [expr {$x_vdd + 0.145}] [expr {$pitch + 0.08}]
via via1 $x_rvss2 0 0.29 0.21 {0.20 0.29}
rect metal1 0.11 -0.105 0.705 0.105
via via1 $x_vdd $pitch 0.29 0.21 {0.20 0.29}
foreach x [list $x_rbl $x_rvss2 $x_vdd] {
    wire metal2 0.20 $x 0 $x $pitch
}
rect psd [expr {$x_rvss - 0.33}] -0.15 [expr {$x_rvss + 0.33}] 0.15
rect psc [expr {$x_rvss - 0.25}] -0.08 [expr {$x_rvss + 0.25}] 0.08
foreach {name layer x y} [list RBLR metal2 $x_rbl 1.5 VDD metal2 $x_vdd 1.5 VSS metal2 $x_rvss2 1.5] {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
save rf_replica_tile

# ---------------------------------------------------------------- logic rows
# A periphery row holds an NMOS strip over its VSS rail and a PMOS strip
# under its VDD rail, with every gate and contact on a 0.5 um column grid, so
# that each column can carry its own Metal2. A column is either
#   {c NNET PNET}                    diffusion contacts, "-" where there is none
#   {g NGATE PGATE wn ln wp lp}      gates, "-" for a missing device
# Gate pads sit in the channel, on one tier or, where the N and P gates of a
# column differ, on two. Every contact or pad off the rails gets a Via1, and
# connect then joins a net's Vias by Metal2 to a Metal3 track.

set column_step 0.5

proc row_heights {columns} {
    set wn 0.15
    set wp 0.15
    set split 0
    foreach column $columns {
        if {[lindex $column 0] ne "g"} continue
        lassign $column kind gn gp cwn cln cwp clp
        if {$gn ne "-"} { set wn [expr {max($wn, $cwn)}] }
        if {$gp ne "-"} { set wp [expr {max($wp, $cwp)}] }
        if {$gn ne "-" && $gp ne "-" && $gn ne $gp} { set split 1 }
    }
    set an [expr {max(0.15, $wn / 2.0)}]
    set mn [expr {max(0.16, ($wn - 0.14) / 2.0)}]
    set ap [expr {max(0.15, $wp / 2.0)}]
    set mp [expr {max(0.16, ($wp - 0.14) / 2.0)}]
    set yn [expr {max(0.26 + $mn, 0.36 + $an, 0.48 + $wn / 2.0)}]
    set tier_n [expr {max($yn + $an + 0.22, $yn + $mn + 0.34)}]
    set tier_p [expr {$split ? $tier_n + 0.50 : $tier_n}]
    set pb [expr {max($tier_p + 0.22, $tier_p + 0.34 + $mp - $ap, $yn + $an + 0.62, $yn + $wn / 2.0 + 0.60)}]
    set yp [expr {$pb + $ap}]
    set height [expr {max($yp + $mp + 0.26, $yp + $ap + 0.42, $yp + $wp / 2.0 + 0.54)}]
    set height [expr {ceil($height * 20) / 20.0}]
    return [dict create yn $yn yp $yp tier_n $tier_n tier_p $tier_p pb $pb height $height]
}

# Draws a row with its VSS rail at rail_y, growing up (dir 1) or down (-1)
proc logic_row {rail_y dir columns {x0 0.3}} {
    global column_step
    set geometry [row_heights $columns]
    dict with geometry {}
    set ty [list apply {{rail dir y} {expr {$rail + $dir * $y}}} $rail_y $dir]

    # Columns
    set x $x0
    set points {}
    set taps {}
    set gate_ties {}
    set right $x0
    foreach column $columns {
        if {[lindex $column 0] eq "b"} {
            set x [expr {$x + $column_step}]
            continue
        }
        if {[lindex $column 0] eq "c"} {
            lassign $column kind nn pn
            foreach {net y rail grow} [list $nn $yn 0 $dir $pn $yp $height [expr {-$dir}]] {
                if {$net eq "-"} continue
                if {$net in {VSS VDD}} {
                    wire metal1 0.16 $x [{*}$ty $y] $x [{*}$ty $rail]
                    lappend taps $net $x
                } elseif {[string match _* $net]} {
                    rect metal1 [expr {$x - 0.145}] [expr {[{*}$ty $y] - 0.16}] [expr {$x + 0.145}] [expr {[{*}$ty $y] + 0.16}]
                } else {
                    lappend points [list $net $x [{*}$ty $y] $grow]
                }
            }
            set right $x
            set x [expr {$x + $column_step}]
            continue
        }
        lassign $column kind gn gp cwn cln cwp clp
        set reach $column_step
        foreach {gate w l} [list $gn $cwn $cln $gp $cwp $clp] {
            if {$gate ne "-"} { set reach [expr {max($reach, $l / 2.0 + ($w < 0.3 ? 0.22 : 0.19))}] }
        }
        set x [expr {$x - $column_step + $reach}]
        set pads {}
        if {$gn ne "-"} {
            device n[incr ::device_count] nmos $cwn $cln $x [{*}$ty $yn] $reach
            rect poly [expr {$x - $cln / 2.0}] [{*}$ty [expr {$yn + $cwn / 2.0}]] [expr {$x + $cln / 2.0}] [{*}$ty $tier_n]
            lappend pads $gn $tier_n [expr {-$dir}]
        }
        if {$gp ne "-"} {
            device p[incr ::device_count] pmos $cwp $clp $x [{*}$ty $yp] $reach
            set pad [expr {$gn eq $gp ? $tier_n : $tier_p}]
            rect poly [expr {$x - $clp / 2.0}] [{*}$ty $pad] [expr {$x + $clp / 2.0}] [{*}$ty [expr {$yp - $cwp / 2.0}]]
            if {$gn ne $gp} { lappend pads $gp $pad [expr {$gn eq "-" ? -$dir : $dir}] }
        }
        # A gate tied to a supply runs on Metal1 straight to its rail
        foreach {net y grow} $pads {
            gate_contact $x [{*}$ty $y]
            if {$net in {VSS VDD}} {
                wire metal1 0.16 $x [{*}$ty $y] $x [{*}$ty [expr {$net eq "VSS" ? 0 : $height}]]
                lappend gate_ties $net $x
            } else {
                lappend points [list $net $x [{*}$ty $y] $grow]
            }
        }
        set x [expr {$x + $reach}]
    }

    # Rails, ties under the supply contacts and the NWell
    set left [expr {$x0 - 0.3}]
    set width [expr {$right + 0.3}]
    foreach y [list 0 $height] {
        rect metal1 $left [expr {[{*}$ty $y] - 0.08}] $width [expr {[{*}$ty $y] + 0.08}]
    }
    foreach {net x} $taps {
        if {$net eq "VSS"} {
            rect psd [expr {$x - 0.33}] [expr {[{*}$ty 0] - 0.15}] [expr {$x + 0.33}] [expr {[{*}$ty 0] + 0.15}]
            rect psc [expr {$x - 0.25}] [expr {[{*}$ty 0] - 0.08}] [expr {$x + 0.25}] [expr {[{*}$ty 0] + 0.08}]
        } else {
            rect nsd [expr {$x - 0.15}] [expr {[{*}$ty $height] - 0.21}] [expr {$x + 0.15}] [expr {[{*}$ty $height] + 0.21}]
            rect nsc [expr {$x - 0.08}] [expr {[{*}$ty $height] - 0.13}] [expr {$x + 0.08}] [expr {[{*}$ty $height] + 0.13}]
        }
    }
    rect nwell [expr {$x0 - 0.46}] [{*}$ty [expr {$pb - 0.31}]] [expr {$right + 0.46}] [{*}$ty [expr {$height + 0.45}]]

    # Vias at every point off the rails
    foreach point $points {
        lassign $point net x y
        via via1 $x $y 0.29 0.32 {0.20 0.29}
    }
    set stubs {}
    foreach {net x} [concat $taps $gate_ties] { lappend stubs $net $x [{*}$ty [expr {$net eq "VSS" ? 0 : $height}]] }
    return [dict create points $points height $height stubs $stubs]
}

# Joins every point of a net to its Metal3 track. A point near the track's
# own height gets a Metal2 pad wide enough for the layer's area. reach
# widens the track to further x, such as a riser.
proc connect {net track points {reach {}}} {
    set xs $reach
    foreach point $points {
        lassign $point name x y grow
        if {$name ne $net} continue
        if {abs($y - $track) < 0.52} {
            set far [expr {$y + $grow * 0.355}]
            rect metal2 [expr {$x - 0.145}] [expr {min($y - $grow * 0.145, $far, $track - 0.145)}] \
                [expr {$x + 0.145}] [expr {max($y - $grow * 0.145, $far, $track + 0.145)}]
        } else {
            wire metal2 0.20 $x $y $x $track
        }
        via via2 $x $track 0.20 0.29 {0.29 0.20}
        lappend xs $x
    }
    if {![llength $xs]} { error "net $net has no point" }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x0 + 0.72)}]
    rect metal3 $x0 [expr {$track - 0.1}] $x1 [expr {$track + 0.1}]
}

# Metal4 riser at x from y0 to y1, with a Via3 on each track height given
proc riser {x y0 y1 tracks} {
    rect metal4 [expr {$x - 0.1}] [expr {$y0 - 0.15}] [expr {$x + 0.1}] [expr {$y1 + 0.15}]
    foreach y $tracks {
        square via3 $x $y 0.1
        rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
}

# Via stack from a Metal1 rail up to Metal4
proc rail_stack {x y {stubs {}}} {
    # The pad reaches over the supply stubs beside it, to leave no notch
    set x0 [expr {$x - 0.36}]
    set x1 [expr {$x + 0.36}]
    foreach stub $stubs {
        if {abs($stub - $x) < 0.9} {
            set x0 [expr {min($x0, $stub - 0.08)}]
            set x1 [expr {max($x1, $stub + 0.08)}]
        }
    }
    rect metal1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
    via via1 $x $y 0.29 0.21 {0.50 0.29}
    via via2 $x $y 0.50 0.29 {0.50 0.29}
    square via3 $x $y 0.1
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# ---------------------------------------------------------------- rf_bitcol
# Sixteen tiles, row 0 next to the periphery, and the sense path in rows of
# the tile's width below them. Nets that cross rows rise on Metal4.

load rf_bitcol
set rows 16
for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} {
        getcell rf_cell_tile v child 0 0 parent 0 [expr {($r + 1) * $pitch}]
    } else {
        getcell rf_cell_tile child 0 0 parent 0 [expr {$r * $pitch}]
    }
}
set array_top [expr {$rows * $pitch}]

# Periphery rows from the array down: {columns tracks}, tracks being
# {net base offset} with base one of n (NMOS line), t (pad tier), u (upper
# pad tier) and p (PMOS line). Rows alternate in direction, so they share
# rails. Nets that reach more than one row rise on Metal4 at fixed x.
set sense_rows {
    {
        {{c - VDD} {g - SO 0 0 0.15 2.0} {c - RBL} {g - PCH_B 0 0 0.6 0.13} {c - VDD}}
        {{PCH_B t 0} {SO t -0.45} {RBL p 0}}
        0.8
    }
    {
        {{c - VDD} {g - STROBE 0 0 1.0 0.25} {c VSS SH} {g RBL RBL 0.15 0.13 1.0 0.13}
         {c _SN SO} {g RBL RBL 0.15 0.13 1.0 0.13} {c SO SH}}
        {{STROBE t 0.41} {SH p 0.41} {RBL t 0} {SO n 0}}
        1.1
    }
    {
        {{c M M} {g STB STROBE 0.5 0.13 0.6 0.25} {c _T1N _T1P} {g SO SO 0.5 0.13 0.6 0.13}
         {c VSS VDD} {g M M 0.3 0.13 0.6 0.25} {c _MN MB} {g M - 0.3 0.13 0 0} {c MB -}}
        {{M t 0} {STB n 0} {STROBE u 0} {SO p 0} {MB p 0}}
    }
    {
        {{c STB STB} {g STROBE STROBE 0.5 0.13 0.6 0.25} {c VSS VDD} {g MB MB 0.15 0.13 0.15 0.5}
         {c _F1M _F1P} {g MB STB 0.15 0.13 0.15 0.13} {c _F1N M} {g STROBE - 0.15 0.13 0 0} {c M -}}
        {{STROBE t 0} {MB n 0} {STB p 0} {M u 0}}
    }
    {
        {{c DOUT DOUT} {g STROBE STB 0.6 0.13 1.2 0.13} {c _T2N _T2P} {g MB MB 0.6 0.13 1.2 0.25}
         {c _T2M VDD} {g MB - 0.6 0.13 0 0} {c VSS -}}
        {{STROBE t 0} {MB t 0} {STB u 0} {DOUT n 0}}
    }
    {
        {{c DB -} {g DOUT - 0.15 0.13 0 0} {c _DBN DB} {g DOUT DOUT 0.15 0.13 0.15 0.5} {c VSS VDD}
         {g DB DB 0.15 0.13 0.15 0.35} {c _F2N _F2P} {g STB STROBE 0.15 0.13 0.15 0.13} {c DOUT DOUT}}
        {{DOUT t 0} {DB p 0} {STB n 0} {STROBE u 0}}
    }
}
set riser_x {STROBE 0.35 SO 1.17 VSS 1.8 M 2.3 DOUT 2.3 VDD 2.8 MB 3.3 STB 4.12}
set x_rbl_m2 [expr {$gate_x + 4.015}]

set device_count 0

# Draws periphery rows down from y, joins their nets to Metal3 tracks and
# Metal4 risers, and climbs every rail to its supply riser. The bitline
# comes down on Metal2 at bitline_x. Returns the tracks and the bottom.
proc periphery {rows riser_x y bitline bitline_x supplies} {
    set dir 1
    set track_at {}
    set rails {}
    set bit_tracks {}
    set global_tracks {}
    set all_tracks {}
    set stubs_at {}
    foreach row $rows {
        lassign $row columns tracks x0
        if {$x0 eq ""} { set x0 0.3 }
        set geometry [row_heights $columns]
        set height [dict get $geometry height]
        # An upward row has its VSS rail at the bottom, a downward one on top
        set rail [expr {$dir > 0 ? $y - $height : $y}]
        lappend rails VSS $rail VDD [expr {$rail + $dir * $height}]
        set placed [logic_row $rail $dir $columns $x0]
        foreach {net x ry} [dict get $placed stubs] { dict lappend stubs_at [format %.3f $ry] $x }
        foreach {net base offset} [concat {*}$tracks] {
            set local [expr {[dict get $geometry [dict get {n yn t tier_n u tier_p p yp} $base]] + $offset}]
            set track [expr {$rail + $dir * $local}]
            dict lappend all_tracks $net $track
            set reach {}
            if {[dict exists $riser_x $net]} {
                lappend reach [dict get $riser_x $net]
                dict lappend track_at $net $track
            }
            if {$net in {PCH_B STROBE} && ![dict exists $global_tracks $net]} {
                dict set global_tracks $net $track
            }
            if {$net eq $bitline && (![dict exists $riser_x $net] || ![llength $bit_tracks])} {
                lappend reach $bitline_x
                lappend bit_tracks $track
            }
            connect $net $track [dict get $placed points] $reach
        }
        set y [expr {$y - $height}]
        set dir [expr {-$dir}]
    }
    set bottom $y

    # Risers and the supplies. The array's Metal2 supplies drop to Metal4
    # just under it, and every rail of the periphery climbs to its Metal4.
    foreach {net tracks} $track_at {
        set ys [lsort -real $tracks]
        riser [dict get $riser_x $net] [lindex $ys 0] [lindex $ys end] $ys
    }
    foreach {net x} $supplies {
        set to [dict get $riser_x $net]
        wire metal2 0.20 $x 0 $x -0.25
        via via2 $x -0.25 0.20 0.30 {0.29 0.20}
        rect metal3 [expr {min($x, $to) - 0.145}] -0.35 [expr {max(max($x, $to) + 0.145, min($x, $to) + 0.575)}] -0.15
        riser $to $bottom -0.25 {-0.25}
    }
    foreach {net y} [lsort -unique -stride 2 -index 1 $rails] {
        set key [format %.3f $y]
        rail_stack [dict get $riser_x $net] $y [expr {[dict exists $stubs_at $key] ? [dict get $stubs_at $key] : {}}]
    }
    wire metal2 0.20 $bitline_x [tcl::mathfunc::min {*}$bit_tracks] $bitline_x 0
    foreach y $bit_tracks { via via2 $bitline_x $y 0.20 0.30 {0.29 0.20} }
    return [dict create tracks $track_at bottom $bottom global $global_tracks all $all_tracks]
}

set sense [periphery $sense_rows $riser_x -0.85 RBL $x_rbl_m2 [list VSS $x_vss VDD $x_vdd]]
set track_at [dict get $sense tracks]
set bottom [dict get $sense bottom]
set global_tracks [list [dict get $sense global PCH_B] [dict get $sense global STROBE]]

# Global lines across the whole column pitch
foreach {net track} [list PCH_B [lindex $global_tracks 0] STROBE [lindex $global_tracks 1]] {
    rect metal3 0 [expr {$track - 0.1}] $tile_w [expr {$track + 0.1}]
}

# Ports, in the schematic's order
set index 0
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$r % 2 ? ($r + 1) * $pitch : $r * $pitch}]
    set flip [expr {$r % 2 ? -1 : 1}]
    set wwl_at($r) [expr {$base + $flip * $wwl_y}]
    set rwl_at($r) [expr {$base + $flip * $low_y}]
}
for {set r 0} {$r < $rows} {incr r} { port_label WWL$r metal3 0.2 $wwl_at($r) [incr index] }
for {set r 0} {$r < $rows} {incr r} { port_label RWL$r metal3 0.2 $rwl_at($r) [incr index] }
port_label WBL    metal2 $x_wbl [expr {$array_top - 0.2}] [incr index]
port_label WBLB   metal2 $x_wblb2 [expr {$array_top - 0.2}] [incr index]
port_label PCH_B  metal3 0.2 [lindex $global_tracks 0] [incr index]
port_label STROBE metal3 0.2 [lindex $global_tracks 1] [incr index]
port_label DOUT   metal4 [dict get $riser_x DOUT] [lindex [lsort -real [dict get $track_at DOUT]] 0] [incr index]
port_label VDD    metal4 [dict get $riser_x VDD] [expr {$bottom + 0.2}] [incr index]
port_label VSS    metal4 [dict get $riser_x VSS] [expr {$bottom + 0.2}] [incr index]

writeall force
gds write rf_bitcol

# ---------------------------------------------------------------- rf_replica
# Sixteen replica rows in the column's pitch and orientation. The units and
# the wordlines' gate loads sit in the storage strip's place of the rows far
# from the detector, so each replica wordline climbs the whole array.

load rf_replica
for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} {
        getcell rf_replica_tile v child 0 0 parent 0 [expr {($r + 1) * $pitch}]
    } else {
        getcell rf_replica_tile child 0 0 parent 0 [expr {$r * $pitch}]
    }
}

proc row_y {r y} {
    global pitch
    return [expr {$r % 2 ? ($r + 1) * $pitch - $y : $r * $pitch + $y}]
}

# Units: {row wordline gates right left}, the gates listed from the right end
# of the strip, whose contacts sit at 2.905 um and every 0.57 um to its left.
# A LINK end joins the next row's LINK across their shared VDD rail.
set replica_units {
    {15 RWLN {VDD RWLN VDD RWLN} VSS  LINK}
    {14 RWLN {RWLN VDD RWLN VDD} RBLR LINK}
    {13 RWLM {VDD RWLM VDD RWLM} VSS  LINK}
    {12 RWLM {RWLM VDD RWLM VDD} RBLR LINK}
    {11 RWLN {RWLN VDD RWLN VDD} RBLR VSS}
    {10 RWLM {RWLM VDD RWLM VDD} RBLR VSS}
}
# Gate loads of each wordline, {row wordline fingers}
set replica_loads {{9 RWLN 4} {8 RWLN 4} {7 RWLN 2} {6 RWLM 4} {5 RWLM 4} {4 RWLM 2}}
set wordline_x {RWLN 0.35 RWLM 0.76}
set strip_right 2.905

set wordline_rows {}
foreach unit $replica_units {
    lassign $unit r line gates right left
    dict lappend wordline_rows $line $r
    set count [llength $gates]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$strip_right - 0.57 * $k}]
        set net [expr {$k == 0 ? $right : ($k == $count ? $left : "_")}]
        set y [row_y $r $n_y]
        switch $net {
            VSS  { wire metal1 0.16 $x $y $x [row_y $r 0] }
            RBLR {
                via via1 $x [row_y $r [expr {$n_y + 0.08}]] 0.29 0.32 {0.20 0.29}
                wire metal2 0.20 $x $y $x [row_y $r 1.7]
                via via2 $x [row_y $r 1.7] 0.20 0.29 {0.29 0.20}
                rect metal3 [expr {$x - 0.145}] [expr {[row_y $r 1.7] - 0.1}] [expr {$x_rbl + 0.145}] [expr {[row_y $r 1.7] + 0.1}]
                via via2 $x_rbl [row_y $r 1.7] 0.20 0.29 {0.29 0.20}
            }
            LINK {
                rect metal1 0.37 [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
                wire metal1 0.16 0.45 $y 0.45 [row_y $r $pitch]
            }
            default {
                rect metal1 [expr {$x - 0.145}] [row_y $r [expr {$n_y - 0.08}]] [expr {$x + 0.145}] [row_y $r [expr {$n_y + 0.24}]]
            }
        }
        if {$k == $count} break
        set gx [expr {$x - 0.285}]
        device u${r}_$k nmos 0.30 0.13 $gx $y 0.285
        if {[lindex $gates $k] eq "VDD"} {
            rect poly [expr {$gx - 0.065}] [row_y $r [expr {$n_y + 0.1}]] [expr {$gx + 0.065}] [row_y $r $high_y]
            gate_contact $gx [row_y $r $high_y]
            wire metal1 0.16 $gx [row_y $r $high_y] $gx [row_y $r $pitch]
        } else {
            # The wordline's own stack, clear of the VSS Metal2 and the
            # bitline's stub
            set via_x [expr {$gx > 2.5 ? 2.3 : $gx}]
            rect poly [expr {$gx - 0.065}] [row_y $r $wwl_y] [expr {$gx + 0.065}] [row_y $r [expr {$n_y - 0.1}]]
            square poly $gx [row_y $r $wwl_y] 0.15
            square pc $gx [row_y $r $wwl_y] 0.08
            rect metal1 [expr {min($gx, $via_x) - 0.215}] [row_y $r [expr {$wwl_y - 0.085}]] \
                [expr {max($gx, $via_x) + 0.215}] [row_y $r [expr {$wwl_y + 0.125}]]
            rect metal1 [expr {$gx - 0.08}] [expr {[row_y $r $wwl_y] - 0.13}] [expr {$gx + 0.08}] [expr {[row_y $r $wwl_y] + 0.13}]
            via via1 $via_x [row_y $r [expr {$wwl_y + 0.02}]] 0.29 0.21 {0.20 0.29}
            via via2 $via_x [row_y $r $wwl_y] 0.20 0.29 {0.29 0.20}
            wire metal2 0.20 $via_x [row_y $r [expr {$wwl_y - 0.045}]] $via_x [row_y $r [expr {$wwl_y + 0.475}]]
        }
    }
}

# Gate loads, their gates joined by a poly bar over the strip and their
# diffusion on VSS
foreach load $replica_loads {
    lassign $load r line fingers
    dict lappend wordline_rows $line $r
    set bar [row_y $r 1.30]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$strip_right - 0.57 * $k}]
        wire metal1 0.16 $x [row_y $r $n_y] $x [row_y $r 0]
        if {$k == $fingers} break
        set gx [expr {$x - 0.285}]
        device g${r}_$k nmos 0.30 0.13 $gx [row_y $r $n_y] 0.285
        rect poly [expr {$gx - 0.065}] [row_y $r [expr {$n_y + 0.1}]] [expr {$gx + 0.065}] $bar
    }
    set left [expr {$strip_right - 0.57 * $fingers + 0.22}]
    rect poly $left [expr {$bar - 0.065}] [expr {$strip_right - 0.22}] [expr {$bar + 0.065}]
    set pad_x [expr {$strip_right - 0.285}]
    gate_contact $pad_x $bar
    via via1 $pad_x $bar 0.29 0.32 {0.20 0.29}
    wire metal2 0.20 $pad_x $bar $pad_x [row_y $r $wwl_y]
    via via2 $pad_x [row_y $r $wwl_y] 0.20 0.29 {0.29 0.20}
}

# Replica periphery: precharge and the sense stage's input copy, the two
# keepers, the detector, the strobe state and its driver, and the two
# wordline paths that copy the decoder's enable path
set replica_rows {
    {
        {{c SOR -} {g RBLR - 0.15 0.13 0 0} {c _SNR SOR} {g RBLR RBLR 0.15 0.13 2.0 0.13}
         {c VSS VDD} {g - PCH_B 0 0 0.6 0.13} {c - RBLR}}
        {{PCH_B t 0} {RBLR p 0.41} {SOR n 0}}
        1.1
    }
    {
        {{c - VDD} {g - SOR 0 0 0.15 2.5} {c - RBLR}}
        {{SOR t 0} {RBLR p 0}}
    }
    {
        {{c - RBLR} {g - SOR 0 0 0.15 2.5} {c - _KM} {g - MSB 0 0 0.6 0.13} {c - VDD}}
        {{RBLR p 0} {SOR t 0} {MSB t 0}}
    }
    {
        {{c VSS VDD} {g RBLR RBLR 1.0 0.13 1.5 0.13} {c D1 D1} {g - RBLR 0 0 1.5 0.13} {c - VDD} {b}
         {c VSS VDD} {g D1 D1 0.15 0.13 0.3 0.13} {c D2 D2}}
        {{RBLR n 0} {D1 t 0} {D2 p 0}}
    }
    {
        {{c VSS VDD} {g D1 D1 2.0 0.13 2.0 0.13} {c STATE_B SA} {g STATE STATE 0.3 0.13 2.0 0.13}
         {c VSS STATE_B} {g D1 STATE 2.0 0.13 2.0 0.13} {c STATE_B SA} {g - D1 0 0 2.0 0.13} {c - VDD}}
        {{D1 t 0} {STATE u 0} {STATE_B n 0} {SA p 0}}
    }
    {
        {{c STATE STATE} {g RD_EN RD_EN 2.0 0.13 0.6 0.13} {c VSS VDD} {g D2 D2 0.3 0.13 0.6 0.13}
         {c STROBE_DET STROBE_DET}}
        {{STATE n 0} {RD_EN t 0} {D2 p 0} {STROBE_DET n -0.41}}
    }
    {
        {{c STROBE STROBE} {g STATE_B STATE_B 2.0 0.13 2.0 0.13} {c VSS VDD} {g STATE_B STATE_B 2.0 0.13 2.0 0.13}
         {c STROBE STROBE} {g STATE_B STATE_B 2.0 0.13 2.0 0.13} {c VSS VDD} {g - STATE_B 0 0 2.0 0.13} {c - STROBE}}
        {{STATE_B t 0} {STROBE p 0}}
    }
    {
        {{c - STROBE} {g - STATE_B 0 0 2.0 0.13} {c - VDD} {g - STATE_B 0 0 2.0 0.13} {c - STROBE} {b}
         {c VSS VDD} {g MS MS 0.15 0.13 0.3 0.13} {c MSB MSB}}
        {{STATE_B t 0} {STROBE p 0} {MS p 0.41} {MSB n 0}}
    }
    {
        {{c VSS VDD} {g MSB MSB 0.3 0.13 2.0 0.13} {c RM _RMS} {g ENB ENB 0.5 0.13 1.5 0.13} {c VSS RM}}
        {{MSB t 0} {ENB p 0.41} {RM n 0}}
    }
    {
        {{c RMB RMB} {g RM RM 0.8 0.13 1.2 0.13} {c VSS VDD} {g RMB RMB 0.8 0.13 1.4 0.13}
         {c RWLM RWLM} {g RMB RMB 0.8 0.13 1.4 0.13} {c VSS VDD}}
        {{RM t 0} {RMB p 0.41} {RWLM n 0}}
    }
    {
        {{c ENB ENB} {g RD_EN RD_EN 1.8 0.13 1.0 0.13} {c _EN1 VDD} {g VDD VDD 1.8 0.13 0.4 0.13}
         {c _EN2 ENB} {g VDD VDD 1.8 0.13 0.4 0.13} {c VSS VDD} {g ENB ENB 0.5 0.13 1.5 0.13} {c VSS VDD}}
        {{RD_EN t 0} {ENB p 0}}
    }
    {
        {{c VSS VDD} {g ENB ENB 0.5 0.13 1.5 0.13} {c VSS VDD} {g VSS VSS 0.3 0.13 2.0 0.13}
         {c RN _RNS} {g ENB ENB 0.5 0.13 1.5 0.13} {c VSS RN}}
        {{ENB t 0} {RN n 0}}
    }
    {
        {{c RNB RNB} {g RN RN 0.8 0.13 1.2 0.13} {c VSS VDD} {g RNB RNB 0.8 0.13 1.4 0.13}
         {c RWLN RWLN} {g RNB RNB 0.8 0.13 1.4 0.13} {c VSS VDD}}
        {{RN t 0} {RNB p 0.41} {RWLN n 0}}
    }
}
set replica_risers {
    RWLN 0.35 RWLM 0.76 RBLR 1.17 STATE 1.17 ENB 1.17 VSS 1.58 SOR 1.99 D1 1.99 RM 1.99 RN 1.99
    VDD 2.40 MSB 2.81 D2 3.22 STROBE 3.22 STATE_B 3.63 RD_EN 4.04
}
set replica [periphery $replica_rows $replica_risers -0.85 RBLR $x_rbl_m2 [list VSS $x_rvss2 VDD $x_vdd]]
set replica_bottom [dict get $replica bottom]

# The replica wordlines climb to the rows that they drive
foreach {line rows_of} $wordline_rows {
    set ys [dict get [dict get $replica tracks] $line]
    foreach r $rows_of { lappend ys [row_y $r $wwl_y] }
    set ys [lsort -real $ys]
    riser [dict get $replica_risers $line] [lindex $ys 0] [lindex $ys end] [lrange $ys 0 end]
}
# Rows without a unit or load tie their wordline-height line to VSS
for {set r 0} {$r < $rows} {incr r} {
    if {$r ni [concat {*}[dict values $wordline_rows]]} {
        via via2 $x_rvss2 [row_y $r $wwl_y] 0.20 0.29 {0.29 0.20}
    }
}
set replica_global [dict get $replica global]
foreach net {PCH_B STROBE} {
    set track [dict get $replica_global $net]
    rect metal3 0 [expr {$track - 0.1}] $tile_w [expr {$track + 0.1}]
}
puts "REPLICA bottom $replica_bottom tracks [dict get $replica tracks]"

set index 0
set tracks [dict get $replica tracks]
port_label RD_EN      metal4 [dict get $replica_risers RD_EN] [lindex [lsort -real [dict get $tracks RD_EN]] 0] [incr index]
set all [dict get $replica all]
port_label MS         metal3 3.8 [lindex [dict get $all MS] 0] [incr index]
port_label PCH_B      metal3 0.2 [dict get $replica_global PCH_B] [incr index]
port_label STROBE_DET metal3 2.5 [lindex [dict get $all STROBE_DET] 0] [incr index]
port_label STROBE     metal3 0.2 [dict get $replica_global STROBE] [incr index]
port_label VDD        metal4 [dict get $replica_risers VDD] [expr {$replica_bottom + 0.2}] [incr index]
port_label VSS        metal4 [dict get $replica_risers VSS] [expr {$replica_bottom + 0.2}] [incr index]

writeall force
gds write rf_replica
quit -noprompt
