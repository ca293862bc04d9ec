# Tests of the eight op-amp benches against known answers: the measuring
# lines of benches/opamp_ac.spice, benches/opamp_swing.spice,
# benches/opamp_slew.spice, benches/opamp_cmfb.spice,
# benches/opamp_output_cm.spice, benches/opamp_noise.spice,
# benches/opamp_power.spice and benches/opamp_offset.spice, unchanged, run on
# an ideal ota and cmfb of the cells' pins (tests/known/opamp.spice; the
# benches place the cells by name and hold no copy of them), whose figures
# are worked out here from the fixture's element values:
#   every figure each bench prints reads its known value within the
#   tolerance stated beside it, with the right count of values, and the
#   bench prints no figure without one; the values are unequal wherever a
#   swapped net, edge or instant could hide (four slew currents, one an
#   output and a direction; the gain at the two swing edges; the output
#   common mode in the two hold phases and the sampling phase);
#   the offset bench reads 0 with the fixture's offset at 0;
#   a fixture clamp moved 0.3 % fails the slew rate it sets, 0.1 % passes;
#   the comparison fails on a figure not printed, a value that is no
#   number, a value just past its tolerance (relative and absolute, above
#   and below), a wrong count and a figure with no known answer;
#   the settling-time reader of the second transient finds the last
#   crossing of a known waveform; a deck holding its own copy of a cell, and
#   a fixture that lacks a cell, fail.
# Known answers: in closed form (below, each from the fixture's elements
# and the bench's network), except the slew bench's t01_ns: the
# settling of two coupled outputs, one overshooting while the other still
# slews, has no closed form, so t01 comes from a second transient of the
# same ideal network written again from its elements
# (tests/known/opamp_step.spice), read from its time samples in Tcl, not by
# the bench's meas lines.
# The decks and logs go to build/tests/opamp_known/.

namespace eval opampknown {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # The fixture's elements (tests/known/opamp.spice), written again here so
    # that a value moved in the fixture shows: ota gm 10 mS, r0 500 kohm,
    # k 0.2 /V, 50 fF on each output and input, 200 fF on cmc, the second
    # pole 1 kohm x 100 fF, gcm 0.1 mS, clamps 240/180 uA (outp up/down) and
    # 210/250 uA (outn up/down), vos 3.7 mV, Rn 1 kohm; cmfb kcm 40, voff
    # 7.3 mV, a 0.5e-3, its pole 1 kohm x 100 fF, 100 ohm out.  The benches'
    # network: Cin = Cfb = 549.7928 fF (the kit's MIM: 2 fF/um2 x (8.14 um +
    # 0.15 um)^2 x 4 units), 30 fF on each top plate, cload + cw = 530 fF on
    # each output, 10 Gohm DC paths; the noise circuits' switches 374, 376
    # and 749 ohm and the cmfb's Cc 100 fF on each output.
    variable F {
        gm 10e-3 r0 500e3 k 0.2 cout 50e-15 cpin 50e-15 ccmc 200e-15 rp2 1e3 cp2 100e-15
        gcm 0.1e-3 ipup 240e-6 ipdn 180e-6 inup 210e-6 indn 250e-6 vos 3.7e-3 rn 1e3
        kcm 40 voff 7.3e-3 a 0.5e-3 rc 1e3 cc 100e-15 rout 100
        cm 549.7928e-15 cl 530e-15 ct 30e-15 rdc 1e10 vdd 3.3 vcm 1.65 ib 10e-6
    }
    proc f {name} { variable F; return [dict get $F $name] }

