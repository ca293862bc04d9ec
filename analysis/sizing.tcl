#!/usr/bin/env tclsh
# sizing.tcl: hand analysis of the Nutcap SHA, step 1 of the plan (Nutcap
# architecture, section 7).  This first part covers the switches: kT/C, the
# on-resistance of tgate_min and tgate_s2 over the input range, f3dB on the
# held capacitor, channel charge and clock feedthrough without dummies, and
# tracking of a full-scale step; from these it derives the limits of the
# tgate bench's rows.  A second part sets the limits of the mimcap bench's
# rows: the capacitance of mimcap_50f, mimcap_100f and mimcap_400f from the kit's MIM
# model at cap low, nominal and high, and bounds on each plate's parasitic to
# the substrate from the drawn met3 and met4 (proc mimcap_limits).  The full
# sizing (Cin, Cfb, op-amp, power) adds procs here later.
#
# Run: tclsh analysis/sizing.tcl   (prints one table `name = value unit`)
# Equations cite the first reference, "Sample and Hold Amplifiers for
# Pipelined A/D Converters", by its section and equation number.
# It exits non-zero with a message on a missing or non-numeric input (and
# prints no table), and after the table when a figure it prints lies outside
# a limit it prints (procs check_max, check_range, check_separation).
# tests/sizing.test holds each printed figure against a hand value or an
# ngspice run (tests/sizing/switch.spice, tests/sizing/ktc.spice).

# ---- inputs ---------------------------------------------------------------

# Physical constants (SI).
dict set in const {k 1.380649e-23 q 1.602176634e-19 eps0 8.8541878128e-12 eps_ox_r 3.9 ni 1.45e16}

# Test conditions (Nutcap architecture, section 1) and timing (section 2).
#   vin_lo..vin_hi: each output 0.65 V to 2.65 V, the widest a switch sees.
#   t_gaps: phase gaps taken from T/2 at ss (t12, two non-overlap gaps,
#   level-shifter skew), so that the track phase is about 8 ns at 50 MS/s.
#   c_hold: the capacitor one sampling switch S2 drives (Cin or Cfb, 0.4 pF).
#   c_min: mimcap_100f (0.1 pF), the smallest capacitor the first cells
#   switched; mimcap_50f (the CMFB's Cs) would only raise the Ron the
#   tgate_min row allows, so the row keeps the stricter 0.1 pF.
#   pedestal: the pedestal row, within +-1 mV differential.
#   track_res: tracking residual allowed at the end of the track phase,
#   1e-4 of the step (0.01 %): a tenth of the 0.1 % settling row.  The
#   settling row compares a held sample with itself, so it never sees a
#   tracking error; this share keeps the sample an order below it.
#   min_res: residual a refresh node through the smallest switch may keep
#   after one period, 1 % (functional only, see ron_min_limit).
dict set in cond {vdd 3.3 vin_lo 0.65 vin_hi 2.65 nlev 5 temp_c 27
    fs 50e6 t_gaps 2e-9 c_hold 0.4e-12 c_min 0.1e-12 pedestal 1e-3
    track_res 1e-4 min_res 1e-2}

# Switch sizes (fixed cells, Nutcap architecture, section 2 and the cell
# list): finger width in um, L in um, nf fingers (m = nf).
dict set in size tgate_min {wn 0.42 wp 0.42 l 0.5 nf 2}
dict set in size tgate_s2  {wn 2.5  wp 5.0  l 0.5 nf 4}

# MIM capacitors (fixed cells): the cap box w x l in um, one unit each.
dict set in size mimcap_50f  {w 4.88 l 4.88}
dict set in size mimcap_100f {w 6.9 l 6.9}
dict set in size mimcap_400f {w 14  l 14}

# The kit's MIM model, the .subckt sky130_fd_pr__cap_mim_m3_1 of
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice:
# one capacitor c = sw_cap_mim_ca (w + dw)(l + dw), dw = sw_cap_mim_dw x 1e6,
# lengths in um.  It has no perimeter term of its own: the widening dw acts
# as one, ca dw / 2 per um of perimeter (0.15 fF/um at nominal).  The
# camimc (2.00 fF/um2) and cpmimc (0.19 fF/um) of rescap/*__lin.spice are
# defined there and used by no model.  Per cap corner, from
# continuous/parameters_cap_nom.spice, _high.spice, _low.spice with
# corner_factor = 1 (what signoff loads for cap = "high" and "low"):
#   sw_cap_mim_ca = 2e-15 F/um2 (+2.3e-16 high, -2.2e-16 low),
#   sw_cap_mim_dw = 1.5e-7 m (+9.5e-8 high, -9.5e-8 low).
# ca in F/um2, dw in um.
dict set in mim nom  {ca 2.00e-15 dw 0.150}
dict set in mim high {ca 2.23e-15 dw 0.245}
dict set in mim low  {ca 1.78e-15 dw 0.055}

# The plates as lib/nutcap/mimcap.tcl paints them, from its rule values
# (lib/nutcap/rules.tcl, um): the met3 bottom plate runs capm.3 beyond the
# cap box on every side plus a bot tab of 2 x m3.1 on the left,
# (tab + 2 capm.3 + w) x (2 capm.3 + l); the met4 top strap is the cap box
# less capm.4 - m4.3 on each side.  Nothing is drawn under the met3.
dict set in plate {tab 0.60 capm_3 0.14 capm_4 0.08 m4_3 0.065}

# Layer capacitances of the extraction, from the kit's Magic technology
# file, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section extract,
# style ngspice, the nominal table (variants (),(orig),(si)), which the
# extraction signoff runs uses at every corner (its script selects no
# style).  aF/um2 for areas, aF/um for edges:
#   m3_sub, m3_edge: defaultareacap, defaultperimeter allm3 metal3 (to substrate);
#   m4_edge: defaultperimeter allm4 metal4 (to substrate);
#   m4m3, m4m3_edge: defaultoverlap, defaultsideoverlap allm4 metal4 allm3 metal3.
# The MIM layer lies in plane cap1, out of the stack's order, so it shields
# nothing: Magic also extracts met4 over met3 as a capacitor from top to bot.
dict set in xcap {m3_sub 12.37 m3_edge 40.99 m4_edge 36.68 m4m3 84.03 m4m3_edge 70.52}

