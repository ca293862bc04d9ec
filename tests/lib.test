# Tests of the Nutcap library procs (lib/nutcap), with Magic's paint, box and
# label commands replaced by recorders, so that the procs run in tclsh and the
# painted boxes can be read back.  One test below runs real Magic (DRC and
# extraction of a mosrow with end dummies).

namespace eval magic {
    variable cur {}
    variable painted {}
    variable labels {}
    proc box {args} {
        variable cur
        variable units
        if {[lindex $args 0] eq "values"} {
            if {[llength $args] == 1} {
                if {$units ne "microns"} { error "stub: box values read in $units units" }
                return [cellbox_um]
            }
            set cur [lmap v [lrange $args 1 end] {string map {um {}} $v}]
        }
    }
    proc paint {layer} { variable cur; variable painted; lappend painted [list $layer {*}$cur] }
    proc label {net args} { variable cur; variable labels; lappend labels [list $net {*}$cur] }
    proc reset {} { variable painted {}; variable labels {} }
    # For a ring around the edit cell: the cell's name, its box in um.
    variable self cellA
    variable units internal
    proc cellname {args} { variable self; return $self }
    proc select {args} {}
    proc units {args} { variable units; if {[llength $args]} { set units [lindex $args 0] }; return "$units noprint" }
    proc cellbox_um {} { return {1.0 2.0 4.0 3.5} }
    proc of {layer} { variable painted; lmap p $painted {expr {[lindex $p 0] eq $layer ? $p : [continue]}} }
}
source lib/nutcap/rules.tcl
source lib/nutcap/mosrow.tcl
source lib/nutcap/guardring.tcl
source lib/nutcap/tgate.tcl
source lib/nutcap/mimcap.tcl

# ---- rules ----
test rule-known {a rule is read in um} -body {
    nutcap::rule poly.13
} -result 0.50
test rule-unknown {an unknown rule name fails} -body {
    nutcap::rule poly.99
} -returnCodes error -match glob -result "*unknown rule 'poly.99'*"
test rule-garbled {a garbled length fails} -body {
    nutcap::grid 0.5x
} -returnCodes error -match glob -result "*not a length*"
test paint-empty {an empty box fails} -body {
    nutcap::paint metal1 1 1 1 2
} -returnCodes error -match glob -result "*empty box*"