    # ---- complex numbers {re im} ----
    proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
    proc add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
    proc sub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar - $br}] [expr {$ai - $bi}] }
    proc mul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
    proc div {a b} {
        lassign $a ar ai; lassign $b br bi
        set d [expr {$br*$br + $bi*$bi}]
        list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
    }
    proc mag {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }
    proc deg {a} { lassign $a ar ai; expr {atan2($ai, $ar)*180/acos(-1)} }
    proc inv {a} { div [c 1] $a }
    proc cap {fr C} { c 0 [expr {2*acos(-1)*$fr*$C}] }
    # a pole 1/(1 + s R C)
    proc pole {fr R C} { inv [add [c 1] [cap $fr [expr {$R*$C}]]] }

    # ---- the operating point at vcm (the ac, cmfb, noise and offset benches) ----
    # Unity-gain DC path (each top plate on its output through 10 Gohm): vod
    # = -vos A/(1 + A), A = gm r0.  The output common mode c (from vcm): the
    # two outputs' currents summed, -2 gcm dcmc = (2 c + k c vod)/r0 (the
    # d^2 terms of outp and outn leave k c vod), with dcmc = kcm (c + a vod -
    # voff): c = (voff - a vod) T0/(T0 + 1 + k vod/2), T0 = kcm gcm r0 = 2000.
    proc cm {vod} {
        set T0 [expr {[f kcm]*[f gcm]*[f r0]}]
        expr {([f voff] - [f a]*$vod)*$T0/($T0 + 1 + [f k]*$vod/2)}
    }
    proc vod0 {} { set A [expr {[f gm]*[f r0]}]; expr {-[f vos]*$A/(1 + $A)} }
    # Small-signal output conductances at c and vod: (1 + k dp)/r0 at outp,
    # (1 - k dn)/r0 at outn.
    proc gout {c vod} {
        list [expr {(1 + [f k]*($c + $vod/2))/[f r0]}] [expr {(1 - [f k]*($c - $vod/2))/[f r0]}]
    }

    # ---- ac and cmfb: the loops in the hold configuration ----
    # Per output: Yo = g + s (cout + cl) + Yf Ys/(Yf + Ys), Yf = s Cfb +
    # 1/10 Gohm (output to top plate), Ys = s (Cin + ct + cpin) (top plate to
    # ground; the ota's inputs take no common mode).
    # Differential loop (the ota's input differential is its only control):
    # T = gm H2 (Zp + Zn)/2 beta, beta = Yf/(Yf + Ys), H2 the second pole.
    # Common-mode loop at the control port: T = kcm gcm Hc/Yo x Zx/(Zx +
    # rout), Hc the cmfb's pole, Zx = 1/(s ccmc + 1/10 Gohm) the ota's cmc
    # with the servo's 10 Gohm.  Middlebrook's probe reads the loop gain with
    # the break's own loads, and these are they.
    proc yload {fr g} {
        set yf [add [cap $fr [f cm]] [c [expr {1/[f rdc]}]]]
        set ys [cap $fr [expr {[f cm] + [f ct] + [f cpin]}]]
        set ser [div [mul $yf $ys] [add $yf $ys]]
        list [add [add [c $g] [cap $fr [expr {[f cout] + [f cl]}]]] $ser] [div $yf [add $yf $ys]]
    }
    proc tdm {fr} {
        set v [vod0]
        lassign [gout [cm $v] $v] gp gn
        lassign [yload $fr $gp] yp beta
        lassign [yload $fr $gn] yn
        set z [mul [add [inv $yp] [inv $yn]] [c 0.5]]
        mul [mul [mul [c [f gm]] [pole $fr [f rp2] [f cp2]]] $z] $beta
    }
    proc tcm {fr} {
        set v [vod0]
        lassign [gout [cm $v] $v] gp gn
        lassign [yload $fr [expr {($gp + $gn)/2}]] yo
        set zx [inv [add [cap $fr [f ccmc]] [c [expr {1/[f rdc]}]]]]
        set hc [pole $fr [f rc] [f cc]]
        mul [mul [div [c [expr {[f kcm]*[f gcm]}]] $yo] $hc] [div $zx [add $zx [c [f rout]]]]
    }
    # The frequency where |T| = 1 (bisection in log f, 1 kHz to 10 GHz) and
    # the phase margin 180 deg + the phase of T there.
    proc ugf {loop} {
        set lo 1e3; set hi 1e10
        for {set i 0} {$i < 100} {incr i} {
            set m [expr {sqrt($lo*$hi)}]
            if {[mag [$loop $m]] > 1} { set lo $m } else { set hi $m }
        }
        return $lo
    }
    proc db {x} { expr {20*log10([mag $x])} }

    # ---- noise: the noise bench's two circuits, differential half ----
    # en (4kTRn, white) in series with inp; only vd moves the outputs, so the
    # response is differential: outputs +-w, inputs -+u.
    # Sampling phase: outp through 374 ohm to inn (top plate: 2 x (749 ohm +
    # Cm) to vcm, ct + cpin): inn = F w, F = 1/(1 + 374 Ytp); outp: gm H2
    # (en - 2 F w)/2 = w (Yo + (1 - F)/374), Yo = g + s (cout + cl + 100 fF).
    # v(tsa, tsb) = -2 F w:  H = -F gm H2/(Yo + (1 - F)/374 + gm H2 F).
    # Hold phase: outp through (376 ohm + Cm) || 10 Gohm (Yfb) to inn, whose
    # other load is 376 ohm + Cm to vcm and ct + cpin (Yin): inn = B w, B =
    # Yfb/(Yfb + Yin); w = gm H2 en/2/(Yo + (1 - B) Yfb + gm H2 B);
    # hold_uv = rms(v(ohp, ohn))/2 = rms(w).
    proc hsamp {fr} {
        set v [vod0]
        lassign [gout [cm $v] $v] gp gn
        set gh [mul [c [f gm]] [pole $fr [f rp2] [f cp2]]]
        set yo [add [c [expr {($gp + $gn)/2}]] [cap $fr [expr {[f cout] + [f cl] + 100e-15}]]]
        set ybr [inv [add [c 749] [inv [cap $fr [f cm]]]]]
        set ytp [add [mul [c 2] $ybr] [cap $fr [expr {[f ct] + [f cpin]}]]]
        set F [inv [add [c 1] [mul [c 374] $ytp]]]
        set d [add [add $yo [div [sub [c 1] $F] [c 374]]] [mul $gh $F]]
        div [mul $F $gh] $d
    }
    proc hhold {fr} {
        set v [vod0]
        lassign [gout [cm $v] $v] gp gn
        set gh [mul [c [f gm]] [pole $fr [f rp2] [f cp2]]]
        set yo [add [c [expr {($gp + $gn)/2}]] [cap $fr [expr {[f cout] + [f cl] + 100e-15}]]]
        set ybr [inv [add [c 376] [inv [cap $fr [f cm]]]]]
        set yfb [add $ybr [c [expr {1/[f rdc]}]]]
        set yin [add $ybr [cap $fr [expr {[f ct] + [f cpin]}]]]
        set B [div $yfb [add $yfb $yin]]
        set d [add [add $yo [mul [sub [c 1] $B] $yfb]] [mul $gh $B]]
        div [mul $gh [c 0.5]] $d
    }
    # rms output (uV) over 1 MHz to 10 GHz as the bench integrates:
    # sqrt(4kTRn x integral |H|^2 df), k = 1.380649e-23 J/K, 300.15 K (27 C,
    # the benches' temperature); trapezoids on 200 points a decade (1000
    # points move the result by 1e-5).
    proc rms {h} {
        set sen [expr {4*1.380649e-23*300.15*[f rn]}]
        set n 200; set tot 0.0
        set fa 1e6; set ya [expr {[mag [$h $fa]]**2}]
        for {set i 1} {$i <= 4*$n} {incr i} {
            set fb [expr {1e6*pow(10.0, double($i)/$n)}]
            set yb [expr {[mag [$h $fb]]**2}]
            set tot [expr {$tot + ($fb - $fa)*($ya + $yb)/2}]
            set fa $fb; set ya $yb
        }
        expr {sqrt($sen*$tot)/1e-6}
    }

    # ---- swing: the DC gain at an edge (sg +1: outp high) ----
    # The probes' DC values put xa = outn + sg V, xb = outp - sg V; the two
    # outputs' currents, differenced: gm (2 sg - vod - vos) = (vod + k (dp^2
    # + dn^2)/2)/r0; summed, c as at vcm with this vod.  Solved by
    # iteration; the gain is gm (1/gp + 1/gn)/2.
    proc edge {sg} {
        set vod [expr {2.0*$sg}]; set c [f voff]
        set A [expr {[f gm]*[f r0]}]
        for {set i 0} {$i < 50} {incr i} {
            set dp [expr {$c + $vod/2}]; set dn [expr {$c - $vod/2}]
            set vod [expr {($A*(2*$sg - [f vos]) - [f k]*($dp*$dp + $dn*$dn)/2)/(1 + $A)}]
            set c [cm $vod]
        }
        lassign [gout $c $vod] gp gn
        expr {20*log10([f gm]*(1/$gp + 1/$gn)/2)}
    }

    # ---- slew: an output in its clamp ----
    # C dv/dt = sg I - iR(d), C = cout + cl + Cfb (Cin + ct + cpin)/(Cfb + Cin
    # + ct + cpin) (the top plate follows through Cfb) = 873.54 fF; the
    # bench's rate 0.6 V/(t80 - t20), t80 - t20 = C integral dd/(sg I -
    # iR(d)) over 20 % to 80 % of the 1 V swing (midpoints, 1000 steps):
    # iR = (d +- k d^2/2)/r0 slows a rising output and speeds a falling one
    # by about 0.5 V/r0/I = 0.4 %.  d from vcm: outn rises 0 -> 1 V and falls
    # back, outp falls 0 -> -1 V and rises back.
    proc sr {I sg side} {
        set cm [f cm]; set cs [expr {$cm + [f ct] + [f cpin]}]
        set C [expr {[f cout] + [f cl] + $cm*$cs/($cm + $cs)}]
        if {$side eq "p"} { set ks [f k]; set d0 [expr {$sg > 0 ? -1.0 : 0.0}] } else { set ks [expr {-[f k]}]; set d0 [expr {$sg > 0 ? 0.0 : 1.0}] }
        set t 0.0
        for {set i 0} {$i < 1000} {incr i} {
            set d [expr {$d0 + $sg*(0.2 + 0.6*($i + 0.5)/1000)}]
            set t [expr {$t + $C*0.6/1000/($I - $sg*($d + $ks*$d*$d/2)/[f r0])}]
        }
        expr {0.6/$t/1e6}
    }

    # ---- the known answers of each bench: name -> {tolerance values} ----
    # A tolerance {rel x} is x of the value, {abs x} in the figure's unit.
    proc known {bench {t01 {}}} {
        switch $bench {
            opamp_ac {
                # a0 = 20 log10(gm (1/gp + 1/gn)/2) = 73.983 dB (5000, the
                # caps at 1 kHz move it 0.0002 dB); t0 = |T(1 kHz)| = 67.355 dB;
                # ugf 765.3 MHz, pm 64.35 deg.  Tolerances 0.02 dB, 0.2 %,
                # 0.1 deg (a0 and t0 apart by 6.6 dB, beta = 0.466).
                set fu [ugf tdm]
                set v [vod0]
                lassign [gout [cm $v] $v] gp gn
                dict set k a0_db [list {abs 0.02} [expr {20*log10([f gm]*(1/$gp + 1/$gn)/2)}]]
                dict set k t0_db [list {abs 0.02} [db [tdm 1e3]]]
                dict set k ugf_mhz [list {rel 0.002} [expr {$fu/1e6}]]
                dict set k pm_deg [list {abs 0.1} [expr {180 + [deg [tdm $fu]]}]]
            }
            opamp_swing {
                # gm r0/1.2 at outp 2.65 V (72.399 dB), gm r0/0.8 at outp
                # 0.65 V (75.921 dB), 3.5 dB apart; 0.02 dB.
                dict set k a_hi_db [list {abs 0.02} [edge 1]]
                dict set k a_lo_db [list {abs 0.02} [edge -1]]
            }
            opamp_slew {
                # outn up 239.32, outp down 204.98, outn down 287.27, outp up
                # 275.82 V/us (the bench's order), the nearest two 4 % apart;
                # 0.2 %.  t01 from the second transient, 0.3 % (a 0.1 ns shift
                # is 1.6 % or more of each).
                dict set k sr_v_us [list {rel 0.002} [list [sr [f inup] 1 n] [sr [f ipdn] -1 p] [sr [f indn] -1 n] [sr [f ipup] 1 p]]]
                dict set k t01_ns [list {rel 0.003} $t01]
            }
            opamp_cmfb {
                # kcm gcm r0 = 2000 at 1 kHz (66.024 dB), ugf 669.4 MHz, pm
                # 62.41 deg; 0.02 dB, 0.2 %, 0.1 deg.
                set fu [ugf tcm]
                dict set k gain_db [list {abs 0.02} [db [tcm 1e3]]]
                dict set k ugf_mhz [list {rel 0.002} [expr {$fu/1e6}]]
                dict set k pm_deg [list {abs 0.1} [expr {180 + [deg [tcm $fu]]}]]
            }
            opamp_output_cm {
                # Period 20's hold: Cin's bottom plates at vcm -+ 1 V (sq =
                # +1), so outn up and outp down, vod = vod0 - 2 G, G = 1/(1 +
                # 1/(gm r0 beta)) (the hold's charge gain, Cin = Cfb); its
                # sampling phase back at vod0; period 21's hold vod0 + 2 G.
                # c = (voff - a vod) T0/(T0 + 1 + k vod/2): 8.298, 7.298,
                # 6.299, 7.298 mV; 0.005 mV (the bench prints to 0.001 mV).
                set cm [f cm]
                set beta [expr {$cm/(2*$cm + [f ct] + [f cpin])}]
                set G [expr {1/(1 + 1/([f gm]*[f r0]*$beta))}]
                set v [vod0]
                dict set k err_mv [list {abs 0.005} [lmap x [list [expr {$v - 2*$G}] $v [expr {$v + 2*$G}] $v] {expr {1000*[cm $x]}}]]
            }
            opamp_noise {
                # 165.75 and 162.08 uV (2.2 % apart), their rss 231.82 uV;
                # 0.5 % (ngspice's own integration of 20 points a decade reads
                # 0.1 % low).
                set s [rms hsamp]; set h [rms hhold]
                dict set k samp_uv [list {rel 0.005} $s]
                dict set k hold_uv [list {rel 0.005} $h]
                dict set k total_uv [list {rel 0.005} [expr {hypot($s, $h)}]]
            }
            opamp_power {
                # vdd: the ota's 43.1 x ib, the bench's ib itself, the cmfb's
                # 17 uA = 458 uA; vcm: the cmfb's 37 uA.  total = 458 uA x
                # 3.3 V + 37 uA x 1.65 V = 1.57245 mW (vcm's 0.061 mW is
                # 3.9 % of it); 0.1 %.
                set idd [expr {43.1*[f ib] + [f ib] + 17e-6}]
                dict set k idd_ua [list {rel 0.001} [expr {$idd/1e-6}]]
                dict set k total_mw [list {rel 0.001} [expr {($idd*[f vdd] + 37e-6*[f vcm])/1e-3}]]
            }
            opamp_offset {
                # v(xa) - v(xb) = vos A/(1 + A), A = gm r0 = 5000: 3.6993 mV;
                # 0.002 mV.
                set A [expr {[f gm]*[f r0]}]
                dict set k vos_mv [list {abs 0.002} [expr {1000*[f vos]*$A/(1 + $A)}]]
            }
            default { error "opampknown::known: no bench $bench" }
        }
        return $k
    }

    # ---- running ----
    # A deck that holds its own copy of the ota or the cmfb would run that
    # copy, not the fixture: an error.
    proc own_cells {deck} {
        foreach c {ota cmfb} {
            if {[regexp -nocase "(?n)^\\.subckt\\s+$c\\M" $deck]} { error "the deck holds its own copy of $c" }
        }
    }

    # The fixture text, with EDIT (pairs of from/to, each found exactly once)
    # applied: the tests of a moved fixture value only.
    proc fixture {edit} {
        set text [readfile tests/known/opamp.spice]
        foreach {from to} $edit {
            set n 0; set at 0
            while {[set at [string first $from $text $at]] >= 0} { incr n; incr at [string length $from] }
            if {$n != 1} { error "tests/known/opamp.spice holds '$from' $n times, not once" }
            set text [string map [list $from $to] $text]
        }
        return $text
    }

    # Run TEXT in ngspice as build/tests/opamp_known/TAG.spice: the log.  A
    # non-zero exit or an error in the log is an error.
    proc ngspice {tag text} {
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        file mkdir build/tests/opamp_known
        set path build/tests/opamp_known/$tag.spice
        set f [open $path w]; puts -nonewline $f $text; close $f
        set log build/tests/opamp_known/$tag.log
        if {[catch {exec ngspice -b $path >& $log} msg]} {
            set why [regexp -all -inline -line {^.*(?:Error|error).*$} [readfile $log]]
            error "ngspice -b $path failed ([join $why { | }]); see $log"
        }
        set out [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed|[Tt]imestep too small|aborted|no such vector|not available|[Uu]nknown).*$} $out]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        return $out
    }

    # benches/BENCH.spice, unchanged, after the kit's models (its MIM
    # capacitors) and the fixture's cells: the printed figures, name -> list
    # of values.  A printed value that is no number is an error.
    proc run {bench {edit {}}} {
        set deck [readfile benches/$bench.spice]
        own_cells $deck
        set text "* $bench bench on the known-answer ota and cmfb (tests/opamp_known.test)\n"
        append text ".lib $::nutcap_root/tests/kit.lib tt\n" [fixture $edit] $deck
        set out [ngspice $bench[expr {$edit eq {} ? {} : {_edit}}] $text]
        set d {}
        foreach line [split $out \n] {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} { continue }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$bench: '$name' printed no number: '$value'"
            }
            dict lappend d $name $value
        }
        return $d
    }

    # The second transient (tests/known/opamp_step.spice on the fixture with
    # EDIT), 20 ps steps to 450 ns as the slew bench: rows {t v(outn) v(outp)}.
    proc step {{edit {}}} {
        set dat build/tests/opamp_known/step.dat
        file delete $dat
        set text "* the slew bench's steps, second transient (tests/opamp_known.test)\n"
        append text [fixture $edit] [readfile tests/known/opamp_step.spice]
        append text ".control\nset num_threads=1\ntran 20p 450n\nwrdata $dat v(outn) v(outp)\n.endc\n.end\n"
        ngspice step $text
        set rows {}
        foreach line [split [readfile $dat] \n] {
            if {[llength $line] == 0} { continue }
            if {[llength $line] != 4} { error "$dat: a row of [llength $line] columns: $line" }
            lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]
        }
        if {[llength $rows] < 1000} { error "$dat: [llength $rows] rows" }
        return $rows
    }

    # The value of column COL at time T (linear between samples).
    proc at {rows col t} {
        set prev {}
        foreach r $rows {
            if {[lindex $r 0] >= $t} {
                if {$prev eq {}} { return [lindex $r $col] }
                set t0 [lindex $prev 0]; set v0 [lindex $prev $col]
                set t1 [lindex $r 0]; set v1 [lindex $r $col]
                return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
            }
            set prev $r
        }
        error "no sample at $t s"
    }

    # t01 (ns): from the step at TSTEP to the last moment, between T0 and
    # TEND, that column COL lies more than 1 mV from its value at TEND (the
    # crossing placed linearly between the two samples that span it).
    proc settle {rows col t0 tend tstep} {
        set vf [at $rows $col $tend]
        set last {}; set prev {}
        foreach r $rows {
            set t [lindex $r 0]
            if {$t < $t0 || $t > $tend} { set prev {}; continue }
            set e [expr {abs([lindex $r $col] - $vf)}]
            if {$prev ne {}} {
                lassign $prev tp ep
                if {$ep > 1e-3 && $e <= 1e-3} { set last [expr {$tp + ($t - $tp)*($ep - 1e-3)/($ep - $e)}] }
            }
            set prev [list $t $e]
        }
        if {$last eq {}} { error "column $col crosses 1 mV from its final value nowhere between $t0 and $tend s" }
        expr {($last - $tstep)/1e-9}
    }

    # The four t01 of the slew bench's order: outn and outp after the step at
    # 200.1 ns (settled value at 304 ns), then after the step at 340.1 ns
    # (444 ns).
    proc t01 {{edit {}}} {
        set rows [step $edit]
        list [settle $rows 1 200e-9 304e-9 200.1e-9] [settle $rows 2 200e-9 304e-9 200.1e-9] \
             [settle $rows 1 340e-9 444e-9 340.1e-9] [settle $rows 2 340e-9 444e-9 340.1e-9]
    }

    # GOT (name -> values, as run returns) against KNOWN (name -> {tolerance
    # values}): each value a number within the tolerance of its known value,
    # the same count, and no name on one side only.  Returns the mismatches.
    proc compare {got known} {
        set bad {}
        dict for {name kv} $known {
            lassign $kv tol want
            lassign $tol kind x
            if {![dict exists $got $name]} { lappend bad "$name: not printed"; continue }
            set v [dict get $got $name]
            if {[llength $v] != [llength $want]} { lappend bad "$name: [llength $v] values printed, [llength $want] known"; continue }
            foreach g $v w $want {
                if {![string is double -strict $g] || [string match -nocase *nan* $g]} { lappend bad "$name = $g: no number"; continue }
                set lim [expr {$kind eq "rel" ? $x*abs($w) : $x}]
                if {!(abs($g - $w) <= $lim)} { lappend bad "$name = $g, known [format %.6g $w] within $kind $x" }
            }
        }
        foreach name [dict keys $got] {
            if {![dict exists $known $name]} { lappend bad "$name: printed, no known answer" }
        }
        return $bad
    }
}

