# Tests of the hand analysis's own checks: each `hold { check_... }` of
# analysis/sizing.tcl's main (and its hold { caparray_check } and
# hold { parts_check }), run in full.  sizing.tcl is sourced with
# ::sizing_as_library set into a fresh interpreter, one figure is put there
# just past its limit at one corner (or cell, or edge) only, and main must
# fail naming that check and that corner and no other; with the figure on or
# just inside its limit main must pass.  Figures are moved where each check
# reads them:
#   Vdsat: the device table's entry (::devices), ss 125 C, tt 27 C, ff 125 C,
#     each source type;
#   DC gain, phase margin, power: the design sha_solve returns (its ss
#     network's a_min and pm, its power total);
#   noise: the total of one 125 C corner's noise (proc noise), the design
#     made again at the solved C and tail current, so that the worse of
#     ss and ff is the check's own pick;
#   the MIM cells' and the caparray's C: their limits (procs mimcap_limits,
#     caparray_limits) moved past the model's C at one cap corner;
#   the mirrors' Rout: the limit of one cell at one edge (proc mirror_limits).
# A garbled or missing entry of the device table must fail with its name.

namespace eval szcheck {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    # main of sizing.tcl in a fresh interpreter after SCRIPT has run there:
    # the failures main collected (its ::fails), {} when it passed.  main
    # stopping for any other reason is an error.  There, with_design BODY
    # wraps sha_solve: BODY runs on the solved design in d and returns it.
    proc fails {script} {
        set i [interp create]
        try {
            $i eval [list set ::sizing_as_library 1]
            $i eval [list source [file join $::nutcap_root analysis/sizing.tcl]]
            $i eval {
                proc with_design {body} {
                    rename sha_solve sha_solve_kept
                    proc sha_solve {} "[list apply [list d "$body\nreturn \$d"]] \[sha_solve_kept\]"
                }
            }
            $i eval $script
            # The table goes nowhere: only the failures are read.
            $i eval {rename puts szcheck_puts; proc puts {args} { if {[llength $args] != 1} { szcheck_puts {*}$args } }}
            set rc [$i eval {catch main msg}]
            set msg [$i eval {set msg}]
            set f [$i eval {expr {[info exists ::fails] ? $::fails : {}}}]
        } finally {
            interp delete $i
        }
        if {$rc && $msg ne [join $f "\nsizing.tcl: "]} { error "main stopped: $msg" }
        if {!$rc && [llength $f]} { error "main returned with failures: $f" }
        return $f
    }

    # The failures of F that start with WHAT.
    proc named {f what} { return [lsearch -all -inline -glob $f "$what*"] }

    # A script that sets the Vdsat of source type T at CORNER to V in the
    # device table (at both the sources' and the cascodes' gm/Id).
    proc vdsat {corner t v} {
        return [string map [list @C@ $corner @T@ $t @V@ $v] {
            foreach g [list [sv opamp gmid_src] [sv opamp gmid_casc]] {
                dict set ::devices @C@ @T@ [sv opamp l_out] 0.325 $g vdsat @V@
            }
        }]
    }
}

# ---- Vdsat of each source at |Vds| 0.325 V, at each corner ----
test szcheck-vdsat-corner {Vdsat 0.3251 V (just past 0.325 V) at one corner of one source type: main fails naming that type and corner only} -body {szcheck::local {
    set out {}
    foreach t {n p} {
        foreach c {ss,125 tt,27 ff,125} {
            set f [szcheck::fails [szcheck::vdsat $c $t 0.3251]]
            lappend out "$t $c: [llength $f] [llength [szcheck::named $f "Vdsat of the $t source at |Vds| 0.325 V, $c = 0.3251 V is above its limit 0.325 V"]]"
        }
    }
    set out
}} -result {{n ss,125: 1 1} {n tt,27: 1 1} {n ff,125: 1 1} {p ss,125: 1 1} {p tt,27: 1 1} {p ff,125: 1 1}}

