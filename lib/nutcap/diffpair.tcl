# diffpair: a common-centroid differential pair with tied-off end dummies in
# one guard ring.
#
# Side A (gate g1, drain d1) and side B (gate g2, drain d2) share the source
# node tail.  The pair's offset is set by how alike A and B are; a linear
# gradient of threshold or mobility along the row cancels when both sides'
# fingers have one centroid ("Analog Integrated Circuit Design", Johns and
# Martin, section 2.3, common-centroid layout).
#
# Pattern: one row of two shared-diffusion segments (mosrow) of nf fingers
# each, ABBA repeated in the first and the same with A and B swapped in the
# second:
#       nf 10:  [A B B A A B B A A B]  [B A A B B A A B B A]
#       nf  4:  [A B B A]  [B A A B]
# Why two segments and not one diffusion ABBA ABBA ... ABBA: on one shared
# diffusion with nf even the row starts and ends on an A finger, so A has
# both end fingers (next to the dummies, with the row's end stress) and one
# drain column more than B (d1 nf/2 + 1 columns, d2 nf/2): a drain
# capacitance and an end effect that only A has.  Here the second segment is
# the first moved right with A and B swapped, so every geometric fact of A
# in one segment is B's in the other: each side has nf fingers, the same
# count of drain columns (nf 10: 3 and 3 in each segment; nf 4: 2 and 1,
# then 1 and 2), two of the four segment-end fingers, and its centroid at the row's centre (the mean
# of the two segments' centres).  Why not the cross-coupled quad on two
# rows: the same symmetry at one row's height, with no gate or drain net
# running over a row.
# nf must be even: a segment holds nf/2 fingers of each side.
#
# Dummies: `dummies` fingers at each end of each segment (mosrow), gate and
# outer diffusion on the ring's net (vss for n, vdd for p: off).  The
# dummy beside an active finger shares that finger's drain: d1 at the
# first segment's left end and the second's right end, d2 at the two inner
# ends, so d1 and d2 each carry two such off devices (dummies 1 or more);
# with dummies 2 the outer dummy of each end has source and drain on the
# ring's net.
#
# Routing: what is equal for A and B.
# - Gates: every finger has its own li1/met1 gate bar and one met1 stub
#   from it up past two met2 straps, g1 (near the bars) and g2 (the far
#   one), with its via1 on its own strap: every finger's stub has the same
#   length and crosses the other side's strap once; both straps span the
#   same length (first to last active finger).
# - Drains and tail: met2 buses below the row, nearest first tail, d1, d2,
#   ring net in the first segment and tail, d2, d1, ring net in the second:
#   A's drain columns reach the middle bus in one segment and the far one in
#   the other, B's the reverse, so the columns of both drains have the same
#   lengths and the same crossings (in one segment over the tail bus, in
#   the other over the tail bus and the other drain's).  Between
#   the segments d1 and d2 change places: d2 steps up one bus pitch on met2,
#   d1 steps down on a met3 jumper over it (two via2): the only part that is
#   not the same for both drains.
# - The ring net's bus of each segment runs out over the ring, with a via1
#   onto its met1: the dummies' ties.
#
# Arguments (a dict, lengths in um): type n | p; w l finger width and gate
# length; nf fingers a side (even); dummies end dummies at each end of each
# segment (default 1); x y lower-left corner of the ring.
# Returns a dict: pins (net -> list of {layer x1 y1 x2 y2}), bbox (ring,
# nwell included), devices ({type d g s w l} a finger, dummies included),
# fingers (net -> list of gate centres x, active fingers: g1 and g2),
# gates (g1, g2 -> list of stub boxes, one a finger), ring {x1 y1 x2 y2}.

