#!/usr/bin/env tclsh
# caparray.tcl: the limits of the caparray bench's rows (Nutcap architecture,
# sections 1, 3 and 4), set before any simulated value, each printed with its
# reason.  The cell caparray holds the SHA's Cin and Cfb of each side, 4 units
# of cap_mim_m3_1 8.14 x 8.14 um each (doc/sizing.md: sha_c_pf 0.55 pF,
# sha_unit), in a common-centroid 4 x 4 with a ring of 20 dummies
# (lib/nutcap/caparray.tcl).  The bench (benches/caparray.spice) measures C of
# each capacitor, Cin/Cfb of each side, each top plate's parasitic (the Cp of
# the hold feedback factor) and each bottom plate's parasitic.
#
# Sourced by analysis/sizing.tcl, whose inputs it reads (num: the kit's MIM
# model mim, the unit's plates plate, Magic's layer table xcap, c_lo_margin)
# and by way of it analysis/sha.tcl (sv: the gain row's shares, the MIM
# mismatch term, the top plate's wiring budget).  Run alone from the
# project's root it prints its own rows:
#   tclsh analysis/caparray.tcl
# and exits non-zero on a missing or garbled input, or when a figure it
# prints lies outside a limit it prints.  tests/caparray_bench.test holds the
# printed limits equal to the rows of signoff/primitives.toml.

# ---- inputs ---------------------------------------------------------------

# The array: one unit's cap box w x l (um), units a capacitor, dummies.
dict set carr unit {w 8.14 l 8.14 n 4 n_dummy 20}

# What Magic's layer table adds beyond sizing.tcl's xcap (aF/um2 for areas,
# aF/um for edges; $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section
# extract, style ngspice, the nominal table):
#   m2_sub, m2_edge: defaultareacap, defaultperimeter allm2 metal2;
#   m3m2, m3m2_edge: defaultoverlap, defaultsideoverlap allm3 metal3 allm2
#     metal2 (met3 over met2, and a met3 edge onto met2 beyond it);
#   m2m3_edge: defaultsideoverlap allm2 metal2 allm3 metal3 (a met2 edge up
#     onto met3 beyond it); m3m4_edge: the same, met3 up onto met4;
#   sw2, sw3, sw4: defaultsidewall of met2, met3, met4, with their offsets:
#     two facing edges s um apart couple sw / (s + offset) aF per um of
#     facing length (measured with Magic 8.3 on two met3 lines 20 um long,
#     0.3 um apart: 2.114 fF = 20 um x 74.0 / (0.3 + 0.40) aF/um).
dict set carr xcap {m2_sub 17.5 m2_edge 37.76 m3m2 86.19 m3m2_edge 69.85
    m2m3_edge 44.43 m3m4_edge 42.64
    sw2 50.0 sw2_off 0.30 sw3 74.0 sw3_off 0.40 sw4 94.0 sw4_off 0.57}

# The least spacings (um) that lib/nutcap/caparray.tcl draws between two
# nets: met2 tracks and joins m2.2 apart, met3 buses m3.2 apart, a met4 pad
# m4.2 from the other net's spine; met3 plates capm.11 - capm.3 = 1.20 um
# apart; met4 unit straps (cap box less capm.4 - m4.3 on each side) at least
# 2 (capm.3 + capm.4 - m4.3) + 1.20 = 1.51 um apart.
dict set carr space {m2 0.14 m3 0.30 m4 0.30 plate 1.20 strap 1.51}

# Each net's metal as layout/caparray.tcl draws it: area (um2) and perimeter
# (um) of each layer, from the area and perimeter fields (not the
# capacitances) of the node lines of Magic's extraction of the cell
# (build/signoff/primitives/cells/caparray/flat.ext, `signoff run
# signoff/primitives.toml` of build/layout/caparray.gds as built at 00:56
# UTC on 24 Dec 2026; the file counts in units of 5 nm).
# Both top nets alike, all four bottom nets alike:
#   top: met4 = 8 unit straps, 4 pair bridges, the stubs and pads and the
#     spine; met3 = its two jumpers under the other spine;
#   bot: met3 = its 4 plates and 2 buses; met2 = stubs, tracks and the join.
# The limits were set from these before any simulated value.  The drawing was
# changed after (the vias at the head or foot of each tab and the spines'
# start, to make Cin and Cfb see the same wiring): its extraction now reads
# bottom met3 336.94 um2 and 341.72 um, met2 46.39 um2 and 334.18 um, top
# met4 547.13 um2 and 381.88 um, top met3 0.62 um2 on top_n only.  The limits
# stay as set, from the figures below: the larger drawing would only widen
# the upper bounds (of C and of the bottom plate's parasitic), and a limit is
# never eased; the measured values lie far inside them (doc/caparray.md).
dict set carr drawn {top {m4_a 545.5593 m4_p 373.690 m3_a 1.9304 m3_p 11.680}
    bot {m3_a 330.1672 m3_p 300.680 m2_a 46.9952 m2_p 338.480}}