# Margin of the low capacitance limit: the extraction only adds wiring in
# parallel with the model's capacitor and never takes any away, so the low
# side keeps 1 % only, that the row not rest on the model's last digit.
dict set in cond c_lo_margin 0.01

# Device data, tt, copied from the kit's models,
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice.
# Per type, the values common to all its bins, from the .model cards:
# toxe, lint, wint, lpe0, lpeb (m), k3, k3b, dvt0..dvt2w (dvt1w in 1/m),
# ndep, nsd (m^-3; the cards give cm^-3), rdsw (ohm um), cgdo and cf (F/m;
# cf, the fringing capacitance, adds to cgdo in BSIM4's overlap), dlc, dwc
# (m: the channel's length and width offsets of the capacitance model,
# Leff,CV = L - 2 dlc, Weff,CV = W - 2 dwc); and
# rsh = rsh_a nf/w + rsh_b (ohm per square, w in um), swx_nrds of the
# .subckt sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5.  At tt,
# parameters_fet_tt.spice sets sw_polycd = sw_activecd = 0 and delvto = 0,
# and sw_func_tox_hv_ratio = 1 (the cards divide cgdo by it).
dict set in dev nfet {toxe 1.16e-8 lint 7.6507e-8 wint 2.1346e-8 lpe0 2.5e-8
    lpeb -2.182e-7 k3 -0.884 k3b 0.43 ndep 1.7e23 nsd 1e26
    dvt0 0 dvt1 0.53 dvt2 -0.19251 dvt0w 0.16 dvt1w 6.9091e6 dvt2w -0.036016
    rdsw 724.62 rsh_a 89.1 rsh_b 443.5 cgdo 2.754679e-10 cf 0
    dlc 6.5995e-8 dwc 0}
dict set in dev pfet {toxe 1.175e-8 lint 4.5375e-8 wint 1.2277e-8 lpe0 0
    lpeb 0 k3 -2.2405 k3b -0.172 ndep 1.7e23 nsd 1e26
    dvt0 4.657 dvt1 0.34864 dvt2 -0.030206 dvt0w -2.2 dvt1w 1.0163e6 dvt2w 0
    rdsw 788.47 rsh_a 361 rsh_b 1489 cgdo 1.94171e-10 cf 1.2e-11
    dlc 4.4983e-8 dwc 0}
# Per bin (the .model the kit picks for L = 0.5 um and that finger width;
# lmin lmax wmin wmax in m), each binned parameter as {P lP wP pP}:
# P_eff = P + lP/Leff + wP/Weff + pP/(Leff Weff), binunit = 2 (BSIM4 4.5).
dict set in bin tgate_s2,n {model nhv_model.42 lmin 5e-7 lmax 6e-7 wmin 1e-6 wmax 3e-6
    vth0 {0.860205 -1.803681e-8 2.002159e-8 -4.351388e-15}
    k1   {0.88325 0 0 0}
    k2   {-3.924707e-3 -1.031011e-8 -3.334677e-9 4.549044e-15}
    u0   {3.85898e-2 3.193019e-9 1.036014e-9 -1.118298e-15}
    ua   {-1.397703e-10 -3.656497e-18 -1.950915e-17 1.035793e-23}
    ub   {7.140387e-19 7.904025e-25 4.739938e-25 -3.450374e-31}
    uc   {4.794818e-11 9.633152e-18 5.398807e-17 -2.84882e-23}}
dict set in bin tgate_s2,p {model phv_model.28 lmin 5e-7 lmax 6e-7 wmin 3e-6 wmax 7e-6
    vth0 {-0.924231 -3.462519e-8 5.237022e-7 -1.985114e-13}
    k1   {0.398285 9.066931e-8 6.221862e-7 -3.168483e-13}
    k2   {2.40833e-2 4.769858e-9 1.33396e-8 3.40639e-15}
    u0   {2.48403e-2 -2.271509e-9 -5.082386e-8 2.159294e-14}
    ua   {4.479128e-9 -1.084156e-15 -9.511943e-15 4.835371e-21}
    ub   {-2.451637e-18 1.226573e-24 -8.916258e-25 3.244181e-33}
    uc   {-8.445744e-11 4.175424e-17 6.523081e-16 -3.321879e-22}}
dict set in bin tgate_min,n {model nhv_model.56 lmin 5e-7 lmax 6e-7 wmin 4.2e-7 wmax 7.5e-7
    vth0 {0.790408 1.726149e-8 2.186923e-8 -1.465884e-14}
    k1   {0.88325 0 0 0}
    k2   {-1.45094e-2 -4.939263e-9 1.748426e-10 1.902463e-15}
    u0   {1.57162e-2 9.315056e-9 1.131059e-8 -3.275241e-15}
    ua   {-4.550441e-10 1.140487e-16 2.051982e-16 -7.395696e-23}
    ub   {-2.139209e-18 1.699652e-24 1.175569e-24 -4.636969e-31}
    uc   {1.761389e-10 -4.793193e-17 -2.802195e-17 9.723224e-24}}
dict set in bin tgate_min,p {model phv_model.49 lmin 5e-7 lmax 6e-7 wmin 4.2e-7 wmax 7.5e-7
    vth0 {-0.730006 -9.080196e-8 -1.438204e-7 6.587192e-14}
    k1   {0.382063 7.511312e-8 1.089455e-7 -5.449051e-14}
    k2   {0.155805 -4.129736e-8 -7.125391e-8 2.995901e-14}
    u0   {1.49277e-2 1.514166e-10 8.564977e-10 -1.098445e-16}
    ua   {9.303429e-9 -3.356077e-15 -5.390861e-15 2.434653e-21}
    ub   {-1.414494e-17 6.661967e-24 1.032616e-23 -4.832897e-30}
    uc   {-1.730147e-11 5.958116e-18 8.859631e-18 -4.322291e-24}}