proc nutcap::diffpair {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge {dummies 1 x 0 y 0} $args]
    foreach k {type w l nf} {
        if {![dict exists $p $k]} { error "nutcap::diffpair: missing argument '$k'" }
    }
    dict with p {}
    if {$type ni {n p}} { error "nutcap::diffpair: type must be n or p, not '$type'" }
    foreach {k v} [list w $w l $l x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::diffpair: $k '$v' is not a length in um" }
        if {[catch {ongrid $v}]} { error "nutcap::diffpair: $k = $v um is off the 5 nm grid (x.1b)" }
    }
    if {$w < [rule difftap.2] - 1e-9} {
        error "nutcap::diffpair: finger width w = $w um is under the minimum [rule difftap.2] um (difftap.2)"
    }
    if {$l < [rule poly.13] - 1e-9} {
        error "nutcap::diffpair: gate length l = $l um is under the 5 V minimum [rule poly.13] um (poly.13)"
    }
    if {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "nutcap::diffpair: nf must be an even count of at least 2 fingers a side (each segment holds nf/2 of each side), not '$nf'"
    }
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "nutcap::diffpair: dummies must be a count of at least 1 a segment end, not '$dummies'"
    }
    set tie [expr {$type eq "n" ? "vss" : "vdd"}]

    # Dry run at the origin for the extent, then drawn with the ring's outer
    # lower-left corner at (x, y).
    set dry [_diffpair_draw $type $w $l $nf $dummies $tie 0 0 1]
    lassign [bbox_of [dict get $dry boxes]] cx1 cy1
    set tw [ringwidth]
    set clear [gridup [rule difftap.15b]]
    set rx [expr {$x + $tw + $clear - $cx1}]
    set ry [expr {$y + $tw + $clear - $cy1}]
    set d [_diffpair_draw $type $w $l $nf $dummies $tie $rx $ry 0]
    set ring [guardring type [expr {$type eq "n" ? "p" : "n"}] \
                  box [bbox_of [dict get $d boxes]] net $tie]
    set pins [dict get $d pins]
    dict set pins $tie [dict get $ring pins $tie]

    # The ring net's bus of each segment out over the ring's side, a via1 on it.
    lassign [dict get $ring ring] ox1 oy1 ox2 oy2
    set v1 [drawn via1]
    foreach bb [dict get $d tiebus] side {left right} {
        lassign $bb - bx1 by1 bx2 by2
        set sx [expr {$side eq "left" ? $ox1 : $ox2 - $tw}]
        if {$side eq "left"} {
            dict lappend pins $tie [paint metal2 $ox1 $by1 $bx1 $by2]
        } else {
            dict lappend pins $tie [paint metal2 $bx2 $by1 $ox2 $by2]
        }
        lassign [span [mid $sx $tw] $v1] vx1 vx2
        lassign [span [mid $by1 [expr {$by2 - $by1}]] $v1] vy1 vy2
        paint via1 $vx1 $vy1 $vx2 $vy2
    }
    return [dict create pins $pins bbox [dict get $ring bbox] devices [dict get $d devices] \
                fingers [dict get $d fingers] gates [dict get $d gates] \
                ring [dict get $ring ring]]
}

