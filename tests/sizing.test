# Tests of the hand analysis, analysis/sizing.tcl.  It runs, prints every
# limit the rows of signoff/primitives.toml take, and those rows carry exactly
# the printed limits; garbled, missing and reversed inputs fail or give the
# same figures.  Every figure it prints is held against a hand value written
# here or against ngspice at tt 27 C on the same small circuit, tight enough
# that a factor of 2 or a swapped sign fails:
#   tests/sizing/ktc.spice (no models): kT/C from .noise of an ideal RC, 1 %;
#   tests/sizing/switch.spice (the kit's models, the cells' netlists, one run):
#     Ron of tgate_s2 and tgate_min within 10 % at each level, the threshold
#     of each switch device within 15 mV, f3dB from an AC run (20 % tgate_s2,
#     10 % tgate_min), Eq. 5 on one device without dummies within 30 % and of
#     the same sign, the feedthrough of one device kept off within 15 %;
#   the kit's own card: k' = u0 Cox and the bin of each printed model;
#   the kit's MIM parameters, the rule values and Magic's extraction table:
#     the mimcap figures and limits;
#   hand sums: the no-dummy charge, the separation ratios, the tracking
#     residual exp(-t/tau) from the printed Ron and t_track, the limits.
# The checks and picks of sizing.tcl (check_max, check_range,
# check_separation, in_bin, worst_ron, strongest_eq5, nodummy_max) are called
# with values just inside and just outside each limit and in both orders; and
# sizing.tcl must exit non-zero, after its table, on a figure outside a limit
# it prints.  Logs of the ngspice runs go to build/tests/sizing/.

# Run sizing.tcl (or an edited copy) and return {exit-code output}.
proc sizing_run {{edit {}}} {
    set src [file join $::nutcap_root analysis/sizing.tcl]
    if {$edit ne ""} {
        set f [open $src]; set text [read $f]; close $f
        foreach {from to} $edit {
            if {[string first $from $text] < 0} { error "sizing_run: '$from' not in sizing.tcl" }
            set text [string map [list $from $to] $text]
        }
        file mkdir [file join $::nutcap_root build/tests]
        set src [file join $::nutcap_root build/tests/sizing_edit.tcl]
        set f [open $src w]; puts -nonewline $f $text; close $f
    }
    set rc [catch {exec tclsh $src 2>@1} out]
    return [list $rc $out]
}

# The printed table as a dict name -> list of numbers.
proc sizing_table {out} {
    set t {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+= (.*)$} $line -> name rest]} {
            set nums {}
            foreach w [regexp -all -inline {\S+} $rest] { if {[string is double -strict $w]} { lappend nums $w } else break }
            dict set t $name $nums
        }
    }
    return $t
}

# The [[spec]] rows of a config as a dict name -> {min x max y}.
proc spec_rows {path} {
    set f [open $path]; set text [read $f]; close $f
    set rows {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        regexp -line {^name = "([^"]+)"} $block -> name
        set r {}
        foreach k {min max} {
            if {[regexp -line "^$k = (\\S+)" $block -> v]} { dict set r $k $v }
        }
        dict set rows $name $r
    }
    return $rows
}

namespace eval sizing {
    variable runs {}
    variable lib {}

    # A test body in its own scope (its variables stay out of the suite's
    # globals, which every tests/*.test shares).
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # The printed figure NAME of sizing.tcl's own run (a list of numbers);
    # an error if it is missing or has not N numbers.
    proc fig {name {n 1}} {
        set t [sizing_table [lindex $::sizing_out 1]]
        if {![dict exists $t $name]} { error "sizing.tcl printed no '$name'" }
        set v [dict get $t $name]
        if {[llength $v] != $n} { error "sizing.tcl printed [llength $v] numbers for $name, not $n" }
        return $v
    }

