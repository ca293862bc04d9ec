# Tests of the SHA's sizing procs (analysis/sha.tcl, sourced by
# analysis/sizing.tcl): second simulations of its models and the edge cases
# of its procs.  Against ngspice on the same small circuit:
#   tests/sizing/settle.spice (no models): settle_time and settle_residual
#     (design review R4) against a transconductor of current limit imax in
#     the hold network, a step that slews and one that does not: time to
#     0.05 % within 15 %, residual at one time within 20 %;
#   tests/sizing/opnoise.spice (no models, 125 C): the op-amp noise of proc
#     noise (design review R7) in the hold and the sampling phase, and its
#     kT/Cs, against .noise of a VCCS with an ideal noise resistor at its
#     input, within 10 %;
#   tests/sizing/gmid.spice (the kit's models, ss 125 C, one run): gm/Id of
#     the input device at the width and current sizing.tcl prints, against
#     the analysis's gmid_in, within 30 % and within 10 %.
# Called with values: settle_time and settle_residual where their branches
# meet, sha_pick, sv, t_hold, t_sample, gain_mismatch, switch_limits and
# power's switch part against hand values; the script's rows, and write_md
# on a smaller exploration.  Logs of the ngspice runs go to
# build/tests/sizing/.

namespace eval shadesign {
    variable runs {}
    variable lib {}
    variable table {}
    variable out {}

