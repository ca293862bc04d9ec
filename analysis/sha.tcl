# sha.tcl: the SHA's sizing, step 1 of the plan (Nutcap architecture,
# sections 2 and 7; design review R4 to R7).  Sourced by analysis/sizing.tcl,
# which prints its rows and writes doc/sizing.md; its procs use sizing.tcl's
# switch model (device, bias, gch, rsd) and the device data of
# analysis/devices.tcl (gm/Id tables from ngspice, proc devdata).
#
# What it solves, at ss 125 C (the slow corner, cap high) and checked at tt
# 27 C and ff 125 C (cap low, the worst kT/C): the capacitor C = Cin = Cfb from
# the noise row, the op-amp current from the settling share, then the gain at
# the swing edges, the power of the op-amp, its bias, the switches and their
# drivers, and the area.  Each figure is a first cut that the op-amp's benches
# (signoff/opamp.toml, the next steps) replace with simulated values.
#
# Units: SI inside the procs (F, A, s, V, ohm); the table prints pF, uA, ns,
# uV, mW, um2.

# ---- the figures of the first reference that the SHA adds ---------------------

# Slew rate (V/s) of a node of capacitance c (F) charged by a current i (A):
# "Sample and Hold Amplifiers for Pipelined A/D Converters", section 1.2,
# Eq. 2, dV/dt = I/C.
proc slew_rate {i c} { return [expr {double($i)/$c}] }

# Hold gain of the charge-redistribution SHA, "Sample and Hold Amplifiers for
# Pipelined A/D Converters", section 3, Eq. 11, 12: Vo = (1 + Cin/Cfb) Vi for
# an ideal op-amp; with an op-amp of DC gain a and the top-plate parasitic cp
# (F) the feedback factor is beta = cfb/(cin + cfb + cp) and
#   G = (1 + cin/cfb) / (1 + 1/(a beta)).
proc hold_gain {cin cfb cp a} {
    set beta [expr {double($cfb)/($cin + $cfb + $cp)}]
    return [expr {(1.0 + double($cin)/$cfb)/(1.0 + 1.0/($a*$beta))}]
}

# ---- inputs -----------------------------------------------------------------

# Conditions (Nutcap architecture, section 1): vdd and clock; cload each
# output; the full-scale differential input; the output step of one side at
# the start of hold (vcm to vcm +- 1 V for +-1 V in); the swing edges.
dict set sha cond {vdd 3.3 vddd 1.8 fs 50e6 cload 0.5e-12 vin_fs 1.0 step 1.0
    vout_lo 0.65 vout_hi 2.65 noise_max 200e-6 power_max 3e-3 area_max 15000
    gain_max 0.2}

# Timing at ss (s), Nutcap architecture section 2 and design review R4: each
# phase loses the non-overlap gap, the level shifters' skew and the switch
# edges (a driver's edge at ss, from 10 % to the switch fully on); the hold
# also loses t12, phi1's fall to phi2's fall.  The next stage samples at clk
# rise plus the clk-to-phi1-fall delay d, and the hold starts at clk fall +
# d + t12 + t_gap: the hold left is T/2 - t12 - t_gap - t_skew - t_edge,
# whatever the duty of the phases, so a hold phase longer than the sample
# phase made inside the clock generator gains nothing under the read rule.
dict set sha timing {t12 0.5e-9 t_gap 0.5e-9 t_skew 0.3e-9 t_edge 0.7e-9
    t12_min 0.2e-9 t_gap_min 0.2e-9}

# Shares of the gain row (0.2 %) at ss 125 C (Nutcap architecture, section 2;
# design review R6): settling residual and 1/(A beta) at the swing edges both
# make the output low and add; capacitor mismatch takes the rest.  Tracking
# residual of the sampling phase: 1e-4 of the step, as the tgate rows.
dict set sha share {settle 5e-4 finite_gain 9e-4 track 1e-4 noise_margin 0.1
    power_margin 0.05 pm_min 65}

# The op-amp (Nutcap architecture, section 2, "Levers"): a recycling folded
# cascode (RFC) with a PMOS input pair, K = 3.  Against a plain folded
# cascode of the same total current it has about twice the gm and the slew
# per mA (the plan's feasibility study: 7.35 ns to 0.1 % at ss 125 C with
# about 2.6 mW); rfc_gain and rfc_slew are those factors.  Total current
# I_op = I_T (1 + (K - 1)/2): the tail I_T and two output branches of
# (K - 1) I_T / 4 each.  gm/Id (S/A) and L (um) per group, the pick of the
# exploration (proc sha_explore, in doc/sizing.md): the input pair at gm/Id
# 10 on L 0.5 um; the current sources and the cascodes at gm/Id 6 on L 0.5
# um (the least drain capacitance on the output and folding nodes; at
# gm/Id 6 the card's Vdsat stays under the 0.325 V each device has at the
# swing edge); gain at the swing edges from gain boosting: an auxiliary
# amplifier of gain a_aux on each cascode, i_aux each (four of them).
# Bias: bias_frac of I_op in the bias branches.  Output: the drains'
# capacitance plus c_wire per node; CMFB: c_cm from each output (its
# sensing capacitor).
dict set sha opamp {topology rfc k 3 rfc_gain 2.0 rfc_slew 2.0
    gmid_in 10 l_in 0.5 gmid_src 6 gmid_casc 6 l_out 0.5
    boost 1 a_aux 30 i_aux 10e-6 n_aux 4 bias_frac 0.10
    c_wire 30e-15 c_cm 50e-15 c_top_wire 30e-15 alpha_excess 1.0}

# The exploration of the op-amp's choices: every combination below is
# solved (sha_solve); the pick is the one of least settling residual among
# those whose gain at the swing edges meets its share.
dict set sha explore {gmid_in {8 10 12} gmid_src {6 8} gmid_casc {6 8 10}
    l_out {0.5 0.8 1.0} boost {0 1}}

# Searches (counts, never times): C = Cin = Cfb from c_lo to c_hi in c_step
# (F); the tail current I_T from it_lo in it_step (A) up to it_hi.
dict set sha search {c_lo 0.4e-12 c_hi 2.0e-12 c_step 0.05e-12
    it_lo 50e-6 it_hi 1000e-6 it_step 5e-6}