    # Run tests/sizing/DECK.spice in ngspice batch mode once and return a dict
    # of every printed 'DECK.NAME = value' line, NAME -> list of values.  A
    # missing tool, kit or deck, a non-zero exit, an error or failed meas in
    # the log, or a value that is no number is an error.
    proc spice {deck} {
        variable runs
        if {[dict exists $runs $deck]} { return [dict get $runs $deck] }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
        if {![file readable $kit]} { error "no kit models at $kit" }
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
            if {![regexp "^$deck\\.(\\w+) = (.*)\$" [string trim $line] -> name value]} { continue }
            if {![string is double -strict $value]} { error "$path: '$name' printed no number: '$value'" }
            dict lappend d $name $value
        }
        dict set runs $deck $d
        return $d
    }

    # The N values DECK printed under NAME; an error unless exactly N.
    proc sim {deck name {n 1}} {
        set d [spice $deck]
        if {![dict exists $d $name]} { error "tests/sizing/$deck.spice printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != $n} { error "tests/sizing/$deck.spice printed $name [llength $v] times, not $n" }
        return $v
    }

    # 'ok' if got/want - 1 lies within +-tol (same sign), else the figures.
    proc ratio {what got want tol} {
        if {$want != 0 && $got/$want > 0 && abs($got/$want - 1) <= $tol} { return ok }
        return "$what: sizing.tcl $got, against $want, tolerance [expr {100*$tol}] %"
    }
    # 'ok' if |got - want| <= tol.
    proc near {what got want tol} {
        if {abs($got - $want) <= $tol} { return ok }
        return "$what: sizing.tcl $got, against $want, tolerance $tol"
    }

    # sizing.tcl's procs, sourced once into their own interpreter (its
    # globals stay out of the test suite's), called with values.
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set lib [interp create]
            $lib eval [list set ::sizing_as_library 1]
            $lib eval [list source [file join $::nutcap_root analysis/sizing.tcl]]
        }
        return [$lib eval $args]
    }
    # 'pass' if the call returns, else 'fail: message'.
    proc outcome {args} {
        if {[catch {call {*}$args} msg]} { return "fail: $msg" }
        return pass
    }

    # W, L and m of device XM<k> of a netlist or deck text (continuation
    # lines joined).
    proc wlm {text dev} {
        set text [string map [list "\n+" " "] $text]
        if {![regexp -line "^$dev \[^\n\]*" $text line]} { error "no device $dev" }
        foreach k {W L m} {
            if {![regexp "\\m$k=(\\S+)" $line -> v($k)]} { error "device $dev has no $k=" }
        }
        return [list $v(W) $v(L) $v(m)]
    }

    # The parameters of one .model card of the kit's models_fet.spice, as a
    # dict name -> number (an expression's leading number: the cards add
    # sw_activecd, sw_polycd, 0 at tt, and divide by sw_func_tox_hv_ratio, 1
    # at tt).
    proc card {model} {
        variable cards
        if {![info exists cards]} {
            set cards [readfile $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice]
        }
        set i [string first ".model $model " $cards]
        if {$i < 0} { error "no .model $model in the kit's models_fet.spice" }
        set j [string first "\n.model " $cards [expr {$i + 1}]]
        set block [string range $cards $i [expr {$j < 0 ? "end" : $j}]]
        set d {}
        foreach {- name v} [regexp -all -inline {(\w+) = \{?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $block] {
            dict set d $name $v
        }
        return $d
    }
}

set sizing_out [sizing_run]

test sizing-runs {sizing.tcl exits 0 and prints every limit} -body {
    lassign $sizing_out rc out
    set t [sizing_table $out]
    list $rc [lmap k {limit_ron_s2_max limit_qinj_s2_abs limit_ron_min_max limit_track_s2
                      limit_c_50f_ff limit_cbot_50f_ff limit_ctop_50f_ff
                      limit_c_100f_ff limit_cbot_100f_ff limit_ctop_100f_ff
                      limit_c_400f_ff limit_cbot_400f_ff limit_ctop_400f_ff} {
        expr {[dict exists $t $k] && [llength [dict get $t $k]] > 0}
    }]
} -result {0 {1 1 1 1 1 1 1 1 1 1 1 1 1}}

test sizing-rows-take-limits {each row of primitives.toml carries the limit sizing.tcl prints} -body {
    set t [sizing_table [lindex $sizing_out 1]]
    set rows [spec_rows signoff/primitives.toml]
    set q [lindex [dict get $t limit_qinj_s2_abs] 0]
    set tr [lindex [dict get $t limit_track_s2] 0]
    set want [dict create \
        tgate_s2_ron   [list max [lindex [dict get $t limit_ron_s2_max] 0]] \
        tgate_min_ron  [list max [lindex [dict get $t limit_ron_min_max] 0]] \
        tgate_s2_qinj  [list min -$q max $q] \
        tgate_s2_track [list min -$tr max $tr] \
        tgate_s2_track_time [list max [lindex [dict get $t t_track_ns] 0]]]
    foreach c {50f 100f 400f} {
        foreach part {c cbot ctop} {
            lassign [dict get $t limit_${part}_${c}_ff] lo hi
            dict set want mimcap_${c}_$part [list min $lo max $hi]
        }
    }
    set bad {}
    dict for {row w} $want {
        if {![dict exists $rows $row]} { lappend bad "$row: no such row"; continue }
        dict for {k v} $w {
            set got [expr {[dict exists $rows $row $k] ? [dict get $rows $row $k] : "none"}]
            if {$got eq "none" || abs($got - $v) > 1e-9 * max(1.0, abs($v))} { lappend bad "$row $k: row $got, analysis $v" }
        }
    }
    set bad
} -result {}

test sizing-garbled {a garbled input fails with its name} -body {
    sizing_run {"vdd 3.3 vin_lo" "vdd 3.3V vin_lo"}
} -match glob -result {1 *input cond/vdd is not a number: '3.3V'*}

test sizing-missing {a missing input fails with its name} -body {
    sizing_run {"fs 50e6 t_gaps 2e-9 c_hold 0.4e-12" "fs 50e6 t_gaps 2e-9"}
} -match glob -result {1 *input cond/c_hold is missing*}

set sizing_reversed [sizing_run {"vin_lo 0.65 vin_hi 2.65" "vin_lo 2.65 vin_hi 0.65"}]
test sizing-reversed-range {the input range given high to low gives the same worst figures and limits} -body {
    set t0 [sizing_table [lindex $sizing_out 1]]
    lassign $sizing_reversed rc out
    set t1 [sizing_table $out]
    list $rc [lmap k {f3db_s2_mhz f3db_min_mhz track_s2_pct limit_ron_s2_max limit_qinj_s2_abs sep_eq5_over_bound sep_nodummy_over_bound} {
        expr {[dict get $t0 $k] eq [dict get $t1 $k]}
    }]
} -result {0 {1 1 1 1 1 1 1}}
test sizing-reversed-ron {the reversed range gives the same Ron values in the other order} -body {
    set t0 [sizing_table [lindex $sizing_out 1]]
    set t1 [sizing_table [lindex $sizing_reversed 1]]
    list [expr {[lreverse [dict get $t1 ron_s2_ohm]] eq [dict get $t0 ron_s2_ohm]}] \
         [expr {[dict get $t1 ron_s2_ohm] ne [dict get $t0 ron_s2_ohm]}]
} -result {1 1}

# The separation check: the injection bound must lie 10 x under the
# strongest single-device half charge (Eq. 5).  The pedestal input is set so
# that the separation is 9.9 (must fail) and 10.1 (must pass).
proc sep_case {sep} {
    set t [sizing_table [lindex $::sizing_out 1]]
    set qn [tcl::mathfunc::max {*}[lmap x [dict get $t qhalf_n_s2_fc] {expr {abs($x)}}]]
    set qp [tcl::mathfunc::max {*}[lmap x [dict get $t qhalf_p_s2_fc] {expr {abs($x)}}]]
    set strongest [expr {min($qn, $qp)*1e-15}]
    set ped [format %.6e [expr {$strongest/(0.5*0.4e-12*$sep)}]]
    return [sizing_run [list "c_min 0.1e-12 pedestal 1e-3" "c_min 0.1e-12 pedestal $ped"]]
}
test sizing-separation-fails {a bound 9.9 x under Eq. 5 fails} -body {
    sep_case 9.9
} -match glob -result {1 *does not separate*}
test sizing-separation-passes {a bound 10.1 x under Eq. 5 passes} -body {
    lindex [sep_case 10.1] 0
} -result 0

# ---- sizing.tcl exits non-zero on a printed figure outside a printed limit ----
# Track time 0.5 ns (t_gaps 9.5 ns): the Ron limit falls to 67 ohm and the
# residual rises to 17 %; min_res 1e-40: tgate_min's limit falls to 2.2 kohm;
# c_lo_margin -0.2: the C row's low limit rises above the model's C at cap
# low and nom, not at cap high.  Each must be reported, after the whole table.
test sizing-exits-on-limit {a figure outside its printed limit: exit 1, the table, then a message for each} -body {sizing::local {
    lassign [sizing_run {"t_gaps 2e-9" "t_gaps 9.5e-9" "min_res 1e-2" "min_res 1e-40"
                         "c_lo_margin 0.01" "c_lo_margin -0.2"}] rc out
    list $rc [dict exists [sizing_table $out] limit_ctop_400f_ff] \
        [regexp {tgate_s2 hand worst Ron = \S+ ohm is above its limit 67 ohm} $out] \
        [regexp {tgate_s2 tracking residual = \S+ % is above its limit 0.01 %} $out] \
        [regexp {tgate_min hand worst Ron = \S+ ohm is above its limit 2171 ohm} $out] \
        [regexp {mimcap_100f model C at cap low = \S+ fF is outside its limits} $out] \
        [regexp {mimcap_400f model C at cap nom = \S+ fF is outside its limits} $out] \
        [regexp {mimcap_400f model C at cap high} $out]
}} -result {1 1 1 1 1 1 1 0}

# ---- the checks and picks of sizing.tcl, called with values ----

test sizing-check-max {check_max: a figure on its limit passes, just above fails (each printed limit)} -body {sizing::local {
    lmap {v lim} {1085 1085 1085.01 1085 43429 43429 43429.01 43429 0.01 0.01 0.0100001 0.01} {
        lindex [sizing::outcome check_max x $v $lim ohm] 0
    }
}} -result {pass fail: pass fail: pass fail:}

test sizing-check-range {check_range: on each limit passes, just outside fails} -body {sizing::local {
    lmap v {85.2 119.8 99.4 85.19 119.81} { lindex [sizing::outcome check_range c $v 85.2 119.8 fF] 0 }
}} -result {pass pass pass fail: fail:}

test sizing-check-separation {check_separation: 10 x passes; 9.99 x fails on either the Eq. 5 device or the no-dummy tgate} -body {sizing::local {
    list [sizing::outcome check_separation 2.0 2.0 0.2] \
         [sizing::outcome check_separation 10.0 23.0 0.2] \
         [string match "fail:*Eq. 5*" [sizing::outcome check_separation 1.998 23.0 0.2]] \
         [string match "fail:*no-dummy*" [sizing::outcome check_separation 9.0 1.998 0.2]]
}} -result {pass pass 1 1}

test sizing-in-bin {in_bin: lower bounds inclusive, upper bounds exclusive, in W and in L} -body {sizing::local {
    # nhv_model.42's bin: L 0.5 um to 0.6 um, W 1 um to 3 um
    set b {5e-7 6e-7 1e-6 3e-6}
    lmap {w l} {2.5 0.5  1.0 0.5  0.995 0.5  2.995 0.5  3.0 0.5  2.5 0.595  2.5 0.6  2.5 0.495  0.42 0.5} {
        if {$w == 0.42} { sizing::call in_bin $w $l 5e-7 6e-7 4.2e-7 7.5e-7 } else { sizing::call in_bin $w $l {*}$b }
    }
}} -result {1 1 0 1 0 1 0 0 1}

test sizing-picks {worst_ron, strongest_eq5 and nodummy_max pick the right value in either order} -body {sizing::local {
    list [sizing::call worst_ron {285 716 490}] [sizing::call worst_ron {716 285 490}] \
         [sizing::call worst_ron {490 285 716}] \
         [sizing::call strongest_eq5 {-1.0 -3.0} {2.0 5.0}] \
         [sizing::call strongest_eq5 {-5.0 -2.0} {1.0 3.0}] \
         [sizing::call strongest_eq5 {-3.0 -1.0} {5.0 2.0}] \
         [sizing::call nodummy_max {-4.0 2.0 3.0}] [sizing::call nodummy_max {3.0 2.0 -4.0}] \
         [sizing::call nodummy_max {4.0 -5.0}]
}} -result {716 716 716 3.0 3.0 3.0 4.0 4.0 5.0}

test sizing-formulas {f3db, track_residual and ktc against hand values} -body {sizing::local {
    list [sizing::near f3db [expr {[sizing::call f3db 1000.0 1e-12]*1e-6}] 159.155 0.001] \
         [sizing::near track [sizing::call track_residual 1e-9 1e-9] 0.367879 1e-6] \
         [sizing::near track [sizing::call track_residual 2e-9 1e-9] 0.135335 1e-6] \
         [sizing::near ktc [expr {[sizing::call ktc 1e-12]*1e6}] 64.358 0.001]
}} -result {ok ok ok ok}

# ---- the figures against the kit, the netlists and hand values ----

test sizing-sizes {sizing.tcl's switch sizes and the deck's single devices are the netlists' devices} -body {sizing::local {
    set r {}
    foreach cell {tgate_s2 tgate_min} {
        set text [sizing::readfile netlist/$cell.spice]
        foreach {dev t} {XM1 n XM2 p} {
            lassign [sizing::wlm $text $dev] w l m
            lappend r [expr {$w == [sizing::call num size $cell w$t] && $l == [sizing::call num size $cell l]
                             && $m == [sizing::call num size $cell nf]}]
        }
    }
    set deck [sizing::readfile tests/sizing/switch.spice]
    set net [sizing::readfile netlist/tgate_s2.spice]
    foreach dev {XM1 XM2} { lappend r [expr {[sizing::wlm $deck $dev] eq [sizing::wlm $net $dev]}] }
    set r
}} -result {1 1 1 1 1 1}

