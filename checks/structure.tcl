# structure: the layout structure check.  Rings and dummies that LVS cannot
# see: signoff's LVS drops a device whose source and drain are one net (a
# tgate's half-size dummy) and takes a guard ring's tap as a wire, so a ring
# deleted or opened, or a dummy left out, passes it (Nutcap architecture,
# section 3, the layout structure check; design review R11).
#
# Usage, from the project's root (make check-structure):
#     tclsh checks/structure.tcl CELL ...
# reads build/layout/CELL.mag (make layout) and checks/intent/CELL.tcl for
# each CELL; prints one line a finding, `CELL: WORDS ...`, then `ok CELL` for
# a cell that holds its intent, and a last line `structure: N of M cells hold
# their intent`.  Exit 0 only when every cell holds its intent; 1 otherwise,
# and on a missing or garbled file; 2 on a wrong command line.
#
# Plain tclsh, not Magic: the check needs the geometry and the connectivity
# of a flat cell, and both are in the .mag text (rectangles of Magic's tile
# types in internal units, labels).  Reading it costs milliseconds where a
# Magic run costs about 0.5 s, and the test suite runs once for each planted
# mistake (make mutants).  The connectivity follows the "contact" and
# "connect" sections of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech for
# the tile types in the table `layers` below; a .mag holding any other tile
# type, a subcell (`use`) or a line the reader does not know is refused: the
# check fails rather than read a cell it does not understand.  On tgate_s2
# the 12 devices read here, each with its gate, source and drain nets, are
# the 12 that Magic 8.3.629's `ext2spice lvs` writes from the same .mag.
#
# ---- The intent file, checks/intent/CELL.tcl ----
# Written by hand beside the schematic, never by a layout script.  Plain
# commands, one a line (a braced list may run over lines), # comments:
#
#   ring NAME TYPE NET DEVICES ?INNER?
#       a closed tap ring: TYPE p (p tap on the substrate) or n (n tap in
#       nwell); NET the net its met1 carries (its label, or what it connects
#       to); DEVICES {DTYPE NET COUNT ...} the exact devices whose innermost
#       ring it is; INNER the names of the intent's rings drawn inside it
#       (default none).
#   dummies NAME DTYPE NET1 NET2 COUNT
#       COUNT dummy devices: for a fet (DTYPE n or p) gate on NET1, source and
#       drain both on NET2; for a MIM unit (DTYPE mim) top plate (capm, met4)
#       on NET1 and bottom plate (met3) on NET2.
#   unringed DEVICES
#       the devices that lie inside no ring (default none).
#
# A device is known by its type and its key net, the way the geometry can
# tell it without a schematic: DTYPE n or p (a 5 V or 1.8 V nfet or pfet, one
# device a connected gate tile, i.e. one finger) and its gate net, or DTYPE
# mim (one connected capm tile, i.e. one cap_mim_m3_1 unit) and its top plate
# net.  Every device of the layout must stand in one ring's DEVICES or in
# `unringed`, with the exact count.
#
# ---- What is a ring ----
# guardring.tcl's geometry: a frame of tap (p tap: psd or mvpsd, n tap: nsd
# or mvnsd, and their contacts) that closes on all four sides, with li1 and met1 closing over the
# tap itself (each of them, clipped to the tap, still surrounds the inside).
# A ring whose tap, li1 or met1 has a gap is open: it is no ring around
# anything.  A device's innermost ring is the smallest closed ring around
# it.  Each intent ring is matched one to one to a drawn ring that has
# inside it nothing but its own devices and its inner rings' devices, and
# every kind of these (type and key net) that the layout holds; among such
# rings the closed one whose innermost devices are just its own, of the
# right type and net, the smallest, is taken.  So an outer ring around the
# whole cell cannot stand in for a deleted inner ring.
#
# ---- Findings (each line `CELL: ` and then) ----
#   MISSING ring NAME            no drawn ring can be NAME (and only this)
#   OPEN ring NAME: ...          NAME is drawn with a gap in tap, li1 or met1
#   TYPE ring NAME: ...          drawn as the other tap type, or off the nwell
#   NET ring NAME: ...           its net is not NET
#   NOT INNERMOST ring NAME: ... some of its devices sit in a smaller ring
#   COUNT ring NAME: ...         not the intent's count of a device inside it
#   EXTRA DEVICES ring NAME: ... devices whose innermost ring it is, not listed
#   NESTING ring NAME: ...       an inner ring of the intent not inside it
#   EXTRA ring ...               a drawn ring that no intent line matches
#   UNRINGED ...                 devices in no ring, against `unringed`
#   DUMMIES NAME: ...            not the intent's count of dummies
#   NO LAYOUT, NO INTENT, INTENT line N: ..., LAYOUT ... (a .mag it cannot
#   read), ERROR (a fault of the check): the check could not run on the cell.
# A deleted dummy shows twice: its ring's COUNT and its group's DUMMIES.