# Digits of the printed ratio limits (rounded inward: a limit from a share
# is never widened by its rounding).
dict set carr ratio_digits 6

proc cav {args} { global carr; return [input_number $carr carr/ $args] }

# ---- the unit ---------------------------------------------------------------

# C (F) of one unit at cap corner k (nom, high, low): the kit's model,
# ca (w + dw)(l + dw) (sizing.tcl's mim inputs).
proc cunit {k} {
    set dw [num mim $k dw]
    return [expr {[num mim $k ca]*([cav unit w] + $dw)*([cav unit l] + $dw)}]
}

# The unit's plates as lib/nutcap/mimcap.tcl paints them (sizing.tcl's plate
# inputs): met3 (tab + 2 capm.3 + w) x (2 capm.3 + l), its body without the
# tab (2 capm.3 + w) x (2 capm.3 + l), and the met4 strap (cap box less
# capm.4 - m4.3 on each side).  Areas um2, edges um.
proc unit_plates {} {
    set w [cav unit w]; set l [cav unit l]
    set s3 [num plate capm_3]
    set in4 [expr {[num plate capm_4] - [num plate m4_3]}]
    set w3 [expr {[num plate tab] + 2*$s3 + $w}]; set l3 [expr {2*$s3 + $l}]
    set w4 [expr {$w - 2*$in4}]; set l4 [expr {$l - 2*$in4}]
    return [dict create a3 [expr {$w3*$l3}] p3 [expr {2*($w3 + $l3)}] \
                a3body [expr {(2*$s3 + $w)*$l3}] a4 [expr {$w4*$l4}] p4 [expr {2*($w4 + $l4)}]]
}

# Same-layer coupling (aF/um of facing edge) at s um: sw / (s + offset).
proc sidewall {layer s} {
    return [expr {[cav xcap $layer]/($s + [cav xcap ${layer}_off])}]
}

# ---- the mismatch of Cin/Cfb (by hand; not simulated in the test suite) ------

# The kit's MIM mismatch term: each instance of cap_mim_m3_1 draws
#   carea = ca wc lc (1 + AGAUSS(0, 1, 1) sw_mm_cmim / sqrt(wc lc mult)),
# wc = w + dw, lc = l + dw, mult = 1 (one instance a unit), sw_mm_cmim =
# 4.7e-3 ($PDK_ROOT/sky130A/libs.tech/combined/continuous/
# models_capacitors.spice, .subckt sky130_fd_pr__cap_mim_m3_1;
# models_global.spice; sha.tcl's mim mm).  One unit: sigma_u = sw_mm_cmim /
# sqrt(wc lc) at tt (dw nominal).  A capacitor of n independent units:
# sigma_C = sigma_u / sqrt(n).  Cin/Cfb of one side, two independent
# capacitors: sigma_r = sqrt(2) sigma_C.  Returns {sigma_u sigma_C sigma_r},
# relative.
proc ratio_sigma {} {
    set dw [num mim nom dw]
    set su [expr {[sv mim mm]/sqrt(([cav unit w] + $dw)*([cav unit l] + $dw))}]
    set sc [expr {$su/sqrt([cav unit n])}]
    return [list $su $sc [expr {sqrt(2.0)*$sc}]]
}

# ---- the limits ---------------------------------------------------------------

