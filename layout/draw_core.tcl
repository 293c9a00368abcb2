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
set track_pitch  0.56
set track_width  0.30
set column_pitch 0.60
set device_gap   0.30
set well_gap     0.40
set out_dir      [expr {[info exists out_dir] ? $out_dir : "build/layout"}]

file mkdir $out_dir
cd $out_dir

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
# A device is {name model w l gate left right}, a tap {name ptap|ntap net}.
# Devices sit left to right with their diffusion contacts centred on y.
# Returns the pins: {net side x0 x1 reach} with side "below" (diffusion,
# reach = contact top) or "above" (gate, reach = contact bottom), and the
# extents of the devices and of the NWell.

proc place_row {prefix x y devices} {
    global device_gap well_gap
    set pins {}
    set wells {}
    set top $y
    set bottom $y
    set previous ""
    foreach device $devices {
        lassign $device name model
        set kind [expr {$model in {ptap ntap} ? $model : ($model eq "pmos" ? "p" : "n")}]
        set well [expr {$kind in {p ntap}}]
        if {$previous ne "" && $previous != $well} {
            set x [expr {$x + $well_gap}]
        } elseif {$previous ne "" && $kind eq "p"} {
            # neighbouring PMOS share their NWell margins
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
            lappend pins [list $net below [expr {$cx - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.26}]]
            set extent [list $x [expr {$y - 0.33 - $margin}] [expr {$cx + 0.15 + $margin}] [expr {$y + 0.33 + $margin}]]
        } else {
            lassign $device name model w l gate left right
            lassign [device_shape $model $w $l] def bbox lbox rbox gbox
            set dx [expr {$x - [lindex $bbox 0]}]
            set dy [expr {$y - ([lindex $lbox 1] + [lindex $lbox 3]) / 2.0}]
            box 0 0 0 0
            magic::gencell sg13g2::sg13_lv_$model $prefix$name w $w l $l nf 1 \
                viasrc 0 viadrn 0 viagate 0 botc 0
            select cell $prefix$name
            move to [expr {[lindex $bbox 0] + $dx}] [expr {[lindex $bbox 1] + $dy}]
            set extent [shift $bbox $dx $dy]
            foreach {net shape side} [list $left $lbox below $right $rbox below $gate $gbox above] {
                lassign [shift $shape $dx $dy] c0 c1 c2 c3
                set reach [expr {$side eq "below" ? $c3 : $c1}]
                lappend pins [list $net $side [expr {$c0 - 0.05}] [expr {$c2 + 0.05}] $reach]
            }
        }
        lassign $extent e0 e1 e2 e3
        if {$well} { lappend wells $extent }
        set top [expr {max($top, $e3)}]
        set bottom [expr {min($bottom, $e1)}]
        set x [expr {$e2 + $device_gap}]
    }
    return [list pins $pins right [expr {$x - $device_gap}] top $top bottom $bottom wells $wells]
}

# ---------------------------------------------------------------- wiring of one row
# below and above list the Metal2 tracks outward from the devices; a track
# holds one net or several whose spans must not overlap. columns maps a net
# to the x of its Metal3 riser. full lists the nets whose track crosses the
# whole block. Every track of a net with a riser gets a Via2 there.

