# mimcap: one sky130_fd_pr__cap_mim_m3_1 unit.
#
# Bottom plate on met3 (capm.3 beyond the cap on every side, and a tab on the
# left for the bot pin); the cap layer (capm) is the top plate, reached through
# the MIM contact over its inside (capm.4 from its edge) and strapped on met4.
# C is about 2 fF/um2 x w l (the area density in the kit's device generator
# defaults); every figure takes the simulated value from the extracted netlist
# at its corner, never this one.
#
# Arguments (a dict, lengths in um): w l (the capm box), x y (lower-left of the
# met3 bottom plate).  Returns a dict: pins (top on met4, bot on met3), bbox.

proc nutcap::mimcap {args} {
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge {x 0 y 0} $args]
    foreach k {w l} {
        if {![dict exists $p $k]} { error "nutcap::mimcap: missing argument '$k'" }
    }
    dict with p {}
    foreach {k v} [list w $w l $l x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::mimcap: $k '$v' is not a length in um" }
        if {[catch {ongrid $v}]} { error "nutcap::mimcap: $k = $v um is off the 5 nm grid (x.1b)" }
    }
    # capm.1 is the drawn minimum; the kit's model starts at capm.model_min.
    set wmin [expr {max([rule capm.1], [rule capm.model_min])}]
    if {$w < $wmin - 1e-9 || $l < $wmin - 1e-9} {
        error "nutcap::mimcap: w = $w um, l = $l um: under the minimum $wmin um (capm.1 and the model's range)"
    }
    set s3  [rule capm.3]
    set tab [gridup [expr {2 * [rule m3.1]}]]
    # Cap box.
    set cx1 [expr {$x + $tab + $s3}]
    set cy1 [expr {$y + $s3}]
    set cx2 [expr {$cx1 + $w}]
    set cy2 [expr {$cy1 + $l}]
    set pins {}
    set bot [paint metal3 $x $y [expr {$cx2 + $s3}] [expr {$cy2 + $s3}]]
    paint mimcap $cx1 $cy1 $cx2 $cy2
    set ov [rule capm.4]
    paint mimcc [expr {$cx1 + $ov}] [expr {$cy1 + $ov}] [expr {$cx2 - $ov}] [expr {$cy2 - $ov}]
    set top [paint metal4 [expr {$cx1 + $ov - [rule m4.3]}] [expr {$cy1 + $ov - [rule m4.3]}] \
                 [expr {$cx2 - $ov + [rule m4.3]}] [expr {$cy2 - $ov + [rule m4.3]}]]
    dict lappend pins top $top
    set bt [list metal3 $x $y [expr {$x + $tab}] [expr {$cy2 + $s3}]]
    dict lappend pins bot $bt
    label top metal4 {*}[lrange $top 1 end]
    label bot metal3 {*}[lrange $bt 1 end]
    return [dict create pins $pins bbox [bbox_of [list $bot $top]] \
                devices [list [list mim top bot $w $l]]]
}