# The limits of the caparray rows.  Returns a dict, capacitances in F, the
# ratio's bounds relative (its error Cin/Cfb - 1).
#
#  c_min, c_max: C of one capacitor, top to its own bottom.  The model's
#   n ca (w + dw)(l + dw) at cap low less c_lo_margin (the extraction only
#   adds) to the model at cap high plus c_tb, a bound on all that the
#   extraction can put between a top net and one of its bottom nets:
#     the top's met4 at the met4-over-met3 coefficients: its area at m4m3,
#     less the n straps that lie over the other capacitor's plates; every
#     edge at the full m4m3_edge plus the up-fringe m3m4_edge of a met3
#     edge beneath (as if nothing beyond the edge took a share);
#     its met3 jumpers at the largest met3 coefficients (m3m2 below, m4m3
#     above; edges down m3m2_edge, up m3m4_edge, and the sidewall at the
#     least met3 spacing).
#   A unit too many or too few on a capacitor (+-0.14 pF) falls outside.
#
#  ratio: Cin/Cfb of a side within 1 +- e_sys at the 9 corner-temperatures,
#   and within 1 +- e_share over 40 mismatch samples at tt 27 C.
#   The gain row (0.2 %) is shared at ss 125 C: settling 0.05 %, 1/(A beta)
#   0.09 %, the capacitor ratio the rest, 0.06 % (analysis/sha.tcl, share;
#   Nutcap architecture, section 2).  The hold gain of a side is
#   G = 1 + Cin/Cfb ("Sample and Hold Amplifiers for Pipelined A/D
#   Converters", section 3, Eq. 11, 12), so at Cin = Cfb the gain error of a
#   side is half the ratio error: e_share = 2 x 0.06 % = 0.12 % on the
#   ratio.  Two parts take it:
#   - the random part, the kit's mismatch term (ratio_sigma), worst of 40
#     samples taken at nsigma = 2.5 (sha.tcl's mim nsigma);
#   - the systematic part: what the routing adds between a top net and each
#     of its bottom nets (c_tb above) is not the same for Cin and Cfb, and
#     Cin/Cfb = (C + c_in)/(C + c_fb) ~ 1 + (c_in - c_fb)/C.  Like units of
#     one model cancel in the ratio at every corner (the model's C moves
#     alike for all 16 units), so the ratio at the 9 corner-temperatures,
#     with no mismatch drawn, shows this part alone; it is in every sample
#     too, where the random part adds to it.  Parasitics of a plate to
#     other nets (vss, the other side) do not enter the ratio: a top
#     plate's enter beta (the 1/(A beta) share), a bottom plate's load the
#     switch or the output.  A top plate's coupling to the other side's
#     bottom plates (the bench's cx figures) enters the differential gain
#     as 1 + (Cin - cx_in)/(Cfb - cx_fb); it lies inside the ctop row.
#   So the systematic part may take e_sys = e_share - nsigma sigma_r at the
#   corners, and every sample must hold e_share.  The layer table cannot
#   bound c_in - c_fb to that: c_tb is about 10 % of C, so this limit comes
#   from the share alone, and the routing is held to it by simulation.
#
#  ctop_max: a top plate's parasitic to every net but its own bottoms.
#   Layer-table bound: the straps' area lies over their own plates (held
#   alike, shielded); route met4 area at m4m3; strap edges at m4m3_edge
#   plus the met4 sidewall at the least strap spacing; route edges at
#   m4m3_edge + m3m4_edge + the met4 sidewall at the least met4 spacing;
#   jumpers as in c_tb.  The row takes the smaller of this bound and the
#   top wiring the SHA's sizing took for beta (sha.tcl, opamp c_top_wire):
#   the sizing holds only if the array stays within it.  Min 0: the straps'
#   area is shielded.
#
#  cbot_min, cbot_max: a bottom plate's parasitic to every net but its own
#   top.  Min: its n plates' bodies (the tab aside, where its own met2 stub
#   runs under) over bare substrate, area term m3_sub.  Max, the layer
#   table in full: plate area at m3_sub (nothing of another net over or
#   under a plate: lib/nutcap/caparray.tcl); plate edges down at m3m2_edge,
#   up at m3m4_edge, plus a neighbour strap's edge onto it at m4m3_edge and
#   the met3 sidewall across the plate gap; bus and pad met3 at m3m2 and
#   its edges down, up and sidewall at the least met3 spacing; met2 at
#   m2_sub + m3m2 (under another net's bus), its edges at m2_edge +
#   m2m3_edge + the met2 sidewall at the least met2 spacing.
#
# Every bound comes from the model, the drawn metal and the layer table,
# before any simulated value; none is fitted to one.
proc caparray_limits {} {
    set n [cav unit n]
    set u [unit_plates]
    dict with u {}
    set af 1e-18
    foreach k {m4m3 m4m3_edge m3_sub m3_edge} { set x($k) [num xcap $k] }
    foreach k {m2_sub m2_edge m3m2 m3m2_edge m2m3_edge m3m4_edge} { set x($k) [cav xcap $k] }
    foreach k {m4_a m4_p m3_a m3_p} { set top($k) [cav drawn top $k] }
    foreach k {m3_a m3_p m2_a m2_p} { set bot($k) [cav drawn bot $k] }
    set straps [expr {2*$n}]
    if {$top(m4_a) < $straps*$a4 || $top(m4_p) < $straps*$p4} {
        error "the top net's drawn met4 ($top(m4_a) um2, $top(m4_p) um) is less than its $straps straps"
    }
    if {$bot(m3_a) < $n*$a3 || $bot(m3_p) < $n*$p3} {
        error "the bottom net's drawn met3 ($bot(m3_a) um2, $bot(m3_p) um) is less than its $n plates"
    }
    set sw2 [sidewall sw2 [cav space m2]]
    set sw3 [sidewall sw3 [cav space m3]]
    set sw4 [sidewall sw4 [cav space m4]]
    set sw3p [sidewall sw3 [cav space plate]]
    set sw4s [sidewall sw4 [cav space strap]]
    # The jumpers (met3 of a top net), in c_tb and ctop alike.
    set jump [expr {$top(m3_a)*($x(m3m2) + $x(m4m3)) + $top(m3_p)*($x(m3m2_edge) + $x(m3m4_edge) + $sw3)}]
    # C top to one bottom.
    set ctb [expr {(($top(m4_a) - $n*$a4)*$x(m4m3) + $top(m4_p)*($x(m4m3_edge) + $x(m3m4_edge)) + $jump)*$af}]
    set c_lo [expr {$n*[cunit low]}]; set c_nom [expr {$n*[cunit nom]}]; set c_hi [expr {$n*[cunit high]}]
    # Cin/Cfb.
    lassign [ratio_sigma] su sc sr
    set share [expr {([sv cond gain_max]/100.0 - [sv share settle] - [sv share finite_gain])}]
    if {$share <= 0} { error "the gain row leaves no share for the capacitor ratio ([format %.4g [expr {100*$share}]] %)" }
    set e_share [expr {2*$share}]
    set e_rand [expr {[sv mim nsigma]*$sr}]
    set e_sys [expr {$e_share - $e_rand}]
    if {$e_sys <= 0} { error "the mismatch of Cin/Cfb ([format %.4f [expr {100*$e_rand}]] % at [sv mim nsigma] sigma) takes the whole share ([format %.4f [expr {100*$e_share}]] %)" }
    # Top plate.
    set route4_a [expr {$top(m4_a) - $straps*$a4}]
    set route4_p [expr {max(0.0, $top(m4_p) - $straps*$p4)}]
    set ctop [expr {($route4_a*$x(m4m3) + $straps*$p4*($x(m4m3_edge) + $sw4s) \
                     + $route4_p*($x(m4m3_edge) + $x(m3m4_edge) + $sw4) + $jump)*$af}]
    set budget [sv opamp c_top_wire]
    # Bottom plate.
    set bus3_a [expr {$bot(m3_a) - $n*$a3}]
    set bus3_p [expr {max(0.0, $bot(m3_p) - $n*$p3)}]
    set cbot_max [expr {($n*$a3*$x(m3_sub) + $n*$p3*($x(m3m2_edge) + $x(m3m4_edge) + $x(m4m3_edge) + $sw3p) \
                         + $bus3_a*$x(m3m2) + $bus3_p*($x(m3m2_edge) + $x(m3m4_edge) + $sw3) \
                         + $bot(m2_a)*($x(m2_sub) + $x(m3m2)) + $bot(m2_p)*($x(m2_edge) + $x(m2m3_edge) + $sw2))*$af}]
    set cbot_min [expr {$n*$a3body*$x(m3_sub)*$af}]
    return [dict create c_lo $c_lo c_nom $c_nom c_hi $c_hi c_tb $ctb \
                c_min [expr {$c_lo*(1 - [num cond c_lo_margin])}] c_max [expr {$c_hi + $ctb}] \
                sigma_u $su sigma_c $sc sigma_r $sr share $share e_share $e_share e_rand $e_rand e_sys $e_sys \
                ctop_bound $ctop budget $budget ctop_max [expr {min($ctop, $budget)}] \
                cbot_min $cbot_min cbot_max $cbot_max plates $u]
}