proc wire_row {row span below above columns full} {
    global track_pitch track_width risers
    lassign $span left right
    array set placed $row
    set half [expr {$track_width / 2.0}]

    # Track heights
    set lowest 1e9
    set highest -1e9
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach
        if {$side eq "below"} { set lowest [expr {min($lowest, $reach)}] }
        if {$side eq "above"} { set highest [expr {max($highest, $reach)}] }
    }
    array unset track_y
    set k 0
    foreach track $below {
        set ty [expr {$lowest - 0.75 - $k * $track_pitch}]
        foreach net $track { set track_y($net,below) $ty }
        incr k
    }
    set floor [expr {min($placed(bottom), $ty - $half - 0.13)}]
    set k 0
    set ty $highest
    foreach track $above {
        set ty [expr {$highest + 0.75 + $k * $track_pitch}]
        foreach net $track { set track_y($net,above) $ty }
        incr k
    }
    set ceiling [expr {max($placed(top), $ty + $half + 0.13)}]

    # Stubs and vias
    foreach pin $placed(pins) {
        lassign $pin net side x0 x1 reach
        if {![info exists track_y($net,$side)]} {
            error "net $net has a pin $side the row and no track there"
        }
        set ty $track_y($net,$side)
        set xc [expr {($x0 + $x1) / 2.0}]
        if {$side eq "below"} {
            rect metal1 $x0 [expr {$ty - $half}] $x1 $reach
        } else {
            rect metal1 $x0 $reach $x1 [expr {$ty + $half}]
        }
        lappend ends($net,$side) $xc
    }
    foreach side {below above} {
        foreach name [array names track_y *,$side] {
            set net [lindex [split $name ,] 0]
            set xs [expr {[info exists ends($net,$side)] ? $ends($net,$side) : {}}]
            if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
            if {$net in $full} {
                set x0 $left
                set x1 $right
            } else {
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
                if {$x1 - $x0 < 0.5} {
                    set middle [expr {($x0 + $x1) / 2.0}]
                    set x0 [expr {$middle - 0.25}]
                    set x1 [expr {$middle + 0.25}]
                }
            }
            lappend spans($track_y($name)) [list $x0 $x1 $net]
            rect metal2 $x0 [expr {$track_y($name) - $half}] $x1 [expr {$track_y($name) + $half}]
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
        set x [dict get $columns $net]
        square via2 $x $track_y($name) 0.1
        lappend risers($net) $x $track_y($name)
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

# Metal3 risers, each from its lowest to its highest track, or further
proc draw_risers {{reach {}}} {
    global risers track_width
    set half [expr {$track_width / 2.0}]
    foreach net [array names risers] {
        set x [lindex $risers($net) 0]
        set ys {}
        foreach {rx ry} $risers($net) { lappend ys $ry }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] r0 r1
            set y0 [expr {min($y0, $r0)}]
            set y1 [expr {max($y1, $r1)}]
        }
        rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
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
        [list tap   ptap VSS] \
        [list AX1   nmos {*}$access     WWL$row WBL  $Q] \
        [list PD1   nmos {*}$pull_down  $QB     $Q   VSS] \
        [list PD2   nmos {*}$pull_down  $Q      VSS  $QB] \
        [list AX2   nmos {*}$access     WWL$row $QB  WBLB] \
        [list RD    nmos {*}$read_stack $QB     VSS  $RM] \
        [list RA    nmos {*}$read_stack RWL$row $RM  RBL] \
        [list PU1   pmos {*}$pull_up    $QB     $Q   VDD] \
        [list PU2   pmos {*}$pull_up    $Q      VDD  $QB] \
        [list ntap  ntap VDD]]
}

# ---------------------------------------------------------------- sense path rows
# Read from the bottom edge up: output latch NMOS, sense and input latch
# NMOS, output latch PMOS, precharge and input latch PMOS.

set sense_rows {
    {
        {tap   ptap VSS}
        {XDN   nmos 0.60 0.13 SB     DOUT VSS}
        {XS1N  nmos 0.15 0.13 S      VSS  SB}
        {XF2N1 nmos 0.15 0.13 SB     VSS  F2N}
        {XF2N2 nmos 0.15 0.13 STB    F2N  S}
        {XT2N  nmos 0.15 0.13 STROBE S    MB}
    }
    {
        {tap   ptap VSS}
        {XSN2  nmos 0.15 0.13 RBL    VSS  SN}
        {XSN1  nmos 0.15 0.13 RBL    SN   SO}
        {XT1N  nmos 0.15 0.13 STB    SO   M}
        {XF1N2 nmos 0.15 0.13 STROBE M    F1N}
        {XF1N1 nmos 0.15 0.13 MB     F1N  VSS}
        {XM1N  nmos 0.15 0.13 M      VSS  MB}
        {XIN   nmos 0.15 0.13 STROBE VSS  STB}
    }
    {
        {XT2P  pmos 0.15 0.13 STB    MB   S}
        {XF2P2 pmos 0.15 0.13 STROBE S    F2}
        {XF2P1 pmos 0.15 0.13 SB     F2   VDD}
        {XS1P  pmos 0.30 0.13 S      VDD  SB}
        {XDP   pmos 1.20 0.13 SB     VDD  DOUT}
        {XIP   pmos 0.30 0.13 STROBE VDD  STB}
        {ntap  ntap VDD}
    }
    {
        {XKP   pmos 0.15 2.00 SO     RBL  VDD}
        {XPC   pmos 0.60 0.13 PCH_B  VDD  RBL}
        {XSP   pmos 1.00 0.13 RBL    SO   VDD}
        {XT1P  pmos 0.15 0.13 STROBE SO   M}
        {XF1P2 pmos 0.15 0.13 STB    M    F1}
        {XF1P1 pmos 0.15 0.13 MB     F1   VDD}
        {XM1P  pmos 0.30 0.13 M      VDD  MB}
        {ntap  ntap VDD}
    }
}