namespace eval structure {
    # Tile type -> connectivity classes (sky130A.tech, "connect"): two tiles
    # of one class that touch along an edge or overlap are one net.  A
    # contact is in the classes of both planes it joins.  Taps join their
    # well (nwell with the n tap).  Fets are in the poly class: their tile is
    # the gate.
    variable layers {
        nwell          {nwell}
        pwell          {pwell}
        nmos {poly} nnmos {poly} mvnmos {poly} mvnnmos {poly} nmoslvt {poly}
        pmos {poly} mvpmos {poly} pmoslvt {poly} pmosmvt {poly} pmoshvt {poly}
        ndiff          {nact}
        mvndiff        {nact}
        ndiffc         {nact li}
        mvndiffc       {nact li}
        nsubdiff       {nact nwell}
        mvnsubdiff     {nact nwell}
        nsubdiffcont   {nact nwell li}
        mvnsubdiffcont {nact nwell li}
        pdiff          {pact}
        mvpdiff        {pact}
        pdiffc         {pact li}
        mvpdiffc       {pact li}
        psubdiff       {pact pwell}
        mvpsubdiff     {pact pwell}
        psubdiffcont   {pact pwell li}
        mvpsubdiffcont {pact pwell li}
        poly           {poly}
        polycont       {poly li}
        locali         {li}
        viali          {li m1}
        metal1         {m1}
        via1           {m1 m2}
        metal2         {m2}
        via2           {m2 m3}
        metal3         {m3}
        via3           {m3 m4}
        mimcap         {cap1}
        mimcapcontact  {cap1 m4}
        metal4         {m4}
        via4           {m4 m5}
        metal5         {m5}
    }
    # Fet tiles by polarity; the diffusion class of their source and drain.
    variable fets {
        nmos n nnmos n mvnmos n mvnnmos n nmoslvt n
        pmos p mvpmos p pmoslvt p pmosmvt p pmoshvt p
    }
    # Tap tiles by ring type.
    variable taps {
        psubdiff p mvpsubdiff p psubdiffcont p mvpsubdiffcont p
        nsubdiff n mvnsubdiff n nsubdiffcont n mvnsubdiffcont n
    }
    # Magic's bookkeeping layers, not geometry.
    variable ignored {checkpaint}
}

# ---- reading the .mag ----

# Read a flat .mag: returns a dict with unit (um per internal unit), rects
# (list of {type x1 y1 x2 y2}) and labels (list of {layer x1 y1 x2 y2 text}).
# Any line it does not know fails, with its line number.
proc structure::readmag {file} {
    variable layers
    variable ignored
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    if {[string trim [lindex $lines 0]] ne "magic"} { error "line 1: not a Magic .mag file" }
    # sky130A: lambda 0.01 um; `magscale N D` puts the coordinates in
    # lambda N/D (magscale 1 2: 5 nm a unit).
    set unit 0.01
    set section ""
    set rects {}
    set labels {}
    set ended 0
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || $n == 1} continue
        if {$ended} { error "line $n: text after << end >>" }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} { set ended 1; continue }
            if {$section ni {labels properties} && $section ni $ignored && ![dict exists $layers $section]} {
                error "line $n: tile type '$section' is not in the check's table of layers"
            }
            continue
        }
        set w [lindex [split $line] 0]
        switch -- $w {
            tech {
                if {[lindex $line 1] ne "sky130A"} { error "line $n: technology '[lindex $line 1]', not sky130A" }
            }
            magscale {
                lassign [lrange $line 1 2] a b
                if {![string is integer -strict $a] || ![string is integer -strict $b] || $a <= 0 || $b <= 0} {
                    error "line $n: garbled magscale"
                }
                set unit [expr {0.01 * $a / $b}]
            }
            timestamp - port - string {}
            rect {
                if {$section eq "" || $section in {labels properties}} { error "line $n: rect outside a layer" }
                set c [lrange [split $line] 1 end]
                if {[llength $c] != 4} { error "line $n: a rect needs 4 coordinates" }
                foreach v $c {
                    if {![string is integer -strict $v]} { error "line $n: coordinate '$v' is not an integer" }
                }
                lassign $c x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} { error "line $n: empty rect" }
                if {$section ni $ignored} { lappend rects [list $section {*}$c] }
            }
            rlabel - flabel {
                # rlabel LAYER [s] x1 y1 x2 y2 pos TEXT
                # flabel LAYER [s] x1 y1 x2 y2 pos font size rot ox oy TEXT
                set t [split $line]
                set i 2
                if {[lindex $t $i] eq "s"} { incr i }
                set c [lrange $t $i [expr {$i + 3}]]
                foreach v $c {
                    if {![string is integer -strict $v]} { error "line $n: label coordinate '$v' is not an integer" }
                }
                set skip [expr {$w eq "rlabel" ? 5 : 10}]
                set text [join [lrange $t [expr {$i + $skip}] end]]
                if {$text eq ""} { error "line $n: label without text" }
                lappend labels [list [lindex $t 1] {*}$c $text]
            }
            use - transform - box - array {
                error "line $n: a subcell ('$w'): the check reads flat cells only"
            }
            default { error "line $n: unknown line '$w'" }
        }
    }
    if {!$ended} { error "no << end >> line: the file is cut short" }
    return [dict create unit $unit rects $rects labels $labels]
}

