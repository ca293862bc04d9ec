#!/usr/bin/env tclsh
# slew_anatomy.tcl: what the slew bench's two steps do inside the drawn
# op-amp at ss 125 C: the differential output's slewing and settling, the
# output common mode's dip, the ota's bias nets' kicks and recoveries, the
# devices that leave saturation or turn off, and the currents into each
# output while it slews.
#
# One deck, build/anatomy/ss_125/run.sp: the test kit's .lib section ss
# (tests/kit.lib: the kit's fet models, the MIM at its nominal capacitance),
# .temp 125, netlist/ota.spice, netlist/cmfb.spice, and
# benches/opamp_slew.spice from its .param line on: its stimulus, circuit
# and measures unchanged, with `save` lines ahead of its `tran` (every node,
# and each active ota device's vds, vdsat and id) and a `wrdata` of the
# probed vectors after its last measure.  ngspice -b in the run folder, one
# thread, the bench's own `tran 20p 450n` (no limit by seconds).  The figures are
# read from the written vectors by the procs below; the bench's own t01_ns
# prints are read from the log and must agree with them to 0.02 ns.
#
# Run:  tclsh analysis/slew_anatomy.tcl   from the project root
# Prints `name = value unit` lines (also written to
# build/anatomy/ss_125/figures.txt) and a short table; exits 1 if the run or
# any measure fails (a figure that cannot be read is a failure, never a zero).
#
# The steps (benches/opamp_slew.spice): Cin's bottom plates move by 1 V in
# 0.1 ns from 200.1 ns (outn up, outp down) and back from 340.1 ns; each
# step's final value is its value at the end of the stretched hold (304 ns,
# 444 ns), its rest value the one at 200 ns and 340 ns.

set root [pwd]
set corner ss
set temp 125
set jobs 1
set run build/anatomy/${corner}_$temp

# ---- the measuring procs (tests/slew_anatomy.test) ----
# Each takes a time vector T and value vectors of its length (Tcl lists, T
# ascending) and throws an error on an empty, short, unequal or non-numeric
# input, or when the figure it is asked for does not exist.

# A finite number (Tcl reads nan and inf as doubles; a run that diverged
# writes them).
proc anat_num {x} {
    return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}]
}
proc anat_check {t args} {
    if {[llength $t] < 2} { error "fewer than 2 time points" }
    set last {}
    foreach x $t {
        if {![anat_num $x]} { error "time '$x' is no number" }
        if {$last ne {} && $x < $last} { error "time goes back at $x" }
        set last $x
    }
    foreach v $args {
        if {[llength $v] != [llength $t]} { error "a vector of [llength $v] points against [llength $t] times" }
        foreach x $v {
            if {![anat_num $x]} { error "value '$x' is no number" }
        }
    }
}

# The index range of T inside [T0, T1]: {first last}; fewer than 2 points is an error.
proc anat_range {t t0 t1} {
    set i0 -1; set i1 -1
    set i 0
    foreach x $t {
        if {$x >= $t0 && $i0 < 0} { set i0 $i }
        if {$x <= $t1} { set i1 $i }
        incr i
    }
    if {$i0 < 0 || $i1 - $i0 < 1} { error "fewer than 2 points in \[$t0, $t1\]" }
    return [list $i0 $i1]
}

# V at time X, linear between points.
proc anat_at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "time $x outside the run" }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi)/2}]
        if {[lindex $t $m] <= $x} { set lo $m } else { set hi $m }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set va [lindex $v $lo]; set vb [lindex $v $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va)*($x - $ta)/($tb - $ta)}]
}

# Time to within BAND of FINAL for good: the last moment in [T0, T1] at
# which |V - FINAL| = BAND, leaving the band no more after it (the bench's
# `when e=band fall=last`); T0 if V lies inside the band all through.  V
# outside the band at T1 is an error (it has not settled).
proc settle_time {t v final band t0 t1} {
    anat_check $t $v
    if {![anat_num $final] || ![anat_num $band] || $band <= 0} {
        error "final '$final' and band '$band' must be numbers, band > 0"
    }
    lassign [anat_range $t $t0 $t1] i0 i1
    if {abs([lindex $v $i1] - $final) > $band} { error "not within $band of $final at [lindex $t $i1]" }
    for {set i $i1} {$i >= $i0} {incr i -1} {
        if {abs([lindex $v $i] - $final) > $band} break
    }
    if {$i < $i0} { return [lindex $t $i0] }
    set ea [expr {[lindex $v $i] - $final}]
    set eb [expr {[lindex $v [expr {$i + 1}]] - $final}]
    set edge [expr {$ea > 0 ? $band : -$band}]
    set ta [lindex $t $i]; set tb [lindex $t [expr {$i + 1}]]
    return [expr {$ta + ($tb - $ta)*($edge - $ea)/($eb - $ea)}]
}

