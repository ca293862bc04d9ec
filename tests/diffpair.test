# Tests of nutcap::diffpair (lib/nutcap/diffpair.tcl), the common-centroid
# pair with its end dummies in one ring.  Magic's box, paint and label
# commands are replaced by recorders (as in tests/caparray.test), so that
# the proc runs in tclsh and what it paints can be read back; one test runs
# real Magic (the op-amp's pair built, Magic's full DRC, extraction).  The
# structure check's test edits a copy of build/layout/diffpair.mag as text
# (tests/structure/magedit.tcl), after `make layout`.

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
source lib/nutcap/diffpair.tcl
source tests/structure/magedit.tcl

# ---- refusals ----
test diffpair-odd {an odd finger count is refused (each segment holds nf/2 of each side), before anything is painted} -setup {
    magic::reset
} -body {
    list [catch {nutcap::diffpair type p w 9.07 l 0.5 nf 5} m] \
        [string match "*nf must be an even count of at least 2 fingers a side*not '5'" $m] [llength $magic::painted]
} -result {1 1 0}
test diffpair-nf-edge {2 fingers a side are drawn; 0 and a word are refused} -setup {
    magic::reset
} -body {
    set n [llength [dict get [nutcap::diffpair type n w 1.0 l 0.5 nf 2] devices]]
    list $n [catch {nutcap::diffpair type n w 1.0 l 0.5 nf 0}] [catch {nutcap::diffpair type n w 1.0 l 0.5 nf two}]
} -result {8 1 1}
test diffpair-offgrid-w {a finger width off the 5 nm grid is refused} -body {
    nutcap::diffpair type p w 9.0725 l 0.5 nf 10
} -returnCodes error -match glob -result "*w = 9.0725 um is off the 5 nm grid (x.1b)*"
test diffpair-offgrid-place {a pair placed off the grid is refused, before anything is painted} -setup {
    magic::reset
} -body {
    list [catch {nutcap::diffpair type p w 9.07 l 0.5 nf 10 x 0.0025} m] \
        [string match "*x = 0.0025 um is off the 5 nm grid (x.1b)*" $m] [llength $magic::painted]
} -result {1 1 0}
test diffpair-narrow {a finger under difftap.2 (0.42 um) is refused with the rule; 0.42 um is drawn} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::diffpair type n w 0.42 l 0.5 nf 2] devices]]
    list $ok [catch {nutcap::diffpair type n w 0.415 l 0.5 nf 2} m] \
        [string match "*w = 0.415 um is under the minimum 0.42 um (difftap.2)*" $m]
} -result {8 1 1}
test diffpair-short {a gate under poly.13 (0.5 um, 5 V) is refused with the rule} -body {
    nutcap::diffpair type p w 9.07 l 0.495 nf 10
} -returnCodes error -match glob -result "*l = 0.495 um is under the 5 V minimum 0.50 um (poly.13)*"
test diffpair-dummies {zero dummies are refused (the ring net's bus ties them), a type other than n or p too} -body {
    list [catch {nutcap::diffpair type p w 9.07 l 0.5 nf 10 dummies 0} m] [string match "*dummies must be a count of at least 1*" $m] \
        [catch {nutcap::diffpair type q w 9.07 l 0.5 nf 10} m2] [string match "*type must be n or p*" $m2]
} -result {1 1 1 1}

# ---- what is painted (Magic stubbed): the op-amp's pair ----
proc dp_build {} {
    if {![info exists ::dp]} {
        magic::reset
        set ::dp [nutcap::diffpair type p w 9.07 l 0.5 nf 10 dummies 2 x 1.0 y 2.0]
        set ::dp_painted $magic::painted
        set ::dp_labels $magic::labels
    }
}

test diffpair-devices {10 fingers a side (d1 g1 tail and d2 g2 tail), 8 dummies with gate on vdd: 4 on vdd alone, 2 beside d1, 2 beside d2} -body {
    dp_build
    set n {}
    foreach d [dict get $::dp devices] {
        lassign $d t dd g s w l
        dict incr n "$t $g [join [lsort -unique [list $dd $s]] +] $w $l"
    }
    lsort -stride 2 -index 0 $n
} -result {{p g1 d1+tail 9.07 0.5} 10 {p g2 d2+tail 9.07 0.5} 10 {p vdd d1+vdd 9.07 0.5} 2 {p vdd d2+vdd 9.07 0.5} 2 {p vdd vdd 9.07 0.5} 4}

test diffpair-centroid {each side's gate centroid lies at the row's centre (the mid-point of the first and last active finger) within one 5 nm step} -body {
    dp_build
    set all [concat [dict get $::dp fingers g1] [dict get $::dp fingers g2]]
    set c [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
    lmap net {g1 g2} {
        set xs [dict get $::dp fingers $net]
        set m [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        list $net [llength $xs] [expr {abs($m - $c) <= 0.005 + 1e-9}]
    }
} -result {{g1 10 1} {g2 10 1}}

test diffpair-ongrid {every painted box and every returned pin lies on the 5 nm grid, and the ring starts at x y} -body {
    dp_build
    set boxes [concat $::dp_painted {*}[dict values [dict get $::dp pins]]]
    set off 0
    foreach b $boxes {
        foreach v [lrange $b 1 4] {
            if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off }
        }
    }
    list [expr {[llength $boxes] > 300}] $off [lmap v [lrange [dict get $::dp ring] 0 1] {format %.3f $v}]
} -result {1 0 {1.000 2.000}}

test diffpair-labels {the pair labels its six ports, once each} -body {
    dp_build
    lsort [lmap l $::dp_labels {lindex $l 0}]
} -result {d1 d2 g1 g2 tail vdd}

test diffpair-gate-routing {gates: each side has 10 met1 stubs of one length, each reaching over both met2 straps (so it crosses the other side's strap once), one via1 each; the two straps have the same length} -body {
    dp_build
    set straps {}
    foreach net {g1 g2} {
        set s [lmap b [dict get $::dp pins $net] {expr {[lindex $b 0] eq "metal2" ? $b : [continue]}}]
        lappend straps [lindex $s 0]
    }
    lassign $straps s1 s2
    set r {}
    foreach net {g1 g2} own [list $s1 $s2] {
        set len 0.0
        set over 0
        set vias 0
        foreach st [dict get $::dp gates $net] {
            lassign $st - x1 y1 x2 y2
            set len [expr {$len + ($y2 - $y1)}]
            if {$y1 <= [lindex $s1 2] && $y2 >= [lindex $s1 4] && $y1 <= [lindex $s2 2] && $y2 >= [lindex $s2 4]} { incr over }
            foreach v [magic::of via1] {
                lassign $v - a b c d
                if {$a >= $x1 - 1e-6 && $c <= $x2 + 1e-6 && $b >= [lindex $own 2] - 1e-6 && $d <= [lindex $own 4] + 1e-6} { incr vias }
            }
        }
        lappend r $net [llength [dict get $::dp gates $net]] [format %.3f $len] $over $vias
    }
    set sl [lmap s $straps {format %.3f [expr {[lindex $s 3] - [lindex $s 1]}]}]
    list [expr {[lindex $r 2] eq [lindex $r 7]}] [lindex $r 1] [lindex $r 3] [lindex $r 4] [lindex $r 6] [lindex $r 8] [lindex $r 9] [expr {[lindex $sl 0] eq [lindex $sl 1]}]
} -result {1 10 10 10 10 10 10 1}

test diffpair-drain-routing {drains: d1 and d2 each have 6 contact columns, with the same met1 length in total and the same column lengths, and buses of the same total length in the two segments} -body {
    dp_build
    set r {}
    foreach net {d1 d2} {
        set buses [lrange [dict get $::dp pins $net] 0 1]
        set cols {}
        foreach bus $buses {
            lassign $bus - bx1 by1 bx2 by2
            foreach v [magic::of via1] {
                lassign $v - a b c d
                if {$a < $bx1 || $c > $bx2 || $b < $by1 || $d > $by2} continue
                foreach m [magic::of metal1] {
                    lassign $m - p q s t
                    if {$p <= $a + 1e-6 && $s >= $c - 1e-6 && $q <= $b + 1e-6 && $t >= $d - 1e-6} {
                        lappend cols [format %.3f [expr {$t - $q}]]
                    }
                }
            }
        }
        set bl [format %.3f [tcl::mathop::+ {*}[lmap b $buses {expr {[lindex $b 3] - [lindex $b 1]}}]]]
        lappend r [llength $cols] [lsort $cols] $bl
    }
    list [lindex $r 0] [lindex $r 3] [expr {[lindex $r 1] eq [lindex $r 4]}] [expr {[lindex $r 2] eq [lindex $r 5]}]
} -result {6 6 1 1}

# ---- in Magic: the op-amp's pair built, full DRC, extracted ----
test diffpair-magic {diffpair p w 9.07 l 0.5 nf 10 dummies 2: Magic's full DRC finds no error, and the extraction gives 10 fingers on d1 g1 tail and 10 on d2 g2 tail, 8 dummies with their gate on vdd (4 on vdd alone, 2 beside each drain), every body on vdd} -body {
    set dir [file join [pwd] build/tests/diffpair]
    file delete -force $dir
    file mkdir $dir
    set script [file join $dir build.tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin diffpair
        nutcap::diffpair type p w 9.07 l 0.5 nf 10 dummies 2
        nutcap::finish diffpair {d1 d2 g1 g2 tail vdd} @DIR@
        magic::drc style drc(full)
        magic::select top cell
        magic::drc check
        magic::drc catchup
        set n 0
        foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
        cd @DIR@
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o diffpair.spice
        set f [open diffpair.spice]; set sp [read $f]; close $f
        set devs {}
        set other 0
        foreach line [split $sp \n] {
            if {![string match X* $line]} { continue }
            if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_g5v0d10v5 .* w=9\.07 l=0\.5$} $line -> d g s b]} {
                dict incr devs "$g/[join [lsort -unique [list $d $s]] +]/$b"
            } else { incr other }
        }
        puts "RESULT drc=$n devs=[lsort -stride 2 -index 0 $devs] other=$other"
    }]
    close $f
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "if {\[catch {source $script} e\]} {puts \"RESULT error: \$e\"}\nexit 0\n" 2>@1} out
    if {![regexp {RESULT (drc=\d+ devs=.* other=\d+)} $out -> res]} { error "magic gave no result: [string range $out end-600 end]" }
    set res
} -result {drc=0 devs=g1/d1+tail/vdd 10 g2/d2+tail/vdd 10 vdd/d1+vdd/vdd 2 vdd/d2+vdd/vdd 2 vdd/vdd/vdd 4 other=0}