# ---- union-find and touching ----

proc structure::find {arr i} {
    upvar 1 $arr p
    while {$p($i) != $i} { set p($i) [set i $p($p($i))] }
    return $i
}
proc structure::union {arr a b} {
    upvar 1 $arr p
    set a [find p $a]; set b [find p $b]
    if {$a != $b} { set p($a) $b }
}

# Join every two boxes of IDS (indices into BOXES) that touch along an edge
# of non-zero length or overlap (corners alone do not join; Magic's rule).
# Boxes are met only within the buckets of a 1 um grid that they reach.
proc structure::join_touching {arr ids boxes} {
    upvar 1 $arr p
    set s 200
    set bucket {}
    foreach i $ids {
        lassign [lindex $boxes $i] - x1 y1 x2 y2
        for {set bx [expr {$x1 / $s}]} {$bx <= $x2 / $s} {incr bx} {
            for {set by [expr {$y1 / $s}]} {$by <= $y2 / $s} {incr by} {
                dict lappend bucket "$bx,$by" [list $i $x1 $y1 $x2 $y2]
            }
        }
    }
    dict for {k list} $bucket {
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] a ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] b bx1 by1 bx2 by2
                set ix [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                set iy [expr {min($ay2, $by2) - max($ay1, $by1)}]
                if {$ix >= 0 && $iy >= 0 && ($ix > 0 || $iy > 0)} {
                    set ra $a; while {$p($ra) != $ra} { set ra $p($ra) }
                    set rb $b; while {$p($rb) != $rb} { set rb $p($rb) }
                    if {$ra != $rb} { set p($ra) $rb }
                }
            }
        }
    }
}

proc structure::touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    set ix [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set iy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$ix >= 0 && $iy >= 0 && ($ix > 0 || $iy > 0)}
}
proc structure::overlap {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}
}

# ---- holes: what a set of boxes closes around ----

# A grid of the boxes' coordinates with one empty cell of margin: each cell is
# wall (under a box) or not; the cells reached from the margin without
# crossing a wall are outside, the rest of the empty cells are holes.
proc structure::holes {boxes} {
    set xs {}; set ys {}
    foreach b $boxes {
        lassign $b - x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set wall [lrepeat [expr {$nx * $ny}] 0]
    foreach b $boxes {
        lassign $b - x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} { lset wall [expr {$i + $j * $nx}] 1 }
        }
    }
    # Flood the outside from the margin's corner cell.
    set out [lrepeat [expr {$nx * $ny}] 0]
    lset out 0 1
    set todo {0}
    while {[llength $todo]} {
        set c [lindex $todo end]
        set todo [lrange $todo 0 end-1]
        set i [expr {$c % $nx}]; set j [expr {$c / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]; set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            set k [expr {$a + $b * $nx}]
            if {[lindex $wall $k] || [lindex $out $k]} continue
            lset out $k 1
            lappend todo $k
        }
    }
    set hole {}
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {![lindex $wall $k] && ![lindex $out $k]} { lappend hole $k }
    }
    return [dict create xs $xs ys $ys nx $nx wall $wall out $out hole $hole]
}

# 1 when the point (x, y) lies in a hole of grid G.
proc structure::inhole {g x y} {
    set xs [dict get $g xs]; set ys [dict get $g ys]
    if {$x <= [lindex $xs 0] || $x >= [lindex $xs end] || $y <= [lindex $ys 0] || $y >= [lindex $ys end]} {
        return 0
    }
    set i [lsearch -bisect -real $xs $x]
    set j [lsearch -bisect -real $ys $y]
    set k [expr {$i + $j * [dict get $g nx]}]
    expr {![lindex [dict get $g wall] $k] && ![lindex [dict get $g out] $k]}
}

