# drawing helpers and the Arbel-Goldminz unit, sourced by layout/vdga.tcl
# every coordinate is in um; the kit's grid is 0.005 um

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# M1 is widened along dir (v or h) so that the cut is enclosed on two opposite sides
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# vertical and horizontal wires, centred on the line given
proc vwire {layer x y1 y2 width} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 width} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc label_at {layer x y net} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

# outline of a gencell MOS (its FIXED_BBOX), the ring's centre line
proc mos_size {type w l nf} {
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 1.34}]
    if {$type eq "p"} {set height [expr {$w + 2.02}]} else {set height [expr {$w + 1.93}]}
    return [list $width $height]
}

# Places one kit MOS centred on (cx, cy) with gate pads top and bottom and returns its
# geometry: outline, strip and pad positions.
proc mos {name type w l nf cx cy} {
    lassign [mos_size $type $w $l $nf] width height
    set left [expr {$cx - $width / 2.0}]
    set bottom [expr {$cy - $height / 2.0}]
    box [grid $left]um [grid $bottom]um [grid $left]um [grid $bottom]um
    if {$type eq "p"} {
        set cell sky130::sky130_fd_pr__pfet_g5v0d10v5
        set padoff 0.32
    } else {
        set cell sky130::sky130_fd_pr__nfet_g5v0d10v5
        set padoff 0.275
    }
    magic::gencell $cell $name w $w l $l nf $nf guard 1 viagl 100 topc 1 botc 1
    select clear
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set pads {}
    for {set f 0} {$f < $nf} {incr f} {
        lappend pads [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create cx $cx cy $cy w $w l $l nf $nf \
        left $left right [expr {$left + $width}] bottom $bottom top [expr {$bottom + $height}] \
        strips $strips pads $pads \
        padtop [expr {$cy + $w / 2.0 + $padoff}] padbot [expr {$cy - $w / 2.0 - $padoff}]]
}

# Joins a device's terminals on M2 bars and returns {net y lo hi ...}, each bar's net,
# height and the span of its vias. stripnets gives each strip's net (by index),
# gatenets and gatesides each finger's gate net and pad side. A gate net of "-" marks an end
# dummy, whose pad is tied to its outer strip. order, where given, lists the strip nets from
# the lowest bar to the highest, evenly spaced over the diffusion.
proc mos_bars {dev stripnets gatenets gatesides {order {}}} {
    set w [dict get $dev w]
    set cy [dict get $dev cy]
    set lo [expr {$cy - $w / 2.0 + 0.3}]
    set hi [expr {$cy + $w / 2.0 - 0.3}]
    set spans {}
    if {[llength $order] > 0} {
        set step [expr {[llength $order] > 1 ? ($hi - $lo) / ([llength $order] - 1) : 0}]
        foreach net $order {
            dict set spans $net [list [expr {$lo + [dict size $spans] * $step}] {}]
        }
    } else {
        set levels [list $lo $hi $cy]
        set slot 0
        foreach net $stripnets {
            if {![dict exists $spans $net]} {
                dict set spans $net [list [lindex $levels $slot] {}]
                incr slot
            }
        }
    }
    foreach x [dict get $dev strips] net $stripnets {
        lassign [dict get $spans $net] y xs
        via1 $x $y
        dict set spans $net [list $y [lappend xs $x]]
    }
    set strips [dict get $dev strips]
    set last [expr {[llength [dict get $dev pads]] - 1}]
    set finger 0
    foreach x [dict get $dev pads] net $gatenets side $gatesides {
        set y [dict get $dev pad$side]
        via1 $x $y h
        if {$net eq "-"} {
            set sx [lindex $strips [expr {$finger == 0 ? 0 : $last + 1}]]
            set ys [expr {$side eq "top" ? $cy + $w / 2.0 - 0.25 : $cy - $w / 2.0 + 0.25}]
            via1 $sx $ys
            vwire m2 $sx [expr {$side eq "top" ? $ys - 0.16 : $ys + 0.16}] $y 0.26
            hwire m2 $y [expr {min($sx, $x) - 0.13}] [expr {max($sx, $x) + 0.16}] 0.32
            incr finger
            continue
        }
        set key "$net $side"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] y xs
        } else {
            set xs {}
        }
        dict set spans $key [list $y [lappend xs $x]]
        incr finger
    }
    set bars {}
    dict for {key span} $spans {
        lassign $span y xs
        if {[llength $xs] == 0} continue
        lappend bars [lindex $key 0] $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return $bars
}

