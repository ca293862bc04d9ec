# opamp.tcl: the limits of the op-amp's rows (signoff/opamp.toml: the ota,
# its switched-capacitor CMFB, both together; Nutcap architecture, sections
# 1, 4 and 6; design review R3, R4, R6, R7), set from the hand analysis
# before any simulated value, each printed with its reason.  The benches run
# the op-amp in the SHA's hold configuration (feedback factor and CL,eff of
# sha.tcl at ss 125 C, cload 0.5 pF each side) at tt, ss and ff, each at
# -40, 27 and 125 C.  What each limit serves: the SHA's locked rows
# (settling 0.1 %, gain 0.2 %, noise 200 uV, power 3 mW) and the plan's
# derived rows (output common mode within +-20 mV of vcm).
#
# Sourced by analysis/sizing.tcl after sha.tcl and parts.tcl: it reads
# sha.tcl's solved design (the dict of proc sha_solve, passed in as d), its
# inputs (sv), sizing.tcl's switch model (device, bias) and parts.tcl's procs
# (pav, gmid_at, offset_limits, mirror_limits, lim_up, lim_dn).  The limits
# a_edge, pm and t01 stay where sha.tcl prints them (limit_opamp_a_edge_db,
# limit_opamp_pm_deg, limit_opamp_t01_ns); a0 takes a_edge's printed value.
# Each limit is one proc below (opamp_a0_limit, opamp_ugf_limit,
# opamp_sr_limit, cmfb_gain_limit, cmfb_ugf_limit, cmfb_pm_limit,
# opamp_cm_limit, opamp_noise_limit, opamp_power_limit, opamp_offset); each
# hand prediction is printed beside it as pred_opamp_NAME.
# tests/opamp_limits.test holds every limit against a hand value.

# ---- inputs ---------------------------------------------------------------

# The output common-mode row (Nutcap architecture, section 1, derived rows;
# design review R3): the output common mode within +-row (V) of vcm in every
# bench.  A static CM error and what is left of the CM kick at the end of
# hold add; static_share of the row goes to the first (cmfb gain), the rest
# to the second (cmfb ugf).
dict set oplim cm {row 20e-3 static_share 0.5}

# The p sources as the ota's schematic draws them: 4 fingers of 9.05 um x
# 0.5 um a side (36.2 um, sha.tcl's w_ps), gates on the CMFB's control net.
dict set oplim psrc {w 9.05 l 0.5 nf 4}

# The recycling mirror (mirror_n, one a side): fingers of its reference
# (its output has K, parts.tcl's mirror_n k).
dict set oplim mirror {ref 1}

proc olv {args} { global oplim; return [input_number $oplim oplim/ $args] }

# ---- helpers ----------------------------------------------------------------

# The first number of the row NAME that sha.tcl prints (sha_rows).
proc sha_printed {d name} {
    foreach x [sha_rows $d] {
        if {[lindex $x 0] eq $name} { return [lindex $x 1 0] }
    }
    error "sha.tcl prints no row $name"
}

# The least of a list of {tag value}: the pair itself.
proc least_of {pairs} {
    if {[llength $pairs] == 0} { error "least_of: nothing to pick from" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[lindex $p 1] < [lindex $best 1]} { set best $p }
    }
    return $best
}

# ---- gain -------------------------------------------------------------------

# opamp_ac.a0_db (min): the gain at vcm is the highest of the swing (every cascode
# and source keeps more than its |Vds| at either edge), so the row takes the
# swing edges' limit, limit_opamp_a_edge_db (1/(A beta) <= finite_gain at
# ss 125 C; design review R6), as sha.tcl prints it.
proc opamp_a0_limit {d} { return [sha_printed $d limit_opamp_a_edge_db] }

