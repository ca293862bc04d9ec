# Tests of the op-amp's benches (benches/*.spice of signoff/opamp.toml, run at
# tt 27 C on the schematic netlists netlist/ota.spice and netlist/cmfb.spice,
# the kit's models through tests/kit.lib):
#   each row of signoff/opamp.toml carries the limit analysis/sizing.tcl
#   prints for it (a missing or moved limit fails);
#   the ac bench runs and prints its figures; started from an output common
#   mode 0.75 V off (the servo's target ocms = 2.4 V), the CMFB has not
#   settled after the ac bench's 10 periods, nor from 1.55 V off after the
#   output_cm bench's 22: both stop with an error and a non-zero exit,
#   printing no figure (design review R3);
#   an operating point of the small-signal analysis 55 mV off the settled
#   state (the check allows 50 mV) stops the ac, cmfb, swing, offset and
#   opamp_noise benches the same way, 45 mV does not stop the ac bench, and a
#   deck edit that finds no text is an error;
#   every ota of every op-amp bench has its own bias input and source;
#   the cmfb bench's probe against the loop opened at the control port with
#   its DC point held, at tt 27 C (architecture, section 5);
#   the loop-gain method of the ac and cmfb benches against a loop known in
#   closed form (tests/opamp/loopgain.spice), and the noise bench's reading
#   of ngspice's integrated noise against kT/C (tests/opamp/ktc.spice).
# The ngspice logs go to build/tests/opamp/.

namespace eval opampbench {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # Run one deck in ngspice: {exit-code log-text}.  A missing tool is an error.
    proc ngspice {path} {
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        set log [file rootname $path].log
        set rc [catch {exec ngspice -b $path >& $log}]
        return [list $rc [readfile $log]]
    }

    # benches/NAME.spice on the op-amp's schematic netlists at tt 27 C, with
    # `extra` .param lines after the deck's own defaults (as signoff's corner
    # .params come): {exit-code log-text}.
    # `map`: pairs {text replacement} applied to the deck, each text found
    # exactly once (else an error).
    proc bench {name {extra {}} {map {}}} {
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        set deck [readfile benches/$name.spice]
        foreach {from to} $map {
            set n 0; set at 0
            while {[set at [string first $from $deck $at]] >= 0} { incr n; incr at [string length $from] }
            if {$n != 1} { error "benches/$name.spice holds '$from' $n times, not once" }
            set deck [string map [list $from $to] $deck]
        }
        foreach c {ota cmfb} {
            if {![file readable netlist/$c.spice]} { error "no netlist/$c.spice (make netlist)" }
        }
        if {![regexp -lineanchor {^\.param vdd=[^\n]*$} $deck line]} { error "benches/$name.spice has no .param defaults line" }
        set deck [string map [list $line "$line\n$extra"] $deck]
        return [rundeck ${name}[expr {$extra eq {} && $map eq {} ? {} : {_edit}}] $deck]
    }

    # A deck (from its .param line on) on the op-amp's schematic netlists at
    # tt 27 C, written to build/tests/opamp/TAG.spice: {exit-code log-text}.
    proc rundeck {tag deck} {
        set root $::nutcap_root
        file mkdir build/tests/opamp
        set path build/tests/opamp/$tag.spice
        set f [open $path w]
        puts $f "* $tag on the schematic netlists, tt 27 C (tests/opamp_bench.test)"
        puts $f ".lib $root/tests/kit.lib tt"
        puts $f ".temp 27"
        foreach c {ota cmfb} { puts $f ".include $root/netlist/$c.spice" }
        puts -nonewline $f $deck
        close $f
        return [ngspice $path]
    }

    # Every 'name = number' of a log: name -> list of values; a value that is
    # no number is an error.
    proc figures {text} {
        set d {}
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> n v]} { continue }
            if {![string is double -strict $v]} { error "'$n' printed no number: '$v'" }
            dict lappend d $n $v
        }
        return $d
    }

    # The printed limits of sizing.tcl: name -> its first number.
    proc limits {} {
        if {[catch {exec tclsh analysis/sizing.tcl} out]} { error "sizing.tcl failed: $out" }
        set d {}
        foreach line [split $out \n] {
            if {[regexp {^(limit_\w+)\s+= (\S+) } $line -> n v]} { dict set d $n $v }
        }
        return $d
    }

    # The rows of signoff/opamp.toml: name -> {figure min max samples}.
    proc rows {} {
        set text [readfile signoff/opamp.toml]
        set d {}
        foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
            set r {min none max none samples 0}
            foreach k {name figure min max samples} {
                if {[regexp -lineanchor "^$k = \"?(\[^\"\\n\]*)\"?$" $block -> v]} { dict set r $k $v }
            }
            dict set d [dict get $r name] $r
        }
        return $d
    }
}