# Strap over a row's source bar at height ybar and its dummies' gate bar at ypad: M3 and M4
# over the whole row, a via2 between every second pair of strips and a via3 every 2 um. The M4
# reaches out past the row's edge (dir -1 below, +1 above) under a row of via4 to the supply
# rail on M5; returns the centre line of a 6 um rail that covers the via4 and lies over the row.
proc row_strap {dev ybar ypad dir} {
    set strips [dict get $dev strips]
    set y1 [expr {min($ybar, $ypad) - 0.3}]
    set y2 [expr {max($ybar, $ypad) + 0.3}]
    set x1 [expr {[lindex $strips 0] - 0.2}]
    set x2 [expr {[lindex $strips end] + 0.2}]
    rect m3 $x1 $y1 $x2 $y2
    for {set k 0} {$k < [llength $strips] - 1} {incr k 2} {
        via2 [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}] $ybar
    }
    set pads [dict get $dev pads]
    via2 [expr {([lindex $pads 0] + [lindex $pads 1]) / 2.0}] $ypad
    via2 [expr {([lindex $pads end] + [lindex $pads end-1]) / 2.0}] $ypad
    set n [expr {max(1, int(($x2 - $x1 - 0.6) / 2.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$x1 + 0.3 + $k * ($x2 - $x1 - 0.6) / $n}]
        via3 $x [expr {($y1 + $y2) / 2.0}]
    }
    if {$dir > 0} {
        set yrail [expr {$y2 + 0.4}]
        rect m4 $x1 $y1 $x2 [expr {$yrail + 0.65}]
    } else {
        set yrail [expr {$y1 - 0.4}]
        rect m4 $x1 [expr {$yrail - 0.65}] $x2 $y2
    }
    set n [expr {max(1, int(($x2 - $x1 - 1.6) / 3.0))}]
    for {set k 0} {$k <= $n} {incr k} {
        via4 [expr {$x1 + 0.8 + $k * ($x2 - $x1 - 1.6) / $n}] $yrail
    }
    return [expr {$yrail - $dir * 2.2}]
}

# Gives each net of a device's bars a riser slot, the free one nearest the middle of its
# bars, and draws each bar from its vias to its riser only. Returns {net x ys ...}.
proc bar_risers {dev bars} {
    set nets {}
    foreach {net y lo hi} $bars {
        dict lappend nets $net [list $y $lo $hi]
    }
    set slots {}
    for {set x [expr {[dict get $dev left] + 0.75}]} {$x <= [dict get $dev right] - 0.55} {set x [expr {$x + 0.75}]} {
        lappend slots $x
    }
    set order {}
    dict for {net spans} $nets {
        set lo 1e9
        set hi -1e9
        foreach span $spans {
            lassign $span y a b
            set lo [expr {min($lo, $a)}]
            set hi [expr {max($hi, $b)}]
        }
        lappend order [list $net [expr {$hi - $lo}] [expr {($lo + $hi) / 2.0}]]
    }
    set risers {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item net extent mid
        if {[llength $slots] == 0} {
            error "no room for a riser of $net in device at [dict get $dev cx]"
        }
        set best 0
        for {set k 1} {$k < [llength $slots]} {incr k} {
            if {abs([lindex $slots $k] - $mid) < abs([lindex $slots $best] - $mid)} {set best $k}
        }
        set x [lindex $slots $best]
        set slots [lreplace $slots $best $best]
        set ys {}
        foreach span [dict get $nets $net] {
            lassign $span y a b
            hwire m2 $y [expr {min($a - 0.2, $x - 0.19)}] [expr {max($b + 0.2, $x + 0.19)}] 0.32
            lappend ys $y
        }
        lappend risers $net $x $ys
    }
    return $risers
}