# The largest excursion of V from REF in [T0, T1], signed: {excursion time};
# of equal ones, the first.
proc largest_excursion {t v ref t0 t1} {
    anat_check $t $v
    if {![anat_num $ref]} { error "reference '$ref' is no number" }
    lassign [anat_range $t $t0 $t1] i0 i1
    set best [expr {[lindex $v $i0] - $ref}]; set at [lindex $t $i0]
    for {set i $i0} {$i <= $i1} {incr i} {
        set e [expr {[lindex $v $i] - $ref}]
        if {abs($e) > abs($best)} { set best $e; set at [lindex $t $i] }
    }
    return [list $best $at]
}

# The intervals in [T0, T1] where X < Y (Y a vector or one number): a list
# of {start end}, each edge where X - Y crosses 0 (linear between points);
# an interval open at T0 starts there, one open at T1 ends there.
proc below_intervals {t x y t0 t1} {
    if {[llength $y] == 1} { set y [lrepeat [llength $t] $y] }
    anat_check $t $x $y
    lassign [anat_range $t $t0 $t1] i0 i1
    set out {}
    set d [expr {[lindex $x $i0] - [lindex $y $i0]}]
    set start [expr {$d < 0 ? [lindex $t $i0] : {}}]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set dp $d
        set d [expr {[lindex $x $i] - [lindex $y $i]}]
        set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
        if {($dp < 0) != ($d < 0)} {
            set tc [expr {$d == $dp ? $tb : $ta + ($tb - $ta)*(0.0 - $dp)/($d - $dp)}]
            if {$d < 0} { set start $tc } else { lappend out [list $start $tc]; set start {} }
        }
    }
    if {$start ne {}} { lappend out [list $start [lindex $t $i1]] }
    return $out
}

# Out of saturation: |VDS| < |VDSAT| (BSIM4's vdsat, velocity saturation in).
proc out_of_sat {t vds vdsat t0 t1} {
    anat_check $t $vds $vdsat
    return [below_intervals $t [lmap x $vds {expr {abs($x)}}] [lmap x $vdsat {expr {abs($x)}}] $t0 $t1]
}

# Off: |ID| under FRAC of |REST| (a resting current of 0 is an error).
proc off_intervals {t id rest frac t0 t1} {
    anat_check $t $id
    if {![anat_num $rest] || $rest == 0} { error "resting current '$rest' must be a number, not 0" }
    return [below_intervals $t [lmap x $id {expr {abs($x)}}] [expr {$frac*abs($rest)}] $t0 $t1]
}

# The slope of V over a window W centred on each time of a grid of step H
# from T0 to T1: {times slopes}.
proc slopes {t v t0 t1 w h} {
    anat_check $t $v
    if {$w <= 0 || $h <= 0 || $t1 <= $t0} { error "window $w, step $h and range \[$t0, $t1\] must be positive" }
    set ts {}; set ss {}
    set n [expr {int(floor(($t1 - $t0)/$h + 1e-9))}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$t0 + $k*$h}]
        lappend ts $x
        lappend ss [expr {([anat_at $t $v [expr {$x + $w/2}]] - [anat_at $t $v [expr {$x - $w/2}]])/$w}]
    }
    return [list $ts $ss]
}

