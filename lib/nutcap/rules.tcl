# Nutcap rule values: every number a primitive paints by.
#
# SKY130 periphery rules for the 5 V (g5v0d10v5, thick-oxide) devices and the
# MIM capacitor, in um, named as in the kit's rule manual ("SkyWater SKY130 PDK
# periodic table of rules", sections difftap, poly, licon, li, ct, m1 to m4,
# via to via3, capm, nwell, x).  Where Magic's sky130A technology draws a
# contact as its cut plus the metal enclosure (via1, via2, via3, the MIM
# contact), the drawn size is a derived value below, named for its parts.
# A primitive never writes a rule number itself: it calls [nutcap::rule NAME].

namespace eval nutcap {
    variable rules
    array set rules {
        x.1b          0.005
        difftap.2     0.42
        difftap.3     0.27
        difftap.14    0.29
        difftap.15a   0.30
        difftap.15b   0.37
        difftap.17    0.33
        difftap.18    0.34
        difftap.19    0.33
        difftap.20    0.76
        nwell.1       0.84
        poly.1a       0.15
        poly.2        0.21
        poly.4        0.075
        poly.7        0.25
        poly.8        0.13
        poly.13       0.50
        licon.1       0.17
        licon.2       0.17
        licon.5a      0.04
        licon.5c      0.06
        licon.7       0.12
        licon.8       0.05
        licon.8a      0.08
        licon.9       0.235
        licon.11      0.055
        li.1          0.17
        li.3          0.17
        li.5          0.08
        li.6          0.0561
        ct.1          0.17
        ct.2          0.19
        m1.1          0.14
        m1.2          0.14
        m1.4          0.03
        m1.5          0.06
        m1.6          0.083
        via.1a        0.15
        via.2         0.17
        via.4a        0.055
        via.5a        0.085
        m2.1          0.14
        m2.2          0.14
        m2.4          0.055
        m2.5          0.085
        m2.6          0.0676
        via2.1a       0.20
        via2.2        0.20
        via2.4        0.04
        via2.4a       0.085
        m3.1          0.30
        m3.2          0.30
        m3.4          0.065
        m3.6          0.24
        via3.1        0.20
        via3.2        0.20
        via3.4        0.06
        via3.5        0.09
        m4.1          0.30
        m4.2          0.30
        m4.3          0.065
        m4.4a         0.24
        capm.1        1.00
        capm.2a       0.84
        capm.3        0.14
        capm.4        0.08
        capm.5        0.08
        capm.8        0.10
        capm.11       1.34
    }
    # Not a drawing rule: the smallest cap_mim_m3_1 side the kit's model and
    # device generator take (the generator's defaults, wmin lmin 2.00 um).
    set rules(capm.model_min) 2.00
}

# The value of one rule, in um.  An unknown name is an error, never a default.
proc nutcap::rule {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "nutcap: unknown rule '$name' (not in lib/nutcap/rules.tcl)"
    }
    return $rules($name)
}

# Drawn sizes of Magic's stacked contacts: the cut plus its enclosure on both
# sides, as Magic's sky130A technology draws them (via.1a + 2 via.4a = 0.26 um,
# via2.1a + 2 via2.4 = 0.28 um, via3.1 + 2 via3.4 = 0.32 um).
proc nutcap::drawn {what} {
    switch -- $what {
        via1   { return [nutcap::grid [expr {[rule via.1a] + 2 * [rule via.4a]}]] }
        via2   { return [nutcap::grid [expr {[rule via2.1a] + 2 * [rule via2.4]}]] }
        via3   { return [nutcap::grid [expr {[rule via3.1] + 2 * [rule via3.4]}]] }
        mimcc  { return [nutcap::grid [expr {[rule via3.1] + 2 * [rule via3.4]}]] }
        default { error "nutcap: no drawn size for '$what'" }
    }
}

# Round a length to the manufacturing grid (x.1b); refuse a value that is not
# a number.  Only for values that are on the grid but for floating-point
# noise, or for rounding a computed size that is then checked (gridup).
proc nutcap::grid {v} {
    if {![string is double -strict $v]} { error "nutcap: '$v' is not a length in um" }
    set g [rule x.1b]
    return [expr {round($v / $g) * $g}]
}

# Round up to the grid: used where a rounded value must still meet a minimum.
proc nutcap::gridup {v} {
    set g [rule x.1b]
    return [expr {ceil($v / $g - 1e-9) * $g}]
}

# A length as a whole count of grid steps (x.1b, 5 nm).  A value off the grid
# is refused with a message naming WHAT: rounding it silently would move an
# edge by half a step, and a box whose two edges round apart loses a step of
# its width (a via1 of 0.255 um gets no cut; design review of the first
# cells, F1).
proc nutcap::steps {v {what length}} {
    if {![string is double -strict $v]} { error "nutcap: $what '$v' is not a length in um" }
    set g [rule x.1b]
    set n [expr {round($v / $g)}]
    if {abs($v / $g - $n) > 1e-6} {
        error "nutcap: $what = $v um is off the [format %g [expr {$g * 1000}]] nm grid (x.1b)"
    }
    return $n
}

# The same, returning the length itself on the grid, written to the nm.
proc nutcap::ongrid {v {what length}} {
    return [format %.3f [expr {[steps $v $what] * [rule x.1b]}]]
}

# The centre, on the grid, of a box of width W that starts at X: X plus the
# whole steps of half of W (for an odd count of steps, half a step left of
# the true centre).  Both X and W must be on the grid.
proc nutcap::mid {x w} {
    set g [rule x.1b]
    return [format %.3f [expr {([steps $x position] + [steps $w width] / 2) * $g}]]
}

# A box of full width W placed by its centre C on the grid: {start end},
# start = C less the whole steps of half of W, end = start + W, so that the
# width is never rounded.  The inverse of mid: [span [mid X W] W] is {X X+W}.
proc nutcap::span {c w} {
    set g [rule x.1b]
    set n [steps $w width]
    set s [expr {[steps $c centre] - $n / 2}]
    return [list [format %.3f [expr {$s * $g}]] [format %.3f [expr {($s + $n) * $g}]]]
}

# Paint LAYER over a box given in um into the current edit cell.  Every edge
# must lie on the grid (it is never rounded here: see steps), and the box must
# have size in x and in y.
proc nutcap::paint {layer x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $v]} { error "nutcap: box corner '$v' is not a number" }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "nutcap: empty box $x1 $y1 $x2 $y2 for $layer"
    }
    set b [list]
    foreach v [list $x1 $y1 $x2 $y2] { lappend b [ongrid $v "edge of a $layer box"] }
    magic::box values {*}[lmap v $b {format %.3fum $v}]
    magic::paint $layer
    return [list $layer {*}$b]
}

# Put a port label NET on LAYER at the centre of a box (a pin of the top cell).
proc nutcap::label {net layer x1 y1 x2 y2} {
    set b [list]
    foreach v [list $x1 $y1 $x2 $y2] { lappend b [format %.3fum [ongrid $v "edge of label $net"]] }
    magic::box values {*}$b
    magic::label $net FreeSans 0.1um 0 0 0 c $layer
}

# Add a box to a pin dict: pins NET -> list of {layer x1 y1 x2 y2}.
proc nutcap::addpin {pinsVar net box} {
    upvar 1 $pinsVar pins
    dict lappend pins $net $box
}

# Bounding box of a list of {layer x1 y1 x2 y2} boxes.
proc nutcap::bbox_of {boxes} {
    if {[llength $boxes] == 0} { error "nutcap: bounding box of nothing" }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b l a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
