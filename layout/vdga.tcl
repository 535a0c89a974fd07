# one VDGA: cell A, cells B and C with their extra units, w clamp, lead, its gate feed and
# the 4 pF capacitor; run from build/layout by make layout

# sizes: finger width, length and fingers of each device, in um
# (a doublet is always 16 fingers, 12 for its three-unit side and 4 for the other)
set cell_bc {
    pdoublet {4.5 0.5 16}  replica {4.5 0.5 8}  tail {10 0.5 32}  pcas {10 0.5 2}
    ndoublet {3 0.5 16}  ncas {5 0.5 2}  mirror {12 2 4}
}
set cell_a [dict replace $cell_bc ncas {6 0.8 2}]
set lead {13.5 0.5 16}
set shift {6 6 1}
set sink {10 8 16}
set feed {0.42 20 4}
set clamp_p {10 0.5 2}
set clamp_n {10 0.5 2}
set mim_side 22.36
set mim_units 4

source [file join [file dirname [info script]] ag_unit.tcl]

load vdga
snap internal

# Trunks between the two columns, one per net that joins units, each nearest the column
# that uses it. The signal trunks keep 2 um from their neighbours.
set unit_gap 8.0
set col_r_gap 2.0
set trunk_nets {z p iba n ibb ibbx vss w vcm wf vdd ibc ibcx}
set signal_trunks {p n wf w z}

# left column: B, Bx, A from the bottom, links on the right; right column: C, Cx, then the
# lead row and the capacitor, links on the left
proc unit_ports {u} {
    global stubs
    dict for {net y} [dict get $u stubs] {
        lappend stubs [list [dict get $u links $net] $y $net]
    }
}

set stubs {}
set y 0.0
set ub [ag_unit B 0 $y $cell_bc {z vcm w ibb vdd vss} R {z vdd vcm vss w ibb}]
unit_ports $ub
set y [expr {[lindex [dict get $ub bbox] 3] + $unit_gap}]
set ubx [ag_unit BX 0 $y $cell_bc {z vcm w ibbx vdd vss} R {z vdd vcm vss w ibbx}]
unit_ports $ubx
set y [expr {[lindex [dict get $ubx bbox] 3] + $unit_gap}]
set ua [ag_unit A 0 $y $cell_a {p n z iba vdd vss} R {p vdd n vss z iba}]
unit_ports $ua

set trunk_x0 0.0
foreach u [list $ub $ubx $ua] {
    set trunk_x0 [expr {max($trunk_x0, [lindex [dict get $u bbox] 2] + 1.0)}]
}
set trunks {}
set x $trunk_x0
set last ""
foreach net $trunk_nets {
    if {$last ne ""} {
        set far [expr {[lsearch $signal_trunks $net] >= 0 || [lsearch $signal_trunks $last] >= 0}]
        set x [expr {$x + ($far ? 2.0 : 1.0)}]
        if {$net in {vdd vss}} {set x [expr {$x + 0.35}]}
        if {$last in {vdd vss}} {set x [expr {$x + 0.35}]}
    }
    dict set trunks $net $x
    set last $net
}
set col_r [expr {$x + $col_r_gap}]

set y 0.0
set uc [ag_unit C $col_r $y $cell_bc {vcm wf w ibc vdd vss} L {vcm vdd wf vss w ibc}]
unit_ports $uc
set y [expr {[lindex [dict get $uc bbox] 3] + $unit_gap}]
set ucx [ag_unit CX $col_r $y $cell_bc {vcm wf w ibcx vdd vss} L {vcm vdd wf vss w ibcx}]
unit_ports $ucx

# Lead block: the shift sink and the clamp's n device under a channel, the triode lead, its
# level shift, its gate feed and the clamp's p device over it.
set misc_nets {vss gls shift vdd gn gp w lg z}
set ybase [expr {[lindex [dict get $ucx bbox] 3] + $unit_gap}]
set hn 0
foreach {type size} [list n $sink n $clamp_n] {
    lassign $size w l nf
    lassign [mos_size $type $w $l $nf] width height
    if {$height > $hn} {set hn $height}
}
set ychan [expr {$ybase + $hn + 1.0}]
set mtracks [track_table $misc_nets $ychan 1 {w lg z shift}]
set yrow [expr {[lindex [track_extent $mtracks] 1] + 1.2}]
set hp 0
foreach {type size} [list p $lead p $clamp_p n $feed] {
    lassign $size w l nf
    lassign [mos_size $type $w $l $nf] width height
    if {$height > $hp} {set hp $height}
}
set row_top [expr {$yrow + $hp}]
set by [expr {$row_top + 4.0}]
set bus_c0 [expr {$by - 1.5}]

track_reset