test szcheck-vdsat-on-limit {Vdsat 0.325 V, on its limit, at every corner of both source types: main passes} -body {szcheck::local {
    set s {}
    foreach t {n p} { foreach c {ss,125 tt,27 ff,125} { append s [szcheck::vdsat $c $t 0.325] } }
    szcheck::fails $s
}} -result {}

test szcheck-vdsat-garbled {a garbled (0.2x) or missing Vdsat of the table at ss 125 C fails with its name} -body {szcheck::local {
    set f1 [szcheck::fails [szcheck::vdsat ss,125 n 0.2x]]
    set f2 [szcheck::fails {dict unset ::devices ss,125 p [sv opamp l_out] 0.325 [sv opamp gmid_casc] vdsat}]
    list [llength [szcheck::named $f1 "device_data: vdsat at ss,125 n L 0.5 um |Vds| 0.325 V gm/Id 6 S/A is not a number: '0.2x'"]] \
         [llength [szcheck::named $f2 "device_data: no figure 'vdsat' at ss,125 p L 0.5 um |Vds| 0.325 V gm/Id 6 S/A"]]
}} -result {1 1}

# ---- the op-amp's DC gain at the worse swing edge, ss 125 C ----
# The lower limit is 20 log10(1/(finite_gain share x beta)), the upper 200 dB.
test szcheck-gain {DC gain 0.01 dB under its lower limit fails, 0.01 dB over passes; 200.01 dB fails} -body {szcheck::local {
    set out {}
    foreach at {{lim - 0.01} {lim + 0.01} {200.01}} {
        set x [string map [list lim {20*log10(1.0/([sv share finite_gain]*[dict get $d ss beta]))}] $at]
        set f [szcheck::fails [list with_design "dict set d ss a_min \[expr {10**(($x)/20.0)}\]"]]
        lappend out [llength $f] [llength [szcheck::named $f "op-amp DC gain at the worse swing edge = "]]
    }
    set out
}} -result {1 1 0 0 1 1}

# ---- phase margin, ss 125 C: 65 to 90 deg ----
test szcheck-pm {phase margin 64.99 deg fails, 65 deg passes, 90.01 deg fails} -body {szcheck::local {
    lmap pm {64.99 65 90.01} {
        set f [szcheck::fails [list with_design "dict set d ss pm $pm"]]
        list [llength $f] [llength [szcheck::named $f "op-amp phase margin = $pm deg is outside its limits 65 to 90 deg"]]
    }
}} -result {{1 1} {0 0} {1 1}}

# ---- power: at most 3 mW ----
test szcheck-power {SHA power 3.0001 mW fails, 2.9999 mW passes} -body {szcheck::local {
    lmap p {3.0001e-3 2.9999e-3} {
        set f [szcheck::fails [list with_design "dict set d power total $p"]]
        list [llength $f] [llength [szcheck::named $f "SHA power = "]]
    }
}} -result {{1 1} {0 0}}

# ---- noise: at most (1 - noise_margin) x 200 uV = 180 uV, the worse 125 C corner ----
# The corner's total is set in proc noise (networks tagged with their
# corner) and the design made again by proc design at the solved C and
# tail current, so that ss and ff are each picked by design's own worse
# (sha_solve's own search, run first, sees the noise as it is).
proc szcheck_noise {corner uv} {
    return [string map [list @C@ $corner @V@ $uv] {
        set ::szcheck_corner ""
        rename network network_kept
        proc network {c it corner capk} {
            set n [network_kept $c $it $corner $capk]
            dict set n szcheck_corner $corner
            return $n
        }
        rename noise noise_kept
        proc noise {n temp_c r3} {
            set r [noise_kept $n $temp_c $r3]
            if {[dict get $n szcheck_corner] eq $::szcheck_corner} { dict set r total [expr {@V@*1e-6}] }
            return $r
        }
        with_design {
            set ::szcheck_corner @C@
            set e [design [dict get $d c] [dict get $d it]]
            set ::szcheck_corner ""
            foreach k {closes_speed tried} { dict set e $k [dict get $d $k] }
            set d $e
        }
    }]
}
test szcheck-noise {the noise of ss 125 C, then of ff 125 C, at 180.01 uV fails and at 179.99 uV passes} -body {szcheck::local {
    set out {}
    foreach c {ss,125 ff,125} {
        foreach uv {180.01 179.99} {
            set f [szcheck::fails [szcheck_noise $c $uv]]
            lappend out "$c $uv: [llength $f] [llength [szcheck::named $f "SHA noise (worse 125 C corner) = $uv uV is above its limit 180 uV"]]"
        }
    }
    set out
}} -result {{ss,125 180.01: 1 1} {ss,125 179.99: 0 0} {ff,125 180.01: 1 1} {ff,125 179.99: 0 0}}