# Centres of the hole cells of grid G.
proc structure::holepoints {g} {
    set xs [dict get $g xs]; set ys [dict get $g ys]; set nx [dict get $g nx]
    lmap k [dict get $g hole] {
        set i [expr {$k % $nx}]; set j [expr {$k / $nx}]
        list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] \
             [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
    }
}

# ---- the layout: nets, devices, rings ----

proc structure::layout {mag} {
    variable layers
    variable fets
    variable taps
    set rects [dict get $mag rects]
    set n [llength $rects]
    # Nets: join touching tiles class by class.
    set byclass {}
    for {set i 0} {$i < $n} {incr i} {
        foreach c [dict get $layers [lindex $rects $i 0]] { dict lappend byclass $c $i }
        set p($i) $i
    }
    dict for {c ids} $byclass { join_touching p $ids $rects }
    # Net names from the labels: a label names the net of every tile of its
    # layer's plane under it (that it overlaps; a label of no area: that
    # holds its point or line).  A label on no tile names nothing.
    set names {}
    foreach l [dict get $mag labels] {
        lassign $l lay x1 y1 x2 y2 text
        if {![dict exists $layers $lay]} continue
        set cls [lindex [dict get $layers $lay] 0]
        set area [expr {$x2 > $x1 && $y2 > $y1}]
        foreach i [getdef $byclass $cls {}] {
            lassign [lindex $rects $i] - ax1 ay1 ax2 ay2
            if {$area ? ($ax1 < $x2 && $x1 < $ax2 && $ay1 < $y2 && $y1 < $ay2)
                      : ($ax1 <= $x1 && $x2 <= $ax2 && $ay1 <= $y1 && $y2 <= $ay2)} {
                set r [find p $i]
                if {$text ni [getdef $names $r {}]} { dict lappend names $r $text }
            }
        }
    }
    # A net's name: its label, labels joined by + where nets are shorted,
    # (no label) where it has none.
    set netname [list apply {{names r} {
        if {![dict exists $names $r]} { return "(no label)" }
        join [lsort [dict get $names $r]] +
    }} $names]

    # Devices: each connected gate tile of one fet type, each connected capm.
    set devices {}
    set devtypes {}
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $rects $i 0]
        if {[dict exists $fets $t] || $t in {mimcap mimcapcontact}} {
            dict lappend devtypes [expr {[dict exists $fets $t] ? $t : "mimcap"}] $i
        }
    }
    dict for {t ids} $devtypes {
        foreach i $ids { set q($i) $i }
        join_touching q $ids $rects
        set groups {}
        foreach i $ids { dict lappend groups [find q $i] $i }
        dict for {root members} $groups {
            set bb [bbox [lmap i $members {lindex $rects $i}]]
            lassign $bb x1 y1 x2 y2
            set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            if {$t eq "mimcap"} {
                set top [{*}$netname [find p [lindex $members 0]]]
                # Bottom plate: the met3 under the capm.
                set bot {}
                foreach j [getdef $byclass m3 {}] {
                    lassign [lindex $rects $j] - a1 b1 a2 b2
                    if {$a1 >= $x2 || $a2 <= $x1 || $b1 >= $y2 || $b2 <= $y1} continue
                    foreach i $members {
                        if {[overlap [lindex $rects $i] [lindex $rects $j]]} {
                            set b [{*}$netname [find p $j]]
                            if {$b ni $bot} { lappend bot $b }
                        }
                    }
                }
                lappend devices [dict create type mim key $top terms [lsort $bot] centre $centre bbox $bb]
            } else {
                set pol [dict get $fets $t]
                set gate [{*}$netname [find p [lindex $members 0]]]
                set sd {}
                foreach j [getdef $byclass [expr {$pol eq "n" ? "nact" : "pact"}] {}] {
                    lassign [lindex $rects $j] - a1 b1 a2 b2
                    if {$a1 > $x2 || $a2 < $x1 || $b1 > $y2 || $b2 < $y1} continue
                    foreach i $members {
                        if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                            set s [{*}$netname [find p $j]]
                            if {$s ni $sd} { lappend sd $s }
                        }
                    }
                }
                lappend devices [dict create type $pol key $gate terms [lsort $sd] centre $centre bbox $bb]
            }
        }
    }

    # Rings: each connected set of tap tiles of one type.
    set rings {}
    foreach type {p n} {
        set ids {}
        for {set i 0} {$i < $n} {incr i} {
            set t [lindex $rects $i 0]
            if {[dict exists $taps $t] && [dict get $taps $t] eq $type} { lappend ids $i; set tr($i) $i }
        }
        join_touching tr $ids $rects
        set groups {}
        foreach i $ids { dict lappend groups [find tr $i] $i }
        dict for {root members} $groups {
            set tap [lmap i $members {lindex $rects $i}]
            lappend rings [ring $type $tap $rects $byclass [{*}$netname [find p [lindex $members 0]]]]
        }
    }
    # Each device's innermost ring: the smallest closed ring around it.
    set k 0
    foreach d $devices {
        set best -1
        set i 0
        foreach g $rings {
            if {[dict get $g closed] && [around $g [dict get $d centre]]} {
                if {$best < 0 || [dict get $g area] < [dict get [lindex $rings $best] area]} { set best $i }
            }
            incr i
        }
        lset devices $k [dict set d innermost $best]
        incr k
    }
    return [dict create unit [dict get $mag unit] devices $devices rings $rings]
}

