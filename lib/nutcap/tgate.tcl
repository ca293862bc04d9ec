# tgate: a 5 V transmission gate with half-size dummies on the held side.
#
# The switch passes a (input side) to b (held side) while phi is high.  Its
# channel charge splits between a and b when it opens ("Sample and Hold
# Amplifiers for Pipelined A/D Converters", section 2.3, Eq. 3 to 5); a dummy of
# half its width, source and drain on b and driven by the opposite phase, takes
# back the half that reaches b.  nfet dummy gate on phib, pfet dummy gate on phi.
#
# One nfet row in a p-tap ring (vss) and one pfet row in an n-tap ring in nwell
# (vdd), each a single shared diffusion (mosrow):
#   nfet row: [dummy: nf/2 fingers on phib, all on b][switch: nf fingers on phi]
#   pfet row: [switch: nf fingers on phib][dummy: nf/2 fingers on phi, all on b]
# so that phib's gate bars of both rows sit on the left and phi's on the right,
# joined by met2 straps across the rings; a and b leave each row on a met2 bus
# and are joined between the rows by met3 straps over the rings' left (a) and
# right (b) sides.
#
# Arguments (a dict, lengths in um):
#   wn wp   finger widths of the n and p rows;  l gate length;  nf switch fingers
#           (even, so that the switch starts and ends on b)
#   sides   dummy sides: b (the held side)
#   x y     lower-left corner of the cell
# Returns a dict: pins (net -> list of {layer x1 y1 x2 y2}), bbox, devices.