# ---- guardring ----
test ring-zero {a ring around a box of zero size fails} -body {
    nutcap::guardring type p box {0 0 0 2} net vss
} -returnCodes error -match glob -result "*zero or negative size*"
test ring-negative {a ring around a box of negative size fails} -body {
    nutcap::guardring type p box {0 2 3 1} net vss
} -returnCodes error -match glob -result "*zero or negative size*"
test ring-garbled {a garbled box fails} -body {
    nutcap::guardring type p box {0 0 x 1} net vss
} -returnCodes error -match glob -result "*not a number*"
test ring-type {an unknown tap type fails} -body {
    nutcap::guardring type q box {0 0 1 1} net vss
} -returnCodes error -match glob -result "*type must be p or n*"
test ring-closed {the ring's tap, li1 and met1 each close around the box} -setup {
    magic::reset
} -body {
    set r [nutcap::guardring type p box {0 0 3 2} net vss]
    set ok {}
    foreach layer {mvpsd locali metal1} {
        # Four sides whose union covers the frame between inner and outer edges.
        lassign [dict get $r ring] ox1 oy1 ox2 oy2
        lassign [dict get $r inner] ix1 iy1 ix2 iy2
        # A box covers a frame side if it reaches every edge of it (1 nm slack).
        set s [magic::of $layer]
        set got {}
        foreach side [list [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
                          [list $ox1 $oy1 $ix1 $oy2] [list $ix2 $oy1 $ox2 $oy2]] {
            lassign $side sx1 sy1 sx2 sy2
            set n 0
            foreach b $s {
                lassign $b l x1 y1 x2 y2
                if {$x1 <= $sx1 + 1e-3 && $y1 <= $sy1 + 1e-3 && $x2 >= $sx2 - 1e-3 && $y2 >= $sy2 - 1e-3} { incr n }
            }
            lappend got [expr {$n > 0}]
        }
        lappend ok [expr {[lsort -unique $got] eq "1"}]
    }
    list $ok [expr {[lindex [dict get $r inner] 0] <= -[nutcap::rule difftap.15b]}]
} -result {{1 1 1} 1}
test ring-cell {a ring around the edit cell wraps the cell's box} -setup {
    magic::reset
} -body {
    set r [nutcap::guardring type p cell cellA net vss]
    set c [nutcap::gridup [nutcap::rule difftap.15b]]
    list [lmap v [dict get $r inner] {format %.3f $v}] [lindex [magic::units] 0]
} -result [list [lmap v [list [expr {1.0 - 0.37}] [expr {2.0 - 0.37}] [expr {4.0 + 0.37}] [expr {3.5 + 0.37}]] {format %.3f $v}] internal]
test ring-cell-other {a ring around a cell that is not the edit cell fails} -body {
    nutcap::guardring type p cell cellB net vss
} -returnCodes error -match glob -result "*cell 'cellB' is not the edit cell*"
test ring-cell-and-box {a ring given both a cell and a box fails} -body {
    nutcap::guardring type p cell cellA box {0 0 1 1} net vss
} -returnCodes error -match glob -result "*give cell or box, not both*"
test ring-nwell {an n-tap ring sits in an nwell difftap.19 beyond the tap} -setup {
    magic::reset
} -body {
    set r [nutcap::guardring type n box {0 0 3 2} net vdd]
    lassign [lindex [magic::of nwell] 0] l x1 y1 x2 y2
    lassign [dict get $r ring] ox1 oy1 ox2 oy2
    format %.3f [expr {$ox1 - $x1}]
} -result 0.330

# ---- mosrow ----
test mosrow-narrow {a finger under the 5 V minimum width fails with the rule} -body {
    nutcap::mosrow type n w 0.30 l 0.5 gates {g} sd {s d} buses {s d}
} -returnCodes error -match glob -result "*w = 0.30 um is under the minimum 0.42 um (difftap.2)*"
test mosrow-short {a gate under the 5 V minimum length fails with the rule} -body {
    nutcap::mosrow type n w 1 l 0.15 gates {g} sd {s d} buses {s d}
} -returnCodes error -match glob -result "*l = 0.15 um is under the 5 V minimum 0.50 um (poly.13)*"
test mosrow-garbled {a garbled width fails} -body {
    nutcap::mosrow type n w wide l 0.5 gates {g} sd {s d} buses {s d}
} -returnCodes error -match glob -result "*w 'wide' is not a length*"
test mosrow-sd-count {source/drain nets must number the gates plus one} -body {
    nutcap::mosrow type n w 1 l 0.5 gates {g g} sd {s d} buses {s d}
} -returnCodes error -match glob -result "*sd needs 3 nets, has 2*"
test mosrow-nobus {every source/drain net needs a bus} -body {
    nutcap::mosrow type n w 1 l 0.5 gates {g} sd {s d} buses {s}
} -returnCodes error -match glob -result "*net 'd' has no bus*"
test mosrow-fingers {one gate per finger, shared diffusion, one column per gap} -setup {
    magic::reset
} -body {
    set r [nutcap::mosrow type n w 1 l 0.5 gates {g g g g} sd {s d s d s} buses {s d}]
    list [llength [magic::of mvndiff]] [llength [magic::of mvndc]] [llength [dict get $r devices]] \
        [lsort -unique [lmap d [dict get $r devices] {lindex $d 2}]]
} -result {1 5 4 g}
test mosrow-dummies {end dummies: gate and outer diffusion on the tie net} -setup {
    magic::reset
} -body {
    set r [nutcap::mosrow type n w 1 l 0.5 gates {g g} sd {s d s} buses {s d} dummies 1 tie vss]
    set devs [dict get $r devices]
    list [llength $devs] [lindex $devs 0] [lindex $devs end] [dict exists $r buses vss]
} -result {4 {n s vss vss 1 0.5} {n vss vss s 1 0.5} 1}
test mosrow-dummy-tie {dummies with no tie net fail} -body {
    nutcap::mosrow type n w 1 l 0.5 gates {g} sd {s d} buses {s d} dummies 1
} -returnCodes error -match glob -result "*dummies need a tie net*"
test mosrow-mirror {gside down puts the gate bars below the diffusion} -setup {
    magic::reset
} -body {
    set r [nutcap::mosrow type p w 1 l 0.5 gates {g} sd {s d} buses {s d} gside down y 5]
    set bar [lindex [dict get $r gate_bars g] 0]
    set bus [dict get $r buses s]
    list [expr {[lindex $bar 4] < 5}] [expr {[lindex $bus 2] > 6}]
} -result {1 1}

# ---- tgate ----
test tgate-narrow {a tgate under the minimum width fails with the rule} -body {
    nutcap::tgate wn 0.3 wp 1 nf 2
} -returnCodes error -match glob -result "*under the minimum 0.42 um (difftap.2)*"
test tgate-odd {an odd finger count fails} -body {
    nutcap::tgate wn 1 wp 1 nf 3
} -returnCodes error -match glob -result "*nf must be an even count*"
test tgate-ab {dummies on both sides are refused as not built} -body {
    nutcap::tgate wn 1 wp 1 nf 2 sides ab
} -returnCodes error -match glob -result "*not built yet*"
test tgate-dummies {half-size dummies on b, on the opposite phase} -setup {
    magic::reset
} -body {
    set r [nutcap::tgate wn 1 wp 2 nf 4]
    set sw {}; set dum {}
    foreach d [dict get $r devices] {
        lassign $d type dr g s w
        if {$dr eq "b" && $s eq "b"} { lappend dum "$type $g $w" } else { lappend sw "$type $g $w" }
    }
    list [lsort $sw] [lsort $dum]
} -result {{{n phi 1} {n phi 1} {n phi 1} {n phi 1} {p phib 2} {p phib 2} {p phib 2} {p phib 2}} {{n phib 1} {n phib 1} {p phi 2} {p phi 2}}}
test tgate-pins {the tgate labels every port} -setup {
    magic::reset
} -body {
    nutcap::tgate wn 1 wp 2 nf 2
    lsort [lmap l $magic::labels {lindex $l 0}]
} -result {a b phi phib vdd vss}

# ---- mimcap ----
test mimcap-small {a MIM under 2 um fails} -body {
    nutcap::mimcap w 1.5 l 4
} -returnCodes error -match glob -result "*under the minimum 2.0 um*"
test mimcap-garbled {a garbled MIM size fails} -body {
    nutcap::mimcap w 4 l four
} -returnCodes error -match glob -result "*l 'four' is not a length*"
test mimcap-plates {the top plate is on met4 over the cap, the bottom on met3 around it} -setup {
    magic::reset
} -body {
    set r [nutcap::mimcap w 4 l 5]
    lassign [lindex [magic::of mimcap] 0] l cx1 cy1 cx2 cy2
    lassign [lindex [magic::of metal3] 0] l mx1 my1 mx2 my2
    list [format %.2f [expr {$cx2 - $cx1}]] [format %.2f [expr {$cy2 - $cy1}]] \
        [format %.2f [expr {$mx2 - $cx2}]] [lindex [dict get $r pins top] 0 0] [lindex [dict get $r pins bot] 0 0]
} -result {4.00 5.00 0.14 metal4 metal3}

# ---- the grid (design review of the first cells, F1) ----
# A box is placed by its start edge or its centre on the 5 nm grid and then
# given its full width; an argument off the grid is refused, never rounded.
test grid-steps {a length on the grid is a whole count of 5 nm steps} -body {
    list [nutcap::steps 1.005] [nutcap::steps -0.515] [nutcap::steps 0.1]
} -result {201 -103 20}
test grid-off {a length half a step off the grid is refused with the rule} -body {
    nutcap::steps 1.0025 "finger width"
} -returnCodes error -match glob -result "*finger width = 1.0025 um is off the 5 nm grid (x.1b)*"
test grid-mid-odd {the centre of a box of an odd count of steps lies on the grid, half a step left} -body {
    list [format %.3f [nutcap::mid 1.0 0.515]] [format %.3f [nutcap::mid 1.0 0.52]]
} -result {1.255 1.260}
test grid-span-full {a box placed by its centre keeps its full width, odd or even} -body {
    set r {}
    foreach {c w} {1.255 0.515 1.2575 0.17 2.0 0.26 -0.13 0.26} {
        if {[catch {nutcap::span $c $w} s]} { lappend r "refused $c"; continue }
        lassign $s a b
        lappend r [format "%.3f %.3f %.3f" $a $b [expr {$b - $a}]]
    }
    set r
} -result {{1.000 1.515 0.515} {refused 1.2575} {1.870 2.130 0.260} {-0.260 0.000 0.260}}
test grid-span-inverse {span of mid gives back the box, for widths of 1 to 120 steps} -body {
    set bad {}
    for {set n 1} {$n <= 120} {incr n} {
        set w [expr {$n * 0.005}]
        lassign [nutcap::span [nutcap::mid 0.735 $w] $w] a b
        if {abs($a - 0.735) > 1e-9 || abs($b - 0.735 - $w) > 1e-9} { lappend bad $n }
    }
    set bad
} -result {}
test paint-offgrid {paint refuses an edge off the grid instead of rounding it} -setup {
    magic::reset
} -body {
    nutcap::paint via1 0.0025 0 0.2625 0.26
} -returnCodes error -match glob -result "*edge of a via1 box = 0.0025 um is off the 5 nm grid*"
test paint-one-step {a box one grid step wide and high is painted} -setup {
    magic::reset
} -body {
    nutcap::paint metal1 1 1 1.005 1.005
} -result {metal1 1.000 1.000 1.005 1.005}
test paint-empty-y {a box of no height fails} -body {
    nutcap::paint metal1 1 1 2 1
} -returnCodes error -match glob -result "*empty box*"
test paint-negative-y {a box whose top is under its bottom fails} -body {
    nutcap::paint metal1 1 2 2 1.995
} -returnCodes error -match glob -result "*empty box*"
test mosrow-offgrid {a finger width off the grid is refused} -body {
    nutcap::mosrow type n w 1.0025 l 0.5 gates {g} sd {s d} buses {s d}
} -returnCodes error -match glob -result "*w = 1.0025 um is off the 5 nm grid (x.1b)*"
test tgate-offgrid {a tgate width off the grid is refused} -body {
    nutcap::tgate wn 1.0025 wp 2 nf 2
} -returnCodes error -match glob -result "*wn = 1.0025 um is off the 5 nm grid (x.1b)*"
test tgate-offgrid-place {a tgate placed off the grid is refused} -body {
    nutcap::tgate wn 1 wp 2 nf 2 y 0.0025
} -returnCodes error -match glob -result "*y = 0.0025 um is off the 5 nm grid (x.1b)*"
test mimcap-offgrid {a MIM side off the grid is refused} -body {
    nutcap::mimcap w 4.0025 l 4
} -returnCodes error -match glob -result "*w = 4.0025 um is off the 5 nm grid (x.1b)*"
test ring-offgrid {a ring around a box off the grid is refused} -body {
    nutcap::guardring type p box {0 0 3.0025 2} net vss
} -returnCodes error -match glob -result "*box corner 3.0025 um is off the 5 nm grid*"
test tgate-l515-ongrid {the 0.515 um tgate: every painted box and every returned pin lies on the grid, and each via1 has its full drawn width (7 contact columns a row, 2 straps of 2: 18 via1)} -setup {
    magic::reset
} -body {
    set r [nutcap::tgate wn 2.5 wp 5 l 0.515 nf 4]
    set off 0
    set boxes [concat $magic::painted {*}[dict values [dict get $r pins]]]
    foreach b $boxes {
        foreach v [lrange $b 1 4] {
            if {abs($v / 0.005 - round($v / 0.005)) > 1e-6} { incr off }
        }
    }
    set v1 [nutcap::drawn via1]
    set narrow 0
    foreach b [magic::of via1] {
        lassign $b l x1 y1 x2 y2
        if {abs($x2 - $x1 - $v1) > 1e-6 || abs($y2 - $y1 - $v1) > 1e-6} { incr narrow }
    }
    list [expr {[llength $boxes] > 100}] $off [llength [magic::of via1]] $narrow
} -result {1 0 18 0}

# ---- each limit of the library just inside and just outside ----
test mosrow-width-edge {a finger of exactly 0.42 um (difftap.2) is drawn, 0.415 um is refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::mosrow type n w 0.42 l 0.5 gates {g} sd {s d} buses {s d}] devices]]
    list $ok [catch {nutcap::mosrow type n w 0.415 l 0.5 gates {g} sd {s d} buses {s d}} m] [string match "*difftap.2*" $m]
} -result {1 1 1}
test mosrow-length-edge {a gate of exactly 0.50 um (poly.13) is drawn, 0.495 um is refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::mosrow type n w 1 l 0.5 gates {g} sd {s d} buses {s d}] devices]]
    list $ok [catch {nutcap::mosrow type n w 1 l 0.495 gates {g} sd {s d} buses {s d}} m] [string match "*poly.13*" $m]
} -result {1 1 1}
test mosrow-dummies-edge {zero dummies are drawn, -1 is refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::mosrow type n w 1 l 0.5 gates {g} sd {s d} buses {s d} dummies 0] devices]]
    list $ok [catch {nutcap::mosrow type n w 1 l 0.5 gates {g} sd {s d} buses {s d} dummies -1 tie vss} m] [string match "*not a count*" $m]
} -result {1 1 1}
test tgate-nf-edge {2 fingers are drawn; 0 and 3 are refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::tgate wn 1 wp 1 nf 2] devices]]
    list $ok [catch {nutcap::tgate wn 1 wp 1 nf 0}] [catch {nutcap::tgate wn 1 wp 1 nf 3}]
} -result {6 1 1}
test mimcap-width-edge {a MIM of exactly 2.0 um wide is drawn, 1.995 um is refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::mimcap w 2.0 l 4] devices]]
    list $ok [catch {nutcap::mimcap w 1.995 l 4} m] [string match "*under the minimum 2.0 um*" $m]
} -result {1 1 1}
test mimcap-length-edge {a MIM of exactly 2.0 um long is drawn, 1.995 um is refused} -setup {
    magic::reset
} -body {
    set ok [llength [dict get [nutcap::mimcap w 4 l 2.0] devices]]
    list $ok [catch {nutcap::mimcap w 4 l 1.995} m] [string match "*under the minimum 2.0 um*" $m]
} -result {1 1 1}
test ring-size-edge {a ring around a box one step wide is drawn; one of no height is refused} -setup {
    magic::reset
} -body {
    set r [nutcap::guardring type p box {0 0 0.005 1} net vss]
    list [llength [dict get $r ring]] [catch {nutcap::guardring type p box {0 0 1 0} net vss}]
} -result {4 1}
test bbox-orders {the bounding box is the same whichever box comes first} -body {
    set a {m 0 1 2 3}; set b {m -1 2 1 5}
    list [nutcap::bbox_of [list $a $b]] [nutcap::bbox_of [list $b $a]]
} -result {{-1 1 2 5} {-1 1 2 5}}

