# Tests of the op-amp rows' limits (analysis/opamp.tcl, sourced by
# analysis/sizing.tcl).  Each printed limit is held against a hand value
# worked here from figures sizing.tcl prints (the hold time, slew rate, tau,
# noise parts, power parts, switch widths, thresholds, gm/Id) and the kit's
# numbers written here (toxe, the threshold mismatch), within a tolerance
# that a factor of 2 or a swapped sign fails.  The procs are called in their
# own interpreter (sizing.tcl sourced with ::sizing_as_library set) with
# values: each pick (least_of, the noise corner, the least CL,eff, the
# offset's smaller limit) with unequal values in both orders; each decision
# just either side (a kick inside its share, a static error inside its
# share, a noise or power budget used up, the hand's noise over its limit);
# and a missing and a garbled input that must fail with their names.

namespace eval opamplim {
    variable lib {}
    variable table {}

    # A test body in its own scope (as sizing::local).
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    # sizing.tcl's own run, once: the printed table as a dict name -> list
    # of the numbers that lead its value.  A non-zero exit is an error.
    proc table {} {
        variable table
        if {$table eq ""} {
            if {[catch {exec tclsh [file join $::nutcap_root analysis/sizing.tcl] 2>@1} out]} {
                error "analysis/sizing.tcl failed: $out"
            }
            set table [dict create]
            foreach line [split $out \n] {
                if {[regexp {^(\w+)\s+= (.*)$} $line -> k rest]} {
                    set nums {}
                    foreach w [regexp -all -inline {\S+} $rest] {
                        if {[string is double -strict $w]} { lappend nums $w } else break
                    }
                    dict set table $k $nums
                }
            }
        }
        return $table
    }

    # The figure NAME printed by sizing.tcl, a list of N numbers.
    proc fig {name {n 1}} {
        set t [table]
        if {![dict exists $t $name]} { error "sizing.tcl printed no '$name'" }
        set v [dict get $t $name]
        if {[llength $v] != $n} { error "sizing.tcl printed [llength $v] numbers for $name, not $n" }
        return $v
    }

    # sizing.tcl (with sha.tcl, parts.tcl and opamp.tcl) sourced once into
    # its own interpreter, the SHA solved once into ::opl_d there.
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set path [file join $::nutcap_root analysis/sizing.tcl]
            if {![file readable $path]} { error "no file $path" }
            set lib [interp create]
            $lib eval [list set ::sizing_as_library 1]
            $lib eval [list source $path]
            $lib eval {set ::opl_d [sha_solve]}
        }
        return [$lib eval $args]
    }

    # SCRIPT evaluated there with the design ::opl_d edited into ::opl_e:
    # EDITS a list of {path value}; SCRIPT names $::opl_e.
    proc with_design {edits script} {
        call eval {set ::opl_e $::opl_d}
        foreach {path v} $edits { call dict set ::opl_e {*}$path $v }
        return [call eval $script]
    }

    # SCRIPT evaluated there with an input dict (oplim, sha, parts) edited:
    # EDITS a list of {var path value}, value "-" unsets; the inputs are put
    # back afterwards, on an error too.
    proc with_inputs {edits script} {
        variable lib
        call info exists ::oplim
        $lib eval {set ::opl_keep [list $::oplim $::sha $::parts]}
        set rc [catch {
            foreach {var path v} $edits {
                if {$v eq "-"} { call dict unset ::$var {*}$path } else { call dict set ::$var {*}$path $v }
            }
            call eval $script
        } r]
        $lib eval {lassign $::opl_keep ::oplim ::sha ::parts}
        if {$rc} { error $r }
        return $r
    }

    # 'pass' if SCRIPT returns, else 'fail: message'.
    proc outcome {edits script} {
        if {[catch {with_inputs $edits $script} msg]} { return "fail: $msg" }
        return pass
    }

    # 'ok' if got/want - 1 lies within +-tol (same sign), else the figures.
    proc ratio {what got want tol} {
        if {$want != 0 && $got/$want > 0 && abs($got/$want - 1) <= $tol} { return ok }
        return "$what: printed $got, hand $want, tolerance [expr {100*$tol}] %"
    }

    # 'ok' if |got - want| <= tol, else the figures.
    proc near {what got want tol} {
        if {abs($got - $want) <= $tol} { return ok }
        return "$what: printed $got, hand $want, tolerance $tol"
    }

    # Hand settling (design review R4): a step dv at slew rate sr, then
    # linear with tau, to the residual eps; written here apart from sha.tcl.
    proc settle {dv sr tau eps} {
        set vl [expr {$sr*$tau}]
        if {$dv <= $vl} { return [expr {$tau*log(1.0/$eps)}] }
        return [expr {($dv - $vl)/$sr + $tau*log($vl/($eps*$dv))}]
    }
}