# ---- reading the inputs -----------------------------------------------------

# The number at a path in the input dict; stops on a missing or garbled one.
proc num {args} {
    global in
    return [input_number $in "" $args]
}

# The number at PATH in the input dict D, named PREFIX/PATH in a message: a
# missing or garbled one stops the script (num here; sv, cav, pav of
# analysis/sha.tcl, caparray.tcl and parts.tcl).
proc input_number {d prefix path} {
    set name "$prefix[join $path /]"
    if {![dict exists $d {*}$path]} { error "input $name is missing" }
    set v [dict get $d {*}$path]
    if {![string is double -strict $v]} { error "input $name is not a number: '$v'" }
    return $v
}

# A binned BSIM4 parameter at Leff, Weff (m): P + lP/L + wP/W + pP/(L W).
proc binned {key par leff weff} {
    global in
    if {![dict exists $in bin $key $par]} { error "input bin/$key/$par is missing" }
    set c [dict get $in bin $key $par]
    if {[llength $c] != 4} { error "input bin/$key/$par needs 4 numbers {P lP wP pP}, has '$c'" }
    foreach x $c { if {![string is double -strict $x]} { error "input bin/$key/$par is not a number: '$x'" } }
    lassign $c p pl pw pp
    return [expr {$p + $pl/$leff + $pw/$weff + $pp/($leff*$weff)}]
}

# ---- device model (hand form of the kit's BSIM4 cards) ------------------------

# Whether a bin holds a device of finger width w and length l (um): the
# kit's binning rule lmin <= L < lmax, wmin <= W < wmax (bounds in m, the
# upper one exclusive).  Both sides are compared as whole picometres, so that
# a width on a bound (0.42 um against wmin = 4.2e-7 m) is not decided by the
# last bit of a floating-point product.
proc in_bin {w l lmin lmax wmin wmax} {
    set wp [expr {round($w*1e6)}];     set lp [expr {round($l*1e6)}]
    set wlo [expr {round($wmin*1e12)}]; set whi [expr {round($wmax*1e12)}]
    set llo [expr {round($lmin*1e12)}]; set lhi [expr {round($lmax*1e12)}]
    return [expr {$lp >= $llo && $lp < $lhi && $wp >= $wlo && $wp < $whi}]
}

# One device of a tgate: type n or p, its bin, W per finger and L (um), m.
# Returns a dict of Leff, Weff (m; and Leff,CV, Weff,CV of the capacitance
# model), Cox (F/m2), phis (V), the bin's values.
proc device {cell type} {
    set t [expr {$type eq "n" ? "nfet" : "pfet"}]
    set w [num size $cell w$type]
    set l [num size $cell l]
    set m [num size $cell nf]
    set key $cell,$type
    # The kit's bin must be the one ngspice picks for this W and L.
    foreach b {lmin lmax wmin wmax} { set $b [num bin $key $b] }
    if {![in_bin $w $l $lmin $lmax $wmin $wmax]} {
        error "bin [dict get $::in bin $key model] does not hold W = $w um, L = $l um"
    }
    set leff [expr {$l*1e-6 - 2*[num dev $t lint]}]
    set weff [expr {$w*1e-6 - 2*[num dev $t wint]}]
    set leffcv [expr {$l*1e-6 - 2*[num dev $t dlc]}]
    set weffcv [expr {$w*1e-6 - 2*[num dev $t dwc]}]
    set toxe [num dev $t toxe]
    set cox  [expr {[num const eps_ox_r]*[num const eps0]/$toxe}]
    # BSIM4: phis = 0.4 + (kT/q) ln(NDEP/ni) + PHIN, PHIN = 0 (kit cards).
    # Vbi = (kT/q) ln(NDEP NSD/ni^2), for the short-channel terms of vt.
    set vtm  [expr {[num const k]*([num cond temp_c] + 273.15)/[num const q]}]
    set ndep [num dev $t ndep]; set ni [num const ni]
    set phis [expr {0.4 + $vtm*log($ndep/$ni)}]
    set vbi  [expr {$vtm*log($ndep*[num dev $t nsd]/($ni*$ni))}]
    set d [dict create type $type t $t w $w l $l m $m leff $leff weff $weff \
               leffcv $leffcv weffcv $weffcv \
               toxe $toxe cox $cox phis $phis vbi $vbi ndep $ndep]
    foreach p {vth0 k1 k2 u0 ua ub uc} { dict set d $p [binned $key $p $leff $weff] }
    return $d
}

# Threshold magnitude (V) at source-body reverse bias vsb (V): the BSIM4
# threshold equation with the card's terms: body effect (k1 with lpe0,
# lpeb; k2), narrow width (k3, k3b), short channel (dvt0..2) and narrow-width
# roll-off (dvt0w..2w).  DIBL is left out: a closed switch has Vds ~ 0.
proc vt {d vsb} {
    dict with d {}
    foreach p {lpe0 lpeb k3 k3b dvt0 dvt1 dvt2 dvt0w dvt1w dvt2w} { set $p [num dev $t $p] }
    set vbs  [expr {-$vsb}]
    set esi  [expr {11.7*[num const eps0]}]
    set xdep [expr {sqrt(2*$esi*($phis - $vbs)/([num const q]*$ndep))}]
    set l0   [expr {sqrt($esi*$xdep/$cox)}]
    set lt   [expr {$l0*(1 + $dvt2*$vbs)}]
    set ltw  [expr {$l0*(1 + $dvt2w*$vbs)}]
    set sce  [expr {0.5*$dvt0/(cosh($dvt1*$leff/$lt) - 1)*($vbi - $phis)}]
    set nw   [expr {0.5*$dvt0w/(cosh($dvt1w*$leff*$weff/$ltw) - 1)*($vbi - $phis)}]
    return [expr {abs($vth0)
        + $k1*(sqrt($phis - $vbs) - sqrt($phis))*sqrt(1 + $lpeb/$leff)
        - $k2*$vbs
        + $k1*(sqrt(1 + $lpe0/$leff) - 1)*sqrt($phis)
        + ($k3 + $k3b*$vbs)*$toxe*$phis/$weff
        - $sce - $nw}]
}