# The hand's DC gain at vcm (both outputs at 1.65 V), ss 125 C: sha.tcl's
# opamp output resistance (proc opamp) with each cascode at |Vds| 1 V (it
# has 1.325 V at vcm; 1 V is the table's highest) and each source at
# 0.325 V; A0 = Gm (rp || rn).
proc opamp_a0_hand {d} {
    set ss [dict get $d ss]; set c ss,125
    set gs [sv opamp gmid_src]; set gc [sv opamp gmid_casc]; set lo [sv opamp l_out]
    set gi [sv opamp gmid_in]; set li [sv opamp l_in]
    set boost [expr {[sv opamp boost] ? [sv opamp a_aux] : 1.0}]
    set i3a [expr {[sv opamp k]*[dict get $ss it]/4.0}]
    set ro_ps [expr {[devdata $c p $lo 0.325 $gs gm_gds]/($gs*[dict get $ss iout])}]
    set ro_ns [expr {[devdata $c n $lo 0.325 $gs gm_gds]/($gs*$i3a)}]
    set ro_in [expr {[devdata $c p $li 1.0 $gi gm_gds]/($gi*[dict get $ss iin]/2.0)}]
    set ro_fold [expr {1.0/(1.0/$ro_ns + 1.0/$ro_in)}]
    set rp [expr {$boost*[devdata $c p $lo 1.0 $gc gm_gds]*$ro_ps}]
    set rn [expr {$boost*[devdata $c n $lo 1.0 $gc gm_gds]*$ro_fold}]
    return [expr {[dict get $ss gm]/(1.0/$rp + 1.0/$rn)}]
}

# ---- speed (design review R4) -----------------------------------------------

# The speed the hold needs.  A 1 V step per side settles to the settling
# share (sha.tcl's settle share, 0.05 %) by slewing at SR and then settling
# linearly with tau (sha.tcl, settle_time).  Scaling SR by s and tau by 1/s
# keeps SR tau, the level where slewing ends, and divides both parts, and so
# the whole time, by s.  With s = t_settle / t_hold, the hand's own time
# over the hold time left at ss, the op-amp settles in the hold exactly,
# each part keeping the share of the time the hand design gives it (neither
# row carries the other's shortfall).  Returns a dict: s, t_settle (s),
# slew_share (slewing's part of t_settle), sr (V/s) and tau (s) needed.
proc opamp_speed {d} {
    set ss [dict get $d ss]
    set dv [sv cond step]
    set sr [dict get $ss sr]; set tau [dict get $ss tau]
    set ts [settle_time $dv $sr $tau [sv share settle]]
    set s [expr {$ts/[t_hold]}]
    set tslew [expr {$dv > $sr*$tau ? ($dv - $sr*$tau)/$sr : 0.0}]
    return [dict create s $s t_settle $ts slew_share [expr {$tslew/$ts}] \
                sr [expr {$s*$sr}] tau [expr {$tau/$s}]]
}

# opamp_slew.sr_v_us (min, V/s): the slew rate of opamp_speed, each output rising
# and falling ("Sample and Hold Amplifiers for Pipelined A/D Converters",
# section 1.2, Eq. 2).
proc opamp_sr_limit {d} { return [dict get [opamp_speed $d] sr] }

# opamp_ac.ugf_mhz (min, Hz): the crossover of A beta whose closed loop has the
# tau of opamp_speed.  sha.tcl's two-pole loop: tau = (1 + fu/fnd)/(2 pi fu)
# and PM = 90 - atan(fu/fnd) deg; at the PM row's limit (pm_min, 65 deg)
# fu/fnd = tan(90 - pm_min), so fu >= (1 + tan(90 - pm_min))/(2 pi tau):
# an op-amp that meets this row and the PM row settles in the hold.  The
# limit stands as the need when the design does not meet it.
proc opamp_ugf_limit {d} {
    set tau [dict get [opamp_speed $d] tau]
    set pi [expr {acos(-1)}]
    return [expr {(1 + tan((90 - [sv share pm_min])*$pi/180))/(2*$pi*$tau)}]
}

# ---- common-mode loop (design review R3) ------------------------------------

