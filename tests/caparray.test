# Tests of nutcap::caparray (lib/nutcap/caparray.tcl), the common-centroid
# array of the SHA's Cin and Cfb with its ring of dummies.  Magic's box,
# paint, label and erase commands are replaced by recorders (as in
# tests/lib.test), so that the proc runs in tclsh and what it paints can be
# read back; two tests run real Magic: the cell built, Magic's full DRC and
# an extraction, and an extraction with the wiring's capacitance.

namespace eval magic {
    variable cur {}
    variable painted {}
    variable labels {}
    proc box {args} {
        variable cur
        if {[lindex $args 0] eq "values" && [llength $args] == 5} {
            set cur [lmap v [lrange $args 1 end] {string map {um {}} $v}]
        }
    }
    proc paint {layer} { variable cur; variable painted; lappend painted [list $layer {*}$cur] }
    proc label {net args} { variable cur; variable labels; lappend labels [list $net {*}$cur] }
    # erase labels: drop the labels that lie inside the box.
    proc erase {what} {
        variable cur
        variable labels
        if {$what ne "labels"} { error "stub: erase $what is not recorded" }
        lassign $cur a b c d
        set labels [lmap l $labels {
            lassign $l n x1 y1 x2 y2
            expr {$x1 >= $a - 1e-6 && $y1 >= $b - 1e-6 && $x2 <= $c + 1e-6 && $y2 <= $d + 1e-6 ? [continue] : $l}
        }]
    }
    proc reset {} { variable painted {}; variable labels {} }
    proc of {layer} { variable painted; lmap p $painted {expr {[lindex $p 0] eq $layer ? $p : [continue]}} }
}
source lib/nutcap/rules.tcl
source lib/nutcap/mimcap.tcl
source lib/nutcap/caparray.tcl

