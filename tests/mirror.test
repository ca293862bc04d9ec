# Tests of nutcap::mirror (lib/nutcap/mirror.tcl), the 1 : k mirror with its
# wide-swing cascode row in one ring.  Magic's box, paint and label commands
# are replaced by recorders (as in tests/lib.test), so that the proc runs in
# tclsh and what it paints can be read back; one test runs real Magic
# (mirror_n built, Magic's full DRC, extraction), and one test reads a copy
# of build/layout/mirror_n.mag with its ring deleted (make layout first).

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
    proc reset {} { variable painted {}; variable labels {} }
    proc of {layer} { variable painted; lmap p $painted {expr {[lindex $p 0] eq $layer ? $p : [continue]}} }
}
source lib/nutcap/rules.tcl
source lib/nutcap/mosrow.tcl
source lib/nutcap/guardring.tcl
source lib/nutcap/mirror.tcl

# The four cells' arguments (layout/mirror_*.tcl).
set ::mr_cells {
    mirror_n  {type n w 7.265 l 0.5 wc 13.70 lc 0.8 k 3}
    mirror_p  {type p w 9.05 l 0.5 k 4}
    mirror_n2 {type n w 2.0 l 1.0 k 2}
    mirror_p2 {type p w 2.0 l 1.0 k 2}
}

# ---- refusals: each before anything is painted ----
test mirror-offgrid-w {a finger width off the 5 nm grid is refused, nothing painted} -setup {
    magic::reset
} -body {
    list [catch {nutcap::mirror type n w 7.2675 l 0.5 k 3} m] [string match "*w = 7.2675 um is off the 5 nm grid (x.1b)*" $m] \
        [llength $magic::painted]
} -result {1 1 0}
test mirror-offgrid-place {a mirror placed off the grid is refused, nothing painted} -setup {
    magic::reset
} -body {
    list [catch {nutcap::mirror type p w 2.0 l 1.0 k 2 x 0.0025} m] [string match "*x = 0.0025 um is off the 5 nm grid (x.1b)*" $m] \
        [llength $magic::painted]
} -result {1 1 0}
test mirror-under-rule {a finger under difftap.2 (0.42 um) or a gate under poly.13 (0.5 um) is refused; 0.42 um and 0.5 um are drawn} -setup {
    magic::reset
} -body {
    set r [list [catch {nutcap::mirror type n w 0.415 l 0.5 k 2} m] [string match "*under the minimum 0.42 um (difftap.2)*" $m]]
    lappend r [catch {nutcap::mirror type n w 2.0 l 0.495 k 2} m] [string match "*under the 5 V minimum 0.50 um (poly.13)*" $m]
    lappend r [llength $magic::painted]
    lappend r [llength [dict get [nutcap::mirror type n w 0.42 l 0.5 k 2] devices]]
} -result {1 1 1 1 0 14}
test mirror-ratio {a ratio the pattern cannot take (1, 0, 2.5, a word) is refused, nothing painted} -setup {
    magic::reset
} -body {
    set r {}
    foreach k {1 0 2.5 three} {
        lappend r [catch {nutcap::mirror type n w 2.0 l 1.0 k $k} m] [string match "*ratio k = '$k': the pattern takes a whole number*" $m]
    }
    lappend r [llength $magic::painted]
} -result {1 1 1 1 1 1 1 1 0}
test mirror-cascode-size {the cascode row's own size: lc off the grid, under poly.13, or wc under difftap.2 is refused, and so is wc or lc with cascode 0; nothing painted} -setup {
    magic::reset
} -body {
    set r {}
    foreach a {{lc 0.8025} {lc 0.495} {wc 0.415} {cascode 0 lc 0.8}} {
        lappend r [catch {nutcap::mirror [dict merge {type n w 2.0 l 0.5 k 2} $a]} m]
    }
    lappend r [string match "*lc = 0.8025 um is off the 5 nm grid*" [lindex [list [catch {nutcap::mirror type n w 2.0 l 0.5 lc 0.8025 k 2} m] $m] 1]]
    lappend r [llength $magic::painted]
} -result {1 1 1 1 1 0}

