# Tests of the five primitive benches against known answers: the measuring
# lines of benches/tgate.spice, benches/mimcap.spice, benches/caparray.spice,
# benches/diffpair.spice and benches/mirror.spice, unchanged, run on fixture
# cells of ideal elements (tests/known/BENCH.spice, the same names and pins as
# the project's cells) whose every figure is worked out here from the
# fixture's element values:
#   every figure the bench prints reads its known value within 1 %, with the
#   right count of values, and the bench prints no figure without one; the
#   values are unequal wherever a swapped net, terminal, edge, side or level
#   could hide (the tgate's Ron rises level by level to its largest at
#   2.65 V, so a loop one level short is a missing value);
#   a value 1.1 tolerances off fails and 0.9 tolerances off passes, on either
#   side; a fixture capacitor moved 1.1 % fails; a missing figure, a wrong
#   count, a figure with no known answer, a value that is no number ('abc',
#   'nan'), a cell copy not found or left in the deck, and an ngspice error
#   all fail.
# The decks and logs go to build/tests/known/.

namespace eval benchknown {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # benches/BENCH.spice with the deck's own copies of CELLS (the .subckt
    # blocks xschem appends) taken out, each found exactly once, and the
    # fixture tests/known/BENCH.spice in their place; the kit's models
    # (tests/kit.lib tt) come in where a kit device stays in the deck.  EDIT,
    # pairs of from/to applied to the whole deck, serves only the tests of the
    # failures below.  Returns the printed figures: name -> list of values.
    # A cell copy not found or left over, a non-zero exit, an error in the log
    # or a printed value that is no number is an error.
    proc run {bench cells {edit {}}} {
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        set deck [readfile benches/$bench.spice]
        foreach c $cells {
            # Every quantifier lazy: Tcl takes a whole expression's greed from its first one.
            set n [regsub "(?n)^\\.subckt $c \[^\\n\]*?\\n(?:\[^\\n\]*?\\n)*?\\.ends\\n" $deck {} deck]
            if {$n != 1} { error "benches/$bench.spice: expected one .subckt $c, found $n" }
        }
        if {![regexp {(?n)^cells = \[(.*)\]$} [readfile signoff/primitives.toml] -> lib]} { error "signoff/primitives.toml lists no cells" }
        foreach c [regexp -all -inline {[a-z0-9_]+} $lib] {
            if {[regexp "(?n)^\\.subckt $c\\M" $deck]} { error "benches/$bench.spice still holds its own copy of $c" }
        }
        set root $::nutcap_root
        set text "* $bench bench on known-answer cells (tests/bench_known.test)\n"
        if {[regexp {sky130_fd_pr__} $deck]} { append text ".lib $root/tests/kit.lib tt\n" }
        append text [readfile tests/known/$bench.spice] $deck
        foreach {from to} $edit {
            if {[string first $from $text] < 0} { error "benchknown::run: '$from' not in the $bench deck" }
            set text [string map [list $from $to] $text]
        }
        file mkdir build/tests/known
        set path build/tests/known/$bench.spice
        set f [open $path w]; puts -nonewline $f $text; close $f
        set log build/tests/known/$bench.log
        if {[catch {exec ngspice -b $path >& $log} msg]} { error "ngspice -b $path failed ($msg); see $log" }
        set out [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed|[Tt]imestep too small|aborted|no such vector|not available|[Uu]nknown).*$} $out]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        set d {}
        foreach line [split $out \n] {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} { continue }
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "$path: '$name' printed no number: '$value'"
            }
            dict lappend d $name $value
        }
        return $d
    }

    # GOT (name -> values, as run returns) against KNOWN (name -> values):
    # each value within TOL of its known value (a fraction of it), the same
    # count, and no name on one side only.  Returns the mismatches.
    proc compare {got known {tol 0.01}} {
        set bad {}
        dict for {name want} $known {
            if {![dict exists $got $name]} { lappend bad "$name: not printed"; continue }
            set v [dict get $got $name]
            if {[llength $v] != [llength $want]} { lappend bad "$name: [llength $v] values printed, [llength $want] known"; continue }
            foreach x $v k $want {
                if {abs($x - $k) > $tol*abs($k)} { lappend bad "$name = $x, known [format %.6g $k]" }
            }
        }
        foreach name [dict keys $got] {
            if {![dict exists $known $name]} { lappend bad "$name: printed, no known answer" }
        }
        return $bad
    }

    # The lag e = a - b of an RC whose R rises linearly with a while a ramps
    # (k V/s for T s, R from R0 to R1, lag e0 at the start): with beta =
    # (R1 - R0)/T and n = 1/(C beta), C de/dt = C k - e/R integrates to
    # e(T) = e0 (R0/R1)^n + k C/(1 + beta C) (R1 - R0 (R0/R1)^n)
    # (integrating factor (R/R0)^n); beta -> 0 gives k R C (1 - exp(-T/RC)).
    proc lag {e0 k R0 R1 C T} {
        set beta [expr {($R1 - $R0)/$T}]
        set f [expr {pow($R0/$R1, 1.0/($C*$beta))}]
        return [expr {$e0*$f + $k*$C/(1 + $beta*$C)*($R1 - $R0*$f)}]
    }

    # The known answers of each fixture (tests/known/BENCH.spice), by hand.
    proc known {bench} {
        switch $bench {
            tgate {
                # Ron = R0 + s (level - 0.65 V) at the five levels.
                # q = 0.4 pF x 1 fF x (-3.3 V x level/1.65 V)/(0.401 pF), in fC
                # (-1.2968 fC at 0.65 V to -5.2868 fC at 2.65 V).
                set levels {0.65 1.15 1.65 2.15 2.65}
                dict set k ron_s2_ohm [lmap v $levels {expr {2400 + 120*($v - 0.65)}}]
                dict set k ron_min_ohm [lmap v $levels {expr {30000 + 3000*($v - 0.65)}}]
                dict set k qinj_s2_fc [lmap v $levels {expr {0.4e-12*1e-15*(-3.3*$v/1.65)/0.401e-12/1e-15}}]
                # Tracking onto 0.4 pF + 1 fF: the 0.1 ns ramps by lag, then
                # exp(-t/RC) with R at the final level (2640 ohm up, 2400 ohm
                # down); the residual 7.9 ns after the ramp, in % of 2 V
                # (0.0547 % up, 0.0259 % down); the time from the step's
                # start to a lag of 0.2 mV, 0.1 ns + RC ln(e(T)/0.2 mV)
                # (9.799 ns up, 8.916 ns down).  The down step starts from
                # what is left of the up step at 11 ns.
                set C 0.401e-12
                set eu [lag 0 2e10 2400.0 2640.0 $C 0.1e-9]
                set tu [expr {2640*$C}]
                set ed [lag [expr {$eu*exp(-9.9e-9/$tu)}] -2e10 2640.0 2400.0 $C 0.1e-9]
                set td [expr {2400*$C}]
                dict set k track_s2_pct [list [expr {100*$eu*exp(-7.9e-9/$tu)/2}] [expr {-100*$ed*exp(-7.9e-9/$td)/2}]]
                dict set k track_time_s2_ns [list [expr {(0.1e-9 + $tu*log($eu/2e-4))/1e-9}] [expr {(0.1e-9 + $td*log(-$ed/2e-4))/1e-9}]]
            }
            mimcap {
                # The fixture's capacitors themselves, in fF.
                set k {c_50f_ff 47.0 c_100f_ff 97.0 c_400f_ff 403.0
                       ctop_50f_ff 0.31 cbot_50f_ff 0.83 ctop_100f_ff 0.52 cbot_100f_ff 1.37
                       ctop_400f_ff 1.61 cbot_400f_ff 3.90}
            }
            caparray {
                # A figure is every capacitor between the driven net and the
                # nets held (fF): ctop_p = Ctp + Cx1 + Cx2, cbot_in_p = Cbip +
                # Cx3, ... (the fixture's comment); the ratio is Cin/Cfb.
                lassign {560 530 590 540 11 17 23 29 37 43 1.3 2.1 3.4 4.7} cinp cfbp cinn cfbn ctp ctn cbip cbfp cbin cbfn x1 x2 x3 x4
                set k [list cin_p_ff $cinp cfb_p_ff $cfbp ratio_p [expr {$cinp/double($cfbp)}] cx_in_p_ff $x1 cx_fb_p_ff $x2 \
                    ctop_p_ff [expr {$ctp + $x1 + $x2}] cbot_in_p_ff [expr {$cbip + $x3}] cbot_fb_p_ff [expr {$cbfp + $x4}] \
                    cin_n_ff $cinn cfb_n_ff $cfbn ratio_n [expr {$cinn/double($cfbn)}] cx_in_n_ff $x3 cx_fb_n_ff $x4 \
                    ctop_n_ff [expr {$ctn + $x3 + $x4}] cbot_in_n_ff [expr {$cbin + $x1}] cbot_fb_n_ff [expr {$cbfn + $x2}]]
            }
            diffpair {
                # offset vos (mV); gm = It a (mS); gm/Id = 2 a (S/A).
                set k [list offset_mv 1.7 gm_ms [expr {100e-6*5/1e-3}] gmid [expr {2*5}] \
                    offset_n_mv -3.1 gm_n_ms [expr {43.6e-6*6.5/1e-3}] gmid_n [expr {2*6.5}]]
            }
            mirror {
                # Own edge (|Vds| 0.65 V): error e, rout 1/ga; other edge
                # (|Vds| 2.65 V): e + (ga + gb)/(K Iref), rout 1/gb (kohm).
                # The n mirrors' own edge is out at 0.65 V, the p mirrors' at 2.65 V.
                set k {}
                foreach {m kk iref e ra rb own other} {
                    n 3 50e-6 0.008 200e3 800e3 065 265  p 4 25e-6 -0.011 500e3 125e3 265 065
                    n2 2 5.9e-6 0.023 2e6 12.5e6 065 265  p2 2 2.7e-6 -0.0045 16e6 4e6 265 065} {
                    dict set k err_${m}_${own}_pct [expr {100*$e}]
                    dict set k err_${m}_${other}_pct [expr {100*($e + (1/$ra + 1/$rb)/($kk*$iref))}]
                    dict set k rout_${m}_${own}_kohm [expr {$ra/1e3}]
                    dict set k rout_${m}_${other}_kohm [expr {$rb/1e3}]
                }
            }
        }
        return $k
    }
}

