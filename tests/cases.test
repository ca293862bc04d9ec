# Three cases from the second review of the plan, and their unequal-capacitor
# and normal-edge-order forms from the design review (F4), each run as the
# shortest ngspice simulation that decides it (tests/cases/*.spice: ideal
# switches, capacitors and op-amps; fixtures of the measurement rules of the
# plan's section 1, never a signed-off block).  The decks' logs go to
# build/tests/cases/.  A test does one or more of three things, each said in
# its comment:
#   hand value: a printed figure against a hand value worked in the deck's
#     header and written in the test, within a stated tolerance (cases::near);
#     the tests from design review F4 on (cases-1.4 to 1.6, 2.4 to 2.6, 3.4
#     to 3.13) name the mistakes their tolerance is tight enough to catch, and
#     those it does not;
#   bound: a printed figure against a limit only, inside or out of it: a spec
#     row's (the 0.1 % settling row in cases-2.1, the 1 mV pedestal row in
#     cases-3.2) or a stated one (cases-1.2 reads settling.error_pct under
#     0.01 % and holds no hand value);
#   agreement: two printed figures against each other (cases-1.3's slope
#     worked again from the printed outputs, cases-2.3's tau from two
#     residuals, the one-point checks of case 3).
# The comment above each test names its kinds.

namespace eval cases {
    variable runs {}

    # Run tests/cases/DECK.spice in ngspice batch mode once and return a dict
    # of every printed 'name.figure = value' line, name -> list of values.
    # ngspice exits 0 after most errors inside .control (a failed meas prints
    # 'failed!' and leaves its echo line empty), so the log is read for them:
    # any such line, a missing or non-numeric value, or a non-zero exit is an
    # error, and a test that reads the run fails.
    proc run {deck} {
        variable runs
        if {[dict exists $runs $deck]} { return [dict get $runs $deck] }
        file mkdir build/tests/cases
        set log build/tests/cases/$deck.log
        if {[catch {exec ngspice -b tests/cases/$deck.spice >& $log} msg]} {
            error "ngspice -b tests/cases/$deck.spice failed ($msg); see $log"
        }
        set f [open $log]
        set text [read $f]
        close $f
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|failed!|checkvalid|[Tt]imestep too small|aborted).*$} $text]
        if {[llength $bad]} {
            error "tests/cases/$deck.spice: ngspice reported: [join $bad { | }]"
        }
        set d {}
        foreach line [split $text \n] {
            if {![regexp {^([a-z_]+\.[a-z_]+) = (.*)$} [string trim $line] -> name value]} {
                continue
            }
            if {![string is double -strict $value]} {
                error "tests/cases/$deck.spice: '$name' printed no number: '$value'"
            }
            dict lappend d $name $value
        }
        dict set runs $deck $d
        return $d
    }

    # The N values printed under NAME by DECK; an error unless exactly N.
    proc get {deck name {n 1}} {
        set d [run $deck]
        if {![dict exists $d $name]} { error "tests/cases/$deck.spice printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != $n} {
            error "tests/cases/$deck.spice printed $name [llength $v] times, not $n"
        }
        return $v
    }

    # 'ok' if |got - want| <= tol, else the three numbers (a failing result).
    proc near {got want tol} {
        if {abs($got - $want) <= $tol} { return ok }
        return "got $got, hand $want, tolerance $tol"
    }
}

# ---- case 1: acquisition (tests/cases/acquisition.spice) ----
# Per side Cin = Cfb = 0.5 pF, each on its own 3 kohm S2 (tau = 1.5 ns), 8 ns
# from phi2 rise to phi1 fall; ideal op-amp of gain 1e5.  e = exp(-8/1.5).
# Alternating +-1 V: Vout = Vbot,in + Vbot,fb = 2 Vin (1 - e) + Vout,prev e,
# and in steady state Vout,prev = -Vout, so Vout = 2 Vin (1 - e)/(1 + e):
# -2 e/(1 + e) = -0.961 % (the case's (3 + 1)/2 x 0.48 % = 0.97 %, with the
# previous output taken as the ideal -2 V).  1/(A beta) adds -0.002 %.
set cases::e [expr {exp(-8.0/1.5)}]