# ---- arguments ----
test caparray-offgrid-w {a unit side off the 5 nm grid is refused} -setup {
    magic::reset
} -body {
    nutcap::caparray w 8.1425 l 8.14
} -returnCodes error -match glob -result "*w = 8.1425 um is off the 5 nm grid (x.1b)*"
test caparray-offgrid-place {an array placed off the grid is refused, before anything is painted} -setup {
    magic::reset
} -body {
    list [catch {nutcap::caparray w 8.14 l 8.14 y 0.0025} m] [string match "*y = 0.0025 um is off the 5 nm grid (x.1b)*" $m] \
        [llength $magic::painted]
} -result {1 1 0}
test caparray-small {a unit under the MIM minimum (2.0 um, the kit's model) is refused; 2.0 um is drawn} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::caparray w 2.0 l 2.0] devices]]
    list $ok [catch {nutcap::caparray w 8.14 l 1.995} m] [string match "*under the minimum 2.0 um*" $m]
} -result {36 1 1}
test caparray-units {only 4 units a capacitor: the pattern's count; 2, 8 and a word are refused} -setup {
    magic::reset
} -body {
    set r {}
    foreach n {2 8 four} {
        lappend r [catch {nutcap::caparray w 8.14 l 8.14 units $n} m] [string match "*4 x 4 common-centroid pattern holds 4 units*" $m]
    }
    lappend r [llength $magic::painted]
} -result {1 1 1 1 1 1 0}
test caparray-garbled {a unit side that is not a number is refused} -body {
    nutcap::caparray w wide l 8.14
} -returnCodes error -match glob -result "*w 'wide' is not a length*"

# ---- what is painted (Magic stubbed) ----
# One build, read by the tests below (an error in it fails each of them).
proc ca_build {} {
    if {![info exists ::ca]} {
        magic::reset
        set ::ca [nutcap::caparray w 8.14 l 8.14 units 4 x 1.0 y 2.0]
        set ::ca_painted $magic::painted
        set ::ca_labels $magic::labels
    }
}

test caparray-units-painted {16 active units (4 of each capacitor, on its nets) and 20 dummies (both plates on vss): 36 caps painted, each 8.14 x 8.14 um} -body {
    ca_build
    set caps [lmap p $::ca_painted {expr {[lindex $p 0] eq "mimcap" ? $p : [continue]}}]
    set sizes [lsort -unique [lmap c $caps {format "%.3f %.3f" [expr {[lindex $c 3] - [lindex $c 1]}] [expr {[lindex $c 4] - [lindex $c 2]}]}]]
    set n {}
    foreach u [dict get $::ca units] { dict incr n [join [lrange $u 0 2] /] }
    # The returned cap boxes are the painted ones.
    set same [expr {[lsort [lmap c $caps {lrange $c 1 4}]] eq [lsort [lmap u [dict get $::ca units] {lmap v [lindex $u 3] {format %.3f $v}}]]}]
    list [llength $caps] $sizes [lsort -stride 2 -index 0 $n] $same [llength [dict get $::ca devices]]
} -result {36 {{8.140 8.140}} {A/top_p/bot_in_p 4 B/top_p/bot_fb_p 4 C/top_n/bot_in_n 4 D/top_n/bot_fb_n 4 dummy/vss/vss 20} 1 36}

test caparray-centroid {each capacitor's centroid lies at the array's centre (within one 5 nm step), and each row and column of the 4 x 4 holds one unit of each capacitor} -body {
    ca_build
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach u [dict get $::ca units] {
        lassign [lindex $u 3] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set off {}
    set cols {}; set rows {}
    foreach u [dict get $::ca units] {
        lassign $u name - - box
        if {$name eq "dummy"} { continue }
        lassign $box a b c d
        dict lappend sx $name [expr {($a + $c) / 2.0}]
        dict lappend sy $name [expr {($b + $d) / 2.0}]
        lappend cols [format %.3f $a]; lappend rows [format %.3f $b]
        dict lappend incol [format %.3f $a] $name
        dict lappend inrow [format %.3f $b] $name
    }
    foreach name {A B C D} {
        set mx [expr {[tcl::mathop::+ {*}[dict get $sx $name]] / 4.0}]
        set my [expr {[tcl::mathop::+ {*}[dict get $sy $name]] / 4.0}]
        lappend off [expr {abs($mx - $cx) <= 0.005 + 1e-9 && abs($my - $cy) <= 0.005 + 1e-9}]
    }
    set latin 1
    foreach d [list $incol $inrow] {
        if {[dict size $d] != 4} { set latin 0 }
        dict for {k v} $d { if {[lsort $v] ne {A B C D}} { set latin 0 } }
    }
    list $off $latin
} -result {{1 1 1 1} 1}

test caparray-ongrid {every painted box and every returned pin lies on the 5 nm grid, and the bounding box starts at x y} -body {
    ca_build
    set boxes [concat $::ca_painted {*}[dict values [dict get $::ca pins]]]
    set off 0
    foreach b $boxes {
        foreach v [lrange $b 1 4] {
            if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off }
        }
    }
    list [expr {[llength $boxes] > 300}] $off [lmap v [lrange [dict get $::ca bbox] 0 1] {format %.3f $v}]
} -result {1 0 {1.000 2.000}}

test caparray-labels {the array labels its seven ports, once each; the units' own top and bot labels are gone} -body {
    ca_build
    lsort [lmap l $::ca_labels {lindex $l 0}]
} -result {bot_fb_n bot_fb_p bot_in_n bot_in_p top_n top_p vss}

# ---- what sets Cin/Cfb: the wiring between a top net and its own bottom ----
# Magic's extraction puts about 25.5 fF of wiring capacitance between each
# top net and each of its bottom nets, and Cin/Cfb of a side must hold within
# 0.0198 % of 1 (0.114 fF of 575 fF; the caparray_ratio rows): the tests
# below hold the drawing to the shares that lib/nutcap/caparray.tcl's header
# gives (the spines beside the centre gap, the tracks' neighbours), the last
# one Magic's extraction itself.

# Each active unit as {name top bot col row x1 y1 x2 y2} (its capm box),
# columns and rows 0 to 3 from the lower left.
proc ca_active {} {
    ca_build
    set us [lmap u [dict get $::ca units] {expr {[lindex $u 0] eq "dummy" ? [continue] : $u}}]
    set xs [lsort -real -unique [lmap u $us {lindex $u 3 0}]]
    set ys [lsort -real -unique [lmap u $us {lindex $u 3 1}]]
    lmap u $us {
        lassign $u name top bot box
        list $name $top $bot [lsearch -real $xs [lindex $box 0]] [lsearch -real $ys [lindex $box 1]] {*}$box
    }
}

test caparray-vias {each unit's via2 lies in its tab (the 0.6 um of met3 left of its plate's rim), one a unit, at the tab's head where column + row is even and at its foot where it is odd} -body {
    set s3 [nutcap::rule capm.3]
    set r {}
    foreach u [ca_active] {
        lassign $u name top bot col row x1 y1 x2 y2
        set at {}
        foreach v [magic::of via2] {
            lassign $v - a b c d
            if {$a >= $x1 - $s3 - 0.6 - 1e-6 && $c <= $x1 - $s3 + 1e-6 && $b >= $y1 - $s3 - 1e-6 && $d <= $y2 + $s3 + 1e-6} {
                lappend at [expr {($b + $d) / 2.0 > ($y1 + $y2) / 2.0 ? "head" : "foot"}]
            }
        }
        dict set r $row $col $at
    }
    lmap row {0 1 2 3} { lmap col {0 1 2 3} { dict get $r $row $col } }
} -result {{head foot head foot} {foot head foot head} {head foot head foot} {foot head foot head}}