    # A test body in its own scope (as sizing::local).
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # Run the deck at PATH (named DECK) in ngspice batch mode once and return
    # a dict of every printed 'DECK.NAME = value' line, NAME -> list of
    # values.  KIT 1: the deck loads the kit's models, which must be there.
    # A missing tool, kit or deck, a non-zero exit, an error or a failed meas
    # in the log, or a 'DECK.' line that is not 'DECK.NAME = number' is an
    # error.
    proc spice {deck path kit} {
        variable runs
        if {[dict exists $runs $deck]} { return [dict get $runs $deck] }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {$kit} {
            if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
            set k $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
            if {![file readable $k]} { error "no kit models at $k" }
        }
        if {![file readable $path]} { error "no deck $path" }
        file mkdir build/tests/sizing
        set log build/tests/sizing/$deck.log
        if {[catch {exec ngspice -b $path >& $log} msg]} {
            error "ngspice -b $path failed ($msg); see $log"
        }
        set text [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed!|checkvalid|[Tt]imestep too small|aborted|no such vector|no such variable).*$} $text]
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

    # The one value DECK printed under NAME; an error unless exactly one.
    # settle and opnoise are the decks as written; gmid is run as a copy
    # with sizing.tcl's figures (proc gmid_deck).
    proc sim {deck name} {
        switch -- $deck {
            settle - opnoise { set d [spice $deck tests/sizing/$deck.spice 0] }
            gmid { set d [spice gmid [gmid_deck] 1] }
            default { error "no deck $deck" }
        }
        if {![dict exists $d $name]} { error "tests/sizing/$deck.spice printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != 1} { error "tests/sizing/$deck.spice printed $name [llength $v] times, not once" }
        return $v
    }

    # sizing.tcl, with analysis/sha.tcl and the device data it sources,
    # sourced once into its own interpreter (::sizing_as_library set, as
    # tests/sizing.test), its procs called with values.
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set path [file join $::nutcap_root analysis/sizing.tcl]
            if {![file readable $path]} { error "no file $path" }
            set lib [interp create]
            $lib eval [list set ::sizing_as_library 1]
            $lib eval [list source $path]
        }
        return [$lib eval $args]
    }

    # SCRIPT evaluated in that interpreter with the sha inputs edited: EDITS
    # is a list of {path value} (path a list of keys); the inputs are put
    # back afterwards, on an error too.
    proc with_inputs {edits script} {
        variable lib
        call info exists ::sha
        $lib eval {set ::shad_keep $::sha}
        set rc [catch {
            foreach {path v} $edits { call dict set ::sha {*}$path $v }
            call {*}$script
        } r]
        $lib eval {set ::sha $::shad_keep}
        if {$rc} { error $r }
        return $r
    }

    # 'pass' if SCRIPT (in that interpreter, with EDITS) returns, else
    # 'fail: message'.
    proc outcome {edits script} {
        if {[catch {with_inputs $edits $script} msg]} { return "fail: $msg" }
        return pass
    }

    # sizing.tcl's own run (once): its output and exit code.
    proc run {} {
        variable out
        if {$out eq ""} {
            set rc [catch {exec tclsh [file join $::nutcap_root analysis/sizing.tcl] 2>@1} text]
            set out [list $rc $text]
        }
        return $out
    }

    # The printed table as a dict name -> list of the numbers that lead its
    # value.
    proc table {} {
        variable table
        if {$table eq ""} {
            lassign [run] rc text
            if {$rc} { error "analysis/sizing.tcl failed: $text" }
            set table [dict create]
            foreach line [split $text \n] {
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

    # 'ok' if got/want - 1 lies within +-tol (same sign), else the figures.
    proc ratio {what got want tol} {
        if {$want != 0 && $got/$want > 0 && abs($got/$want - 1) <= $tol} { return ok }
        return "$what: hand $got, against $want, tolerance [expr {100*$tol}] %"
    }

    # The deck tests/sizing/gmid.spice with its w_in and id_in lines set to
    # sizing.tcl's printed input-device width (um) and half its tail
    # current, and its '.lib ../kit.lib ss' given the full path of
    # tests/kit.lib: written to build/tests/sizing/gmid.spice, its path
    # returned.
    proc gmid_deck {} {
        set text [readfile tests/sizing/gmid.spice]
        set kit [file join $::nutcap_root tests/kit.lib]
        if {![file readable $kit]} { error "no file $kit" }
        if {[regexp -all -line {^\.lib \.\./kit\.lib ss$} $text] != 1} { error "tests/sizing/gmid.spice has not one line '.lib ../kit.lib ss'" }
        regsub -line {^\.lib \.\./kit\.lib ss$} $text ".lib $kit ss" text
        set w [lindex [fig sha_w_um 5] 0]
        set id [expr {[fig sha_it_ua]/2.0}]
        foreach {par v} [list w_in $w id_in ${id}u] {
            set re "^\\.param $par = \\S+\$"
            if {[regexp -all -line $re $text] != 1} { error "tests/sizing/gmid.spice has not one line '.param $par = ...'" }
            regsub -line $re $text ".param $par = $v" text
        }
        file mkdir build/tests/sizing
        set path build/tests/sizing/gmid.spice
        set f [open $path w]; puts -nonewline $f $text; close $f
        return $path
    }

    # One stage of settle.spice: {dv sr tau t05 tread res}, SI units (V,
    # V/s, s, s, s, fraction): beta, CL,eff, tau and sr from the elements as
    # the deck printed them, in the forms of sha.tcl's network (no second
    # pole in the deck).
    proc stage {k} {
        foreach q {cin cfb cp cl} { set $q [expr {[sim settle ${k}_${q}_pf]*1e-12}] }
        set gm [expr {[sim settle ${k}_gm_ms]*1e-3}]
        set imax [expr {[sim settle ${k}_imax_ua]*1e-6}]
        set beta [expr {$cfb/($cin + $cfb + $cp)}]
        set cle [expr {$cl + $cfb*(1 - $beta)}]
        return [list [sim settle ${k}_dv_v] [expr {$imax/$cle}] [expr {$cle/($beta*$gm)}] \
                    [expr {[sim settle ${k}_t05_ns]*1e-9}] [expr {[sim settle ${k}_tread_ns]*1e-9}] \
                    [sim settle ${k}_res]]
    }
}

# ---- settling, design review R4 (tests/sizing/settle.spice) ----
# The deck's values: tau = 1.075 ns, sr = 97.67 V/us, sr tau = 0.105 V.
# Hand (settle_time): slew 9.163 ns of slewing + 5.748 ns linear = 14.91 ns;
# lin 7.601 tau = 8.171 ns.  Measured with ngspice 45: hard 14.906 ns,
# slew (tanh) 15.237 ns (+2.2 %: the tanh current falls short of imax near
# the knee, about 0.3 tau later than the hard knee), lin 8.177 ns.  15 %: the soft knee passes,
# and each mistake below fails (test shad-settle-cases-tell): in the slewing
# case tau x 2 gives +38 %, tau / 2 -20 %, sr x 2 -31 %, sr / 2 +60 %, the
# slew part dropped -46 %; in the case that does not slew only tau tells
# (x 2 +100 %, / 2 -50 %): its step lies under sr tau with sr halved, so a
# factor of 2 in sr or the slew part dropped leaves its time as it was.
test shad-settle-slew {settle_time within 15 % of the time to 0.05 % of a tanh-limited stage that slews (dv 9.5 sr tau)} -body {shadesign::local {
    lassign [shadesign::stage slew] dv sr tau t05
    list [expr {$dv > 5*$sr*$tau}] [shadesign::ratio settle_time [shadesign::call settle_time $dv $sr $tau 5e-4] $t05 0.15]
}} -result {1 ok}

test shad-settle-lin {settle_time within 15 % of the time to 0.05 % of a stage that does not slew (dv 0.19 sr tau)} -body {shadesign::local {
    lassign [shadesign::stage lin] dv sr tau t05
    list [expr {$dv < 0.5*$sr*$tau}] [shadesign::ratio settle_time [shadesign::call settle_time $dv $sr $tau 5e-4] $t05 0.15]
}} -result {1 ok}

# The hard limit is the model's own assumption: slewing at exactly imax
# until the error is sr tau, then one pole; its time is exact there but for
# the 10 ps steps of the run (0.07 % of 15 ns; measured 0.03 %).  2 %.
test shad-settle-hard {settle_time within 2 % of the time to 0.05 % of a hard-limited stage, the model's own case} -body {shadesign::local {
    lassign [shadesign::stage hard] dv sr tau t05
    shadesign::ratio settle_time [shadesign::call settle_time $dv $sr $tau 5e-4] $t05 0.02
}} -result ok

test shad-settle-cases-tell {each mistaken settling form fails at 15 % on the cases named} -body {shadesign::local {
    # each form: the time to eps for dv, sr, tau as settle_time would give
    # it with the mistake
    set st {{dv sr tau eps} {
        set vlin [expr {$sr*$tau}]
        if {$dv <= $vlin} { return [expr {$tau*log(1.0/$eps)}] }
        return [expr {($dv - $vlin)/$sr + $tau*log($vlin/($eps*$dv))}]
    }}
    set forms [list tau_x2 [list 1 2.0] tau_half [list 1 0.5] sr_x2 [list 2.0 1] sr_half [list 0.5 1] no_slew none]
    set r {}
    foreach {f k} $forms {
        set caught {}
        foreach c {slew lin hard} {
            lassign [shadesign::stage $c] dv sr tau t05
            if {$k eq "none"} {
                set t [expr {$tau*log(1.0/5e-4)}]
            } else {
                set t [apply $st $dv [expr {$sr*[lindex $k 0]}] [expr {$tau*[lindex $k 1]}] 5e-4]
            }
            if {[shadesign::ratio $f $t $t05 0.15] ne "ok"} { lappend caught $c }
        }
        lappend r $f $caught
    }
    set r
}} -result {tau_x2 {slew lin hard} tau_half {slew lin hard} sr_x2 {slew hard} sr_half {slew hard} no_slew {slew hard}}

# settle_residual at one time: 12 ns after the step in the slewing stages
# (2.8 ns, 2.6 tau, into the linear part by the hand), 4 ns in lin.  Hand:
# hard 0.00750 against ngspice 0.00747; lin 0.02422 against 0.02436.  20 %:
# the residual goes as exp(-dt/tau), so 20 % is a shift of 0.18 tau; tau x 2
# gives 4.5 x at 12 ns (hard), sr / 2 leaves the stage still slewing at
# 12 ns (0.41), the slew part dropped gives 1.4e-5; in lin tau x 2 gives
# 6.4 x.
test shad-residual {settle_residual within 20 % of the residual at 12 ns (hard limit, slewing) and 4 ns (lin)} -body {shadesign::local {
    lmap c {hard lin} {
        lassign [shadesign::stage $c] dv sr tau t05 tread res
        list $c [shadesign::ratio settle_residual [shadesign::call settle_residual $dv $sr $tau $tread] $res 0.20]
    }
}} -result {{hard ok} {lin ok}}

# The same with the tanh limit, the current of a differential pair in weak
# inversion (a pair at gm/Id 10 S/A, in moderate inversion, has a knee
# between the tanh and the hard limit): the soft knee puts the linear part
# about 0.3 tau later, and the residual there exp(0.3) = 1.35 x the hand's:
# ngspice 0.0101 at 12 ns against the hand's 0.0075.  The hand's residual is optimistic by up to that factor for
# a soft-limited input pair.
test shad-residual-tanh {settle_residual within 20 % of the residual at 12 ns of the tanh-limited stage that slews} -body {shadesign::local {
    lassign [shadesign::stage slew] dv sr tau t05 tread res
    shadesign::ratio settle_residual [shadesign::call settle_residual $dv $sr $tau $tread] $res 0.20
}} -result ok

# ---- op-amp noise, design review R7 (tests/sizing/opnoise.spice) ----
# Each stage is one side (the half circuit); the differential output power
# is twice it, the two sides being uncorrelated.  sha.tcl's noise refers the
# hold part to the input by G = 2 and the sampling part by (1 + Cp/Cs), and
# the kT/C part is 2 k T/Cs; the test takes those factors off and compares
# with sqrt(2) x the deck's rms.  Hand, one side: hold
# sqrt(alpha k T/(beta CL,eff)) = 130.25 uV, samp sqrt(alpha k T/Cls) =
# 61.75 uV, ktc sqrt(k T/Cs) = 74.14 uV; measured with ngspice 45: 130.21,
# 61.73, 74.12 uV.  10 %: hold not divided by G^2 is 2 x, kT/Cs for 2 kT/Cs is 0.71 x, beta
# dropped is 0.67 x.
proc shadesign::noise_call {} {
    set s hold
    foreach q {cin cfb cp cl} { set $q [expr {[shadesign::sim opnoise ${s}_${q}_pf]*1e-12}] }
    set gm [expr {[shadesign::sim opnoise ${s}_gm_ms]*1e-3}]
    set alpha [expr {[shadesign::sim opnoise ${s}_rn_ohm]*$gm}]
    set beta [expr {$cfb/($cin + $cfb + $cp)}]
    set clh [expr {$cl + $cfb*(1 - $beta)}]
    # the sampling stage's elements
    foreach q {cin cfb cp cl} { set s_$q [expr {[shadesign::sim opnoise samp_${q}_pf]*1e-12}] }
    set s_gm [expr {[shadesign::sim opnoise samp_gm_ms]*1e-3}]
    set s_alpha [expr {[shadesign::sim opnoise samp_rn_ohm]*$s_gm}]
    set cls [expr {$s_cin + $s_cfb + $s_cp + $s_cl}]
    set cs [expr {[shadesign::sim opnoise ktc_cs_pf]*1e-12}]
    if {abs($s_alpha/$alpha - 1) > 1e-9 || abs($s_cp/$cp - 1) > 1e-9 || abs($cs/($cin + $cfb) - 1) > 1e-9 || $cin != $cfb} {
        error "opnoise.spice's stages do not share C, Cp and alpha"
    }
    # noise's inputs: c = Cin = Cfb (Cs = 2 c), no hold-switch part (r3 = 0)
    set n [dict create c $cin cp $cp cls $cls clh $clh beta $beta alpha $alpha gm $gm]
    return [list [shadesign::call noise $n 125 0.0] [expr {1 + $cp/$cs}]]
}

test shad-noise-hold {noise's hold part x G within 10 % of sqrt(2) x .noise of one side of the hold network} -body {shadesign::local {
    lassign [shadesign::noise_call] nz
    shadesign::ratio noise_hold [expr {[dict get $nz hold]*2.0*1e6}] [expr {sqrt(2.0)*[shadesign::sim opnoise hold_uv]}] 0.10
}} -result ok

