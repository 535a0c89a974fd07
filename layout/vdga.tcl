# one VDGA: cell A, cells B and C with their extra units, w clamp, lead, its gate feed and
# the 4 pF capacitor; run from build/layout by make layout

# sizes: finger width, length and fingers of each device, in um
# (a doublet is always 16 fingers, 12 for its three-unit side and 4 for the other)
set cell_bc {
    pdoublet {4.5 0.5 16}  replica {4.5 0.5 2}  pref {10 0.5 8}  tail {10 0.5 32}  pcas {10 0.5 2}
    ndoublet {3 0.5 16}  ncas {5 0.5 2}  mirror {12 2 4}  mirror_ref {6 2 2}
}
set cell_a $cell_bc
set lead {8.5 0.5 16}
set feed {0.42 20 5}
set clamp_p {10 0.5 2}
set clamp_n {10 0.5 2}
set mim_side 22.36
set mim_units 4

source [file join [file dirname [info script]] ag_unit.tcl]

load vdga
snap internal

# trunks between the two columns of units, one per net that joins units
set unit_gap 8.0
set col_r_gap 2.0
set trunk_nets {vdd vss p n z vcm w wf iba ibb ibbx ibc ibcx}

# left column: B, Bx, A from the bottom; right column: C, Cx, then the lead row and the capacitor
proc unit_ports {u col links} {
    global stubs
    set y [expr {[dict get $u ylo] + ($col eq "L" ? 0.5 : 1.2)}]
    foreach {port net} $links {
        lappend stubs [list [dict get $u links $net] $y $net]
        set y [expr {$y + 1.4}]
    }
}

set stubs {}
set y 0.0
set ub [ag_unit B 0 $y $cell_bc {z vcm w ibb vdd vss}]
unit_ports $ub L {inp z inn vcm out w ib ibb vdd vdd vss vss}
set y [expr {[lindex [dict get $ub bbox] 3] + $unit_gap}]
set ubx [ag_unit BX 0 $y $cell_bc {z vcm w ibbx vdd vss}]
unit_ports $ubx L {inp z inn vcm out w ib ibbx vdd vdd vss vss}
set y [expr {[lindex [dict get $ubx bbox] 3] + $unit_gap}]
set ua [ag_unit A 0 $y $cell_a {p n z iba vdd vss}]
unit_ports $ua L {inp p inn n out z ib iba vdd vdd vss vss}
set top_l [lindex [dict get $ua bbox] 3]

set trunk_x0 0.0
foreach u [list $ub $ubx $ua] {
    set trunk_x0 [expr {max($trunk_x0, [lindex [dict get $u bbox] 2] + 1.0)}]
}
set trunks {}
set x $trunk_x0
foreach net $trunk_nets {
    set wide [expr {$net eq "vdd" || $net eq "vss"}]
    if {$wide} {set x [expr {$x + 0.3}]}
    dict set trunks $net $x
    set x [expr {$x + ($wide ? 1.6 : 1.0)}]
}
set col_r [expr {$x + $col_r_gap}]

set y 0.0
set uc [ag_unit C $col_r $y $cell_bc {vcm wf w ibc vdd vss}]
unit_ports $uc R {inp vcm inn wf out w ib ibc vdd vdd vss vss}
set y [expr {[lindex [dict get $uc bbox] 3] + $unit_gap}]
set ucx [ag_unit CX $col_r $y $cell_bc {vcm wf w ibcx vdd vss}]
unit_ports $ucx R {inp vcm inn wf out w ib ibcx vdd vdd vss vss}

# lead row: channel, then the lead, its feed and the w clamp
set misc_nets {vss vdd gn gp w glead vcm lg c0 z cap}
set ychan [expr {[lindex [dict get $ucx bbox] 3] + $unit_gap}]
set mtracks [track_table $misc_nets $ychan 1]
set yrow [expr {$ychan + 0.6 * [llength $misc_nets] + 0.6}]

track_reset
set x [expr {$col_r + 1.5}]
lassign $lead w l nf
lassign [mos_size p $w $l $nf] width height
plain LEAD p $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + $height / 2.0}] c0 lg z vcm $mtracks
set x [expr {$x + $width + 3.0}]
set row_top [expr {$yrow + $height}]

# The feed is five long fingers in series (the kit's models stop at L = 20), too narrow for
# bars: vias sit on its outer strips and gate pads, each net with its own riser.
lassign $feed w l nf
lassign [mos_size n $w $l $nf] width height
set cx [expr {$x + $width / 2.0}]
set cy [expr {$yrow + $height / 2.0}]
set dev [mos FEED n $w $l $nf $cx $cy]
set s0 [lindex [dict get $dev strips] 0]
set s1 [lindex [dict get $dev strips] end]
via1 $s0 $cy
via1 $s1 $cy
riser $s0 [list $cy] [dict get $mtracks glead]
riser $s1 [list $cy] [dict get $mtracks lg]
set ytop [dict get $dev padtop]
foreach px [dict get $dev pads] {
    via1 $px $ytop h
}
hwire m2 $ytop [expr {[lindex [dict get $dev pads] 0] - 0.2}] [expr {[lindex [dict get $dev pads] end] + 0.2}] 0.32
riser $cx [list $ytop] [dict get $mtracks vdd]
lassign [mos_body $dev] bx by
riser $bx [list $by] [dict get $mtracks vss]
set x [expr {$x + $width + 3.0}]

