# Tests of the measuring procs of the slew bench's anatomy,
# analysis/slew_anatomy.tcl (sourced for its procs only, into its own
# interpreter; no ngspice), on small vectors whose answers are worked here:
#   settle_time (time to within a band for good): the last entry into the
#     band is taken when the signal leaves it again late, from above and
#     from below; a signal inside throughout gives the start; one just past
#     the band at the end fails, one just inside does not;
#   largest_excursion: the larger of a rise and a dip, in both orders and
#     both signs;
#   out_of_sat and off_intervals (the out-of-saturation and off intervals):
#     edges interpolated, intervals open at either end, |vds| for a device
#     whose vds reads negative, a case just past vdsat;
#   slew_end: the larger slope in the step's direction, in both orders, a
#     spike the other way ignored;
#   fit_tau and last_crossing on an exact exponential and a ringing signal;
#   each proc on empty, short, unequal, non-numeric (nan and inf among
#     them) or backwards vectors, which must fail.

namespace eval anattest {
    variable lib {}
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    # analysis/slew_anatomy.tcl's procs, sourced once into their own
    # interpreter (the script returns before its run when
    # slew_anatomy_procs_only is set).
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set f [file join $::nutcap_root analysis/slew_anatomy.tcl]
            if {![file readable $f]} { error "no file $f" }
            set lib [interp create]
            $lib eval {set ::slew_anatomy_procs_only 1}
            $lib eval [list source $f]
        }
        return [$lib eval $args]
    }
    # 'error' or 'ok: RESULT' for a call.
    proc try {args} {
        if {[catch {call {*}$args} r]} { return error }
        return "ok: $r"
    }
    # 'ok' if every pair got want agrees within tol, else the figures.
    proc near {tol args} {
        set bad {}
        foreach {got want} $args {
            if {![string is double -strict $got] || abs($got - $want) > $tol} { lappend bad "$got against $want" }
        }
        return [expr {[llength $bad] ? [join $bad "; "] : "ok"}]
    }
    proc seq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l [expr {double($i)}] }; return $l }
}

# ---- settle_time ----

test anatomy-settle-last-entry {a signal that enters the band, leaves it and re-enters late: the last entry counts} -body {anattest::local {
    # |v - 10| = 5, 3, 0.5, 0.5, 3, 0.5, 0.2, 0.1 at t = 0..7, band 1: it
    # enters at 1 + (3-1)/(3-0.5) = 1.8, leaves, and re-enters at 4.8.
    set t [anattest::seq 8]
    set v {15 13 10.5 10.5 13 10.5 10.2 10.1}
    anattest::near 1e-9 [anattest::call settle_time $t $v 10 1 0 7] 4.8
}} -result ok

test anatomy-settle-from-below {a signal that approaches from below crosses the band's lower edge; it is found the same way} -body {anattest::local {
    set t [anattest::seq 6]
    set v {5 8 9.5 8.5 9.5 9.9}
    # the last time outside is t = 3 (8.5); 9 is crossed at 3 + 0.5/1 = 3.5
    anattest::near 1e-9 [anattest::call settle_time $t $v 10 1 0 5] 3.5
}} -result ok

test anatomy-settle-window {only the points from t0 to t1 count: a late excursion after t1 and an early one before t0 are ignored} -body {anattest::local {
    set t [anattest::seq 8]
    set v {20 10.2 10.1 13 10.1 10 10 30}
    list [anattest::near 1e-9 [anattest::call settle_time $t $v 10 1 1 6] [expr {3 + 2.0/2.9}]] \
         [anattest::call settle_time $t $v 10 1 4 6]
}} -result {ok 4.0}

test anatomy-settle-inside-throughout {a signal inside the band from t0 on settles at t0} -body {anattest::local {
    anattest::call settle_time {0 1 2 3} {10.5 9.6 10.1 10} 10 1 0 3
}} -result 0

test anatomy-settle-just-past {a last value just past the band has not settled and fails; one just inside has} -body {anattest::local {
    set t {0 1 2 3}
    list [anattest::try settle_time $t {15 10.5 10.5 11.001} 10 1 0 3] \
         [anattest::near 1e-9 [anattest::call settle_time $t {15 10.5 10.5 10.999} 10 1 0 3] [expr {4/4.5}]]
}} -result {error ok}