# The kit's MIM model at cap low and high against nominal (sizing.tcl's
# mim inputs: ca (w + dw)(l + dw) for a 20 um unit gives -11.7 % and
# +12.0 %; taken as the factors below), and its mismatch: sigma of one
# capacitor's C = sw_mm_cmim / sqrt(area in um2), sw_mm_cmim = 4.7e-3
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice and
# models_capacitors.spice: carea = ca wc lc (1 + AGAUSS(0,1) sw_mm_cmim /
# sqrt(wc lc mult))); ca = 2 fF/um2 nominal.  avt_n: the n device's threshold
# mismatch, 8.2 mV um over sqrt(W L) (the kit's mismatch term, read with
# the device table: analysis/devices.tcl's comment block).
dict set sha mim {nom 1.0 low 0.883 high 1.120 mm 4.7e-3 ca 2.0e-3 samples 40 nsigma 2.5 avt_n 8.2e-3 n_unit 4}

# Switches.  Ron x W of the tgate (n finger width W, p 2 W, half-size
# dummies), worst level and at vcm, from signoff's extracted tgate_s2
# (Wn = 10 um, Wp = 20 um in all) at ss 125 C (`signoff run
# signoff/primitives.toml`, bench tgate, commit 58b06c7): worst 867.8 ohm
# at 2.15 V, 670.8 ohm at 1.65 V; and the same at tt 27 C at 1.65 V,
# 491.3 ohm (the factor from the hand model's tt 27 C to ss 125 C).
# c_gate: gate capacitance per um of width, Cox L + 2 (cgdo + cf), from
# sizing.tcl's card data (n 2.04, p 1.91 fF/um at L 0.5 um); each switch's
# dummies add half.  Drivers: k_drv of the switch load in the inverter chain
# (fanout 4, its own drains about as much as its gates: 2/3), wiring k_wire.
# Level shifters: e_ls per shifter a period (J); clock generator cells at
# vddd: n_hd cells of c_hd each, every node switching once a period.
dict set sha switch {rw_tg_worst 8678 rw_tg_vcm 6708 r_tg_vcm_tt 491.3
    c_gate_n 2.04e-15 c_gate_p 1.91e-15 k_drv 0.67 k_wire 0.3
    n_ls 3 e_ls 0.2e-12 n_hd 24 c_hd 10e-15 r_hold_frac 0.2
    n_cmfb 8 w_cmfb 0.42 track_res 1e-4}

# Area (um2), from the signed-off cells (signoff run signoff/primitives.toml,
# commit 58b06c7): a tgate takes a_tg0 + a_tg_w per um of n finger width in
# all (tgate_min 39.36 um2 at 0.84 um, tgate_s2 106.23 um2 at 10 um); a MIM
# cell 531 um2 per pF (mimcap_400f: 212.49 um2 for 0.40 pF); the caparray's
# dummy ring and routing k_cap, from the drawn caparray (4120.9 um2 for four
# capacitors of 0.55 pF, 16 units and 20 dummy units: 1873 um2 per pF of
# active capacitance, 3.53 x a lone MIM cell's; `signoff run
# signoff/primitives.toml`); an op-amp device row area_dev times its gate
# area (tgate_s2: 106.23 um2 for 22.5 um2 of gate, 4.7); clock generator,
# level shifters and drivers a_clk; routing between blocks k_route.
dict set sha area {a_tg0 33.3 a_tg_w 7.3 a_mim_pf 531 k_cap 3.53 area_dev 4.7
    a_clk 800 k_route 1.3}

# ---- reading the inputs --------------------------------------------------------

# One figure of the device table (analysis/devices.tcl, read by device_data
# of analysis/devdata.tcl): corner,temp type L |Vds| gm/Id figure.
proc devdata {corner type l vds gmid fig} {
    return [device_data $::devices $corner $type $l $vds $gmid $fig]
}

proc sv {args} { global sha; return [input_number $sha sha/ $args] }

# Boltzmann's kT (J) at temp_c.
proc kt {temp_c} { return [expr {[num const k]*($temp_c + 273.15)}] }

# ---- the op-amp ----------------------------------------------------------------

# The op-amp at tail current it (A), corner c (e.g. ss,125): currents,
# widths, gm, capacitances and the output resistance at each swing edge.
# Returns a dict (SI units; widths in um).
proc opamp {it corner} {
    set k [sv opamp k]
    set iin [expr {$it/2.0}]
    set iout [expr {($k - 1)*$it/4.0}]
    set i3a [expr {$k*$it/4.0}]
    set iop [expr {$it + 2*$iout}]
    set gmid_in [sv opamp gmid_in]; set lin [sv opamp l_in]
    set gs [sv opamp gmid_src];    set gc [sv opamp gmid_casc]; set lo [sv opamp l_out]
    set gm1 [expr {$gmid_in*$iin}]
    set gmt [expr {[sv opamp rfc_gain]*$gm1}]
    # Widths from Id/W (uA/um), the sources at |Vds| 0.325 V (their headroom
    # at the swing), the cascodes and the pair at 1 V.
    set w_in  [expr {$iin*1e6/[devdata $corner p $lin 1.0 $gmid_in id_w]}]
    set w_ps  [expr {$iout*1e6/[devdata $corner p $lo 0.325 $gs id_w]}]
    set w_pc  [expr {$iout*1e6/[devdata $corner p $lo 0.325 $gc id_w]}]
    set w_ns  [expr {$i3a*1e6/[devdata $corner n $lo 0.325 $gs id_w]}]
    set w_nc  [expr {$iout*1e6/[devdata $corner n $lo 0.325 $gc id_w]}]
    # Top plate: the input pair's gate (cgg) and wiring; output: the two
    # cascode drains, wiring and the CMFB's sensing capacitor.
    set cin_op [expr {[devdata $corner p $lin 1.0 $gmid_in cgg_w]*1e-15*$w_in}]
    set cout [expr {([devdata $corner p $lo 1.0 $gc cdd_w]*$w_pc + [devdata $corner n $lo 1.0 $gc cdd_w]*$w_nc)*1e-15 \
                    + [sv opamp c_wire] + [sv opamp c_cm]}]
    # Folding node: the input device's drain, the n source's drain and the n
    # cascode's gate-source; its pole gm_nc / (2 pi C_fold).
    set cfold [expr {([devdata $corner p $lin 1.0 $gmid_in cdd_w]*$w_in/2.0 + [devdata $corner n $lo 0.325 $gs cdd_w]*$w_ns \
                      + [devdata $corner n $lo 1.0 $gc cgg_w]*$w_nc)*1e-15}]
    set gm_nc [expr {$gc*$iout}]
    set f_nd [expr {$gm_nc/(2*acos(-1)*$cfold)}]
    # Output resistance at each edge (design review R6): at vout_hi the p
    # cascode and source each have |Vds| 0.325 V, the n side 1 V or more
    # (its source at 0.325 V by design); at vout_lo the other way round.
    # r = (gm/gds)_casc x ro_source; the folding node's ro is the n source's
    # in parallel with the input device's.  Boosting multiplies each
    # cascode's gm/gds by a_aux.
    set boost [expr {[sv opamp boost] ? [sv opamp a_aux] : 1.0}]
    set ro_ps [expr {[devdata $corner p $lo 0.325 $gs gm_gds]/($gs*$iout)}]
    set ro_ns [expr {[devdata $corner n $lo 0.325 $gs gm_gds]/($gs*$i3a)}]
    set ro_in [expr {[devdata $corner p $lin 1.0 $gmid_in gm_gds]/($gmid_in*$iin/2.0)}]
    set ro_fold [expr {1.0/(1.0/$ro_ns + 1.0/$ro_in)}]
    foreach edge {hi lo} {
        set vp [expr {$edge eq "hi" ? 0.325 : 1.0}]
        set vn [expr {$edge eq "lo" ? 0.325 : 1.0}]
        set rp [expr {$boost*[devdata $corner p $lo $vp $gc gm_gds]*$ro_ps}]
        set rn [expr {$boost*[devdata $corner n $lo $vn $gc gm_gds]*$ro_fold}]
        set rout($edge) [expr {1.0/(1.0/$rp + 1.0/$rn)}]
    }
    # Excess noise factor on Gm (design review R7): the input devices plus
    # the n sources and p sources, each gm in the current it carries:
    # alpha = (gamma_p (1 + gm_ps/Gm) + gamma_n gm_ns/Gm) x alpha_excess.
    # gamma of each type from the table (L 0.5 um, |Vds| 1 V, gm/Id 10 S/A).
    set gp [devdata $corner p 0.5 1.0 10 gamma]
    set gn [devdata $corner n 0.5 1.0 10 gamma]
    set gamma $gp
    set alpha [expr {($gp*(1 + $gs*$iout/$gmt) + $gn*$gs*$i3a/$gmt)*[sv opamp alpha_excess]}]
    set iaux [expr {[sv opamp boost] ? [sv opamp n_aux]*[sv opamp i_aux] : 0.0}]
    return [dict create it $it iin $iin iout $iout iop $iop gm1 $gm1 gm $gmt \
                w_in $w_in w_ps $w_ps w_pc $w_pc w_ns $w_ns w_nc $w_nc \
                c_inop $cin_op c_out $cout c_fold $cfold f_nd $f_nd \
                rout_hi $rout(hi) rout_lo $rout(lo) \
                a_hi [expr {$gmt*$rout(hi)}] a_lo [expr {$gmt*$rout(lo)}] \
                alpha $alpha gamma $gamma i_aux $iaux \
                i_slew [expr {[sv opamp rfc_slew]*$it/2.0}]]
}