# hand value: -2 e/(1 + e) within 0.15 %, |Vout| within 3 mV.
test cases-1.1 {case 1 holds: a +-1 V alternating input is held about 0.96 % low, 1.98 V for 2 V, from the 8 ns track through 3 kohm and 0.5 pF} -body {
    set want [expr {-200.0*$cases::e/(1 + $cases::e)}]
    set r {}
    # 0.01 %: the hand leaves out 1/(A beta), -0.002 % (the deck reads
    # -0.96295 % against -0.96101 %).
    foreach v [cases::get acquisition acquisition.error_pct 2] {
        lappend r [cases::near $v $want 0.01]
    }
    foreach v [cases::get acquisition acquisition.vout_v 2] {
        lappend r [cases::near [expr {abs($v)}] [expr {2*(1 - $cases::e)/(1 + $cases::e)}] 0.003]
    }
    set r
} -result {ok ok ok ok}

# bound only: under 0.01 %, no hand value.
test cases-1.2 {case 1 holds: settling.error_pct (the same held sample after a hold 10.8 x as long) reads under 0.01 %, blind to the acquisition error} -body {
    set v [cases::get acquisition settling.error_pct]
    expr {abs($v) < 0.01 ? "ok" : "settling.error_pct = $v %"}
} -result ok

# hand value (0 % within 0.05 %) and agreement (the slope worked again
# from the five printed outputs within 0.002 %).
test cases-1.3 {case 1 holds: at DC levels Cfb's plate arrives from 2 Vin and Cin's from 0, the errors cancel, and transfer.gain_error_pct reads correct within 0.05 %} -body {
    set g [cases::get acquisition transfer.gain_error_pct]
    # the least-squares slope again, from the five printed outputs (6 digits)
    set x {-1 -0.5 0 0.5 1}
    set y [cases::get acquisition transfer.vout_v 5]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach xi $x yi $y {
        set sx [expr {$sx + $xi}]; set sy [expr {$sy + $yi}]
        set sxx [expr {$sxx + $xi*$xi}]; set sxy [expr {$sxy + $xi*$yi}]
    }
    set slope [expr {(5*$sxy - $sx*$sy)/(5*$sxx - $sx*$sx)}]
    list [cases::near $g 0.0 0.05] [cases::near [expr {($slope/2 - 1)*100}] $g 0.002]
} -result {ok ok}

# ---- case 2: hold lengthened past clk rise (tests/cases/longhold.spice) ----
# One-pole op-amp, tau = Cx/(gm beta) = 1.0 ns in hold.  phi3 rises 7.6 ns
# before it falls at clk rise + 2.0 ns; the next stage, on inverted clk,
# samples at its clk fall + d = our clk rise + 0.3 ns, 5.9 ns into the hold.
# The output starts each hold from vcm, so the residual is -exp(-t/tau).

# hand value (within 10 %) and bound (inside the 0.1 % row).
test cases-2.1 {case 2 holds: at the internal end of hold (phi3 fall, 7.6 tau) settling.error_pct reads -exp(-7.6) = -0.050 % and passes the 0.1 % row} -body {
    set v [cases::get longhold settling.error_pct]
    set want [expr {-100*exp(-7.6)}]
    list [cases::near $v $want [expr {0.1*abs($want)}]] [expr {abs($v) <= 0.1}]
} -result {ok 1}

# hand value (within 10 %) and bound (out of the 0.1 % row).
test cases-2.2 {case 2 holds, with a smaller figure: where the next stage samples (clk rise + 0.3 ns, 5.9 tau) the residual is -exp(-5.9) = -0.274 %, out of the 0.1 % row; the case's 0.37 % takes the clk-fall-to-phi1-fall delay as 0} -body {
    set v [cases::get longhold next_stage.error_pct]
    set want [expr {-100*exp(-5.9)}]
    list [cases::near $v $want [expr {0.1*abs($want)}]] [expr {abs($v) > 0.1}]
} -result {ok 1}

