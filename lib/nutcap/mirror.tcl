# mirror: a 1 : k current mirror, with a wide-swing cascode row above it.
#
# The wide-swing (low-voltage) cascode mirror ("Analog Integrated Circuit
# Design", Johns and Martin, 1997, section 6.3.1, wide-swing current
# mirrors): the bottom devices' gates join iref, the drain of the reference
# cascode; the cascodes' gates sit on vc, which the user biases about one
# Vov above a Vgs, so that the output holds down to 2 Vov.  Nets, for type n
# (type p the same with vdd for vss):
#   bottom row   reference  d xr  g iref s vss     output  d xo  g iref s vss
#   cascode row  reference  d iref g vc  s xr      output  d out g vc   s xo
# With cascode 0 there is only the bottom row, its drains on iref and out.
#
# Each row is one shared diffusion (mosrow), the reference one unit finger
# and the output k unit fingers.  A single reference finger cannot share a
# diffusion gap with an output finger (its drain, and in the cascode row
# both its nets, are its own), so each side of it is a separator: a finger
# with its gate on the ring's net, off.  The slots of a row, left to right:
#   O^a S^sL R S^sR O^b,   a + b = k, sL, sR >= 1,
# with the output's centroid on the reference's gate:
#   a sL + a (a + 1) / 2 = b sR + b (b + 1) / 2    (in gate pitches),
# the shortest row that holds it (then a and b closest, then a >= b):
#   k = 2: O S R S O         k = 3: O O S R S S S S O
#   k = 4: O O S R S O O     k = 5: O O O S R S S S O O
# An even k is mirror-symmetric about the reference; an odd k only has its
# centroid there (no row of single fingers is symmetric with an odd count).
# k = 1, or a k with no such row of at most 3 k + 4 slots, is refused.
# The cascode row has the same slots right above the bottom row, each
# reference or output finger over its own, so that a bottom drain and the
# cascode source over it are one diffusion column: the internal nets xr and
# xo run straight up in met1 to two met2 buses that both rows share.
# With a cascode of its own length (lc not l) the two rows' gate pitches
# differ and their columns no longer stand one over the other, so the rows
# keep their straps apart: the bottom row's buses (vss, xo, xr) and the
# cascode row's (vss, iref, out, xo, xr) meet only on the xr bus, painted
# on one box by both; a met1 strap of either row then crosses no bus of the
# other's (the xo buses lie m2.2 from the xr bus on either side, m1.2 apart
# for the straps that end on them), and a met3 jumper on two via2 joins the
# two xo buses across the xr bus, over a bottom gate clear of every column.
# Each row's vss bus reaches the ring through its end dummies' ties.
# Every end of a row holds `dummies` end dummies tied off (gate and outer
# diffusion) to the ring's net.  Separators and dummies whose two sides are
# one net are shorted; the others are off devices across two nets, and the
# schematic holds them (`devices` returns them all, one a finger).
#
# Layout, bottom to top: the bottom row's gate bars (iref, and the ties)
# under a met2 strap on iref; the bottom row; five shared met2 buses
# (vss, xo, xr, out, iref for type n; with cascode 0: vss, out, iref); the
# cascode row; its gate bars under a met2 strap on vc.  Every tie gate bar
# runs in met1 into the ring.  The iref strap and the iref bus run out over
# the ring's left side, where a met3 strap joins them.  One tap ring around
# both rows: p tap on vss for type n, n tap in nwell on vdd for type p.
#
# Arguments (a dict, lengths in um):
#   type     n | p
#   w l      unit finger width and gate length
#   wc lc    the cascode row's finger width and gate length (default w, l):
#            a longer cascode for a higher gm ro, its width scaled to keep
#            the cascode's gm/Id (and so its Vgs) at the unit's current
#   k        output fingers a reference finger (an integer, 2 or more)
#   cascode  1 (default) | 0
#   dummies  end dummies a row end (default 1, at least 1)
#   x y      lower-left corner of the bounding box (nwell included)
# Returns a dict: pins (net -> boxes; with a cascode also xo, its met2
# buses, unlabelled), bbox, devices ({type d g s w l} a
# finger, dummies included), slots (the row's roles, O R S, without the end
# dummies), rows (one list a row, bottom first, of {role xgate} a finger:
# role O R S or D, xgate the gate's centre in um) and ring (its tap's outer
# edge).