# dict getdef of Tcl 8.7, for Tcl 8.6.
proc structure::getdef {d args} {
    set def [lindex $args end]
    set keys [lrange $args 0 end-1]
    if {[dict exists $d {*}$keys]} { return [dict get $d {*}$keys] }
    return $def
}

proc structure::bbox {boxes} {
    lassign [lindex $boxes 0] - x1 y1 x2 y2
    foreach b $boxes {
        lassign $b - a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]; set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]; set y2 [expr {max($y2, $b2)}]
    }
    list $x1 $y1 $x2 $y2
}

# One drawn ring from its tap tiles TAP: closed on tap, li1 and met1?  Its
# kind: p (a p tap off any nwell), n (an n tap all in nwell), or what it is.
proc structure::ring {type tap rects byclass net} {
    set g [holes $tap]
    set bb [bbox $tap]
    lassign $bb x1 y1 x2 y2
    set open {}
    if {![llength [dict get $g hole]]} { lappend open tap }
    # li1 and met1, each clipped to the tap: they must close over the tap
    # around every point of its inside.
    set pts [holepoints $g]
    # A tile all within the hole's outline meets no tap, where no tap lies
    # in that outline (a rectangular ring): skip it.
    set hx1 $x2; set hy1 $y2; set hx2 $x1; set hy2 $y1
    set xs [dict get $g xs]; set ys [dict get $g ys]; set nx [dict get $g nx]
    foreach k [dict get $g hole] {
        set i [expr {$k % $nx}]; set j [expr {$k / $nx}]
        set hx1 [expr {min($hx1, [lindex $xs $i])}]; set hy1 [expr {min($hy1, [lindex $ys $j])}]
        set hx2 [expr {max($hx2, [lindex $xs $i+1])}]; set hy2 [expr {max($hy2, [lindex $ys $j+1])}]
    }
    foreach t $tap {
        lassign $t - c1 d1 c2 d2
        if {$c1 < $hx2 && $c2 > $hx1 && $d1 < $hy2 && $d2 > $hy1} { set hx1 $x2; set hx2 $x1; break }
    }
    foreach cls {li m1} name {li1 met1} {
        set pieces {}
        foreach j [getdef $byclass $cls {}] {
            lassign [lindex $rects $j] - a1 b1 a2 b2
            if {$a1 >= $x2 || $a2 <= $x1 || $b1 >= $y2 || $b2 <= $y1} continue
            if {$a1 >= $hx1 && $a2 <= $hx2 && $b1 >= $hy1 && $b2 <= $hy2} continue
            foreach t $tap {
                lassign $t - c1 d1 c2 d2
                set e1 [expr {max($a1, $c1)}]; set f1 [expr {max($b1, $d1)}]
                set e2 [expr {min($a2, $c2)}]; set f2 [expr {min($b2, $d2)}]
                if {$e1 < $e2 && $f1 < $f2} { lappend pieces [list $name $e1 $f1 $e2 $f2] }
            }
        }
        if {![llength $pieces] || ![llength $pts]} { lappend open $name; continue }
        set h [holes $pieces]
        foreach pt $pts {
            if {![inhole $h {*}$pt]} { lappend open $name; break }
        }
    }
    # Type: an n tap must lie all in nwell, a p tap nowhere in it.
    set wells [lmap j [getdef $byclass nwell {}] {
        set b [lindex $rects $j]
        if {[lindex $b 0] ne "nwell"} continue
        set b
    }]
    set in 0; set all 0
    foreach t $tap {
        lassign $t - c1 d1 c2 d2
        incr all [expr {($c2 - $c1) * ($d2 - $d1)}]
        foreach w $wells {
            lassign $w - a1 b1 a2 b2
            set e [expr {min($a2, $c2) - max($a1, $c1)}]
            set f [expr {min($b2, $d2) - max($b1, $d1)}]
            if {$e > 0 && $f > 0} { incr in [expr {$e * $f}] }
        }
    }
    if {$type eq "n"} {
        set kind [expr {$in >= $all ? "n" : "n tap not all in nwell"}]
    } else {
        set kind [expr {$in == 0 ? "p" : "p tap in nwell"}]
    }
    return [dict create type $type kind $kind net $net bbox $bb grid $g \
                closed [expr {![llength $open]}] open $open \
                area [expr {double($x2 - $x1) * ($y2 - $y1)}]]
}