test benchknown-tgate {the tgate bench reads the known Ron at each level of both switches, injection, tracking residual and time} -body {benchknown::local {
    benchknown::compare [benchknown::run tgate {tgate_s2 tgate_min}] [benchknown::known tgate]
}} -result {}

test benchknown-mimcap {the mimcap bench reads each cell's known C and each plate's own parasitic} -body {benchknown::local {
    benchknown::compare [benchknown::run mimcap {mimcap_100f mimcap_400f mimcap_50f}] [benchknown::known mimcap]
}} -result {}

test benchknown-caparray {the caparray bench reads the known Cin, Cfb, Cin/Cfb, couplings and parasitics of each side} -body {benchknown::local {
    benchknown::compare [benchknown::run caparray {caparray}] [benchknown::known caparray]
}} -result {}

# The diffpair and mirror decks place their cells in the deck's own lines, so
# xschem appends no copy of them: nothing to take out, and run still fails
# on any copy left in.
test benchknown-diffpair {the diffpair bench reads each pair's known offset (opposite signs), gm and gm/Id} -body {benchknown::local {
    benchknown::compare [benchknown::run diffpair {}] [benchknown::known diffpair]
}} -result {}

test benchknown-mirror {the mirror bench reads each mirror's known ratio error and output resistance at each edge} -body {benchknown::local {
    benchknown::compare [benchknown::run mirror {}] [benchknown::known mirror]
}} -result {}

