# ============================================================================
# draw_core.tcl    Bit column and replica layout, Magic batch
# ============================================================================

# ---------------------------------------------------------------- sizes
# Bit cell devices as in the cell schematic: {w l}

set pull_down  {0.36 0.13}
set pull_up    {0.15 0.50}
set access     {0.18 0.13}
set read_stack {0.20 0.13}

# Wiring grid, um
set track_pitch  0.42
set track_width  0.20
set column_pitch 0.42
set via_reach    0.15
set device_gap   0.22
set well_gap     0.10
# Bitlines rise on Metal4, clear of the Metal2 tracks they cross
set upper_risers {RBL RBLR WBL WBLB}
set row_start    0.25
set out_dir      build/layout

# Start from empty cells, since Magic would load an old copy and draw on it
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag *.gds]

# ---------------------------------------------------------------- geometry helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {name layer x y index} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

# Contact and gate positions of one generated device, relative to its origin
proc device_shape {model w l} {
    global shapes top_cell
    set key "$model $w $l"
    if {[info exists shapes($key)]} { return $shapes($key) }
    box 0 0 0 0
    set probe probe[array size shapes]
    magic::gencell sg13g2::sg13_lv_$model $probe w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0
    set def [instance list celldef $probe]
    load $def
    select top cell
    lassign [box values] x0 y0 x1 y1
    set diffc [expr {$model eq "nmos" ? "ndiffc" : "pdiffc"}]
    box $x0 $y0 0 $y1
    select area $diffc
    set left [select bbox]
    box 0 $y0 $x1 $y1
    select area $diffc
    set right [select bbox]
    box $x0 $y0 $x1 $y1
    select area polycont
    set gate [select bbox]
    load $top_cell
    select cell $probe
    delete
    set shapes($key) [list $def [list $x0 $y0 $x1 $y1] $left $right $gate]
    return $shapes($key)
}

proc shift {bbox dx dy} {
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# ---------------------------------------------------------------- one row of devices
# A device is {name model w l gate left right} and a tap {name ptap|ntap net};
# a "+" between two devices makes them share the diffusion contact between
# them. Devices sit left to right with their diffusion contacts centred on y.
# Returns the pins, {net side x0 x1 reach far} with side "below" for a
# diffusion contact and "above" for a gate contact, where reach is the
# contact edge that faces its tracks, and the extents of devices and NWell.

proc place_row {prefix x y devices} {
    global device_gap well_gap
    set pins {}
    set wells {}
    set top $y
    set bottom $y
    set previous ""
    set share 0
    set right_contact ""
    foreach device $devices {
        if {$device eq "+"} {
            set share 1
            continue
        }
        lassign $device name model
        set kind [expr {$model in {ptap ntap} ? $model : ($model eq "pmos" ? "p" : "n")}]
        set well [expr {$kind in {p ntap}}]
        if {$share} {
            # placed from the previous contact below
        } elseif {$previous ne "" && $previous != $well} {
            set x [expr {$x + $well_gap}]
        } elseif {$previous ne "" && $kind in {p ntap}} {
            # neighbouring PMOS and NWell ties share their NWell margins
            set x [expr {$x - 0.62}]
        }
        set previous $well
        if {$model in {ptap ntap}} {
            set net [lindex $device 2]
            set diffusion [expr {$model eq "ptap" ? "psd" : "nsd"}]
            set contact [expr {$model eq "ptap" ? "psc" : "nsc"}]
            set margin [expr {$well ? 0.31 : 0.0}]
            set cx [expr {$x + $margin + 0.15}]
            rect $diffusion [expr {$cx - 0.15}] [expr {$y - 0.33}] [expr {$cx + 0.15}] [expr {$y + 0.33}]
            rect $contact [expr {$cx - 0.08}] [expr {$y - 0.26}] [expr {$cx + 0.08}] [expr {$y + 0.26}]
            rect metal1 [expr {$cx - 0.13}] [expr {$y - 0.31}] [expr {$cx + 0.13}] [expr {$y + 0.31}]
            lappend pins [list $net below [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.26}] [expr {$y - 0.26}]]
            set extent [list $x [expr {$y - 0.33 - $margin}] [expr {$cx + 0.15 + $margin}] [expr {$y + 0.33 + $margin}]]
        } else {
            lassign $device name model w l gate left right
            lassign [device_shape $model $w $l] def bbox lbox rbox gbox
            set dx [expr {$x - [lindex $bbox 0]}]
            if {$share} {
                # the left contact lands on the previous right contact,
                # so both devices share that diffusion
                set dx [expr {$right_contact - ([lindex $lbox 0] + [lindex $lbox 2]) / 2.0}]
            }
            set dy [expr {$y - ([lindex $lbox 1] + [lindex $lbox 3]) / 2.0}]
            box 0 0 0 0
            magic::gencell sg13g2::sg13_lv_$model $prefix$name w $w l $l nf 1 \
                viasrc 0 viadrn 0 viagate 0 botc 0
            select cell $prefix$name
            move to [expr {[lindex $bbox 0] + $dx}] [expr {[lindex $bbox 1] + $dy}]
            set extent [shift $bbox $dx $dy]
            set right_contact [expr {([lindex $rbox 0] + [lindex $rbox 2]) / 2.0 + $dx}]
            foreach {net shape side} [list $left $lbox below $right $rbox below $gate $gbox above] {
                lassign [shift $shape $dx $dy] c0 c1 c2 c3
                set reach [expr {$side eq "below" ? $c3 : $c1}]
                set far [expr {$side eq "below" ? $c1 : $c3}]
                lappend pins [list $net $side [expr {$c0 - 0.05}] [expr {$c2 + 0.05}] $reach $far]
            }
        }
        set share 0
        lassign $extent e0 e1 e2 e3
        if {$well} { lappend wells $extent }
        set top [expr {max($top, $e3)}]
        set bottom [expr {min($bottom, $e1)}]
        set x [expr {$e2 + $device_gap}]
    }
    return [list pins $pins right [expr {$x - $device_gap}] top $top bottom $bottom \
        wells $wells]
}

