# Tests of the hand analysis, analysis/sizing.tcl: it runs and prints every
# limit the rows of signoff/primitives.toml take; those rows carry exactly the
# printed limits; garbled, missing and reversed inputs; the separation check
# just past its limit; and the hand Ron of tgate_s2 against a second
# simulation (ngspice on the schematic netlist, tt 27 C).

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
            foreach w $rest { if {[string is double -strict $w]} { lappend nums $w } else break }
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

set sizing_out [sizing_run]

test sizing-runs {sizing.tcl exits 0 and prints every limit} -body {
    lassign $sizing_out rc out
    set t [sizing_table $out]
    list $rc [lmap k {limit_ron_s2_max limit_qinj_s2_abs limit_ron_min_max limit_track_s2
                      limit_c_100f_ff limit_cbot_100f_ff limit_ctop_100f_ff
                      limit_c_400f_ff limit_cbot_400f_ff limit_ctop_400f_ff} {
        expr {[dict exists $t $k] && [llength [dict get $t $k]] > 0}
    }]
} -result {0 {1 1 1 1 1 1 1 1 1 1}}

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
    foreach c {100f 400f} {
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

test sizing-reversed-range {the input range given high to low gives the same worst figures and limits} -body {
    set t0 [sizing_table [lindex $sizing_out 1]]
    lassign [sizing_run {"vin_lo 0.65 vin_hi 2.65" "vin_lo 2.65 vin_hi 0.65"}] rc out
    set t1 [sizing_table $out]
    list $rc [lmap k {f3db_s2_mhz f3db_min_mhz track_s2_pct limit_ron_s2_max limit_qinj_s2_abs sep_eq5_over_bound sep_nodummy_over_bound} {
        expr {[dict get $t0 $k] eq [dict get $t1 $k]}
    }]
} -result {0 {1 1 1 1 1 1 1}}
test sizing-reversed-ron {the reversed range gives the same Ron values in the other order} -body {
    set t0 [sizing_table [lindex $sizing_out 1]]
    set t1 [sizing_table [lindex [sizing_run {"vin_lo 0.65 vin_hi 2.65" "vin_lo 2.65 vin_hi 0.65"}] 1]]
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

# Second simulation: Ron of tgate_s2 from ngspice on the schematic netlist at
# tt 27 C against the hand Ron, level by level, within 30 %.
test sizing-ron-against-ngspice {hand Ron of tgate_s2 within 30 % of ngspice at each level} -body {
    set dir [file join $::nutcap_root build/tests]
    file mkdir $dir
    set deck [file join $dir ron_s2.spice]
    set f [open $deck w]
    puts $f "* Ron of tgate_s2 at five DC levels, tt 27 C (tests/sizing.test)"
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $f ".include [file join $::nutcap_root netlist/tgate_s2.spice]"
    puts $f ".temp 27"
    puts $f "Vdd vdd 0 3.3\nVphi phi 0 3.3\nVphib phib 0 0\nVlev a 0 dc 1.65\nVr b a dc 1m"
    puts $f "Xs a b phi phib vdd 0 tgate_s2"
    puts $f ".control\nset num_threads=1\ndc vlev 0.65 2.65 0.5\nlet ron = 1m/abs(i(vr))"
    puts $f "let i = 0\nwhile i < length(ron)\n  let ron_ohm = ron\[i\]\n  print ron_ohm\n  let i = i + 1\nend\n.endc\n.end"
    close $f
    if {[catch {exec ngspice -b $deck 2>@1} out]} {
        if {![regexp {ron_ohm} $out]} { error "ngspice failed: [string range $out end-400 end]" }
    }
    set sim [regexp -all -inline -line {^ron_ohm\s+=\s+(\S+)} $out]
    set sim [lmap {all v} $sim {set v}]
    if {[llength $sim] != 5} { error "expected 5 Ron values from ngspice, got [llength $sim]: [string range $out end-400 end]" }
    set hand [dict get [sizing_table [lindex $::sizing_out 1]] ron_s2_ohm]
    lmap h $hand s $sim { expr {abs($h/$s - 1) <= 0.30} }
} -result {1 1 1 1 1}
