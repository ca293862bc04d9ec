# caparray: the SHA's four sampling capacitors in one common-centroid array
# with a ring of dummy units.
#
# Cin and Cfb of the p side (A = Cin_p, B = Cfb_p) and of the n side
# (C = Cin_n, D = Cfb_n).  The hold gain is 1 + Cin/Cfb ("Sample and Hold
# Amplifiers for Pipelined A/D Converters", section 3.1, Eq. 11 and 12): what
# must match is A to B and C to D.  Each capacitor is `units` unit cells of
# cap_mim_m3_1 (nutcap::mimcap) on a 4 x 4 grid (columns 0 to 3 from the
# left, rows 0 to 3 from the bottom):
#
#       row 3   C D A B
#       row 2   D C B A
#       row 1   B A D C
#       row 0   A B C D
#
# Why this pattern:
# - Every row and every column holds one unit of each capacitor (a Latin
#   square): a gradient of x alone or of y alone, linear or not, moves the
#   four capacitors alike.
# - Each capacitor's centroid is the array's centre: A at (0,0), (1,1),
#   (3,2), (2,3) has x = (0 + 1 + 3 + 2)/4 = 1.5 pitches and y = 1.5
#   pitches; B, C and D alike.  A linear gradient in any direction cancels.
# - A and B have the same moment of x y about the centre (+4 pitch^2 on an
#   even grid, C and D -4 pitch^2; still equal with the wider centre gap), so
#   a saddle-shaped gradient leaves Cin/Cfb of each side alone and moves
#   only the two sides' sizes.
# - A and B (one top net, top_p) sit side by side in every row, as do C and
#   D, so one short met4 bridge joins each pair; top_p's pairs fill the
#   lower-left and upper-right quarters, top_n's the other two, and
#   the top plates of the two nets face each other along 8 of the 24
#   unit-to-unit edges (as against 16 for the pattern with A B C D, C D A B,
#   B A D C, D C B A): less coupling between the two virtual grounds.
#   Of the 576 Latin 4 x 4 patterns with all four centroids at the centre,
#   96 keep the pairs side by side; 8 of those have 8 such edges and equal
#   saddle moments, and this is one of them.  None keeps top_p's units in
#   one piece and top_n's in another, so the two top nets cross once.
# - One ring of 20 dummy units (both plates on vss) at the same size and
#   pitch: every active unit has a unit on each of its four sides.
#
# Routing.  What is equal for the four capacitors, and what is not:
# - Top plates (met4).  Per capacitor: two pair bridges across a column gap,
#   once as the left and once as the right unit of its pair (each bridge
#   lies over the met3 rim of its left unit and the tab of its right one),
#   and one stub to its net's spine from a unit left of the centre gap and
#   one from a unit right of it.  Equal for all four.  In the centre gap the
#   left spine carries top_p beside the lower half and top_n beside the
#   upper half, the right spine the other way round, so that each spine runs
#   beside its own net's plates; the two nets swap in the gap between rows
#   1 and 2, where top_n crosses under top_p on a met3 jumper (the library's
#   rules hold no via4 or met5 rule).  Both top nets have the same length of
#   spine and swap; top_n's has 1.64 um of it on met3, the only difference.
#   The spines run from the top of the bottom dummy row to the top of the
#   array, past the full height of every unit beside the centre gap.
# - Bottom plates (met3 tab -> via2 -> met2).  Each unit's tab has a via2 at
#   its head or its foot and a met2 stub up or down into the gap above or
#   below its row (the 5 gaps between the 6 rows of the ring); units of
#   columns 0 and 1 run left, of columns 2 and 3 right, on one of the gap's
#   two tracks, out between the dummies to four met3 buses on each side,
#   which four met2 joins under the array connect.  A unit whose column and
#   row (0 to 3) add up to an even number takes the gap above it and the
#   lower track, the others the gap below and the upper track: each track
#   lies on the side nearer its unit, and each gap holds the tracks of one
#   column a side, which never cross.  Every track runs to the outermost
#   bus, every join from the outermost bus on the left to the one on the
#   right, and all buses have one span: with one unit in each column, each
#   capacitor has the same length of track (0 + 1 + 2 + 1 unit pitches from
#   its tabs to the array's edges) and the same crossings (each track
#   crosses the three other buses and one vss bridge, each join the six
#   other buses).  Each bottom net has the outer bus on one side and an
#   inner one on the other, and the p and n nets lie mirror-wise (in_p,
#   fb_p, fb_n, in_n from the left's outside, joins from the bottom).  Not
#   equal: the bottom join (in_p) has the substrate below it, the top one
#   (in_n) the dummy row above it.
# - No met2 route runs under another capacitor's met3 plate and no met4
#   route over another capacitor's plate; top and bottom routes never cross.
#   Not equal: the centre gap (about 3.7 um, for the spines) is wider than
#   the other gaps (1.2 um); each capacitor has one unit on each side of it.
#
# What adds to Cin and Cfb: the wiring capacitance between a top net and its
# own bottom net, in Magic's extraction (sky130A, style ngspice(); `signoff
# run signoff/primitives.toml`) about 25.55 fF a capacitor.  What must match
# is its share in each pair, since Cin/Cfb of a side must lie within
# 0.0198 % of 1 (0.114 fF of 575 fF; analysis/caparray.tcl).  Its parts,
# measured with each unit's plate and each track extracted as a net of its
# own:
# - Each unit's strap over and beside its own rim and tab, with the pair
#   bridges and spine stubs over them: 6.18 fF (column 0), 6.38 fF (column
#   1), 6.48 fF (column 2) and 6.31 fF (column 3) a unit, one of each a
#   capacitor.  The spines face the plates of the columns beside the
#   centre gap (1.2 um from the rims on the left, 0.6 um from the tabs on
#   the right): spines that began at the middle of row 0 would face only
#   half of Cfb_p's and Cin_n's units there, 0.02 fF less on Cfb_p and
#   0.10 fF less on Cin_n.
# - The tracks: a met2 track lies beside the straps of the units above and
#   below its gap, about 0.025 fF to each (near or far track), and a track
#   of column 2 beside the right spine, about 0.01 fF.  With every via at
#   the tab's foot, the tracks of Cin_p and Cfb_n would run beside 7 units
#   of their own top net and those of Cfb_p and Cin_n beside 5 (0.06 and
#   0.07 fF apart).  With the head-or-foot rule above, each capacitor's
#   tracks run beside 6: one unit of column 0 (near), two of column 2 (one
#   near, one far) and three of column 3 (two near, one far), 0.169 fF, and
#   each column-2 track leaves its unit beside its own net's right spine:
#   those of Cin_n and Cfb_n in the gap between rows 0 and 1, those of
#   Cin_p and Cfb_p between rows 2 and 3, none in the swap's gap.
# - Not equal: the swap.  top_n's two jogs and its jumper reach about
#   0.4 um past the gap between rows 1 and 2, beside Cin_n's unit of row 2
#   (1.2 um left) and Cfb_n's of row 1 (0.6 um right): 0.0028 fF more on
#   Cfb_n, a ratio of 0.999995.
#
# Spacings: plates lie capm.11 - capm.3 apart (capm.11: a cap to unrelated
# met3), and the spines and the jumper lie capm.11 or more from any cap, which
# keeps every route of another net more than the wide-metal spacing
# (met4.5b, met3.3d: 0.4 um, not in rules.tcl) from a plate.
#
# Arguments (a dict, lengths in um): w l (one unit's capm box), units (units
# a capacitor: 4, the only count the pattern takes), x y (lower-left corner
# of the array's bounding box).  Returns a dict: pins (net -> boxes: each top
# net's spine and swap, each bottom net's met2 join and met3 buses, the
# dummies' met4), bbox, devices (one {mim top bot w l} a unit, the dummies
# on vss vss) and units (one {name top bot {x1 y1 x2 y2}} a unit, its capm
# box).