# ---------------------------------------------------------------- wiring of one row
# below and above list the Metal2 tracks outward from the devices; a track
# holds one net or several whose spans must not overlap. columns maps a net
# to the x of its Metal3 riser. full lists the nets whose track crosses the
# whole block. Every track of a net with a riser gets a Via2 there. A row
# whose below is auto gets its tracks on both sides from pack_tracks.

proc wire_row {row span below above columns full} {
    global track_pitch track_width via_reach risers upper_risers
    lassign $span left right
    array set placed $row
    set half [expr {$track_width / 2.0}]
    if {$below eq "auto"} {
        lassign [pack_tracks $placed(pins) $columns $full] below above
    }

    # Track heights
    set lowest 1e9
    set highest -1e9
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach far
        if {$side eq "below"} { set lowest [expr {min($lowest, $far)}] }
        if {$side eq "above"} { set highest [expr {max($highest, $far)}] }
    }
    array unset track_y
    set k 0
    foreach track $below {
        set ty [expr {$lowest - 0.15 - $k * $track_pitch}]
        foreach net $track { set track_y($net,below) $ty }
        incr k
    }
    set floor [expr {min($placed(bottom), $ty - $via_reach - 0.11)}]
    set k 0
    set ty $highest
    foreach track $above {
        set ty [expr {$highest + 0.15 + $k * $track_pitch}]
        foreach net $track { set track_y($net,above) $ty }
        incr k
    }
    set ceiling [expr {max($placed(top), $ty + $via_reach + 0.11)}]

    # Nets that only join two devices through a shared diffusion need no wire
    array unset spots
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1
        lappend spots($net) "$side [grid $x0]"
    }
    set internal {}
    foreach net [array names spots] {
        if {[llength $spots($net)] > 1 && [llength [lsort -unique $spots($net)]] == 1
                && [lindex $spots($net) 0 0] eq "below"
                && ![info exists track_y($net,below)] && ![dict exists $columns $net]} {
            lappend internal $net
        }
    }

    # Stubs and vias
    set pins {}
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach
        if {$net ni $internal} {
            lappend pins $pin
        } else {
            # Metal1 minimum area, grown away from the gate contacts
            rect metal1 $x0 [expr {$reach - 0.36}] $x1 $reach
        }
    }
    set placed(pins) $pins
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach
        if {![info exists track_y($net,$side)]} {
            error "net $net has a pin $side the row and no track there"
        }
        set ty $track_y($net,$side)
        set xc [expr {($x0 + $x1) / 2.0}]
        if {$side eq "below"} {
            rect metal1 $x0 [expr {$ty - $via_reach}] $x1 $reach
        } else {
            rect metal1 $x0 $reach $x1 [expr {$ty + $via_reach}]
        }
        lappend ends($net,$side) $xc
    }
    foreach side {below above} {
        foreach name [array names track_y *,$side] {
            set net [lindex [split $name ,] 0]
            set xs [expr {[info exists ends($net,$side)] ? $ends($net,$side) : {}}]
            set net_risers [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
            if {$net in $full} {
                set pieces [list [list $left $right {}]]
                set vias($name) $net_risers
            } else {
                set pieces [net_spans $xs $net_risers]
                set vias($name) {}
            }
            foreach piece $pieces {
                lassign $piece x0 x1 riser
                if {$riser ne ""} { lappend vias($name) $riser }
                lappend spans($track_y($name)) [list $x0 $x1 $net]
                rect metal2 $x0 [expr {$track_y($name) - $half}] $x1 [expr {$track_y($name) + $half}]
            }
        }
    }
    foreach ty [array names spans] {
        set sorted [lsort -real -index 0 $spans($ty)]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            lassign [lindex $sorted [expr {$i - 1}]] a0 a1 a
            lassign [lindex $sorted $i] b0 b1 b
            if {$b0 < $a1 + 0.21} { error "tracks of $a and $b overlap at y $ty" }
        }
    }
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach
        square via1 [expr {($x0 + $x1) / 2.0}] $track_y($net,$side) 0.1
    }
    foreach name [array names track_y] {
        set net [lindex [split $name ,] 0]
        if {![dict exists $columns $net]} {
            if {[info exists track_y($net,below)] && [info exists track_y($net,above)]} {
                error "net $net has tracks on both sides and no riser"
            }
            continue
        }
        foreach x $vias($name) {
            square via2 $x $track_y($name) 0.1
            if {$net in $upper_risers} {
                square metal3 $x $track_y($name) 0.2
                square via3 $x $track_y($name) 0.1
            }
            lappend risers($net) $x $track_y($name)
        }
    }

    # NWell over the PMOS, the full row height so that rows abut
    if {[llength $placed(wells)]} {
        set x0 1e9
        set x1 -1e9
        foreach well $placed(wells) {
            set x0 [expr {min($x0, [lindex $well 0])}]
            set x1 [expr {max($x1, [lindex $well 2])}]
        }
        rect nwell $x0 $floor $x1 $ceiling
    }
    return [list floor $floor ceiling $ceiling tracks [array get track_y]]
}