test shad-noise-samp {noise's sampling part / (1 + Cp/Cs) within 10 % of sqrt(2) x .noise of one side at unity gain} -body {shadesign::local {
    lassign [shadesign::noise_call] nz k
    shadesign::ratio noise_samp [expr {[dict get $nz samp]/$k*1e6}] [expr {sqrt(2.0)*[shadesign::sim opnoise samp_uv]}] 0.10
}} -result ok

test shad-noise-ktc {noise's kT/C part within 10 % of sqrt(2) x .noise of an RC on Cs} -body {shadesign::local {
    lassign [shadesign::noise_call] nz
    shadesign::ratio noise_ktc [expr {[dict get $nz ktc]*1e6}] [expr {sqrt(2.0)*[shadesign::sim opnoise ktc_uv]}] 0.10
}} -result ok

# ---- gm/Id of the input device (tests/sizing/gmid.spice) ----
test shad-gmid-deck {the gmid run holds sizing.tcl's input device: W as printed, L = l_in, |Id| = I_T/2 within 1 %, |Vds| 1 V within 1 %} -body {shadesign::local {
    list [expr {abs([shadesign::sim gmid w_um] - [lindex [shadesign::fig sha_w_um 5] 0]) < 1e-6}] \
         [expr {abs([shadesign::sim gmid l_um] - [shadesign::call sv opamp l_in]) < 1e-6}] \
         [shadesign::ratio id [shadesign::sim gmid id_ua] [expr {[shadesign::fig sha_it_ua]/2.0}] 0.01] \
         [shadesign::ratio vds [shadesign::sim gmid vds_v] 1.0 0.01]
}} -result {1 1 ok ok}