# n row, tops aligned under the channel
set ny [expr {$ybase + $hn}]
set x [expr {$col_r + 1.5}]
lassign $sink w l nf
lassign [mos_size n $w $l $nf] width height
plain SINK n $w $l $nf [expr {$x + $width / 2.0}] [expr {$ny - $height / 2.0}] shift gls vss vss $mtracks
set x [expr {$x + $width + 3.0}]
lassign $clamp_n w l nf
lassign [mos_size n $w $l $nf] width height
plain CLAMP_N n $w $l $nf [expr {$x + $width / 2.0}] [expr {$ny - $height / 2.0}] vdd gn w vss $mtracks

# The triode lead carries the capacitor's current, so its strips are strapped over their whole
# length: a column of via1 on each strip, an M2 stripe over it, and two M3 and M4 plates, z over
# the lower half and the top plate over the upper half. The gate pads are joined below the
# device. z arrives on M5 from cell A's output and on an M3 riser from the channel (cells B),
# so that both meet on the triode lead's own plate.
set x [expr {$col_r + 1.5}]
lassign $lead w l nf
lassign [mos_size p $w $l $nf] width height
set lead_dev [mos LEAD p $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + $height / 2.0}]]
set lead_gate lg
set cy [dict get $lead_dev cy]
set strips [dict get $lead_dev strips]
set px1 [expr {[lindex $strips 0] - 0.3}]
set px2 [expr {[lindex $strips end] + 0.3}]
set zy1 [expr {$cy - $w / 2.0 + 0.35}]
set zy2 [expr {$cy - 0.4}]
set ty1 [expr {$cy + 0.4}]
set vias [expr {int(($w - 0.7) / 0.8)}]
foreach sx $strips k [lsearch -all $strips *] {
    for {set i 0} {$i <= $vias} {incr i} {
        set y [expr {$cy - $w / 2.0 + 0.35 + $i * ($w - 0.7) / $vias}]
        via1 $sx $y
        set y2 [expr {$y + 0.4}]
        if {$i < $vias && (($k % 2 == 0 && $y2 < $zy2 - 0.3) || ($k % 2 == 1 && $y2 > $ty1 + 0.3))} {
            via2 $sx $y2
        }
    }
    vwire m2 $sx [expr {$cy - $w / 2.0 + 0.19}] [expr {$cy + $w / 2.0 - 0.19}] 0.26
}
rect m3 $px1 $zy1 $px2 $zy2
rect m4 $px1 $zy1 $px2 $zy2
rect m3 $px1 $ty1 $px2 $bus_c0
rect m4 $px1 $ty1 $px2 [expr {$bus_c0 + 1.0}]
for {set vx [expr {$px1 + 0.5}]} {$vx < $px2 - 0.4} {set vx [expr {$vx + 1.0}]} {
    for {set vy [expr {$zy1 + 0.5}]} {$vy < $zy2 - 0.4} {set vy [expr {$vy + 1.0}]} {
        via3 $vx $vy
    }
    for {set vy [expr {$ty1 + 0.5}]} {$vy < $bus_c0 - 0.4} {set vy [expr {$vy + 1.0}]} {
        via3 $vx $vy
    }
}
rect m5 $px1 $zy1 $px2 $zy2
for {set vx [expr {$px1 + 0.8}]} {$vx < $px2 - 0.7} {set vx [expr {$vx + 1.7}]} {
    for {set vy [expr {$zy1 + 0.8}]} {$vy < $zy2 - 0.7} {set vy [expr {$vy + 1.7}]} {
        via4 $vx $vy
    }
}
set lead_z [list [expr {($px1 + $px2) / 2.0}] [expr {($zy1 + $zy2) / 2.0}]]

# gate pads below, on a riser at the second pad; z's riser at the far end
set ypad [dict get $lead_dev padbot]
foreach px [dict get $lead_dev pads] {
    via1 $px $ypad h
}
hwire m2 $ypad [expr {[lindex [dict get $lead_dev pads] 0] - 0.2}] [expr {[lindex [dict get $lead_dev pads] end] + 0.2}] 0.32
set gx [lindex [dict get $lead_dev pads] 1]
riser $gx [list $ypad] [dict get $mtracks $lead_gate]
set rx [lindex $strips end-1]
set ytrack [dict get $mtracks z]
via2 $rx $ytrack
track_note $ytrack $rx
vwire m3 $rx [expr {$ytrack - 0.17}] [expr {$zy1 + 0.3}] 0.6

# the triode lead's n-well rides on the top plate, so its body follows z
lassign [mos_body $lead_dev] lead_bx lead_by
set x [expr {$x + $width + 5.5}]

