# mosrow: one row of 5 V MOS fingers on a shared diffusion.
#
# Vertical poly gates over one horizontal diffusion strip; a contact column in
# every diffusion gap, strapped on li1 and met1; each run of neighbouring gates
# on the same net joined by one li1/met1 gate bar on the gate side; on the other
# side one met2 bus per source/drain net, reached from each column by via1.
# End dummies (`dummies` N on each end) are extra fingers whose gate and outer
# diffusion go to the `tie` net: an nfet tied to vss (or a pfet to vdd) is off.
# The body is not drawn here: the guard ring around the row ties it.
#
# Arguments (a dict, lengths in um):
#   type    n | p (sky130_fd_pr__nfet_g5v0d10v5 | pfet_g5v0d10v5)
#   w l     finger width and gate length
#   gates   one net per active finger, left to right
#   sd      one net per diffusion gap (llength gates + 1)
#   x y     lower-left corner of the diffusion
#   gside   up | down: the side of the gate bars (buses on the other side)
#   buses   source/drain nets in bus order, nearest the row first
#   dummies N (default 0) end dummies per end, with tie NET
#   dry     1: paint nothing, only return the geometry (for placement)
# Returns a dict: pins (net -> list of {layer x1 y1 x2 y2}: met1 gate bars and
# met2 buses), devices (list of {type d g s w l}, dummies included), bbox
# {x1 y1 x2 y2} of the drawn layers below met2, bus_bbox of the met2 buses,
# gate_bars (net -> list of met1 boxes) and width, the diffusion length.