# The width comes from the Id/W of analysis/devices.tcl at gm/Id = gmid_in
# (its W = 10 um device at ss 125 C): the sized device at that Id/W must
# show the same gm/Id, 10.11 S/A measured against 10.
test shad-gmid-30 {gm/Id of the sized input device at ss 125 C within 30 % of the analysis's gmid_in} -body {shadesign::local {
    shadesign::ratio gmid_in [shadesign::call sv opamp gmid_in] [shadesign::sim gmid gmid] 0.30
}} -result ok

test shad-gmid-10 {gm/Id of the sized input device at ss 125 C within 10 % of the analysis's gmid_in} -body {shadesign::local {
    shadesign::ratio gmid_in [shadesign::call sv opamp gmid_in] [shadesign::sim gmid gmid] 0.10
}} -result ok

# ---- the procs, called with values ----

# At dv = sr tau the slewing branch, (dv - sr tau)/sr + tau ln(sr tau/(eps
# dv)), equals the linear one, tau ln(1/eps): within 1e-9 relative 1e-9
# either side of it.
test shad-settle-branches {settle_time just under and just over dv = sr tau: both branches give tau ln(1/eps) within 1e-9} -body {shadesign::local {
    set sr 1e8; set tau 1e-9; set eps 5e-4
    set want [expr {$tau*log(1.0/$eps)}]
    lmap f {0.999999999 1.0 1.000000001} {
        set t [shadesign::call settle_time [expr {$sr*$tau*$f}] $sr $tau $eps]
        expr {abs($t/$want - 1) <= 1e-9}
    }
}} -result {1 1 1}