# The CM kick at the start of hold (V): the channel charge of the switches
# on one output then, S1 (it opens at phi1's fall, t12 and a gap before the
# hold) and S3a (it closes at phi3's rise), each device's whole charge
# Cox W L Vov with the same sign (no half split, no cancellation of the n
# and p halves or by the dummies: a bound), on the least CL,eff in hold of
# sha.tcl's three networks (tt 27 C, ss 125 C cap high, ff 125 C cap low).
# Cox and Vov at vcm from sizing.tcl's hand model of tgate_s2's devices
# (tt 27 C), L tgate_s2's; widths from sha.tcl's switches (a tgate's p at
# twice its n).  The CMFB's own switches (n_cmfb of w_cmfb, 0.42 um) touch
# only its capacitors' far plates and are left out.
# Returns {q c kick} (C, F, V).
proc cm_kick {d} {
    set l [num size tgate_s2 l]
    foreach t {n p} {
        set dev($t) [device tgate_s2 $t]
        lassign [bias $dev($t) 1.65] vov($t)
        if {$vov($t) <= 0} { error "the $t switch is off at vcm" }
        set qw($t) [expr {[dict get $dev($t) cox]*$l*1e-6*$vov($t)}]
    }
    set q 0.0
    foreach name {s1 s3a} {
        set s [dict get $d sw list $name]
        set wn [expr {[dict get $s wn]*1e-6}]
        set q [expr {$q + $qw(n)*$wn}]
        if {[dict get $s kind] eq "tg"} { set q [expr {$q + $qw(p)*2*$wn}] }
    }
    set c [lindex [least_of [lmap k {tt ss ff} {list $k [dict get $d $k clh]}]] 1]
    return [list $q $c [expr {$q/$c}]]
}

# opamp_cmfb.ugf_mhz (min, Hz): the kick must fall to its share of the output CM
# row, (1 - static_share) row, within the hold time: a first-order decay at
# the loop's crossover, kick exp(-2 pi f t_hold) <= share, so
# f >= ln(kick/share)/(2 pi t_hold).  A kick already inside its share needs
# no settling: 0.
proc cmfb_ugf_limit {d} {
    set kick [lindex [cm_kick $d] 2]
    set share [expr {(1 - [olv cm static_share])*[olv cm row]}]
    if {$kick <= $share} { return 0.0 }
    return [expr {log($kick/$share)/(2*acos(-1)*[t_hold])}]
}

# The static CM error the loop must hold.  The source: the recycling
# mirror's ratio error at its row's limit (parts.tcl, e_max, each edge) is a
# CM current dI = e_max K I_T/4 a side into the output node, which nothing
# else trims.  With the loop open it moves the output CM by dI r, r the
# output's CM resistance; with the loop closed by dI r/(1 + T).  r is at
# least the DM output resistance the gain limit holds (the same cascodes;
# for CM the input device's ro is degenerated by the tail): r >= A_min/Gm,
# A_min the printed a_edge limit, Gm the hand's (ss 125 C).  A larger r
# raises T with it (T = k gm_p r, the control path: the SC sensing's
# divider k and the p sources' gm_p), so T at r = A_min/Gm holds the
# control path.  The floor dI/gm_p (T large, k = 1) is what the control
# path leaves: printed against the share as the hand's prediction.
# Returns a dict: di (A), r (ohm), gm_p (S), floor (V), share (V).
proc cmfb_static {d} {
    set ss [dict get $d ss]
    set e [dict get [mirror_limits] e_max]
    set di [expr {$e*[sv opamp k]*[dict get $ss it]/4.0}]
    set amin [expr {10**([opamp_a0_limit $d]/20.0)}]
    set r [expr {$amin/[dict get $ss gm]}]
    set gmp [expr {[sv opamp gmid_src]*[dict get $ss iout]}]
    return [dict create di $di r $r gm_p $gmp floor [expr {$di/$gmp}] \
                share [expr {[olv cm static_share]*[olv cm row]}]]
}

# opamp_cmfb.gain_db (min, as a ratio): dI r/(1 + T) <= share, T >= dI r/share - 1;
# at least 1 (0 dB) when dI r is inside the share already.
proc cmfb_gain_limit {d} {
    set s [cmfb_static $d]
    set t [expr {[dict get $s di]*[dict get $s r]/[dict get $s share] - 1}]
    return [expr {$t < 1.0 ? 1.0 : $t}]
}