# Each row: the printed limit, and min, max or both.
set ::opampbench_want {
    opamp_a0 limit_opamp_a0_db min
    opamp_ugf limit_opamp_ugf_mhz min
    opamp_pm limit_opamp_pm_deg min
    opamp_a_hi limit_opamp_a_edge_db min
    opamp_a_lo limit_opamp_a_edge_db min
    opamp_sr limit_opamp_sr_v_us min
    opamp_t01 limit_opamp_t01_ns max
    cmfb_gain limit_cmfb_gain_db min
    cmfb_ugf limit_cmfb_ugf_mhz min
    cmfb_pm limit_cmfb_pm_deg min
    opamp_output_cm limit_opamp_cm_mv both
    opamp_noise limit_opamp_noise_uv max
    opamp_power limit_opamp_power_mw max
    opamp_offset limit_opamp_offset_mv both
}

test opampbench-rows-take-limits {each row of signoff/opamp.toml carries the limit sizing.tcl prints, and no row is left out} -body {opampbench::local {
    set lim [opampbench::limits]
    set rows [opampbench::rows]
    set bad {}
    foreach {row name kind} $::opampbench_want {
        if {![dict exists $rows $row]} { lappend bad "$row: no row"; continue }
        if {![dict exists $lim $name]} { lappend bad "$row: sizing.tcl prints no $name"; continue }
        set v [dict get $lim $name]
        set r [dict get $rows $row]
        switch $kind {
            min  { set ok [expr {[dict get $r min] ne "none" && abs([dict get $r min] - $v) < 1e-9 && [dict get $r max] eq "none"}] }
            max  { set ok [expr {[dict get $r max] ne "none" && abs([dict get $r max] - $v) < 1e-9 && [dict get $r min] eq "none"}] }
            both { set ok [expr {[dict get $r max] ne "none" && [dict get $r min] ne "none" && abs([dict get $r max] - $v) < 1e-9 && abs([dict get $r min] + $v) < 1e-9}] }
        }
        if {!$ok} { lappend bad "$row: [dict get $r min] .. [dict get $r max] against $name = $v ($kind)" }
    }
    if {[dict size $rows] != [llength $::opampbench_want]/3} { lappend bad "[dict size $rows] rows against [expr {[llength $::opampbench_want]/3}] known" }
    set bad
}} -result {}