# The end of slewing, ts = (dv - sr tau)/sr: on the slewing side the
# residual is (dv - sr t)/dv, on the linear side sr tau/dv exp(-(t - ts)/tau);
# both give sr tau/dv there.  dv = 1 V, sr = 100 V/us, tau = 1 ns: ts =
# 9 ns, residual 0.1.  And the residual at settle_time's time is eps, in
# either branch.
test shad-residual-slew-end {settle_residual either side of the end of slewing gives sr tau/dv within 1e-8; at settle_time it gives eps} -body {shadesign::local {
    set sr 1e8; set tau 1e-9; set dv 1.0
    set ts [expr {($dv - $sr*$tau)/$sr}]
    set r [lmap f {0.999999999 1.000000001} {
        expr {abs([shadesign::call settle_residual $dv $sr $tau [expr {$ts*$f}]]/0.1 - 1) <= 1e-8}
    }]
    foreach dv {1.0 0.05} {
        set t [shadesign::call settle_time $dv $sr $tau 5e-4]
        lappend r [expr {abs([shadesign::call settle_residual $dv $sr $tau $t]/5e-4 - 1) <= 1e-9}]
    }
    set r
}} -result {1 1 1 1}

# A residual reached while the stage still slews: eps dv above sr tau.
# dv = 1 V, sr = 100 V/us, tau = 1 ns, eps = 0.5: the output is half way at
# 0.5 V/(100 V/us) = 5 ns, in the slewing part.  The slewing branch's
# tau ln(sr tau/(eps dv)) turns negative there: 9 ns - 1.61 ns = 7.39 ns.
# (The network's own calls take eps = 5e-4 and 1e-4/kick, far under it.)
test shad-settle-time-in-slew {settle_time for a residual reached while slewing (eps dv > sr tau) is (1 - eps) dv/sr} -body {shadesign::local {
    set t [shadesign::call settle_time 1.0 1e8 1e-9 0.5]
    expr {abs($t/5e-9 - 1) <= 1e-9 ? "ok" : "settle_time [expr {$t*1e9}] ns, not 5 ns"}
}} -result ok

# sha_pick's rows: {gmid_in gmid_src gmid_casc l_out boost c it residual
# t_settle a_db need_db noise power}.
test shad-pick-order {sha_pick keeps the least residual of those that meet the gain share, in either order} -body {shadesign::local {
    set a {10 6 6 0.5 1 0.55e-12 200e-6 0.003 10e-9 70 68 170e-6 2.8e-3}
    set b {12 6 6 0.5 1 0.55e-12 195e-6 0.005 11e-9 71 68 170e-6 2.8e-3}
    list [lindex [shadesign::call sha_pick [list $a $b]] 0] [lindex [shadesign::call sha_pick [list $b $a]] 0]
}} -result {10 10}

test shad-pick-gain {sha_pick skips a row of least residual whose gain misses its share (one of three, in either order)} -body {shadesign::local {
    set low {8 6 6 0.5 0 0.55e-12 210e-6 0.001 9e-9 40 68 170e-6 2.8e-3}
    set a   {10 6 6 0.5 1 0.55e-12 200e-6 0.003 10e-9 70 68 170e-6 2.8e-3}
    set b   {12 6 6 0.5 1 0.55e-12 195e-6 0.005 11e-9 68 68 170e-6 2.8e-3}
    list [lindex [shadesign::call sha_pick [list $low $a $b]] 0] [lindex [shadesign::call sha_pick [list $b $a $low]] 0]
}} -result {10 10}

test shad-pick-none {sha_pick with no row meeting the gain share is an error} -body {shadesign::local {
    set r1 {8 6 6 0.5 0 0.55e-12 210e-6 0.001 9e-9 40 68 170e-6 2.8e-3}
    set r2 {10 6 6 0.5 0 0.55e-12 200e-6 0.003 10e-9 67.9 68 170e-6 2.8e-3}
    list [catch {shadesign::call sha_pick [list $r1 $r2]} msg] $msg
}} -result {1 {no combination of the exploration meets the gain share at the swing edges}}

test shad-sv-missing {sv on a missing input is an error naming it} -body {shadesign::local {
    shadesign::outcome {} {apply {{} { dict unset ::sha cond fs; t_hold }}}
}} -result {fail: input sha/cond/fs is missing}