test opamplim-runs {sizing.tcl exits 0 and prints every limit and prediction of the op-amp rows} -body {opamplim::local {
    set want {limit_opamp_a0_db limit_opamp_ugf_mhz limit_opamp_sr_v_us limit_cmfb_gain_db
        limit_cmfb_ugf_mhz limit_cmfb_pm_deg limit_opamp_cm_mv limit_opamp_noise_uv
        limit_opamp_power_mw limit_opamp_offset_mv limit_opamp_a_edge_db limit_opamp_pm_deg
        limit_opamp_t01_ns pred_opamp_a0_db pred_opamp_ugf_mhz pred_opamp_pm_deg
        pred_opamp_sr_v_us pred_opamp_t01_ns pred_opamp_noise_uv pred_opamp_power_mw
        pred_opamp_offset_mv}
    set t [opamplim::table]
    lmap n $want {expr {[dict exists $t $n] && [llength [dict get $t $n]] == 1 ? [continue] : $n}}
}} -result {}

# ---- gain ----
# 1/(A beta) <= 0.09 % at beta 0.453: A >= 2453, 67.79 dB; a0 takes the same.
test opamplim-a0 {limit_opamp_a0_db is the a_edge limit, 20 log10(1/(0.09 % x beta)), and under the hand's gain at vcm} -body {opamplim::local {
    set beta [opamplim::fig sha_beta]
    set want [expr {20*log10(1.0/(9e-4*$beta))}]
    set a0 [opamplim::fig limit_opamp_a0_db]
    list [expr {$a0 == [opamplim::fig limit_opamp_a_edge_db]}] [opamplim::near a0 $a0 $want 0.05] \
        [expr {[opamplim::fig pred_opamp_a0_db] > max([lindex [opamplim::fig pred_opamp_a_edge_db 2] 0], [lindex [opamplim::fig pred_opamp_a_edge_db 2] 1])}]
}} -result {1 ok 1}

# ---- speed ----
# s = t_settle/t_hold (10.75/8.00); the slew limit s x SR; with SR and tau
# scaled, the hand settling (written here) reaches 0.05 % at t_hold.
test opamplim-sr {limit_opamp_sr_v_us = (t_settle/t_hold) x the hand's slew rate, within 0.5 %} -body {opamplim::local {
    set s [expr {[opamplim::fig sha_t_settle_ns]/[opamplim::fig sha_t_hold_ns]}]
    list [opamplim::ratio s [lindex [opamplim::fig opamp_speed 3] 0] $s 0.005] \
        [opamplim::ratio sr [opamplim::fig limit_opamp_sr_v_us] [expr {$s*[opamplim::fig sha_sr_v_us]}] 0.005] \
        [opamplim::ratio tau_need [opamplim::fig opamp_tau_need_ns] [expr {[opamplim::fig sha_tau_ns]/$s}] 0.005]
}} -result {ok ok ok}

test opamplim-speed-settles {at the slew and tau limits a 1 V step settles to 0.05 % in the hold time (hand settling), within 0.5 %} -body {opamplim::local {
    set t [opamplim::settle 1.0 [expr {[opamplim::fig limit_opamp_sr_v_us]*1e6}] [expr {[opamplim::fig opamp_tau_need_ns]*1e-9}] 5e-4]
    opamplim::ratio t_settle [expr {$t*1e9}] [opamplim::fig sha_t_hold_ns] 0.005
}} -result ok

# fu >= (1 + tan 25 deg)/(2 pi tau_need): 1.4663/(2 pi 0.8617 ns) = 270.8 MHz.
test opamplim-ugf {limit_opamp_ugf_mhz = (1 + tan(90 - 65 deg))/(2 pi tau_need), within 0.3 %} -body {opamplim::local {
    set pi [expr {acos(-1)}]
    set want [expr {(1 + tan(25*$pi/180))/(2*$pi*[opamplim::fig opamp_tau_need_ns]*1e-9)*1e-6}]
    opamplim::ratio ugf [opamplim::fig limit_opamp_ugf_mhz] $want 0.003
}} -result ok