test opampbench-offset-samples {the offset row runs over 40 mismatch samples, the others at -40, 27 and 125 C} -body {opampbench::local {
    set text [opampbench::readfile signoff/opamp.toml]
    list [regexp {name = "opamp_offset"[^\[]*samples = 40} $text] \
         [llength [regexp -all -inline {at = \{temp = \[-40, 27, 125\]\}} $text]]
}} -result {1 13}

test opampbench-ac-runs {the ac bench settles and prints its figures at tt 27 C, each a number in range; its loop gain over the op-amp's gain at 1 kHz is the feedback factor, between the capacitors' 0.376 (0.3 pF at the top plate) and 0.5 (none)} -body {opampbench::local {
    lassign [opampbench::bench opamp_ac] rc text
    set d [opampbench::figures $text]
    set out [list $rc]
    foreach {n lo hi} {a0_db 40 100 t0_db 30 100 ugf_mhz 20 2000 pm_deg 0 120} {
        lappend out [expr {[dict exists $d $n] && [llength [dict get $d $n]] == 1
                           && [lindex [dict get $d $n] 0] > $lo && [lindex [dict get $d $n] 0] < $hi}]
    }
    # beta = Cfb/(Cfb + Cin + Cp): Cin = Cfb = 0.55 pF; Cp the 30 fF of
    # wiring and the pair's gate, under 0.3 pF (doc/sizing.md: 128 fF).
    set beta [expr {pow(10, ([lindex [dict get $d t0_db] 0] - [lindex [dict get $d a0_db] 0])/20.0)}]
    lappend out [expr {$beta > 0.55/1.4 - 0.017 && $beta < 0.5}]
}} -result {0 1 1 1 1 1}

test opampbench-unsettled-ac {started 0.75 V off, the ac bench stops with an error and a non-zero exit, and prints no figure} -body {opampbench::local {
    lassign [opampbench::bench opamp_ac ".param ocms=2.4"] rc text
    set d [opampbench::figures $text]
    list [expr {$rc != 0}] [regexp {Error: the CMFB has not settled} $text] \
         [dict exists $d a0_db] [dict exists $d ugf_mhz] [dict exists $d pm_deg]
}} -result {1 1 0 0 0}

test opampbench-unsettled-output-cm {started 1.55 V off, the output_cm bench (22 periods: from 0.75 V off it settles) stops with an error and prints no err_mv} -body {opampbench::local {
    lassign [opampbench::bench opamp_output_cm ".param ocms=3.2"] rc text
    set d [opampbench::figures $text]
    list [expr {$rc != 0}] [regexp {Error: the CMFB has not settled} $text] [dict exists $d err_mv]
}} -result {1 1 0}

# tests/opamp/loopgain.spice with its line `let t = ...` replaced by the
# same line of benches/BENCH.spice (the combination of the two injections
# that the bench itself computes): {exit-code log-text}.
proc opampbench::loopgain_with {bench} {
    set line ""
    if {![regexp -lineanchor {^let t = [^\n]*$} [readfile benches/$bench.spice] line]} { error "benches/$bench.spice has no line 'let t = '" }
    set own [readfile tests/opamp/loopgain.spice]
    if {![regexp -lineanchor {^let t = [^\n]*$} $own mine]} { error "tests/opamp/loopgain.spice has no line 'let t = '" }
    file mkdir build/tests/opamp
    set path build/tests/opamp/loopgain_$bench.spice
    set f [open $path w]; puts -nonewline $f [string map [list $mine $line] $own]; close $f
    return [ngspice $path]
}

test opampbench-loopgain-method {Middlebrook's two injections, combined as the ac and the cmfb benches combine them, read a known loop exactly: within 0.01 dB and 0.1 deg, where one injection alone is 0.85 dB off} -body {opampbench::local {
  set all {}
  foreach bench {opamp_ac opamp_cmfb} {
    lassign [opampbench::loopgain_with $bench] rc text
    set d [opampbench::figures $text]
    foreach n {lf_db lf_true_db lf_tv_db hf_mag hf_true_mag hf_ph hf_true_ph} { set $n [lindex [dict get $d $n] 0] }
    lappend all [list $rc [expr {abs($lf_db - $lf_true_db) < 0.01}] [expr {abs(20*log10($hf_mag/$hf_true_mag)) < 0.01}] \
         [expr {abs($hf_ph - $hf_true_ph) < 0.1}] [expr {$lf_tv_db - $lf_true_db > 0.5}]]
  }
  set all
}} -result {{0 1 1 1 1} {0 1 1 1 1}}

test opampbench-noise-integral {ngspice's integrated noise is an rms voltage: 1 kohm on 1 pF reads sqrt(kT/C) = 64.4 uV within 2 %, and its square is 5 orders off} -body {opampbench::local {
    lassign [opampbench::ngspice tests/opamp/ktc.spice] rc text
    set v [lindex [dict get [opampbench::figures $text] ktc_uv] 0]
    set ktc [expr {sqrt(1.380649e-23*300.15/1e-12)*1e6}]
    list $rc [expr {abs($v/$ktc - 1) < 0.02}] [expr {$v*$v*1e-6 < 0.1*$ktc}]
}} -result {0 1 1}

# The small-signal benches' check of their operating point: after the
# settled transient, the servo's target moved by 55 mV (just past the 50 mV
# the check allows) puts the operating point 55 mV off the settled state,
# as the second DC solution would put it volts off; 45 mV stays inside.
proc opampbench::moved {mv} {
    return [list {alterparam ocms = $ocmv} "alterparam ocms = \$ocmv\nlet ocmt = \$ocmv + ${mv}e-3\nset ocmt = \$&ocmt\nalterparam ocms = \$ocmt"]
}

test opampbench-dcstate-ac-past {the ac bench's operating point 55 mV off the settled state (the limit 50 mV): an error, a non-zero exit and no figure} -body {opampbench::local {
    lassign [opampbench::bench opamp_ac {} [opampbench::moved 55]] rc text
    set d [opampbench::figures $text]
    list [expr {$rc != 0}] [regexp {Error: the operating point is not the settled state} $text] \
         [dict exists $d a0_db] [dict exists $d ugf_mhz] [dict exists $d pm_deg]
}} -result {1 1 0 0 0}