# The level shift sits in its own isolated p-well, raised so that the well's ring stays out of
# the channel. Its gate senses the top plate on a riser to the top-plate bus.
lassign $shift w l nf
lassign [mos_size n $w $l $nf] width height
set x [expr {$x + 2.6}]
set dev [mos SHIFT n $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + 2.6 + $height / 2.0}]]
set bars [mos_bars $dev {shift vdd} {sense} {top}]
foreach {net rx ys} [bar_risers $dev $bars] {
    if {$net eq "sense"} {
        via2 $rx [lindex $ys 0]
        vwire m3 $rx [expr {[lindex $ys 0] - 0.17}] $bus_c0 0.34
        via3 $rx $bus_c0
        set x_sense $rx
    } else {
        riser $rx $ys [dict get $mtracks $net]
    }
}
lassign [mos_body $dev] bx by_body
riser $bx [list $by_body] [dict get $mtracks shift]
iso_well $dev [dict get $mtracks vdd]
set x [expr {$x + $width + 2.6 + 3.0}]

# The feed is two long fingers in series (the kit's models stop at L = 20), too narrow for
# bars: vias sit on its outer strips and gate pads, each net with its own riser. The triode
# lead's gate takes the strip nearer the triode lead.
lassign $feed w l nf
lassign [mos_size n $w $l $nf] width height
set cx [expr {$x + $width / 2.0}]
set cy [expr {$yrow + $height / 2.0}]
set dev [mos FEED n $w $l $nf $cx $cy]
set s0 [lindex [dict get $dev strips] 0]
set s1 [lindex [dict get $dev strips] end]
via1 $s0 $cy
via1 $s1 $cy
riser $s0 [list $cy] [dict get $mtracks lg]
riser $s1 [list $cy] [dict get $mtracks shift]
set ytop [dict get $dev padtop]
foreach px [dict get $dev pads] {
    via1 $px $ytop h
}
hwire m2 $ytop [expr {[lindex [dict get $dev pads] 0] - 0.2}] [expr {[lindex [dict get $dev pads] end] + 0.2}] 0.32
riser $cx [list $ytop] [dict get $mtracks vdd]
lassign [mos_body $dev] bx by_body
riser $bx [list $by_body] [dict get $mtracks vss]
set x [expr {$x + $width + 3.0}]

lassign $clamp_p w l nf
lassign [mos_size p $w $l $nf] width height
plain CLAMP_P p $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + $height / 2.0}] vss gp w vdd $mtracks

# Capacitor units in a row above, each top plate (c0) joined over its whole width to a wide M4
# bus below them that runs from the triode lead, and each bottom plate (c1) on a wide M4 riser
# from the generator's via3 strip at the plate's right edge to a bus above. Metal 3 stays away
# from the plates (capm.11), so no via lands under the capacitor.
set plate_w [expr {$mim_side + 1.86}]
set plate_h [expr {$mim_side + 0.4}]
set pitch [expr {$plate_w + 2.0}]
set bus_c1 [expr {$by + $plate_h + 2.0}]
for {set i 0} {$i < $mim_units} {incr i} {
    set bx [expr {$col_r + 1.5 + $i * $pitch}]
    box [grid $bx]um [grid $by]um [grid $bx]um [grid $by]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CAP$i w $mim_side l $mim_side
    select clear
    set cx [expr {$bx + 0.2 + $mim_side / 2.0}]
    set cy [expr {$by + 0.2 + $mim_side / 2.0}]
    rect m4 [expr {$cx - $mim_side / 2.0 + 0.4}] [expr {$bus_c0 - 1.0}] [expr {$cx + $mim_side / 2.0 - 0.4}] $cy
    set sx [expr {$bx + $mim_side + 1.6}]
    rect m4 [expr {$sx - 0.24}] [expr {$by + 0.5}] [expr {$sx + 1.2}] [expr {$bus_c1 + 1.0}]
    if {$i == 0} {
        set bus1_x0 [expr {$sx - 0.24}]
    }
}
rect m4 [expr {$lead_bx - 0.25}] [expr {$bus_c0 - 1.0}] [expr {$cx + $mim_side / 2.0 - 0.4}] [expr {$bus_c0 + 1.0}]
via2 $lead_bx $lead_by
vwire m3 $lead_bx [expr {$lead_by - 0.17}] $bus_c0 0.34
via3 $lead_bx $bus_c0
hwire m4 $bus_c1 $bus1_x0 [expr {$sx + 1.2}] 2.0
label_at m4 [expr {$bus1_x0 + 0.3}] $bus_c1 cap

# lead row channel, reaching back over the trunks
foreach net {z w vdd} {
    via2 [dict get $trunks $net] [dict get $mtracks $net]
    track_note [dict get $mtracks $net] [dict get $trunks $net]
}