# Spans of one net on one track. A net may have several risers, and each
# pin then joins the nearest one. Short pads grow to the Metal2 minimum area.
proc net_spans {points net_risers} {
    global via_reach
    set groups {}
    if {![llength $net_risers]} {
        lappend groups [list {} $points]
    }
    foreach riser $net_risers {
        set near {}
        foreach x $points {
            set best [lindex $net_risers 0]
            foreach other $net_risers {
                if {abs($x - $other) < abs($x - $best)} { set best $other }
            }
            if {$best == $riser} { lappend near $x }
        }
        if {[llength $near] || ![llength $points]} {
            lappend groups [list $riser [concat $near $riser]]
        }
    }
    set pieces {}
    foreach group $groups {
        lassign $group riser xs
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $via_reach}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $via_reach}]
        if {$x1 - $x0 < 0.75} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$middle - 0.375}]
            set x1 [expr {$middle + 0.375}]
        }
        lappend pieces [list $x0 $x1 $riser]
    }
    return $pieces
}

# Fewest tracks on each side of a row: every net goes on the innermost
# track where all its spans clear the spans already there. A net whose
# track crosses the block gets a track of its own, so that a dry run with a
# short block packs the same way.
proc pack_tracks {pins columns full} {
    array unset spots
    array unset xs
    foreach pin $pins {
        lassign $pin net side x0 x1
        lappend spots($net) "$side [grid $x0]"
        lappend xs($net,$side) [expr {($x0 + $x1) / 2.0}]
    }
    set sides {}
    foreach side {below above} {
        set nets {}
        foreach key [lsort [array names xs *,$side]] {
            set net [lindex [split $key ,] 0]
            set net_risers [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}]
            if {![llength $net_risers] && [llength $spots($net)] > 1
                    && [llength [lsort -unique $spots($net)]] == 1 && $side eq "below"} {
                continue
            }
            if {$net in $full} {
                set pieces [list [list -1e9 1e9]]
            } else {
                set pieces [net_spans $xs($key) $net_risers]
            }
            set start [tcl::mathfunc::min {*}[lmap piece $pieces { lindex $piece 0 }]]
            lappend nets [list $start $net $pieces]
        }
        set tracks {}
        set taken {}
        foreach item [lsort -real -index 0 $nets] {
            lassign $item start net pieces
            set k 0
            while {$k < [llength $tracks]} {
                set clear 1
                foreach piece $pieces {
                    lassign $piece x0 x1
                    foreach used [lindex $taken $k] {
                        lassign $used u0 u1
                        if {$x0 < $u1 + 0.25 && $u0 < $x1 + 0.25} { set clear 0 }
                    }
                }
                if {$clear} break
                incr k
            }
            if {$k == [llength $tracks]} {
                lappend tracks {}
                lappend taken {}
            }
            lset tracks $k [concat [lindex $tracks $k] [list $net]]
            lset taken $k [concat [lindex $taken $k] $pieces]
        }
        lappend sides [lmap track $tracks { list {*}$track }]
    }
    return $sides
}

# Every net and x that has a riser
proc riser_columns {} {
    global risers
    set found {}
    foreach net [array names risers] {
        foreach x [lsort -unique -real [dict keys $risers($net)]] {
            lappend found $net $x
        }
    }
    return $found
}

# Risers, each from its lowest to its highest track, or further
proc draw_risers {{reach {}}} {
    global risers track_width via_reach upper_risers
    set half [expr {$track_width / 2.0}]
    foreach {net x} [riser_columns] {
        set ys {}
        foreach {rx ry} $risers($net) {
            if {$rx == $x} { lappend ys $ry }
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $via_reach}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $via_reach}]
        if {$y1 - $y0 < 0.75} {
            set middle [expr {($y0 + $y1) / 2.0}]
            set y0 [expr {$middle - 0.375}]
            set y1 [expr {$middle + 0.375}]
        }
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] r0 r1
            set y0 [expr {min($y0, $r0)}]
            set y1 [expr {max($y1, $r1)}]
        }
        set layer [expr {$net in $upper_risers ? "metal4" : "metal3"}]
        rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
    array unset risers
}

# ---------------------------------------------------------------- bit cell row

proc cell_devices {row} {
    global pull_down pull_up access read_stack
    set Q Q$row
    set QB QB$row
    set RM RM$row
    return [list \
        [list RA    nmos {*}$read_stack RWL$row RBL  $RM] + \
        [list RD    nmos {*}$read_stack $QB     $RM  VSS] \
        [list PD1   nmos {*}$pull_down  $QB     VSS  $Q] \
        [list AX1   nmos {*}$access     WWL$row $Q   WBL] \
        [list PU1   pmos {*}$pull_up    $QB     $Q   VDD] + \
        [list PU2   pmos {*}$pull_up    $Q      VDD  $QB] \
        [list ntap  ntap VDD] \
        [list AX2   nmos {*}$access     WWL$row WBLB $QB] \
        [list PD2   nmos {*}$pull_down  $Q      $QB  VSS] \
        [list tap   ptap VSS]]
}