test opamplim-t01-pred {pred_opamp_t01_ns: the hand settling to 0.1 % from the printed slew rate and tau, within 0.5 %} -body {opamplim::local {
    set t [opamplim::settle 1.0 [expr {[opamplim::fig sha_sr_v_us]*1e6}] [expr {[opamplim::fig sha_tau_ns]*1e-9}] 1e-3]
    opamplim::ratio t01 [opamplim::fig pred_opamp_t01_ns] [expr {$t*1e9}] 0.005
}} -result ok

# ---- common-mode loop ----
# The kick: Cox W L Vov of S1's n device and S3a's n and p devices (p at
# 2 wn), L 0.5 um, Cox = 3.9 eps0/toxe (the kit's cards: toxe 11.6 nm n,
# 11.75 nm p), Vov at 1.65 V from the printed thresholds: n 3.3 - 1.65 - vt,
# p 1.65 - vt.
test opamplim-cm-kick {opamp_cm_kick's charge by hand within 1 %, its capacitance between cload + Cfb/2 at cap low and CL,eff at ss, kick = q/C} -body {opamplim::local {
    set e0 8.8541878128e-12
    set coxn [expr {3.9*$e0/1.16e-8}]; set coxp [expr {3.9*$e0/1.175e-8}]
    set vovn [expr {3.3 - 1.65 - [lindex [opamplim::fig vt_n_s2_v 5] 2]}]
    set vovp [expr {1.65 - [lindex [opamplim::fig vt_p_s2_v 5] 2]}]
    set w1 [lindex [opamplim::fig sha_sw_s1 4] 2]; set w3 [lindex [opamplim::fig sha_sw_s3a 4] 2]
    set q [expr {($coxn*$vovn*($w1 + $w3) + $coxp*$vovp*2*$w3)*0.5e-12*1e15}]
    lassign [opamplim::fig opamp_cm_kick 3] pq pc pk
    set lo [expr {0.5 + 0.883*[opamplim::fig sha_c_pf]/2}]
    list [opamplim::ratio q $pq $q 0.01] [expr {$pc >= $lo && $pc <= [opamplim::fig sha_clh_pf]}] \
        [opamplim::ratio kick $pk [expr {$pq/$pc}] 0.005]
}} -result {ok 1 ok}

# ugf_cm >= ln(kick/10 mV)/(2 pi 8 ns): ln(6.817)/(50.27 ns) = 38.2 MHz.
test opamplim-cmfb-ugf {limit_cmfb_ugf_mhz = ln(kick/10 mV)/(2 pi t_hold), within 0.5 %} -body {opamplim::local {
    set k [lindex [opamplim::fig opamp_cm_kick 3] 2]
    set want [expr {log($k/10.0)/(2*acos(-1)*[opamplim::fig sha_t_hold_ns]*1e-9)*1e-6}]
    opamplim::ratio ugf_cm [opamplim::fig limit_cmfb_ugf_mhz] $want 0.005
}} -result ok

# dI = e_max x 3 x 200 uA/4 (4.37 % of 150 uA, 6.56 uA); r = A_min/Gm =
# 10^(67.8/20)/2 mS = 1227 kohm; T >= dI r/10 mV - 1 (58.1 dB); the floor
# dI/gm_p, gm_p = 6 S/A x 100 uA.
test opamplim-cmfb-gain {limit_cmfb_gain_db = 20 log10(dI r/10 mV - 1) within 0.15 dB; dI, r, the floor within 1 %} -body {opamplim::local {
    set it [expr {[opamplim::fig sha_it_ua]*1e-6}]
    set di [expr {[opamplim::fig limit_mirror_ratio_pct]/100.0*3*$it/4.0}]
    set r [expr {10**([opamplim::fig limit_opamp_a_edge_db]/20.0)/([lindex [opamplim::fig sha_gm_ms 3] 1]*1e-3)}]
    set want [expr {20*log10($di*$r/10e-3 - 1)}]
    lassign [opamplim::fig opamp_cm_static 3] pdi pr pgm
    list [opamplim::ratio dI [expr {$pdi*1e-6}] $di 0.01] [opamplim::ratio r [expr {$pr*1e3}] $r 0.01] \
        [opamplim::near gain_cm [opamplim::fig limit_cmfb_gain_db] $want 0.15] \
        [opamplim::ratio floor [opamplim::fig pred_cmfb_static_mv] [expr {$di/(6*100e-6)*1e3}] 0.01]
}} -result {ok ok ok ok}