# ---- settling (design review R4) --------------------------------------------------

# A step dv (V) through an amplifier of slew rate sr (V/s) and closed-loop
# time constant tau (s): it slews until the error is sr tau, then settles
# linearly.  Returns the time (s) to a residual eps (a fraction of dv).
proc settle_time {dv sr tau eps} {
    set vlin [expr {$sr*$tau}]
    if {$dv <= $vlin} { return [expr {$tau*log(1.0/$eps)}] }
    # Reached while still slewing: the error falls at sr until eps dv.
    if {$eps*$dv >= $vlin} { return [expr {(1.0 - $eps)*$dv/$sr}] }
    return [expr {($dv - $vlin)/$sr + $tau*log($vlin/($eps*$dv))}]
}

# The residual (fraction of dv) left at time t by the same step.
proc settle_residual {dv sr tau t} {
    set vlin [expr {$sr*$tau}]
    if {$dv <= $vlin} { return [expr {exp(-$t/$tau)}] }
    set ts [expr {($dv - $vlin)/$sr}]
    if {$t <= $ts} { return [expr {($dv - $sr*$t)/$dv}] }
    return [expr {$vlin/$dv*exp(-($t - $ts)/$tau)}]
}

# Hold and sample time left (s): Nutcap architecture section 2, inputs above.
proc t_hold {} {
    return [expr {0.5/[sv cond fs] - [sv timing t12] - [sv timing t_gap] - [sv timing t_skew] - [sv timing t_edge]}]
}
proc t_sample {} {
    return [expr {0.5/[sv cond fs] - [sv timing t_gap] - [sv timing t_skew] - [sv timing t_edge]}]
}

# The SHA at capacitor c (F, nominal; times cap at the corner) and tail it:
# the hold and sample networks and their settling.  Returns a dict.
proc network {c it corner capk} {
    set o [opamp $it $corner]
    set cc [expr {$c*[sv mim $capk]}]
    set cp [expr {[dict get $o c_inop] + [sv opamp c_top_wire]}]
    set cl [expr {[sv cond cload] + [dict get $o c_out]}]
    set beta [expr {$cc/(2*$cc + $cp)}]
    set clh [expr {$cl + $cc*(1 - $beta)}]
    set gm [dict get $o gm]
    set fu [expr {$beta*$gm/(2*acos(-1)*$clh)}]
    set fnd [dict get $o f_nd]
    set pm [expr {90 - atan($fu/$fnd)*180/acos(-1)}]
    # The second pole lengthens the closed-loop time constant by about
    # (1 + fu/fnd) (the dominant closed-loop pole of a two-pole loop).
    set tau [expr {$clh/($beta*$gm)*(1 + $fu/$fnd)}]
    set sr [slew_rate [dict get $o i_slew] $clh]
    set dv [sv cond step]
    set ts [settle_time $dv $sr $tau [sv share settle]]
    set res [settle_residual $dv $sr $tau [t_hold]]
    # Sampling phase: unity gain on the top plates and the output; the
    # bottom plates jump from their hold levels to the new input (full-scale
    # alternating: Cfb's by 1.5 V, Cin's by 0.5 V per side) while the output
    # comes down 1 V from the held level; the kick on the joined node is
    # (Cfb 1.5 + Cin 0.5 - CL 1) / (Cs + Cp + CL).
    set cls [expr {2*$cc + $cp + $cl}]
    set v0 [expr {abs($cc*1.5 + $cc*0.5 - $cl*1.0)/$cls}]
    # With the outputs shorted at the start of sampling the output's share
    # (-CL x 1 V) is gone before the top plates join: the kick grows.
    set v0_short [expr {($cc*1.5 + $cc*0.5)/$cls}]
    set fus [expr {$gm/(2*acos(-1)*$cls)}]
    set taus [expr {$cls/$gm*(1 + $fus/$fnd)}]
    set srs [slew_rate [dict get $o i_slew] $cls]
    set tss [settle_time $v0 $srs $taus [expr {[sv share track]/$v0}]]
    # Finite gain at the swing edges: 1/(A beta), the worse edge.
    set amin [expr {min([dict get $o a_hi], [dict get $o a_lo])}]
    return [dict merge $o [dict create c $cc cp $cp cl $cl beta $beta clh $clh fu $fu pm $pm \
                tau $tau sr $sr t_settle $ts residual $res cls $cls v0 $v0 v0_short $v0_short \
                tau_s $taus sr_s $srs t_track $tss a_min $amin fg [expr {1.0/($amin*$beta)}] \
                gain [hold_gain $cc $cc $cp $amin]]]
}