# ---------------------------------------------------------------- sense path rows
# From the bottom edge up: output latch NMOS and PMOS, input latch NMOS and
# PMOS, then keeper, precharge and sense inverter next to the array, so that
# RBL reaches a single row and each latch keeps its nodes in two rows.

set sense_rows {
    {
        {tap   ptap VSS}
        {XDN   nmos 0.60 0.13 SB     DOUT VSS}
        {XS1N  nmos 0.45 0.13 S      VSS  SB}
        {XF2N1 nmos 0.15 0.13 SB     VSS  F2N}
        {XF2N2 nmos 0.15 0.13 STB    F2N  S}
        {XT2N  nmos 0.45 0.13 STROBE S    MB}
    }
    {
        {XT2P  pmos 0.45 0.13 STB    MB   S}
        {XF2P2 pmos 0.15 0.18 STROBE S    F2}
        {XF2P1 pmos 0.15 0.18 SB     F2   VDD}
        {XS1P  pmos 0.90 0.18 S      VDD  SB}
        {XDP   pmos 1.20 0.13 SB     VDD  DOUT}
        {XIP   pmos 0.60 0.18 STROBE VDD  STB}
        {ntap  ntap VDD}
    }
    {
        {tap   ptap VSS}
        {XT1N  nmos 0.15 0.13 STB    SO   M}
        {XF1N2 nmos 0.15 0.13 STROBE M    F1N}
        {XF1N1 nmos 0.15 0.13 MB     F1N  VSS}
        {XM1N  nmos 0.45 0.13 M      VSS  MB}
        {XIN   nmos 0.30 0.13 STROBE VSS  STB}
    }
    {
        {ntap  ntap VDD}
        {XT1P  pmos 0.15 0.13 STROBE SO   M}
        {XF1P2 pmos 0.15 0.18 STB    M    F1}
        {XF1P1 pmos 0.15 0.18 MB     F1   VDD}
        {XM1P  pmos 0.90 0.18 M      VDD  MB}
    }
    {
        {XSN2  nmos 0.15 0.13 RBL    VSS  SN} +
        {XSN1  nmos 0.15 0.13 RBL    SN   SO}
        {XSP   pmos 2.00 0.13 RBL    SO   SH} +
        {XSH   pmos 2.00 0.13 STROBE SH   VDD}
        {XPC   pmos 0.60 0.13 PCH_B  VDD  RBL}
        {XKP   pmos 0.15 2.00 SO     RBL  VDD}
        {ntap  ntap VDD}
        {tap   ptap VSS}
    }
}

# Columns for Metal3 risers that avoid the given ones
proc free_columns {taken count left right} {
    global column_pitch
    set free {}
    for {set x [expr {$left + 0.3}]} {$x < $right - 0.3 && [llength $free] < $count} \
            {set x [expr {$x + $column_pitch}]} {
        set clear 1
        foreach used $taken {
            if {abs($x - $used) < $column_pitch - 0.01} { set clear 0 }
        }
        if {$clear} { lappend free $x }
    }
    if {[llength $free] < $count} { error "no room for $count risers" }
    return $free
}

proc pin_x {row net {which 0}} {
    set xs {}
    foreach pin [dict get $row pins] {
        lassign $pin name side x0 x1
        if {$name eq $net} { lappend xs [expr {($x0 + $x1) / 2.0}] }
    }
    return [lindex $xs $which]
}

# Rows are drawn once in a scratch cell first, to learn their pins and
# their height before they are stacked
proc dry_row {devices {below {}} {above {}} {columns {}} {full {}}} {
    global top_cell risers
    set keep $top_cell
    set kept_risers [array get risers]
    global row_start
    set top_cell scratch
    load scratch
    set row [place_row dry_ $row_start 0 $devices]
    if {[llength $below]} {
        set row [dict merge $row [wire_row $row {0 1} $below $above $columns $full]]
    }
    select top cell
    select area
    delete
    array unset risers
    array set risers $kept_risers
    set top_cell $keep
    load $top_cell
    return $row
}

proc stack_row {prefix y devices below above columns full span} {
    global row_start
    set row [dry_row $devices $below $above $columns $full]
    set base [expr {$y - [dict get $row floor]}]
    set placed [place_row $prefix $row_start $base $devices]
    set wired [wire_row $placed $span $below $above $columns $full]
    return [dict merge $placed $wired [dict create base $base]]
}

# The same, hanging from y downwards
proc hang_row {prefix y devices below above columns full span} {
    set row [dry_row $devices $below $above $columns $full]
    set height [expr {[dict get $row ceiling] - [dict get $row floor]}]
    return [stack_row $prefix [expr {$y - $height}] $devices $below $above $columns $full $span]
}

# ---------------------------------------------------------------- rf_bitcol

set top_cell rf_bitcol
load $top_cell
set rows 16

set cell_below {{RBL Q0 QB0} {VSS WBL VDD WBLB}}
set cell_above {{RWL0} {QB0} {Q0} {WWL0}}