namespace eval nutcap {}

# The slots of a 1 : k row: {a sL sR b} as in the header, or an error.
proc nutcap::mirror_slots {k} {
    if {![string is integer -strict $k] || $k < 2} {
        error "nutcap::mirror: ratio k = '$k': the pattern takes a whole number of output fingers, 2 or more (one reference finger cannot sit between fewer)"
    }
    set best {}
    set max [expr {3 * $k + 4}]
    for {set a $k} {$a >= 0} {incr a -1} {
        set b [expr {$k - $a}]
        if {$a < 1 || $b < 1} { continue }
        for {set sL 1} {$sL <= $max} {incr sL} {
            for {set sR 1} {$sR <= $max} {incr sR} {
                set len [expr {$k + 1 + $sL + $sR}]
                if {$len > $max} { break }
                # Output positions against the reference's, in pitches.
                if {$a * $sL + $a * ($a + 1) / 2 != $b * $sR + $b * ($b + 1) / 2} { continue }
                # Shortest, then a and b closest, then a >= b (a count each).
                set key [expr {($len * 100 + abs($a - $b)) * 2 + ($a < $b)}]
                if {$best eq "" || [lindex $best 0] > $key} {
                    set best [list $key [list $a $sL $sR $b]]
                }
            }
        }
    }
    if {$best eq ""} {
        error "nutcap::mirror: ratio k = $k: no row of at most $max slots puts the output's centroid on the reference"
    }
    return [lindex $best 1]
}

# The gap nets of both rows for SLOTS (a list of O R S).  NETS: a dict of
# src (bottom source), tie, and per role R and O: bd (bottom drain), cs
# (cascode source = bd), cd (cascode drain).  Each R or O finger is laid one
# way or the other; adjacent fingers must agree on the gap they share.  Of
# the ways that fit, the one with the fewest separators and end dummies
# across two nets is taken (the first such in a fixed order).  A gap with a
# separator on both sides takes the tie net.  Returns {bottom cascode}, each
# a list of llength SLOTS + 1 gap nets.
proc nutcap::mirror_gaps {slots nets cascode} {
    set act [lsearch -all -not -exact $slots S]
    set n [llength $act]
    set best {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set bot [lrepeat [expr {[llength $slots] + 1}] {}]
        set cas $bot
        set ok 1
        set j 0
        foreach i $act {
            set role [lindex $slots $i]
            set flip [expr {($m >> $j) & 1}]
            incr j
            # Bottom: source | drain left to right, or flipped; the cascode
            # source over the bottom drain.
            set bl [dict get $nets src]; set br [dict get $nets $role bd]
            set cl [dict get $nets $role cd]; set cr [dict get $nets $role bd]
            if {$flip} { lassign [list $br $bl $cr $cl] bl br cl cr }
            foreach {row gi v} [list bot $i $bl bot [expr {$i + 1}] $br cas $i $cl cas [expr {$i + 1}] $cr] {
                set have [lindex [set $row] $gi]
                if {$have ne "" && $have ne $v} { set ok 0 }
                lset $row $gi $v
            }
        }
        if {!$ok} { continue }
        set tie [dict get $nets tie]
        foreach row {bot cas} {
            set $row [lmap v [set $row] {expr {$v eq "" ? $tie : $v}}]
        }
        # Separators and end dummies across two nets (end dummies: outer
        # side on the tie net).
        set cost 0
        foreach row [expr {$cascode ? {bot cas} : {bot}}] {
            set g [set $row]
            for {set i 0} {$i < [llength $slots]} {incr i} {
                if {[lindex $slots $i] eq "S" && [lindex $g $i] ne [lindex $g [expr {$i + 1}]]} { incr cost }
            }
            foreach e [list [lindex $g 0] [lindex $g end]] { if {$e ne $tie} { incr cost } }
        }
        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $bot $cas] }
    }
    if {$best eq ""} { error "nutcap::mirror: no way to lay the fingers of slots '$slots' on a shared diffusion" }
    return [lrange $best 1 2]
}