# opamp_cmfb.pm_deg (min, deg): the CM loop as two poles, L = wu/(s (1 + s/p2)).
# The CM step's error decays with the closed-loop poles, s^2 + p2 s + p2 wu
# = 0: real part p2/2 while they are complex (p2 < 4 wu), and the slower
# pole, p2/2 (1 - sqrt(1 - 4 wu/p2)), lies above wu when they are real; so
# they decay at least at wu when p2 >= 2 wu.  wu lies above the crossover wc (|L(j wc)| = 1 gives
# x^2 (1 + x^2/r^2) = 1, x = wc/wu, r = p2/wu), so that is at least the
# rate 2 pi ugf_cm that cmfb_ugf_limit takes.  PM = 90 - atan(x/r) deg at
# r = 2: 65.5 deg.  The ringing's envelope at that PM (damping 0.71,
# 4 % overshoot) is not counted.
proc cmfb_pm_limit {} {
    set r 2.0
    set x [expr {sqrt($r*$r/2.0*(sqrt(1 + 4.0/($r*$r)) - 1))}]
    return [expr {90 - atan($x/$r)*180/acos(-1)}]
}

# opamp_output_cm.err_mv (within +-, V): the plan's derived row (Nutcap
# architecture, section 1; design review R3).
proc opamp_cm_limit {} { return [olv cm row] }

# ---- noise (Nutcap architecture, section 6, part 2; design review R7) --------

# The op-amp's part of the noise row at one corner (V rms, input-referred as
# sha.tcl's proc noise refers it): what the SHA's total may hold, the row
# less sha.tcl's noise margin, less kT/Cs and the hold switches in rss.
proc opamp_noise_budget {total ktc sw} {
    set b2 [expr {$total*$total - $ktc*$ktc - $sw*$sw}]
    if {$b2 <= 0} {
        error "kT/Cs ([format %.1f [expr {$ktc*1e6}]] uV) and the hold switches ([format %.1f [expr {$sw*1e6}]] uV) leave the op-amp no noise under [format %.1f [expr {$total*1e6}]] uV"
    }
    return [expr {sqrt($b2)}]
}

# opamp_noise.total_uv (max, V): the least budget of sha.tcl's two noise
# corners (ss 125 C cap high, ff 125 C cap low: the most kT/Cs), the hand's
# op-amp noise there (sampling and hold phases in rss) beside it.
# Returns {corner budget hand} (V).
proc opamp_noise_limit {d} {
    set tot [expr {(1 - [sv share noise_margin])*[sv cond noise_max]}]
    set c {}
    foreach k {ss ff} {
        set n [dict get $d noise_$k]
        lappend c [list $k [opamp_noise_budget $tot [dict get $n ktc] [dict get $n sw]] \
                       [expr {hypot([dict get $n samp], [dict get $n hold])}]]
    }
    return [least_of $c]
}

# ---- power ------------------------------------------------------------------

# opamp_power.total_mw (max, W): the power row less sha.tcl's power margin, less
# what the rest of the SHA takes by sha.tcl's proc power (the switches with
# their drivers and wiring, the level shifters, the clock cells).
proc opamp_power_limit {d} {
    set p [dict get $d power]
    set rest [expr {[dict get $p sw] + [dict get $p ls] + [dict get $p hd]}]
    set lim [expr {(1 - [sv share power_margin])*[sv cond power_max] - $rest}]
    if {$lim <= 0} { error "the switches, level shifters and clock cells ([format %.3f [expr {$rest*1e3}]] mW) leave the op-amp no power" }
    return $lim
}

# The hand's op-amp with its bias and boosters (W).
proc opamp_power_hand {d} {
    set p [dict get $d power]
    return [expr {[dict get $p op] + [dict get $p bias] + [dict get $p aux]}]
}

# ---- offset -------------------------------------------------------------------

# The smaller of two {tag value} limits.
proc offset_pick {a b} { return [least_of [list $a $b]] }