# agreement: tau from the two printed residuals, against 1.0 ns within 5 %.
test cases-2.3 {case 2: the two readings, 1.7 ns apart, give tau = 1.0 ns within 5 %} -body {
    set a [cases::get longhold settling.error_pct]
    set b [cases::get longhold next_stage.error_pct]
    cases::near [expr {1.7/log($b/$a)}] 1.0 0.05
} -result ok

# ---- case 3: one bottom plate per side in the pedestal row (tests/cases/pedestal.spice) ----
# phi2 falls while S1 is on (dVtop,d = 0); current pulses then move Cin's
# bottom plates by 0.5 mV and Cfb's by 3 mV differential.  Cp/Cs = 0.1.

# hand value.
test cases-3.1 {case 3 set-up: dVtop,d = 0, Cin's bottom plates move 0.5 mV and Cfb's 3 mV over the window} -body {
    list [cases::near [cases::get pedestal pedestal.dvtop_mv] 0.0 0.001] \
         [cases::near [cases::get pedestal pedestal.dvbot_in_mv] 0.5 0.01] \
         [cases::near [cases::get pedestal pedestal.dvbot_fb_mv] 3.0 0.06]
} -result {ok ok ok}

# hand value and bound (the 1 mV row: the one-plate figure in, the two-plate
# figure out).
test cases-3.2 {case 3 holds: bot on Cin, the row reads -0.5 mV and passes 1 mV; the two-plate figure (1 + Cp/Cs) dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs reads -1.75 mV and fails} -body {
    set one [cases::get pedestal pedestal.one_plate_in_mv]
    set two [cases::get pedestal pedestal.two_plate_mv]
    list [cases::near $one -0.5 0.01] [expr {abs($one) <= 1}] \
         [cases::near $two -1.75 0.035] [expr {abs($two) > 1}]
} -result {ok 1 ok 1}

# hand value (+1.739 mV within 0.035 mV) and agreement (minus the two-plate
# figure within 10 %).
test cases-3.3 {case 3: the two-plate figure agrees with the output form Vout,d/2 - Vin,d (+1.739 mV) within 10 % in size but with the opposite sign: the plan's figure is the charge dQ/Cs, which the output carries as -dQ/Cs} -body {
    set two [cases::get pedestal pedestal.two_plate_mv]
    set out [cases::get pedestal pedestal.output_form_mv]
    list [cases::near $out 1.739 0.035] [cases::near [expr {-$two}] $out [expr {0.1*abs($out)}]]
} -result {ok ok}

# ---- case 3 with unequal capacitors, swapped edge order (tests/cases/pedestal.spice) ----
# Design review F4: Cin = 0.3 pF, Cfb = 0.6 pF, Cp = 0.1 pF (Cs = 0.9 pF), the
# same injected charges, q_in,d = 0.25 fC on Cin's plates and q_fb,d = 1.5 fC on
# Cfb's; printed under pedestal_unequal.  A = 1e5 in both decks of case 3.
namespace eval cases {
    variable A 1e5
    # Hand G = (1 + Cin/Cfb)/(1 + 1/(A beta)), beta = Cfb/(Cin + Cfb + Cp), and
    # its deficit (1 - G/(1 + Cin/Cfb)) x 1e6 ppm = 1e6/(A beta + 1).
    proc hand_gain {cin cfb cp} {
        variable A
        set beta [expr {$cfb/($cin + $cfb + $cp)}]
        return [expr {(1 + $cin/$cfb)/(1 + 1/($A*$beta))}]
    }
    proc hand_deficit_ppm {cin cfb cp} {
        variable A
        set beta [expr {$cfb/($cin + $cfb + $cp)}]
        return [expr {1e6/($A*$beta + 1)}]
    }
}