test benchknown-tolerance {a value 1.1 tolerances off fails and 0.9 tolerances off passes, above and below} -body {benchknown::local {
    lmap f {1.011 0.989 1.009 0.991} {
        llength [benchknown::compare [list x [list 2.0 [expr {-3.0*$f}]]] {x {2.0 -3.0}}]
    }
}} -result {1 1 0 0}

# The mimcap fixture's 50 fF cell moved 1.1 % (47 fF to 47.517 fF) and 0.9 %
# (46.577 fF): only c_50f_ff may move, and only the first fails.
test benchknown-fixture-moved {a fixture capacitor moved just past the tolerance fails, just inside passes} -body {benchknown::local {
    set k [benchknown::known mimcap]
    lmap c {47.517f 46.577f} {
        benchknown::compare [benchknown::run mimcap {mimcap_100f mimcap_400f mimcap_50f} [list "C1 top bot 47f" "C1 top bot $c"]] $k
    }
}} -result {{{c_50f_ff = 4.751700e+01, known 47}} {}}

test benchknown-missing-figure {a figure the bench no longer prints is reported} -body {benchknown::local {
    benchknown::compare [benchknown::run mimcap {mimcap_100f mimcap_400f mimcap_50f} {"print c_50f_ff c_100f_ff" "print c_100f_ff"}] \
        [benchknown::known mimcap]
}} -result {{c_50f_ff: not printed}}

test benchknown-count {a figure printed fewer or more times than known, or with no known answer, is reported} -body {benchknown::local {
    benchknown::compare {ron {1 2 3 4} extra 1} {ron {1 2 3 4 5}}
}} -result {{ron: 4 values printed, 5 known} {extra: printed, no known answer}}

test benchknown-garbled {a printed value that is no number fails} -body {benchknown::local {
    lmap v {abc nan} {
        catch {benchknown::run mimcap {mimcap_100f mimcap_400f mimcap_50f} [list ".endc" "echo ctop_50f_ff = $v\n.endc"]} msg
        regexp -inline {'ctop_50f_ff' printed no number: '\w+'} $msg
    }
}} -result {{{'ctop_50f_ff' printed no number: 'abc'}} {{'ctop_50f_ff' printed no number: 'nan'}}}

test benchknown-cell-copies {a cell copy not in the deck, or left in it, fails} -body {benchknown::local {
    list [catch {benchknown::run tgate {tgate_s2 tgate_min tgate_l515}} m1] $m1 \
         [catch {benchknown::run tgate {tgate_s2}} m2] $m2
}} -result {1 {benches/tgate.spice: expected one .subckt tgate_l515, found 0} 1 {benches/tgate.spice still holds its own copy of tgate_min}}

test benchknown-ngspice-error {a fixture that lacks a cell the deck places fails on ngspice's error} -body {benchknown::local {
    catch {benchknown::run mimcap {mimcap_100f mimcap_400f mimcap_50f} {".subckt mimcap_50f " ".subckt mimcap_nokit "}} msg
    set msg
}} -match glob -result {*ngspice*}