# ---- in Magic: a mosrow with end dummies is clean in Magic's full DRC ----
test mosrow-magic {a mosrow with end dummies in a guard ring around the cell: Magic DRC clean, 4 devices extracted, both dummies tied} -body {
    set dir [file join [pwd] build/tests]
    file mkdir $dir
    set script [file join $dir mosrow_dummies.tcl]
    set f [open $script w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin mosrow_dummies
        set r [nutcap::mosrow type n w 1 l 0.5 gates {g g} sd {s d s} buses {s d} dummies 1 tie vss]
        nutcap::guardring type p cell mosrow_dummies net vss
        cd @DIR@
        magic::select top cell
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o mosrow_dummies.spice
        set f [open mosrow_dummies.spice]; set sp [read $f]; close $f
        magic::drc style drc(full)
        magic::drc check
        magic::drc catchup
        set n 0
        foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
        # A dummy is tied off when its gate is on its own source or drain net.
        set tied 0
        foreach line [split $sp \n] {
            if {[regexp {^X\S+ (\S+) (\S+) (\S+) } $line -> d g s] && ($g eq $d || $g eq $s)} { incr tied }
        }
        puts "RESULT drc=$n devices=[regexp -all -line {^X} $sp] tied=$tied"
    }]
    close $f
    set rc [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "source $script\nexit 0\n" 2>@1} out]
    if {![regexp {RESULT (drc=\d+ devices=\d+ tied=\d+)} $out -> res]} { error "magic gave no result: [string range $out end-600 end]" }
    set res
} -result {drc=0 devices=4 tied=2}