test shad-sv-garbled {sv on a garbled input is an error naming it and its text} -body {shadesign::local {
    shadesign::outcome {{timing t12} 0.5ns} t_hold
}} -result {fail: input sha/timing/t12 is not a number: '0.5ns'}

# Hand: T/2 = 12.5 ns at 40 MS/s; hold 12.5 - 1.0 - 0.4 - 0.2 - 0.6 = 10.3 ns,
# sample 12.5 - 0.4 - 0.2 - 0.6 = 11.3 ns; and at the inputs as they stand,
# the printed rows against the same sums of the inputs.
test shad-timing {t_hold and t_sample against hand sums of the timing inputs} -body {shadesign::local {
    set e {{cond fs} 40e6 {timing t12} 1.0e-9 {timing t_gap} 0.4e-9 {timing t_skew} 0.2e-9 {timing t_edge} 0.6e-9}
    set h [shadesign::with_inputs $e t_hold]
    set s [shadesign::with_inputs $e t_sample]
    set g {{k} {shadesign::call sv {*}$k}}
    set half [expr {0.5/[apply $g {cond fs}]*1e9}]
    set rest [expr {([apply $g {timing t_gap}] + [apply $g {timing t_skew}] + [apply $g {timing t_edge}])*1e9}]
    list [expr {abs($h - 10.3e-9) < 1e-15}] [expr {abs($s - 11.3e-9) < 1e-15}] \
         [expr {abs([shadesign::fig sha_t_hold_ns] - ($half - $rest - [apply $g {timing t12}]*1e9)) < 0.006}] \
         [expr {abs([shadesign::fig sha_t_sample_ns] - ($half - $rest)) < 0.006}]
}} -result {1 1 1 1}

# Hand, C = 1 pF at 2 fF/um2: 500 um2; sigma_C = 4.7e-3/sqrt(500) =
# 2.1019e-4; sigma_G/G = sigma_C/2 at 2.5 sigma: 2.6274e-4.
test shad-gain-mismatch {gain_mismatch at 1 pF against sw_mm_cmim/sqrt(area)/2 at 2.5 sigma by hand} -body {shadesign::local {
    set e {{mim mm} 4.7e-3 {mim ca} 2.0e-3 {mim nsigma} 2.5}
    shadesign::ratio gain_mismatch [shadesign::with_inputs $e {gain_mismatch 1e-12}] 2.6274e-4 1e-4
}} -result ok

# The inputs of gain_mismatch are the kit's: sw_mm_cmim of models_global.spice
# and the nominal sw_cap_mim_ca of parameters_cap_nom.spice (F/um2).
test shad-mim-kit {sha.tcl's mim mm and ca are the kit's sw_mm_cmim and nominal sw_cap_mim_ca} -body {shadesign::local {
    set k $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    if {![regexp {sw_mm_cmim = ([0-9.eE+-]+)} [shadesign::readfile $k/models_global.spice] -> mm]} { error "no sw_mm_cmim in the kit" }
    if {![regexp {\.param sw_cap_mim_ca = \{([0-9.eE+-]+)\+} [shadesign::readfile $k/parameters_cap_nom.spice] -> ca]} { error "no sw_cap_mim_ca in the kit" }
    list [expr {abs([shadesign::call sv mim mm]/$mm - 1) < 1e-9}] [expr {abs([shadesign::call sv mim ca]*1e-12/$ca - 1) < 1e-9}]
}} -result {1 1}

# Hand, C = 1 pF, tau = 1 ns, sample time 8.5 ns (50 MS/s; gap 0.5, skew
# 0.3, edge 0.7 ns), track_res 1e-4, r_hold_frac 0.2:
# S2 8.5 ns/(2 x 1 pF x ln(1e4)) = 461.44 ohm, S1 half of it 230.72 ohm,
# S3 0.2 x 1 ns/1 pF = 200 ohm.
test shad-switch-limits {switch_limits at 1 pF and 1 ns against hand values} -body {shadesign::local {
    set e {{cond fs} 50e6 {timing t_gap} 0.5e-9 {timing t_skew} 0.3e-9 {timing t_edge} 0.7e-9
           {switch track_res} 1e-4 {switch r_hold_frac} 0.2}
    set l [shadesign::with_inputs $e {switch_limits 1e-12 1e-9}]
    list [shadesign::ratio r_s2 [dict get $l r_s2] 461.44 1e-4] [shadesign::ratio r_s1 [dict get $l r_s1] 230.72 1e-4] \
         [shadesign::ratio r_s3 [dict get $l r_s3] 200.0 1e-6]
}} -result {ok ok ok}

# C V^2 f by hand: 4 gates of 100 fF and 2 of 50 fF, 500 fF, with the
# drivers and wiring (1 + 0.67 + 0.3) at 3.3 V and 50 MS/s: 500 fF x 1.97 x
# 10.89 V2 x 50 MHz = 0.53633 mW.  And at the design: the printed switch
# rows' count x gate C, the same factors, against the printed switch power
# (rounding of 0.1 fF a gate and 1 uW: 0.5 %).
test shad-power-switches {power's switch part against C V^2 f by hand, and at the design from the printed rows} -body {shadesign::local {
    set e {{cond vdd} 3.3 {cond fs} 50e6 {switch k_drv} 0.67 {switch k_wire} 0.3}
    set sw {list {a {count 4 c 100e-15} b {count 2 c 50e-15}}}
    set n {iop 0.0 i_aux 0.0}
    set p [shadesign::with_inputs $e [list power $n $sw]]
    set cg 0.0
    foreach s {s2 s1 s3a s3b cmfb} {
        lassign [shadesign::fig sha_sw_$s 4] count r wn c
        set cg [expr {$cg + $count*$c*1e-15}]
    }
    set g {{k} {shadesign::call sv {*}$k}}
    set hand [expr {$cg*(1 + [apply $g {switch k_drv}] + [apply $g {switch k_wire}])*[apply $g {cond vdd}]**2*[apply $g {cond fs}]*1e3}]
    list [shadesign::ratio p_sw [dict get $p sw] 0.53633e-3 1e-4] \
         [shadesign::ratio p_sw_design [lindex [shadesign::fig sha_power_mw 7] 3] $hand 0.005]
}} -result {ok ok}