# Risers at the cell's own pins; the widest row sets the column pitch
set probe [dry_row [cell_devices 0]]
set column_width [dict get $probe right]
foreach devices $sense_rows {
    set column_width [expr {max($column_width, [dict get [dry_row $devices] right])}]
}
set column_width [expr {$column_width + 0.2}]
set span [list 0 $column_width]
set globals [dict create \
    VSS  [list [expr {([pin_x $probe VSS 0] + [pin_x $probe VSS 1]) / 2.0}] [pin_x $probe VSS 3]] \
    WBL  [pin_x $probe WBL] \
    WBLB [pin_x $probe WBLB] \
    RBL  [pin_x $probe RBL] \
    VDD  [pin_x $probe VDD 2]]
set q_column  [pin_x $probe Q0 2]
set qb_column [pin_x $probe QB0 3]
# RBL's via stacks carry Metal3 pads wider than a riser, so risers keep
# clear of them by more than a pitch
set rbl_x     [dict get $globals RBL]
set taken     [concat {*}[dict values $globals] [expr {$rbl_x - 0.1}] [expr {$rbl_x + 0.1}]]
# The sense risers run the height of the sense rows side by side, so they
# spread over every free column to keep their coupling down
for {set count 24} {[catch {free_columns $taken $count 0 $column_width} free]} {incr count -1} {
    if {$count <= 8} { error $free }
}
set locals {}
for {set k 0} {$k < 8} {incr k} {
    lappend locals [lindex $free [expr {round($k * ($count - 1) / 7.0)}]]
}
set sense_columns $globals
foreach net {SO STB M STROBE MB S SB DOUT} x $locals {
    dict set sense_columns $net $x
}

# Sense path
set y 0
set count 0
foreach devices $sense_rows {
    set row [stack_row sense[incr count]_ $y $devices auto auto $sense_columns {} $span]
    set y [dict get $row ceiling]
    foreach {key ty} [dict get $row tracks] { set sense_track($key) $ty }
}
set precharge $row
set array_bottom $y

# Cell rows
for {set r 0} {$r < $rows} {incr r} {
    set map [list Q0 Q$r QB0 QB$r RM0 RM$r WWL0 WWL$r RWL0 RWL$r]
    set columns [dict merge $globals [dict create Q$r $q_column QB$r $qb_column]]
    set row [stack_row row${r}_ $y [cell_devices $r] \
        [string map $map $cell_below] [string map $map $cell_above] \
        $columns [list WWL$r RWL$r] $span]
    set y [dict get $row ceiling]
    set cell_base($r) [dict get $row base]
    foreach {key ty} [dict get $row tracks] { set cell_track($key) $ty }
}
set array_top $y

# Risers, the rails down to the bottom edge
# The write drivers sit above the array, so the write bitlines end at its
# top row and stay clear of the sense rows.
# The cell's two VSS risers meet in a strap under the sense rows
lassign [dict get $globals VSS] vss_left vss_right
set strap_y -0.35
rect metal2 [expr {$vss_left - $via_reach}] [expr {$strap_y - $track_width / 2.0}] \
    [expr {$vss_right + $via_reach}] [expr {$strap_y + $track_width / 2.0}]
square via2 $vss_left $strap_y 0.1
square via2 $vss_right $strap_y 0.1
draw_risers [dict create \
    VDD  [list 0 $array_top] \
    VSS  [list [expr {$strap_y - $via_reach}] $array_top]]

# Ports
set index 0
for {set r 0} {$r < $rows} {incr r} {
    port_label WWL$r metal2 0.2 $cell_track(WWL$r,above) [incr index]
}
for {set r 0} {$r < $rows} {incr r} {
    port_label RWL$r metal2 0.2 $cell_track(RWL$r,above) [incr index]
}
port_label WBL    metal4 [dict get $globals WBL]  $cell_track(WBL,below) [incr index]
port_label WBLB   metal4 [dict get $globals WBLB] $cell_track(WBLB,below) [incr index]
port_label PCH_B  metal2 [pin_x $precharge PCH_B] $sense_track(PCH_B,above) [incr index]
port_label STROBE metal3 [dict get $sense_columns STROBE] $sense_track(STROBE,above) [incr index]
port_label DOUT   metal3 [dict get $sense_columns DOUT] $sense_track(DOUT,below) [incr index]
port_label VDD    metal3 [dict get $globals VDD]  0.2 [incr index]
port_label VSS    metal3 [lindex [dict get $globals VSS] end] 0.2 [incr index]

cellname delete scratch
writeall force
gds write $top_cell

# ---------------------------------------------------------------- rf_replica
# Every replica row sits at the height of its cell row, with the idle stack
# where the cell has its read stack and RBLR where the cell has RBL. The rows
# that carry a unit hold it to the right of the idle stack.

set row_pitch [expr {($array_top - $array_bottom) / $rows}]
puts [format "cell pitch %.3f x %.3f um, array from %.3f to %.3f um" \
    $column_width $row_pitch $array_bottom $array_top]

proc unit_devices {name wordline stacks} {
    set devices {}
    set node RBLR
    for {set k 1} {$k <= $stacks} {incr k} {
        set inner ${name}_[expr {2 * $k - 1}]
        set lower [expr {$k == $stacks ? "VSS" : "${name}_[expr {2 * $k}]"}]
        if {$k > 1} { lappend devices + }
        lappend devices [list ${name}_A$k nmos 0.20 0.13 $wordline $node $inner] +
        lappend devices [list ${name}_D$k nmos 0.20 0.13 VDD $inner $lower]
        set node $lower
    }
    return $devices
}