lassign $clamp_p w l nf
lassign [mos_size p $w $l $nf] width height
plain CLAMP_P p $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + $height / 2.0}] vss gp w vdd $mtracks
set x [expr {$x + $width + 3.0}]
if {$yrow + $height > $row_top} {set row_top [expr {$yrow + $height}]}

lassign $clamp_n w l nf
lassign [mos_size n $w $l $nf] width height
plain CLAMP_N n $w $l $nf [expr {$x + $width / 2.0}] [expr {$yrow + $height / 2.0}] vdd gn w vss $mtracks
set x [expr {$x + $width + 3.0}]
if {$yrow + $height > $row_top} {set row_top [expr {$yrow + $height}]}
set row_right $x

# Capacitor units in a row above, top plates (c0) joined on an M4 bus above them and
# bottom plates (c1) on an M4 bus below, from the generator's via3 strip at each plate's
# right edge. Metal 3 stays away from the plates (capm.11). Both buses come down to the
# lead row's channel right of its devices, so no via lands under the capacitor.
set plate_w [expr {$mim_side + 1.86}]
set plate_h [expr {$mim_side + 0.4}]
set pitch [expr {$plate_w + 2.0}]
set by [expr {$row_top + 4.0}]
set bus_c0 [expr {$by + $plate_h + 1.5}]
set bus_c1 [expr {$by - 1.5}]
for {set i 0} {$i < $mim_units} {incr i} {
    set bx [expr {$col_r + 1.5 + $i * $pitch}]
    box [grid $bx]um [grid $by]um [grid $bx]um [grid $by]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CAP$i w $mim_side l $mim_side
    select clear
    set cx [expr {$bx + 0.2 + $mim_side / 2.0}]
    set cy [expr {$by + 0.2 + $mim_side / 2.0}]
    vwire m4 $cx $cy [expr {$bus_c0 + 0.5}] 2.0
    set sx [expr {$bx + $mim_side + 1.6}]
    vwire m4 $sx [expr {$by + 0.5}] [expr {$bus_c1 - 0.5}] 0.48
    if {$i == 0} {
        set bus_x0 [expr {$cx - 1.0}]
        set bus1_x0 [expr {$sx - 0.24}]
    }
}
set x_c1 [expr {$bx + $plate_w + 1.0}]
set x_c0 [expr {$x_c1 + 1.5}]
hwire m4 $bus_c1 $bus1_x0 [expr {$x_c1 + 0.5}] 1.0
hwire m4 $bus_c0 $bus_x0 [expr {$x_c0 + 0.5}] 1.0
via3 $x_c1 $bus_c1
riser $x_c1 {} [dict get $mtracks cap]
vwire m3 $x_c1 [dict get $mtracks cap] $bus_c1 0.34
via3 $x_c0 $bus_c0
riser $x_c0 {} [dict get $mtracks c0]
vwire m3 $x_c0 [dict get $mtracks c0] $bus_c0 0.34
set mim_top [expr {$bus_c0 + 0.5}]

# lead row channel, reaching back over the trunks
foreach net {z vcm w vdd vss} {
    via2 [dict get $trunks $net] [dict get $mtracks $net]
    track_note [dict get $mtracks $net] [dict get $trunks $net]
}
channel $mtracks

# trunks, and M4 stubs from each unit's links
set trunk_top [expr {max([dict get $mtracks cap], [dict get $ua yhi]) + 0.5}]
dict for {net x} $trunks {
    set wide [expr {$net eq "vdd" || $net eq "vss"}]
    vwire m3 $x -1.0 $trunk_top [expr {$wide ? 1.0 : 0.5}]
}
foreach stub $stubs {
    lassign $stub lx y net
    set tx [dict get $trunks $net]
    via3 $lx $y
    via3 $tx $y
    hwire m4 $y $lx $tx 0.3
}

# ports on the trunks and the lead row's tracks; z is labelled but stays inside
set i 0
dict for {net x} $trunks {
    set y [expr {-0.5 + 0.0 * $i}]
    if {$net eq "z"} {
        box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
        label z c m3
    } else {
        label_at m3 $x $y $net
    }
    incr i
}
foreach net {glead gp gn cap} {
    set y [dict get $mtracks $net]
    label_at m2 [expr {[track_start $y] - 0.2}] $y $net
}

select top cell
port renumber
writeall force
gds write vdga.gds
quit -noprompt