# Triode conductance of one device, gate overdrive vov = Vgs - Vt (V):
# k' = mu Cox, mu = u0/(1 + (ua + uc Vbs) E + ub E^2), E = (vov + 2 Vt)/toxe
# (BSIM4 mobmod = 0), g = k' (m Weff/Leff) vov.  Zero below threshold.
proc gch {d vov vtv vsb} {
    dict with d {}
    if {$vov <= 0} { return 0.0 }
    set e  [expr {($vov + 2*$vtv)/$toxe}]
    set mu [expr {$u0/(1 + ($ua - $uc*$vsb)*$e + $ub*$e*$e)}]
    return [expr {$mu*$cox*$m*$weff/$leff*$vov}]
}

# Series resistance of one device (ohm): rdsw/Weff inside the card plus
# rsh*nrd on each side, nrd = 0.29 um / W (the cell netlists), over m fingers.
proc rsd {d} {
    dict with d {}
    set rsh [expr {[num dev $t rsh_a]*1.0/$w + [num dev $t rsh_b]}]
    return [expr {([num dev $t rdsw]/($weff*1e6) + 2*$rsh*0.29/$w)/$m}]
}

# ---- the figures ---------------------------------------------------------------

# kT/C noise, rms (V), at 300 K as the reference takes it: "Sample and Hold
# Amplifiers for Pipelined A/D Converters", section 2.1 (64 uV on 1 pF,
# 200 uV on 0.1 pF).
proc ktc {c {tk 300.0}} { return [expr {sqrt([num const k]*$tk/$c)}] }

# f3dB of a switch of on-resistance r (ohm) on c (F), Hz: "Sample and Hold
# Amplifiers for Pipelined A/D Converters", section 1.1, Eq. 1, f3dB = 1/(2 pi Ron C).
proc f3db {r c} { return [expr {1.0/(2*acos(-1)*$r*$c)}] }

# The input levels, vin_lo to vin_hi in nlev equal steps (V).
proc levels {} {
    set lo [num cond vin_lo]; set hi [num cond vin_hi]; set n [num cond nlev]
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$lo + ($hi - $lo)*$i/($n - 1)}] }
    return $out
}

# Bias of each device of a tgate at input vin, gates fully on (n gate at
# vdd, p gate at 0): returns {vov vt vsb} for type n or p.
proc bias {d vin} {
    set vdd [num cond vdd]
    if {[dict get $d type] eq "n"} {
        set vsb $vin;              set vgs [expr {$vdd - $vin}]
    } else {
        set vsb [expr {$vdd - $vin}]; set vgs $vin
    }
    set v [vt $d $vsb]
    return [list [expr {$vgs - $v}] $v $vsb]
}

# On-resistance of a tgate (ohm) at vin: n and p in parallel, each its
# channel plus series resistance ("Sample and Hold Amplifiers for Pipelined
# A/D Converters", section 2.2: the CMOS transmission gate).
proc ron {cell vin} {
    set g 0.0
    foreach type {n p} {
        set d [device $cell $type]
        lassign [bias $d $vin] vov v vsb
        set gc [gch $d $vov $v $vsb]
        if {$gc > 0} { set g [expr {$g + 1.0/(1.0/$gc + [rsd $d])}] }
    }
    if {$g <= 0} { error "$cell conducts at no device at $vin V" }
    return [expr {1.0/$g}]
}

# Channel charge of one device (C, magnitude), "Sample and Hold Amplifiers
# for Pipelined A/D Converters", section 2.3, Eq. 3, 4:
# Q = Cox W L (Vgs - Vt), m fingers, with W and L the
# card's widths of its capacitance model, Weff,CV = W - 2 dwc and
# Leff,CV = L - 2 dlc (BSIM4 takes the channel charge on these, not on the
# I-V's Weff, Leff; 8 % more charge on the n device, 0.7 % on the p).
proc qch {cell type vin} {
    set d [device $cell $type]
    lassign [bias $d $vin] vov
    if {$vov <= 0} { return 0.0 }
    dict with d {}
    return [expr {$cox*$m*$weffcv*$leffcv*$vov}]
}

# Charge one switch device leaves on the held side when it opens fast, no
# dummy (C, signed): half its channel charge, "Sample and Hold Amplifiers
# for Pipelined A/D Converters", section 2.3, Eq. 5; electrons for the n
# switch (negative), holes for the p switch (positive).
proc qhalf {cell type vin} {
    set q [qch $cell $type $vin]
    if {$q == 0} { return 0.0 }
    return [expr {($type eq "n" ? -0.5 : 0.5)*$q}]
}

# Clock feedthrough of one switch device onto a large held capacitor (C,
# signed), "Sample and Hold Amplifiers for Pipelined A/D Converters",
# section 2.4, Eq. 6, 7: q = Cgd (VDD - VSS), the n gate falls (negative), the p gate rises.  Cgd
# from the card's bias-independent overlap: (cgdo + cf) Weff,CV m, as BSIM4
# (capmod = 2) sums them; cf = 0 on the n card, 6 % of cgdo on the p card.
# Left out: the card's LDD overlap cgdl, which depends on Vgd; on the n
# device off at 2.65 V it adds 0.74 fC to 9.09 fC (capmod 2 form).
proc qft {cell type} {
    set d [device $cell $type]
    dict with d {}
    set s [expr {$type eq "n" ? -1.0 : 1.0}]
    return [expr {$s*([num dev $t cgdo] + [num dev $t cf])*$m*$weffcv*[num cond vdd]}]
}