# ---- the MIM cells' and the caparray's C at cap low, nom and high ----
# The high limit 0.2 fF under the model's C at cap high (it rounds up to the
# 0.1 fF, still under), the low limit 0.2 fF over the model's at cap low;
# on the model's C itself they pass.
proc szcheck_climits {proc cells lo hi} {
    return [string map [list @P@ $proc @LO@ $lo @HI@ $hi] {
        rename @P@ @P@_kept
        proc @P@ {args} {
            set m [@P@_kept {*}$args]
            dict set m c_min [expr {[dict get $m c_lo] + @LO@}]
            dict set m c_max [expr {[dict get $m c_hi] + @HI@}]
            return $m
        }
    }]
}
test szcheck-mimcap-corners {each MIM cell's C row: the high limit under cap high fails at cap high only, the low limit over cap low fails at cap low only, on both passes} -body {szcheck::local {
    set out {}
    foreach {lo hi} {0 -0.2e-15 0.2e-15 0 0 0} {
        set f [szcheck::fails [szcheck_climits mimcap_limits {} $lo $hi]]
        lappend out [lsort [lmap x $f {lindex [regexp -inline {^mimcap_\w+ model C at cap \w+} $x] 0}]]
    }
    set out
}} -result {{{mimcap_100f model C at cap high} {mimcap_400f model C at cap high} {mimcap_50f model C at cap high}} {{mimcap_100f model C at cap low} {mimcap_400f model C at cap low} {mimcap_50f model C at cap low}} {}}

test szcheck-caparray-corners {the caparray's C row: the high limit under cap high fails at cap high only, the low limit over cap low at cap low only, on both passes} -body {szcheck::local {
    lmap {lo hi} {0 -0.2e-15 0.2e-15 0 0 0} {
        set f [szcheck::fails [szcheck_climits caparray_limits {} $lo $hi]]
        lmap x $f {lindex [regexp -inline {^caparray model C at cap \w+} $x] 0}
    }
}} -result {{{caparray model C at cap high}} {{caparray model C at cap low}} {}}

# ---- the mirrors' hand Rout at each edge (parts_check) ----
test szcheck-mirror-rout {each mirror's Rout limit 0.01 % over its hand figure at one edge fails naming that cell and edge only; on the figure passes} -body {szcheck::local {
    set out {}
    foreach cell {mirror_n mirror_p mirror_n2 mirror_p2} {
        foreach e {lo hi} {
            foreach x {1.0001 1.0} {
                set f [szcheck::fails [string map [list @C@ $cell @E@ $e @X@ $x] {
                    rename mirror_limits mirror_limits_kept
                    proc mirror_limits {} {
                        set m [mirror_limits_kept]
                        dict set m @C@ lim_@E@ [expr {[dict get $m @C@ rout_@E@]*@X@}]
                        return $m
                    }
                }]]
                lappend out [llength $f] [llength [szcheck::named $f "$cell hand rout at the $e edge = "]]
            }
        }
    }
    set out
}} -result {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0}