test sizing-kp-card {k' = u0 Cox of each printed model from the kit's card within 0.5 %, and the card's bin holds the device} -body {sizing::local {
    set out [lindex $::sizing_out 1]
    set r {}
    foreach {row cell t} {kp_n_s2_ua tgate_s2 n kp_p_s2_ua tgate_s2 p kp_n_min_ua tgate_min n kp_p_min_ua tgate_min p} {
        if {![regexp -line "^$row\\s+= (\\S+) uA/V2 .*, (\[np\]hv_model\\.\\d+)\\)\$" $out -> kp model]} {
            error "no model name on row $row"
        }
        set c [sizing::card $model]
        foreach par {lmin lmax wmin wmax lint wint toxe u0 lu0 wu0 pu0} {
            if {![dict exists $c $par]} { error "card $model has no $par" }
            set k($par) [dict get $c $par]
        }
        set w [expr {[sizing::call num size $cell w$t]*1e-6}]
        set l [expr {[sizing::call num size $cell l]*1e-6}]
        # the bin rule lmin <= L < lmax, wmin <= W < wmax, in whole picometres
        # (0.42 um x 1e-6 falls a bit under the card's 4.2e-7 m)
        set pm {x {expr {round($x*1e12)}}}
        set ok [expr {[apply $pm $l] >= [apply $pm $k(lmin)] && [apply $pm $l] < [apply $pm $k(lmax)]
                   && [apply $pm $w] >= [apply $pm $k(wmin)] && [apply $pm $w] < [apply $pm $k(wmax)]}]
        set leff [expr {$l - 2*$k(lint)}]; set weff [expr {$w - 2*$k(wint)}]
        set u [expr {$k(u0) + $k(lu0)/$leff + $k(wu0)/$weff + $k(pu0)/($leff*$weff)}]
        set want [expr {$u*3.9*8.8541878128e-12/$k(toxe)*1e6}]
        lappend r $ok [sizing::ratio $row $kp $want 0.005]
    }
    set r
}} -result {1 ok 1 ok 1 ok 1 ok}