set sense_tracks {
    {{DOUT} {F2N} {VSS} {SB} {S} {MB}}
    {{STB} {SB} {S} {STROBE}}
    {{VSS} {SN} {SO} {STB} {M} {F1N} {MB}}
    {{RBL} {STB} {STROBE} {MB} {M}}
    {{MB} {S} {F2} {SB} {VDD} {DOUT} {STB}}
    {{STB} {STROBE} {SB} {S}}
    {{RBL} {VDD} {SO} {M} {F1} {MB}}
    {{SO} {PCH_B} {RBL} {STROBE} {STB} {MB} {M}}
}

# Columns for Metal3 risers that avoid the given ones
proc free_columns {taken count left right} {
    global column_pitch
    set free {}
    for {set x [expr {$left + 0.3}]} {$x < $right - 0.3 && [llength $free] < $count} \
            {set x [expr {$x + $column_pitch}]} {
        set clear 1
        foreach used $taken {
            if {abs($x - $used) < 0.55} { set clear 0 }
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
    set top_cell scratch
    load scratch
    set row [place_row dry_ 0 0 $devices]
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
    set row [dry_row $devices $below $above $columns $full]
    set base [expr {$y - [dict get $row floor]}]
    set placed [place_row $prefix [lindex $span 0] $base $devices]
    set wired [wire_row $placed $span $below $above $columns $full]
    return [dict merge $placed $wired]
}

# ---------------------------------------------------------------- rf_bitcol

set top_cell rf_bitcol
load $top_cell
set rows 16

set cell_below {{VSS} {Q0} {QB0} {WBL RM0 VDD} {WBLB RBL}}
set cell_above {{Q0} {QB0} {WWL0} {RWL0}}

# Risers at the cell's own pins
set probe [dry_row [cell_devices 0]]
set column_width [expr {[dict get $probe right] + 0.45}]
set span [list 0 $column_width]
set globals [dict create \
    VSS  [pin_x $probe VSS 0] \
    WBL  [pin_x $probe WBL] \
    WBLB [pin_x $probe WBLB] \
    RBL  [pin_x $probe RBL] \
    VDD  [pin_x $probe VDD 2]]
set q_column  [pin_x $probe Q0 0]
set qb_column [pin_x $probe QB0 0]
set locals [free_columns [dict values $globals] 8 0 $column_width]
set sense_columns $globals
foreach net {SO STB STROBE M MB S SB DOUT} x $locals {
    dict set sense_columns $net $x
}

# Sense path
set y 0
set count 0
foreach devices $sense_rows {below above} $sense_tracks {
    set row [stack_row sense[incr count]_ $y $devices $below $above $sense_columns {} $span]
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
    foreach {key ty} [dict get $row tracks] { set cell_track($key) $ty }
}
set array_top $y

# Risers, the bitlines and rails down to the bottom edge
draw_risers [dict create \
    WBL  [list 0 $array_top] \
    WBLB [list 0 $array_top] \
    VDD  [list 0 $array_top] \
    VSS  [list 0 $array_top]]

# Ports
set index 0
for {set r 0} {$r < $rows} {incr r} {
    port_label WWL$r metal2 0.2 $cell_track(WWL$r,above) [incr index]
}
for {set r 0} {$r < $rows} {incr r} {
    port_label RWL$r metal2 0.2 $cell_track(RWL$r,above) [incr index]
}
port_label WBL    metal3 [dict get $globals WBL]  0.2 [incr index]
port_label WBLB   metal3 [dict get $globals WBLB] 0.2 [incr index]
port_label PCH_B  metal2 [pin_x $precharge PCH_B] $sense_track(PCH_B,above) [incr index]
port_label STROBE metal3 [dict get $sense_columns STROBE] $sense_track(STROBE,above) [incr index]
port_label DOUT   metal3 [dict get $sense_columns DOUT] $sense_track(DOUT,below) [incr index]
port_label VDD    metal3 [dict get $globals VDD]  0.2 [incr index]
port_label VSS    metal3 [dict get $globals VSS]  0.2 [incr index]

writeall force
gds write $top_cell