# ---- noise (design review R7; Nutcap architecture, section 6) -----------------------

# Input-referred differential rms noise (V) of the network n at temp_c:
# kT/C of the sampled charge, 2 kT/Cs; the op-amp in the sampling phase
# (unity gain on cls), 2 alpha kT/cls (1 + Cp/Cs)^2; in the hold phase,
# 2 alpha kT/(beta clh) over G^2; the hold switches, 2 x 4kT (R3a + R3b)
# x (beta Gm / (4 clh)) over G^2.  Returns a dict of the parts and total.
proc noise {n temp_c r3} {
    set kt [kt $temp_c]
    dict with n {}
    set cs [expr {2*$c}]
    set g 2.0
    set p_ktc [expr {2*$kt/$cs}]
    set p_samp [expr {2*$alpha*$kt/$cls*(1 + $cp/$cs)**2}]
    set p_hold [expr {2*$alpha*$kt/($beta*$clh)/($g*$g)}]
    set p_sw [expr {2*4*$kt*2*$r3*$beta*$gm/(4*$clh)/($g*$g)}]
    set tot [expr {sqrt($p_ktc + $p_samp + $p_hold + $p_sw)}]
    return [dict create ktc [expr {sqrt($p_ktc)}] samp [expr {sqrt($p_samp)}] \
                hold [expr {sqrt($p_hold)}] sw [expr {sqrt($p_sw)}] total $tot]
}

# ---- switches (design review R5) --------------------------------------------------

# Ron limits (ohm) at capacitor c (F, at cap high): S2 tracks its plate to
# track_res in the sample time, taking half of the network's time constant
# (as sizing.tcl's ron_s2_limit); S1 carries both plates' current: half of
# S2's; each hold switch (S3a: Cfb's bottom plate to the output, S3b: Cin's
# to vcm) at most r_hold_frac of the hold time constant over C.
proc switch_limits {c tau} {
    set ts [t_sample]
    set r2 [expr {$ts/(2*$c*log(1.0/[sv switch track_res]))}]
    return [dict create r_s2 $r2 r_s1 [expr {$r2/2.0}] r_s3 [expr {[sv switch r_hold_frac]*$tau/$c}]]
}

# n-only switch at vcm against the tgate: Ron x W (ohm um) of the n device
# alone at vcm, from sizing.tcl's hand model of tgate_s2's n device at
# tt 27 C, scaled to ss 125 C by the tgate's own ratio (signoff, 670.8 over
# 491.3 ohm at 1.65 V).
proc rw_nonly_vcm {} {
    set d [device tgate_s2 n]
    lassign [bias $d 1.65] vov v vsb
    set g [gch $d $vov $v $vsb]
    if {$g <= 0} { error "the n switch is off at vcm" }
    set r [expr {1.0/$g + [rsd $d]}]
    set wtot [expr {[dict get $d w]*[dict get $d m]}]
    return [expr {$r*$wtot*[sv switch rw_tg_vcm]/10.0/[sv switch r_tg_vcm_tt]}]
}

# Gate capacitance (F) of one switch of n finger width wn (um) in all:
# tgate (p at 2 wn) or n-only, each with half-size dummies.
proc c_switch {wn kind} {
    set cn [expr {[sv switch c_gate_n]*$wn}]
    set cp [expr {$kind eq "tg" ? [sv switch c_gate_p]*2*$wn : 0.0}]
    return [expr {1.5*($cn + $cp)}]
}

# The sized switches: for each, count, kind (tg | n), Ron limit, n width
# (um) and gate capacitance.  At vcm nodes (S1, S3b, CMFB) the kind with the
# smaller gate capacitance for the same Ron is taken (Nutcap architecture,
# section 2, "Levers": NMOS-only switches at nodes that sit at vcm).
proc switches {c tau} {
    set lim [switch_limits $c $tau]
    set rw_n [rw_nonly_vcm]
    set out {}
    foreach {name count at r} [list s2 4 worst [dict get $lim r_s2] s1 2 vcm [dict get $lim r_s1] \
                                   s3a 2 worst [dict get $lim r_s3] s3b 2 vcm [dict get $lim r_s3]] {
        set w_tg [expr {($at eq "vcm" ? [sv switch rw_tg_vcm] : [sv switch rw_tg_worst])/$r}]
        set kind tg; set w $w_tg
        if {$at eq "vcm"} {
            set w_n [expr {$rw_n/$r}]
            if {[c_switch $w_n n] < [c_switch $w_tg tg]} { set kind n; set w $w_n }
        }
        dict set out $name [dict create count $count kind $kind r $r wn $w c [c_switch $w $kind] \
                                c_tg [c_switch $w_tg tg] w_tg $w_tg]
    }
    set wc [sv switch w_cmfb]
    dict set out cmfb [dict create count [sv switch n_cmfb] kind n r 0 wn $wc c [c_switch $wc n] c_tg 0 w_tg 0]
    return [dict create lim $lim rw_n $rw_n list $out]
}

# ---- power and area -------------------------------------------------------------

# Mean power (W): the op-amp, its bias and boosters from vdd; every switch
# gate with its dummies, its driver and wiring, C vdd^2 fs (each phase net
# charges once a period); the level shifters; the clock generator's cells at
# vddd.
proc power {n sw} {
    set vdd [sv cond vdd]; set fs [sv cond fs]
    set iop [dict get $n iop]
    set p_op [expr {$vdd*$iop}]
    set p_bias [expr {$vdd*[sv opamp bias_frac]*$iop}]
    set p_aux [expr {$vdd*[dict get $n i_aux]}]
    set cg 0.0
    dict for {name s} [dict get $sw list] { set cg [expr {$cg + [dict get $s count]*[dict get $s c]}] }
    set p_sw [expr {$cg*(1 + [sv switch k_drv] + [sv switch k_wire])*$vdd*$vdd*$fs}]
    set p_ls [expr {[sv switch n_ls]*[sv switch e_ls]*$fs}]
    set p_hd [expr {[sv switch n_hd]*[sv switch c_hd]*[sv cond vddd]**2*$fs}]
    set tot [expr {$p_op + $p_bias + $p_aux + $p_sw + $p_ls + $p_hd}]
    return [dict create op $p_op bias $p_bias aux $p_aux sw $p_sw c_gates $cg ls $p_ls hd $p_hd total $tot]
}