test sizing-ktc-noise {kT/C on 1 pF and 0.1 pF within 1 % of .noise of an ideal RC at 300 K} -body {sizing::local {
    list [sizing::ratio ktc_1p_uv [sizing::fig ktc_1p_uv] [sizing::sim ktc ktc_1p_uv] 0.01] \
         [sizing::ratio ktc_100f_uv [sizing::fig ktc_100f_uv] [sizing::sim ktc ktc_100f_uv] 0.01]
}} -result {ok ok}

test sizing-ron-ngspice {hand Ron of tgate_s2 and tgate_min within 10 % of ngspice at each level} -body {sizing::local {
    set r {}
    foreach cell {s2 min} {
        foreach h [sizing::fig ron_${cell}_ohm 5] s [sizing::sim switch ron_${cell}_ohm 5] {
            lappend r [sizing::ratio ron_$cell $h $s 0.10]
        }
    }
    set r
}} -result {ok ok ok ok ok ok ok ok ok ok}

test sizing-vt-ngspice {hand threshold of each switch device within 15 mV of BSIM4's vth at each level} -body {sizing::local {
    set r {}
    foreach row {vt_n_s2_v vt_p_s2_v vt_n_min_v vt_p_min_v} {
        foreach h [sizing::fig $row 5] s [sizing::sim switch $row 5] { lappend r [sizing::near $row $h $s 0.015] }
    }
    lsort -unique $r
}} -result ok

