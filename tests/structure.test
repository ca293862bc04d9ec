# Tests of the layout structure check (checks/structure.tcl): the built cells
# hold their intent, and each mistake LVS cannot see fails with its own words.
# Only a deleted ring says MISSING ring.
#
# Precondition: `make layout` (build/layout/CELL.mag of every cell with an
# intent file), run here first with the Makefile's own command, which
# remakes only what is out of date; if it fails the tests fail, none is
# skipped.
# Each fixture is an edited copy under build/tests/structure/CASE, laid out
# as the project is (build/layout/CELL.mag, checks/intent/CELL.tcl), and the
# check runs there as `tclsh checks/structure.tcl CELL` from the project's
# root would: the check itself has no switch for tests.  No Magic run here
# unless a layout is out of date: the edits are made on the .mag text
# (tests/structure/magedit.tcl).

source tests/structure/magedit.tcl
source lib/nutcap/rules.tcl

set ::struct_check [file normalize checks/structure.tcl]
set ::struct_cells [lsort [lmap f [glob -nocomplain checks/intent/*.tcl] {file rootname [file tail $f]}]]
# guardring.tcl's ring width, one contact and its licon.7 overlap on both
# sides (0.41 um), in the .mag's 5 nm units.
set ::struct_tw [expr {round(([nutcap::rule licon.1] + 2 * [nutcap::rule licon.7]) / [nutcap::rule x.1b])}]

# Run the check in DIR on CELLS: {exit-code findings}, each finding the
# words of one line up to its first ':' (the cell's name taken off).
proc struct_run {dir args} {
    set here [pwd]
    cd $dir
    set rc [catch {exec tclsh $::struct_check {*}$args 2>@1} out]
    cd $here
    set found {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+): (.*)$} $line -> cell rest] && $cell in $args} {
            lappend found [lindex [split $rest :] 0]
        }
    }
    list $rc $found
}

# A fixture tree build/tests/structure/CASE holding CELL's intent (unless
# INTENT is 0) and, if MAG is given (a magedit dict), CELL.mag.
proc struct_fixture {case cell {mag {}} {intent 1}} {
    set dir [file join [pwd] build/tests/structure $case]
    file delete -force $dir
    file mkdir $dir/build/layout $dir/checks/intent
    if {$intent} { file copy checks/intent/$cell.tcl $dir/checks/intent/$cell.tcl }
    if {$mag ne ""} { magedit::write $mag $dir/build/layout/$cell.mag }
    return $dir
}

# tgate_s2's nfet ring: the p tap's outline.
proc struct_nring {mag} {
    set t [concat [magedit::rects $mag mvpsubdiff] [magedit::rects $mag mvpsubdiffcont]]
    lassign [lindex $t 0] x1 y1 x2 y2
    foreach r $t {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# tgate_s2 with its nfet ring deleted: tap, contacts, li1, mcon and met1 of
# the ring's frame and its vss label, as deleting the guardring call leaves it.
proc struct_ring_deleted {} {
    set mag [magedit::read build/layout/tgate_s2.mag]
    foreach side [magedit::frame [struct_nring $mag] $::struct_tw] {
        magedit::cut mag {mvpsubdiff mvpsubdiffcont locali viali metal1} $side
    }
    magedit::drop_label mag vss
    return $mag
}

test structure-layout {make layout has written the layout of every cell with an intent file} -body {
    # make is run every time: it remakes only what is older than the
    # library and the layout scripts (nothing when build/layout is fresh).
    if {[catch {exec make --no-print-directory layout 2>@1} out]} {
        error "make layout failed: [string range $out end-600 end]"
    }
    list [expr {[llength $::struct_cells] >= 5}] \
        [lmap c $::struct_cells {expr {[file exists build/layout/$c.mag] ? [continue] : $c}}]
} -result {1 {}}

test structure-clean {every built cell with an intent file holds it} -body {
    lassign [struct_run [pwd] {*}$::struct_cells] rc found
    list $rc $found
} -result {0 {}}

test structure-ring-deleted {tgate_s2 with its nfet ring deleted: MISSING ring nfet_ring, and its devices in no ring} -body {
    struct_run [struct_fixture ring_deleted tgate_s2 [struct_ring_deleted]] tgate_s2
} -result {1 {{MISSING ring nfet_ring} {UNRINGED n on phi} {UNRINGED n on phib}}}

test structure-ring-deleted-line {the deleted ring's line is exactly 'tgate_s2: MISSING ring nfet_ring'} -body {
    set dir [struct_fixture ring_deleted_line tgate_s2 [struct_ring_deleted]]
    cd $dir
    catch {exec tclsh $::struct_check tgate_s2} out
    cd $::nutcap_root
    lsearch -all -inline [split $out \n] *MISSING*
} -result {{tgate_s2: MISSING ring nfet_ring}}

# Draw a closed p tap ring on vss around all that MAG holds (tap, contacts,
# li1, mcon, met1 and a vss label, guardring.tcl's widths), 0.37 um
# (difftap.15b) clear of it, the nwell included.
proc struct_outer_ring {magvar} {
    upvar 1 $magvar mag
    set tw $::struct_tw
    set c [expr {round([nutcap::rule difftap.15b] / [nutcap::rule x.1b])}]
    set ov [expr {round([nutcap::rule licon.7] / [nutcap::rule x.1b])}]
    lassign [magedit::extent $mag] x1 y1 x2 y2
    set outer [list [expr {$x1 - $c - $tw}] [expr {$y1 - $c - $tw}] [expr {$x2 + $c + $tw}] [expr {$y2 + $c + $tw}]]
    lassign $outer o1 p1 o2 p2
    set strips [magedit::frame [list [expr {$o1 + $ov}] [expr {$p1 + $ov}] [expr {$o2 - $ov}] [expr {$p2 - $ov}]] [expr {$tw - 2 * $ov}]]
    magedit::add mag mvpsubdiff [magedit::frame $outer $tw]
    magedit::add mag mvpsubdiffcont $strips
    magedit::add mag locali [magedit::frame $outer $tw]
    magedit::add mag viali $strips
    magedit::add mag metal1 [magedit::frame $outer $tw]
    magedit::add_label mag metal1 [lindex [magedit::frame $outer $tw] 0] vss
}

test structure-outer-ring {nfet ring deleted and a closed p tap ring on vss drawn around the whole cell: it cannot stand in for the nfet ring} -body {
    set mag [struct_ring_deleted]
    struct_outer_ring mag
    struct_run [struct_fixture outer_ring tgate_s2 $mag] tgate_s2
} -result {1 {{MISSING ring nfet_ring} {EXTRA ring}}}

test structure-outer-declared {both rings kept and an outer p tap ring drawn around them, declared with its two inner rings: the cell holds its intent} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    struct_outer_ring mag
    set dir [struct_fixture outer_declared tgate_s2 $mag]
    set f [open $dir/checks/intent/tgate_s2.tcl a]
    puts $f "ring outer_ring p vss {} {nfet_ring pfet_ring}"
    close $f
    struct_run $dir tgate_s2
} -result {0 {}}

test structure-not-innermost {the outer ring declared as the innermost ring of all twelve devices, which sit in smaller rings: NOT INNERMOST, and the two rings it holds are extra} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    struct_outer_ring mag
    set dir [struct_fixture not_innermost tgate_s2 $mag]
    set f [open $dir/checks/intent/tgate_s2.tcl w]
    puts $f "ring outer_ring p vss {n phi 4 n phib 2 p phib 4 p phi 2}\ndummies n_dummy n phib b 2\ndummies p_dummy p phi b 2"
    close $f
    struct_run $dir tgate_s2
} -result {1 {{NOT INNERMOST ring outer_ring} {NOT INNERMOST ring outer_ring} {NOT INNERMOST ring outer_ring} {NOT INNERMOST ring outer_ring} {EXTRA ring} {EXTRA ring}}}

test structure-type {the nfet ring drawn as an n tap (no nwell under it): TYPE ring nfet_ring} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    set b [struct_nring $mag]
    magedit::retype mag mvpsubdiff mvnsubdiff $b
    magedit::retype mag mvpsubdiffcont mvnsubdiffcont $b
    struct_run [struct_fixture type tgate_s2 $mag] tgate_s2
} -result {1 {{TYPE ring nfet_ring}}}

test structure-gap {a gap of 0.3 um cut through the nfet ring's left side (tap, li1, met1): OPEN ring nfet_ring, not MISSING} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    lassign [struct_nring $mag] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    magedit::cut mag {mvpsubdiff mvpsubdiffcont locali viali metal1} \
        [list [expr {$x1 - 1}] $ym [expr {$x1 + $::struct_tw + 1}] [expr {$ym + 60}]]
    struct_run [struct_fixture gap tgate_s2 $mag] tgate_s2
} -result {1 {{OPEN ring nfet_ring} {UNRINGED n on phi} {UNRINGED n on phib}}}

test structure-gap-met1 {a gap in the nfet ring's met1 alone (its mcon there left as li1): OPEN ring nfet_ring} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    lassign [struct_nring $mag] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    set b [list [expr {$x1 - 1}] $ym [expr {$x1 + $::struct_tw + 1}] [expr {$ym + 60}]]
    magedit::cut mag metal1 $b
    magedit::retype mag viali locali $b
    set r [struct_run [struct_fixture gap_met1 tgate_s2 $mag] tgate_s2]
    set dir build/tests/structure/gap_met1
    cd $dir; catch {exec tclsh $::struct_check tgate_s2} out; cd $::nutcap_root
    list $r [regexp {OPEN ring nfet_ring: a gap in its met1;} $out]
} -result {{1 {{OPEN ring nfet_ring} {UNRINGED n on phi} {UNRINGED n on phib}}} 1}

test structure-dummy-deleted {one of the nfet row's two half-size dummies deleted (its gate made diffusion): DUMMIES n_dummy, not MISSING} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    set g [lindex [lsort -integer -index 0 [magedit::rects $mag mvnmos]] 0]
    magedit::retype mag mvnmos mvndiff $g
    struct_run [struct_fixture dummy_deleted tgate_s2 $mag] tgate_s2
} -result {1 {{COUNT ring nfet_ring} {DUMMIES n_dummy}}}

test structure-net {the nfet ring's label changed from vss to vdd: NET ring nfet_ring} -body {
    set mag [magedit::read build/layout/tgate_s2.mag]
    magedit::drop_label mag vss
    magedit::add_label mag metal1 [lindex [magedit::frame [struct_nring $mag] $::struct_tw] 0] vdd
    struct_run [struct_fixture net tgate_s2 $mag] tgate_s2
} -result {1 {{NET ring nfet_ring}}}

test structure-caparray-dummy {caparray with its lower-left dummy unit deleted (its capm and MIM contact, the plates' metal left): DUMMIES dummy_units} -body {
    set mag [magedit::read build/layout/caparray.mag]
    set cc [lindex [lsort -integer -index 0 [lmap r [magedit::rects $mag mimcapcontact] {
        list [expr {[lindex $r 0] + [lindex $r 1]}] $r
    }]] 0 1]
    lassign $cc x1 y1 x2 y2
    # 0.2 um around the contact takes the capm rim (capm.4) and nothing of
    # the next unit, more than 1 um away (capm.11).
    magedit::cut mag {mimcap mimcapcontact} [list [expr {$x1 - 40}] [expr {$y1 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]]
    struct_run [struct_fixture caparray_dummy caparray $mag] caparray
} -result {1 {{UNRINGED mim with top on vss} {DUMMIES dummy_units}}}

test structure-no-intent {a layout without its intent file fails with NO INTENT} -body {
    struct_run [struct_fixture no_intent tgate_s2 [magedit::read build/layout/tgate_s2.mag] 0] tgate_s2
} -result {1 {{NO INTENT}}}

test structure-garbled {an intent line with a word left out fails with its line number} -body {
    set dir [struct_fixture garbled tgate_s2 [magedit::read build/layout/tgate_s2.mag]]
    set f [open $dir/checks/intent/tgate_s2.tcl a]
    puts $f "ring nfet_ring2 p {n phi 4}"
    close $f
    cd $dir; catch {exec tclsh $::struct_check tgate_s2} out; cd $::nutcap_root
    list [struct_run $dir tgate_s2] [regexp {INTENT line \d+: ring NAME TYPE NET DEVICES} $out]
} -result {{1 {{INTENT line 16}}} 1}

test structure-unknown-command {an intent line of an unknown command fails} -body {
    set dir [struct_fixture unknown tgate_s2 [magedit::read build/layout/tgate_s2.mag]]
    set f [open $dir/checks/intent/tgate_s2.tcl a]
    puts $f "rings nfet_ring p vss {n phi 4}"
    close $f
    struct_run $dir tgate_s2
} -result {1 {{INTENT line 16}}}

test structure-no-layout {an intent file without its layout fails with NO LAYOUT} -body {
    struct_run [struct_fixture no_layout tgate_s2] tgate_s2
} -result {1 {{NO LAYOUT}}}

test structure-layout-cut {a .mag cut short at a line (no << end >>) fails with LAYOUT} -body {
    set dir [struct_fixture cut_short tgate_s2 [magedit::read build/layout/tgate_s2.mag]]
    set f [open $dir/build/layout/tgate_s2.mag]; set t [read $f]; close $f
    set t [string range $t 0 [string last \n $t [expr {[string length $t] / 2}]]]
    set f [open $dir/build/layout/tgate_s2.mag w]; puts -nonewline $f $t; close $f
    struct_run $dir tgate_s2
} -result {1 {{LAYOUT no << end >> line}}}

test structure-layout-garbled {a .mag whose first gate rect has a garbled coordinate fails with LAYOUT and its line} -body {
    set dir [struct_fixture garbled_mag tgate_s2 [magedit::read build/layout/tgate_s2.mag]]
    set f [open $dir/build/layout/tgate_s2.mag]; set t [read $f]; close $f
    regsub {(<< mvnmos >>\nrect )(\d+)} $t {\1\2x} t
    set f [open $dir/build/layout/tgate_s2.mag w]; puts -nonewline $f $t; close $f
    struct_run $dir tgate_s2
} -result {1 {{LAYOUT line 10}}}

test structure-usage {no cell named: a usage error, exit 2} -body {
    list [catch {exec tclsh $::struct_check 2>@1} out] [lindex $::errorCode 2] [string match usage:* $out]
} -result {1 2 1}