# hand value: dVbot_in,d = q_in,d/Cin = 0.25 fC/0.3 pF = 0.833 mV, dVbot_fb,d =
# 1.5 fC/0.6 pF = 2.5 mV, dVtop,d = 0 (S1 holds the top plates).  Catches Cin
# and Cfb exchanged in the netlist (0.417 mV and 5 mV).
test cases-3.4 {case 3, unequal capacitors, set-up: dVtop,d = 0, Cin's bottom plates move 0.833 mV and Cfb's 2.5 mV} -body {
    list [cases::near [cases::get pedestal pedestal_unequal.dvtop_mv] 0.0 0.001] \
         [cases::near [cases::get pedestal pedestal_unequal.dvbot_in_mv] [expr {0.25/0.3}] 0.005] \
         [cases::near [cases::get pedestal pedestal_unequal.dvbot_fb_mv] 2.5 0.01]
} -result {ok ok ok}

# hand value: -(0.3 x 0.833 + 0.6 x 2.5)/0.9 = -1.944 mV within 0.02 mV (1 %).
# Catches a factor 2 (-3.889 or -0.972 mV), Cin's and Cfb's weights swapped
# (-(0.6 x 0.833 + 0.3 x 2.5)/0.9 = -1.389 mV), Cs and Cp swapped (the figure
# x Cs/Cp: -17.5 mV).  Not a dropped Cp term: dVtop,d = 0 here (cases-3.10 and
# cases-3.11 catch it).  The one-plate readings, -0.833 mV and -2.5 mV, show
# the row's old figure with either plate.
test cases-3.5 {case 3, unequal capacitors: the two-plate figure reads -(0.3 x 0.833 + 0.6 x 2.5)/0.9 = -1.944 mV; the one-plate readings -0.833 mV and -2.5 mV} -body {
    list [cases::near [cases::get pedestal pedestal_unequal.two_plate_mv] [expr {-1.75/0.9}] 0.02] \
         [cases::near [cases::get pedestal pedestal_unequal.one_plate_in_mv] [expr {-0.25/0.3}] 0.005] \
         [cases::near [cases::get pedestal pedestal_unequal.one_plate_fb_mv] -2.5 0.01]
} -result {ok ok ok}

# hand value and bound: Vout,d = (0.9 pF x 0.5 V + 1.75 fC)/(0.6 pF (1 + 16.7 ppm))
# = 0.752904 V, and Vout,d/2 - Vin,d = -123.548 mV within 0.05 mV; then more
# than 100 mV from minus the charge figure (+1.944 mV): the output form divided
# by 2 cannot check the figure once G = 1 + Cin/Cfb = 1.5.
test cases-3.6 {case 3, unequal capacitors: the output form divided by 2, Vout,d/2 - Vin,d, reads -123.5 mV, far from minus the charge figure} -body {
    set out [cases::get pedestal pedestal_unequal.output_form_mv]
    set two [cases::get pedestal pedestal_unequal.two_plate_mv]
    set vo [expr {(0.9e-12*0.5 + 1.75e-15)/(0.6e-12*(1 + 1/($cases::A*0.6)))}]
    list [cases::near $out [expr {($vo/2 - 0.5)*1e3}] 0.05] [expr {abs($out + $two) > 100}]
} -result {ok 1}