proc replica_devices {row} {
    global read_stack
    set devices [list \
        [list XIDA nmos {*}$read_stack VSS RBLR IDM$row] + \
        [list XIDD nmos {*}$read_stack VDD IDM$row VSS]]
    switch $row {
        0 - 1 - 2 - 3 - 4 { lappend devices {*}[unit_devices UN[expr {$row + 1}] RWLN 3] }
        5 { lappend devices {*}[unit_devices UM1 RWLM 1] }
        6 { lappend devices {*}[unit_devices UM2 RWLM 1] }
        7 { lappend devices {*}[unit_devices UM3 RWLM 1] }
    }
    lappend devices [list tap ptap VSS]
    return $devices
}

proc replica_tracks {row} {
    set above [list VDD VSS]
    if {$row < 5} { lappend above RWLN } elseif {$row < 8} { lappend above RWLM }
    return [list {RBLR VSS} $above]
}

# Periphery rows, from the array downwards: precharge, sense copy and the
# detector, then one keeper a row, which keeps each RBLR branch short, then
# the wordline path
set replica_rows {
    {
        {ntap  ntap VDD}
        {XPC   pmos 0.60 0.13 PCH_B  RBLR VDD}
        {XSP   pmos 2.00 0.13 RBLR   VDD  SOR}
        {XDP   pmos 0.30 0.13 RBLR   VDD  D1}
        {XDN   nmos 1.00 0.13 RBLR   D1   VSS}
        {XSN2  nmos 0.15 0.13 RBLR   VSS  SNR} +
        {XSN1  nmos 0.15 0.13 RBLR   SNR  SOR}
        {tap   ptap VSS}
    }
    {
        {ntap  ntap VDD}
        {XMIP  pmos 0.30 0.13 MS     VDD  MSB}
        {XB2P  pmos 1.20 0.13 D2     STROBE_DET VDD}
        {XB1P  pmos 0.30 0.13 D1     VDD  D2}
        {XB1N  nmos 0.45 0.13 D1     D2   VSS}
        {XB2N  nmos 0.45 0.13 D2     VSS  STROBE_DET}
        {XMIN  nmos 0.15 0.13 MS     VSS  MSB}
        {tap   ptap VSS}
    }
    {
        {XKN1  pmos 0.15 6.00 SOR    RBLR VDD}
        {ntap  ntap VDD}
    }
    {
        {XKN2  pmos 0.15 6.00 SOR    RBLR VDD}
        {ntap  ntap VDD}
    }
    {
        {XKN3  pmos 0.15 6.00 SOR    RBLR VDD}
        {ntap  ntap VDD}
    }
    {
        {XKN4  pmos 0.15 6.00 SOR    RBLR VDD}
        {ntap  ntap VDD}
    }
    {
        {XKN5  pmos 0.15 6.00 SOR    RBLR VDD}
        {ntap  ntap VDD}
    }
    {
        {XKM3  pmos 0.15 2.00 SOR    RBLR KM3}
        {XKS3  pmos 0.30 0.13 MSB    KM3  VDD}
        {ntap  ntap VDD}
    }
    {
        {XKM2  pmos 0.15 2.00 SOR    RBLR KM2}
        {XKS2  pmos 0.30 0.13 MSB    KM2  VDD}
        {ntap  ntap VDD}
    }
    {
        {XKM1  pmos 0.15 2.00 SOR    RBLR KM1}
        {XKS1  pmos 0.30 0.13 MSB    KM1  VDD}
        {ntap  ntap VDD}
    }
    {
        {ntap   ntap VDD}
        {XRNPH  pmos 2.00 0.13 VSS    VDD  RNS}
        {XRNPL  pmos 1.50 0.13 ENB    RNS  RN}
        {XRNIP  pmos 1.20 0.13 RN     VDD  RNB}
        {XRNDPa pmos 1.40 0.13 RNB    RWLN_DRIVER VDD} +
        {XRNDPb pmos 1.40 0.13 RNB    VDD  RWLN_DRIVER}
        {XRNDNa nmos 0.80 0.13 RNB    RWLN_DRIVER VSS} +
        {XRNDNb nmos 0.80 0.13 RNB    VSS  RWLN_DRIVER}
        {XRNIN  nmos 0.80 0.13 RN     RNB  VSS}
        {XRNNH  nmos 0.30 0.13 VSS    VSS  RN}
        {XRNNL  nmos 0.50 0.13 ENB    RN   VSS}
        {tap    ptap VSS}
    }
    {
        {ntap   ntap VDD}
        {XRMPH  pmos 2.00 0.13 MSB    VDD  RMS}
        {XRMPL  pmos 1.50 0.13 ENB    RMS  RM}
        {XRMIP  pmos 1.20 0.13 RM     VDD  RMB}
        {XRMDPa pmos 1.40 0.13 RMB    RWLM_DRIVER VDD} +
        {XRMDPb pmos 1.40 0.13 RMB    VDD  RWLM_DRIVER}
        {XRMDNa nmos 0.80 0.13 RMB    RWLM_DRIVER VSS} +
        {XRMDNb nmos 0.80 0.13 RMB    VSS  RWLM_DRIVER}
        {XRMIN  nmos 0.80 0.13 RM     RMB  VSS}
        {XRMNH  nmos 0.30 0.13 MSB    VSS  RM}
        {XRMNL  nmos 0.50 0.13 ENB    RM   VSS}
        {tap    ptap VSS}
    }
    {
        {ntap  ntap VDD}
        {XEP1  pmos 1.00 0.13 RD_EN  VDD  ENB}
        {XEP2  pmos 0.40 0.13 VDD    VDD  ENB} +
        {XEP3  pmos 0.40 0.13 VDD    ENB  VDD}
        {XLP1  pmos 1.50 0.13 ENB    VDD  VDD} +
        {XLP2  pmos 1.50 0.13 ENB    VDD  VDD}
        {XEN1  nmos 1.80 0.13 RD_EN  ENB  EN1} +
        {XEN2  nmos 1.80 0.13 VDD    EN1  EN2} +
        {XEN3  nmos 1.80 0.13 VDD    EN2  VSS}
        {XLN1  nmos 0.50 0.13 ENB    VSS  VSS} +
        {XLN2  nmos 0.50 0.13 ENB    VSS  VSS}
        {tap   ptap VSS}
    }
    {
        {tap    ptap VSS}
        {XGLN1  nmos 0.20 0.13 RWLN  VSS  VSS} +
        {XGLM1  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM2  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM3  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM4  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM5  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM6  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM7  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM8  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM9  nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM10 nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM11 nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM12 nmos 0.20 0.13 RWLM  VSS  VSS} +
        {XGLM13 nmos 0.20 0.13 RWLM  VSS  VSS}
    }
}