# opamp_offset.vos_mv (within +-, V), tt 27 C, 40 samples.  The hand sigma of the
# op-amp's input-referred offset from the kit's threshold mismatch
# (parts.tcl: avt / sqrt(w l) a device; pfet avt parts.tcl's pair, nfet
# sha.tcl's avt_n), the currents of the design point (I_T, halves I_T/4,
# n sources K I_T/4, p sources (K - 1) I_T/4) and gm/Id at tt 27 C read from
# the table at each device's Id/W (parts.tcl, gmid_at):
#  - input halves: each side's input device is two halves (M1a, M1b: each a
#    side of one diffpair cell); Gm = gm_h (1 + K) ("The Recycling Folded
#    Cascode", Assaad and Silva-Martinez), M1b's current reaching the output
#    once and M1a's K times through the mirror, so a half's threshold error
#    refers to the input with weight 1/(1 + K) or K/(1 + K): over the four,
#    sigma_h sqrt(2 (1 + K^2))/(1 + K);
#  - recycling mirrors: the output's error against its reference, sigma_u
#    sqrt(1/ref + 1/K) (unit fingers), times gm_n/Gm (gm_n the n source's);
#    two mirrors, sqrt 2;
#  - p sources: the two sides' difference, sqrt 2 avt / sqrt(4 w l), times
#    gm_p/Gm;
#  - the cascodes' errors are divided by their gm ro, the tail's and the
#    CMFB's are common mode: left out.
# The limit, as parts.tcl does for the pair: the smaller of nsigma_lim sigma
# (parts.tcl) and the op-amp's offset allowance (parts.tcl's offset_limits:
# the hold step grows by Vos/2, 2 x step_share x 1 V).
# Returns a dict: s_in s_m s_p sigma kit allow lim pick (V; pick kit|allow).
proc opamp_offset {d} {
    set k [sv opamp k]
    set it [dict get $d it]
    set ss [dict get $d ss]
    set avp [pav pair avt]; set avn [sv mim avt_n]
    set wh [expr {[pav pair w]*[pav pair nf]}]; set lh [pav pair l]
    if {abs($wh - [dict get $ss w_in]/2.0) > 0.05} {
        error "a diffpair side ([format %.2f $wh] um) is not one half of sha.tcl's input device ([format %.2f [expr {[dict get $ss w_in]/2.0}]] um)"
    }
    set ih [expr {$it/4.0}]
    set gin [gmid_at tt,27 p $lh 1.0 [expr {$ih*1e6/$wh}]]
    set gmt [expr {(1 + $k)*$gin*$ih}]
    set s_in [expr {$avp/sqrt($wh*$lh)*sqrt(2*(1 + $k*$k))/(1 + $k)}]
    set wu [pav mirror_n w]; set lu [pav mirror_n l]; set km [pav mirror_n k]
    if {$km != $k} { error "mirror_n's ratio $km is not the op-amp's K $k" }
    set ins [expr {$k*$it/4.0}]
    set gn [gmid_at tt,27 n $lu 0.325 [expr {$ins*1e6/($km*$wu)}]]
    set s_m [expr {sqrt(2.0)*$avn/sqrt($wu*$lu)*sqrt(1.0/[olv mirror ref] + 1.0/$km)*$gn*$ins/$gmt}]
    set wp [expr {[olv psrc w]*[olv psrc nf]}]; set lp [olv psrc l]
    if {abs($wp - [dict get $ss w_ps]) > 0.05} {
        error "the p source ([format %.2f $wp] um) is not sha.tcl's ([format %.2f [dict get $ss w_ps]] um)"
    }
    set ips [expr {($k - 1)*$it/4.0}]
    set gp [gmid_at tt,27 p $lp 0.325 [expr {$ips*1e6/$wp}]]
    set s_p [expr {sqrt(2.0)*$avp/sqrt($wp*$lp)*$gp*$ips/$gmt}]
    set sigma [expr {sqrt($s_in*$s_in + $s_m*$s_m + $s_p*$s_p)}]
    set kit [expr {[pav offset nsigma_lim]*$sigma}]
    set allow [lindex [offset_limits pair] 1]
    lassign [offset_pick [list kit $kit] [list allow $allow]] pick lim
    return [dict create s_in $s_in s_m $s_m s_p $s_p sigma $sigma kit $kit allow $allow lim $lim pick $pick \
                gmid_in $gin gmid_n $gn gmid_p $gp]
}

# ---- the rows -------------------------------------------------------------------