# tau of the hold network from the printed parts: CL,eff/(beta Gm)
# (1 + fu/fnd), Gm at ss 125 C (design review R4); rounding of the printed
# figures about 0.2 %, 1 %.
test shad-tau-rows {the printed tau is CL,eff/(beta Gm) (1 + fu/fnd) of the printed parts within 1 %} -body {shadesign::local {
    set gm [expr {[lindex [shadesign::fig sha_gm_ms 3] 1]*1e-3}]
    set hand [expr {[shadesign::fig sha_clh_pf]*1e-12/([shadesign::fig sha_beta]*$gm)*(1 + [shadesign::fig sha_fu_mhz]/[shadesign::fig sha_fnd_mhz])*1e9}]
    shadesign::ratio sha_tau_ns [shadesign::fig sha_tau_ns] $hand 0.01
}} -result ok

# ---- the script ----
# The rows main adds for the SHA (sha_rows, sha_verdicts), each with the
# count of numbers that leads its value.
test shad-script-rows {sizing.tcl exits 0 and prints every sha_ and limit_ row of the SHA} -body {shadesign::local {
    lassign [shadesign::run] rc text
    set want {sha_t_hold_ns 1 sha_t_sample_ns 1 sha_c_pf 1 sha_it_ua 1 sha_iop_ua 1 sha_gm_ms 3
        sha_w_um 5 sha_cp_ff 1 sha_beta 1 sha_clh_pf 1 sha_fu_mhz 1 sha_fnd_mhz 1 sha_pm_deg 1
        sha_sr_v_us 1 sha_tau_ns 1 sha_t_settle_ns 1 sha_t_track_ns 1 sha_v0_short_v 1
        sha_a_edge_db 2 sha_fg_pct 1 sha_mismatch_pct 1 sha_noise_ss_uv 5 sha_noise_ff_uv 5
        sha_sw_s2 4 sha_sw_s1 4 sha_sw_s3a 4 sha_sw_s3b 4 sha_sw_cmfb 4 sha_power_mw 7
        sha_area_um2 6 sha_settle_100_pct 1 sha_unit 3 sha_hold_gain 1 sha_residual_pct 3
        limit_opamp_a_edge_db 1 limit_opamp_pm_deg 1 limit_opamp_t01_ns 1 limit_ron_s2_sha_ohm 1
        limit_ron_s1_ohm 1 limit_ron_s3_ohm 1 limit_t12_ns 2 limit_gap_ns 2
        sha_row_settling 1 sha_row_gain 1 sha_row_gain_mismatch 1 sha_row_noise 1
        sha_row_pedestal 1 sha_row_pedestal_mismatch 1 sha_row_power 1 sha_row_area 1
        sha_row_settling_100 1 sha_row_sfdr 0 sha_row_offset 1}
    set t [shadesign::table]
    set bad {}
    foreach {k n} $want {
        if {![dict exists $t $k]} { lappend bad "$k missing"; continue }
        if {[llength [dict get $t $k]] != $n} { lappend bad "$k: [llength [dict get $t $k]] numbers, not $n" }
    }
    list $rc $bad
}} -result {0 {}}