# Track time (s): T/2 less the phase gaps (Nutcap architecture, section 2).
proc t_track {} { return [expr {0.5/[num cond fs] - [num cond t_gaps]}] }

# Residual of a step after time t through one pole tau (fraction of the
# step): exp(-t/tau), "Sample and Hold Amplifiers for Pipelined A/D
# Converters", section 1.1, Eq. 1.
proc track_residual {t tau} { return [expr {exp(-$t/$tau)}] }

# ---- the picks: worst, strongest, greatest ---------------------------------------

# The worst on-resistance over the levels (ohm): the greatest.
proc worst_ron {r} { return [tcl::mathfunc::max {*}$r] }

# The Eq. 5 charge that separates least (fC, magnitude): each device's
# largest |q| over the levels, then the smaller of the two devices, so that
# the bound lies 10 x under both the n and the p switch alone.
proc strongest_eq5 {qn qp} {
    set n [tcl::mathfunc::max {*}[lmap x $qn {expr {abs($x)}}]]
    set p [tcl::mathfunc::max {*}[lmap x $qp {expr {abs($x)}}]]
    return [expr {min($n, $p)}]
}

# The worst no-dummy charge over the levels (fC, magnitude): the greatest |q|.
proc nodummy_max {q} { return [tcl::mathfunc::max {*}[lmap x $q {expr {abs($x)}}]] }

# ---- the checks: a printed figure against a printed limit ------------------------
# Each returns nothing when the figure holds and fails with a message when not.

# value <= limit (both in unit).
proc check_max {what value limit unit} {
    if {!($value <= $limit)} {
        error "$what = [format %.6g $value] $unit is above its limit [format %.6g $limit] $unit"
    }
}

# lo <= value <= hi (all in unit).
proc check_range {what value lo hi unit} {
    if {!($value >= $lo && $value <= $hi)} {
        error "$what = [format %.6g $value] $unit is outside its limits [format %.6g $lo] to [format %.6g $hi] $unit"
    }
}

# The injection bound (fC) must lie at least 10 x under Eq. 5 on the device
# that separates least (strongest_eq5) and under the worst no-dummy tgate_s2
# (nodummy_max): a case with the dummies removed must fail it clearly
# (design review R12).
proc check_separation {strongest nodummy bound} {
    if {$strongest < 10*$bound} {
        error "the injection bound $bound fC does not separate the tgate without dummies (Eq. 5, $strongest fC) by 10 x"
    }
    if {$nodummy < 10*$bound} {
        error "the injection bound $bound fC does not separate the tgate without dummies (no-dummy tgate_s2, $nodummy fC) by 10 x"
    }
}

# ---- the limits of the tgate bench (each printed with its reason) --------------

# (a) tgate_s2 Ron max (ohm).  A full-scale step must track to track_res in
# t_track ("Sample and Hold Amplifiers for Pipelined A/D Converters", section 1.1,
# Eq. 1: a single pole, residual exp(-t/(Ron C))), so the sampling network's time
# constant is at most t_track / ln(1/track_res).
# In the SHA that time constant is shared by S2 and the path through S1 to
# the op-amp in unity gain, which carries the current of Cin and Cfb at once;
# S2 takes half of it, on its own capacitor c_hold (margin 2):
#   Ron_max = t_track / (2 c_hold ln(1/track_res)).
# It holds at every corner-temperature, ss 125 C included.
proc ron_s2_limit {} {
    return [expr {[t_track]/(2*[num cond c_hold]*log(1.0/[num cond track_res]))}]
}

# (b) tgate_s2 injection residual bound (C, absolute, either sign), with its
# half-size dummies.  With bottom-plate sampling ("Sample and Hold
# Amplifiers for Pipelined A/D Converters", sections 1.3, 3)
# S1 opens first and the top plates float, so none of S2's charge reaches
# the output; if S2 opens while S1 still holds the top plate (edges too
# close at a slow corner, or swapped), all of it does: each S2 moves the
# top-plate charge by its residual q (by q Cs/(Cs + Cbottom), at most q;
# 0.89 to 0.94 q in "Design review of the Nutcap plan", R2), the two S2 of
# a side (Cin's and Cfb's, each on c_hold) by 2q on Cs = 2 c_hold, so the
# pedestal moves by q/c_hold per side.  The two sides subtract, at worst with opposite signs, so the
# 1 mV pedestal row holds in that case too when |q| <= pedestal/2 * c_hold.
proc q_s2_limit {} { return [expr {0.5*[num cond pedestal]*[num cond c_hold]}] }

# (c) tgate_min Ron max (ohm), a loose functional bound only.  tgate_min is
# the smallest switch the library draws (both devices at the minimum 5 V
# width, 0.42 um); no SHA path takes its size from a speed need yet, and
# the full sizing sets each path's own switch.  Its row shows only that the
# switch conducts over the whole range: it must refresh c_min
# (mimcap_100f, 0.1 pF) to min_res within one clock period T.
# A gate with either device missing or miswired is off at one end of the
# range (the n device alone at 2.65 V, the p device alone at 0.65 V) and
# fails it by decades: an .op of tgate_min at tt 27 C with the other switch
# device removed and the dummies kept gives 1 mV / |I| = 0.107 Gohm at each
# end (0.1068 Gohm n alone, 0.1076 Gohm p alone), the bench's figure.  That
# current, 9.3 pA, flows as well with 0 V across: it is the leakage of node
# b, and the device's own conduction is weaker still.
proc ron_min_limit {} {
    return [expr {1.0/[num cond fs]/([num cond c_min]*log(1.0/[num cond min_res]))}]
}

# ---- the limits of the mimcap bench ---------------------------------------------