test opampknown-ac {the ac bench reads the fixture's known a0 (73.983 dB), loop gain at 1 kHz (67.355 dB), crossover (765.3 MHz) and phase margin (64.35 deg)} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_ac] [opampknown::known opamp_ac]
}} -result {}

test opampknown-swing {the swing bench reads the known gain at each edge, outp high (72.399 dB) and outp low (75.921 dB)} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_swing] [opampknown::known opamp_swing]
}} -result {}

test opampknown-slew {the slew bench reads each output's known slew rate each way (239.32, 204.98, 287.27, 275.82 V/us) and the second transient's settling times} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_slew] [opampknown::known opamp_slew [opampknown::t01]]
}} -result {}

test opampknown-cmfb {the cmfb bench's probe reads the known common-mode loop: 66.024 dB at 1 kHz, 669.4 MHz, 62.41 deg} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_cmfb] [opampknown::known opamp_cmfb]
}} -result {}

test opampknown-output-cm {the output_cm bench reads the known common-mode error in each phase: 8.298, 7.298, 6.299 and 7.298 mV} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_output_cm] [opampknown::known opamp_output_cm]
}} -result {}

test opampknown-noise {the noise bench reads the known noise of the sampling phase (165.75 uV), the hold phase (162.08 uV) and their rss (231.82 uV)} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_noise] [opampknown::known opamp_noise]
}} -result {}