# Two-pole loop L = wu/(s (1 + s/p2)) at p2 = 2 wu: the crossover by
# bisection of |L| = 1 (wu = 1), PM = 90 - atan(wc/p2) = 65.53 deg.  A PM
# of 63.4 deg (atan taken at wu, not at the crossover) or 45 deg fails.
test opamplim-cmfb-pm {limit_cmfb_pm_deg: the PM of a two-pole loop with p2 = 2 wu, within 0.1 deg} -body {opamplim::local {
    set lo 0.0; set hi 1.0
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {($lo + $hi)/2}]
        if {$x*sqrt(1 + $x*$x/4.0) > 1} { set hi $x } else { set lo $x }
    }
    set pm [expr {90 - atan($x/2.0)*180/acos(-1)}]
    opamplim::near pm [opamplim::fig limit_cmfb_pm_deg] $pm 0.1
}} -result ok

test opamplim-cm-row {limit_opamp_cm_mv is the plan's +-20 mV} -body {opamplim::local {
    opamplim::fig limit_opamp_cm_mv
}} -result 20.0

# ---- noise ----
# sqrt(180^2 - kT/Cs^2 - sw^2) at ss and at ff (sha_noise_*_uv: kT/Cs,
# sampling, hold, switches, total), the least; the prediction the rss of
# sampling and hold there.
test opamplim-noise {limit_opamp_noise_uv: the least of sqrt(180^2 - ktc^2 - sw^2) at ss and ff, within 0.3 %; the prediction sampling (+) hold there} -body {opamplim::local {
    set best {}
    foreach k {ss ff} {
        lassign [opamplim::fig sha_noise_${k}_uv 5] ktc samp hold sw
        set b [expr {sqrt(180.0**2 - $ktc**2 - $sw**2)}]
        if {$best eq "" || $b < [lindex $best 0]} { set best [list $b [expr {hypot($samp, $hold)}]] }
    }
    list [opamplim::ratio noise [opamplim::fig limit_opamp_noise_uv] [lindex $best 0] 0.003] \
        [opamplim::ratio pred [opamplim::fig pred_opamp_noise_uv] [lindex $best 1] 0.003]
}} -result {ok ok}

# ---- power ----
test opamplim-power {limit_opamp_power_mw = 2.85 mW - switches - level shifters - clock cells, within 2 uW; the prediction op-amp + bias + boosters} -body {opamplim::local {
    lassign [opamplim::fig sha_power_mw 7] op bias aux sw ls hd
    list [opamplim::near power [opamplim::fig limit_opamp_power_mw] [expr {3.0*0.95 - $sw - $ls - $hd}] 0.002] \
        [opamplim::near pred [opamplim::fig pred_opamp_power_mw] [expr {$op + $bias + $aux}] 0.002]
}} -result {ok ok}

# ---- offset ----
# Sizes as the ota's schematic draws them: input halves 45.35 um x 0.5 um
# (5 x 9.07 um; the diffpair cell's side), mirror unit 7.265 x 0.5 um (1
# reference, 3 output fingers), p sources 4 x 9.05 x 0.5 um; avt 12.0 mV um
# pfet, 8.2 mV um nfet; currents from I_T: halves I_T/4, n sources 3 I_T/4,
# p sources I_T/2; gm/Id as printed.  K = 3: the halves' weight
# sqrt(2 (1 + 9))/4.
test opamplim-offset {the hand sigma's three parts and their rss within 1 %; the limit min(4 sigma, 20 mV), floored to 0.01 mV} -body {opamplim::local {
    set it [expr {[opamplim::fig sha_it_ua]*1e-6}]
    lassign [opamplim::fig opamp_offset_gmid 3] gi gn gp
    set gm [expr {4*$gi*$it/4.0}]
    set s_in [expr {12.0/sqrt(45.35*0.5)*sqrt(20.0)/4}]
    set s_m [expr {sqrt(2.0)*8.2/sqrt(7.265*0.5)*sqrt(1 + 1/3.0)*$gn*3*$it/4.0/$gm}]
    set s_p [expr {sqrt(2.0)*12.0/sqrt(4*9.05*0.5)*$gp*$it/2.0/$gm}]
    set sig [expr {sqrt($s_in**2 + $s_m**2 + $s_p**2)}]
    lassign [opamplim::fig opamp_offset_parts_mv 3] pin pm pp
    set lim [expr {floor(100*min(4*$sig, 20.0))/100}]
    list [opamplim::ratio s_in $pin $s_in 0.01] [opamplim::ratio s_m $pm $s_m 0.01] [opamplim::ratio s_p $pp $s_p 0.01] \
        [opamplim::ratio sigma [opamplim::fig pred_opamp_offset_mv] $sig 0.01] \
        [opamplim::near offset [opamplim::fig limit_opamp_offset_mv] $lim 0.05]
}} -result {ok ok ok ok ok}