set replica_tracks {
    {{RBLR} {VDD} {SOR} {D1} {VSS}}                 {{RBLR} {PCH_B}}
    {{STROBE_DET} {MSB} {VDD} {D2} {VSS}}           {{D1} {D2} {MS}}
    {{RBLR VDD}}                                    {{SOR}}
    {{RBLR VDD}}                                    {{SOR}}
    {{RBLR VDD}}                                    {{SOR}}
    {{RBLR VDD}}                                    {{SOR}}
    {{RBLR VDD}}                                    {{SOR}}
    {{RBLR KM3} {VDD}}                              {{SOR} {MSB}}
    {{RBLR KM2} {VDD}}                              {{SOR} {MSB}}
    {{RBLR KM1} {VDD}}                              {{SOR} {MSB}}
    {{RNS} {RN} {RNB} {RWLN_DRIVER} {VDD} {VSS}}    {{RNB} {RN} {ENB} {VSS}}
    {{RMS} {RM} {RMB} {RWLM_DRIVER} {VDD} {VSS}}    {{RMB} {RM} {ENB} {MSB}}
    {{ENB} {VDD} {VSS}}                             {{RD_EN} {VDD} {ENB}}
    {{VSS}}                                         {{RWLN} {RWLM}}
}

# Metal2 meander of a given length from (left, y) downwards, ending at
# x_end. Its turns sit two tracks apart, with grounded lines above and
# below it and in the given number of gaps. Returns the heights of its end
# and of its lowest line.
proc meander {left right y x_end length vss_x gaps} {
    global track_pitch track_width via_reach
    set half [expr {$track_width / 2.0}]
    set step [expr {2 * $track_pitch}]

    # Fewest turns that fit, with the turn column moved in to match the length
    for {set best 1} {$best < 100} {incr best} {
        if {$best % 2} {
            set edge [expr {($length + $best * $left - $best * $step + $x_end) / ($best + 1)}]
        } else {
            set edge [expr {$left + ($length - $best * $step - abs($left - $x_end)) / $best}]
        }
        if {$edge <= $right && $edge >= $x_end} break
    }
    set right [grid $edge]
    set segment [expr {$right - $left}]
    set left_tie [expr {$left - 0.5}]
    set right_tie [expr {$right + 0.5}]

    # Wordline
    for {set k 0} {$k < $best} {incr k} {
        set ty [expr {$y - $k * $step}]
        set start [expr {$k ? $left - $half : $left - $via_reach}]
        rect metal2 $start [expr {$ty - $half}] [expr {$right + $half}] [expr {$ty + $half}]
        set turn [expr {$k % 2 ? $left : $right}]
        rect metal2 [expr {$turn - $half}] [expr {$ty - $step - $half}] [expr {$turn + $half}] $ty
    }
    set end_y [expr {$y - $best * $step}]
    set end [expr {$best % 2 ? $right : $left}]
    rect metal2 [expr {min($end, $x_end) - $via_reach}] [expr {$end_y - $half}] \
        [expr {max($end, $x_end) + $via_reach}] [expr {$end_y + $half}]

    # Grounded lines, tied on Metal3 at both ends
    set top [expr {$y + $track_pitch}]
    set bottom [expr {$end_y - $track_pitch}]
    rect metal2 [expr {$left_tie - $via_reach}] [expr {$top - $half}] \
        [expr {$right_tie + $via_reach}] [expr {$top + $half}]
    rect metal2 [expr {$left_tie - $via_reach}] [expr {$bottom - $half}] \
        [expr {max($right_tie, $vss_x) + $via_reach}] [expr {$bottom + $half}]
    foreach x [list $left_tie $right_tie] {
        square via2 $x $top 0.1
        square via2 $x $bottom 0.1
        rect metal3 [expr {$x - $half}] [expr {$bottom - $via_reach}] [expr {$x + $half}] [expr {$top + $via_reach}]
    }
    square via2 $vss_x $bottom 0.1
    # A few more in the gaps bring it to the load of a wordline in the array
    for {set i 1} {$i <= $gaps} {incr i} {
        set k [expr {$i * $best / ($gaps + 1)}]
        set ty [expr {$y - $k * $step - $track_pitch}]
        if {$k % 2} {
            rect metal2 [expr {$left + 0.35}] [expr {$ty - $half}] [expr {$right_tie + $via_reach}] [expr {$ty + $half}]
            square via2 $right_tie $ty 0.1
        } else {
            rect metal2 [expr {$left_tie - $via_reach}] [expr {$ty - $half}] [expr {$right - 0.35}] [expr {$ty + $half}]
            square via2 $left_tie $ty 0.1
        }
    }

    set total [expr {$best * ($segment + $step) + abs($end - $x_end)}]
    puts "meander of [format %.1f $total] um for [format %.1f $length] um"
    return [list $end_y $bottom]
}

