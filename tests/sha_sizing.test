# Tests of the SHA figures of the hand analysis (analysis/sha.tcl, sourced
# here into its own interpreter) and of the no-dummy case of design review
# R12, each against ngspice at tt 27 C on the same small circuit:
#   tests/sizing/holdgain.spice (no models): hold_gain, "Sample and Hold
#     Amplifiers for Pipelined A/D Converters", section 3.1, Eq. 11 and 12
#     with 1/(A beta), against one side of the SHA with ideal switches and a
#     VCVS op-amp, within 0.5 %, three cases;
#   tests/sizing/slew.spice (the kit's models, one run): slew_rate, Eq. 2,
#     I/C, against the ramp of a pfet_g5v0d10v5 pair's output when the whole
#     tail current flows into 1 pF, within 10 %, at 100 uA and 50 uA;
#   tests/sizing/nodummy.spice (the kit's models, one run): tgate_s2 with its
#     dummies taken out, on 0.4 pF with phi falling in 100 ps, at the five
#     levels 0.65 V to 2.65 V: the charge left on b must exceed the absolute
#     bound limit_qinj_s2_abs printed by analysis/sizing.tcl 10 x at the
#     worst level, and lie within 30 % of the hand's qnodummy_s2_fc, of the
#     same sign, at each level where the hand gives more than 5 fC.
# Logs of the ngspice runs go to build/tests/sizing/.

namespace eval shasizing {
    variable runs {}
    variable lib {}
    variable table {}

    # A test body in its own scope (as sizing::local).
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # Run tests/sizing/DECK.spice in ngspice batch mode once and return a dict
    # of every printed 'DECK.NAME = value' line, NAME -> list of values.  KIT 1:
    # the deck loads the kit's models, which must be there.  A missing tool,
    # kit or deck, a non-zero exit, an error or a failed meas in the log, or a
    # 'DECK.' line that is not 'DECK.NAME = number' is an error.
    proc spice {deck kit} {
        variable runs
        if {[dict exists $runs $deck]} { return [dict get $runs $deck] }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {$kit} {
            if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
            set k $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
            if {![file readable $k]} { error "no kit models at $k" }
        }
        set path tests/sizing/$deck.spice
        if {![file readable $path]} { error "no deck $path" }
        file mkdir build/tests/sizing
        set log build/tests/sizing/$deck.log
        if {[catch {exec ngspice -b $path >& $log} msg]} {
            error "ngspice -b $path failed ($msg); see $log"
        }
        set text [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed!|checkvalid|[Tt]imestep too small|aborted|no such vector).*$} $text]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        set d {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {![string match "$deck.*" $line]} { continue }
            if {![regexp "^$deck\\.(\\w+) = (\\S+)\$" $line -> name value] || ![string is double -strict $value]} {
                error "$path: unparsed line '$line'"
            }
            dict lappend d $name $value
        }
        dict set runs $deck $d
        return $d
    }

    # The N values DECK printed under NAME; an error unless exactly N.
    proc sim {deck name {n 1}} {
        set d [spice $deck [expr {$deck ne "holdgain"}]]
        if {![dict exists $d $name]} { error "tests/sizing/$deck.spice printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != $n} { error "tests/sizing/$deck.spice printed $name [llength $v] times, not $n" }
        return $v
    }

    # analysis/sha.tcl's procs, sourced once into their own interpreter,
    # called with values.
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set path [file join $::nutcap_root analysis/sha.tcl]
            if {![file readable $path]} { error "no file $path" }
            set lib [interp create]
            $lib eval [list source $path]
        }
        return [$lib eval $args]
    }

    # The figure NAME printed by analysis/sizing.tcl (run once, exit 0), as
    # a list of N numbers.
    proc fig {name {n 1}} {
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
        if {![dict exists $table $name]} { error "sizing.tcl printed no '$name'" }
        set v [dict get $table $name]
        if {[llength $v] != $n} { error "sizing.tcl printed [llength $v] numbers for $name, not $n" }
        return $v
    }

    # 'ok' if got/want - 1 lies within +-tol (same sign), else the figures.
    proc ratio {what got want tol} {
        if {$want != 0 && $got/$want > 0 && abs($got/$want - 1) <= $tol} { return ok }
        return "$what: hand $got, ngspice $want, tolerance [expr {100*$tol}] %"
    }

    # The deck's three hold-gain cases: name -> {cin cfb cp a gain}, C in F.
    proc holdcases {} {
        set r {}
        foreach c {equal unequal cp} {
            dict set r $c [list [expr {[sim holdgain ${c}_cin_pf]*1e-12}] [expr {[sim holdgain ${c}_cfb_pf]*1e-12}] \
                                [expr {[sim holdgain ${c}_cp_pf]*1e-12}] [sim holdgain ${c}_a] [sim holdgain ${c}_gain]]
        }
        return $r
    }

    # A device line of a netlist or deck (continuation lines joined, spaces
    # squeezed), from 'DEV ' up to its end.
    proc devline {text dev} {
        set text [string map [list "\n+" " "] $text]
        if {![regexp -line "^$dev \[^\n\]*" $text line]} { error "no device $dev" }
        return [regsub -all {\s+} [string trim $line] " "]
    }
}