# 1 +- e rounded inward at d digits: {lo hi}.
proc ratio_lim {e d} {
    set s [expr {10.0**$d}]
    set lo [expr {ceil((1 - $e)*$s - 1e-6)/$s}]
    set hi [expr {floor((1 + $e)*$s + 1e-6)/$s}]
    return [list [format %.${d}f $lo] [format %.${d}f $hi]]
}

# The printed rows, each {name value unit-and-reason} (sizing.tcl's row).
proc caparray_rows {} {
    set m [caparray_limits]
    dict with m {}
    set d [cav ratio_digits]
    set n [cav unit n]
    set r {}
    lappend r [list caparray_unit [fmt [list [cav unit w] [cav unit l] $n [cav unit n_dummy]] %g] "(unit cap box w, l um; units a capacitor; dummies)"]
    lappend r [list caparray_cmodel_ff [fmt [list [expr {$c_lo*1e15}] [expr {$c_nom*1e15}] [expr {$c_hi*1e15}]] %.2f] "fF (one capacitor, n ca (w + dw)(l + dw), cap low, nom, high)"]
    lappend r [list caparray_plates_um [fmt [lmap k {a3 p3 a4 p4} {dict get $plates $k}] %.3f] "um2 um um2 um (a unit: met3 area, perimeter; met4 strap area, perimeter)"]
    lappend r [list caparray_ctb_ff [format %.2f [expr {$c_tb*1e15}]] "fF (bound on what the extraction puts between a top net and one of its bottoms)"]
    lappend r [list limit_caparray_c_ff "[fflim $c_min min 1] [fflim $c_max max 1]" "fF (min n c_lo (1 - [num cond c_lo_margin]), max n c_hi + ctb)"]
    lappend r [list caparray_sigma_pct [fmt [list [expr {100*$sigma_u}] [expr {100*$sigma_c}] [expr {100*$sigma_r}]] %.4f] "% (kit's sw_mm_cmim / sqrt(wc lc) a unit at tt; a capacitor of $n; Cin/Cfb of a side)"]
    lappend r [list caparray_ratio_share_pct [fmt [list [expr {100*$share}] [expr {100*$e_share}] [expr {100*$e_rand}] [expr {100*$e_sys}]] %.4f] "% (gain share left by settling and 1/(A beta); on the ratio, x 2; random at [sv mim nsigma] sigma; systematic left)"]
    lappend r [list limit_caparray_ratio [ratio_lim $e_sys $d] "(Cin/Cfb at the 9 corner-temperatures: 1 +- systematic part, rounded inward)"]
    lappend r [list limit_caparray_ratio_mc [ratio_lim $e_share $d] "(Cin/Cfb, every one of [sv mim samples] mismatch samples at tt 27 C: 1 +- the share on the ratio)"]
    lappend r [list caparray_ctop_ff [fmt [list [expr {$ctop_bound*1e15}] [expr {$budget*1e15}]] %.2f] "fF (layer-table bound on a top plate's parasitic; top wiring the SHA's sizing took for beta)"]
    lappend r [list limit_caparray_ctop_ff "0.00 [fflim $ctop_max max 2]" "fF (min 0, straps shielded; max the smaller of the two)"]
    lappend r [list limit_caparray_cbot_ff "[fflim $cbot_min min 2] [fflim $cbot_max max 2]" "fF (min the plates' area term, max the layer table in full)"]
    return $r
}