test mirror-args {an unknown type, a cascode flag or a dummy count out of range is refused} -body {
    set r {}
    foreach a {{type q} {cascode 2} {dummies 0} {dummies one}} {
        lappend r [catch {nutcap::mirror [dict merge {type n w 2.0 l 1.0 k 2} $a]} m]
    }
    set r
} -result {1 1 1 1}

# ---- the pattern ----
test mirror-slots {the rows of lib/nutcap/mirror.tcl's header: k = 2 O S R S O, 3 O O S R S S S S O, 4 O O S R S O O, 5 O O O S R S S S O O} -body {
    lmap k {2 3 4 5} {
        lassign [nutcap::mirror_slots $k] a sL sR b
        join [concat [lrepeat $a O] [lrepeat $sL S] R [lrepeat $sR S] [lrepeat $b O]] ""
    }
} -result {OSRSO OOSRSSSSO OOSRSOO OOOSRSSSOO}

# One build a cell, painted with Magic stubbed.
proc mr_build {cell} {
    if {![info exists ::mr($cell)]} {
        magic::reset
        set r [nutcap::mirror [dict merge [dict get $::mr_cells $cell] {x 1.0 y 2.0}]]
        set ::mr($cell) [list $r $magic::painted $magic::labels]
    }
    return $::mr($cell)
}

test mirror-centroid {in each row of each cell the output's gates have their centroid on the reference's gate (within one 5 nm step), and every finger the proc reports stands on a painted gate of its row's length (l, and lc in the cascode row)} -body {
    set out {}
    foreach {cell a} $::mr_cells {
        lassign [mr_build $cell] r painted
        set rows [dict get $r rows]
        set ok [expr {[llength $rows] == 2}]
        set ngx 0
        foreach row $rows q {{w l} {wc lc}} {
            lassign $q qw ql
            set l [dict get $a [expr {[dict exists $a $ql] ? $ql : "l"}]]
            set w [dict get $a [expr {[dict exists $a $qw] ? $qw : "w"}]]
            # Painted gates of this row: poly boxes l wide over a diffusion
            # of w (the pads are wider, and shorter than w).
            set gx [lsort -real -unique [lmap p $painted {
                lassign $p lay x1 y1 x2 y2
                expr {$lay eq "poly" && abs($x2 - $x1 - $l) < 1e-6 && $y2 - $y1 > $w ? ($x1 + $x2) / 2.0 : [continue]}
            }]]
            set ngx [expr {max($ngx, [llength $gx])}]
            set os [lmap f $row {expr {[lindex $f 0] eq "O" ? [lindex $f 1] : [continue]}}]
            set rs [lmap f $row {expr {[lindex $f 0] eq "R" ? [lindex $f 1] : [continue]}}]
            if {[llength $os] != [dict get $a k] || [llength $rs] != 1} { set ok 0; continue }
            set c [expr {[tcl::mathop::+ {*}$os] / double([llength $os])}]
            if {abs($c - [lindex $rs 0]) > 0.005 + 1e-9} { set ok 0 }
            foreach f $row {
                if {[lsearch -real -sorted $gx [expr {[lindex $f 1] + 0.0}]] < 0} {
                    if {![llength [lmap g $gx {expr {abs($g - [lindex $f 1]) < 0.0026 ? $g : [continue]}}]]} { set ok 0 }
                }
            }
        }
        # Every painted gate is one the proc reports (two rows).
        lappend out $cell $ok [expr {$ngx == [llength [lindex $rows 0]]}]
    }
    set out
} -result {mirror_n 1 1 mirror_p 1 1 mirror_n2 1 1 mirror_p2 1 1}