# 1 when point PT lies inside ring G: in its tap's hole where the tap
# closes; within its outline where the tap itself is open.
proc structure::around {g pt} {
    if {"tap" ni [dict get $g open]} { return [inhole [dict get $g grid] {*}$pt] }
    lassign [dict get $g bbox] x1 y1 x2 y2
    lassign $pt x y
    expr {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2}
}

# ---- the intent ----

# Parse checks/intent/CELL.tcl: plain commands, never evaluated.  Returns a
# dict: rings (name -> dict type net devices inner line), order, dummies
# (name -> dict type net1 net2 count), unringed (device dict).
proc structure::intent {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set rings {}; set order {}; set dummies {}; set unringed {}; set seen_unringed 0
    set cmd ""; set start 0; set n 0
    foreach line [split $text \n] {
        incr n
        if {$cmd eq ""} {
            if {[regexp {^\s*(#|$)} $line]} continue
            set start $n
        }
        append cmd $line \n
        if {![info complete $cmd]} continue
        if {[catch {llength $cmd} len]} { error "line $start: not a list of words" }
        set w [lindex $cmd 0]
        set args [lrange $cmd 1 end]
        set cmd ""
        switch -- $w {
            ring {
                if {[llength $args] ni {4 5}} { error "line $start: ring NAME TYPE NET DEVICES ?INNER? takes 4 or 5 words, not [llength $args]" }
                lassign $args name type net devs inner
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "line $start: ring name '$name' is not a name" }
                if {[dict exists $rings $name]} { error "line $start: ring $name twice" }
                if {$type ni {p n}} { error "line $start: ring $name: type '$type' is not p or n" }
                if {$net eq ""} { error "line $start: ring $name: no net" }
                set d [devicelist $devs "line $start: ring $name"]
                if {[catch {llength $inner}]} { error "line $start: ring $name: inner rings '$inner' is not a list" }
                dict set rings $name [dict create type $type net $net devices $d inner $inner line $start]
                lappend order $name
            }
            dummies {
                if {[llength $args] != 5} { error "line $start: dummies NAME DTYPE NET1 NET2 COUNT takes 5 words, not [llength $args]" }
                lassign $args name type n1 n2 count
                if {[dict exists $dummies $name]} { error "line $start: dummies $name twice" }
                if {$type ni {n p mim}} { error "line $start: dummies $name: device type '$type' is not n, p or mim" }
                if {![string is integer -strict $count] || $count < 1} { error "line $start: dummies $name: count '$count' is not a count of 1 or more" }
                if {$n1 eq "" || $n2 eq ""} { error "line $start: dummies $name: empty net" }
                dict set dummies $name [dict create type $type net1 $n1 net2 $n2 count $count]
            }
            unringed {
                if {[llength $args] != 1} { error "line $start: unringed DEVICES takes 1 word, not [llength $args]" }
                if {$seen_unringed} { error "line $start: unringed twice" }
                set seen_unringed 1
                set unringed [devicelist [lindex $args 0] "line $start: unringed"]
            }
            default { error "line $start: unknown command '$w' (ring, dummies, unringed)" }
        }
    }
    if {$cmd ne ""} { error "line $start: command not closed (a brace or quote left open)" }
    if {![llength $order] && !$seen_unringed} { error "declares no ring and no unringed devices" }
    # Inner rings: named, once, no ring inside itself.
    foreach name $order {
        set r [dict get $rings $name]
        foreach i [dict get $r inner] {
            if {![dict exists $rings $i]} { error "line [dict get $r line]: ring $name: inner ring '$i' is not declared" }
            if {$i eq $name} { error "line [dict get $r line]: ring $name inside itself" }
        }
        if {![dict size [dict get $r devices]] && ![llength [dict get $r inner]]} {
            error "line [dict get $r line]: ring $name names no devices and no inner rings"
        }
    }
    foreach name $order {
        if {[catch {expected $rings $name {}} e]} { error "line [dict get $rings $name line]: $e" }
    }
    return [dict create rings $rings order $order dummies $dummies unringed $unringed]
}

# {DTYPE NET COUNT ...} -> dict "DTYPE NET" -> COUNT.
proc structure::devicelist {devs where} {
    if {[catch {llength $devs} len] || $len % 3} {
        error "$where: devices '$devs' is not a list of DTYPE NET COUNT"
    }
    set d {}
    foreach {t net count} $devs {
        if {$t ni {n p mim}} { error "$where: device type '$t' is not n, p or mim" }
        if {![string is integer -strict $count] || $count < 1} { error "$where: count '$count' of $t $net is not a count of 1 or more" }
        if {[dict exists $d [list $t $net]]} { error "$where: $t $net twice" }
        dict set d [list $t $net] $count
    }
    return $d
}

# The device keys a ring of the intent holds, its inner rings' included.
proc structure::expected {rings name path} {
    if {$name in $path} { error "ring $name lies inside itself through [join $path {, }]" }
    set keys [dict keys [dict get $rings $name devices]]
    foreach i [dict get $rings $name inner] {
        foreach k [expected $rings $i [concat $path $name]] {
            if {$k ni $keys} { lappend keys $k }
        }
    }
    return $keys
}

proc structure::desc {key} {
    lassign $key t net
    return [expr {$t eq "mim" ? "mim with top on $net" : "$t on $net"}]
}

# ---- the check of one cell ----

# Returns the list of findings of CELL (empty: it holds its intent).
proc structure::check {cell} {
    set magfile build/layout/$cell.mag
    set intfile checks/intent/$cell.tcl
    set out {}
    if {![file exists $intfile]} { lappend out "NO INTENT: $intfile does not exist (written by hand beside the schematic)" }
    if {![file exists $magfile]} { lappend out "NO LAYOUT: $magfile does not exist (make layout)" }
    if {[llength $out]} { return $out }
    if {[catch {intent $intfile} want]} { return [list "INTENT $want ($intfile)"] }
    if {[catch {readmag $magfile} mag]} { return [list "LAYOUT $mag ($magfile)"] }
    set lay [layout $mag]
    set u [dict get $lay unit]
    set devices [dict get $lay devices]
    set rings [dict get $lay rings]
    set irings [dict get $want rings]

    # Which devices each drawn ring has around it, by key.
    set aroundkeys {}
    foreach g $rings {
        set ks {}
        foreach d $devices {
            if {[around $g [dict get $d centre]]} {
                set k [list [dict get $d type] [dict get $d key]]
                if {$k ni $ks} { lappend ks $k }
            }
        }
        lappend aroundkeys $ks
    }
    set present {}
    foreach d $devices {
        set k [list [dict get $d type] [dict get $d key]]
        if {$k ni $present} { lappend present $k }
    }
    # Match each intent ring to one drawn ring, one to one.  A drawn ring can
    # be intent ring NAME when what it has around it is all of NAME's (its
    # own devices and its inner rings'), and it has every kind of them that
    # the layout holds.
    set match {}
    set taken {}
    foreach name [dict get $want order] {
        set r [dict get $irings $name]
        set exp [expected $irings $name {}]
        set mykeys [dict keys [dict get $r devices]]
        set best -1; set bestscore -1
        set i 0
        foreach g $rings ks $aroundkeys {
            set ok [expr {$i ni $taken && [llength $ks] > 0}]
            set hit 0
            foreach k $ks {
                if {$k ni $exp} { set ok 0 }
                if {$k in $exp} { set hit 1 }
            }
            foreach k $exp {
                if {$k in $present && $k ni $ks} { set ok 0 }
            }
            if {$ok && $hit} {
                # Prefer closed, then the innermost ring of just its own
                # devices, then the right type and net, then the smallest.
                set inner {}
                foreach d $devices {
                    if {[dict get $d innermost] == $i} {
                        set k [list [dict get $d type] [dict get $d key]]
                        if {$k ni $inner} { lappend inner $k }
                    }
                }
                set score [expr {4 * [dict get $g closed] \
                    + 2 * ([lsort $inner] eq [lsort $mykeys]) \
                    + ([dict get $g kind] eq [dict get $r type]) + ([dict get $g net] eq [dict get $r net])}]
                if {$score > $bestscore || ($score == $bestscore && [dict get $g area] < [dict get [lindex $rings $best] area])} {
                    set best $i; set bestscore $score
                }
            }
            incr i
        }
        if {$best < 0} {
            lappend out "MISSING ring $name"
            continue
        }
        lappend taken $best
        dict set match $name $best
    }

    foreach name [dict get $want order] {
        if {![dict exists $match $name]} continue
        set r [dict get $irings $name]
        set gi [dict get $match $name]
        set g [lindex $rings $gi]
        if {[dict get $g kind] ne [dict get $r type]} {
            set want_t [expr {[dict get $r type] eq "p" ? "p tap" : "n tap in nwell"}]
            set got [dict get $g kind]
            if {$got in {p n}} { set got [expr {$got eq "p" ? "p tap" : "n tap in nwell"}] }
            lappend out "TYPE ring $name: drawn as $got, intent $want_t"
        }
        if {[dict get $g net] ne [dict get $r net]} {
            lappend out "NET ring $name: on [dict get $g net], intent [dict get $r net]"
        }
        if {![dict get $g closed]} {
            lappend out "OPEN ring $name: a gap in its [join [dict get $g open] {, }]; it closes around nothing ([umbox $g $u])"
            continue
        }
        dict for {k count} [dict get $r devices] {
            set nin 0; set nsub 0
            foreach d $devices {
                if {[list [dict get $d type] [dict get $d key]] ne $k} continue
                if {[dict get $d innermost] == $gi} {
                    incr nin
                } elseif {[around $g [dict get $d centre]]} {
                    incr nsub
                }
            }
            if {$nsub} {
                lappend out "NOT INNERMOST ring $name: $nsub [desc $k] sit in a smaller ring inside it"
            }
            if {$nin + $nsub != $count} {
                lappend out "COUNT ring $name: [expr {$nin + $nsub}] [desc $k] inside it, intent $count"
            }
        }
        set extra {}
        foreach d $devices {
            set k [list [dict get $d type] [dict get $d key]]
            if {[dict get $d innermost] == $gi && ![dict exists $r devices $k]} { dict incr extra $k }
        }
        dict for {k c} $extra {
            lappend out "EXTRA DEVICES ring $name: $c [desc $k] have it as their innermost ring, intent none"
        }
        foreach i [dict get $r inner] {
            if {![dict exists $match $i]} continue
            set h [lindex $rings [dict get $match $i]]
            lassign [dict get $h bbox] x1 y1 x2 y2
            if {![around $g [list $x1 $y1]] || ![around $g [list $x2 $y2]]} {
                lappend out "NESTING ring $name: its inner ring $i is not inside it"
            }
        }
        # Matched rings inside it that the intent does not put there.
        dict for {other oi} $match {
            if {$other eq $name || $other in [dict get $r inner]} continue
            set h [lindex $rings $oi]
            if {[dict get $h area] >= [dict get $g area]} continue
            lassign [dict get $h bbox] x1 y1 x2 y2
            if {[around $g [list $x1 $y1]] && [around $g [list $x2 $y2]]} {
                lappend out "NESTING ring $name: ring $other is drawn inside it, the intent does not put it there"
            }
        }
    }
    # Drawn rings that no intent line matches.
    set i 0
    foreach g $rings {
        if {$i ni $taken} {
            set nd 0
            foreach d $devices { if {[dict get $d innermost] == $i} { incr nd } }
            set t [expr {[dict get $g type] eq "p" ? "p tap" : "n tap"}]
            set st [expr {[dict get $g closed] ? "closed" : "open in [join [dict get $g open] {, }]"}]
            lappend out "EXTRA ring: $t on [dict get $g net] at [umbox $g $u], $st, innermost ring of $nd devices; no intent line matches it"
        }
        incr i
    }
    # Devices in no ring.
    set free {}
    foreach d $devices {
        if {[dict get $d innermost] < 0} { dict incr free [list [dict get $d type] [dict get $d key]] }
    }
    set ur [dict get $want unringed]
    foreach k [lsort -unique [concat [dict keys $free] [dict keys $ur]]] {
        set got [getdef $free $k 0]
        set exp [getdef $ur $k 0]
        if {$got != $exp} { lappend out "UNRINGED [desc $k]: $got lie in no ring, intent $exp" }
    }
    # Dummies.
    dict for {name dm} [dict get $want dummies] {
        set c 0
        foreach d $devices {
            if {[dict get $d type] eq [dict get $dm type] && [dict get $d key] eq [dict get $dm net1] \
                    && [dict get $d terms] eq [list [dict get $dm net2]]} { incr c }
        }
        if {$c != [dict get $dm count]} {
            set what [expr {[dict get $dm type] eq "mim" \
                ? "mim units with top on [dict get $dm net1] and bottom on [dict get $dm net2]" \
                : "[dict get $dm type] on [dict get $dm net1] with source and drain on [dict get $dm net2]"}]
            lappend out "DUMMIES $name: $c $what, intent [dict get $dm count]"
        }
    }
    return $out
}

proc structure::umbox {g u} {
    join [lmap v [dict get $g bbox] {format %.3f [expr {$v * $u}]}] " "
}

# ---- main ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh checks/structure.tcl CELL ...   (from the project's root)"
        exit 2
    }
    set good 0
    foreach cell $argv {
        if {[catch {structure::check $cell} found]} {
            set found [list "ERROR: the check could not run: $found"]
        }
        foreach line $found { puts "$cell: $line" }
        if {![llength $found]} { puts "ok $cell"; incr good }
    }
    puts "structure: $good of [llength $argv] cells hold their intent"
    exit [expr {$good == [llength $argv] ? 0 : 1}]
}