# ---- the structure check: the pair's ring deleted ----
# A copy of build/layout/diffpair.mag (make layout) with the n-tap ring's
# tap, contacts, li1, mcon and met1 cut out along its frame and its vdd
# label dropped, as deleting the guardring call leaves it; the nwell stays.
test diffpair-ring-deleted {diffpair with its ring deleted: the structure check prints 'diffpair: MISSING ring pair_ring' and fails} -body {
    if {[catch {exec make --no-print-directory build/layout/diffpair.gds 2>@1} out]} {
        error "make layout failed: [string range $out end-600 end]"
    }
    set mag [magedit::read build/layout/diffpair.mag]
    set t [concat [magedit::rects $mag mvnsubdiff] [magedit::rects $mag mvnsubdiffcont]]
    if {![llength $t]} { error "build/layout/diffpair.mag holds no n tap" }
    lassign [lindex $t 0] x1 y1 x2 y2
    foreach r $t {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set tw [expr {round(([nutcap::rule licon.1] + 2 * [nutcap::rule licon.7]) / [nutcap::rule x.1b])}]
    foreach side [magedit::frame [list $x1 $y1 $x2 $y2] $tw] {
        magedit::cut mag {mvnsubdiff mvnsubdiffcont locali viali metal1} $side
    }
    magedit::drop_label mag vdd
    set dir [file join [pwd] build/tests/diffpair_ring]
    file delete -force $dir
    file mkdir $dir/build/layout $dir/checks/intent
    file copy checks/intent/diffpair.tcl $dir/checks/intent/diffpair.tcl
    magedit::write $mag $dir/build/layout/diffpair.mag
    set here [pwd]
    cd $dir
    set rc [catch {exec tclsh [file join $here checks/structure.tcl] diffpair 2>@1} out]
    cd $here
    list $rc [lsearch -all -inline [split $out \n] *MISSING*]
} -result {1 {{diffpair: MISSING ring pair_ring}}}
