#!/usr/bin/env tclsh
# parts.tcl: the limits of the diffpair and mirror benches' rows (Nutcap
# architecture, sections 2, 3 and 4), set from the hand analysis before any
# simulated value, each printed with its reason.  The cells (doc/sizing.md,
# sha_w_um; L 0.5 um):
#   diffpair   half of the op-amp's input pair, pfet 11.335 um x 4 fingers a
#              side (45.34 um, half of sha.tcl's input device w_in 90.7 um),
#              common centroid; ports d1 d2 g1 g2 tail vdd.  The recycling
#              folded cascode splits each input device in two equal halves
#              (M1a, M1b; "The Recycling Folded Cascode", Assaad and
#              Silva-Martinez): the op-amp places two diffpairs.  4 fingers,
#              not 5: the pattern holds an even count a side (see pair).
#   diffpair_n another size, nfet 2.0 um x 4 fingers a side; d1 d2 g1 g2 tail vss.
#   mirror_n   the RFC's n mirror 1 : K = 3, wide-swing cascode, nfet unit
#              7.265 um x 0.5 um (output 21.8 um, the n source), cascode
#              fingers 13.70 um x 0.8 um; iref out vc vss.
#   mirror_p   the output branch's p source and cascode 1 : 4, pfet unit
#              9.05 um (output 36.2 um); iref out vc vdd.
#   mirror_n2, mirror_p2  other sizes, 1 : 2, unit 2.0 um, L 1.0 um, cascode.
# The benches (benches/diffpair.spice, benches/mirror.spice) measure the
# pair's gm and input offset at its bias, and each mirror's output to
# reference current ratio and output resistance at the two swing edges.
#
# Sourced by analysis/sizing.tcl after analysis/sha.tcl (it reads sha.tcl's
# design, proc sha_solve and sv, and the device table, devdata).  Run alone
# from the project's root it prints its own rows:
#   tclsh analysis/parts.tcl
# and exits non-zero on a missing or garbled input, or when a figure it
# prints lies outside a limit it prints.  tests/parts_bench.test holds the
# printed limits equal to the rows of signoff/primitives.toml.

# ---- inputs ---------------------------------------------------------------

# The pairs: finger width w (um), l (um), fingers a side nf, the kit's
# threshold mismatch avt (V um: delvto = sw_mm_vth0 / sqrt(l w mult),
# sw_mm_vth0 8.2 mV um nfet_g5v0d10v5, 12.0 mV um pfet; analysis/devices.tcl,
# its mismatch block), and the gm/Id (S/A) at which the bias is set at
# ss 125 C (diffpair: sha.tcl's gmid_in at its own current; diffpair_n: its
# current is set here, at the same gm/Id from the table).
# diffpair is one RFC half, w_in / 2 = 45.33 um a side.  nutcap::diffpair
# draws each side as nf/2 fingers in each of its two segments, so nf is
# even: at an odd nf a segment holds one finger more of one side and the
# swap no longer puts both sides' centroids on the row's centre.  nf 4 (the
# pattern diffpair_n is signed off with) of 11.335 um = 45.34 um: each
# segment ABBA is itself common centroid, and with the swapped segment a
# quadratic gradient along the row cancels too (both sides' second moments
# equal), which nf 6 would not give.
dict set parts pair {w 11.335 l 0.5 nf 4 avt 12.0e-3}
dict set parts pair_n {w 2.0 l 0.5 nf 4 avt 8.2e-3 gmid 10}

# The gm row's margin under the hand's figure: the hand analysis is held to
# ngspice within 10 % at each level (design review F3); a gm lower still
# is a design finding, not a spread of the table.
dict set parts gm {margin 0.10}

# The offset rows.  nsigma_lim: every one of the 40 samples within 4 sigma
# of the kit's threshold mismatch (P(|x| > 4 sigma) = 6.3e-5; over 40
# samples 0.25 %): a sample beyond it shows more than the kit's mismatch,
# a layout gradient or an unequal wiring resistance.  step_share: the part
# of the 1 V output step per side at the start of hold that the stored
# offset may add (see offset_limits).
dict set parts offset {nsigma_lim 4.0 step_share 0.01}