# The AC run's b node carries, beside the 0.4 pF, the cell's own capacitance
# (the dummies' overlaps, the junctions, the channel): about 49 fF on
# tgate_s2, so its f3dB lies 11 % under Eq. 1 with the same Ron; tgate_min's
# is a few fF.  Tolerances 20 % and 10 %: a factor 2 fails either.  The worst
# level must also be the same: the hand's greatest Ron where the AC f3dB is
# least.
test sizing-f3db-ngspice {f3dB at the worst level: Eq. 1 against an AC run of the cell on 0.4 pF} -body {sizing::local {
    set r {}
    foreach {cell tol} {s2 0.20 min 0.10} {
        set ac [sizing::sim switch f3db_${cell}_mhz 5]
        set ron [sizing::fig ron_${cell}_ohm 5]
        set worst [tcl::mathfunc::min {*}$ac]
        lappend r [sizing::ratio f3db_$cell [sizing::fig f3db_${cell}_mhz] $worst $tol] \
            [expr {[lsearch -exact $ac $worst] == [lsearch -exact $ron [tcl::mathfunc::max {*}$ron]]}]
    }
    set r
}} -result {ok 1 ok 1}

# Eq. 5 like with like.  The charge the deck measures on b when one device
# opens, qb, holds two parts: half the channel charge (Eq. 5) and the overlap
# charge of the gate's swing (Eq. 6, 7).  The same device at the level where
# it stays off for the whole swing (n at 2.65 V, p at 0.65 V; the hand's own
# thresholds say so) gives the overlap part alone, so qb(level) - qb(off) is
# the channel's part, held against Eq. 5 at each level where the hand gives
# the device at least 0.9 V of overdrive (n at 0.65, 1.15 V; p at 2.15,
# 2.65 V).  Nearer the threshold Eq. 5's Cox W L (Vgs - Vt) gives too little
# (BSIM4's charge has a weak-inversion tail): n at 1.65 V is 42 % under.
# The overlap part itself varies a little with the level (the card's LDD
# term cgdl, 0.6 fC on the n device at 0.65 V).  Cross-check: the deck's n
# device at 0.65 V gives -22.35 fC into a and -19.65 fC onto b, as the
# measured split of doc/tgate_qinj.md, section "Analysis".
test sizing-eq5-ngspice {Eq. 5 on one device without dummies within 30 % and of the same sign, where it is on by 0.9 V or more} -body {sizing::local {
    set lev {0.65 1.15 1.65 2.15 2.65}
    set vtn [sizing::fig vt_n_s2_v 5]; set vtp [sizing::fig vt_p_s2_v 5]
    set vdd 3.3
    if {$vdd - 2.65 - [lindex $vtn 4] >= 0 || 0.65 - [lindex $vtp 0] >= 0} {
        error "the reference device is not off over the swing: vt_n(2.65 V) [lindex $vtn 4] V, vt_p(0.65 V) [lindex $vtp 0] V"
    }
    set qbn [sizing::sim switch qb_n_fc 5]; set qbp [sizing::sim switch qb_p_fc 5]
    set r {}
    foreach v $lev h [sizing::fig qhalf_n_s2_fc 5] vt $vtn qb $qbn {
        if {$vdd - $v - $vt >= 0.9} { lappend r "n $v [sizing::ratio qhalf_n $h [expr {$qb - [lindex $qbn 4]}] 0.30]" }
    }
    foreach v $lev h [sizing::fig qhalf_p_s2_fc 5] vt $vtp qb $qbp {
        if {$v - $vt >= 0.9} { lappend r "p $v [sizing::ratio qhalf_p $h [expr {$qb - [lindex $qbp 0]}] 0.30]" }
    }
    set r
}} -result {{n 0.65 ok} {n 1.15 ok} {p 2.15 ok} {p 2.65 ok}}