test opampbench-dcstate-ac-inside {the ac bench's operating point 45 mV off the settled state: the bench runs and prints its figures} -body {opampbench::local {
    lassign [opampbench::bench opamp_ac {} [opampbench::moved 45]] rc text
    set d [opampbench::figures $text]
    list $rc [regexp {Error} $text] [dict exists $d a0_db] [dict exists $d ugf_mhz] [dict exists $d pm_deg]
}} -result {0 0 1 1 1}

test opampbench-dcstate-cmfb-past {the cmfb bench's operating point 55 mV off the settled state: an error and no figure} -body {opampbench::local {
    lassign [opampbench::bench opamp_cmfb {} [opampbench::moved 55]] rc text
    set d [opampbench::figures $text]
    list [expr {$rc != 0}] [regexp {Error: the operating point is not the settled state} $text] [dict exists $d gain_db]
}} -result {1 1 0}

test opampbench-dcstate-others-past {the opamp_swing, opamp_offset and opamp_noise benches' operating points 55 mV off the settled state: each stops with an error and no figure} -body {opampbench::local {
    set out {}
    foreach {b fig} {opamp_swing a_hi_db opamp_offset vos_mv opamp_noise samp_uv} {
        lassign [opampbench::bench $b {} [opampbench::moved 55]] rc text
        set d [opampbench::figures $text]
        lappend out [list $b [expr {$rc != 0}] [regexp {Error: the operating point is not the settled state} $text] [dict exists $d $fig]]
    }
    set out
}} -result {{opamp_swing 1 1 0} {opamp_offset 1 1 0} {opamp_noise 1 1 0}}

test opampbench-map-garbled {a deck edit whose text is not in the bench is an error, not a silent run} -body {opampbench::local {
    catch {opampbench::bench opamp_ac {} [list {alterparam ocms = $nothing} x]} msg
    set msg
}} -result {benches/opamp_ac.spice holds 'alterparam ocms = $nothing' 0 times, not once}

# Every ota of an op-amp bench has a bias input of its own, driven by its own
# current source of 'ib' from vdd: an ota's ibias pin is its bias diode, so
# otas on one source share its current (the noise bench's two noise otas
# once ran at a third of their bias, beside the clocked one).  The ota's
# pins: inp inn outp outn cmc cmref vcm ibias vdd vss.
proc opampbench::ota_bias {text} {
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^(x\w+)((?:\s+\S+){10})\s+ota\s*$} $line -> inst pins]} {
            lappend nets $inst [lindex $pins 7]
        }
    }
    set bad {}
    set seen {}
    foreach {inst net} $nets {
        if {[dict exists $seen $net]} { lappend bad "$inst shares $net with [dict get $seen $net]" }
        dict set seen $net $inst
        if {![regexp -lineanchor "^I\\w+\\s+vdd\\s+$net\\s+'ib'\\s*$" $text]} { lappend bad "$inst: no source 'ib' from vdd into $net" }
    }
    return [list [expr {[llength $nets]/2}] $bad]
}

test opampbench-ota-bias-own {each ota of each op-amp bench has its own bias input and current source (the opamp_noise bench has three otas)} -body {opampbench::local {
    set out {}
    foreach b {opamp_ac opamp_swing opamp_slew opamp_cmfb opamp_output_cm opamp_noise opamp_power opamp_offset} {
        lassign [opampbench::ota_bias [opampbench::readfile benches/$b.spice]] n bad
        lappend out "$b $n [llength $bad]"
    }
    set out
}} -result {{opamp_ac 1 0} {opamp_swing 1 0} {opamp_slew 1 0} {opamp_cmfb 1 0} {opamp_output_cm 1 0} {opamp_noise 3 0} {opamp_power 1 0} {opamp_offset 1 0}}

test opampbench-ota-bias-shared {the check finds two otas on one bias input, and an ota whose bias input no source drives} -body {opampbench::local {
    set two "Iib vdd ibias 'ib'\nxa a b c d e f g ibias vdd 0 ota\nxb a b c d e f g ibias vdd 0 ota\n"
    set none "Iib vdd ibias 'ib'\nxa a b c d e f g ibx vdd 0 ota\n"
    list [opampbench::ota_bias $two] [opampbench::ota_bias $none]
}} -result {{2 {{xb shares ibias with xa}}} {1 {{xa: no source 'ib' from vdd into ibx}}}}