# Body contact: via on the ring's left metal, M2 stub out to a riser left of the ring.
proc mos_body {dev} {
    set x [dict get $dev left]
    set y [dict get $dev cy]
    via1 $x $y
    hwire m2 $y [expr {$x - 0.8}] [expr {$x + 0.16}] 0.32
    return [list [expr {$x - 0.6}] $y]
}

# Channel tracks run only as far as their risers and links reach, to keep the
# wiring capacitance of z, w and the doublets' common sources down.
proc track_reset {} {
    global track_span
    array unset track_span
}

proc track_note {y x} {
    global track_span
    set key [grid $y]
    if {[info exists track_span($key)]} {
        lassign $track_span($key) lo hi
        set track_span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
}

proc track_match {y1 y2} {
    global track_span
    lassign $track_span([grid $y1]) a1 b1
    lassign $track_span([grid $y2]) a2 b2
    set track_span([grid $y1]) [list [expr {min($a1, $a2)}] [expr {max($b1, $b2)}]]
    set track_span([grid $y2]) $track_span([grid $y1])
}

proc track_start {y} {
    global track_span
    return [lindex $track_span([grid $y]) 0]
}

# M3 riser from a device's bars (all of one net) to a channel track
proc riser {x ys ytrack} {
    track_note $ytrack $x
    set lo $ytrack
    set hi $ytrack
    foreach y $ys {
        via2 $x $y
        if {$y < $lo} {set lo $y}
        if {$y > $hi} {set hi $y}
    }
    via2 $x $ytrack
    vwire m3 $x [expr {$lo - 0.17}] [expr {$hi + 0.17}] 0.34
}

# Wires a placed device to the channel tracks; tracks is a dict net -> y.
proc mos_route {dev bars body tracks} {
    foreach {net x ys} [bar_risers $dev $bars] {
        riser $x $ys [dict get $tracks $net]
    }
    lassign [mos_body $dev] bx by
    riser $bx [list $by] [dict get $tracks $body]
}

# a plain device: even strips source, odd strips drain
proc plain {name type w l nf cx cy d g s b tracks} {
    set dev [mos $name $type $w $l $nf $cx $cy]
    set stripnets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripnets [expr {$k % 2 ? $d : $s}]
    }
    set gatenets [lrepeat $nf $g]
    set sides [lrepeat $nf top]
    mos_route $dev [mos_bars $dev $stripnets $gatenets $sides] $b $tracks
    return $dev
}

# A 3:1 doublet as one diffusion of 16 fingers and a dummy at each end: pairs of fingers share
# a drain and the pairs run A A B A A B A A, so both devices have the same centroid. Device A's
# gates are joined on the top pads, device B's on the bottom pads, the dummies' on their
# outer strips.
proc doublet {name type w l cx cy ga da gb db s b tracks} {
    set pattern {A A B A A B A A}
    set dev [mos $name $type $w $l 18 $cx $cy]
    set stripnets [list $s]
    set gatenets {-}
    set sides {top}
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2 == 0} {
            lappend stripnets $s
        } else {
            set who [lindex $pattern [expr {$k / 2}]]
            lappend stripnets [expr {$who eq "A" ? $da : $db}]
        }
    }
    lappend stripnets $s
    foreach who $pattern {
        foreach f {0 1} {
            lappend gatenets [expr {$who eq "A" ? $ga : $gb}]
            lappend sides [expr {$who eq "A" ? "top" : "bot"}]
        }
    }
    lappend gatenets -
    lappend sides top
    mos_route $dev [mos_bars $dev $stripnets $gatenets $sides] $b $tracks
    return $dev
}