# The capacitance (F) of one cap_mim_m3_1 of the cell at cap corner k (nom,
# high, low): the kit's model, ca (w + dw)(l + dw).
proc cmim {cell k} {
    set dw [num mim $k dw]
    return [expr {[num mim $k ca]*([num size $cell w] + $dw)*([num size $cell l] + $dw)}]
}

# The limits of the mimcap rows for a cell.  Returns a dict, capacitances in
# F, areas in um2, edges in um:
#  c_nom, c_hi, c_lo: the model's C at cap nominal, high, low;
#  c_min, c_max: the row on C top to bot, c_lo (1 - c_lo_margin) to
#   c_hi + c_wire, where c_wire bounds what the extraction puts between the
#   plates: met4 over met3, overlap on the whole strap plus the edge term on
#   its whole perimeter (the full coefficient, as if nothing beyond the
#   edge took a share);
#  cbot_min, cbot_max: the met3 plate to the substrate, at least its area
#   term, at most area plus perimeter term in full;
#  ctop_max: the met4 strap to the substrate: its area lies over the met3
#   plate, which shields it, so only its edge term, in full.
# The bounds come from the drawn plates and the layer table alone, before
# any simulated value; they are never fitted to one.
proc mimcap_limits {cell} {
    set w [num size $cell w]; set l [num size $cell l]
    set tab [num plate tab]; set s3 [num plate capm_3]
    set in4 [expr {[num plate capm_4] - [num plate m4_3]}]
    set w3 [expr {$tab + 2*$s3 + $w}]; set l3 [expr {2*$s3 + $l}]
    set w4 [expr {$w - 2*$in4}];       set l4 [expr {$l - 2*$in4}]
    if {$w4 <= 0 || $l4 <= 0} { error "$cell: the met4 strap of $w x $l um has no area" }
    set a3 [expr {$w3*$l3}]; set p3 [expr {2*($w3 + $l3)}]
    set a4 [expr {$w4*$l4}]; set p4 [expr {2*($w4 + $l4)}]
    set af 1e-18
    set cwire [expr {([num xcap m4m3]*$a4 + [num xcap m4m3_edge]*$p4)*$af}]
    set cbot_area [expr {[num xcap m3_sub]*$a3*$af}]
    set cbot_edge [expr {[num xcap m3_edge]*$p3*$af}]
    set ctop_edge [expr {[num xcap m4_edge]*$p4*$af}]
    set c_nom [cmim $cell nom]; set c_hi [cmim $cell high]; set c_lo [cmim $cell low]
    return [dict create c_nom $c_nom c_hi $c_hi c_lo $c_lo c_wire $cwire \
                a3 $a3 p3 $p3 a4 $a4 p4 $p4 \
                c_min [expr {$c_lo*(1 - [num cond c_lo_margin])}] c_max [expr {$c_hi + $cwire}] \
                cbot_min $cbot_area cbot_max [expr {$cbot_area + $cbot_edge}] ctop_max $ctop_edge]
}

# A limit in fF, rounded outward (down for a min, up for a max) at digits
# after the point.
proc fflim {c dir digits} {
    set s [expr {10.0**$digits}]
    set x [expr {$c*1e15*$s}]
    set x [expr {$dir eq "min" ? floor($x + 1e-9) : ceil($x - 1e-9)}]
    return [format %.${digits}f [expr {$x/$s}]]
}

# ---- the table -------------------------------------------------------------------

# Rows are kept and printed only once every figure is made, so that a bad
# input prints its message and no part of a table.  A figure outside its
# printed limit is collected (proc hold) and reported after the table.
proc row {name value unit} { lappend ::table [format "%-22s = %s %s" $name $value $unit] }
proc fmt {list f} { return [join [lmap x $list {format $f $x}] " "] }
proc hold {script} {
    if {[catch {uplevel 1 $script} msg]} { lappend ::fails $msg }
}