test sizing-eq5-off {Eq. 5 prints 0 where the hand's own threshold has the device off, and not 0 where on} -body {sizing::local {
    set r {}
    foreach v {0.65 1.15 1.65 2.15 2.65} hn [sizing::fig qhalf_n_s2_fc 5] hp [sizing::fig qhalf_p_s2_fc 5] \
            vtn [sizing::fig vt_n_s2_v 5] vtp [sizing::fig vt_p_s2_v 5] {
        lappend r [expr {(3.3 - $v - $vtn > 0) == ($hn != 0)}] [expr {($v - $vtp > 0) == ($hp != 0)}]
    }
    lsort -unique $r
}} -result 1

# Eq. 6, 7 on one device kept off for the whole swing (n at 2.65 V, p at
# 0.65 V): only the overlap couples, and qb is the feedthrough alone.  The
# hand takes the card's (cgdo + cf) W m; the LDD term cgdl it leaves out
# gives the n device 7 % more.
test sizing-feedthrough-ngspice {feedthrough of one device kept off within 15 % of ngspice, same sign; the tgate's figure is their sum} -body {sizing::local {
    set qbn [lindex [sizing::sim switch qb_n_fc 5] 4]
    set qbp [lindex [sizing::sim switch qb_p_fc 5] 0]
    set n [sizing::fig qft_n_s2_fc]; set p [sizing::fig qft_p_s2_fc]
    list [sizing::ratio qft_n $n $qbn 0.15] [sizing::ratio qft_p $p $qbp 0.15] \
         [sizing::near qft_s2 [sizing::fig qft_s2_fc] [expr {$n + $p}] 0.011]
}} -result {ok ok ok}