# The cmfb bench's probe against the loop opened at the control port with
# its DC point held (architecture, section 5; design review R3), at tt 27 C:
# benches/opamp_cmfb.spice with its probe source Vzc replaced by a break, a
# series L that is a short at DC (so the loop itself holds the operating
# point) and, from the settled state on, 1e9 H (6.3e12 ohm at 1 kHz, open),
# with the drive through 1 F (a short from 1 kHz on) into the ota's control
# input; the cmfb's output loaded by a copy of the ota at the same DC point
# (inputs and outputs held at the settled output common mode, its own bias
# source), whose control input is the load the probe's loop has there.
# T = -v(cmcf)/v(cmc).  Before the settled state the break is 1 pH and the
# drive 1 aF, so the clocked transient runs the closed loop.
proc opampbench::open_deck {} {
    set deck [readfile benches/opamp_cmfb.spice]
    set brk "Vzc cmc cmcf dc 0 ac 0\n"
    set at "alter @vzc\[acmag\] = 1\n"
    set rst "alterparam ocms = \$ocmv\n"
    foreach t [list $brk $at $rst] {
        if {[string first $t $deck] < 0} { error "benches/opamp_cmfb.spice has no '[string trim $t]'" }
    }
    set deck [string map [list $brk "Lbrk cmc cmcf 'lbrk'\nCinj cmc inj 'cinj'\nVinj inj 0 dc 0 ac 0\nxld ldi ldi ldo ldo cmcf ldr vcm ibl vdd 0 ota\nIibl vdd ibl 'ib'\nVldi ldi 0 'ocms'\nVldo ldo 0 'ocms'\n.param lbrk=1e-12 cinj=1e-18\n" \
                                $rst "${rst}alterparam lbrk = 1e9\nalterparam cinj = 1\n"] $deck]
    set deck [string range $deck 0 [string first $at $deck]-1]
    append deck "alter @vinj\[acmag\] = 1\nac dec 40 1k 10g\nlet t = -v(cmcf)/v(cmc)\nlet tdb = db(t)\nlet tph = 180/pi*cph(t)\nlet gain_db = tdb\[0\]\nmeas ac ugf when tdb=0\nmeas ac phu find tph when tdb=0\nlet ugf_mhz = ugf/1e6\nlet pm_deg = 180 + phu\nprint gain_db ugf_mhz pm_deg\n.endc\n.end\n"
    return $deck
}

test opampbench-cmfb-open-check {at tt 27 C the cmfb bench's probe reads the common-mode loop gain at 1 kHz within 2 dB and the phase margin within 10 deg of the loop opened at the control port with its DC point held} -body {opampbench::local {
    lassign [opampbench::bench opamp_cmfb] rc1 text1
    lassign [opampbench::rundeck cmfb_open [opampbench::open_deck]] rc2 text2
    set p [opampbench::figures $text1]
    set o [opampbench::figures $text2]
    foreach n {gain_db pm_deg} {
        if {![dict exists $p $n] || ![dict exists $o $n]} { error "no $n (probe rc $rc1, open rc $rc2)" }
    }
    set dg [expr {abs([lindex [dict get $p gain_db] 0] - [lindex [dict get $o gain_db] 0])}]
    set dp [expr {abs([lindex [dict get $p pm_deg] 0] - [lindex [dict get $o pm_deg] 0])}]
    list $rc1 $rc2 [expr {$dg <= 2}] [expr {$dp <= 10}]
}} -result {0 0 1 1}

# The output_cm bench's reading against a known answer from a second run:
# vcm raised by 10 mV (a .param after the deck's own, as signoff's corner
# .params come) moves the op-amp's output common mode with it (cmref comes
# from a replica whose inputs sit at vcm, and the CMFB's Cs is referred to
# vcm), so each of the four err_mv values moves by +10 mV; at tt 27 C on
# the schematic they moved by 9.84 and 9.88 mV.  Within 1 mV: err_mv in
# volts (0.0099) or with its sign flipped (-10) fails.
test opampbench-output-cm-known {vcm 10 mV higher moves each of the output_cm bench's four err_mv values by +10 mV within 1 mV} -body {opampbench::local {
    set out {}
    foreach v {1.65 1.66} {
        lassign [opampbench::bench opamp_output_cm ".param vcm=$v"] rc text
        set d [opampbench::figures $text]
        if {$rc != 0 || ![dict exists $d err_mv]} { error "output_cm at vcm $v: rc $rc, no err_mv" }
        lappend out [dict get $d err_mv]
    }
    lassign $out a b
    if {[llength $a] != 4 || [llength $b] != 4} { error "[llength $a] and [llength $b] values, not 4" }
    lmap x $a y $b {expr {abs(($y - $x) - 10.0) < 1.0}}
}} -result {1 1 1 1}