# Area (um2): the caparray (four capacitors C at nominal and the CMFB's
# four c_cm), each switch (scaled from the signed-off tgates), the op-amp's
# device rows, the clock path; routing k_route.  Side by side, or with the
# MIM array over the circuits (met3/met4 over devices routed on met1/met2):
# then the larger of the two.
proc area {c n sw} {
    set a_cap [expr {[sv area k_cap]*[sv area a_mim_pf]*(4*$c + 4*[sv opamp c_cm])*1e12}]
    set a_sw 0.0
    dict for {name s} [dict get $sw list] {
        set a_sw [expr {$a_sw + [dict get $s count]*([sv area a_tg0] + [sv area a_tg_w]*[dict get $s wn])}]
    }
    set gate [expr {2*[dict get $n w_in]*[sv opamp l_in] + 2*([dict get $n w_ps] + [dict get $n w_pc] + [dict get $n w_ns]*4.0/3 + [dict get $n w_nc])*[sv opamp l_out]}]
    set a_op [expr {[sv area area_dev]*$gate}]
    set a_circ [expr {$a_sw + $a_op + [sv area a_clk]}]
    return [dict create cap $a_cap sw $a_sw op $a_op circ $a_circ \
                side [expr {[sv area k_route]*($a_cap + $a_circ)}] \
                over [expr {[sv area k_route]*max($a_cap, $a_circ)}]]
}

# Gain mismatch: sigma of G = 1 + Cin/Cfb from the MIM mismatch of two
# capacitors C each (one side), averaged over the two sides: sigma_G/G =
# (Cin/Cfb)/(1 + Cin/Cfb) x sqrt(2) sigma_C / sqrt(2) = sigma_C / 2; the
# worst of 40 samples taken at nsigma.
proc gain_mismatch {c} {
    set area_um2 [expr {$c/([sv mim ca]*1e-12)}]
    set sc [expr {[sv mim mm]/sqrt($area_um2)}]
    return [expr {[sv mim nsigma]*$sc/2.0}]
}

# Pedestal (differential, input-referred, V) from S1: its channel charge
# Cox W L Vov (L of the switch, tgate_s2's), half to the top plate, is
# common mode; the two sides differ by their threshold mismatch, sigma_dvt /
# Vov of it: at nsigma over the 40 samples, (Q/2) (nsigma sigma_dvt/Vov) /
# Cs, sigma_dvt = sqrt(2) avt_n / sqrt(W L), avt_n (V um) the kit's
# mismatch term of one n device.
proc pedestal_s1 {wn c} {
    set d [device tgate_s2 n]
    set l [dict get $d l]
    lassign [bias $d 1.65] vov
    set q [expr {[dict get $d cox]*$wn*1e-6*$l*1e-6*$vov}]
    # avt_n is per device: the two sides' S1 differ by sqrt(2) of it.
    set svt [expr {sqrt(2.0)*[sv mim avt_n]/sqrt($wn*$l)}]
    return [expr {0.5*$q*[sv mim nsigma]*$svt/$vov/(2*$c)}]
}

# ---- the joint solution at ss 125 C --------------------------------------------

# Whether the network n meets the hold settling share within the hold time,
# tracks within the sample time and has its phase margin.
proc fast_enough {n} {
    return [expr {[dict get $n t_settle] <= [t_hold] && [dict get $n t_track] <= [t_sample] \
                  && [dict get $n pm] >= [sv share pm_min]}]
}

# The whole design at capacitor c (F, nominal) and tail it (A): the networks
# at ss 125 C (cap high), ff 125 C (cap low) and tt 27 C, the switches, the
# noise at both 125 C corners, the power and the area.
proc design {c it} {
    set nss [network $c $it ss,125 high]
    set nff [network $c $it ff,125 low]
    set ntt [network $c $it tt,27 nom]
    set sw [switches [dict get $nss c] [dict get $nss tau]]
    set r3 [dict get $sw lim r_s3]
    set noise_ss [noise $nss 125 $r3]
    set noise_ff [noise $nff 125 $r3]
    return [dict create c $c it $it ss $nss ff $nff tt $ntt sw $sw \
                noise_ss $noise_ss noise_ff $noise_ff \
                noise_max [expr {max([dict get $noise_ss total], [dict get $noise_ff total])}] \
                power [power $nss $sw] area [area $c $nss $sw]]
}

# The solution: noise fixes C, settling fixes the tail current, power is
# checked (Nutcap architecture, section 2: the rows pull against each other).
# For each C of the search, smallest first: the least tail current that is
# fast_enough at ss 125 C; if there is none, or it takes more power than the
# row less power_margin, the largest tail current within that power (the
# settling row then does not close, and its best figure is the residual at
# that current).  The first C whose noise, at the worse of ss 125 C and
# ff 125 C, stays noise_margin under the row is the design.  Returns the
# design (proc design) with closes_speed (1 if settling met within the
# power) and tried (c, least fast current or none, the current taken,
# noise, power).
proc sha_solve {} {
    set nc [expr {int(round(([sv search c_hi] - [sv search c_lo])/[sv search c_step]))}]
    set ni [expr {int(round(([sv search it_hi] - [sv search it_lo])/[sv search it_step]))}]
    set pmax [expr {(1 - [sv share power_margin])*[sv cond power_max]}]
    set tried {}
    for {set i 0} {$i <= $nc} {incr i} {
        set c [expr {[sv search c_lo] + $i*[sv search c_step]}]
        set it_fast ""; set it_pow ""
        for {set j 0} {$j <= $ni} {incr j} {
            set x [expr {[sv search it_lo] + $j*[sv search it_step]}]
            set n [network $c $x ss,125 high]
            set pw [dict get [power $n [switches [dict get $n c] [dict get $n tau]]] total]
            if {$pw <= $pmax} { set it_pow $x }
            if {$it_fast eq "" && [fast_enough $n]} { set it_fast $x }
            if {$pw > $pmax && ($it_fast ne "" || $it_pow ne "")} break
        }
        if {$it_pow eq ""} { error "no tail current of the search stays within the power row at C = [expr {$c*1e12}] pF" }
        set ok [expr {$it_fast ne "" && $it_fast <= $it_pow}]
        set it [expr {$ok ? $it_fast : $it_pow}]
        set d [design $c $it]
        lappend tried [list $c [expr {$it_fast eq "" ? "none" : $it_fast}] $it [dict get $d noise_max] [dict get $d power total]]
        if {[dict get $d noise_max] <= (1 - [sv share noise_margin])*[sv cond noise_max]} {
            dict set d closes_speed $ok
            dict set d tried $tried
            return $d
        }
    }
    error "no capacitor of the search meets the noise row with its margin"
}