# The analysis's own checks: the model's C at every cap corner inside the C
# row; the ratio limits around 1 and the corner row inside the samples' row.
proc caparray_check {} {
    set m [caparray_limits]
    set lo [fflim [dict get $m c_min] min 1]; set hi [fflim [dict get $m c_max] max 1]
    foreach k {low nom high} {
        check_range "caparray model C at cap $k" [expr {[cav unit n]*[cunit $k]*1e15}] $lo $hi fF
    }
    lassign [ratio_lim [dict get $m e_sys] [cav ratio_digits]] a b
    lassign [ratio_lim [dict get $m e_share] [cav ratio_digits]] c d
    check_range "caparray corner ratio limits" $a $c $d ""
    check_range "caparray corner ratio limits" $b $c $d ""
    check_range "caparray ratio 1 (schematic)" 1.0 $a $b ""
}

# ---- run alone: print the rows ---------------------------------------------------
if {![info exists ::caparray_main] && [info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::caparray_main 1
    if {[llength $argv] != 0} {
        puts stderr "caparray.tcl: usage: tclsh analysis/caparray.tcl"
        exit 1
    }
    if {![file exists analysis/sizing.tcl]} {
        puts stderr "caparray.tcl: analysis/sizing.tcl is missing (run from the project's root)"
        exit 1
    }
    set ::sizing_as_library 1
    if {[catch {
        source analysis/sizing.tcl
        # sizing.tcl sources analysis/caparray.tcl: this file is read again
        # after it, so that what runs is this file (an edited copy in a test).
        source [info script]
        set ::table [list "# caparray.tcl: the caparray bench's limits"]
        foreach x [caparray_rows] { row {*}$x }
        caparray_check
    } msg]} {
        puts stderr "caparray.tcl: $msg"
        exit 1
    }
    puts [join $::table \n]
}