proc nutcap::mirror {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge {cascode 1 dummies 1 x 0 y 0} $args]
    foreach q {type w l k} {
        if {![dict exists $p $q]} { error "nutcap::mirror: missing argument '$q'" }
    }
    dict with p {}
    if {$type ni {n p}} { error "nutcap::mirror: type must be n or p, not '$type'" }
    if {![dict exists $p wc]} { set wc $w }
    if {![dict exists $p lc]} { set lc $l }
    foreach {q v} [list w $w l $l wc $wc lc $lc x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::mirror: $q '$v' is not a length in um" }
        if {[catch {ongrid $v}]} { error "nutcap::mirror: $q = $v um is off the 5 nm grid (x.1b)" }
    }
    foreach {q v} [list w $w wc $wc] {
        if {$v < [rule difftap.2] - 1e-9} {
            error "nutcap::mirror: finger width $q = $v um is under the minimum [rule difftap.2] um (difftap.2)"
        }
    }
    foreach {q v} [list l $l lc $lc] {
        if {$v < [rule poly.13] - 1e-9} {
            error "nutcap::mirror: gate length $q = $v um is under the 5 V minimum [rule poly.13] um (poly.13)"
        }
    }
    if {$cascode ni {0 1}} { error "nutcap::mirror: cascode must be 0 or 1, not '$cascode'" }
    if {!$cascode && ($wc != $w || $lc != $l)} {
        error "nutcap::mirror: wc and lc size the cascode row: cascode 0 has none"
    }
    # The rows' columns stand one over the other only at one gate pitch.
    set apart [expr {$cascode && $lc != $l}]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "nutcap::mirror: dummies '$dummies': at least one tied-off end dummy a row end"
    }
    lassign [mirror_slots $k] a sL sR b
    set slots [concat [lrepeat $a O] [lrepeat $sL S] R [lrepeat $sR S] [lrepeat $b O]]

    # Nets of each role.
    set tie [expr {$type eq "n" ? "vss" : "vdd"}]
    if {$cascode} {
        set nets [dict create src $tie tie $tie R {bd xr cd iref} O {bd xo cd out}]
    } else {
        set nets [dict create src $tie tie $tie R {bd iref cd {}} O {bd out cd {}}]
    }
    lassign [mirror_gaps $slots $nets $cascode] bsd csd
    set bgates [lmap s $slots {expr {$s eq "S" ? $tie : "iref"}}]
    set cgates [lmap s $slots {expr {$s eq "S" ? $tie : "vc"}}]
    # Buses nearest the row first: bottom row upwards, cascode row downwards;
    # from the bottom up the middle band holds tie, xo, xr, out, iref, each
    # row's copy of a shared bus painted on the same box; with the rows
    # apart tie, xo, xr, xo, out, iref, tie, xr the only shared one.
    if {$cascode && $apart} {
        set bbus [list $tie xo xr]
        set cbus [list $tie iref out xo xr]
        set shared xr
    } elseif {$cascode} {
        set bbus [list $tie xo xr]
        set cbus [list iref out xr xo $tie]
        set shared xo
    } else {
        set bbus [list $tie out iref]
        set cbus {}
    }
    set brow [dict create type $type w $w l $l gates $bgates sd $bsd buses $bbus \
                  gside down dummies $dummies tie $tie]
    set crow [dict create type $type w $wc l $lc gates $cgates sd $csd buses $cbus \
                  gside up dummies $dummies tie $tie]

    # Dry runs: the bottom row at 0 0, the cascode row with its shared bus
    # on the bottom row's.
    set db [mosrow [dict merge $brow {dry 1}]]
    set rows_bbox [list [dict get $db bbox]]
    if {$cascode} {
        set dc [mosrow [dict merge $crow {dry 1}]]
        set cy [expr {[lindex [dict get $db buses $shared] 2] - [lindex [dict get $dc buses $shared] 2]}]
        set dc [mosrow [dict merge $crow [list dry 1 y $cy]]]
        lappend rows_bbox [dict get $dc bbox]
    }
    # Offset so that the bounding box (ring, nwell) starts at x y.
    lassign [bbox_of [lmap bb $rows_bbox {list r {*}$bb}]] rx1 ry1
    set m [expr {[ringwidth] + [gridup [rule difftap.15b]] + ($type eq "p" ? [rule difftap.19] : 0)}]
    set ox [expr {$x + $m - $rx1}]
    set oy [expr {$y + $m - $ry1}]

    set br [mosrow [dict merge $brow [list x $ox y $oy]]]
    set rowsets [list $br]
    if {$cascode} {
        set cr [mosrow [dict merge $crow [list x $ox y [expr {$oy + $cy}]]]]
        lappend rowsets $cr
    }
    set ring [guardring type [expr {$type eq "n" ? "p" : "n"}] \
                  box [bbox_of [lmap r $rowsets {list r {*}[dict get $r bbox]}]] net $tie]
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    lassign [dict get $ring ring] ox1 oy1 ox2 oy2

    set pins {}
    dict set pins $tie [dict get $ring pins $tie]
    # Every tie gate bar runs in met1 into the ring: down from the bottom
    # row, up from the cascode row.  Its separators' gates have no other way
    # to the ring's net.
    foreach r $rowsets side [lrange {down up} 0 [llength $rowsets]-1] {
        foreach bar [dict get $r gate_bars $tie] {
            lassign $bar lay bx1 by1 bx2 by2
            if {$side eq "down"} { paint metal1 $bx1 $iy1 $bx2 $by2 } else { paint metal1 $bx1 $by1 $bx2 $iy2 }
        }
    }

    # Gate straps on met2 over each row's gate bars, a via1 on every bar of
    # the row's gate net (met2 runs m2.5 - m2.4 past the via1 across it).
    set v1 [drawn via1]
    set sw [gridup [expr {$v1 + 2 * ([rule m2.5] - [rule m2.4])}]]
    set straps {}
    foreach r $rowsets net [lrange {iref vc} 0 [llength $rowsets]-1] {
        set bars [dict get $r gate_bars $net]
        set all [concat {*}[dict values [dict get $r gate_bars]]]
        lassign [lindex $bars 0] lay - by1 - by2
        set ym [mid $by1 [expr {$by2 - $by1}]]
        lassign [span $ym $v1] vy1 vy2
        foreach bar $bars {
            lassign $bar lay bx1 - bx2 -
            lassign [span [mid $bx1 [expr {$bx2 - $bx1}]] $v1] vx1 vx2
            paint via1 $vx1 $vy1 $vx2 $vy2
        }
        lassign [span $ym $sw] sy1 sy2
        set sx1 [tcl::mathfunc::min {*}[lmap bb $all {lindex $bb 1}]]
        set sx2 [tcl::mathfunc::max {*}[lmap bb $all {lindex $bb 3}]]
        if {$net eq "iref"} { set sx1 $ox1 }
        set s [paint metal2 $sx1 $sy1 $sx2 $sy2]
        dict set straps $net $s
        dict lappend pins $net $s
    }
    if {$cascode} {
        set s [dict get $straps vc]
        label vc metal2 {*}[lrange $s 1 end]
    }

    # iref: the strap under the bottom row and the iref bus run out over the
    # ring's left side, joined there by a met3 strap on two via2 (met3 runs
    # m3.4 past each via2's outer edge).
    set v2 [drawn via2]
    set mw [expr {max([gridup [expr {$v2 + 2 * [rule m3.4]}]], [ringwidth])}]
    set irow [lindex $rowsets end]
    set ibus [dict get $irow buses iref]
    lassign $ibus lay bx1 by1 bx2 by2
    set ibus [paint metal2 $ox1 $by1 $bx2 $by2]
    dict lappend pins iref $ibus
    lassign [span [mid $ox1 $mw] $v2] vx1 vx2
    set ys {}
    foreach bb [list [dict get $straps iref] $ibus] {
        lassign $bb lay - b1 - b2
        lassign [span [mid $b1 [expr {$b2 - $b1}]] $v2] vy1 vy2
        paint via2 $vx1 $vy1 $vx2 $vy2
        lappend ys $vy1 $vy2
    }
    set s [paint metal3 $ox1 [expr {[tcl::mathfunc::min {*}$ys] - [rule m3.4]}] \
               [expr {$ox1 + $mw}] [expr {[tcl::mathfunc::max {*}$ys] + [rule m3.4]}]]
    label iref metal3 {*}[lrange $s 1 end]
    dict lappend pins iref $s

    # out: its bus.
    set ob [dict get $irow buses out]
    label out metal2 {*}[lrange $ob 1 end]
    dict lappend pins out $ob

    # xo (with a cascode): the output's bottom drains and cascode sources, a
    # met2 bus in each row (joined by the met3 jumper when the rows are
    # apart), bottom row first; returned unlabelled, for a cell that brings
    # the node out as a port (mirror_n's fold).
    if {$cascode} {
        foreach r $rowsets { dict lappend pins xo [dict get $r buses xo] }
    }

    # The gate centres of each row (mosrow: the first gate starts at
    # licon.5c + licon.1 + licon.11 from the diffusion's left end), and the
    # centres of its contact columns (licon.5c + k pitch + licon.1 / 2).
    set g0 [expr {$ox + [rule licon.5c] + [rule licon.1] + [rule licon.11]}]
    set roles [concat [lrepeat $dummies D] $slots [lrepeat $dummies D]]
    set rowlist {}
    set cols {}
    foreach r $rowsets rl [lrange [list $l $lc] 0 [llength $rowsets]-1] {
        set pitch [expr {$rl + 2 * [rule licon.11] + [rule licon.1]}]
        set i 0
        lappend rowlist [lmap role $roles {
            set xc [mid [ongrid [expr {$g0 + $i * $pitch}]] $rl]
            incr i
            list $role $xc
        }]
        for {set k 0} {$k <= [llength $roles]} {incr k} {
            lappend cols [mid [ongrid [expr {$ox + [rule licon.5c] + $k * $pitch}]] [rule licon.1]]
        }
    }

    # The rows apart: the met3 jumper that joins the two xo buses, over the
    # bottom gate nearest the row's middle whose via2 stands on no column's
    # via1 (their centres at least half of each apart).
    if {$apart} {
        set v1c [drawn via1]
        set gxs [lmap g [lindex $rowlist 0] {lindex $g 1}]
        set xm [expr {([lindex $gxs 0] + [lindex $gxs end]) / 2.0}]
        set gxs [lsort -real -command [list apply {{xm a b} {
            expr {abs($a - $xm) < abs($b - $xm) ? -1 : abs($a - $xm) > abs($b - $xm) ? 1 : 0}}} $xm] $gxs]
        set jx {}
        foreach g $gxs {
            set clear 1
            foreach c $cols {
                if {abs($g - $c) < ($v1c + $v2) / 2.0 - 1e-9} { set clear 0; break }
            }
            if {$clear} { set jx $g; break }
        }
        if {$jx eq ""} { error "nutcap::mirror: no bottom gate clear of the columns for the xo jumper" }
        lassign [span $jx $v2] vx1 vx2
        set ys {}
        foreach r $rowsets {
            lassign [dict get $r buses xo] lay - b1 - b2
            lassign [span [mid $b1 [expr {$b2 - $b1}]] $v2] vy1 vy2
            paint via2 $vx1 $vy1 $vx2 $vy2
            lappend ys $vy1 $vy2
        }
        lassign [span $jx [gridup [expr {$v2 + 2 * [rule m3.4]}]]] jx1 jx2
        paint metal3 $jx1 [expr {[tcl::mathfunc::min {*}$ys] - [rule m3.4]}] \
            $jx2 [expr {[tcl::mathfunc::max {*}$ys] + [rule m3.4]}]
    }

    set devices [concat {*}[lmap r $rowsets {dict get $r devices}]]
    return [dict create pins $pins bbox [lmap v [dict get $ring bbox] {ongrid $v}] devices $devices \
                slots $slots rows $rowlist ring [dict get $ring ring]]
}