# ---- the rows -------------------------------------------------------------------

# Each predicted figure against its row of the locked table: a list of
# {row figure limit unit verdict where}.  A row that does not close is a
# design finding (it stands in signoff/pending with its best figure), not a
# failure of this script.
proc sha_verdicts {d} {
    set ss [dict get $d ss]
    set res_pct [expr {100*[dict get $ss residual]}]
    set mm_pct [expr {100*[gain_mismatch [dict get $d c]]}]
    set gerr [expr {$res_pct + 100*[dict get $ss fg] + $mm_pct}]
    set ped [expr {[pedestal_s1 [dict get $d sw list s1 wn] [dict get $d tt c]]*1e3}]
    set out {}
    lappend out [list settling [format %.4f $res_pct] "+-0.1" % [expr {$res_pct <= 0.1}] "ss 125 C, end of hold"]
    lappend out [list gain [format %.4f $gerr] "+-0.2" % [expr {$gerr <= [sv cond gain_max]}] "ss 125 C: settling + 1/(A beta) at the worse edge + worst of 40 ratio samples"]
    lappend out [list gain_mismatch [format %.4f $mm_pct] "+-0.2" % [expr {$mm_pct <= [sv cond gain_max]}] "tt 27 C, worst of 40 samples ([sv mim nsigma] sigma)"]
    lappend out [list noise [format %.1f [expr {[dict get $d noise_max]*1e6}]] "<= 200" uV [expr {[dict get $d noise_max] <= [sv cond noise_max]}] "the worse of ss 125 C (cap high) and ff 125 C (cap low)"]
    lappend out [list pedestal [format %.4f 0.0] "+-1" mV 1 "nominal: the two sides alike, S1's charge common mode"]
    lappend out [list pedestal_mismatch [format %.4f $ped] "+-1" mV [expr {$ped <= 1.0}] "S1's charge, threshold mismatch at [sv mim nsigma] sigma"]
    lappend out [list power [format %.3f [expr {[dict get $d power total]*1e3}]] "<= 3" mW [expr {[dict get $d power total] <= [sv cond power_max]}] "op-amp at ss 125 C currents, switches at fs"]
    set a [dict get $d area]
    lappend out [list area [format %.0f [dict get $a side]] "<= 15000" um2 [expr {[dict get $a side] <= [sv cond area_max]}] "side by side, scaled from the signed-off cells (MIM over circuits: [format %.0f [dict get $a over]] um2)"]
    # Stretch rows (they gate nothing).
    set r100 [expr {100*[settle_residual [sv cond step] [dict get $ss sr] [dict get $ss tau] [t_hold_at 100e6]]}]
    lappend out [list settling_100 [format %.3g $r100] "+-0.1" % [expr {$r100 <= 0.1}] "stretch: ss 125 C, the same design at 100 MS/s"]
    lappend out [list sfdr - ">= 60" dB - "stretch: not predicted by this hand model"]
    set off [expr {[hold_gain 1.0 1.0 0.0 1e12]*$ped}]
    lappend out [list offset [format %.4f $off] "+-0.5" mV [expr {$off <= 0.5}] "stretch: output-referred, the op-amp's offset cancelled (Eq. 11), G x S1's pedestal mismatch"]
    return $out
}

# Hold time left (s) at a clock frequency fs (Hz), the same phase losses.
proc t_hold_at {fs} {
    return [expr {0.5/$fs - [sv timing t12] - [sv timing t_gap] - [sv timing t_skew] - [sv timing t_edge]}]
}