# Slewing: the peak of DIR * dV/dt (DIR +1 for a rising V, -1 for a
# falling one; over a window W, grid H) from T0 to T1, the first time before
# it at which DIR * dV/dt reaches FRAC of that peak, and the first time after
# it at which it falls below: {peak_slope time_of_peak start end}.  No slope
# in direction DIR, or one that never falls below FRAC of its peak, is an
# error.
proc slew_end {t v t0 t1 w h frac dir} {
    if {$dir != 1 && $dir != -1} { error "direction '$dir' must be 1 or -1" }
    lassign [slopes $t $v $t0 $t1 $w $h] ts ss
    set best 0.0; set k0 0; set k 0
    foreach s $ss {
        if {$dir*$s > $best} { set best [expr {$dir*$s}]; set k0 $k }
        incr k
    }
    if {$best <= 0} { error "no slope of sign $dir in \[$t0, $t1\]" }
    for {set ka 0} {$ka < $k0} {incr ka} {
        if {$dir*[lindex $ss $ka] >= $frac*$best} break
    }
    for {set k $k0} {$k < [llength $ss]} {incr k} {
        if {$dir*[lindex $ss $k] < $frac*$best} {
            return [list [expr {$dir*$best}] [lindex $ts $k0] [lindex $ts $ka] [lindex $ts $k]]
        }
    }
    error "the slope stays above [expr {$frac*100}] % of its peak to $t1"
}

# The last time in [T0, T1] at which V crosses LEVEL (linear between
# points), or {} when it does not cross it there.
proc last_crossing {t v level t0 t1} {
    anat_check $t $v
    lassign [anat_range $t $t0 $t1] i0 i1
    for {set i $i1} {$i > $i0} {incr i -1} {
        set eb [expr {[lindex $v $i] - $level}]
        set ea [expr {[lindex $v [expr {$i - 1}]] - $level}]
        if {($ea < 0 && $eb >= 0) || ($ea >= 0 && $eb < 0)} {
            set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
            return [expr {$ta + ($tb - $ta)*(0.0 - $ea)/($eb - $ea)}]
        }
    }
    return {}
}

# The time constant of V's approach to FINAL in [T0, T1]: a least-squares
# line through ln|V - FINAL|, tau = -1/slope: {tau tau_first_half
# tau_second_half}; the halves agree when the recovery is one exponential.
# A deviation that changes sign or reaches 0 in the range, a rising
# |V - FINAL|, or fewer than 6 points is an error.
proc fit_tau {t v final t0 t1} {
    anat_check $t $v
    lassign [anat_range $t $t0 $t1] i0 i1
    if {$i1 - $i0 < 5} { error "fewer than 6 points to fit in \[$t0, $t1\]" }
    set xs {}; set ys {}
    set sign 0
    for {set i $i0} {$i <= $i1} {incr i} {
        set e [expr {[lindex $v $i] - $final}]
        if {$e == 0 || ($sign != 0 && ($e > 0) != ($sign > 0))} { error "V crosses its final value at [lindex $t $i]" }
        set sign [expr {$e > 0 ? 1 : -1}]
        lappend xs [lindex $t $i]; lappend ys [expr {log(abs($e))}]
    }
    set n [llength $xs]
    set h [expr {$n/2}]
    set out {}
    foreach {a b} [list 0 [expr {$n - 1}] 0 $h $h [expr {$n - 1}]] {
        set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set m 0
        for {set i $a} {$i <= $b} {incr i} {
            set x [expr {[lindex $xs $i] - [lindex $xs 0]}]; set y [lindex $ys $i]
            set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]; incr m
        }
        set den [expr {$m*$sxx - $sx*$sx}]
        if {$den == 0} { error "no time span to fit" }
        set slope [expr {($m*$sxy - $sx*$sy)/$den}]
        if {$slope >= 0} { error "|V - final| does not fall in \[$t0, $t1\]" }
        lappend out [expr {-1.0/$slope}]
    }
    return $out
}

# The tests source this file for its procs only.
if {[info exists ::slew_anatomy_procs_only]} return

# ---- the run ----
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
proc fail {msg} {
    puts stderr "slew_anatomy.tcl: $msg"
    exit 1
}
source [file join [file dirname [info script]] ngruns.tcl]
if {[auto_execok ngspice] eq ""} {fail "ngspice is not on the PATH"}
foreach f {tests/kit.lib netlist/ota.spice netlist/cmfb.spice benches/opamp_slew.spice} {
    if {![file readable $f]} {fail "$f: missing (run from the project root)"}
}