# --md FILE: the whole exploration (108 combinations) takes about 9 s, as
# long as the rest of the suite (10 s), so the test runs copies in
# build/tests:
# sha.tcl with its explore line cut to the inputs as they stand plus one
# other gm/Id of the input pair and the other boost choice (4
# combinations; any subset that holds the full exploration's pick has the
# same pick), and sizing.tcl sourcing that copy.
test shad-md {sizing.tcl --md FILE (on a 4-combination exploration) exits 0 and writes a file whose first line says it is generated} -body {shadesign::local {
    set sha [shadesign::readfile analysis/sha.tcl]
    set lines [split $sha \n]
    set i [lsearch -regexp $lines {^dict set sha explore }]
    if {$i < 0} { error "analysis/sha.tcl has no line 'dict set sha explore'" }
    set j $i
    while {![info complete [join [lrange $lines $i $j] \n]]} {
        incr j
        if {$j >= [llength $lines]} { error "analysis/sha.tcl: the explore input does not end" }
    }
    set g {{k} {shadesign::call sv opamp $k}}
    set gi [apply $g gmid_in]; set bo [apply $g boost]
    set other [expr {$gi == 12 ? 10 : 12}]
    set ex "dict set sha explore {gmid_in {$gi $other} gmid_src [apply $g gmid_src] gmid_casc [apply $g gmid_casc] l_out [apply $g l_out] boost {$bo [expr {1 - $bo}]}}"
    set sha [join [lreplace $lines $i $j $ex] \n]
    file mkdir build/tests
    set f [open build/tests/shad_sha.tcl w]; puts -nonewline $f $sha; close $f
    set siz [shadesign::readfile analysis/sizing.tcl]
    set from "analysis/sha.tcl "
    if {[string first $from $siz] < 0} { error "analysis/sizing.tcl does not source '$from'" }
    set siz [string map [list $from "build/tests/shad_sha.tcl "] $siz]
    set f [open build/tests/shad_sizing.tcl w]; puts -nonewline $f $siz; close $f
    file delete build/tests/shad_sizing.md
    set rc [catch {exec tclsh build/tests/shad_sizing.tcl --md build/tests/shad_sizing.md 2>@1} out]
    if {$rc} { error "sizing.tcl --md failed: $out" }
    set md [split [shadesign::readfile build/tests/shad_sizing.md] \n]
    set last [lindex [lsearch -all -inline -regexp $md {^\|}] end]
    set pick "| $gi | [apply $g gmid_src] | [apply $g gmid_casc] | [apply $g l_out] | $bo | "
    list $rc [regexp {^<!-- generated by analysis/sizing.tcl .*do not edit -->$} [lindex $md 0]] \
        [expr {[lsearch -exact $md "## Exploration"] >= 0}] [string equal -length [string length $pick] $pick $last]
}} -result {0 1 1 1}

# The caparray's unit (sha_unit): C = 0.55 pF in 4 units of 0.1375 pF; the
# kit's model at nominal, ca (w + dw)^2 with ca 2 fF/um2 and dw 0.15 um,
# gives w = sqrt(68.75) - 0.15 = 8.1416 um.  A side from the area alone
# (8.29 um) or a unit of C/2 (11.57 um) fails.
test shad-unit-side {sha_unit's side against the kit's MIM model by hand} -body {shadesign::local {
    set t [shadesign::table]
    lassign [dict get $t sha_unit] n cu side
    set c [lindex [dict get $t sha_c_pf] 0]
    list [expr {$n == 4}] [shadesign::ratio "unit C" $cu [expr {$c/4.0}] 0.005] \
        [shadesign::ratio "unit side" $side [expr {sqrt($c/4.0*1e3/2.0) - 0.15}] 0.001]
}} -result {1 ok ok}

# S1's pedestal by hand at W = 20 um, C = 0.5 pF: Q = Cox W L Vov with the
# hand model's Cox (2.977 fF/um2) and Vov at 1.65 V (sizing.tcl's bias of
# tgate_s2's n device), half to the top plate, over 2C, times 2.5 sqrt(2)
# 8.2 mV um / sqrt(20 x 0.5) / Vov.  Worked here from the model's own Cox and
# Vov so that a factor of 2 (the half, the two sides, sqrt(2)) fails.
test shad-pedestal-s1 {pedestal_s1 against the hand form at W 20 um, C 0.5 pF} -body {shadesign::local {
    set d [shadesign::call device tgate_s2 n]
    set cox [dict get $d cox]
    set vov [lindex [shadesign::call bias $d 1.65] 0]
    set q [expr {$cox*20e-6*0.5e-6*$vov}]
    set want [expr {0.5*$q*2.5*sqrt(2.0)*8.2e-3/sqrt(10.0)/$vov/(2*0.5e-12)}]
    shadesign::ratio pedestal_s1 [shadesign::call pedestal_s1 20.0 0.5e-12] $want 0.01
}} -result ok