test opampknown-power {the power bench reads the known supply current (458 uA) and power from vdd and vcm (1.57245 mW)} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_power] [opampknown::known opamp_power]
}} -result {}

test opampknown-offset {the offset bench reads the fixture's known offset, 3.7 mV x 5000/5001, in mV} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_offset] [opampknown::known opamp_offset]
}} -result {}

test opampknown-offset-zero {with the fixture's offset at 0 the offset bench reads 0 mV within 0.002 mV} -body {opampknown::local {
    opampknown::compare [opampknown::run opamp_offset {vos=3.7m vos=0}] {vos_mv {{abs 0.002} 0.0}}
}} -result {}

# outp's falling clamp moved 0.3 % (180 uA to 180.54 uA) and 0.1 % (180.18
# uA): the second slew rate moves with it, past its 0.2 % and inside it; the
# second transient runs on the same moved fixture, so t01 follows.
test opampknown-fixture-moved {a fixture clamp moved 0.3 % fails the slew rate it sets, 0.1 % passes} -body {opampknown::local {
    lmap i {180.54u 180.18u} {
        set e [list ipdn=180u ipdn=$i]
        set bad [opampknown::compare [opampknown::run opamp_slew $e] [opampknown::known opamp_slew [opampknown::t01 $e]]]
        lmap b $bad { lindex [regexp -inline {^\w+} $b] 0 }
    }
}} -result {sr_v_us {}}