# The rows sizing.tcl prints (name value unit-and-reason): each limit, each
# hand prediction, and the figures between them.
proc opamp_rows {d} {
    set ss [dict get $d ss]
    set pi [expr {acos(-1)}]
    set r {}
    # Gain.
    lappend r [list limit_opamp_a0_db [opamp_a0_limit $d] "dB (min, both outputs at vcm: limit_opamp_a_edge_db, the gain at vcm being the swing's highest)"]
    lappend r [list pred_opamp_a0_db [format %.1f [expr {20*log10([opamp_a0_hand $d])}]] "dB (hand, ss 125 C: Gm (rp || rn), cascodes at |Vds| 1 V, sources at 0.325 V)"]
    lappend r [list pred_opamp_a_edge_db [fmt [list [expr {20*log10([dict get $ss a_lo])}] [expr {20*log10([dict get $ss a_hi])}]] %.1f] "dB (hand, ss 125 C, outputs at [sv cond vout_lo] V and [sv cond vout_hi] V; limit_opamp_a_edge_db)"]
    # Speed.
    set sp [opamp_speed $d]
    lappend r [list opamp_speed [fmt [list [dict get $sp s] [expr {100*[dict get $sp slew_share]}] [expr {[dict get $sp t_settle]*1e9}]] %.3f] "(s = hand time to [expr {100*[sv share settle]}] % over the hold time; slewing's share of it %; the hand's time ns, ss 125 C)"]
    lappend r [list limit_opamp_sr_v_us [lim_up [expr {[opamp_sr_limit $d]*1e-6}] 1] "V/us (min, each output rising and falling, 1 V step a side: s x the hand's slew rate, slewing keeping its share of the hold)"]
    lappend r [list pred_opamp_sr_v_us [format %.1f [expr {[dict get $ss sr]*1e-6}]] "V/us (hand, ss 125 C: [sv opamp rfc_slew] x I_T/2 over CL,eff)"]
    lappend r [list opamp_tau_need_ns [format %.4f [expr {[dict get $sp tau]*1e9}]] "ns (the hand's closed-loop tau over s)"]
    lappend r [list limit_opamp_ugf_mhz [lim_up [expr {[opamp_ugf_limit $d]*1e-6}] 1] "MHz (min, A beta in hold: (1 + tan(90 - [sv share pm_min]))/(2 pi tau_need), the PM row at its limit)"]
    lappend r [list pred_opamp_ugf_mhz [format %.1f [expr {[dict get $ss fu]*1e-6}]] "MHz (hand, ss 125 C: beta Gm/(2 pi CL,eff))"]
    lappend r [list pred_opamp_pm_deg [format %.1f [dict get $ss pm]] "deg (hand, ss 125 C: 90 - atan(fu/fnd); limit_opamp_pm_deg)"]
    set t01 [settle_time [sv cond step] [dict get $ss sr] [dict get $ss tau] 1e-3]
    lappend r [list pred_opamp_t01_ns [format %.2f [expr {$t01*1e9}]] "ns (hand, ss 125 C: slew then linear to 0.1 %; limit_opamp_t01_ns)"]
    # Common-mode loop.
    lassign [cm_kick $d] q c kick
    lappend r [list opamp_cm_kick [fmt [list [expr {$q*1e15}] [expr {$c*1e12}] [expr {$kick*1e3}]] %.2f] "fC pF mV (S1 and S3a's whole channel charge on one output, the least CL,eff in hold, the kick)"]
    lappend r [list limit_cmfb_ugf_mhz [lim_up [expr {[cmfb_ugf_limit $d]*1e-6}] 1] "MHz (min: ln(kick/[expr {(1 - [olv cm static_share])*[olv cm row]*1e3}] mV)/(2 pi t_hold), the kick inside its share of the CM row by the end of hold)"]
    set st [cmfb_static $d]
    lappend r [list opamp_cm_static [fmt [list [expr {[dict get $st di]*1e6}] [expr {[dict get $st r]*1e-3}] [expr {[dict get $st gm_p]*1e3}]] %.2f] "uA kohm mS (dI = e_max K I_T/4 a side, the least CM resistance A_min/Gm, the p sources' gm_p)"]
    lappend r [list limit_cmfb_gain_db [lim_up [expr {20*log10([cmfb_gain_limit $d])}] 1] "dB (min, at 1 kHz: dI r/(1 + T) <= [expr {[dict get $st share]*1e3}] mV, T >= dI r/share - 1)"]
    lappend r [list pred_cmfb_static_mv [format %.2f [expr {[dict get $st floor]*1e3}]] "mV (hand: dI/gm_p, what the control path leaves with T large; share [expr {[dict get $st share]*1e3}] mV)"]
    lappend r [list limit_cmfb_pm_deg [lim_up [cmfb_pm_limit] 1] "deg (min: the CM loop's second pole at 2 x its gain-bandwidth, so the CM step decays at least at 2 pi ugf_cm)"]
    lappend r [list limit_opamp_cm_mv [format %.1f [expr {[opamp_cm_limit]*1e3}]] "mV (+-, output CM less vcm after the CMFB settled: the plan's derived row)"]
    # Noise.
    lassign [opamp_noise_limit $d] corner nlim nhand
    lappend r [list limit_opamp_noise_uv [lim_dn [expr {$nlim*1e6}] 1] "uV (max, rss of both phases, input-referred: sqrt(((1 - [sv share noise_margin]) x 200 uV)^2 - kT/Cs^2 - switches^2), the least of ss and ff 125 C: $corner)"]
    lappend r [list pred_opamp_noise_uv [format %.1f [expr {$nhand*1e6}]] "uV (hand at $corner 125 C: sampling and hold phases in rss)"]
    # Power.
    lappend r [list limit_opamp_power_mw [lim_dn [expr {[opamp_power_limit $d]*1e3}] 3] "mW (max: 3 mW x (1 - [sv share power_margin]) less switches with drivers, level shifters, clock cells)"]
    lappend r [list pred_opamp_power_mw [format %.3f [expr {[opamp_power_hand $d]*1e3}]] "mW (hand: op-amp, bias and boosters at ss 125 C currents)"]
    # Offset.
    set o [opamp_offset $d]
    lappend r [list opamp_offset_gmid [fmt [list [dict get $o gmid_in] [dict get $o gmid_n] [dict get $o gmid_p]] %.3f] "S/A (the table's gm/Id at tt 27 C at each Id/W: input half at |Vds| 1 V, n source and p source at 0.325 V)"]
    lappend r [list opamp_offset_parts_mv [fmt [list [expr {[dict get $o s_in]*1e3}] [expr {[dict get $o s_m]*1e3}] [expr {[dict get $o s_p]*1e3}]] %.3f] "mV (sigma, input-referred, tt 27 C: input halves, recycling mirrors, p sources)"]
    lappend r [list pred_opamp_offset_mv [format %.3f [expr {[dict get $o sigma]*1e3}]] "mV (hand sigma, rss of the three)"]
    lappend r [list limit_opamp_offset_mv [lim_dn [expr {[dict get $o lim]*1e3}] 2] "mV (+-, every one of 40 samples at tt 27 C: the smaller of [pav offset nsigma_lim] sigma ([format %.2f [expr {[dict get $o kit]*1e3}]] mV) and the allowance ([format %.1f [expr {[dict get $o allow]*1e3}]] mV): [dict get $o pick])"]
    return $r
}