# The rows sizing.tcl prints for the SHA (name value unit), and the derived
# limits the op-amp, switch and clock rows take.
proc sha_rows {d} {
    set ss [dict get $d ss]; set tt [dict get $d tt]; set ff [dict get $d ff]
    set r {}
    lappend r [list sha_t_hold_ns [format %.2f [expr {[t_hold]*1e9}]] "ns (T/2 - t12 - gap - skew - edge at ss)"]
    lappend r [list sha_t_sample_ns [format %.2f [expr {[t_sample]*1e9}]] "ns (T/2 - gap - skew - edge at ss)"]
    lappend r [list sha_c_pf [format %.2f [expr {[dict get $d c]*1e12}]] "pF (Cin = Cfb, nominal: the least C of the search whose noise keeps [expr {100*[sv share noise_margin]}] % margin)"]
    # The caparray's unit: each capacitor of n_unit units; the side of a
    # square unit from the kit's model, C = ca (w + dw)^2 at nominal.
    set cu [expr {[dict get $d c]/[sv mim n_unit]}]
    set side [expr {sqrt($cu/([sv mim ca]*1e-12)) - [num mim nom dw]}]
    lappend r [list sha_unit [fmt [list [sv mim n_unit] [expr {$cu*1e12}] $side] %.3f] "(units a capacitor, unit pF, unit side um: ca (w + dw)^2)"]
    lappend r [list sha_it_ua [format %.0f [expr {[dict get $d it]*1e6}]] "uA (tail current, [expr {[dict get $d closes_speed] ? {the least that settles at ss 125 C} : {at the power row: settling does not close}}])"]
    lappend r [list sha_iop_ua [format %.0f [expr {[dict get $ss iop]*1e6}]] "uA (op-amp: tail and two output branches, RFC K = [sv opamp k])"]
    lappend r [list sha_gm_ms [fmt [list [expr {[dict get $tt gm]*1e3}] [expr {[dict get $ss gm]*1e3}] [expr {[dict get $ff gm]*1e3}]] %.3f] "mS (Gm = [sv opamp rfc_gain] gm of an input device, tt 27, ss 125, ff 125 C)"]
    lappend r [list sha_w_um [fmt [list [dict get $ss w_in] [dict get $ss w_ps] [dict get $ss w_pc] [dict get $ss w_ns] [dict get $ss w_nc]] %.1f] "um (input device, p source, p cascode, n source, n cascode; L [sv opamp l_in], [sv opamp l_out] um; ss 125 C Id/W)"]
    lappend r [list sha_cp_ff [format %.1f [expr {[dict get $ss cp]*1e15}]] "fF (top plate: input pair gate + wiring)"]
    lappend r [list sha_beta [format %.3f [dict get $ss beta]] "(hold feedback factor C/(2C + Cp), ss 125 C, cap high)"]
    lappend r [list sha_clh_pf [format %.3f [expr {[dict get $ss clh]*1e12}]] "pF (CL,eff in hold: cload + output parasitic + Cfb (1 - beta))"]
    lappend r [list sha_fu_mhz [format %.1f [expr {[dict get $ss fu]*1e-6}]] "MHz (beta Gm / (2 pi CL,eff))"]
    lappend r [list sha_fnd_mhz [format %.1f [expr {[dict get $ss f_nd]*1e-6}]] "MHz (folding node)"]
    lappend r [list sha_pm_deg [format %.1f [dict get $ss pm]] "deg (>= [sv share pm_min])"]
    lappend r [list sha_sr_v_us [format %.1f [expr {[dict get $ss sr]*1e-6}]] "V/us per side ([sv opamp rfc_slew] x I_T/2 over CL,eff; Eq. 2)"]
    lappend r [list sha_tau_ns [format %.3f [expr {[dict get $ss tau]*1e9}]] "ns (hold, CL,eff/(beta Gm) (1 + fu/fnd))"]
    lappend r [list sha_t_settle_ns [format %.2f [expr {[dict get $ss t_settle]*1e9}]] "ns (slew then linear to [expr {100*[sv share settle]}] %, 1 V step, ss 125 C; hold time [format %.2f [expr {[t_hold]*1e9}]] ns)"]
    lappend r [list sha_t_track_ns [format %.2f [expr {[dict get $ss t_track]*1e9}]] "ns (sampling phase: kick [format %.3f [dict get $ss v0]] V to 0.1 mV; sample time [format %.2f [expr {[t_sample]*1e9}]] ns)"]
    lappend r [list sha_v0_short_v [format %.3f [dict get $ss v0_short]] "V (the kick with the outputs shorted at sample start: larger, the lever is not taken)"]
    lappend r [list sha_a_edge_db [fmt [list [expr {20*log10([dict get $ss a_lo])}] [expr {20*log10([dict get $ss a_hi])}]] %.1f] "dB (DC gain with each output at [sv cond vout_lo] V and [sv cond vout_hi] V, ss 125 C, boost [sv opamp boost] x [sv opamp a_aux])"]
    lappend r [list sha_hold_gain [format %.5f [dict get $ss gain]] "(Eq. 11, 12: (1 + Cin/Cfb)/(1 + 1/(A beta)), A at the worse edge, ss 125 C)"]
    lappend r [list sha_residual_pct [fmt [list [expr {100*[dict get $tt residual]}] [expr {100*[dict get $ss residual]}] [expr {100*[dict get $ff residual]}]] %.4f] "% (end of hold, tt 27, ss 125, ff 125 C)"]
    lappend r [list sha_fg_pct [format %.4f [expr {100*[dict get $ss fg]}]] "% (1/(A beta) at the worse edge; share [expr {100*[sv share finite_gain]}] %)"]
    lappend r [list sha_mismatch_pct [format %.4f [expr {100*[gain_mismatch [dict get $d c]]}]] "% (gain, MIM ratio, worst of [sv mim samples] at [sv mim nsigma] sigma)"]
    foreach k {ss ff} t {125 125} {
        set n [dict get $d noise_$k]
        lappend r [list sha_noise_${k}_uv [fmt [list [expr {[dict get $n ktc]*1e6}] [expr {[dict get $n samp]*1e6}] [expr {[dict get $n hold]*1e6}] [expr {[dict get $n sw]*1e6}] [expr {[dict get $n total]*1e6}]] %.1f] "uV ($k $t C: kT/Cs, op-amp sampling, op-amp hold, hold switches, total; alpha [format %.2f [dict get $d $k alpha]])"]
    }
    dict for {name s} [dict get $d sw list] {
        lappend r [list sha_sw_${name} [fmt [list [dict get $s count] [dict get $s r] [dict get $s wn] [expr {[dict get $s c]*1e15}]] %.1f] "(count, Ron limit ohm, n width um, gate C fF with dummies: [dict get $s kind])"]
    }
    set p [dict get $d power]
    lappend r [list sha_power_mw [fmt [lmap k {op bias aux sw ls hd total} {expr {[dict get $p $k]*1e3}}] %.3f] "mW (op-amp, bias, boosters, switches with drivers and wiring, level shifters, clock cells, total)"]
    set a [dict get $d area]
    lappend r [list sha_area_um2 [fmt [lmap k {cap sw op circ side over} {dict get $a $k}] %.0f] "um2 (caparray, switches, op-amp, circuits, side by side, MIM over circuits)"]
    # Stretch: settling at 100 MS/s with the same design.
    set th100 [expr {0.5/100e6 - [sv timing t12] - [sv timing t_gap] - [sv timing t_skew] - [sv timing t_edge]}]
    set r100 [settle_residual [sv cond step] [dict get $ss sr] [dict get $ss tau] $th100]
    lappend r [list sha_settle_100_pct [format %.3g [expr {100*$r100}]] "% (stretch row settling_100: residual after [format %.2f [expr {$th100*1e9}]] ns of hold at 100 MS/s)"]
    # Derived limits (never eased once set).
    lappend r [list limit_opamp_a_edge_db [format %.1f [expr {20*log10(1.0/([sv share finite_gain]*[dict get $ss beta]))}]] "dB (min: 1/(A beta) <= [expr {100*[sv share finite_gain]}] % at each swing edge, ss 125 C)"]
    lappend r [list limit_opamp_pm_deg [format %.0f [sv share pm_min]] "deg (min, at beta)"]
    lappend r [list limit_opamp_t01_ns [format %.2f [expr {[t_hold]*1e9}]] "ns (max: 1 V step per side to 0.1 %, ss 125 C)"]
    lappend r [list limit_ron_s2_sha_ohm [format %.0f [expr {floor([dict get $d sw lim r_s2])}]] "ohm (max, S2 on C at cap high)"]
    lappend r [list limit_ron_s1_ohm [format %.0f [expr {floor([dict get $d sw lim r_s1])}]] "ohm (max, S1)"]
    lappend r [list limit_ron_s3_ohm [format %.0f [expr {floor([dict get $d sw lim r_s3])}]] "ohm (max, S3a and S3b)"]
    lappend r [list limit_t12_ns "[format %.2f [expr {[sv timing t12_min]*1e9}]] [format %.2f [expr {[sv timing t12]*1e9}]]" "ns (phi1 fall to phi2 fall at the switch gates: min at every corner and sample, max at ss)"]
    lappend r [list limit_gap_ns "[format %.2f [expr {[sv timing t_gap_min]*1e9}]] [format %.2f [expr {[sv timing t_gap]*1e9}]]" "ns (non-overlap at the switch gates: min, max at ss)"]
    return $r
}