# hand value: G measured (the same period with the injection at 0) against
# (1 + Cin/Cfb)/(1 + 1/(A beta)): 1.999956 (equal, beta = 0.4545) and 1.499975
# (unequal, beta = 0.6) within 1e-5 (printed to 6 digits); the deficit 22.00 ppm
# and 16.67 ppm within 0.3 ppm.  Catches G taken as 2 in the unequal set, G as
# 1 + Cfb/Cin (3), the finite-gain term dropped (G off by 4.4e-5 and 2.5e-5),
# beta without Cp (20.0 ppm, 15.0 ppm), Cin for Cfb in beta (44.0 ppm, 33.3 ppm).
test cases-3.7 {case 3: the measured DC gain G is 1 + Cin/Cfb less the finite-gain term, 1.999956 and 1.499975, both capacitor sets} -body {
    set r {}
    foreach pre {pedestal pedestal_unequal} c {{0.5 0.5 0.1} {0.3 0.6 0.1}} {
        lappend r [cases::near [cases::get pedestal $pre.gain] [cases::hand_gain {*}$c] 1e-5]
        lappend r [cases::near [cases::get pedestal $pre.gain_deficit_ppm] [cases::hand_deficit_ppm {*}$c] 0.3]
    }
    set r
} -result {ok ok ok ok}

# hand value and agreement: the one-point check, Vout,d/G - Vin,d with the
# measured G, reads (q_in,d + q_fb,d)/Cs = +1.75 mV and +1.944 mV within
# 0.01 mV, and equals minus the charge figure within 0.01 mV (the sign finding
# of cases-3.3: a charge dQ left on the top plates comes out as -dQ/Cs).
# Catches a division by 2 in the unequal set (-123.5 mV), by 1 + Cfb/Cin
# (-249 mV), and a comparison with plus the figure (3.5 mV and 3.9 mV apart).
test cases-3.8 {case 3, one-point check, swapped order: Vout,d/G - Vin,d reads +1.75 mV and +1.944 mV, minus the charge figure, both capacitor sets} -body {
    set r {}
    foreach pre {pedestal pedestal_unequal} cs {1.0 0.9} {
        set out [cases::get pedestal $pre.output_g_mv]
        set two [cases::get pedestal $pre.two_plate_mv]
        lappend r [cases::near $out [expr {1.75/$cs}] 0.01] [cases::near $out [expr {-$two}] 0.01]
    }
    set r
} -result {ok ok ok ok}

# ---- case 3 in the normal edge order (tests/cases/pedestal_normal.spice) ----
# phi1 falls first (top plates float), then phi2 (bottom plates float), then
# phi3 rises.  Cp = 0.1 pF; equal (0.5 pF, 0.5 pF) and unequal (0.3 pF, 0.6 pF).
# bot runs: q_in,d = 0.25 fC, q_fb,d = 1.5 fC onto the floating bottom plates
# after phi2 falls; top runs: q_d = 1.0 fC onto the top plates between phi1's
# and phi2's falls, bottom plates held.

# hand value: Cp takes all the charge, dVtop,d = 1.75 fC/0.1 pF = 17.5 mV; each
# bottom plate moves by that plus its own q/C: 18.0 mV and 20.5 mV (equal),
# 18.333 mV and 20.0 mV (unequal), within 0.05 mV.  Catches Cin and Cfb
# exchanged in the netlist (unequal: 17.92 mV and 22.5 mV).
test cases-3.9 {case 3, normal order, bottom-plate injection set-up: the top plates move 17.5 mV with the bottom plates, both capacitor sets} -body {
    set r {}
    foreach pre {normal_bot normal_bot_unequal} cin {0.5 0.3} cfb {0.5 0.6} {
        lappend r [cases::near [cases::get pedestal_normal $pre.dvtop_mv] 17.5 0.05]
        lappend r [cases::near [cases::get pedestal_normal $pre.dvbot_in_mv] [expr {17.5 + 0.25/$cin}] 0.05]
        lappend r [cases::near [cases::get pedestal_normal $pre.dvbot_fb_mv] [expr {17.5 + 1.5/$cfb}] 0.05]
    }
    set r
} -result {ok ok ok ok ok ok}