proc nutcap::mosrow {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge {dummies 0 tie "" gside up x 0 y 0 dry 0} $args]
    foreach k {type w l gates sd buses} {
        if {![dict exists $p $k]} { error "nutcap::mosrow: missing argument '$k'" }
    }
    dict with p {}
    if {$type ni {n p}} { error "nutcap::mosrow: type must be n or p, not '$type'" }
    foreach {k v} [list w $w l $l x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::mosrow: $k '$v' is not a length in um" }
        if {[catch {ongrid $v} msg]} { error "nutcap::mosrow: $k = $v um is off the 5 nm grid (x.1b)" }
    }
    if {$w < [rule difftap.2] - 1e-9} {
        error "nutcap::mosrow: finger width w = $w um is under the minimum [rule difftap.2] um (difftap.2)"
    }
    if {$l < [rule poly.13] - 1e-9} {
        error "nutcap::mosrow: gate length l = $l um is under the 5 V minimum [rule poly.13] um (poly.13)"
    }
    if {[llength $gates] < 1} { error "nutcap::mosrow: no gates" }
    if {[llength $sd] != [llength $gates] + 1} {
        error "nutcap::mosrow: sd needs [expr {[llength $gates] + 1}] nets, has [llength $sd]"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "nutcap::mosrow: dummies '$dummies' is not a count"
    }
    if {$dummies > 0} {
        if {$tie eq ""} { error "nutcap::mosrow: dummies need a tie net" }
        set gates [concat [lrepeat $dummies $tie] $gates [lrepeat $dummies $tie]]
        set sd [concat [lrepeat $dummies $tie] $sd [lrepeat $dummies $tie]]
        if {$tie ni $buses} { lappend buses $tie }
    }
    foreach n $sd {
        if {$n ni $buses} { error "nutcap::mosrow: net '$n' has no bus" }
    }
    if {$gside ni {up down}} { error "nutcap::mosrow: gside must be up or down" }

    set diff [expr {$type eq "n" ? "mvndiff" : "mvpdiff"}]
    set dcon [expr {$type eq "n" ? "mvndc" : "mvpdc"}]
    set c    [rule licon.1]
    set sg   [rule licon.11]
    set e    [rule licon.5c]
    set pitch [expr {$l + 2 * $sg + $c}]
    set nf   [llength $gates]
    set len  [expr {2 * $e + ($nf + 1) * $c + $nf * (2 * $sg + $l)}]
    set v1   [drawn via1]
    set bw   [gridup [expr {$v1 + 2 * ([rule via.5a] - [rule via.4a])}]]

    # Geometry is worked out with the gates up and the diffusion's bottom at 0,
    # then mirrored for gside down.
    set ::nutcap::_row [list $x $y $w $gside $dry]
    set drawn {}
    proc ::nutcap::_rp {layer x1 y1 x2 y2} {
        lassign $::nutcap::_row ox oy w gside dry
        if {$gside eq "down"} {
            set t $y1; set y1 [expr {$w - $y2}]; set y2 [expr {$w - $t}]
        }
        set b [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
        if {$dry} { return [list $layer {*}[lmap v $b {nutcap::ongrid $v "edge of a $layer box"}]] }
        return [nutcap::paint $layer {*}$b]
    }

    # Diffusion, then the gates (poly over diffusion makes the device).
    lappend drawn [_rp $diff 0 0 $len $w]
    set cy1 $e
    set cy2 [expr {$w - $e}]
    # Gate contact row: licon.9 from the diffusion.
    set py1 [expr {$w + [rule licon.9]}]
    set py2 [expr {$py1 + $c}]
    set padw [expr {max($l, $c + 2 * [rule licon.8])}]
    set gx {}
    for {set k 0} {$k < $nf} {incr k} {
        # The gate by its start edge, then every box on it by the gate's
        # centre on the grid, each with its full width (span, mid).
        set g1 [expr {$e + $c + $sg + $k * $pitch}]
        set gm [mid $g1 $l]
        lappend gx $gm
        lappend drawn [_rp poly $g1 [expr {-[rule poly.8]}] [expr {$g1 + $l}] $w]
        lassign [span $gm $padw] p1 p2
        lappend drawn [_rp poly $p1 $w $p2 [expr {$py2 + [rule licon.8a]}]]
        lassign [span $gm $c] p1 p2
        lappend drawn [_rp pc $p1 $py1 $p2 $py2]
    }

    # Contact columns: licon, li1, mcon, met1 running to the buses.
    set nbus [llength $buses]
    set bus_top0 [expr {$cy1 - [rule li.5] - [rule m2.2]}]
    set pins {}
    set busbox {}
    for {set i 0} {$i < $nbus} {incr i} {
        set yt [expr {$bus_top0 - $i * ($bw + [rule m2.2])}]
        set yb [expr {$yt - $bw}]
        set bb [_rp metal2 0 $yb $len $yt]
        dict set busbox [lindex $buses $i] $bb
        dict lappend pins [lindex $buses $i] $bb
    }
    # A column's met1 is as wide as the via1 on it (Magic checks the overlap
    # along each whole via edge).
    set mw [expr {max($c + 2 * [rule m1.4], $v1)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x1 [expr {$e + $k * $pitch}]
        set x2 [expr {$x1 + $c}]
        set net [lindex $sd $k]
        set i [lsearch -exact $buses $net]
        set yt [expr {$bus_top0 - $i * ($bw + [rule m2.2])}]
        set yb [expr {$yt - $bw}]
        lappend drawn [_rp $dcon $x1 $cy1 $x2 $cy2]
        lappend drawn [_rp locali $x1 [expr {$cy1 - [rule li.5]}] $x2 [expr {$cy2 + [rule li.5]}]]
        lappend drawn [_rp mcon $x1 $cy1 $x2 $cy2]
        set xm [mid $x1 $c]
        lassign [span $xm $v1] vx1 vx2
        lassign [span [mid $yb $bw] $v1] vy1 vy2
        # met1 runs past the via1 by via.5a - via.4a, the overlap in one direction.
        lassign [span $xm $mw] mx1 mx2
        lappend drawn [_rp metal1 $mx1 [expr {$vy1 - ([rule via.5a] - [rule via.4a])}] \
                           $mx2 [expr {$cy2 + [rule m1.5]}]]
        _rp via1 $vx1 $vy1 $vx2 $vy2
    }

    # Gate bars: one li1 bar with mcon and met1 over each run of gates on one net.
    set gate_bars {}
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set j $k
        while {$j + 1 < $nf && [lindex $gates [expr {$j + 1}]] eq $net} { incr j }
        set bx1 [expr {[lindex [span [lindex $gx $k] $c] 0] - [rule li.5]}]
        set bx2 [expr {[lindex [span [lindex $gx $j] $c] 1] + [rule li.5]}]
        lappend drawn [_rp locali $bx1 $py1 $bx2 $py2]
        lappend drawn [_rp mcon [expr {$bx1 + [rule li.5]}] $py1 [expr {$bx2 - [rule li.5]}] $py2]
        # The bar is tall enough for a via1 with its via.5a overlap (the
        # caller lands its gate strap there).
        set mh [expr {max($c + 2 * [rule m1.4], $v1 + 2 * ([rule via.5a] - [rule via.4a]))}]
        lassign [span [mid $py1 $c] $mh] my1 my2
        set mb [_rp metal1 [expr {$bx1 + [rule li.5] - [rule m1.5]}] $my1 \
                    [expr {$bx2 - [rule li.5] + [rule m1.5]}] $my2]
        lappend drawn $mb
        dict lappend gate_bars $net $mb
        dict lappend pins $net $mb
        set k [expr {$j + 1}]
    }

    # Tie off the end dummies: each outermost column's met1 runs up into the
    # tie net's gate bar beside it, so gate and outer diffusion are one net.
    if {$dummies > 0} {
        set bars [dict get $gate_bars $tie]
        foreach k [list 0 $nf] bar [list [lindex $bars 0] [lindex $bars end]] {
            set x1 [expr {$e + $k * $pitch}]
            lassign [span [mid $x1 $c] $mw] mx1 mx2
            lassign $bar lay bx1 by1 bx2 by2
            # bar is in absolute, mirrored coordinates: take it back to the frame.
            set fy1 [expr {$gside eq "down" ? $w - ($by2 - $y) : $by1 - $y}]
            set fy2 [expr {$gside eq "down" ? $w - ($by1 - $y) : $by2 - $y}]
            lappend drawn [_rp metal1 $mx1 $cy2 $mx2 $fy2]
            lappend drawn [_rp metal1 [expr {min($mx1, $bx1 - $x)}] $fy1 \
                               [expr {max($mx2, $bx2 - $x)}] $fy2]
        }
    }

    # Devices as the extractor will see them: d = right gap, s = left gap.
    set devices {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend devices [list $type [lindex $sd [expr {$k + 1}]] [lindex $gates $k] [lindex $sd $k] $w $l]
    }
    rename ::nutcap::_rp {}
    return [dict create pins $pins devices $devices bbox [bbox_of $drawn] \
                bus_bbox [bbox_of [dict values $busbox]] buses $busbox \
                gate_bars $gate_bars width $len]
}
