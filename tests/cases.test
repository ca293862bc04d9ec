# Three cases from the second review of the plan, each run as the shortest
# ngspice simulation that decides it (tests/cases/*.spice: ideal switches,
# capacitors and op-amps; fixtures of the measurement rules of the plan's
# section 1, never a signed-off block).  Each test holds a printed figure
# against a hand value written here.  The decks' logs go to build/tests/cases/.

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

test cases-1.1 {case 1 holds: a +-1 V alternating input is held about 0.96 % low, 1.98 V for 2 V, from the 8 ns track through 3 kohm and 0.5 pF} -body {
    set want [expr {-200.0*$cases::e/(1 + $cases::e)}]
    set r {}
    foreach v [cases::get acquisition acquisition.error_pct 2] {
        lappend r [cases::near $v $want 0.15]
    }
    foreach v [cases::get acquisition acquisition.vout_v 2] {
        lappend r [cases::near [expr {abs($v)}] [expr {2*(1 - $cases::e)/(1 + $cases::e)}] 0.003]
    }
    set r
} -result {ok ok ok ok}

test cases-1.2 {case 1 holds: settling.error_pct (the same held sample after a hold 10.8 x as long) reads under 0.01 %, blind to the acquisition error} -body {
    set v [cases::get acquisition settling.error_pct]
    expr {abs($v) < 0.01 ? "ok" : "settling.error_pct = $v %"}
} -result ok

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

test cases-2.1 {case 2 holds: at the internal end of hold (phi3 fall, 7.6 tau) settling.error_pct reads -exp(-7.6) = -0.050 % and passes the 0.1 % row} -body {
    set v [cases::get longhold settling.error_pct]
    set want [expr {-100*exp(-7.6)}]
    list [cases::near $v $want [expr {0.1*abs($want)}]] [expr {abs($v) <= 0.1}]
} -result {ok 1}

test cases-2.2 {case 2 holds, with a smaller figure: where the next stage samples (clk rise + 0.3 ns, 5.9 tau) the residual is -exp(-5.9) = -0.274 %, out of the 0.1 % row; the case's 0.37 % takes the clk-fall-to-phi1-fall delay as 0} -body {
    set v [cases::get longhold next_stage.error_pct]
    set want [expr {-100*exp(-5.9)}]
    list [cases::near $v $want [expr {0.1*abs($want)}]] [expr {abs($v) > 0.1}]
} -result {ok 1}

test cases-2.3 {case 2: the two readings, 1.7 ns apart, give tau = 1.0 ns within 5 %} -body {
    set a [cases::get longhold settling.error_pct]
    set b [cases::get longhold next_stage.error_pct]
    cases::near [expr {1.7/log($b/$a)}] 1.0 0.05
} -result ok

# ---- case 3: one bottom plate per side in the pedestal row (tests/cases/pedestal.spice) ----
# phi2 falls while S1 is on (dVtop,d = 0); current pulses then move Cin's
# bottom plates by 0.5 mV and Cfb's by 3 mV differential.  Cp/Cs = 0.1.

test cases-3.1 {case 3 set-up: dVtop,d = 0, Cin's bottom plates move 0.5 mV and Cfb's 3 mV over the window} -body {
    list [cases::near [cases::get pedestal pedestal.dvtop_mv] 0.0 0.001] \
         [cases::near [cases::get pedestal pedestal.dvbot_in_mv] 0.5 0.01] \
         [cases::near [cases::get pedestal pedestal.dvbot_fb_mv] 3.0 0.06]
} -result {ok ok ok}

test cases-3.2 {case 3 holds: bot on Cin, the row reads -0.5 mV and passes 1 mV; the two-plate figure (1 + Cp/Cs) dVtop,d - (Cin dVbot_in,d + Cfb dVbot_fb,d)/Cs reads -1.75 mV and fails} -body {
    set one [cases::get pedestal pedestal.one_plate_in_mv]
    set two [cases::get pedestal pedestal.two_plate_mv]
    list [cases::near $one -0.5 0.01] [expr {abs($one) <= 1}] \
         [cases::near $two -1.75 0.035] [expr {abs($two) > 1}]
} -result {ok 1 ok 1}

test cases-3.3 {case 3: the two-plate figure agrees with the output form Vout,d/2 - Vin,d (+1.739 mV) within 10 % in size but with the opposite sign: the plan's figure is the charge dQ/Cs, which the output carries as -dQ/Cs} -body {
    set two [cases::get pedestal pedestal.two_plate_mv]
    set out [cases::get pedestal pedestal.output_form_mv]
    list [cases::near $out 1.739 0.035] [cases::near [expr {-$two}] $out [expr {0.1*abs($out)}]]
} -result {ok ok}