# The mirrors: unit finger w (um), l (um), ratio k (output fingers to the
# reference's one).  mirror_n and mirror_p take sha.tcl's gm/Id and L of
# the sources and cascodes (gmid_src, gmid_casc, l_out) and its currents;
# mirror_n2 and mirror_p2 are biased at gmid (S/A) from the table at
# ss 125 C, |Vds| 0.325 V (the bottom device's headroom).
dict set parts mirror_n  {type n w 7.265 l 0.5 k 3}
dict set parts mirror_p  {type p w 9.05 l 0.5 k 4}
dict set parts mirror_n2 {type n w 2.0 l 1.0 k 2 gmid 6}
dict set parts mirror_p2 {type p w 2.0 l 1.0 k 2 gmid 6}

# The output resistance rows.  vds_far: the cascode's |Vds| (V) at the edge
# away from its own, the table's highest (the bench gives it 2.0 V: the
# hand figure there is low, so the limit is too).  other_frac: the
# functional bound of the two other sizes, which serve no node of the SHA:
# half their hand figure (a cascode out of saturation, or none, falls by its
# gm/gds, 7 to 60 in the table).
dict set parts rout {vds_far 1.0 other_frac 0.5}

# The edges: each output 0.65 V to 2.65 V (Nutcap architecture, section 1);
# the bottom device keeps |Vds| 0.325 V at its own edge, the cascode the rest.
dict set parts edge {lo 0.65 hi 2.65 vds_bot 0.325}

proc pav {args} { global parts; return [input_number $parts parts/ $args] }
proc pas {args} {
    global parts
    if {![dict exists $parts {*}$args]} { error "input parts/[join $args /] is missing" }
    set v [dict get $parts {*}$args]
    if {$v ni {n p}} { error "input parts/[join $args /] is not n or p: '$v'" }
    return $v
}

# ---- the table read the other way ------------------------------------------

# gm/Id (S/A) of a device at current density idw (uA/um), corner c, from the
# table's id_w at gm/Id 6 to 14 S/A: ln(id_w) linear in gm/Id between the two
# entries around idw.  Outside the table's range it is an error.
proc gmid_at {c type l vds idw} {
    set g {6 8 10 12 14}
    set y [lmap x $g {expr {log([devdata $c $type $l $vds $x id_w])}}]
    set t [expr {log($idw)}]
    foreach a [lrange $g 0 end-1] b [lrange $g 1 end] ya [lrange $y 0 end-1] yb [lrange $y 1 end] {
        if {($t <= $ya && $t >= $yb)} { return [expr {$a + ($b - $a)*($t - $ya)/($yb - $ya)}] }
    }
    error "gmid_at: $idw uA/um lies outside the table's gm/Id 6 to 14 S/A ($c $type L $l um)"
}

# ---- the design the cells serve ---------------------------------------------

# sha.tcl's design at ss 125 C, solved once.
proc parts_design {} {
    global parts_design_cache
    if {![info exists parts_design_cache]} { set parts_design_cache [sha_solve] }
    return $parts_design_cache
}

# ---- the pairs ----------------------------------------------------------------

# Bias and gm of a pair.  diffpair: one RFC half of the op-amp's input
# device, which carries iin = I_T/2 (sha.tcl, opamp) in two equal halves
# M1a, M1b of w_in/2 each ("The Recycling Folded Cascode", Assaad and
# Silva-Martinez): the cell carries iin/2 = I_T/4 a side (50 uA) at the
# input device's gm/Id, so its gm is gm1a = gm1/2 (0.5 mS at ss 125 C), the
# figure the RFC's Gm = gm1a (1 + K) = 2 gm1 at K = 3 and every settling
# figure take.
# diffpair_n: Id = id_w (gm/Id 10 S/A, ss 125 C, |Vds| 1 V) x its width,
# rounded to 0.1 uA.  The row: gm >= gm_hand (1 - margin) at every corner;
# ss 125 C is the least gm/Id at a fixed current (the table: the least id_w
# per gm/Id is at tt and ff 125 C and above, so a fixed current sits lower
# on the curve elsewhere), where the pair was sized.
# Returns {i_a gmid gm_hand gm_min} (A, S/A, S, S).
proc pair_bias {which} {
    set ss [dict get [parts_design] ss]
    if {$which eq "pair"} {
        # The RFC half: half of the input device's current and width.
        set i [expr {[dict get $ss iin]/2.0}]
        set g [sv opamp gmid_in]
        set w [expr {[pav pair w]*[pav pair nf]}]
        set wh [expr {[dict get $ss w_in]/2.0}]
        if {abs($w - $wh) > 0.05} {
            error "diffpair's width [format %.2f $w] um is not half of sha.tcl's input device ([format %.2f $wh] um, the RFC's half)"
        }
    } else {
        set g [pav pair_n gmid]
        set w [expr {[pav pair_n w]*[pav pair_n nf]}]
        set i [expr {round(10*[devdata ss,125 n [pav pair_n l] 1.0 $g id_w]*$w)/10.0*1e-6}]
    }
    set gm [expr {$g*$i}]
    return [list $i $g $gm [expr {$gm*(1 - [pav gm margin])}]]
}