proc main {} {
    set ref {"Sample and Hold Amplifiers for Pipelined A/D Converters"}
    set lev [levels]
    set c [num cond c_hold]
    set ::fails {}
    set ::table [list "# sizing.tcl: tt, [num cond temp_c] C, vdd = [num cond vdd] V; per-level values at vin = [fmt $lev %.2f] V"]
    row ktc_1p_uv      [format %.1f [expr {[ktc 1e-12]*1e6}]] "uV rms (kT/C at 300 K, 1 pF; $ref, section 2.1)"
    row ktc_100f_uv    [format %.1f [expr {[ktc 0.1e-12]*1e6}]] "uV rms (kT/C at 300 K, 0.1 pF; $ref, section 2.1)"
    foreach cell {tgate_s2 tgate_min} {
        set n [device $cell n]; set p [device $cell p]
        set tag [string map {tgate_ ""} $cell]
        row kp_n_${tag}_ua [format %.1f [expr {[dict get $n u0]*[dict get $n cox]*1e6}]] "uA/V2 (k' = u0 Cox, [dict get $::in bin $cell,n model])"
        row kp_p_${tag}_ua [format %.1f [expr {[dict get $p u0]*[dict get $p cox]*1e6}]] "uA/V2 (k' = u0 Cox, [dict get $::in bin $cell,p model])"
        row vt_n_${tag}_v  [fmt [lmap v $lev {lindex [bias $n $v] 1}] %.3f] "V (Vsb = vin)"
        row vt_p_${tag}_v  [fmt [lmap v $lev {lindex [bias $p $v] 1}] %.3f] "V (Vsb = vdd - vin)"
        set r [lmap v $lev {ron $cell $v}]
        set rmax [worst_ron $r]
        row ron_${tag}_ohm [fmt $r %.0f] ohm
        row f3db_${tag}_mhz [format %.1f [expr {[f3db $rmax $c]*1e-6}]] "MHz (f3dB = 1/(2 pi Ron C), worst level, [expr {$c*1e12}] pF; $ref, section 1.1, Eq. 1)"
        set ron_max($cell) $rmax
    }
    # Eq. 3 to 5 on tgate_s2, each device alone, no dummies; and the tgate
    # with no dummies (both halves plus the feedthrough of Eq. 6, 7).
    set qn [lmap v $lev {expr {[qhalf tgate_s2 n $v]*1e15}}]
    set qp [lmap v $lev {expr {[qhalf tgate_s2 p $v]*1e15}}]
    set ftn [expr {[qft tgate_s2 n]*1e15}]
    set ftp [expr {[qft tgate_s2 p]*1e15}]
    set ft [expr {$ftn + $ftp}]
    row qhalf_n_s2_fc  [fmt $qn %.2f] "fC (half the channel charge, n switch alone; $ref, section 2.3, Eq. 5)"
    row qhalf_p_s2_fc  [fmt $qp %.2f] "fC (half the channel charge, p switch alone; $ref, section 2.3, Eq. 5)"
    row qft_n_s2_fc    [format %.2f $ftn] "fC (feedthrough (cgdo + cf) W m VDD, n switch alone; $ref, section 2.4, Eq. 6, 7)"
    row qft_p_s2_fc    [format %.2f $ftp] "fC (feedthrough (cgdo + cf) W m VDD, p switch alone; $ref, section 2.4, Eq. 6, 7)"
    row qft_s2_fc      [format %.2f $ft] "fC (feedthrough, n and p overlaps; $ref, section 2.4, Eq. 6, 7)"
    set qnd [lmap a $qn b $qp {expr {$a + $b + $ft}}]
    row qnodummy_s2_fc [fmt $qnd %.2f] "fC (tgate_s2 with no dummies)"
    # Tracking: a full-scale step through tgate_s2 at its worst level.
    set tt [t_track]
    set tau [expr {$ron_max(tgate_s2)*$c}]
    set track_pct [expr {100*[track_residual $tt $tau]}]
    row t_track_ns     [format %.2f [expr {$tt*1e9}]] "ns (T/2 - gaps at [expr {[num cond fs]/1e6}] MS/s)"
    row track_s2_pct   [format %.3g $track_pct] "% (exp(-t/(Ron C)), hand Ron at worst level; $ref, section 1.1, Eq. 1)"
    # The limits, and each printed figure held to its printed limit (the
    # limits as printed: Ron limits floored to the ohm).
    set lim_r [expr {floor([ron_s2_limit])}]
    set lim_q [expr {[q_s2_limit]*1e15}]
    set lim_m [expr {floor([ron_min_limit])}]
    set lim_t [expr {100*[num cond track_res]}]
    row limit_ron_s2_max  [format %.0f $lim_r] "ohm (t_track/(2 c_hold ln(1/[num cond track_res]))), hand worst [format %.0f $ron_max(tgate_s2)] ohm"
    row limit_qinj_s2_abs [format %.2f $lim_q] "fC (pedestal/2 x c_hold, with dummies, either sign)"
    row limit_ron_min_max [format %.0f $lim_m] "ohm (T/(c_min ln(1/[num cond min_res]))), hand worst [format %.0f $ron_max(tgate_min)] ohm"
    row limit_track_s2    [format %.2f $lim_t] "% (+-, residual of the step at t_track)"
    hold { check_max "tgate_s2 hand worst Ron" $ron_max(tgate_s2) $lim_r ohm }
    hold { check_max "tgate_min hand worst Ron" $ron_max(tgate_min) $lim_m ohm }
    hold { check_max "tgate_s2 tracking residual" [expr {abs($track_pct)}] $lim_t % }
    # The bound must separate a tgate with dummies from one without: a case
    # with the dummies removed must fail it clearly (design review R12).
    set strongest [strongest_eq5 $qn $qp]
    set nodummy [nodummy_max $qnd]
    row sep_eq5_over_bound [format %.0f [expr {$strongest/$lim_q}]] "(Eq. 5 single device at its strongest level / bound, >= 10)"
    row sep_nodummy_over_bound [format %.0f [expr {$nodummy/$lim_q}]] "(worst no-dummy tgate_s2 / bound, >= 10)"
    hold { check_separation $strongest $nodummy $lim_q }
    # The mimcap rows (the mimcap bench): the model's C at each cap corner,
    # its spread, the plates as drawn and the limits; the model's C at every
    # cap corner must lie inside the C row's printed limits.
    row mim_ca_ff_um2 [fmt [lmap k {low nom high} {expr {[num mim $k ca]*1e15}}] %.3f] "fF/um2 (sw_cap_mim_ca at cap low, nom, high)"
    row mim_dw_um     [fmt [lmap k {low nom high} {num mim $k dw}] %.3f] "um (sw_cap_mim_dw x 1e6 at cap low, nom, high)"
    foreach cell {mimcap_50f mimcap_100f mimcap_400f} {
        set m [mimcap_limits $cell]
        set tag [string map {mimcap_ ""} $cell]
        dict with m {}
        set lo [fflim $c_min min 1]; set hi [fflim $c_max max 1]
        row cmodel_${tag}_ff [fmt [list [expr {$c_lo*1e15}] [expr {$c_nom*1e15}] [expr {$c_hi*1e15}]] %.2f] "fF (ca (w + dw)(l + dw), cap low, nom, high)"
        row spread_${tag}_pct [fmt [list [expr {100*($c_lo/$c_nom - 1)}] [expr {100*($c_hi/$c_nom - 1)}]] %+.1f] "% (cap low, high against nom)"
        row plates_${tag}_um [fmt [list $a3 $p3 $a4 $p4] %.2f] "um2 um um2 um (met3 area, perimeter; met4 area, perimeter)"
        row cwire_${tag}_ff [format %.2f [expr {$c_wire*1e15}]] "fF (met4 over met3, overlap + full edge term: bound on the extraction's top-bot wiring)"
        row limit_c_${tag}_ff "$lo $hi" "fF (min c_lo (1 - [num cond c_lo_margin]), max c_hi + cwire)"
        row limit_cbot_${tag}_ff "[fflim $cbot_min min 2] [fflim $cbot_max max 2]" "fF (met3 to substrate: min area term, max area + full perimeter term)"
        row limit_ctop_${tag}_ff "0.00 [fflim $ctop_max max 2]" "fF (met4 to substrate: area shielded by met3, max full edge term)"
        foreach k {low nom high} {
            hold { check_range "$cell model C at cap $k" [expr {[cmim $cell $k]*1e15}] $lo $hi fF }
        }
    }
    # The caparray bench's limits (analysis/caparray.tcl).
    foreach x [caparray_rows] { row {*}$x }
    hold { caparray_check }
    # The diffpair and mirror benches' limits (analysis/parts.tcl).
    foreach x [parts_rows] { row {*}$x }
    hold { parts_check }
    # The SHA (analysis/sha.tcl): the joint sizing at ss 125 C.  Its rows'
    # verdicts are predictions against the locked table: a row that does not
    # close is printed so and stands in signoff/pending; the script's own
    # checks below hold the design to the limits it derives.
    set d [sha_solve]
    foreach x [sha_rows $d] { row {*}$x }
    foreach v [sha_verdicts $d] {
        lassign $v name fig lim unit ok where
        set says [expr {$ok eq "-" ? {not predicted} : ($ok ? {closes} : {DOES NOT CLOSE})}]
        row sha_row_$name $fig "$unit (limit $lim: $says; $where)"
    }
    set ss [dict get $d ss]
    hold { check_max "SHA noise (worse 125 C corner)" [expr {[dict get $d noise_max]*1e6}] [expr {(1 - [sv share noise_margin])*[sv cond noise_max]*1e6}] uV }
    hold { check_max "SHA power" [expr {[dict get $d power total]*1e3}] [expr {[sv cond power_max]*1e3}] mW }
    hold { check_range "op-amp phase margin" [dict get $ss pm] [sv share pm_min] 90 deg }
    hold { check_range "op-amp DC gain at the worse swing edge" [expr {20*log10([dict get $ss a_min])}] [expr {20*log10(1.0/([sv share finite_gain]*[dict get $ss beta]))}] 200 dB }
    foreach t {n p} g [list [sv opamp gmid_src] [sv opamp gmid_casc]] {
        foreach corner {ss,125 tt,27 ff,125} {
            hold { check_max "Vdsat of the $t source at |Vds| 0.325 V, $corner" [devdata $corner $t [sv opamp l_out] 0.325 $g vdsat] 0.325 V }
        }
    }
    # The op-amp's rows (analysis/opamp.tcl): their limits from the design
    # above, each hand prediction beside its limit.
    foreach x [opamp_rows $d] { row {*}$x }
    hold { opamp_check $d }
    set ::sha_design $d
    puts [join $::table \n]
    if {[llength $::fails]} { error [join $::fails "\nsizing.tcl: "] }
}