test mirror-ongrid {every painted box, label and returned pin lies on the 5 nm grid, and the bounding box starts at x y} -body {
    set out {}
    foreach {cell a} $::mr_cells {
        lassign [mr_build $cell] r painted labels
        set boxes [concat $painted $labels {*}[dict values [dict get $r pins]]]
        set off 0
        foreach b $boxes {
            foreach v [lrange $b 1 4] {
                if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off }
            }
        }
        lappend out $cell [expr {[llength $boxes] > 200}] $off [lmap v [lrange [dict get $r bbox] 0 1] {format %.3f $v}]
    }
    set out
} -result {mirror_n 1 0 {1.000 2.000} mirror_p 1 0 {1.000 2.000} mirror_n2 1 0 {1.000 2.000} mirror_p2 1 0 {1.000 2.000}}

test mirror-devices {mirror_n's fingers: 1 + 3 on iref (bottom, 7.265 um x 0.5 um), 1 + 3 on vc (cascode, 13.70 um x 0.8 um), the reference's and the output's on their own nets; 14 off fingers on vss} -body {
    lassign [mr_build mirror_n] r
    set c {}
    foreach d [dict get $r devices] {
        lassign $d t dd g s w l
        dict incr c "$t $g [lsort [list $dd $s]] $w $l"
    }
    set on {}
    dict for {k n} $c { if {[lindex $k 1] ne "vss"} { lappend on $k $n } else { dict incr on off $n } }
    lsort -stride 2 -index 0 $on
} -result {{n iref vss xo 7.265 0.5} 3 {n iref vss xr 7.265 0.5} 1 {n vc iref xr 13.70 0.8} 1 {n vc out xo 13.70 0.8} 3 off 14}

test mirror-labels {the mirror labels iref, out, vc and the ring's net, once each} -body {
    lmap cell {mirror_n mirror_p} {
        lassign [mr_build $cell] r painted labels
        lsort [lmap l $labels {lindex $l 0}]
    }
} -result {{iref out vc vss} {iref out vc vdd}}

test mirror-no-cascode {cascode 0: one row, drains on iref and out, the bottom gates on iref (a diode-connected reference)} -setup {
    magic::reset
} -body {
    set r [nutcap::mirror type n w 2.0 l 1.0 k 2 cascode 0]
    set c {}
    foreach d [dict get $r devices] {
        lassign $d t dd g s
        if {$g eq "iref"} { dict incr c [lsort [list $dd $s]] }
    }
    list [llength [dict get $r rows]] [lsort -stride 2 -index 0 $c] [lsort [lmap l $magic::labels {lindex $l 0}]]
} -result {1 {{iref vss} 1 {out vss} 2} {iref out vss}}