test caparray-spines {each unit beside the centre gap has its own top net's met4 spine on its side of the gap over the full height of its met3 plate (capm box + capm.3), row 0 as the others} -body {
    set s3 [nutcap::rule capm.3]
    set us [ca_active]
    set gx1 [tcl::mathfunc::max {*}[lmap u $us {expr {[lindex $u 3] == 1 ? [lindex $u 7] + $s3 : [continue]}}]]
    set gx2 [tcl::mathfunc::min {*}[lmap u $us {expr {[lindex $u 3] == 2 ? [lindex $u 5] - $s3 - 0.6 : [continue]}}]]
    # The top nets' met4 in the gap, and its outermost column on each side.
    set m4 {}
    foreach net {top_p top_n} {
        foreach b [dict get $::ca pins $net] {
            lassign $b layer a c d e
            if {$layer eq "metal4" && $a >= $gx1 - 1e-6 && $d <= $gx2 + 1e-6} { lappend m4 [list $net $a $c $d $e] }
        }
    }
    set left [tcl::mathfunc::min {*}[lmap b $m4 {lindex $b 1}]]
    set right [tcl::mathfunc::max {*}[lmap b $m4 {lindex $b 3}]]
    set r {}
    foreach u $us {
        lassign $u name top bot col row x1 y1 x2 y2
        if {$col != 1 && $col != 2} { continue }
        # The y spans of the net's boxes on the unit's side, merged from the bottom.
        set spans [lsort -real -index 0 [lmap b $m4 {
            lassign $b net a c d e
            expr {$net eq $top && ($col == 1 ? abs($a - $left) < 1e-6 : abs($d - $right) < 1e-6) ? [list $c $e] : [continue]}
        }]]
        set lo [expr {$y1 - $s3}]
        foreach sp $spans {
            lassign $sp c e
            if {$c <= $lo + 1e-6 && $e > $lo} { set lo $e }
        }
        lappend r "$name/$col/$row [expr {$lo >= $y2 + $s3 - 1e-6}]"
    }
    lsort $r
} -result {{A/1/1 1} {A/2/3 1} {B/1/0 1} {B/2/2 1} {C/1/2 1} {C/2/0 1} {D/1/3 1} {D/2/1 1}}

test caparray-track-neighbours {each capacitor's met2 tracks run beside the same units of its own top net (same column, same distance from the track): 6 for each of A, B, C and D, A's as B's and C's as D's} -body {
    ca_build
    set us [ca_active]
    set m2 [magic::of metal2]
    lassign [dict get $::ca bbox] bx1 - bx2 -
    # Tracks: met2 wider than tall from one side of the array inwards (not
    # the joins, which run from side to side).
    set tracks [lmap b $m2 {
        lassign $b - a c d e
        expr {$d - $a > $e - $c && (abs($a - $bx1) < 1e-6) != (abs($d - $bx2) < 1e-6) ? $b : [continue]}
    }]
    set near {}
    foreach u $us {
        lassign $u name top bot col row x1 y1 x2 y2
        # The unit's via2 (in its tab: within 0.8 um left of its cap, 0.2 um
        # of its top and bottom), the stub on it and the track at the stub's
        # far end.
        set v [lmap b [magic::of via2] {
            lassign $b - a c d e
            expr {$a >= $x1 - 0.8 && $d <= $x1 && $c >= $y1 - 0.2 && $e <= $y2 + 0.2 ? $b : [continue]}
        }]
        if {[llength $v] != 1} { error "unit $name/$col/$row: [llength $v] via2 in its tab" }
        lassign [lindex $v 0] - va vc vd ve
        set stub [lmap b $m2 {
            lassign $b - a c d e
            expr {abs($a - $va) < 1e-6 && abs($d - $vd) < 1e-6 && $c <= $vc && $e >= $ve ? $b : [continue]}
        }]
        if {[llength $stub] != 1} { error "unit $name/$col/$row: [llength $stub] met2 stubs on its via2" }
        lassign [lindex $stub 0] - sa sc sd se
        set end [expr {$se > $ve + 0.2 ? $se : $sc}]
        set tr [lmap b $tracks {
            lassign $b - a c d e
            expr {$a <= $sa + 1e-6 && $d >= $sd - 1e-6 && (abs($e - $end) < 1e-6 || abs($c - $end) < 1e-6) ? $b : [continue]}
        }]
        if {[llength $tr] != 1} { error "unit $name/$col/$row: [llength $tr] tracks at its stub" }
        lassign [lindex $tr 0] - ta tc td te
        # The units of the same top net in the rows above and below the
        # track's gap (their caps within 1.5 um of the track: the gap is
        # 1.2 um between plates), where the track runs past them.
        foreach w $us {
            lassign $w n2 top2 - col2 - wx1 wy1 wx2 wy2
            if {$top2 ne $top || $wx2 <= $ta || $wx1 >= $td} { continue }
            set dist [expr {$wy1 >= $te ? $wy1 - $te : $tc - $wy2}]
            if {$dist < 0 || $dist > 1.5} { continue }
            dict lappend near $name [format "%d/%.3f" $col2 $dist]
        }
    }
    set r {}
    foreach n {A B C D} { lappend r [llength [dict get $near $n]] }
    lappend r [expr {[lsort [dict get $near A]] eq [lsort [dict get $near B]]}] \
        [expr {[lsort [dict get $near C]] eq [lsort [dict get $near D]]}]
} -result {6 6 6 6 1 1}