# ---- in Magic: the tgate at a gate length on an odd multiple of the grid ----
# Design review of the first cells, F1: with L = 0.515 um the gate centres lie
# half a grid step off the grid; a via1 whose two edges were rounded apart came
# out 0.255 um wide, Magic wrote no cut for it into the GDS and phi was open on
# one n and one p gate.  Two Magic runs: the first builds the cell with the
# library and runs Magic's full DRC on the .mag; the second reads only the
# GDS, as the sign-off's LVS does, and extracts it: each of the 12 gates
# (6 on phi, 6 on phib, dummies included) must be on its named net.
proc magic_batch {script} {
    set rc [catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "if {\[catch {source $script} e\]} {puts \"RESULT error: \$e\"}\nexit 0\n" 2>@1} out]
    return $out
}
test tgate-l515-magic {tgate wn 2.5 wp 5 l 0.515 nf 4: Magic DRC clean on the .mag, and its GDS extracts with every gate on phi or phib; finish refuses a port with no label} -body {
    set dir [file join [pwd] build/tests/tgate_l515]
    file delete -force $dir
    file mkdir $dir
    set s1 [file join $dir build.tcl]
    set f [open $s1 w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin tgate_l515
        nutcap::tgate wn 2.5 wp 5 l 0.515 nf 4
        nutcap::finish tgate_l515 {a b phi phib vdd vss} @DIR@
        magic::drc style drc(full)
        magic::select top cell
        magic::drc check
        magic::drc catchup
        set n 0
        foreach {why boxes} [magic::drc listall why] { incr n [llength $boxes] }
        puts "RESULT drc=$n"
    }]
    close $f
    set s2 [file join $dir extract.tcl]
    set f [open $s2 w]
    puts $f [string map [list @ROOT@ [pwd] @DIR@ $dir] {
        # finish refuses a port with no label (Magic's findlabel only prints).
        source @ROOT@/lib/nutcap/nutcap.tcl
        nutcap::begin nolabel
        nutcap::mimcap w 4 l 4
        set rc [catch {nutcap::finish nolabel {top bot nosuch} @DIR@} e]
        puts "RESULT2 rc=$rc [string match {*no port 3 'nosuch'*} $e]"
        cd @DIR@
        magic::gds read tgate_l515.gds
        magic::load tgate_l515
        magic::select top cell
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o tgate_l515_gds.spice
        set f [open tgate_l515_gds.spice]; set sp [read $f]; close $f
        set g {}
        foreach line [split $sp \n] {
            if {[regexp {^X\S+ \S+ (\S+) \S+ } $line -> gate]} { dict incr g $gate }
        }
        puts "RESULT gates=[lsort -stride 2 -index 0 $g]"
    }]
    close $f
    set o1 [magic_batch $s1]
    if {![regexp {RESULT (drc=\d+)} $o1 -> r1]} { error "magic build gave no result: [string range $o1 end-600 end]" }

    if {![file exists [file join $dir tgate_l515.gds]]} { error "no GDS written" }
    set o2 [magic_batch $s2]
    if {![regexp {RESULT (gates=.*)} $o2 -> r2]} { error "magic extraction gave no result: [string range $o2 end-600 end]" }
    if {![regexp {RESULT2 (rc=\d \d)} $o2 -> r3]} { error "magic gave no result for the missing label: [string range $o2 end-600 end]" }
    list $r1 [string trim $r2] $r3
} -result {drc=0 {gates=phi 6 phib 6} {rc=1 1}}
