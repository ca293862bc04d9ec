# guardring: a closed tap ring on diffusion, li1 and met1 around a box.
#
# type p: p+ tap (mvpsd) on the substrate, for nfets, tied to the ground net.
# type n: n+ tap (mvnsd) in an nwell that also covers the whole inside, for
#         pfets, tied to the supply net.
# The tap is licon.1 + 2 licon.7 wide, so each contact strip has its licon.7
# overlap across the ring; li1 and met1 cover the tap all the way round, so the
# ring is closed on all three layers.  Nets leave the inside on met2 or above.
#
# Arguments (a dict, lengths in um):
#   type  p | n
#   box   {x1 y1 x2 y2}: what the ring must enclose (devices, li1, met1), or
#   cell  the edit cell's name: the ring wraps all that the cell holds so far
#   net   the ring's net, labelled on its met1
#   clear gap from box to the tap's inner edge (default difftap.15b, the MV
#         n-diffusion to p-tap spacing, which is also the largest of li.3,
#         m1.2 and poly-to-tap)
# Returns a dict: pins (net -> met1 boxes), bbox (outermost drawn, nwell
# included), ring {x1 y1 x2 y2} (tap outer edge) and inner (tap inner edge).

proc nutcap::guardring {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge [list clear [rule difftap.15b]] $args]
    if {[dict exists $p cell]} {
        if {[dict exists $p box]} { error "nutcap::guardring: give cell or box, not both" }
        dict set p box [cellbox [dict get $p cell]]
    }
    foreach k {type box net} {
        if {![dict exists $p $k]} { error "nutcap::guardring: missing argument '$k'" }
    }
    dict with p {}
    if {$type ni {n p}} { error "nutcap::guardring: type must be p or n, not '$type'" }
    if {[llength $box] != 4} { error "nutcap::guardring: box must be {x1 y1 x2 y2}" }
    lassign $box bx1 by1 bx2 by2
    foreach v $box {
        if {![string is double -strict $v]} { error "nutcap::guardring: box corner '$v' is not a number" }
        if {[catch {ongrid $v}]} { error "nutcap::guardring: box corner $v um is off the 5 nm grid (x.1b)" }
    }
    if {$bx2 <= $bx1 || $by2 <= $by1} {
        error "nutcap::guardring: box $box has zero or negative size"
    }
    if {$net eq ""} { error "nutcap::guardring: no net" }

    set tap  [expr {$type eq "p" ? "mvpsd" : "mvnsd"}]
    set tcon [expr {$type eq "p" ? "mvpsc" : "mvnsc"}]
    set c    [rule licon.1]
    set ov   [rule licon.7]
    set tw   [ringwidth]
    set gap  [expr {max([rule licon.2], [rule ct.2])}]
    set clear [gridup $clear]

    # Inner and outer edges of the tap.
    set ix1 [expr {$bx1 - $clear}]; set iy1 [expr {$by1 - $clear}]
    set ix2 [expr {$bx2 + $clear}]; set iy2 [expr {$by2 + $clear}]
    set ox1 [expr {$ix1 - $tw}];    set oy1 [expr {$iy1 - $tw}]
    set ox2 [expr {$ix2 + $tw}];    set oy2 [expr {$iy2 + $tw}]

    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $oy1 $ix1 $oy2] \
        [list $ix2 $oy1 $ox2 $oy2]]
    set pins {}
    foreach s $sides {
        paint $tap {*}$s
        paint locali {*}$s
    }
    # Contact strips: full length on the bottom and top sides, shortened on the
    # left and right by one contact and a contact spacing (licon.2, ct.2).
    set strips [list \
        [list [expr {$ox1 + $ov}] [expr {$oy1 + $ov}] [expr {$ox2 - $ov}] [expr {$oy1 + $ov + $c}]] \
        [list [expr {$ox1 + $ov}] [expr {$oy2 - $ov - $c}] [expr {$ox2 - $ov}] [expr {$oy2 - $ov}]] \
        [list [expr {$ox1 + $ov}] [expr {$oy1 + $ov + $c + $gap}] [expr {$ox1 + $ov + $c}] [expr {$oy2 - $ov - $c - $gap}]] \
        [list [expr {$ox2 - $ov - $c}] [expr {$oy1 + $ov + $c + $gap}] [expr {$ox2 - $ov}] [expr {$oy2 - $ov - $c - $gap}]]]
    foreach s $strips {
        paint $tcon {*}$s
        paint mcon {*}$s
    }
    foreach s $sides {
        dict lappend pins $net [paint metal1 {*}$s]
    }
    label $net metal1 {*}[lindex $sides 0]

    set bbox [list $ox1 $oy1 $ox2 $oy2]
    if {$type eq "n"} {
        set nw [rule difftap.19]
        set bbox [list [expr {$ox1 - $nw}] [expr {$oy1 - $nw}] [expr {$ox2 + $nw}] [expr {$oy2 + $nw}]]
        paint nwell {*}$bbox
    }
    return [dict create pins $pins bbox $bbox ring [list $ox1 $oy1 $ox2 $oy2] \
                inner [list $ix1 $iy1 $ix2 $iy2]]
}

# Bounding box in um of all that the edit cell NAME holds.
proc nutcap::cellbox {name} {
    if {[magic::cellname list self] ne $name} {
        error "nutcap::guardring: cell '$name' is not the edit cell"
    }
    magic::select top cell
    set was [lindex [magic::units] 0]
    magic::units microns
    set b [magic::box values]
    magic::units $was
    magic::select clear
    return $b
}

# Width of the ring's tap (and its li1 and met1): one contact and its licon.7
# overlap on both sides.
proc nutcap::ringwidth {} {
    return [expr {[rule licon.1] + 2 * [rule licon.7]}]
}