# The offset limits (V).  sigma of a pair's offset from the kit's threshold
# mismatch alone (the g5v0d10v5 models draw delvto only): each finger draws
# avt / sqrt(w l), a side of nf fingers avt / sqrt(nf w l), the difference
# of two sides sqrt(2) of that.
#
# What the SHA lets the diffpair's offset cost ("Sample and Hold Amplifiers
# for Pipelined A/D Converters", section 3, Eq. 11, 12; Nutcap
# architecture, section 2, phases 1 and 4): in phase 1 the op-amp is a
# unity-gain buffer, and the top plates store vcm + Vos; in hold the charge
# (Cin + Cfb)(Vos - Vi) = Cin Vos + Cfb (Vos - Vo) gives Vo = (1 + Cin/Cfb)
# Vi, with no Vos.  So
#  - the output swing's headroom: in hold the outputs reach vcm +- 1 V as
#    without an offset, and at the balance point the pair's drain currents
#    are equal (the offset's definition), so no branch leaves its bias; in
#    phase 1 each output sits Vos/2 from vcm, 1 V inside either edge;
#  - the CMFB's range: Vos is differential; the CMFB senses and drives the
#    common mode, which it does not move;
#  neither binds.  What is left: each output starts the hold from
#  vcm +- Vos/2, so the step it slews grows by up to Vos/2, Vos/(2 SR) more
#  slewing; and the residual the finite gain leaves, Vos/(1 + A) stored,
#  about Vos/(A beta) at the output, microvolts against the 0.5 mV offset
#  stretch row.  The settling row does not close (doc/sizing.md), so the
#  step may grow by at most step_share of the 1 V step: Vos <= 2 x 1 % x
#  1 V = 20 mV.
# The 40-sample row takes the smaller of nsigma_lim sigma and that; the
# rows at the 9 corner-temperatures (no mismatch drawn: the extracted
# layout's systematic part, which every sample carries too) take the
# 40-sample limit less the random part at sha.tcl's nsigma (2.5, the worst
# of 40), as the caparray's ratio.  diffpair_n serves no SHA node: the
# kit's bound alone.
# Returns {sigma allow lim_mc lim_sys slew_s} (V, V, V, V, s).
proc offset_limits {which} {
    set w [pav $which w]; set l [pav $which l]; set nf [pav $which nf]
    set sigma [expr {sqrt(2.0)*[pav $which avt]/sqrt($nf*$w*$l)}]
    set kit [expr {[pav offset nsigma_lim]*$sigma}]
    if {$which eq "pair"} {
        set allow [expr {2*[pav offset step_share]*[sv cond step]}]
        set ss [dict get [parts_design] ss]
        set slew [expr {$allow/2.0/[dict get $ss sr]}]
        set lim [expr {min($kit, $allow)}]
    } else {
        set allow 0; set slew 0
        set lim $kit
    }
    set sys [expr {$lim - [sv mim nsigma]*$sigma}]
    if {$sys <= 0} { error "the random part of $which's offset takes its whole limit" }
    return [list $sigma $allow $lim $sys $slew]
}

# ---- the mirrors ----------------------------------------------------------------

# Bias of a mirror: {iref iout} (A).  mirror_n: the output is the RFC's n
# source, K I_T/4 (150 uA at I_T 200 uA; sha.tcl, opamp i3a), the reference
# a K-th of it.  mirror_p: the output branch's p source, (K - 1) I_T/4
# (100 uA, iout), the reference a quarter.  The other two: id_w at gmid,
# ss 125 C, |Vds| 0.325 V, times one finger, rounded to 0.1 uA.  Each
# output finger then carries the reference's current: the widths check
# against sha.tcl's w_ns and w_ps.
proc mirror_bias {cell} {
    set k [pav $cell k]
    set ss [dict get [parts_design] ss]
    switch -- $cell {
        mirror_n {
            set iout [expr {[sv opamp k]*[dict get $ss it]/4.0}]
            set w [dict get $ss w_ns]
        }
        mirror_p {
            set iout [dict get $ss iout]
            set w [dict get $ss w_ps]
        }
        default {
            set idw [devdata ss,125 [pas $cell type] [pav $cell l] [pav edge vds_bot] [pav $cell gmid] id_w]
            set iref [expr {round(10*$idw*[pav $cell w])/10.0*1e-6}]
            return [list $iref [expr {$k*$iref}]]
        }
    }
    if {abs($k*[pav $cell w] - $w) > 0.05} {
        error "$cell's output ([format %.3f [expr {$k*[pav $cell w]}]] um) is not sha.tcl's ([format %.3f $w] um)"
    }
    return [list [expr {$iout/$k}] $iout]
}