# doc/sizing.md (sha_markdown) with the exploration; the inputs must be its
# pick, or the file is not written.
proc write_md {path} {
    set rows [sha_explore]
    set pick [sha_pick $rows]
    set want [lrange $pick 0 4]
    set have [list [sv opamp gmid_in] [sv opamp gmid_src] [sv opamp gmid_casc] [sv opamp l_out] [sv opamp boost]]
    foreach a $want b $have {
        if {$a != $b} { error "the op-amp inputs (gmid_in gmid_src gmid_casc l_out boost = $have) are not the exploration's pick ($want)" }
    }
    set d $::sha_design
    set text [sha_markdown $d [sha_rows $d] [sha_verdicts $d]]
    append text \n [opamp_markdown [concat [sha_rows $d] [opamp_rows $d]]]
    append text \n\n "## Exploration" \n\n
    append text "Every combination of the op-amp's choices, solved as above (least C for the noise, least current for the settling, or the current at the power row). The pick: least settling residual among those whose DC gain at the worse swing edge meets its share. The ten of least residual, and the pick:" \n\n
    append text "| gm/Id in | gm/Id src | gm/Id casc | L out um | boost | C pF | I_T uA | residual % | t to 0.05 % ns | A edge dB | A needed dB | noise uV | power mW |" \n
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|" \n
    set sorted [lsort -real -index 7 $rows]
    foreach r [concat [lrange $sorted 0 9] [list $pick]] {
        lassign $r gi gs gc lo bo c it res ts a need nz pw
        append text "| $gi | $gs | $gc | $lo | $bo | [format %.2f [expr {$c*1e12}]] | [format %.0f [expr {$it*1e6}]] | [format %.3f [expr {100*$res}]] | [format %.2f [expr {$ts*1e9}]] | [format %.1f $a] | [format %.1f $need] | [format %.1f [expr {$nz*1e6}]] | [format %.3f [expr {$pw*1e3}]] |" \n
    }
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# The SHA's sizing, the device data it reads, the caparray's, the parts'
# and the op-amp's limits, from the project's root.
foreach f {analysis/devdata.tcl analysis/devices.tcl analysis/sha.tcl analysis/caparray.tcl analysis/parts.tcl analysis/opamp.tcl} {
    if {![file exists $f]} {
        puts stderr "sizing.tcl: $f is missing (run from the project's root)"
        exit 1
    }
    source $f
}

# tests/sizing.test sources the procs with ::sizing_as_library set.
#   tclsh analysis/sizing.tcl               the table
#   tclsh analysis/sizing.tcl --md FILE     the table, and FILE (doc/sizing.md)
if {![info exists ::sizing_as_library]} {
    set md ""
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--md"} {
        set md [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        puts stderr "sizing.tcl: usage: tclsh analysis/sizing.tcl ?--md FILE?"
        exit 1
    }
    if {[catch {main} msg]} {
        puts stderr "sizing.tcl: $msg"
        exit 1
    }
    if {$md ne "" && [catch {write_md $md} msg]} {
        puts stderr "sizing.tcl: $msg"
        exit 1
    }
}