namespace eval nutcap {
    # Rows from the bottom, columns from the left: A = Cin_p, B = Cfb_p,
    # C = Cin_n, D = Cfb_n.
    variable cc_pattern {
        {A B C D}
        {B A D C}
        {D C B A}
        {C D A B}
    }
    variable cc_nets {
        A {top_p bot_in_p}
        B {top_p bot_fb_p}
        C {top_n bot_in_n}
        D {top_n bot_fb_n}
    }
}

proc nutcap::caparray {args} {
    variable cc_pattern
    variable cc_nets
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set p [dict merge {units 4 x 0 y 0} $args]
    foreach k {w l} {
        if {![dict exists $p $k]} { error "nutcap::caparray: missing argument '$k'" }
    }
    dict with p {}
    foreach {k v} [list w $w l $l x $x y $y] {
        if {![string is double -strict $v]} { error "nutcap::caparray: $k '$v' is not a length in um" }
        if {[catch {ongrid $v}]} { error "nutcap::caparray: $k = $v um is off the 5 nm grid (x.1b)" }
    }
    set wmin [expr {max([rule capm.1], [rule capm.model_min])}]
    if {$w < $wmin - 1e-9 || $l < $wmin - 1e-9} {
        error "nutcap::caparray: w = $w um, l = $l um: under the minimum $wmin um (capm.1 and the model's range)"
    }
    if {![string is integer -strict $units] || $units != 4} {
        error "nutcap::caparray: units = '$units': the 4 x 4 common-centroid pattern holds 4 units a capacitor (one in each row and column), no other count"
    }

    # ---- sizes, each from its rules ----
    set s3   [rule capm.3]
    set gap  [expr {[rule capm.11] - $s3}]
    set v2   [drawn via2]
    set v3   [drawn via3]
    # met2 runs via2.4a - via2.4 past a via2 in one direction; met3 covers
    # it by m3.4 - via2.4; met3 runs via3.5 - via3.4 past a via3 (drawn all
    # round here); met4 covers it by m4.3 - via3.4.
    set e2   [expr {[rule via2.4a] - [rule via2.4]}]
    set e23  [expr {[rule m3.4] - [rule via2.4]}]
    set e3   [expr {[rule via3.5] - [rule via3.4]}]
    set e4   [expr {[rule m4.3] - [rule via3.4]}]
    set tw   [gridup [expr {max([rule m4.1], $v3 + 2 * $e4)}]]
    set jw   [gridup [expr {max([rule m3.1], $v3 + 2 * $e3)}]]
    set bw   [gridup [expr {max([rule m3.1], $v2 + 2 * $e23)}]]
    set lw   [gridup [expr {max([rule m2.1], $v2)}]]
    set bpitch [expr {$bw + [rule m3.2]}]
    set lpitch [expr {$lw + [rule m2.2]}]
    # Bus order from the outside in, left and right; joins from the bottom.
    set lorder {bot_in_p bot_fb_p bot_fb_n bot_in_n}
    set rorder [lreverse $lorder]
    if {2 * $lw + [rule m2.2] > $gap + 1e-9} {
        error "nutcap::caparray: two met2 tracks do not fit the $gap um gap between rows"
    }

    # Every top pair shares its top net (a check of the pattern above).
    foreach row $cc_pattern {
        foreach {a b} $row {
            if {[lindex [dict get $cc_nets $a] 0] ne [lindex [dict get $cc_nets $b] 0]} {
                error "nutcap::caparray: pattern row '$row' splits a top-plate pair"
            }
        }
    }

    set drawn {}
    set pins {}
    set devices {}
    set units_out {}

    # ---- the units: grid columns and rows 0 to 5, the ring at 0 and 5 ----
    # The left buses and the gap to the ring first; the first unit drawn
    # gives the unit's sizes (nutcap::mimcap: the met3 plate runs capm.3
    # beyond the cap, with the tab on its left).
    set xb [expr {$x + $e2}]
    set xd [expr {$xb + 4 * $bw + 3 * [rule m3.2] + $gap}]
    set yj [expr {$y + $e23}]
    # The joins lie a plate gap under the dummy row: the top join's coupling
    # to vss, which the bottom join has not, falls with the distance.
    set yd [expr {$yj + 4 * $lw + 3 * [rule m2.2] + $gap}]
    set u [nutcap::mimcap w $w l $l x $xd y $yd]
    lassign [dict get $u bbox] ux1 uy1 ux2 uy2
    set uw [expr {$ux2 - $ux1}]
    set uh [expr {$uy2 - $uy1}]
    lassign [lindex [dict get $u pins bot] 0] - tx1 - tx2 -
    set tab [expr {$tx2 - $tx1}]
    lassign [lindex [dict get $u pins top] 0] - sx1 sy1 sx2 sy2
    # The strap relative to the unit's corner.
    set so [list [expr {$sx1 - $ux1}] [expr {$sy1 - $uy1}] [expr {$sx2 - $ux1}] [expr {$sy2 - $uy1}]]

    # The centre gap (between grid columns 2 and 3): from the right edge of
    # column 1's cap, capm.11, then the left spine, the jumper's column and
    # the right spine on met4, and capm.11 again to the left edge of column
    # 2's cap.  The spines lie a plate gap apart, the jumper in the middle.
    set dm [gridup [expr {max([rule m4.2], ($gap - $tw) / 2.0)}]]
    set X [list $xd]
    for {set i 1} {$i < 3} {incr i} { lappend X [expr {[lindex $X end] + $uw + $gap}] }
    set c1r [expr {[lindex $X 2] + $uw - $s3}]
    set xsl [expr {$c1r + [rule capm.11]}]
    set xsm [expr {$xsl + $tw + $dm}]
    set xsr [expr {$xsm + $tw + $dm}]
    lassign [span [mid $xsm $tw] $v3] jvx1 jvx2
    lassign [span [mid $xsm $tw] $jw] jx1 jx2
    if {$jx1 < $xsl - 1e-9 || $jx2 > $xsr + $tw + 1e-9} {
        error "nutcap::caparray: the jumper's met3 leaves the centre gap"
    }
    lappend X [expr {$xsr + $tw + [rule capm.11] - $tab - $s3}]
    for {set i 4} {$i < 6} {incr i} { lappend X [expr {[lindex $X end] + $uw + $gap}] }
    set Y [list $yd]
    for {set j 1} {$j < 6} {incr j} { lappend Y [expr {[lindex $Y end] + $uh + $gap}] }

    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set ux [lindex $X $i]; set uy [lindex $Y $j]
            if {$i > 0 || $j > 0} { set u [nutcap::mimcap w $w l $l x $ux y $uy] }
            lappend drawn {*}[dict get $u pins top] [list metal3 {*}[dict get $u bbox]]
            # The unit's own labels (top, bot) go: the array labels its nets.
            magic::box values {*}[lmap v [dict get $u bbox] {format %.3fum $v}]
            magic::erase labels
            set cap [list [expr {$ux + $tab + $s3}] [expr {$uy + $s3}] \
                         [expr {$ux + $uw - $s3}] [expr {$uy + $uh - $s3}]]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
                set name dummy; set top vss; set bot vss
            } else {
                set name [lindex $cc_pattern [expr {$j - 1}] [expr {$i - 1}]]
                lassign [dict get $cc_nets $name] top bot
            }
            lappend devices [list mim $top $bot $w $l]
            lappend units_out [list $name $top $bot $cap]
            set U($i,$j) [list $ux $uy $name $top $bot]
        }
    }

    # ---- bottom plates: via2 at each tab's foot or head, met2 stub, track, bus ----
    # Gap g (1 to 5) lies between grid rows g - 1 and g and holds two
    # tracks, a lower and an upper one.  A unit whose column and row add up
    # to an even number takes its via2 at the head of its tab and its track
    # in the gap above it, on the lower track; the others at the foot, in
    # the gap below, on the upper track (each track on the one nearer its
    # unit).  Each gap then holds the tracks of one column a side, which
    # never cross.
    set tracktop {}
    set xr [expr {[lindex $X 5] + $uw + $gap + 4 * $bw + 3 * [rule m3.2]}]
    set xend [expr {$xr + $e2}]
    for {set j 1} {$j <= 4} {incr j} {
        for {set i 1} {$i <= 4} {incr i} {
            lassign $U($i,$j) ux uy name top bot
            # Grid columns and rows 1 to 4: i + j has the parity of the
            # pattern's column + row (0 to 3).
            set up [expr {($i + $j) % 2 == 0}]
            set g [expr {$up ? $j + 1 : $j}]
            set cy1 [expr {[lindex $Y [expr {$g - 1}]] + $uh}]
            set t1 [mid $cy1 [expr {$gap - 2 * $lw - [rule m2.2]}]]
            set tr [expr {$up ? [list $t1 [expr {$t1 + $lw}]] \
                              : [list [expr {$t1 + $lpitch}] [expr {$t1 + $lpitch + $lw}]]}]
            lappend tracktop [lindex $tr 1]
            lassign [span [mid $ux $tab] $v2] vx1 vx2
            if {$up} {
                set vy2 [expr {$uy + $uh - $e23}]
                set vy1 [expr {$vy2 - $v2}]
            } else {
                set vy1 [expr {$uy + $e23}]
                set vy2 [expr {$vy1 + $v2}]
            }
            if {$vx2 + [rule capm.8] - [rule via2.4] > $ux + $tab + $s3 + 1e-9} {
                error "nutcap::caparray: the tab is too narrow for a via2 at capm.8 from the cap"
            }
            paint via2 $vx1 $vy1 $vx2 $vy2
            if {$up} {
                lappend drawn [paint metal2 $vx1 [expr {$vy1 - $e2}] $vx2 [lindex $tr 1]]
            } else {
                lappend drawn [paint metal2 $vx1 [lindex $tr 0] $vx2 [expr {$vy2 + $e2}]]
            }
            if {$i <= 2} {
                lappend drawn [paint metal2 $x [lindex $tr 0] $vx2 [lindex $tr 1]]
            } else {
                lappend drawn [paint metal2 $vx1 [lindex $tr 0] $xend [lindex $tr 1]]
            }
            lappend ends($bot) [list [expr {$i <= 2 ? "left" : "right"}] $tr]
        }
    }
    # Buses: k = 0 the outermost on each side; all span the same height.
    set byt [expr {[tcl::mathfunc::max {*}$tracktop] + $e23}]
    foreach net $lorder k {0 1 2 3} {
        set lx1 [expr {$xb + $k * $bpitch}]
        set rx2 [expr {$xr - [lsearch -exact $rorder $net] * $bpitch}]
        set bl_box [paint metal3 $lx1 $y [expr {$lx1 + $bw}] $byt]
        set br_box [paint metal3 [expr {$rx2 - $bw}] $y $rx2 $byt]
        lappend drawn $bl_box $br_box
        # The join under the array, outermost bus to outermost bus.
        set jy1 [expr {$yj + $k * $lpitch}]
        set jbox [paint metal2 $x $jy1 $xend [expr {$jy1 + $lw}]]
        lappend drawn $jbox
        set tracks [concat $ends($net) [list [list left [list $jy1 [expr {$jy1 + $lw}]]] \
                                              [list right [list $jy1 [expr {$jy1 + $lw}]]]]]
        foreach e $tracks {
            lassign $e side tr
            set bx1 [expr {$side eq "left" ? $lx1 : $rx2 - $bw}]
            lassign [span [mid $bx1 $bw] $v2] vx1 vx2
            lassign [span [mid [lindex $tr 0] $lw] $v2] vy1 vy2
            paint via2 $vx1 $vy1 $vx2 $vy2
        }
        dict lappend pins $net $jbox $bl_box $br_box
        label $net metal2 $x $jy1 [expr {$x + $lw}] [expr {$jy1 + $lw}]
    }

    # ---- top plates: pair bridges, stubs, the spines and their swap ----
    # Rows 0 and 1 have top_p on the left half and top_n on the right, rows
    # 2 and 3 the other way round (a check of the pattern).
    set side {}
    for {set j 1} {$j <= 4} {incr j} {
        lappend side [list [lindex $U(2,$j) 3] [lindex $U(3,$j) 3]]
    }
    if {[lsort -unique [lrange $side 0 1]] ne [list {top_p top_n}] || \
        [lsort -unique [lrange $side 2 3]] ne [list {top_n top_p}]} {
        error "nutcap::caparray: the pattern does not put top_p's pairs in the lower-left and upper-right quarters"
    }
    for {set j 1} {$j <= 4} {incr j} {
        set uy [lindex $Y $j]
        lassign [span [mid $uy $uh] $tw] y1 y2
        # Pair bridges: columns 0-1 and 2-3.
        foreach {i k} {1 2 3 4} {
            set sl [_cc_strap $so [lindex $X $i] $uy]
            set sr [_cc_strap $so [lindex $X $k] $uy]
            lappend drawn [paint metal4 [lindex $sl 2] $y1 [lindex $sr 0] $y2]
        }
        # Stubs from the units beside the centre gap to the spines.
        set sl [_cc_strap $so [lindex $X 2] $uy]
        set sr [_cc_strap $so [lindex $X 3] $uy]
        lappend drawn [paint metal4 [lindex $sl 2] $y1 [expr {$xsl + $tw}] $y2]
        lappend drawn [paint metal4 $xsr $y1 [lindex $sr 0] $y2]
    }
    # The swap, centred in the gap between rows 1 and 2 (grid rows 2 and
    # 3): top_p jogs from the left spine to the right one on met4; top_n
    # jogs from the right spine to the middle column below it, passes under
    # top_p's jog on met3 and jogs on to the left spine above it.
    # The spines start level with the top of the bottom dummy row, as they
    # end at the top of the top one: each faces the whole height of row 0's
    # units beside the centre gap (Cfb_p's on the left, Cin_n's on the
    # right), as it does the units of the rows above.
    set ys [expr {[lindex $Y 1] - $gap}]
    set ytop [expr {[lindex $Y 5] + $uh}]
    set yc [mid [expr {[lindex $Y 2] + $uh}] $gap]
    set dj [expr {$tw + [rule m4.2]}]
    lassign [span $yc $tw] pa1 pa2
    lassign [span [expr {$yc - $dj}] $tw] na1 na2
    lassign [span [expr {$yc + $dj}] $tw] nb1 nb2
    set pbox {}; set nbox {}
    lappend pbox [paint metal4 $xsl $ys [expr {$xsl + $tw}] $pa2]
    lappend pbox [paint metal4 $xsl $pa1 [expr {$xsr + $tw}] $pa2]
    lappend pbox [paint metal4 $xsr $pa1 [expr {$xsr + $tw}] $ytop]
    lappend nbox [paint metal4 $xsr $ys [expr {$xsr + $tw}] $na2]
    lappend nbox [paint metal4 $xsm $na1 [expr {$xsr + $tw}] $na2]
    lappend nbox [paint metal4 $xsl $nb1 [expr {$xsm + $tw}] $nb2]
    lappend nbox [paint metal4 $xsl $nb1 [expr {$xsl + $tw}] $ytop]
    set vys {}
    foreach yv [list [mid $na1 $tw] [mid $nb1 $tw]] {
        lassign [span $yv $v3] vy1 vy2
        paint via3 $jvx1 $vy1 $jvx2 $vy2
        lappend vys $vy1 $vy2
    }
    lappend nbox [paint metal3 $jx1 [expr {[lindex $vys 0] - $e3}] $jx2 [expr {[lindex $vys 3] + $e3}]]
    lappend drawn {*}$pbox {*}$nbox
    dict set pins top_p $pbox
    dict set pins top_n $nbox
    label top_p metal4 $xsr [expr {$ytop - $tw}] [expr {$xsr + $tw}] $ytop
    label top_n metal4 $xsl [expr {$ytop - $tw}] [expr {$xsl + $tw}] $ytop

    # ---- dummies: both plates on vss, joined around the ring on met4 ----
    set ring {}
    for {set i 0} {$i < 6} {incr i} { lappend ring [list $i 0] }
    for {set j 1} {$j < 6} {incr j} { lappend ring [list 5 $j] }
    for {set i 4} {$i >= 0} {incr i -1} { lappend ring [list $i 5] }
    for {set j 4} {$j >= 1} {incr j -1} { lappend ring [list 0 $j] }
    set chain [concat $ring [list [list 0 0]]]
    foreach d $ring {
        lassign $d i j
        lassign $U($i,$j) ux uy
        set st [_cc_strap $so $ux $uy]
        set ym [mid $uy $uh]
        # via3 on the tab at the unit's middle height, capm.5 from the cap.
        lassign [span [mid $ux $tab] $v3] vx1 vx2
        lassign [span $ym $v3] vy1 vy2
        if {$vx2 + [rule capm.5] - [rule via3.4] > $ux + $tab + $s3 + 1e-9 || $vx1 - $e3 < $ux - 1e-9} {
            error "nutcap::caparray: the tab is too narrow for a via3 at capm.5 from the cap"
        }
        paint via3 $vx1 $vy1 $vx2 $vy2
        lassign [span $ym $tw] y1 y2
        lappend drawn [paint metal4 [expr {$vx1 - $e4}] $y1 [expr {[lindex $st 0] + $tw}] $y2]
        dict lappend pins vss [list metal4 {*}$st]
    }
    # Bridges between ring neighbours; none across the centre gap at the
    # top, where the spines leave.
    for {set n 0} {$n < [llength $ring]} {incr n} {
        lassign [lindex $chain $n] i j
        lassign [lindex $chain [expr {$n + 1}]] k m
        if {$j == 5 && $m == 5 && [lsort -integer [list $i $k]] eq {2 3}} { continue }
        lassign $U($i,$j) ux uy
        lassign $U($k,$m) kx ky
        set sa [_cc_strap $so $ux $uy]
        set sb [_cc_strap $so $kx $ky]
        if {$j == $m} {
            lassign [span [mid $uy $uh] $tw] y1 y2
            set xa [expr {min([lindex $sa 2], [lindex $sb 2])}]
            set xz [expr {max([lindex $sa 0], [lindex $sb 0])}]
            lappend drawn [paint metal4 $xa $y1 $xz $y2]
        } else {
            lassign [span [mid [lindex $sa 0] [expr {[lindex $sa 2] - [lindex $sa 0]}]] $tw] x1 x2
            set ya [expr {min([lindex $sa 3], [lindex $sb 3])}]
            set yz [expr {max([lindex $sa 1], [lindex $sb 1])}]
            lappend drawn [paint metal4 $x1 $ya $x2 $yz]
        }
    }
    lassign $U(0,0) ux uy
    label vss metal4 {*}[_cc_strap $so $ux $uy]

    return [dict create pins $pins bbox [bbox_of $drawn] devices $devices units $units_out]
}

# The met4 strap of a unit whose plate starts at (UX, UY), from the strap's
# offsets SO in the first unit drawn.
proc nutcap::_cc_strap {so ux uy} {
    lassign $so a b c d
    return [list [expr {$ux + $a}] [expr {$uy + $b}] [expr {$ux + $c}] [expr {$uy + $d}]]
}