# hand value: the charge figure reads 0 within 0.02 mV (no charge reaches the
# top-plate node), the same formula without its Cp term -(q_in,d + q_fb,d)/Cs =
# -1.75 mV and -1.944 mV within 0.02 mV (the review's -1.748 mV for a true
# -0.002 mV).  Catches a dropped Cp term (-1.75 mV, -1.944 mV), Cin's and
# Cfb's weights swapped (unequal set: +0.556 mV), a factor 2 on either term
# (2 Cp/Cs: +1.75 mV, +1.944 mV).  Not a factor 2 on the whole figure nor Cs
# and Cp swapped (they scale a 0; cases-3.5 and cases-3.11 catch them).
test cases-3.10 {case 3, normal order, bottom-plate injection: the charge figure reads 0 mV, the formula without the Cp term -1.75 mV and -1.944 mV} -body {
    set r {}
    foreach pre {normal_bot normal_bot_unequal} cs {1.0 0.9} {
        lappend r [cases::near [cases::get pedestal_normal $pre.two_plate_mv] 0.0 0.02]
        lappend r [cases::near [cases::get pedestal_normal $pre.no_cp_mv] [expr {-1.75/$cs}] 0.02]
    }
    set r
} -result {ok ok ok ok}

# hand value: dVtop,d = q_d/(Cs + Cp) = 0.909 mV and 1.0 mV, the bottom plates
# still (0 within 0.001 mV); the charge figure (1 + Cp/Cs) q_d/(Cs + Cp) =
# q_d/Cs = 1.0 mV and 1.111 mV within 0.01 mV; without the Cp term 0.909 mV and
# 1.0 mV.  Catches a dropped Cp term (9.1 % and 10 % low, 0.091 mV and
# 0.111 mV),
# Cs and Cp swapped (10.0 mV), a factor 2 (2.0 mV, 0.5 mV).  Not Cin's and
# Cfb's weights swapped (the bottom plates do not move; cases-3.5 and
# cases-3.10 catch it).
test cases-3.11 {case 3, normal order, top-plate injection: the charge figure reads q_d/Cs = 1.0 mV and 1.111 mV, the formula without the Cp term 9.1 % and 10 % low} -body {
    set r {}
    foreach pre {normal_top normal_top_unequal} cs {1.0 0.9} {
        lappend r [cases::near [cases::get pedestal_normal $pre.dvtop_mv] [expr {1.0/($cs + 0.1)}] 0.001]
        lappend r [cases::near [cases::get pedestal_normal $pre.dvbot_in_mv] 0.0 0.001]
        lappend r [cases::near [cases::get pedestal_normal $pre.dvbot_fb_mv] 0.0 0.001]
        lappend r [cases::near [cases::get pedestal_normal $pre.two_plate_mv] [expr {1.0/$cs}] 0.01]
        lappend r [cases::near [cases::get pedestal_normal $pre.no_cp_mv] [expr {1.0/($cs + 0.1)}] 0.01]
    }
    set r
} -result {ok ok ok ok ok ok ok ok ok ok}

# hand value: G measured in this deck's own first run, 1.999956 and 1.499975
# within 1e-5, deficit 22.00 ppm and 16.67 ppm within 0.3 ppm (the mistakes of
# cases-3.7).
test cases-3.12 {case 3, normal order: the measured DC gain G is 1 + Cin/Cfb less the finite-gain term, both capacitor sets} -body {
    set r {}
    foreach pre {normal normal_unequal} c {{0.5 0.5 0.1} {0.3 0.6 0.1}} {
        lappend r [cases::near [cases::get pedestal_normal $pre.gain] [cases::hand_gain {*}$c] 1e-5]
        lappend r [cases::near [cases::get pedestal_normal $pre.gain_deficit_ppm] [cases::hand_deficit_ppm {*}$c] 0.3]
    }
    set r
} -result {ok ok ok ok}