# Mirror row: the devices of one mirror interdigitated in one diffusion, every drain strip
# shared by two fingers, drains in the order given (a palindrome, so every device has the row's
# centroid), sources on one bar under the strap, a dummy at each end with its gate on the
# source. gateside is the side toward the channel. The sources and the guard ring reach the
# supply only through the strap and its rail, so that no other device's current flows in them;
# returns the rail's centre line.
proc mirror_row {name type w l cx cy drains gate source gateside tracks} {
    set nf [expr {2 * [llength $drains] + 2}]
    set dev [mos $name $type $w $l $nf $cx $cy]
    set stripnets [list $source $source]
    foreach drain $drains {
        lappend stripnets $drain $source
    }
    lappend stripnets $source
    set away [expr {$gateside eq "top" ? "bot" : "top"}]
    set gatenets [concat [list $source] [lrepeat [expr {$nf - 2}] $gate] [list $source]]
    set sides [concat [list $away] [lrepeat [expr {$nf - 2}] $gateside] [list $away]]
    set nets [lsort -unique $drains]
    set order [expr {$gateside eq "top" ? [concat [list $source] $nets] : [concat $nets [list $source]]}]
    set routed {}
    foreach {net y lo hi} [mos_bars $dev $stripnets $gatenets $sides $order] {
        if {$net eq $source} {
            hwire m2 $y [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.32
        } else {
            lappend routed $net $y $lo $hi
        }
    }
    foreach {net x ys} [bar_risers $dev $routed] {
        riser $x $ys [dict get $tracks $net]
    }

    # the guard ring on the source bar, so the body rides on the sources
    set ybar [expr {$gateside eq "top" ? $cy - $w / 2.0 + 0.3 : $cy + $w / 2.0 - 0.3}]
    set left [dict get $dev left]
    via1 $left $ybar
    hwire m2 $ybar [expr {$left - 0.16}] [lindex [dict get $dev strips] 0] 0.32
    return [row_strap $dev $ybar [dict get $dev pad$away] [expr {$gateside eq "top" ? -1 : 1}]]
}

# Isolated p-well around an n device: deep n-well and its n-well ring, tapped all around on an M1
# ring with a contact every micron, brought to a riser on vdd on the ring's left side.
proc iso_well {dev ytrack} {
    set m 2.0
    set x1 [expr {[dict get $dev left] - $m}]
    set y1 [expr {[dict get $dev bottom] - $m}]
    set x2 [expr {[dict get $dev right] + $m}]
    set y2 [expr {[dict get $dev top] + $m}]
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::mvdeep_nwell_draw
    well_taps [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    set tx [expr {$x1 - 0.03}]
    set cy [dict get $dev cy]
    via1 $tx [expr {$cy + 0.6}]
    riser $tx [list [expr {$cy + 0.6}]] $ytrack
    return [list $x1 $y1 $x2 $y2]
}

# contacts and M1 over the tap ring's centre line, on all four sides
proc well_taps {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$ax == $bx} {
            vwire m1 $ax [expr {$ay - 0.145}] [expr {$by + 0.145}] 0.29
            set n [expr {int(($by - $ay - 0.6) / 1.0)}]
            for {set k 0} {$k <= $n} {incr k} {
                set y [expr {$ay + 0.3 + $k * ($by - $ay - 0.6) / max($n, 1)}]
                rect mcon [expr {$ax - 0.085}] [expr {$y - 0.085}] [expr {$ax + 0.085}] [expr {$y + 0.085}]
            }
        } else {
            hwire m1 $ay [expr {$ax - 0.145}] [expr {$bx + 0.145}] 0.29
            set n [expr {int(($bx - $ax - 1.0) / 1.0)}]
            for {set k 0} {$k <= $n} {incr k} {
                set x [expr {$ax + 0.5 + $k * ($bx - $ax - 1.0) / max($n, 1)}]
                rect mcon [expr {$x - 0.085}] [expr {$ay - 0.085}] [expr {$x + 0.085}] [expr {$ay + 0.085}]
            }
        }
    }
}