# The ota's devices, from netlist/ota.spice: subckt ota and the diffpair and
# mirror_n instances in it, each fet as ngspice names it
# (m.xota.xa.xm1.msky130_fd_pr__pfet_g5v0d10v5) with its type and its nets
# as the ota names them.  A fet whose gate is tied to its bulk is a dummy
# (off by construction) and is not probed.
proc subckts {text} {
    set d {}
    set name {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        # parameter expressions in quotes hold spaces: dropped
        set line [string tolower [string trim [regsub -all {'[^']*'} $line ""]]]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set d $name pins [lsearch -all -inline -not -glob [split [regsub -all {\s+} $pins " "]] *=*]
            dict set d $name lines {}
            continue
        }
        if {[regexp {^\.ends} $line]} { set name {}; continue }
        if {$name ne {} && [regexp {^x} $line]} { dict with d $name { lappend lines $line } }
    }
    return $d
}
proc fets {sub cell path map} {
    set out {}
    foreach line [dict get $sub $cell lines] {
        set w [regexp -all -inline {\S+} $line]
        set inst [lindex $w 0]
        set nets [lsearch -all -inline -not -glob [lrange $w 1 end] *=*]
        set model [lindex $nets end]
        set nets [lmap n [lrange $nets 0 end-1] {expr {[dict exists $map $n] ? [dict get $map $n] : "$path.$n"}}]
        if {[regexp {^sky130_fd_pr__([np])fet_} $model -> type]} {
            lassign $nets dn gn sn bn
            set name m.$path.$inst.m$model
            lappend out [list $name $type $dn $gn $sn $bn [expr {$gn eq $bn}]]
        } elseif {[dict exists $sub $model]} {
            set m {}
            foreach p [dict get $sub $model pins] n $nets { dict set m $p $n }
            lappend out {*}[fets $sub $model $path.$inst $m]
        } else {
            fail "netlist/ota.spice: instance $inst of unknown cell $model"
        }
    }
    return $out
}
set sub [subckts [slurp netlist/ota.spice]]
if {![dict exists $sub ota]} {fail "netlist/ota.spice: no subckt ota"}
# The bench's nets on the ota's pins (benches/opamp_slew.spice: xota xai xbi
# outp outn cmci cmref vcm ibias vdd 0 ota; cmci is cmc through a 0 V source).
set pinmap {}
foreach p [dict get $sub ota pins] n {xai xbi outp outn cmc cmref vcm ibias vdd 0} { dict set pinmap $p $n }
set fet [fets $sub ota xota $pinmap]
set active [lmap f $fet {expr {[lindex $f 6] ? [continue] : $f}}]
set dummies [expr {[llength $fet] - [llength $active]}]
if {[llength $active] < 10} {fail "netlist/ota.spice: only [llength $active] active fets found"}

# The bias and internal nets probed: the n and p cascode gates, the tail
# gate and tail, the mirrors' gates (ra, rb) and their cascodes' sources
# (xr), the folding nodes, the p sources' drains, the replica's nets, cmc,
# cmref and ibias; each must be a net of the ota.
set inner {vcn vcp vbt tail tailr ra rb fa fb xpa xpb rr fr xrr xr0 xna.xr xnb.xr}
set nets {}
foreach f $fet { foreach n [lrange $f 2 5] { dict set nets $n 1 } }
set probes {}
foreach n $inner {
    if {![dict exists $nets xota.$n]} {fail "netlist/ota.spice: no net $n in the ota"}
    lappend probes $n v(xota.$n)
}
lappend probes cmc v(cmc) cmref v(cmref) ibias v(ibias)

# ---- the deck ----
set bench [slurp benches/opamp_slew.spice]
if {![regexp -indices -lineanchor {^\.param vdd=} $bench at]} {fail "benches/opamp_slew.spice: no .param line"}
set bench [string range $bench [lindex $at 0] end]
foreach {what re} {tran {^tran 20p 450n$} endc {^\.endc$}} {
    if {[llength [regexp -all -inline -lineanchor $re $bench]] != 1} {fail "benches/opamp_slew.spice: not one line /$re/"}
}
set saves "save all\n"
foreach f $active {
    set n [lindex $f 0]
    append saves "save @$n\[vds\] @$n\[vdsat\] @$n\[id\]\n"
}
set vecs [list v(outp) v(outn) v(xa) v(xb)]
foreach {n v} $probes { lappend vecs $v }
foreach f $active { foreach q {vds vdsat id} { lappend vecs "@[lindex $f 0]\[$q\]" } }
set wr "* the anatomy's vectors, one time column (analysis/slew_anatomy.tcl)\n"
append wr "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
append wr "wrdata anatomy.dat [join $vecs { }]\n"
regsub -lineanchor {^tran 20p 450n$} $bench "[string map {\\ \\\\ & \\&} $saves]tran 20p 450n" bench
regsub -lineanchor {^\.endc$} $bench "[string map {\\ \\\\ & \\&} $wr].endc" bench
file mkdir $run
file delete -force $run/anatomy.dat $run/run.log
spit $run/.spiceinit "set num_threads=1\n"
spit $run/run.sp "* opamp_slew bench on the drawn ota and cmfb, $corner $temp C, with the anatomy's probes (analysis/slew_anatomy.tcl)\n.lib $root/tests/kit.lib $corner\n.temp $temp\n.include $root/netlist/ota.spice\n.include $root/netlist/cmfb.spice\n$bench"
run_all [list $run]
set log [slurp $run/run.log]
if {[regexp -line {^Error:.*$} $log e]} {fail "$run/run.log: $e"}
set bench_t01 [lmap {all v} [regexp -all -inline -line {^t01_ns = (\S+)$} $log] {set v}]
set bench_sr [lmap {all v} [regexp -all -inline -line {^sr_v_us = (\S+)$} $log] {set v}]
if {[llength $bench_t01] != 4 || [llength $bench_sr] != 4} {fail "$run/run.log: not 4 t01_ns and 4 sr_v_us prints"}

# ---- the vectors, from 190 ns on ----
if {![file readable $run/anatomy.dat]} {fail "$run/anatomy.dat: not written"}
set f [open $run/anatomy.dat]
set head [regexp -all -inline {\S+} [gets $f]]
if {[llength $head] != [llength $vecs] + 1} {fail "$run/anatomy.dat: [llength $head] columns, not [expr {[llength $vecs] + 1}]"}
set cols [llength $head]
for {set c 0} {$c < $cols} {incr c} { set col($c) {} }
while {[gets $f line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {![llength $w]} continue
    if {[llength $w] != $cols} {fail "$run/anatomy.dat: a row of [llength $w] values"}
    if {[lindex $w 0] < 190e-9} continue
    for {set c 0} {$c < $cols} {incr c} { lappend col($c) [lindex $w $c] }
}
close $f
set T $col(0)
set V {}
set c 1
foreach v $vecs { dict set V $v $col($c); incr c }
array unset col
if {[llength $T] < 1000} {fail "$run/anatomy.dat: [llength $T] points after 190 ns"}
proc vec {name} { return [dict get $::V $name] }
set vd [lmap p [vec v(outp)] n [vec v(outn)] {expr {$p - $n}}]
set cm [lmap p [vec v(outp)] n [vec v(outn)] {expr {($p + $n)/2}}]
set vin [lmap p [vec v(xa)] n [vec v(xb)] {expr {$p - $n}}]

# ---- the figures ----
set figs {}
set bad {}
# `measure NAME UNIT FMT SCRIPT`: SCRIPT's value, printed with FMT and its
# unit; an error or no number is a failed measure (printed, counted, exit 1
# at the end).
proc measure {name unit fmt script} {
    if {[catch {uplevel 1 $script} v]} {
        lappend ::bad "$name: $v"
        lappend ::figs "$name = FAILED ($v)"
        return {}
    }
    if {![anat_num $v]} {
        lappend ::bad "$name: no number ($v)"
        lappend ::figs "$name = FAILED (no number: $v)"
        return {}
    }
    lappend ::figs "$name = [format $fmt $v] $unit"
    return $v
}
proc say {line} { lappend ::figs $line }
# A measure's result, or {error WHY} when it failed; `got` takes item I of
# the result, or throws the failure on.
proc try_or_why {script} {
    if {[catch {uplevel 1 $script} v]} { return [list error $v] }
    return [list ok $v]
}
proc got {r i} {
    lassign $r k v
    if {$k ne "ok"} { error $v }
    return [lindex $v $i]
}
proc ns {x} { return [expr {$x/1e-9}] }
# Intervals as times from the step TS; one that starts at the rest time
# TREST or ends at the end of the hold TEND (within 0.05 ns: the last
# written point before it) is marked so.
proc ivs {list ts trest tend} {
    if {![llength $list]} { return "none" }
    set out {}
    foreach iv $list {
        lassign $iv a b
        set txt [format "%.2f to %.2f ns" [ns [expr {$a - $ts}]] [ns [expr {$b - $ts}]]]
        if {$a <= $trest + 0.05e-9} { append txt " (from rest)" }
        if {$b >= $tend - 0.05e-9} { append txt " (to the end of the hold)" }
        lappend out $txt
    }
    return [join $out ", "]
}

# The time constant of a net's recovery, printed as NAME.tau and
# NAME.tau_ab: fitted on the last stretch that approaches the final value
# FIN from one side (from the kick EK at TK, or, for a net that swings
# through its final value before it is back within 1 mV at BACK ns, from its
# largest excursion after its last crossing), from where that excursion has
# fallen to half to where it is at a tenth or 0.2 mV, whichever is larger
# (the vectors are written to 12 digits; the halves' agreement below shows
# whether the waveform is smooth at that level).  tau_a and tau_b, the fit over the two halves of that span,
# agree within 25 % for one exponential.  An excursion under 1 mV is not
# fitted.
proc recovery {name x fin ts tk ek back tend} {
    set T $::T
    set from "its kick"
    set tb1 [expr {$ts + $back*1e-9}]
    if {$tb1 > $tk} {
        set tc [last_crossing $T $x $fin $tk $tb1]
        if {$tc ne {}} {
            lassign [largest_excursion $T $x $fin $tc $tend] ek tk
            set from "its last swing through its final value, at [format %.2f [ns [expr {$tc - $ts}]]] ns, to [format %+.1f [expr {1e3*$ek}]] mV at [format %.2f [ns [expr {$tk - $ts}]]] ns"
        }
    }
    set e0 [expr {abs($ek)}]
    if {$e0 < 1e-3} {
        say "$name.tau = not fitted (the stretch after $from is under 1 mV)"
        return
    }
    set lo [expr {max(0.1*$e0, 0.2e-3)}]
    if {[catch {
        set ta [settle_time $T $x $fin [expr {0.5*$e0}] $tk $tend]
        set tb [settle_time $T $x $fin $lo $ta $tend]
        set fit [fit_tau $T $x $fin $ta $tb]
    } why]} {
        say "$name.tau = not fitted ($why)"
        return
    }
    measure $name.tau ns %.2f {ns [lindex $fit 0]}
    lassign $fit f fa fb
    set one [expr {max($fa, $fb) <= 1.25*min($fa, $fb) ? "one exponential" : "not one exponential"}]
    say "$name.tau_ab = [format %.2f [ns $fa]] [format %.2f [ns $fb]] ns ($one; fitted [format %.2f [ns [expr {$ta - $ts}]]] to [format %.2f [ns [expr {$tb - $ts}]]] ns, [format %.1f [expr {1e3*$e0/2}]] to [format %.1f [expr {1e3*$lo}]] mV, after $from)"
}

# The steps: name, step time, rest time, end of hold; the rising and the
# falling output.
set steps {
    s1 200.1e-9 200e-9 304e-9 outn outp
    s2 340.1e-9 340e-9 444e-9 outp outn
}
# The devices whose currents meet at each output: its p cascode (the p
# source's current into it) and its mirror's output cascode (the n sink).
set feed {outn {xota.xmca xota.xna.xm4} outp {xota.xmcb xota.xnb.xm4}}
proc fetname {path} {
    foreach f $::active { if {[string match "m.$path.m*" [lindex $f 0]]} { return [lindex $f 0] } }
    fail "no device $path in netlist/ota.spice"
}
set table {}
set k 0
foreach {s ts trest tend rise fall} $steps {
    set bt [lrange $bench_t01 [expr {2*$k}] [expr {2*$k + 1}]]
    incr k
    say "# step $s at [format %.1f [ns $ts]] ns: $rise rises, $fall falls; final values at [format %.0f [ns $tend]] ns, times from the step"
    # The differential output: its step, its settling to 0.1 % of 2 V.
    set vd0 [anat_at $T $vd $trest]
    set vdf [anat_at $T $vd $tend]
    set step [measure $s.vd_step V %+.4f {expr {$vdf - $vd0}}]
    set band [expr {$step ne {} ? 1e-3*abs($step) : 2e-3}]
    set tvd [measure $s.vd_t01 ns %.2f {ns [expr {[settle_time $T $vd $vdf $band $trest $tend] - $ts}]}]
    # Slewing: d(vd)/dt in the step's direction over a 0.2 ns window on a
    # 20 ps grid, from 0.2 ns after the step (the input's 0.1 ns edge and
    # half the window: the edge itself feeds through Cfb and kicks vd the
    # other way); slewing runs from the step to where the slope falls below
    # 80 % of its peak, and the span is the time the slope spends at 80 %
    # of its peak or more.
    measure $s.vd_feedthrough V %+.4f {expr {[anat_at $T $vd [expr {$ts + 0.1e-9}]] - $vd0}}
    set dir [expr {$step ne {} && $step < 0 ? -1 : 1}]
    set sl [try_or_why {slew_end $T $vd [expr {$ts + 0.2e-9}] $tend 0.2e-9 20e-12 0.8 $dir}]
    set pk [measure $s.vd_peak_slope V/us %.1f {expr {abs([got $sl 0])/1e6}}]
    measure $s.vd_peak_slope_at ns %.2f {ns [expr {[got $sl 1] - $ts}]}
    set tsl [measure $s.vd_slewing ns %.2f {ns [expr {[got $sl 3] - $ts}]}]
    measure $s.vd_slewing_span ns %.2f {ns [expr {[got $sl 3] - [got $sl 2]}]}
    measure $s.vd_slewing_from ns %.2f {ns [expr {[got $sl 2] - $ts}]}
    measure $s.vin_peak mV %+.1f {expr {1e3*[lindex [largest_excursion $T $vin [anat_at $T $vin $tend] $ts $tend] 0]}}
    # Each output to 0.1 % of its 1 V (1 mV), as the bench reads t01; the
    # bench's own print of the same run must agree.
    set i 0
    foreach o {outn outp} {
        set v [vec v($o)]
        set t01 [measure $s.${o}_t01 ns %.2f {ns [expr {[settle_time $T $v [anat_at $T $v $tend] 1e-3 $trest $tend] - $ts}]}]
        set b [lindex $bt $i]; incr i
        say "$s.${o}_t01_bench = [format %.2f $b] ns"
        if {$t01 ne {} && abs($t01 - $b) > 0.02} { lappend bad "$s.${o}_t01: [format %.3f $t01] ns against the bench's [format %.3f $b] ns" }
        set t01_$o $t01
    }
    # The output common mode.
    set cmf [anat_at $T $cm $tend]
    measure $s.cm_rest V %.4f {anat_at $T $cm $trest}
    measure $s.cm_final V %.4f {set cmf}
    set ex [try_or_why {largest_excursion $T $cm $cmf $ts $tend}]
    set dip [measure $s.cm_dip mV %+.1f {expr {1e3*[got $ex 0]}}]
    measure $s.cm_dip_at ns %.2f {ns [expr {[got $ex 1] - $ts}]}
    set tcm1 [measure $s.cm_back_1mv ns %.2f {ns [expr {[settle_time $T $cm $cmf 1e-3 $trest $tend] - $ts}]}]
    measure $s.cm_back_0p5mv ns %.2f {ns [expr {[settle_time $T $cm $cmf 0.5e-3 $trest $tend] - $ts}]}
    if {$dip ne {} && $tcm1 ne {}} { recovery $s.cm $cm $cmf $ts [got $ex 1] [got $ex 0] $tcm1 $tend }
    # The bias nets: the largest kick from the final value, its time, the
    # time back within 1 mV for good, and the recovery's time constant
    # (recovery below).
    set worst {}
    foreach {n v} $probes {
        set x [vec $v]
        set fin [anat_at $T $x $tend]
        set ex [try_or_why {largest_excursion $T $x $fin $ts $tend}]
        set kick [measure $s.$n.kick mV %+.1f {expr {1e3*[got $ex 0]}}]
        measure $s.$n.shift mV %+.1f {expr {1e3*($fin - [anat_at $T $x $trest])}}
        if {$kick eq {}} continue
        measure $s.$n.kick_at ns %.2f {ns [expr {[got $ex 1] - $ts}]}
        set back [measure $s.$n.back_1mv ns %.2f {ns [expr {[settle_time $T $x $fin 1e-3 $trest $tend] - $ts}]}]
        if {$back eq {}} continue
        if {$worst eq {} || $back > [lindex $worst 1]} { set worst [list $n $back $kick] }
        recovery $s.$n $x $fin $ts [got $ex 1] [got $ex 0] $back $tend
    }
    # The tail's current (XMT) and the replica tail's (XMTR): rest, and the
    # greatest and least from the step to the end of the hold.
    foreach dev {xota.xmt xota.xmtr} {
        set id [vec @[fetname $dev]\[id\]]
        set seg [lrange $id {*}[anat_range $T $ts $tend]]
        regexp {\.(\w+)$} $dev -> short
        measure $s.$short.id_rest uA %.1f {expr {1e6*[anat_at $T $id $trest]}}
        measure $s.$short.id_max uA %.1f {expr {1e6*[tcl::mathfunc::max {*}$seg]}}
        measure $s.$short.id_min uA %.1f {expr {1e6*[tcl::mathfunc::min {*}$seg]}}
    }
    # Currents into each output while slewing: its p source's (through its
    # p cascode) and its n sink's (its mirror's output cascode); at rest,
    # and the greatest and least from the step to the end of slewing.
    set tse [expr {$tsl ne {} ? $ts + $tsl*1e-9 : $ts + 5e-9}]
    foreach o [list $rise $fall] role {rising falling} {
        lassign [dict get $feed $o] pp nn
        foreach what {p n} dev [list $pp $nn] {
            set id [vec @[fetname $dev]\[id\]]
            set r [measure $s.$o.i${what}_rest uA %.1f {expr {1e6*[anat_at $T $id $trest]}}]
            set seg [lrange $id {*}[anat_range $T $ts $tse]]
            measure $s.$o.i${what}_max uA %.1f {expr {1e6*[tcl::mathfunc::max {*}$seg]}}
            measure $s.$o.i${what}_min uA %.1f {expr {1e6*[tcl::mathfunc::min {*}$seg]}}
            set i$what $id
        }
        # the ota's net current into the output at the peak of the slope
        measure $s.$o.i_net_at_peak uA %+.1f {set tp [got $sl 1]; expr {1e6*([anat_at $T $ip $tp] - [anat_at $T $in $tp])}}
    }
    # The devices out of saturation (|vds| < |vdsat|) or off (|id| under
    # 1 % of its rest value), from the rest time to the end of the hold.
    set devrows {}
    foreach f $active {
        set n [lindex $f 0]
        regexp {^m\.xota\.(.*)\.msky130} $n -> short
        if {[catch {
            set sat [out_of_sat $T [vec @$n\[vds\]] [vec @$n\[vdsat\]] $trest $tend]
            set off [off_intervals $T [vec @$n\[id\]] [anat_at $T [vec @$n\[id\]] $trest] 0.01 $trest $tend]
        } why]} {
            lappend bad "$s.$short: $why"
            say "$s.dev.$short = FAILED ($why)"
            continue
        }
        if {[llength $sat] || [llength $off]} {
            say "$s.dev.$short = out of saturation: [ivs $sat $ts $trest $tend]; off: [ivs $off $ts $trest $tend]"
            lappend devrows $short
        }
    }
    if {![llength $devrows]} { say "$s.dev = every active device in saturation and on" }
    lappend table [list $s $step $tvd $tsl $pk $t01_outn $t01_outp $dip $tcm1 $worst]
}

say "# [llength $active] active fets probed, $dummies dummies (gate on their bulk) not probed"
set out [join $figs \n]
puts $out
puts ""
puts [format "%-4s %8s %9s %10s %10s %10s %10s %9s %9s  %s" step "vd (V)" "vd t01" slewing "peak slope" "outn t01" "outp t01" "cm dip" "cm 1 mV" "slowest bias net back within 1 mV"]
foreach r $table {
    lassign $r s step tvd tsl pk tn tp dip tcm worst
    set f {}
    foreach {x fmt} [list $step %+.3f $tvd %.2f $tsl %.2f $pk %.0f $tn %.2f $tp %.2f $dip %+.1f $tcm %.2f] {
        lappend f [expr {$x eq {} ? "FAILED" : [format $fmt $x]}]
    }
    set w [expr {$worst eq {} ? "FAILED" : [format "%s %.2f ns (kick %+.1f mV)" {*}$worst]}]
    puts [format "%-4s %8s %6s ns %7s ns %5s V/us %7s ns %7s ns %6s mV %6s ns  %s" $s {*}$f $w]
}
spit $run/figures.txt "$out\n"
if {[llength $bad]} {
    puts stderr "slew_anatomy.tcl: [llength $bad] measures failed:\n  [join $bad "\n  "]"
    exit 1
}