# hand value and agreement: the one-point check in the normal order.  Bottom
# runs: Vout,d/G - Vin,d = 0 within 0.01 mV (the top-plate charge is the G
# run's), equal to minus the charge figure (0).  Top runs: -q_d/Cs = -1.0 mV
# and -1.111 mV within 0.01 mV, minus the charge figure within 0.01 mV: the
# sign finding of cases-3.3 holds with both plates floating.  Catches a
# comparison with plus the figure (2.0 mV and 2.2 mV apart) and a charge
# figure without its Cp term (0.09 mV and 0.11 mV apart).
test cases-3.13 {case 3, one-point check, normal order: Vout,d/G - Vin,d reads 0 mV after bottom-plate injection and -q_d/Cs after top-plate injection, minus the charge figure, both capacitor sets} -body {
    set r {}
    foreach pre {normal_bot normal_bot_unequal normal_top normal_top_unequal} \
            want {0.0 0.0 -1.0 -1.1111111} {
        set out [cases::get pedestal_normal $pre.output_g_mv]
        set two [cases::get pedestal_normal $pre.two_plate_mv]
        lappend r [cases::near $out $want 0.01] [cases::near $out [expr {-$two}] 0.01]
    }
    set r
} -result {ok ok ok ok ok ok ok ok}

# ---- case 1 with unequal capacitors (tests/cases/acquisition_unequal.spice) ----
# Cin = 0.3 pF, Cfb = 0.6 pF, each on its own 3 kohm S2: tau_in = 0.9 ns,
# tau_fb = 1.8 ns over the 8 ns track; r = Cin/Cfb = 0.5; Cp = 0.05 pF,
# k = (Cs + Cp)/(A Cfb) = 15.8 ppm.  From the deck's derivation:
#   DC:          Vout (1 + k - e_fb) = Vin (r (1 - e_in) + 1 - e_fb)
#   alternating: Vout (1 + k + e_fb) = Vin (r (1 - e_in) + 1 - e_fb)
set cases::ei [expr {exp(-8.0/0.9)}]
set cases::ef [expr {exp(-8.0/1.8)}]
set cases::k  [expr {0.95/(1e5*0.6)}]
set cases::n  [expr {0.5*(1 - $cases::ei) + 1 - $cases::ef}]

# hand value: DC +1 V held at 1.505848 V within 0.0001 V, +0.390 % against
# 1.5 V within 0.002 %.  Catches the equal-capacitor result that the errors
# cancel (-0.0016 %), e_in dropped (Vout (1 - e_fb) = Vin (r + 1 - e_fb):
# +0.3945 %), e_in and e_fb exchanged (-0.389 %).
test cases-1.4 {case 1, unequal capacitors: at DC levels the errors no longer cancel, the +1 V level holds 1.505848 V, +0.390 % high} -body {
    set dc [expr {$cases::n/(1 + $cases::k - $cases::ef)}]
    list [cases::near [cases::get acquisition_unequal acquisition_unequal.dc_vout_v] $dc 0.0001] \
         [cases::near [cases::get acquisition_unequal acquisition_unequal.dc_error_pct] [expr {($dc/1.5 - 1)*100}] 0.002]
} -result {ok ok}

# hand value: alternating +-1 V held at +-1.470891 V within 0.0001 V, -1.941 %
# against +-1.5 V within 0.003 %.  Catches e_in dropped (-1.936 %), the
# equal-capacitor form with tau = R Cs/2 = 1.35 ns (-0.53 %), the DC form.
test cases-1.5 {case 1, unequal capacitors: the alternating input is held at +-1.4709 V, 1.94 % under 1.5 V} -body {
    set alt [expr {$cases::n/(1 + $cases::k + $cases::ef)}]
    set r {}
    foreach v [cases::get acquisition_unequal acquisition_unequal.vout_v 2] s {1 -1} {
        lappend r [cases::near $v [expr {$s*$alt}] 0.0001]
    }
    foreach v [cases::get acquisition_unequal acquisition_unequal.ideal_error_pct 2] {
        lappend r [cases::near $v [expr {($alt/1.5 - 1)*100}] 0.003]
    }
    set r
} -result {ok ok ok ok}