# gm/Id (S/A) and L (um) of a mirror's devices.
proc mirror_dev {cell} {
    if {$cell in {mirror_n mirror_p}} {
        if {[pav $cell l] != [sv opamp l_out]} { error "$cell's L [pav $cell l] um is not sha.tcl's l_out" }
        return [list [sv opamp gmid_src] [sv opamp gmid_casc] [pav $cell l]]
    }
    return [list [pav $cell gmid] [pav $cell gmid] [pav $cell l]]
}

# The tight edge of a mirror's output: an n mirror's at 0.65 V, a p
# mirror's at 2.65 V (its cascode and source each keep 0.325 V to its rail).
proc tight_edge {cell} { return [expr {[pas $cell type] eq "n" ? "lo" : "hi"}] }

# The plain cascode's output resistance (ohm) of a mirror at the edge e
# (lo, hi), by hand at ss 125 C: (gm/gds)_cascode x ro of the bottom device,
# ro = (gm/gds)_bottom / (gm/Id x Iout) (sha.tcl, opamp), the bottom at
# |Vds| 0.325 V, the cascode at 0.325 V at its tight edge and vds_far at the
# other.  This is what the booster multiplies by a_aux (sha.tcl).
proc rout_hand {cell e} {
    lassign [mirror_dev $cell] gs gc l
    lassign [mirror_bias $cell] iref iout
    set t [pas $cell type]
    set vc [expr {$e eq [tight_edge $cell] ? [pav edge vds_bot] : [pav rout vds_far]}]
    set ro [expr {[devdata ss,125 $t $l [pav edge vds_bot] $gs gm_gds]/($gs*$iout)}]
    return [expr {[devdata ss,125 $t $l $vc $gc gm_gds]*$ro}]
}

# The op-amp's gain margin at the swing edges (sha.tcl at ss 125 C): the
# need A_need = 1/(finite_gain beta) (67.8 dB), the hand's A at each edge
# (68.4 dB at 0.65 V, 72.1 dB at 2.65 V), A = Gm rout.  The worse edge's
# margin A_worst/A_need is split evenly (in dB) between Gm and rout:
# m_g = sqrt(A_worst/A_need).  Returns {a_need a_lo a_hi m_g}.
proc gain_margin {} {
    set ss [dict get [parts_design] ss]
    set need [expr {1.0/([sv share finite_gain]*[dict get $ss beta])}]
    set lo [dict get $ss a_lo]; set hi [dict get $ss a_hi]
    set worst [expr {min($lo, $hi)}]
    if {$worst < $need} { error "the op-amp's hand gain at the worse edge ([format %.1f [expr {20*log10($worst)}]] dB) misses its need: no margin to share" }
    return [list $need $lo $hi [expr {sqrt($worst/$need)}]]
}