test anatomy-settle-garbled {empty, short, unequal, non-numeric or backwards vectors, a zero band or a garbled final value fail} -body {anattest::local {
    set out {}
    foreach args {
        {{} {} 10 1 0 1}
        {{0} {10} 10 1 0 1}
        {{0 1 2} {10 10} 10 1 0 2}
        {{0 1 2} {10 x 10} 10 1 0 2}
        {{0 nan 2} {10 10 10} 10 1 0 2}
        {{0 2 1} {10 10 10} 10 1 0 2}
        {{0 1 2} {10 10 10} 10 0 0 2}
        {{0 1 2} {10 10 10} ten 1 0 2}
        {{0 1 2} {10 10 10} 10 1 5 6}
        {{0 1 2} {10 -nan 10} 10 1 0 2}
        {{0 1 2} {10 10 Inf} 10 1 0 2}
    } {
        lappend out [anattest::try settle_time {*}$args]
    }
    set out
}} -result {error error error error error error error error error error error}

# ---- largest_excursion ----

test anatomy-excursion-both-orders {the larger of a rise and a dip is picked, signed, whichever comes first} -body {anattest::local {
    set t [anattest::seq 5]
    list [anattest::call largest_excursion $t {1 4 1 -4.5 1} 1 0 4] \
         [anattest::call largest_excursion $t {1 -4.5 1 4 1} 1 0 4] \
         [anattest::call largest_excursion $t {1 5 1 -2 1} 1 0 4] \
         [anattest::call largest_excursion $t {1 -2 1 5 1} 1 0 4]
}} -result {{-5.5 3.0} {-5.5 1.0} {4 1.0} {4 3.0}}

test anatomy-excursion-garbled {an empty window, unequal vectors or a garbled reference fail} -body {anattest::local {
    list [anattest::try largest_excursion {0 1 2} {1 2 3} 0 5 6] \
         [anattest::try largest_excursion {0 1 2} {1 2} 0 0 2] \
         [anattest::try largest_excursion {0 1 2} {1 2 3} {} 0 2] \
         [anattest::try largest_excursion {} {} 0 0 2]
}} -result {error error error error}

# ---- out_of_sat, off_intervals ----

test anatomy-sat-intervals {out of saturation where |vds| < |vdsat|: edges interpolated, open at either end, a negative vds by its magnitude} -body {anattest::local {
    set t [anattest::seq 9]
    # vdsat 0.2 V; |vds| - |vdsat| = -0.1 0.1 0.1 0.1 -0.2 0.1 0.1 0.05 -0.1:
    # out from 0 (open) to 0.5, from 3 + 1/3 to 4 + 2/3, from 7 + 1/3 to 8 (open)
    set vds   {0.1 0.3 0.3 0.3 0.0 0.3 0.3 0.25 0.1}
    set vdsat {0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2  0.2}
    set a [anattest::call out_of_sat $t $vds $vdsat 0 8]
    set b [anattest::call out_of_sat $t [lmap x $vds {expr {-$x}}] [lmap x $vdsat {expr {-$x}}] 0 8]
    set want [list 0 0.5 [expr {3 + 1/3.}] [expr {4 + 2/3.}] [expr {7 + 1/3.}] 8]
    list [llength $a] [anattest::near 1e-9 {*}[join [lmap g [concat {*}$a] w $want {list $g $w}]]] [expr {$a eq $b}]
}} -result {3 ok 1}

test anatomy-sat-just-past {vds just under vdsat is out of saturation, just over is not} -body {anattest::local {
    set t {0 1 2}
    list [llength [anattest::call out_of_sat $t {0.5 0.1999 0.5} {0.2 0.2 0.2} 0 2]] \
         [llength [anattest::call out_of_sat $t {0.5 0.2001 0.5} {0.2 0.2 0.2} 0 2]]
}} -result {1 0}

test anatomy-off-intervals {off where |id| < 1 % of the resting current, by magnitude; a resting current of 0 fails} -body {anattest::local {
    set t [anattest::seq 6]
    set id {-1e-4 -1e-4 -5e-7 -5e-7 -1e-4 -1e-4}
    set a [anattest::call off_intervals $t $id -1e-4 0.01 0 5]
    lassign [lindex $a 0] s e
    # |id| falls through 1 uA at 1 + (100 - 1)/(100 - 0.5) and rises at 3 + 0.5/99.5
    list [llength $a] [anattest::near 1e-9 $s [expr {1 + 99/99.5}] $e [expr {3 + 0.5/99.5}]] \
         [anattest::try off_intervals $t $id 0 0.01 0 5] \
         [anattest::try off_intervals $t $id abc 0.01 0 5]
}} -result {1 ok error error}