# hand value and bound: acquisition.error_pct as the plan defines it
# (alternating against the same level at DC) = -2 e_fb/(1 + k + e_fb) =
# -2.321 % within 0.003 %, out of the project's 0.1 % row.  Catches the
# equal-capacitor -0.96 % (tau 1.5 ns), e_in for e_fb (-0.028 %), a factor 2
# (-1.16 %, -4.64 %).
test cases-1.6 {case 1, unequal capacitors: acquisition.error_pct against the DC level reads -2 e_fb/(1 + e_fb) = -2.32 %, out of the 0.1 % row} -body {
    set want [expr {-200*$cases::ef/(1 + $cases::k + $cases::ef)}]
    set r {}
    foreach v [cases::get acquisition_unequal acquisition_unequal.error_pct 2] {
        lappend r [cases::near $v $want 0.003] [expr {abs($v) > 0.1}]
    }
    set r
} -result {ok 1 ok 1}

# ---- case 2 with unequal capacitors (tests/cases/longhold_unequal.spice) ----
# Hold's beta = Cfb/(Cin + Cfb + Cp) = 0.6/0.901, tau = Cx/(gm beta + 1/Rx) =
# 0.7508 ns (equal capacitors: 1.0010 ns).  Residual -exp(-t/tau): the
# switches' 10 ohm poles read it about 1.7 % low (deck header), so within 5 %.
set cases::tau2 [expr {0.5e-12/(1e-3*0.6/0.901 + 1e-8)*1e9}]

# hand value: Vout final = 1 V x 1.5/(1 + 1/(A beta)) = 1.499977 V within
# 1e-5 V (printed to 6 digits).  Catches G = 2 and the finite-gain term
# dropped (1.5 V).
test cases-2.4 {case 2, unequal capacitors: the held output settles to 1.5 V less 15 ppm, 1.499977 V} -body {
    cases::near [cases::get longhold_unequal hold.vfinal_v] [expr {1.5/(1 + 0.901/(1e5*0.6))}] 1e-5
} -result ok

# hand value and bound: at the internal end of hold, 7.6 ns = 10.1 tau,
# -exp(-7.6/0.7508) = -0.00402 %, and where the next stage samples, 5.9 ns =
# 7.9 tau, -exp(-5.9/0.7508) = -0.0387 %, each within 5 %; both pass the 0.1 %
# row (with equal capacitors the second fails it, cases-2.2).  Catches beta
# of the equal capacitors (0.5: -0.050 %, -0.276 %), Cin for Cfb in beta
# (tau 1.5 ns: -0.63 %, -1.97 %), a factor 2 in tau.  Not beta without Cp
# (1 fF here: 1.5 % at 7.6 ns).
test cases-2.5 {case 2, unequal capacitors: the hold's tau is 0.75 ns, residuals -0.0040 % at the internal end of hold and -0.039 % where the next stage samples, both in the 0.1 % row} -body {
    set a [cases::get longhold_unequal settling.error_pct]
    set b [cases::get longhold_unequal next_stage.error_pct]
    set wa [expr {-100*exp(-7.6/$cases::tau2)}]
    set wb [expr {-100*exp(-5.9/$cases::tau2)}]
    list [cases::near $a $wa [expr {0.05*abs($wa)}]] [cases::near $b $wb [expr {0.05*abs($wb)}]] \
         [expr {abs($a) <= 0.1}] [expr {abs($b) <= 0.1}]
} -result {ok ok 1 1}

# agreement: the two readings, 1.7 ns apart, give tau = 1.7 ns/ln(b/a) =
# 0.7508 ns within 1 % (the second pole shifts both readings alike).
# Catches any beta mistake of cases-2.5 but beta without Cp (0.15 %).
test cases-2.6 {case 2, unequal capacitors: the two readings, 1.7 ns apart, give tau = 0.751 ns within 1 %} -body {
    set a [cases::get longhold_unequal settling.error_pct]
    set b [cases::get longhold_unequal next_stage.error_pct]
    cases::near [expr {1.7/log($b/$a)}] $cases::tau2 [expr {0.01*$cases::tau2}]
} -result ok