test opamplim-offset-gmid {the input half's gm/Id at tt 27 C is parts.tcl's diffpair_gmid_tt (the same Id/W), within 0.1 %} -body {opamplim::local {
    opamplim::ratio gmid [lindex [opamplim::fig opamp_offset_gmid 3] 0] [opamplim::fig diffpair_gmid_tt] 0.001
}} -result ok

# ---- the picks, unequal values in both orders ----
test opamplim-least-of {least_of picks the least {tag value} in either order} -body {opamplim::local {
    list [opamplim::call least_of {{a 2.0} {b 1.0}}] [opamplim::call least_of {{b 1.0} {a 2.0}}] \
        [opamplim::call offset_pick {kit 18e-3} {allow 20e-3}] [opamplim::call offset_pick {kit 22e-3} {allow 20e-3}]
}} -result {{b 1.0} {b 1.0} {kit 18e-3} {allow 20e-3}}

# The noise corner: as solved ff has the larger kT/Cs; with the two
# corners' kT/Cs swapped the pick is ss, with the same budget.
test opamplim-noise-corner {opamp_noise_limit picks the corner of the least budget, ff as solved and ss with the corners' kT/Cs and switch noise swapped} -body {opamplim::local {
    set a [opamplim::with_design {} {opamp_noise_limit $::opl_e}]
    set kss [opamplim::call eval {dict get $::opl_d noise_ss ktc}]; set kff [opamplim::call eval {dict get $::opl_d noise_ff ktc}]
    set wss [opamplim::call eval {dict get $::opl_d noise_ss sw}];  set wff [opamplim::call eval {dict get $::opl_d noise_ff sw}]
    set b [opamplim::with_design [list {noise_ss ktc} $kff {noise_ff ktc} $kss {noise_ss sw} $wff {noise_ff sw} $wss] {opamp_noise_limit $::opl_e}]
    list [lindex $a 0] [lindex $b 0] [expr {abs([lindex $a 1] - [lindex $b 1]) < 1e-12}]
}} -result {ff ss 1}

# The kick's capacitance: the least CL,eff of the three networks, whichever
# holds it.
test opamplim-kick-least-c {cm_kick takes the least CL,eff of tt, ss and ff, in either order} -body {opamplim::local {
    set a [opamplim::with_design {{tt clh} 0.7e-12 {ss clh} 0.9e-12 {ff clh} 1.1e-12} {lindex [cm_kick $::opl_e] 1}]
    set b [opamplim::with_design {{tt clh} 1.1e-12 {ss clh} 0.9e-12 {ff clh} 0.7e-12} {lindex [cm_kick $::opl_e] 1}]
    list $a $b
}} -result {0.7e-12 0.7e-12}

# ---- each decision just either side ----
# The kick (68.2 mV) against its share (1 - 0.5) row: a row of 2 kick x
# 1.01 puts it inside (0); 2 kick x 0.99 just outside, ln(1/0.99)/(2 pi
# t_hold).
test opamplim-cmfb-ugf-edge {cmfb_ugf_limit is 0 with the kick just inside its share and ln(kick/share)/(2 pi t_hold) just outside} -body {opamplim::local {
    set k [lindex [opamplim::call eval {cm_kick $::opl_d}] 2]
    set in [opamplim::with_inputs [list oplim {cm row} [expr {2*$k*1.01}]] {cmfb_ugf_limit $::opl_d}]
    set out [opamplim::with_inputs [list oplim {cm row} [expr {2*$k*0.99}]] {cmfb_ugf_limit $::opl_d}]
    list $in [opamplim::ratio edge $out [expr {log(1/0.99)/(2*acos(-1)*8e-9)}] 0.001]
}} -result {0.0 ok}

# dI r (8.06 V) against the share: inside (dI r/share 1.99) the limit is
# 1 (0 dB); just outside (2.01) it is 1.01.
test opamplim-cmfb-gain-edge {cmfb_gain_limit is 1 with dI r/share at 1.99 and dI r/share - 1 at 2.01} -body {opamplim::local {
    set s [opamplim::call eval {cmfb_static $::opl_d}]
    set x [expr {[dict get $s di]*[dict get $s r]}]
    set in [opamplim::with_inputs [list oplim {cm row} [expr {$x/1.99/0.5}]] {cmfb_gain_limit $::opl_d}]
    set out [opamplim::with_inputs [list oplim {cm row} [expr {$x/2.01/0.5}]] {cmfb_gain_limit $::opl_d}]
    list $in [format %.4f $out]
}} -result {1.0 1.0100}