# The analysis's own checks, where the hand design meets a row: DC gain at
# vcm, noise and power.  The speed rows (ugf, slew, t01) do not close by
# hand (the settling row does not, doc/sizing.md): their limits stand as
# the need.
proc opamp_check {d} {
    check_range "op-amp hand DC gain at vcm" [expr {20*log10([opamp_a0_hand $d])}] [opamp_a0_limit $d] 200 dB
    lassign [opamp_noise_limit $d] corner nlim nhand
    check_max "op-amp hand noise ($corner 125 C)" [expr {$nhand*1e6}] [expr {$nlim*1e6}] uV
    check_max "op-amp hand power" [expr {[opamp_power_hand $d]*1e3}] [expr {[opamp_power_limit $d]*1e3}] mW
}

# doc/sizing.md's section "Op-amp rows" from the printed rows (ROWS: sha_rows
# and opamp_rows together): row, figure, limit, hand prediction, whether the
# hand meets it, reason.
proc opamp_markdown {rows} {
    foreach x $rows { set v([lindex $x 0]) [lindex $x 1]; set u([lindex $x 0]) [lindex $x 2] }
    # row figure kind limit prediction
    set map {
        a0        opamp_ac.a0_db                     min   limit_opamp_a0_db     pred_opamp_a0_db
        ugf       opamp_ac.ugf_mhz                   min   limit_opamp_ugf_mhz   pred_opamp_ugf_mhz
        pm        opamp_ac.pm_deg                    min   limit_opamp_pm_deg    pred_opamp_pm_deg
        a_edge    {opamp_swing.a_lo_db opamp_swing.a_hi_db} min  limit_opamp_a_edge_db pred_opamp_a_edge_db
        sr        opamp_slew.sr_v_us                 min   limit_opamp_sr_v_us   pred_opamp_sr_v_us
        t01       opamp_slew.t01_ns                  max   limit_opamp_t01_ns    pred_opamp_t01_ns
        cmfb_gain opamp_cmfb.gain_db                 min   limit_cmfb_gain_db    -
        cmfb_ugf  opamp_cmfb.ugf_mhz                 min   limit_cmfb_ugf_mhz    -
        cmfb_pm   opamp_cmfb.pm_deg                  min   limit_cmfb_pm_deg     -
        output_cm opamp_output_cm.err_mv             range limit_opamp_cm_mv     -
        noise     opamp_noise.total_uv           max   limit_opamp_noise_uv  pred_opamp_noise_uv
        power     opamp_power.total_mw               max   limit_opamp_power_mw  pred_opamp_power_mw
        offset    opamp_offset.vos_mv                sigma limit_opamp_offset_mv pred_opamp_offset_mv
    }
    set o {}
    lappend o "" "## Op-amp rows" ""
    lappend o "The limits of signoff/opamp.toml's rows (analysis/opamp.tcl), set from the hand analysis above before any simulated figure. The op-amp's benches run the SHA's hold configuration (beta and CL,eff above, cload 0.5 pF a side) at tt, ss and ff, each at -40, 27 and 125 C; the offset at tt 27 C over 40 samples. A speed row the hand does not meet stands as the need: the settling row does not close by hand."
    lappend o ""
    lappend o "| row | figure | limit | hand prediction | hand meets | reason |"
    lappend o "|---|---|---|---|---|---|"
    foreach {row fig kind lim pred} $map {
        if {![info exists v($lim)]} { error "opamp_markdown: no printed row $lim" }
        set lv $v($lim)
        set unit [lindex [split $u($lim) " "] 0]
        set reason [string map {| /} [regsub {^\S+ \((.*)\)$} $u($lim) {\1}]]
        set sign [expr {$kind eq "min" ? ">= " : ($kind eq "max" ? "<= " : "+-")}]
        set meets -
        set pv -
        if {$pred ne "-"} {
            set pv $v($pred)
            switch -- $kind {
                min   { set meets [expr {[tcl::mathfunc::min {*}$pv] >= $lv ? "yes" : "**no**"}] }
                max   { set meets [expr {$pv <= $lv ? "yes" : "**no**"}] }
                sigma {
                    # The worst of 40 samples at sha.tcl's nsigma (2.5).
                    set meets [expr {[sv mim nsigma]*$pv <= $lv ? "yes (worst of 40 at [sv mim nsigma] sigma)" : "**no**"}]
                    set pv "sigma $pv"
                }
            }
        }
        lappend o "| $row | [join $fig {, }] | $sign$lv $unit | $pv | $meets | $reason |"
    }
    foreach k {pred_cmfb_static_mv opamp_cm_static opamp_cm_kick} {
        if {![info exists v($k)]} { error "opamp_markdown: no printed row $k" }
    }
    set fl $v(pred_cmfb_static_mv)
    set sh [expr {[olv cm static_share]*[olv cm row]*1e3}]
    lappend o ""
    lappend o "The static CM error the control path leaves (the recycling mirror's ratio error at its row's limit, [lindex $v(opamp_cm_static) 0] uA a side, over the p sources' gm_p, [lindex $v(opamp_cm_static) 2] mS) is $fl mV against its share of the CM row, [format %.1f $sh] mV: [expr {$fl <= $sh ? "it closes by hand" : "it **does not close** by hand"}]. The CM kick at the start of hold: [lindex $v(opamp_cm_kick) 2] mV."
    return [join $o \n]
}