# The mirror limits.
#  ratio: Iout / (K Iref) - 1 at each edge, |e| <= e_max.  In the RFC the
#   n mirror's ratio K sets Gm = gm1a (1 + K) (gm1a the half input device),
#   so a ratio error e moves Gm by K e / (1 + K) ("The Recycling Folded
#   Cascode", Assaad and Silva-Martinez; sha.tcl's rfc_gain 2 at K = 3);
#   Gm may lose its half of the gain margin, 1 - 1/m_g, so e_max = (1 - 1/m_g)
#   (1 + K)/K.  The p mirror's ratio is no part of Gm: its error is a
#   common-mode current in the output branch, e x 100 uA, that the CMFB
#   trims; held to the same e_max, the CMFB's range must cover
#   e_max (K I_T/4 + (K - 1) I_T/4) = e_max x 250 uA a side.  The other
#   sizes are held to the same.
#  rout at each edge: the op-amp needs A_need = Gm rout at each edge; with
#   Gm at its least (Gm_hand / m_g) rout must reach A_need m_g / Gm_hand.
#   The hand splits rout between the n and p halves (sha.tcl, opamp: n
#   cascode over the folding node, p cascode over the p source); each half
#   keeps its share: its hand figure x f(edge), f = A_need m_g / A_hand(edge).
#   The cell's plain cascode stands for its half: the n half sees ro_fold,
#   the n source's ro with the input device's, where the cell sees the
#   source alone, and both scale alike, so the cell is held to its own hand
#   figure (rout_hand) x f(edge) at each edge.  The other sizes: other_frac
#   x their hand figure.
# Returns a dict: e_max, and for each cell rout_{lo,hi} (hand) and
# lim_{lo,hi} (ohm).
proc mirror_limits {} {
    lassign [gain_margin] need alo ahi mg
    set k [sv opamp k]
    set emax [expr {(1 - 1.0/$mg)*(1 + $k)/$k}]
    set f(lo) [expr {$need*$mg/$alo}]
    set f(hi) [expr {$need*$mg/$ahi}]
    set r [dict create e_max $emax m_g $mg f_lo $f(lo) f_hi $f(hi) a_need $need]
    foreach cell {mirror_n mirror_p mirror_n2 mirror_p2} {
        foreach e {lo hi} {
            set h [rout_hand $cell $e]
            set fr [expr {$cell in {mirror_n mirror_p} ? $f($e) : [pav rout other_frac]}]
            if {$fr > 1} { error "$cell at the $e edge: the limit would lie above the hand figure" }
            dict set r $cell rout_$e $h
            dict set r $cell lim_$e [expr {$fr*$h}]
        }
    }
    return $r
}

# ---- printing ---------------------------------------------------------------

# A lower limit rounded up, an upper one down, at d digits (inward).
proc lim_up {x d} { set s [expr {10.0**$d}]; return [format %.${d}f [expr {ceil($x*$s - 1e-6)/$s}]] }
proc lim_dn {x d} { set s [expr {10.0**$d}]; return [format %.${d}f [expr {floor($x*$s + 1e-6)/$s}]] }

# The figure name of each edge: out at 0.65 V is 065, at 2.65 V 265.
proc edge_tag {e} { return [expr {$e eq "lo" ? "065" : "265"}] }