test opamplim-noise-budget-edge {opamp_noise_budget: 1 uV left just inside, an error just past} -body {opamplim::local {
    set t 180e-6; set sw 45e-6
    set k_in [expr {sqrt($t*$t - $sw*$sw - 1e-12)}]
    set k_out [expr {sqrt($t*$t - $sw*$sw) + 1e-9}]
    list [format %.3f [expr {[opamplim::call opamp_noise_budget $t $k_in $sw]*1e6}]] \
        [catch {opamplim::call opamp_noise_budget $t $k_out $sw}]
}} -result {1.000 1}

test opamplim-power-edge {opamp_power_limit: 1 uW left just inside, an error just past} -body {opamplim::local {
    set p [opamplim::call eval {dict get $::opl_d power}]
    set rest [expr {[dict get $p ls] + [dict get $p hd]}]
    set a [opamplim::with_design [list {power sw} [expr {2.85e-3 - $rest - 1e-6}]] {opamp_power_limit $::opl_e}]
    set b [catch {opamplim::with_design [list {power sw} [expr {2.85e-3 - $rest + 1e-6}]] {opamp_power_limit $::opl_e}} msg]
    list [format %.3f [expr {$a*1e6}]] $b [string match "*leave the op-amp no power*" $msg]
}} -result {1.000 1 1}

# opamp_check holds the hand's noise to its limit: the ff sampling part
# raised until the hand is 0.1 uV over the budget must fail, 0.1 uV under pass.
test opamplim-check-noise-edge {opamp_check passes with the hand noise 0.1 uV under its limit and fails 0.1 uV over} -body {opamplim::local {
    lassign [opamplim::call eval {opamp_noise_limit $::opl_d}] c lim
    set hold [opamplim::call eval {dict get $::opl_d noise_ff hold}]
    set r {}
    foreach dn {-0.1e-6 0.1e-6} {
        set samp [expr {sqrt(($lim + $dn)**2 - $hold**2)}]
        lappend r [catch {opamplim::with_design [list {noise_ff samp} $samp] {opamp_check $::opl_e}}]
    }
    set r
}} -result {0 1}

test opamplim-offset-half {opamp_offset refuses a diffpair side that is not half of the input device} -body {opamplim::local {
    set nf [opamplim::call pav pair nf]
    opamplim::outcome [list parts {pair nf} [expr {2*$nf}]] {opamp_offset $::opl_d}
}} -match glob -result {fail: a diffpair side * is not one half of sha.tcl's input device*}

# ---- inputs ----
test opamplim-missing-input {a missing input of opamp.tcl fails with its name} -body {opamplim::local {
    opamplim::outcome {oplim {cm static_share} -} {opamp_rows $::opl_d}
}} -match glob -result {fail: input oplim/cm/static_share is missing}

test opamplim-garbled-input {a garbled input of opamp.tcl fails with its name} -body {opamplim::local {
    opamplim::outcome {oplim {psrc w} 9.05um} {opamp_rows $::opl_d}
}} -match glob -result {fail: input oplim/psrc/w is not a number: '9.05um'}

# doc/sizing.md's section, from the printed rows.
test opamplim-md {opamp_markdown writes the section with one line a row, each limit as printed} -body {opamplim::local {
    set rows [opamplim::call concat [opamplim::call eval {sha_rows $::opl_d}] [opamplim::call eval {opamp_rows $::opl_d}]]
    set md [split [opamplim::call opamp_markdown $rows] \n]
    set lines [lsearch -all -inline -regexp $md {^\| [a-z0-9_]+ \| [a-z_]+\.}]
    list [expr {[lsearch -exact $md "## Op-amp rows"] >= 0}] [llength $lines] \
        [expr {[lsearch -glob $lines "| ugf | opamp_ac.ugf_mhz | >= [opamplim::fig limit_opamp_ugf_mhz] MHz | *"] >= 0}] \
        [expr {[lsearch -glob $lines "| offset | opamp_offset.vos_mv | +-[opamplim::fig limit_opamp_offset_mv] mV | *"] >= 0}]
}} -result {1 13 1 1}