proc nutcap::tgate {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge [list l [rule poly.13] sides b x 0 y 0] $args]
    foreach k {wn wp nf} {
        if {![dict exists $p $k]} { error "nutcap::tgate: missing argument '$k'" }
    }
    dict with p {}
    foreach {k v} [list wn $wn wp $wp l $l x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::tgate: $k '$v' is not a length in um" }
        if {[catch {ongrid $v}]} { error "nutcap::tgate: $k = $v um is off the 5 nm grid (x.1b)" }
    }
    if {![string is integer -strict $nf] || $nf < 2 || $nf % 2} {
        error "nutcap::tgate: nf must be an even count of at least 2, not '$nf'"
    }
    if {$sides eq "ab"} {
        error "nutcap::tgate: dummies on both sides (sides ab) are not built yet"
    }
    if {$sides ne "b"} { error "nutcap::tgate: sides must be b, not '$sides'" }
    set h [expr {$nf / 2}]

    # Row contents.
    set sw_sd {b}
    for {set k 0} {$k < $nf} {incr k} { lappend sw_sd [expr {$k % 2 ? "b" : "a"}] }
    set n_gates [concat [lrepeat $h phib] [lrepeat $nf phi]]
    set n_sd    [concat [lrepeat $h b] $sw_sd]
    set p_gates [concat [lrepeat $nf phib] [lrepeat $h phi]]
    set p_sd    [concat $sw_sd [lrepeat $h b]]
    set nrow [dict create type n w $wn l $l gates $n_gates sd $n_sd buses {b a} gside up]
    set prow [dict create type p w $wp l $l gates $p_gates sd $p_sd buses {b a} gside down]

    set tw [ringwidth]
    set clear [gridup [rule difftap.15b]]

    # nfet row and its p-tap ring: place the ring's outer corner at (x, y).
    set dry [nutcap::mosrow [dict merge $nrow {dry 1}]]
    lassign [dict get $dry bbox] bx1 by1
    set nx [expr {$x + $tw + $clear - $bx1}]
    set ny [expr {$y + $tw + $clear - $by1}]
    set nr [nutcap::mosrow [dict merge $nrow [list x $nx y $ny]]]
    set pring_n [nutcap::guardring type p box [dict get $nr bbox] net vss]

    # pfet row and its n-tap ring: n-tap ring at difftap.20 above the p-tap ring.
    set dry [nutcap::mosrow [dict merge $prow {dry 1}]]
    lassign [dict get $dry bbox] qx1 qy1
    set ring_top [lindex [dict get $pring_n ring] 3]
    set py [expr {$ring_top + [gridup [rule difftap.20]] + $tw + $clear - $qy1}]
    set pr [nutcap::mosrow [dict merge $prow [list x $nx y $py]]]
    set nring_p [nutcap::guardring type n box [dict get $pr bbox] net vdd]

    set pins {}
    dict set pins vss [dict get $pring_n pins vss]
    dict set pins vdd [dict get $nring_p pins vdd]

    # Gate straps on met2, each on a via1 at both gate bars.
    set v1 [drawn via1]
    set sw [gridup [expr {$v1 + 2 * ([rule m2.5] - [rule m2.4])}]]
    foreach net {phib phi} pick {first last} {
        set nb [lindex [dict get $nr gate_bars $net] [expr {$pick eq "first" ? 0 : "end"}]]
        set pb [lindex [dict get $pr gate_bars $net] [expr {$pick eq "first" ? 0 : "end"}]]
        # Centre on the narrower of the two bars (it lies within the wider one).
        set nwid [expr {[lindex $nb 3] - [lindex $nb 1]}]
        set pwid [expr {[lindex $pb 3] - [lindex $pb 1]}]
        set ref [expr {$nwid <= $pwid ? $nb : $pb}]
        # Each via1 by its centre on the grid with its full width (span).
        set xm [mid [lindex $ref 1] [expr {[lindex $ref 3] - [lindex $ref 1]}]]
        set ym_n [mid [lindex $nb 2] [expr {[lindex $nb 4] - [lindex $nb 2]}]]
        set ym_p [mid [lindex $pb 2] [expr {[lindex $pb 4] - [lindex $pb 2]}]]
        lassign [span $xm $v1] vx1 vx2
        set vys {}
        foreach ym [list $ym_n $ym_p] {
            lassign [span $ym $v1] vy1 vy2
            paint via1 $vx1 $vy1 $vx2 $vy2
            lappend vys $vy1 $vy2
        }
        lassign [span $xm $sw] sx1 sx2
        set s [paint metal2 $sx1 [lindex $vys 0] $sx2 [lindex $vys 3]]
        label $net metal2 {*}[lrange $s 1 end]
        dict lappend pins $net $s
    }

    # a and b: met3 straps from the nfet row's bus to the pfet row's, on via2,
    # laid over the left (a) and right (b) sides of the rings, where they cross
    # only supply metal: over the rows they would lie on the phi and phib gate
    # bars and straps and couple the clock into the held node.  Each met2 bus
    # runs out over the ring to its strap.
    set v2 [drawn via2]
    set mw [gridup [expr {$v2 + 2 * [rule m3.4]}]]
    lassign [dict get $pring_n ring] rx1 ry1 rx2 ry2
    set mw [expr {max($mw, $tw)}]
    foreach net {a b} x1 [list $rx1 [expr {$rx2 - $mw}]] {
        lassign [span [mid $x1 $mw] $v2] vx1 vx2
        set ys {}
        foreach bb [list [dict get $nr buses $net] [dict get $pr buses $net]] {
            lassign $bb lay bx1 by1 bx2 by2
            paint metal2 [expr {min($bx1, $x1)}] $by1 [expr {max($bx2, $x1 + $mw)}] $by2
            lassign [span [mid $by1 [expr {$by2 - $by1}]] $v2] vy1 vy2
            lappend ys $vy1 $vy2
            paint via2 $vx1 $vy1 $vx2 $vy2
        }
        # met3 runs m3.4 past the outer edge of each via2.
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - [rule m3.4]}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + [rule m3.4]}]
        set s [paint metal3 $x1 $y1 [expr {$x1 + $mw}] $y2]
        label $net metal3 {*}[lrange $s 1 end]
        dict lappend pins $net $s
    }

    set bbox [bbox_of [list [list ring {*}[dict get $pring_n bbox]] [list ring {*}[dict get $nring_p bbox]]]]
    return [dict create pins $pins bbox $bbox \
                devices [concat [dict get $nr devices] [dict get $pr devices]] \
                rings [list [list vss p [dict get $pring_n ring]] [list vdd n [dict get $nring_p ring]]]]
}