# ---- in Magic: the cell built, Magic's full DRC, extracted ----
test caparray-magic {caparray w 8.14 l 8.14: Magic's full DRC finds no error, and the extraction gives 36 caps of 8.14 x 8.14 um: 4 on each capacitor's nets, 20 dummies on vss} -body {
    set dir [file join [pwd] build/tests/caparray]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir build.tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin caparray
        nutcap::caparray w 8.14 l 8.14 units 4
        nutcap::finish caparray {top_p top_n bot_in_p bot_fb_p bot_in_n bot_fb_n vss} @DIR@
        magic::drc style drc(full)
        magic::select top cell
        magic::drc check
        magic::drc catchup
        set n 0
        foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
        cd @DIR@
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o caparray.spice
        set f [open caparray.spice]; set sp [read $f]; close $f
        set caps {}
        set other 0
        foreach line [split $sp \n] {
            if {![string match X* $line]} { continue }
            if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=8\.14 w=8\.14$} $line -> t b]} {
                dict incr caps $t/$b
            } else { incr other }
        }
        puts "RESULT drc=$n caps=[lsort -stride 2 -index 0 $caps] other=$other"
    }]
    close $f
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "if {\[catch {source $script} e\]} {puts \"RESULT error: \$e\"}\nexit 0\n" 2>@1} out
    if {![regexp {RESULT (drc=\d+ caps=.* other=\d+)} $out -> res]} { error "magic gave no result: [string range $out end-600 end]" }
    set res
} -result {drc=0 caps=top_n/bot_fb_n 4 top_n/bot_in_n 4 top_p/bot_fb_p 4 top_p/bot_in_p 4 vss/vss 20 other=0}

test caparray-magic-wiring {caparray w 8.14 l 8.14 extracted by Magic with its wiring capacitance (cthresh 0): between each top net and its two bottom nets the same to within 0.0285 fF, a quarter of the ratio row's 0.0198 % of 575 fF (0.114 fF)} -body {
    set dir [file join [pwd] build/tests/caparray_wiring]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir build.tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin caparray
        nutcap::caparray w 8.14 l 8.14 units 4
        nutcap::finish caparray {top_p top_n bot_in_p bot_fb_p bot_in_n bot_fb_n vss} @DIR@
        cd @DIR@
        magic::extract do local
        magic::extract no resistance
        magic::extract all
        magic::ext2spice cthresh 0
        magic::ext2spice -o caparray.spice
        puts "RESULT done"
    }]
    close $f
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "if {\[catch {source $script} e\]} {puts \"RESULT error: \$e\"}\nexit 0\n" 2>@1} out
    if {![regexp {RESULT done} $out]} { error "magic gave no result: [string range $out end-600 end]" }
    set f [open [file join $dir caparray.spice]]; set sp [read $f]; close $f
    # C lines between two nets, in fF: C<n> NET1 NET2 VALUE (f, or a plain F).
    set c {}
    foreach line [split $sp \n] {
        if {![string match C* $line]} { continue }
        if {![regexp {^C\S+ (\S+) (\S+) ([0-9.eE+-]+)(f?)(?: \$ .*)?$} $line -> a b v u]} { error "unparsed line: $line" }
        dict set c [lsort [list $a $b]] [expr {$u eq "f" ? $v : $v * 1e15}]
    }
    set r {}
    foreach {t in fb} {top_p bot_in_p bot_fb_p top_n bot_in_n bot_fb_n} {
        foreach b [list $in $fb] {
            if {![dict exists $c [lsort [list $t $b]]]} { error "no capacitance between $t and $b" }
        }
        set cin [dict get $c [lsort [list $t $in]]]
        set cfb [dict get $c [lsort [list $t $fb]]]
        # 25.5 fF each, as the drawing's straps give; the difference is the row's.
        if {$cin < 20 || $cin > 30 || $cfb < 20 || $cfb > 30} { error "$t: $cin fF to $in, $cfb fF to $fb: not the straps' 25.5 fF" }
        lappend r $t [expr {abs($cin - $cfb) <= 0.0285 ? "within" : [format "%.4f fF to %s, %.4f fF to %s" $cin $in $cfb $fb]}]
    }
    set r
} -result {top_p within top_n within}