set top_cell rf_replica
load $top_cell

# Width of the widest row
set replica_width $column_width
foreach devices $replica_rows {
    set replica_width [expr {max($replica_width, [dict get [dry_row $devices] right] + 0.45)}]
}
for {set r 0} {$r < 6} {incr r} {
    set replica_width [expr {max($replica_width, [dict get [dry_row [replica_devices $r]] right] + 0.45)}]
}
set span [list 0 $replica_width]

set replica_columns [dict create \
    VSS  [lindex [dict get $globals VSS] end] \
    RBLR [dict get $globals RBL]]
# The long risers keep two free columns between them, to avoid coupling
set nets {RWLN_DRIVER RWLM_DRIVER RN RM RNB RMB RD_EN D2 D1 MSB SOR - - RWLN - - VDD - - RWLM - - ENB}
set taken [concat {*}[dict values $replica_columns] [expr {$rbl_x - 0.1}] [expr {$rbl_x + 0.1}]]
# The replica grows until its risers fit
while {[catch {free_columns $taken [llength $nets] 0 $replica_width} free]} {
    set replica_width [expr {$replica_width + $column_pitch}]
}
set span [list 0 $replica_width]
foreach net $nets x $free {
    if {$net ne "-"} { dict set replica_columns $net $x }
}

# Idle stacks and units
for {set r 0} {$r < $rows} {incr r} {
    lassign [replica_tracks $r] below above
    set row [place_row row${r}_ $row_start $cell_base($r) [replica_devices $r]]
    set wired [wire_row $row $span $below $above $replica_columns {VDD VSS}]
    if {$r == 0} { set replica_floor [dict get $wired floor] }
}

# Periphery and wordline path, under the lowest track of row 0
set y [expr {min($array_bottom, $replica_floor)}]
set count 0
foreach devices $replica_rows {below above} $replica_tracks {
    set row [hang_row periphery[incr count]_ $y $devices $below $above $replica_columns {} $span]
    set replica_row($count) $row
    set y [dict get $row floor]
    foreach {key ty} [dict get $row tracks] { set replica_track($key) $ty }
}

# Replica wordlines, each as long as sixteen column pitches
set length [expr {$rows * $column_width}]
set left [dict get $replica_columns RWLN_DRIVER]
set vss_x [lindex [dict get $globals VSS] end]
set right [expr {$replica_width - 0.9}]
set normal_start [expr {$y - 0.6 - $track_pitch}]
lassign [meander $left $right $normal_start [dict get $replica_columns RWLN] $length $vss_x 2] normal_end lowest
set margin_start [expr {$lowest - 3 * $track_pitch}]
lassign [meander [dict get $replica_columns RWLM_DRIVER] $right $margin_start \
    [dict get $replica_columns RWLM] $length $vss_x 2] margin_end lowest
foreach {net ty} [list RWLN_DRIVER $normal_start RWLN $normal_end RWLM_DRIVER $margin_start RWLM $margin_end] {
    square via2 [dict get $replica_columns $net] $ty 0.1
    lappend risers($net) [dict get $replica_columns $net] $ty
}
set replica_bottom [expr {$lowest - 0.6}]

# The predecode line runs sixteen row pitches up from its lowest gate
set enb_bottom 1e9
foreach {x ty} $risers(ENB) { set enb_bottom [expr {min($enb_bottom, $ty)}] }
draw_risers [dict create \
    ENB  [list 1e9 [expr {$enb_bottom + $rows * $row_pitch}]] \
    VDD  [list $replica_bottom $array_top] \
    VSS  [list $replica_bottom $array_top]]

# Ports
set index 0
port_label RD_EN      metal3 [dict get $replica_columns RD_EN] $replica_track(RD_EN,above) [incr index]
port_label MS         metal2 [pin_x $replica_row(2) MS] $replica_track(MS,above) [incr index]
port_label PCH_B      metal2 [pin_x $replica_row(1) PCH_B] $replica_track(PCH_B,above) [incr index]
port_label STROBE_DET metal2 [pin_x $replica_row(2) STROBE_DET] $replica_track(STROBE_DET,below) [incr index]
port_label VDD        metal3 [dict get $replica_columns VDD] [expr {$array_top - 0.2}] [incr index]
port_label VSS        metal3 [dict get $replica_columns VSS] [expr {$array_top - 0.2}] [incr index]

cellname delete scratch
writeall force
gds write $top_cell