# The triode lead block's vss track (shift sink and guard rings) drops to cell A's mirror rail just
# left of the block rather than to the trunk, which carries the dump cascodes' currents.
set x_vss [expr {$col_r - 0.4}]
set y_vss [dict get $mtracks vss]
set y_rail [lindex [dict get $ua rails] 1]
via2 $x_vss $y_vss
track_note $y_vss $x_vss
vwire m3 $x_vss [expr {$y_rail - 0.19}] [expr {$y_vss + 0.17}] 0.34
via3 $x_vss $y_rail
via4 $x_vss $y_rail
channel $mtracks {w lg z shift}

# Cell A's output goes on M5 from its link straight to the triode lead's z plate and stays off
# the trunk, which carries only the inputs of cells B to the triode lead.
set za_x [dict get [dict get $ua links] z]
set za_y [dict get [dict get $ua stubs] z]
lassign $lead_z lzx lzy
via3 $za_x $za_y
via4 $za_x $za_y
hwire m5 $za_y [expr {$za_x - 0.8}] [expr {$lzx + 1.0}] 2.0
vwire m5 $lzx [expr {$za_y - 1.0}] $lzy 2.0

# M4 stubs from each unit's links; trunks only as long as their stubs and tracks need
set trunk_span {}
foreach stub $stubs {
    lassign $stub lx y net
    if {$net eq "z" && $lx == $za_x} continue
    set tx [dict get $trunks $net]
    via3 $lx $y
    via3 $tx $y
    hwire m4 $y $lx $tx 0.3
    dict lappend trunk_span $net $y
}
foreach net {z w vdd} {
    dict lappend trunk_span $net [dict get $mtracks $net]
}
dict for {net x} $trunks {
    set ys [dict get $trunk_span $net]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    vwire m3 $x $lo $hi [expr {$net in {vdd vss} ? 1.0 : 0.34}]
    dict set trunk_span $net $lo
}

# Supply rails on M5, vdd from a spine on the left edge and vss from one on the right: a wide
# rail over every mirror row's strap and a narrower one to every unit's supply links, which meet
# only at the spines. A rail runs as far as the units at its height reach, and cell A's mirror
# rail stops at the trunks, clear of the capacitor's top plates.
select top cell
lassign [box values] ex1 ey1 ex2 ey2
set edge_l [expr {$ex1 * 0.005}]
set edge_r [expr {$ex2 * 0.005}]
set spine_vdd [expr {$edge_l - 6.0}]
set spine_vss [expr {$edge_r + 6.0}]
set reach {}
proc reach_to {key end far} {
    upvar reach reach
    if {[dict exists $reach $key]} {
        set end [expr {$far > 0 ? max([dict get $reach $key], $end) : min([dict get $reach $key], $end)}]
    }
    dict set reach $key $end
}
foreach u [list $ub $ubx $ua $uc $ucx] {
    lassign [dict get $u rails] yv yn lv ln
    lassign [dict get $u bbox] ux1 uy1 ux2 uy2
    reach_to "vdd [grid $yv] 6.0" [expr {$ux1 < $trunk_x0 ? $trunk_x0 - 1.0 : $edge_r + 0.4}] 1
    reach_to "vss [grid $yn] 6.0" [expr {$ux1 < $trunk_x0 ? $edge_l - 0.4 : $col_r}] -1
    reach_to "vdd [grid $lv] 3.0" [expr {[dict get [dict get $u links] vdd] + 0.8}] 1
    reach_to "vss [grid $ln] 3.0" [expr {[dict get [dict get $u links] vss] - 0.8}] -1
}
set ylo 1e9
set yhi -1e9
dict for {key end} $reach {
    lassign $key net y width
    if {$net eq "vdd"} {
        hwire m5 $y $spine_vdd $end $width
    } else {
        hwire m5 $y $end $spine_vss $width
    }
    set ylo [expr {min($ylo, $y)}]
    set yhi [expr {max($yhi, $y)}]
}
vwire m5 $spine_vdd [expr {$ylo - 3.0}] [expr {$yhi + 3.0}] 8.0
vwire m5 $spine_vss [expr {$ylo - 3.0}] [expr {$yhi + 3.0}] 8.0
label_at m5 $spine_vdd [expr {($ylo + $yhi) / 2.0}] vdd
label_at m5 $spine_vss [expr {($ylo + $yhi) / 2.0}] vss

# ports on the trunks' lower ends and the row of the triode lead's tracks; z is labelled but stays inside
dict for {net x} $trunks {
    set y [expr {[dict get $trunk_span $net] + 0.2}]
    if {$net in {vdd vss}} continue
    if {$net eq "z"} {
        box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label z c m3
    } else {
        label_at m3 $x $y $net
    }
}
foreach net {gls gp gn} {
    set y [dict get $mtracks $net]
    label_at m2 [expr {[track_start $y] - 0.2}] $y $net
}

select top cell
port renumber
writeall force
gds write vdga.gds
quit -noprompt