test sizing-nodummy-hand {the no-dummy tgate_s2 is Eq. 5 of both devices plus the feedthrough, at each level} -body {sizing::local {
    set ft [sizing::fig qft_s2_fc]
    set r {}
    foreach q [sizing::fig qnodummy_s2_fc 5] n [sizing::fig qhalf_n_s2_fc 5] p [sizing::fig qhalf_p_s2_fc 5] {
        lappend r [sizing::near qnodummy $q [expr {$n + $p + $ft}] 0.016]
    }
    lsort -unique $r
}} -result ok

test sizing-separation-hand {the separation ratios from the printed charges and bound} -body {sizing::local {
    set b [sizing::fig limit_qinj_s2_abs]
    set qn [lmap x [sizing::fig qhalf_n_s2_fc 5] {expr {abs($x)}}]
    set qp [lmap x [sizing::fig qhalf_p_s2_fc 5] {expr {abs($x)}}]
    set strongest [expr {min([tcl::mathfunc::max {*}$qn], [tcl::mathfunc::max {*}$qp])}]
    set nodummy [tcl::mathfunc::max {*}[lmap x [sizing::fig qnodummy_s2_fc 5] {expr {abs($x)}}]]
    list [sizing::near sep_eq5 [sizing::fig sep_eq5_over_bound] [expr {$strongest/$b}] 0.6] \
         [sizing::near sep_nodummy [sizing::fig sep_nodummy_over_bound] [expr {$nodummy/$b}] 0.6]
}} -result {ok ok}

test sizing-track-hand {t_track = T/2 - 2 ns at 50 MS/s; the residual is exp(-t_track/(Ron C)) with the printed worst Ron on 0.4 pF} -body {sizing::local {
    set tt [sizing::fig t_track_ns]
    set ron [tcl::mathfunc::max {*}[sizing::fig ron_s2_ohm 5]]
    set want [expr {100*exp(-$tt*1e-9/($ron*0.4e-12))}]
    list [sizing::near t_track $tt [expr {0.5/50e6*1e9 - 2.0}] 0.005] \
         [sizing::ratio track_s2_pct [sizing::fig track_s2_pct] $want 0.05]
}} -result {ok ok}

test sizing-limits-hand {the tgate limits from their equations with the plan's numbers} -body {sizing::local {
    # 8 ns, 0.4 pF, 1e-4; 1 mV pedestal; 20 ns, 0.1 pF, 1 %
    list [sizing::near limit_ron_s2 [sizing::fig limit_ron_s2_max] [expr {floor(8e-9/(2*0.4e-12*log(1e4)))}] 0] \
         [sizing::near limit_qinj [sizing::fig limit_qinj_s2_abs] [expr {0.5*1e-3*0.4e-12*1e15}] 0.001] \
         [sizing::near limit_ron_min [sizing::fig limit_ron_min_max] [expr {floor(20e-9/(0.1e-12*log(100)))}] 0] \
         [sizing::near limit_track [sizing::fig limit_track_s2] 0.01 1e-9]
}} -result {ok ok ok ok}