# The printed rows, each {name value unit-and-reason} (sizing.tcl's row).
proc parts_rows {} {
    set r {}
    foreach which {pair pair_n} cell {diffpair diffpair_n} {
        lassign [pair_bias $which] i g gm gmmin
        lassign [offset_limits $which] sig allow lim sys slew
        set tt [gmid_at tt,27 [expr {$which eq "pair" ? "p" : "n"}] [pav $which l] 1.0 [expr {$i*1e6/([pav $which w]*[pav $which nf])}]]
        lappend r [list ${cell}_bias [fmt [list [expr {$i*1e6}] [expr {2*$i*1e6}] $g] %.1f] "uA uA S/A (a side, tail; gm/Id at ss 125 C, |Vds| 1 V)"]
        lappend r [list ${cell}_gmid_tt [format %.2f $tt] "S/A (the table's gm/Id at this Id/W, tt 27 C, |Vds| 1 V, Vsb 0)"]
        lappend r [list ${cell}_sigma_mv [fmt [list [expr {$sig*1e3}] [expr {[pav offset nsigma_lim]*$sig*1e3}]] %.3f] "mV (sqrt 2 avt / sqrt(nf w l) of the pair's offset; x [pav offset nsigma_lim])"]
        if {$which eq "pair"} {
            lappend r [list ${cell}_offset_allow_mv [format %.1f [expr {$allow*1e3}]] "mV (what the SHA lets it cost: 2 x [pav offset step_share] x the 1 V hold step; [format %.3f [expr {$slew*1e9}]] ns more slewing at ss 125 C)"]
        }
        lappend r [list limit_${cell}_gm_ms [lim_up [expr {$gmmin*1e3}] 3] "mS (min: gm/Id x Id = [format %.3f [expr {$gm*1e3}]] mS less [expr {100*[pav gm margin]}] %)"]
        lappend r [list limit_${cell}_offset_mv [lim_dn [expr {$sys*1e3}] 2] "mV (+-, the 9 corner-temperatures, no mismatch: the 40-sample limit less [sv mim nsigma] sigma)"]
        lappend r [list limit_${cell}_offset_mc_mv [lim_dn [expr {$lim*1e3}] 2] "mV (+-, every one of 40 samples at tt 27 C: [expr {$which eq "pair" ? "the smaller of [pav offset nsigma_lim] sigma and what the SHA lets it cost" : "[pav offset nsigma_lim] sigma, the kit's bound alone"}])"]
    }
    set m [mirror_limits]
    lassign [gain_margin] need alo ahi mg
    lappend r [list parts_gain_margin [fmt [list [expr {20*log10($need)}] [expr {20*log10($alo)}] [expr {20*log10($ahi)}] [expr {20*log10($mg)}]] %.2f] "dB (op-amp need, hand at 0.65 V and 2.65 V, ss 125 C; half the worse edge's margin, to Gm and to rout each)"]
    lappend r [list parts_rout_factor [fmt [list [dict get $m f_lo] [dict get $m f_hi]] %.4f] "(each half's rout limit over its hand figure, out at 0.65 V and 2.65 V)"]
    foreach cell {mirror_n mirror_p mirror_n2 mirror_p2} {
        lassign [mirror_bias $cell] iref iout
        lappend r [list ${cell}_bias_ua [fmt [list [expr {$iref*1e6}] [expr {$iout*1e6}]] %.1f] "uA (reference, output K = [pav $cell k])"]
        lappend r [list ${cell}_rout_hand_kohm [fmt [list [expr {[dict get $m $cell rout_lo]*1e-3}] [expr {[dict get $m $cell rout_hi]*1e-3}]] %.1f] "kohm (plain cascode by hand, ss 125 C, out at 0.65 V and 2.65 V)"]
        lappend r [list limit_${cell}_rout_kohm "[lim_up [expr {[dict get $m $cell lim_lo]*1e-3}] 1] [lim_up [expr {[dict get $m $cell lim_hi]*1e-3}] 1]" "kohm (min, out at 0.65 V and 2.65 V: [expr {$cell in {mirror_n mirror_p} ? {the hand figure x the factor} : "[pav rout other_frac] x the hand figure (functional bound)"}])"]
    }
    lappend r [list limit_mirror_ratio_pct [lim_dn [expr {100*[dict get $m e_max]}] 2] "% (+-, Iout/(K Iref) - 1 at each edge: Gm's half of the margin, (1 - 1/m_g)(1 + K)/K, K = [sv opamp k])"]
    return $r
}

# The analysis's own checks: each limit below its hand figure (a correct
# cell by hand meets its rows); the systematic offset limit inside the
# 40-sample one.
proc parts_check {} {
    foreach which {pair pair_n} {
        lassign [pair_bias $which] i g gm gmmin
        check_range "$which hand gm" [expr {$gm*1e3}] [expr {$gmmin*1e3}] 1e9 mS
        lassign [offset_limits $which] sig allow lim sys
        check_range "$which systematic offset limit" [expr {$sys*1e3}] 0 [expr {$lim*1e3}] mV
    }
    set m [mirror_limits]
    foreach cell {mirror_n mirror_p mirror_n2 mirror_p2} {
        foreach e {lo hi} {
            check_range "$cell hand rout at the $e edge" [dict get $m $cell rout_$e] [dict get $m $cell lim_$e] 1e12 ohm
        }
    }
    check_range "mirror ratio limit" [expr {100*[dict get $m e_max]}] 0 100 %
}

# ---- run alone: print the rows ---------------------------------------------------
if {![info exists ::parts_main] && [info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    set ::parts_main 1
    if {[llength $argv] != 0} {
        puts stderr "parts.tcl: usage: tclsh analysis/parts.tcl"
        exit 1
    }
    if {![file exists analysis/sizing.tcl]} {
        puts stderr "parts.tcl: analysis/sizing.tcl is missing (run from the project's root)"
        exit 1
    }
    set ::sizing_as_library 1
    if {[catch {
        source analysis/sizing.tcl
        # When sizing.tcl sources analysis/parts.tcl itself, this file is
        # read again after it, so that what runs is this file (an edited
        # copy in a test).
        source [info script]
        set ::table [list "# parts.tcl: the diffpair and mirror benches' limits"]
        set ::fails {}
        foreach x [parts_rows] { row {*}$x }
        parts_check
    } msg]} {
        puts stderr "parts.tcl: $msg"
        exit 1
    }
    puts [join $::table \n]
}