# ---- hold gain, Eq. 11, 12 (tests/sizing/holdgain.spice) ----
# The deck prints each stage's Cin, Cfb, Cp and A as it ran them; the hand is
# called with those.  ngspice's G is exact to the printed 6 digits (the
# equal case: 1.98545 against 1.985440).
test sha-holdgain-ngspice {hold_gain within 0.5 % of the end-of-hold Vout/Vin of one SHA side, three cases} -body {shasizing::local {
    set r {}
    dict for {c v} [shasizing::holdcases] {
        lassign $v cin cfb cp a g
        lappend r "$c [shasizing::ratio hold_gain [shasizing::call hold_gain $cin $cfb $cp $a] $g 0.005]"
    }
    set r
}} -result {{equal ok} {unequal ok} {cp ok}}

# Which case catches which mistake, each mistaken form against the measured
# G at 0.5 % (the patches tests/mutants/sha_hold_gain_no_ab.patch and
# sha_hold_gain_no_cp.patch plant the first two in sha.tcl):
#   no 1/(A beta): 2.0 against 1.98545 (equal, 0.73 % off), 1.5 against
#     1.49172 (unequal, 0.56 %), 2.0 against 1.92308 (cp, 4.0 %);
#   Cp dropped from beta: equal 1.98675 (0.07 %, passes), unequal 1.49254
#     (0.06 %, passes), cp 1.96078 against 1.92308 (1.96 %): only the cp case,
#     where Cp = 1 pF and A = 100 make it 4 x the tolerance;
#   Cin and Cfb swapped: equal and cp pass (Cin = Cfb), unequal 2.967
#     against 1.49172;
#   ratio inverted, (1 + Cfb/Cin): equal and cp pass, unequal 2.983.
# The test computes each form with the deck's values and lists the cases
# outside 0.5 %; a deck edited so that a case no longer tells (a larger A, a
# smaller Cp, equal capacitors) changes the list.
test sha-holdgain-cases-tell {each mistaken hold-gain form fails at 0.5 % on the cases named} -body {shasizing::local {
    set forms {
        no_ab    {{cin cfb cp a} {expr {1.0 + $cin/$cfb}}}
        no_cp    {{cin cfb cp a} {expr {(1.0 + $cin/$cfb)/(1.0 + 1.0/($a*$cfb/($cin + $cfb)))}}}
        swapped  {{cin cfb cp a} {expr {(1.0 + $cfb/$cin)/(1.0 + 1.0/($a*$cin/($cin + $cfb + $cp)))}}}
        inverted {{cin cfb cp a} {expr {(1.0 + $cfb/$cin)/(1.0 + 1.0/($a*$cfb/($cin + $cfb + $cp)))}}}
    }
    set cases [shasizing::holdcases]
    set r {}
    dict for {f lambda} $forms {
        set caught {}
        dict for {c v} $cases {
            lassign $v cin cfb cp a g
            if {[shasizing::ratio $f [apply $lambda $cin $cfb $cp $a] $g 0.005] ne "ok"} { lappend caught $c }
        }
        lappend r $f $caught
    }
    set r
}} -result {no_ab {equal unequal cp} no_cp cp swapped unequal inverted unequal}