# ---- the ring deleted from a copy of mirror_n.mag: MISSING ring ----
source tests/structure/magedit.tcl
test mirror-ring-deleted {mirror_n.mag with its p tap ring deleted (tap, contacts, li1, mcon, met1, the vss label): the structure check prints 'mirror_n: MISSING ring mirror_ring' and fails} -body {
    if {[catch {exec make --no-print-directory build/layout/mirror_n.gds 2>@1} out]} {
        error "make failed: [string range $out end-600 end]"
    }
    set mag [magedit::read build/layout/mirror_n.mag]
    set t [concat [magedit::rects $mag mvpsubdiff] [magedit::rects $mag mvpsubdiffcont]]
    if {![llength $t]} { error "mirror_n.mag holds no p tap" }
    lassign [lindex $t 0] x1 y1 x2 y2
    foreach q $t {
        lassign $q a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set tw [expr {round(([nutcap::rule licon.1] + 2 * [nutcap::rule licon.7]) / [nutcap::rule x.1b])}]
    foreach side [magedit::frame [list $x1 $y1 $x2 $y2] $tw] {
        magedit::cut mag {mvpsubdiff mvpsubdiffcont locali viali metal1} $side
    }
    magedit::drop_label mag vss
    set dir [file join [pwd] build/tests/mirror/ring_deleted]
    file delete -force $dir
    file mkdir $dir/build/layout $dir/checks/intent
    file copy checks/intent/mirror_n.tcl $dir/checks/intent/mirror_n.tcl
    magedit::write $mag $dir/build/layout/mirror_n.mag
    set check [file normalize checks/structure.tcl]
    cd $dir
    set rc [catch {exec tclsh $check mirror_n 2>@1} out]
    cd $::nutcap_root
    list $rc [lsearch -all -inline [split $out \n] *MISSING*]
} -result {1 {{mirror_n: MISSING ring mirror_ring}}}

# ---- in Magic: mirror_n built, Magic's full DRC, extracted ----
test mirror-magic {mirror_n (1 : 3, bottom 7.265 um x 0.5 um, cascode 13.70 um x 0.8 um): Magic's full DRC finds no error; the extraction gives the reference's finger and the output's 3 on their nets in both rows, each at its row's size} -body {
    set dir [file join [pwd] build/tests/mirror/magic]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir build.tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin mirror_n
        nutcap::mirror type n w 7.265 l 0.5 wc 13.70 lc 0.8 k 3
        # Extracted before finish: after its gds write (or a DRC style
        # loaded), Magic 8.3.629 extracts no nfet in the same session.
        set here [pwd]
        cd @DIR@
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o mirror_n.spice
        cd $here
        nutcap::finish mirror_n {iref out vc vss} @DIR@
        magic::drc style drc(full)
        magic::select top cell
        magic::drc check
        magic::drc catchup
        set n 0
        foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
        puts "RESULT drc=$n"
    }]
    close $f
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "if {\[catch {source $script} e\]} {puts \"RESULT error: \$e\"}\nexit 0\n" 2>@1} out
    if {![regexp {RESULT (drc=\d+)} $out -> drc]} { error "magic gave no result: [string range $out end-600 end]" }
    set f [open [file join $dir mirror_n.spice]]; set sp [read $f]; close $f
    # Each fet: X d g s b sky130_fd_pr__nfet_g5v0d10v5 ... w=7.265 l=0.5 (Magic
    # writes w and l in um after ext2spice lvs).
    set fets {}
    foreach line [split [string map {"\n+" ""} $sp] \n] {
        if {![string match X* $line]} { continue }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_g5v0d10v5 .*\yl=([0-9.]+)\y.*\yw=([0-9.]+)} $line -> d g s b l w] &&
            ![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_g5v0d10v5 .*\yw=([0-9.]+)\y.*\yl=([0-9.]+)} $line -> d g s b w l]} {
            error "unparsed line: $line"
        }
        lappend fets [list $d $g $s $b $w $l]
    }
    # The internal nets by what they join: xr the bottom reference's drain
    # under the cascode that drains into iref, xo the one under out.
    set xr {}; set xo {}
    foreach f $fets {
        lassign $f d g s
        if {$g eq "vc" && "iref" in [list $d $s]} { set xr [expr {$d eq "iref" ? $s : $d}] }
        if {$g eq "vc" && "out" in [list $d $s]} { set xo [expr {$d eq "out" ? $s : $d}] }
    }
    set c {}
    foreach f $fets {
        lassign $f d g s b w l
        set ds [lsort [string map [list $xr xr $xo xo] [list $d $s]]]
        if {$g eq "vss"} { dict incr c off; continue }
        dict incr c "$g [join $ds /] $b [format %.3f $w] [format %.2f $l]"
    }
    list $drc [expr {$xr ne "" && $xo ne "" && $xr ne $xo}] [lsort -stride 2 -index 0 $c]
} -result {drc=0 1 {{iref vss/xo vss 7.265 0.50} 3 {iref vss/xr vss 7.265 0.50} 1 off 14 {vc iref/xr vss 13.700 0.80} 1 {vc out/xo vss 13.700 0.80} 3}}