test opampknown-tolerance {a value 1.1 tolerances off fails and 0.9 tolerances off passes, above and below, relative and absolute} -body {opampknown::local {
    set k {r {{rel 0.002} {200.0 -300.0}} a {{abs 0.02} {70.0}}}
    lmap {dr da} {0.0022 0.022 -0.0022 -0.022 0.0018 0.018 -0.0018 -0.018} {
        llength [opampknown::compare [list r [list [expr {200*(1 + $dr)}] [expr {-300*(1 + $dr)}]] a [expr {70 + $da}]] $k]
    }
}} -result {3 3 0 0}

test opampknown-missing {a figure the bench does not print is reported} -body {opampknown::local {
    opampknown::compare {a0_db 73.98} {a0_db {{abs 0.02} 73.98} pm_deg {{abs 0.1} 64.35}}
}} -result {{pm_deg: not printed}}

test opampknown-garbled {a printed value that is no number is reported} -body {opampknown::local {
    opampknown::compare {err_mv {8.298 abc 6.299 nan}} {err_mv {{abs 0.005} {8.298 7.298 6.299 7.298}}}
}} -result {{err_mv = abc: no number} {err_mv = nan: no number}}

test opampknown-count {a figure printed fewer or more times than known, or with no known answer, is reported} -body {opampknown::local {
    opampknown::compare {sr_v_us {1 2 3} t01_ns {1 2 3 4 5} extra 1} {sr_v_us {{rel 0.002} {1 2 3 4}} t01_ns {{rel 0.003} {1 2 3 4}}}
}} -result {{sr_v_us: 3 values printed, 4 known} {t01_ns: 5 values printed, 4 known} {extra: printed, no known answer}}