# ---- slew, Eq. 2 (tests/sizing/slew.spice) ----
# The measured slope lies a few % under I/C: the tail current also charges
# the devices' own capacitance on the output and on the tail node, which
# follows the output (97.2 V/us for 100 V/us, 48.5 V/us for 50 V/us).  10 %:
# I/(2C) fails at either current, and a slew rate blind to I fails at one.
test sha-slew-ngspice {slew_rate I/C within 10 % of the ramp of a pfet pair's output into 1 pF, at 100 uA and 50 uA} -body {shasizing::local {
    set r {}
    foreach k {1 2} {
        set i [expr {[shasizing::sim slew i${k}_ua]*1e-6}]
        set c [expr {[shasizing::sim slew c${k}_pf]*1e-12}]
        set sr [shasizing::sim slew sr${k}_v_us]
        set hand [expr {[shasizing::call slew_rate $i $c]*1e-6}]
        lappend r "[expr {round($i*1e6)}] uA [shasizing::ratio slew_rate $hand $sr 0.10]"
    }
    set r
}} -result {{100 uA ok} {50 uA ok}}

test sha-slew-under {the measured slope lies under I/C (the devices' capacitance adds to C, never takes from it)} -body {shasizing::local {
    lmap k {1 2} {
        set sr [shasizing::sim slew sr${k}_v_us]
        expr {$sr > 0 && $sr < [shasizing::sim slew i${k}_ua]/[shasizing::sim slew c${k}_pf]}
    }
}} -result {1 1}

# ---- tgate_s2 without its dummies (tests/sizing/nodummy.spice) ----
test sha-nodummy-devices {the deck's tgate is netlist/tgate_s2.spice's XM1 and XM2, and its XM3 and XM4 are the dummies} -body {shasizing::local {
    set cell [shasizing::readfile netlist/tgate_s2.spice]
    set deck [shasizing::readfile tests/sizing/nodummy.spice]
    if {![regexp {\.subckt tgate_s2_nodummy [^\n]*\n(.*?)\n\.ends} $deck -> body]} { error "no subckt tgate_s2_nodummy in the deck" }
    set devs [lsort [regexp -all -inline -line {^[Xx]\w+} $body]]
    list $devs \
        [expr {[shasizing::devline $deck XM1] eq [shasizing::devline $cell XM1]}] \
        [expr {[shasizing::devline $deck XM2] eq [shasizing::devline $cell XM2]}] \
        [string match "XM3 b phib b vss *" [shasizing::devline $cell XM3]] \
        [string match "XM4 b phi b vdd *" [shasizing::devline $cell XM4]]
}} -result {{XM1 XM2} 1 1 1 1}

# Design review R12: the bound must be failed clearly without dummies.
test sha-nodummy-bound {without dummies the charge on b exceeds limit_qinj_s2_abs 10 x at the worst level} -body {shasizing::local {
    set lim [shasizing::fig limit_qinj_s2_abs]
    set worst [tcl::mathfunc::max {*}[lmap q [shasizing::sim nodummy qinj_s2_fc 5] {expr {abs($q)}}]]
    expr {$lim > 0 && $worst >= 10*$lim ? "ok" : "worst |q| $worst fC against 10 x $lim fC"}
}} -result ok

# The printed separation (116 by hand) against the measured worst over the
# printed bound, within 30 %.
test sha-nodummy-separation {sizing.tcl's sep_nodummy_over_bound within 30 % of ngspice's worst no-dummy charge over the bound} -body {shasizing::local {
    set lim [shasizing::fig limit_qinj_s2_abs]
    set worst [tcl::mathfunc::max {*}[lmap q [shasizing::sim nodummy qinj_s2_fc 5] {expr {abs($q)}}]]
    shasizing::ratio sep_nodummy_over_bound [shasizing::fig sep_nodummy_over_bound] [expr {$worst/$lim}] 0.30
}} -result ok

# The hand's qnodummy_s2_fc is Eq. 5 of each device plus the feedthrough of
# both overlaps (Eq. 6, 7), against the tgate with no dummies, at each level
# where the hand gives more than 5 fC: 30 %, the band of the one-device Eq. 5
# test (a factor of 2 or a swapped sign fails), hand over ngspice.
test sha-nodummy-hand {hand qnodummy_s2_fc within 30 % of ngspice, same sign, where the hand gives more than 5 fC} -body {shasizing::local {
    set r {}
    foreach v {0.65 1.15 1.65 2.15 2.65} h [shasizing::fig qnodummy_s2_fc 5] s [shasizing::sim nodummy qinj_s2_fc 5] {
        if {abs($h) > 5.0} { lappend r "$v [shasizing::ratio qnodummy_s2 $h $s 0.30]" }
    }
    set r
}} -result {{1.65 ok} {2.15 ok} {2.65 ok}}