test anatomy-sat-garbled {empty, unequal, non-numeric or backwards vectors fail} -body {anattest::local {
    list [anattest::try out_of_sat {} {} {} 0 1] \
         [anattest::try out_of_sat {0 1 2} {0.1 0.1} {0.2 0.2 0.2} 0 2] \
         [anattest::try out_of_sat {0 1 2} {0.1 oops 0.1} {0.2 0.2 0.2} 0 2] \
         [anattest::try out_of_sat {0 2 1} {0.1 0.1 0.1} {0.2 0.2 0.2} 0 2] \
         [anattest::try off_intervals {0 1 2} {1 {} 1} 1 0.01 0 2]
}} -result {error error error error error}

# ---- slew_end ----

test anatomy-slew-peak-both-orders {the peak slope in the step's direction is the larger one, whether it comes first or second; a larger spike the other way is ignored} -body {anattest::local {
    # t from 0 to 20 by 0.1; v rises by 50 in the first 0.1 (a spike the
    # other way, like the input edge's feedthrough), then falls at slope A to
    # t = 5, at slope B to t = 10, then holds; slopes over a window of 0.2.
    proc wave {a b} {
        set t {}; set v {}
        for {set k 0} {$k <= 200} {incr k} {
            set x [expr {$k*0.1}]
            lappend t $x
            lappend v [expr {$x <= 0.1 ? 500*$x : 50 - $a*(min($x, 5) - 0.1) - $b*max(0, min($x, 10) - 5)}]
        }
        return [list $t $v]
    }
    # A = 2, B = 1: peak -2, slewing from 0.2 (the first window past the
    # spike) to 5.0 (the window across the corner reads -1.5 < 0.8 x 2).
    # A = 1, B = 2: peak -2, from 5.1 (the first window past the corner) to
    # 10.0.
    set out {}
    foreach {a b want} {2 1 {-2 0.2 5.0} 1 2 {-2 5.1 10.0}} {
        lassign [wave $a $b] t v
        lassign [anattest::call slew_end $t $v 0.1 19 0.2 0.1 0.8 -1] pk tpk start end
        lappend out [anattest::near 1e-9 {*}[join [lmap g [list $pk $start $end] w $want {list $g $w}]]]
        lappend out [expr {$tpk >= $start && $tpk < $end}]
    }
    set out
}} -result {ok 1 ok 1}

test anatomy-slew-garbled {a slope that never falls below 80 % of its peak, no slope of the step's sign, or a garbled direction fail} -body {anattest::local {
    set t [anattest::seq 11]
    set ramp [lmap x $t {expr {-$x}}]
    list [anattest::try slew_end $t $ramp 1 9 0.2 0.1 0.8 -1] \
         [anattest::try slew_end $t $ramp 1 9 0.2 0.1 0.8 1] \
         [anattest::try slew_end $t $ramp 1 9 0.2 0.1 0.8 0] \
         [anattest::try slew_end {} {} 1 9 0.2 0.1 0.8 -1]
}} -result {error error error error}

# ---- fit_tau, last_crossing ----

test anatomy-fit-tau-exponential {an exact exponential gives its tau over the span and both halves} -body {anattest::local {
    set t {}; set v {}
    for {set k 0} {$k <= 100} {incr k} { lappend t [expr {$k*0.1}]; lappend v [expr {1.0 + 0.2*exp(-$k*0.1/2.5)}] }
    anattest::near 1e-9 {*}[join [lmap g [anattest::call fit_tau $t $v 1.0 1 6] {list $g 2.5}]]
}} -result ok

test anatomy-fit-tau-crossing {a deviation that changes sign in the span, a rising one or too few points fail} -body {anattest::local {
    set t [anattest::seq 10]
    list [anattest::try fit_tau $t {2 1.5 1.2 0.9 0.95 1.02 1.01 1.005 1.002 1.001} 1 0 9] \
         [anattest::try fit_tau $t {1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2} 1 0 9] \
         [anattest::try fit_tau $t {2 1.5 1.25 1.1 1.05 1.02 1.01 1.005 1.002 1.001} 1 0 3]
}} -result {error error error}

test anatomy-last-crossing {the last crossing of a level is found, interpolated; none gives an empty result} -body {anattest::local {
    set t [anattest::seq 6]
    list [anattest::call last_crossing $t {0 2 0 2 1.5 1.5} 1 0 5] \
         [anattest::call last_crossing $t {2 2 2 2 2 2} 1 0 5]
}} -result {2.5 {}}

namespace delete anattest