# a horizontal M2 track per net, at the y given in tracks, over the span of its vias;
# the nets in narrow carry little current and take 0.2 um
proc channel {tracks {narrow {}}} {
    global track_span
    dict for {net y} $tracks {
        set key [grid $y]
        if {![info exists track_span($key)]} continue
        lassign $track_span($key) lo hi
        set width [expr {[lsearch -exact $narrow $net] >= 0 ? 0.2 : 0.32}]
        hwire m2 $y [expr {$lo - 0.19}] [expr {$hi + 0.19}] $width
    }
}

# Track heights: the first net nearest to y0, going in the direction dir (+1 up, -1 down).
# Tracks next to a net in wide sit further apart, to keep the coupling of the signal
# nets and the doublets' common sources down.
proc track_table {nets y0 dir {wide {}}} {
    set tracks {}
    set y $y0
    set last ""
    foreach net $nets {
        if {$last ne ""} {
            set far [expr {[lsearch -exact $wide $net] >= 0 || [lsearch -exact $wide $last] >= 0}]
            set y [expr {$y + $dir * ($far ? 1.2 : 0.6)}]
        }
        dict set tracks $net $y
        set last $net
    }
    return $tracks
}

proc track_extent {tracks} {
    set ys [dict values $tracks]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# outline of an entry of a unit's rows: type, w, l and fingers
proc unit_outline {sizes dev type nmirror pmirror} {
    switch $dev {
        nmirror {return $nmirror}
        pmirror {return $pmirror}
        ndoublet - pdoublet {
            lassign [dict get $sizes $dev] w l nf
            return [list $type $w $l 18]
        }
        default {
            lassign [dict get $sizes $dev] w l nf
            return [list $type $w $l $nf]
        }
    }
}

# One Arbel-Goldminz unit in the box from x0 to the right, from y0 up. The n row sits at the
# bottom, then the n and p channels, then the p row. Links on M3 join the channels at the
# side given (R or L), where the unit's ports leave on M4 stubs at the heights returned.
# The devices on the inputs, the output and the common sources sit nearest the links, the
# mirrors and the tails further out, so the signal tracks stay short.
proc ag_unit {prefix x0 y0 sizes nets side ports} {
    set gap 3.0
    track_reset
    lassign $nets inp inn out ib vdd vss
    set xr ${prefix}_xr
    set vpb ${prefix}_vpb
    set spa ${prefix}_spa
    set spb ${prefix}_spb
    set sna ${prefix}_sna
    set snb ${prefix}_snb
    set dp1 ${prefix}_dp1
    set dp2 ${prefix}_dp2
    set dn1 ${prefix}_dn1
    set dn2 ${prefix}_dn2
    set wide [list $inp $inn $out $spa $spb $sna $snb $dn1 $dn2 $dp1 $dp2]

    # Each row holds, from the far end toward the links, the mirror row, the doublets and the
    # cascodes (and the replica pair on the p side), so that the inputs' tracks stay short and
    # carry little resistance. The tracks of each pair of common sources are drawn equally
    # long, so that both doublets see the same wiring. The mirror rows run
    # A B C D D C B A (n: diode, tail a, tail b, p reference feed) and (A B C C B A) x 8 (p:
    # reference, tail a, tail b).
    lassign [dict get $sizes mirror] w l nf
    set nmirror [list n $w $l [expr {4 * $nf + 2}]]
    set ndrains {}
    for {set k 0} {$k < $nf / 4} {incr k} {
        lappend ndrains $ib $sna $snb $vpb $vpb $snb $sna $ib
    }
    lassign [dict get $sizes tail] w l nf
    set pmirror [list p $w $l [expr {3 * $nf + 2}]]
    set pdrains {}
    for {set k 0} {$k < $nf / 4} {incr k} {
        lappend pdrains $xr $spa $spb $spb $spa $xr
    }
    set ndevs [list \
            nmirror MN7 {} {} {} \
            ndoublet MN1 {} {} {} \
            ndoublet MN3 {} {} {} \
            ncas MN5 $vdd $spa $dn1 \
            ncas MN6 $out $spa $dn2]
    set pdevs [list \
            pmirror MP7 {} {} {} {} \
            pdoublet MP3 {} {} {} {} \
            replica MP11 $vpb $inn $xr $xr \
            replica MP10 $vpb $inp $xr $xr \
            pdoublet MP1 {} {} {} {} \
            pcas MP5 $vss $snb $dp1 $vdd \
            pcas MP6 $out $snb $dp2 $vdd]

    # row heights
    set hn 0
    foreach {dev name d g s} $ndevs {
        lassign [unit_outline $sizes $dev n $nmirror $pmirror] type w l nf
        lassign [mos_size n $w $l $nf] width height
        if {$dev eq "ndoublet"} {set height [expr {$height + 5.5}]}
        if {$height > $hn} {set hn $height}
    }
    set hp 0
    foreach {dev name d g s b} $pdevs {
        lassign [unit_outline $sizes $dev p $nmirror $pmirror] type w l nf
        lassign [mos_size p $w $l $nf] width height
        if {$height > $hp} {set hp $height}
    }

    # channels, n tracks from the n row up and p tracks from the p row down
    set nnets [list $sna $snb $dn1 $dn2 $ib $vss $inp $vpb $inn $vdd $out $spa]
    set pnets [list $spa $spb $dp1 $dp2 $xr $vdd $out $vpb $inn $vss $inp $snb]
    set ntop [expr {$y0 + $hn + 1.0}]
    set ntracks [track_table $nnets $ntop 1 $wide]
    set ptop [expr {[lindex [track_extent $ntracks] 1] + 1.2}]
    set ptracks [track_table [lreverse $pnets] $ptop 1 $wide]
    set prow [expr {[lindex [track_extent $ptracks] 1] + 1.2}]

    # placement from the far end toward the links
    set x [expr {$x0 + 1.5}]
    set nplace {}
    foreach {dev name d g s} $ndevs {
        lassign [unit_outline $sizes $dev n $nmirror $pmirror] type w l nf
        lassign [mos_size n $w $l $nf] width height
        if {$dev eq "ndoublet"} {
            set x [expr {$x + 3.7}]
            lappend nplace [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + 3.7 + $gap}]
        } else {
            lappend nplace [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + $gap}]
        }
    }
    set nright $x
    set x [expr {$x0 + 1.5}]
    set pplace {}
    foreach {dev name d g s b} $pdevs {
        lassign [unit_outline $sizes $dev p $nmirror $pmirror] type w l nf
        lassign [mos_size p $w $l $nf] width height
        lappend pplace [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {max($nright, $x)}]

    # both rows end at the links
    set nplace [lmap v $nplace {expr {$v + $right - $nright}}]
    set pplace [lmap v $pplace {expr {$v + $right - $x}}]
    set links [list $inp $vdd $inn $vss $out $ib $spa $vpb $snb]
    set linkx {}
    set lx [expr {$right + 0.8}]
    foreach net $links {
        lappend linkx $lx
        set lx [expr {$lx + 1.0}]
    }
    set xend [expr {$lx + 0.5}]

    # a unit with its links on the left is the mirror image in x
    if {$side eq "L"} {
        set flip [expr {2.0 * $x0 + ($xend - $x0)}]
        set nplace [lmap v $nplace {expr {$flip - $v}}]
        set pplace [lmap v $pplace {expr {$flip - $v}}]
        set linkx [lmap v $linkx {expr {$flip - $v}}]
    }

    # n row, tops aligned under the n channel
    set ny [expr {$y0 + $hn}]
    foreach {dev name d g s} $ndevs cx $nplace {
        lassign [unit_outline $sizes $dev n $nmirror $pmirror] type w l nf
        lassign [mos_size n $w $l $nf] width height
        if {$dev eq "ndoublet"} {
            set cy [expr {$ny - 2.6 - $height / 2.0}]
            if {$name eq "MN1"} {
                set dev [doublet ${prefix}_$name n $w $l $cx $cy $inp $dn1 $inn $dn2 $sna $sna $ntracks]
            } else {
                set dev [doublet ${prefix}_$name n $w $l $cx $cy $inn $dn2 $inp $dn1 $snb $snb $ntracks]
            }
            iso_well $dev [dict get $ntracks $vdd]
        } elseif {$dev eq "nmirror"} {
            set cy [expr {$ny - $height / 2.0}]
            set rail_vss [mirror_row ${prefix}_MN7 n $w $l $cx $cy $ndrains $ib $vss top $ntracks]
        } else {
            set cy [expr {$ny - $height / 2.0}]
            plain ${prefix}_$name n $w $l $nf $cx $cy $d $g $s $vss $ntracks
        }
    }

    # p row, bottoms aligned over the p channel
    foreach {dev name d g s b} $pdevs cx $pplace {
        lassign [unit_outline $sizes $dev p $nmirror $pmirror] type w l nf
        lassign [mos_size p $w $l $nf] width height
        set cy [expr {$prow + $height / 2.0}]
        if {$name eq "MP1"} {
            doublet ${prefix}_$name p $w $l $cx $cy $inp $dp1 $inn $dp2 $spa $spa $ptracks
        } elseif {$name eq "MP3"} {
            doublet ${prefix}_$name p $w $l $cx $cy $inn $dp2 $inp $dp1 $spb $spb $ptracks
        } elseif {$dev eq "pmirror"} {
            set rail_vdd [mirror_row ${prefix}_MP7 p $w $l $cx $cy $pdrains $vpb $vdd bot $ptracks]
        } else {
            plain ${prefix}_$name p $w $l $nf $cx $cy $d $g $s $b $ptracks
        }
    }

    # Stubs for the ports sit around the channels' boundary, one every 1.4 um. The two
    # columns' stubs meet over the trunks, so the right column's are 0.7 um higher.
    set stubs {}
    set y [expr {$ptop - 0.7 * [llength $ports] + ($side eq "L" ? 0.35 : -0.35)}]
    foreach net $ports {
        dict set stubs $net $y
        set y [expr {$y + 1.4}]
    }

    # links, each only as long as its tracks and stub need
    set link_vdd [expr {$ptop + 5.0}]
    set link_vss [expr {$ptop - 8.8}]
    set linkmap {}
    # The n channel's vss track holds only guard rings, and it stays off the link: it reaches vss
    # through the substrate and the mirror row's ring, so the p dump cascode's current, which the
    # link carries, has no path into the substrate.
    foreach net $links lx $linkx {
        set ys {}
        if {[dict exists $ntracks $net] && $net ne $vss} {lappend ys [dict get $ntracks $net]}
        if {[dict exists $ptracks $net]} {lappend ys [dict get $ptracks $net]}
        foreach y $ys {
            via2 $lx $y
            track_note $y $lx
        }
        if {[dict exists $stubs $net]} {lappend ys [dict get $stubs $net]}
        # The supply links reach rails of their own over the channels, clear of the port stubs,
        # so that the currents of the unit's other devices never flow in a mirror row's rail.
        if {$net eq $vdd} {
            lappend ys $link_vdd
            via3 $lx $link_vdd
            via4 $lx $link_vdd
        } elseif {$net eq $vss} {
            lappend ys $link_vss
            via3 $lx $link_vss
            via4 $lx $link_vss
        }
        vwire m3 $lx [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}] 0.34
        dict set linkmap $net $lx
    }
    track_match [dict get $ntracks $sna] [dict get $ntracks $snb]
    track_match [dict get $ptracks $spa] [dict get $ptracks $spb]
    channel $ntracks $wide
    channel $ptracks $wide
    set top [expr {$prow + $hp}]
    return [dict create bbox [list $x0 $y0 $xend $top] links $linkmap stubs $stubs rails [list $rail_vdd $rail_vss $link_vdd $link_vss]]
}