# A waveform that rings about 1 V: 5 mV off at 0 ns, 0 at 1 ns, 2 mV at 2
# ns, 0.5 mV at 3 ns, 1.5 mV at 4 ns, 0 from 5 ns on (samples every 1 ns,
# the step at 0.5 ns, the settled value read at 10 ns): the last 1 mV
# crossing is at 4 + (1.5 - 1)/1.5 ns = 4.3333 ns, so t01 = 3.8333 ns (the
# first and second crossings, at 0.8 and 2.667 ns, are not the last).  A
# flat waveform has no crossing: an error, not a t01 of 0.
test opampknown-settle-reader {the second transient's reader finds the last 1 mV crossing of a known waveform, and fails on one that has none} -body {opampknown::local {
    set rows {}
    foreach t {0 1 2 3 4 5 6 7 8 9 10} e {5 0 2 0.5 1.5 0 0 0 0 0 0} { lappend rows [list [expr {$t*1e-9}] [expr {1.0 + $e*1e-3}] 0.0] }
    set flat [lmap r $rows { lreplace $r 1 1 1.0 }]
    list [format %.4f [opampknown::settle $rows 1 0 10e-9 0.5e-9]] [catch {opampknown::settle $flat 1 0 10e-9 0.5e-9} msg] $msg
}} -result {3.8333 1 {column 1 crosses 1 mV from its final value nowhere between 0 and 10e-9 s}}

test opampknown-cell-copies {a deck holding its own copy of the ota or the cmfb fails, and a fixture that lacks a cell the bench places fails on ngspice's error} -body {opampknown::local {
    set m1 [catch {opampknown::own_cells "* deck\n.subckt cmfb a b\n.ends\n"} e1]
    set m2 [catch {opampknown::run opamp_power {{.subckt ota } {.subckt ota_nokit }}} e2]
    list $m1 $e1 $m2 [string match {*ngspice*failed*} $e2]
}} -result {1 {the deck holds its own copy of cmfb} 1 1}