# The mimcap rows from their sources: sw_cap_mim_ca and sw_cap_mim_dw of the
# kit's parameters_cap_{low,nom,high}.spice at corner_factor = 1, the cells'
# W and L from their netlists, the rule values of lib/nutcap/rules.tcl, and
# the first (nominal) capacitance table of Magic's sky130A.tech extract
# section.
test sizing-mimcap-hand {the mimcap figures and limits against the kit, the rules and the extraction table} -body {sizing::local {
    set dir $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous
    foreach k {low nom high} {
        set text [sizing::readfile $dir/parameters_cap_$k.spice]
        foreach par {ca dw} {
            if {![regexp "sw_cap_mim_$par = \\{(\\S+)\\+corner_factor\\*(\\S+)\\}" $text -> a b]} {
                error "no sw_cap_mim_$par in parameters_cap_$k.spice"
            }
            set kit($k,$par) [expr {$a + $b}]
        }
    }
    set rules [sizing::readfile lib/nutcap/rules.tcl]
    foreach r {m3.1 capm.3 capm.4 m4.3} {
        if {![regexp -line "^\\s+[string map {. \\.} $r]\\s+(\\S+)\\s*\$" $rules -> rule($r)]} { error "no rule $r" }
    }
    set tech [sizing::readfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set tech [string range $tech [string first "variants (),(orig),(si)" $tech] end]
    foreach {name pat} {m3_sub {defaultareacap\s+allm3 metal3 (\S+)} m3_edge {defaultperimeter\s+allm3 metal3 (\S+)}
                        m4_edge {defaultperimeter\s+allm4 metal4 (\S+)} m4m3 {defaultoverlap\s+allm4 metal4 allm3 metal3 (\S+)}
                        m4m3_edge {defaultsideoverlap\s+allm4 metal4 allm3 metal3 (\S+)}} {
        if {![regexp $pat $tech -> x($name)]} { error "no $name in sky130A.tech" }
    }
    set r {}
    foreach k {low nom high} got [sizing::fig mim_ca_ff_um2 3] gotdw [sizing::fig mim_dw_um 3] {
        lappend r [sizing::near ca_$k $got [expr {$kit($k,ca)*1e15}] 0.0006] \
                  [sizing::near dw_$k $gotdw [expr {$kit($k,dw)*1e6}] 0.0006]
    }
    foreach tag {50f 100f 400f} {
        lassign [sizing::wlm [sizing::readfile netlist/mimcap_$tag.spice] XC1] w l
        set c {}
        foreach k {low nom high} { lappend c [expr {$kit($k,ca)*1e15*($w + $kit($k,dw)*1e6)*($l + $kit($k,dw)*1e6)}] }
        lassign $c clo cnom chi
        foreach got [sizing::fig cmodel_${tag}_ff 3] want $c { lappend r [sizing::near cmodel_$tag $got $want 0.006] }
        foreach got [sizing::fig spread_${tag}_pct 2] want [list [expr {100*($clo/$cnom - 1)}] [expr {100*($chi/$cnom - 1)}]] {
            lappend r [sizing::near spread_$tag $got $want 0.06]
        }
        # met3: a tab of 2 x m3.1 and capm.3 on every side; met4: capm.4 - m4.3 inside
        set w3 [expr {2*$rule(m3.1) + 2*$rule(capm.3) + $w}]; set l3 [expr {2*$rule(capm.3) + $l}]
        set in4 [expr {$rule(capm.4) - $rule(m4.3)}]
        set w4 [expr {$w - 2*$in4}]; set l4 [expr {$l - 2*$in4}]
        set plates [list [expr {$w3*$l3}] [expr {2*($w3 + $l3)}] [expr {$w4*$l4}] [expr {2*($w4 + $l4)}]]
        foreach got [sizing::fig plates_${tag}_um 4] want $plates { lappend r [sizing::near plates_$tag $got $want 0.006] }
        lassign $plates a3 p3 a4 p4
        set cwire [expr {($x(m4m3)*$a4 + $x(m4m3_edge)*$p4)*1e-3}]
        lappend r [sizing::near cwire_$tag [sizing::fig cwire_${tag}_ff] $cwire 0.006]
        set lim [list [expr {floor(10*$clo*0.99)/10}] [expr {ceil(10*($chi + $cwire))/10}] \
                      [expr {floor(100*$x(m3_sub)*$a3*1e-3)/100}] [expr {ceil(100*($x(m3_sub)*$a3 + $x(m3_edge)*$p3)*1e-3)/100}] \
                      0.0 [expr {ceil(100*$x(m4_edge)*$p4*1e-3)/100}]]
        set got [concat [sizing::fig limit_c_${tag}_ff 2] [sizing::fig limit_cbot_${tag}_ff 2] [sizing::fig limit_ctop_${tag}_ff 2]]
        foreach g $got want $lim { lappend r [sizing::near limit_$tag $g $want 1e-9] }
    }
    lsort -unique $r
}} -result ok