# doc/sizing.md: the sizes, currents and timing; each row of the locked table
# with its predicted figure, limit, margin and verdict; the derived limits.
proc sha_markdown {d rows verdicts} {
    set o {}
    lappend o "<!-- generated by analysis/sizing.tcl (`make sizing`: tclsh analysis/sizing.tcl --md doc/sizing.md); do not edit -->"
    lappend o "# SHA sizing: the first cut of step 1"
    lappend o ""
    lappend o "Hand analysis of the Nutcap architecture, sections 2 and 7, at ss 125 C"
    lappend o "(cap high), checked at tt 27 C and ff 125 C (cap low). Device data from"
    lappend o "analysis/devices.tcl (ngspice, the kit's models); the switches' Ron per"
    lappend o "width and the cells' areas from signoff's run of signoff/primitives.toml."
    lappend o "Every figure here is a prediction of the hand model: the op-amp's benches"
    lappend o "replace it with simulated values. This file is written by the command in"
    lappend o "its first line at the commit that holds it; signoff's rebuilt check holds"
    lappend o "it equal to a fresh run."
    lappend o ""
    lappend o "## Choices"
    lappend o ""
    lappend o "- Op-amp: recycling folded cascode, PMOS input, K = [sv opamp k]: about twice the gm and slew per mA of a plain folded cascode (the plan's feasibility study; a plain folded cascode needs about 3.2 mW for 0.1 % in 8 ns). Input pair gm/Id [sv opamp gmid_in] S/A on L = [sv opamp l_in] um; sources gm/Id [sv opamp gmid_src] and cascodes [sv opamp gmid_casc] on L = [sv opamp l_out] um for gain at the swing edges; gain boosting [expr {[sv opamp boost] ? "taken: four auxiliary amplifiers of gain [sv opamp a_aux], [expr {[sv opamp i_aux]*1e6}] uA each" : "not taken"}]."
    lappend o "- Outputs shorted at the start of sampling: not taken. The kick on the joined top-plate and output node grows from [format %.3f [dict get $d ss v0]] V to [format %.3f [dict get $d ss v0_short]] V without the output's share."
    lappend o "- Hold phase longer than the sample phase: not taken. The next stage samples at clk rise plus the clk-to-phi1-fall delay, so the hold left is T/2 - t12 - gap - skew - edge whatever the duty."
    set nk {}
    dict for {name s} [dict get $d sw list] { if {[dict get $s kind] eq "n"} { lappend nk $name } }
    lappend o "- NMOS-only switches (with half-size dummies) at the nodes that sit at vcm: taken for [join $nk {, }], where the n device alone needs less gate capacitance than a tgate for the same Ron."
    lappend o "- MIM over circuits: [expr {[dict get $d area side] > [sv cond area_max] ? "taken: side by side the SHA takes [format %.0f [dict get $d area side]] um2" : "not needed by this estimate (side by side [format %.0f [dict get $d area side]] um2), kept as the fallback"}]; with the array over the circuits, [format %.0f [dict get $d area over]] um2. The estimate scales the signed-off cells and leaves out the bias network, the CMFB's switches and the guard ring of each op-amp group beyond area_dev: the layout step measures it."
    lappend o ""
    lappend o "## Rows of the table"
    lappend o ""
    lappend o "| row | predicted | limit | unit | margin | closes | where |"
    lappend o "|---|---|---|---|---|---|---|"
    foreach v $verdicts {
        lassign $v row fig lim unit ok where
        # Margin: the limit's magnitude less the figure's (negative: over).
        set lv [lindex [regexp -inline {[0-9.]+} $lim] 0]
        set margin [expr {$fig eq "-" ? "-" : [format %.4g [expr {$lv - abs($fig)}]]}]
        set closes [expr {$ok eq "-" ? "not predicted" : ($ok ? "yes" : "**no**")}]
        lappend o "| $row | $fig | $lim | $unit | $margin | $closes | $where |"
    }
    lappend o ""
    lappend o "## Figures"
    lappend o ""
    lappend o "| name | value | unit and reason |"
    lappend o "|---|---|---|"
    foreach x $rows {
        lassign $x name value unit
        lappend o "| $name | $value | [string map {| /} $unit] |"
    }
    lappend o ""
    lappend o "## Search"
    lappend o ""
    lappend o "Each C tried, smallest first: the least tail current fast enough at ss 125 C (none within the search or the power row), the current taken, the worse noise and the power."
    lappend o ""
    lappend o "| C pF | fast at uA | taken uA | noise uV | power mW |"
    lappend o "|---|---|---|---|---|"
    foreach t [dict get $d tried] {
        lassign $t c fast it nz p
        lappend o "| [format %.2f [expr {$c*1e12}]] | [expr {$fast eq "none" ? "none" : [format %.0f [expr {$fast*1e6}]]}] | [format %.0f [expr {$it*1e6}]] | [format %.1f [expr {$nz*1e6}]] | [format %.3f [expr {$p*1e3}]] |"
    }
    return [join $o \n]
}

# ---- the exploration of the op-amp's choices -------------------------------------

# Solve every combination of the explore inputs; returns a list of
# {gmid_in gmid_src gmid_casc l_out boost c it residual t_settle a_min_db
# a_need_db noise power}.  The sha inputs are left as they were.
proc sha_explore {} {
    global sha
    set keep $sha
    set out {}
    foreach gi [dict get $sha explore gmid_in] {
    foreach gs [dict get $sha explore gmid_src] {
    foreach gc [dict get $sha explore gmid_casc] {
    foreach lo [dict get $sha explore l_out] {
    foreach bo [dict get $sha explore boost] {
        set sha $keep
        foreach {k v} [list gmid_in $gi gmid_src $gs gmid_casc $gc l_out $lo boost $bo] { dict set sha opamp $k $v }
        set d [sha_solve]
        set ss [dict get $d ss]
        lappend out [list $gi $gs $gc $lo $bo [dict get $d c] [dict get $d it] [dict get $ss residual] \
                         [dict get $ss t_settle] [expr {20*log10([dict get $ss a_min])}] \
                         [expr {20*log10(1.0/([sv share finite_gain]*[dict get $ss beta]))}] \
                         [dict get $d noise_max] [dict get $d power total]]
    }}}}}
    set sha $keep
    return $out
}

# The pick: least residual among the combinations whose gain meets its
# share; error if none does.
proc sha_pick {rows} {
    set best {}
    foreach r $rows {
        lassign $r gi gs gc lo bo c it res ts a need
        if {$a < $need} continue
        if {$best eq "" || $res < [lindex $best 7]} { set best $r }
    }
    if {$best eq ""} { error "no combination of the exploration meets the gain share at the swing edges" }
    return $best
}