# The pair without its ring, the row's diffusion at (rx, ry); dry 1 paints
# nothing.  Returns boxes (all drawn), pins, devices, fingers, gates and
# tiebus (the ring net's bus of each segment).
proc nutcap::_diffpair_draw {type w l nf dummies tie rx ry dry} {
    set ::nutcap::_dpdry $dry
    proc ::nutcap::_dp {layer x1 y1 x2 y2} {
        if {$::nutcap::_dpdry} { return [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {nutcap::ongrid $v "edge of a $layer box"}]] }
        return [nutcap::paint $layer $x1 $y1 $x2 $y2]
    }
    # Segment patterns: ABBA repeated, then swapped.  Each finger's gate is
    # a net of its own in mosrow, so that each finger gets its own bar.
    set sides {}
    for {set i 0} {$i < $nf} {incr i} { lappend sides [expr {(($i + 1) / 2) % 2 ? "B" : "A"}] }
    set seg(1) $sides
    set seg(2) [lmap s $sides {expr {$s eq "A" ? "B" : "A"}}]
    set drain {A d1 B d2}
    set gnet {A g1 B g2}
    set order(1) {tail d1 d2}
    set order(2) {tail d2 d1}
    set boxes {}
    set pins {}
    set devices {}
    set rows {}
    set x $rx
    set v1 [drawn via1]
    set v2 [drawn via2]
    set bw [gridup [expr {$v1 + 2 * ([rule via.5a] - [rule via.4a])}]]
    set e2 [expr {[rule via2.4a] - [rule via2.4]}]
    set m22 [rule m2.2]
    # The gap between the segments holds the drains' swap: d1's via2 on its
    # bus end, m2.2, d2's step (a bus width), m2.2, d1's second via2.
    set gap [gridup [expr {2 * ($v2 + $e2 + $m22) + $bw}]]
    foreach s {1 2} {
        set gates {}
        set sd {}
        set k 0
        foreach side $seg($s) {
            lappend gates "$side#$s#$k"
            incr k
        }
        # Columns: the gap between fingers k-1 and k is tail where their
        # sides differ and that side's drain where they are the same; the
        # segment's two end columns are drains.
        lappend sd [dict get $drain [lindex $seg($s) 0]]
        for {set k 1} {$k < $nf} {incr k} {
            set a [lindex $seg($s) [expr {$k - 1}]]
            set b [lindex $seg($s) $k]
            lappend sd [expr {$a eq $b ? [dict get $drain $a] : "tail"}]
        }
        lappend sd [dict get $drain [lindex $seg($s) end]]
        set r [mosrow type $type w $w l $l gates $gates sd $sd buses $order($s) \
                   gside up dummies $dummies tie $tie x $x y $ry dry $dry]
        set rows [lappend rows $r]
        lappend boxes [list row {*}[dict get $r bbox]] [list row {*}[dict get $r bus_bbox]]
        foreach dv [dict get $r devices] {
            lassign $dv t dd g ss ww ll
            if {[regexp {^([AB])#} $g -> side]} { set g [dict get $gnet $side] }
            lappend devices [list $t $dd $g $ss $ww $ll]
        }
        set x [expr {$x + [dict get $r width] + $gap}]
    }
    lassign $rows r1 r2

    # Gate straps and stubs.
    set bars {}
    foreach r $rows {
        dict for {g bl} [dict get $r gate_bars] {
            if {[regexp {^([AB])#} $g -> side]} { lappend bars [list $side [lindex $bl 0]] }
        }
    }
    set bars [lsort -real -index {1 1} $bars]
    lassign [lindex $bars 0 1] - - by1 - by2
    set yc [mid $by1 [expr {$by2 - $by1}]]
    lassign [span $yc $bw] ny1 ny2
    set fy1 [expr {$ny2 + $m22}]
    set fy2 [expr {$fy1 + $bw}]
    set fc [mid $fy1 $bw]
    set top [expr {[lindex [span $fc $v1] 1] + [rule via.5a] - [rule via.4a]}]
    set fingers {}
    set stubs {}
    foreach b $bars {
        lassign $b side bar
        lassign $bar - bx1 - bx2 -
        set xm [mid $bx1 [expr {$bx2 - $bx1}]]
        lassign [span $xm $v1] sx1 sx2
        set net [dict get $gnet $side]
        dict lappend fingers $net $xm
        set st [_dp metal1 $sx1 $by1 $sx2 $top]
        lappend boxes $st
        dict lappend stubs $net $st
        set vc [expr {$side eq "A" ? $yc : $fc}]
        lassign [span $vc $v1] vy1 vy2
        _dp via1 $sx1 $vy1 $sx2 $vy2
    }
    set sx1 [lindex [dict get $stubs g1] 0 1]
    set sx2 [lindex [dict get $stubs g1] end 3]
    foreach st [dict get $stubs g2] {
        set sx1 [expr {min($sx1, [lindex $st 1])}]
        set sx2 [expr {max($sx2, [lindex $st 3])}]
    }
    set sn [_dp metal2 $sx1 $ny1 $sx2 $ny2]
    set sf [_dp metal2 $sx1 $fy1 $sx2 $fy2]
    lappend boxes $sn $sf
    dict lappend pins g1 $sn
    dict lappend pins g2 $sf

    # Buses: tail and the ring net straight across the gap; d1 and d2 swap.
    set b1 [dict get $r1 buses]
    set b2 [dict get $r2 buses]
    set xg1 [lindex [dict get $b1 tail] 3]
    set xg2 [lindex [dict get $b2 tail] 1]
    foreach net [list tail $tie] {
        lassign [dict get $b1 $net] - - y1 - y2
        lappend boxes [_dp metal2 $xg1 $y1 $xg2 $y2]
        dict lappend pins $net [dict get $b1 $net] [dict get $b2 $net] [lindex $boxes end]
    }
    lassign [dict get $b1 d1] - - l1y1 - l1y2
    lassign [dict get $b1 d2] - - l2y1 - l2y2
    # d1: via2 at its bus end in the first segment's level, a met3 jumper
    # down one pitch, via2 on the second segment's d1 level.
    set ax1 $xg1
    set ax2 [expr {$ax1 + $v2}]
    set jx1 [expr {$ax2 + $e2 + $m22}]
    set jx2 [expr {$jx1 + $bw}]
    set cx1 [expr {$jx2 + $m22 + $e2}]
    set cx2 [expr {$cx1 + $v2}]
    lassign [span [mid $l1y1 [expr {$l1y2 - $l1y1}]] $v2] ay1 ay2
    lassign [span [mid $l2y1 [expr {$l2y2 - $l2y1}]] $v2] cy1 cy2
    set d1 [list [dict get $b1 d1] [dict get $b2 d1]]
    lappend d1 [_dp metal2 $xg1 $l1y1 [expr {$ax2 + $e2}] $l1y2]
    lappend d1 [_dp metal2 [expr {$cx1 - $e2}] $l2y1 $xg2 $l2y2]
    _dp via2 $ax1 $ay1 $ax2 $ay2
    _dp via2 $cx1 $cy1 $cx2 $cy2
    lappend d1 [_dp metal3 [expr {$ax1 - [rule m3.4]}] [expr {$cy1 - [rule m3.4]}] \
                    [expr {$cx2 + [rule m3.4]}] [expr {$ay2 + [rule m3.4]}]]
    # d2: one met2 step up between the segments.
    set d2 [list [dict get $b1 d2] [dict get $b2 d2]]
    lappend d2 [_dp metal2 $xg1 $l2y1 $jx2 $l2y2]
    lappend d2 [_dp metal2 $jx1 $l2y2 $jx2 $l1y1]
    lappend d2 [_dp metal2 $jx1 $l1y1 $xg2 $l1y2]
    lappend boxes {*}$d1 {*}$d2
    dict lappend pins d1 {*}$d1
    dict lappend pins d2 {*}$d2

    if {!$dry} {
        label g1 metal2 {*}[lrange $sn 1 end]
        label g2 metal2 {*}[lrange $sf 1 end]
        label d1 metal2 {*}[lrange [dict get $b1 d1] 1 end]
        label d2 metal2 {*}[lrange [dict get $b2 d2] 1 end]
        label tail metal2 {*}[lrange [dict get $b1 tail] 1 end]
    }
    rename ::nutcap::_dp {}
    return [dict create boxes $boxes pins $pins devices $devices fingers $fingers \
                gates $stubs tiebus [list [dict get $b1 $tie] [dict get $b2 $tie]]]
}
