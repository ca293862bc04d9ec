#!/usr/bin/env tclsh
# qinj_attempts.tcl: the decks of the tgate_s2_qinj study, written and run
# again.  Each deck is the one that "tgate_s2 charge injection: three
# attempts at the row tgate_s2_qinj", section "How the runs were made",
# describes: the kit's .lib corner section, .temp, .param vdd=3.3, the tgate
# bench from "Vvdd" to ".endc" unchanged, the tgate_s2 subcircuit of the
# variant and tgate_min as the bench expands it.  One run folder a deck,
# build/attempts/VARIANT/CORNER_TEMP/, with a .spiceinit of the lines that
# signoff writes; ngspice -b in each, at most 2 at once, one thread a run.
#
# Run:  tclsh analysis/qinj_attempts.tcl VARIANT ...   from the project root
#   a1    attempt 1 as drawn: wn 2.5 um, wp 5 um, 4 fingers, half-size dummies
#   a2    attempt 2: wn 2.06 um, wp 4.12 um, half-size dummies of those widths
#   a3m   attempt 3: a1's switch, dummies at m = 1.885 / 1.915 (r 0.47125 / 0.47875)
#   a3w   attempt 3 drawn: dummy fingers 2.355 um / 4.79 um, m = 2
#   x0    signoff's extracted tgate_s2 as it stands (the setup against signoff's table)
#   x1    signoff's extracted tgate_s2, dummies at m = 0.947 (n) / 0.951 (p) each
#   width attempt 2's width search: wn 2.05, 2.06 um at ss 125 C, 2.10 um at all 9
#   grid  attempt 3's ratio table: 10 pairs (r_n, r_p), 9 decks each (90 runs)
# Prints per variant the worst Ron and where, the qinj range, the worst
# |qinj| and where; writes every figure to build/attempts/VARIANT/figures.txt.
# It exits 1 with a message on an unknown variant, a missing tool or file, an
# ngspice error line or exit, or a figure missing, non-numeric or miscounted.

set root [pwd]
# The decks name the kit as $PDK_ROOT, which ngspice expands from its
# environment (the Makefile's default /opt/pdk when unset).
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set pdk_root $env(PDK_ROOT)
set kit_lib sky130A/libs.tech/combined/sky130.lib.spice
set bench benches/tgate.spice
set cell netlist/tgate_s2.spice
# Where `signoff run signoff/primitives.toml` leaves the extracted cells.
set extracted build/signoff/primitives/netlists/tgate_s2.spice
set corners {tt ss ff}
set temps {-40 27 125}
# The lines signoff writes into its .spiceinit (build/signoff/*/spice/.spiceinit).
set spiceinit {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}
    {set ngbehavior=hsa}}
# The figures the bench prints (`print name`), and how many of each a run gives:
# 5 DC levels for Ron, 5 held levels for qinj, a rising and a falling step.
set counts {ron_s2_ohm 5 ron_min_ohm 5 qinj_s2_fc 5 track_s2_pct 2 track_time_s2_ns 2}
set jobs 2

proc fail {msg} {
    puts stderr "qinj_attempts: $msg"
    exit 1
}

# Files, deck sections and the ngspice runs: analysis/ngruns.tcl.
source [file join [file dirname [file normalize [info script]]] ngruns.tcl]

# ---- the variants -----------------------------------------------------------

# Device edits of netlist/tgate_s2.spice, instance -> {W in um, m}: XM1 n
# switch, XM2 p switch, XM3 n dummy, XM4 p dummy (the variants table of the
# study).  A non-integer m makes a dummy of the switch's finger width at an
# exact ratio r = m_dummy W_dummy / (4 W_switch): a model study only.
proc sizes {wn wp wdn wdp mdn mdp} {
    return [list XM1 [list $wn 4] XM2 [list $wp 4] XM3 [list $wdn $mdn] XM4 [list $wdp $mdp]]
}
set variant [dict create \
    a1  [sizes 2.5 5.0 2.5 5.0 2 2] \
    a2  [sizes 2.06 4.12 2.06 4.12 2 2] \
    a3m [sizes 2.5 5.0 2.5 5.0 1.885 1.915] \
    a3w [sizes 2.5 5.0 2.355 4.79 2 2] \
    x0  {extracted {}} \
    x1  {extracted {n 0.947 p 0.951}}]
# Attempt 2's width search: wp = 2 wn, half-size dummies of the same widths.
set width_runs {2.05 {{ss 125}} 2.06 {{ss 125}} 2.10 all}
# Attempt 3's ratio table, (r_n, r_p); dummy m = 4 r on a1's widths.
set grid_pairs {{0.40 0.40} {0.40 0.50} {0.50 0.40} {0.44 0.44} {0.46 0.46}
    {0.47 0.47} {0.475 0.475} {0.48 0.48} {0.50 0.50} {0.47125 0.47875}}

# The schematic cell with the W and m of EDITS.  xschem writes each device
# as `... W=<w> nf=1 ... mult=<m> m=<m>`; both m values are set alike.
proc schematic_cell {edits} {
    global cell
    set sub [section [slurp $cell] {^\.subckt tgate_s2 } {^\.ends} $cell]
    dict for {name wm} $edits {
        lassign $wm w m
        set n 0
        set lines {}
        foreach line [split $sub \n] {
            if {[string match "$name *" $line]} {
                incr n
                if {[regsub { W=[0-9.]+ } $line " W=$w " line] != 1 ||
                    [regsub { mult=[0-9.]+ m=[0-9.]+$} $line " mult=$m m=$m" line] != 1} {
                    fail "$cell: $name has no ` W=` or no ` mult= m=` at its end"
                }
            }
            lappend lines $line
        }
        if {$n != 1} {fail "$cell: $n lines of $name (1 expected)"}
        set sub [join $lines \n]
    }
    return $sub
}

# Signoff's extracted cell, each dummy (drain = source = b: n gate phib on
# vss, p gate phi on vdd) given m = M of its type.  Two of each are drawn.
proc extracted_cell {dummy_m} {
    global extracted
    if {![file exists $extracted]} {
        fail "$extracted: missing; run `signoff run signoff/primitives.toml` first (after `make layout views`)"
    }
    # The figures are of the layout that signoff extracted; say so when the
    # layout has been written again since.
    set gds build/layout/tgate_s2.gds
    set when [clock format [file mtime $extracted] -format {%Y-%m-%d %H:%M:%S}]
    if {[file exists $gds] && [file mtime $gds] > [file mtime $extracted]} {
        puts stderr "qinj_attempts: note: $extracted (extracted $when) is older than $gds; its figures are of the layout signoff extracted then"
    }
    set sub [section [slurp $extracted] {^\.subckt tgate_s2 } {^\.ends} $extracted]
    set found {n 0 p 0}
    set lines {}
    foreach line [split $sub \n] {
        set type {}
        if {[regexp {^X\S+ b phib b vss sky130_fd_pr__nfet_g5v0d10v5 } $line]} {set type n}
        if {[regexp {^X\S+ b phi b vdd sky130_fd_pr__pfet_g5v0d10v5 } $line]} {set type p}
        if {$type ne ""} {
            dict incr found $type
            if {[regexp {\sm=} $line]} {fail "$extracted: a dummy already has m: $line"}
            if {[dict exists $dummy_m $type]} {append line " m=[dict get $dummy_m $type]"}
        }
        lappend lines $line
    }
    if {$found ne {n 2 p 2}} {fail "$extracted: dummies found $found (n 2 p 2 expected)"}
    return [join $lines \n]
}

# ---- the decks ----------------------------------------------------------------

proc write_deck {dir name corner temp sub} {
    global root pdk_root kit_lib bench spiceinit
    set lib [file join $pdk_root $kit_lib]
    if {![file readable $lib]} {fail "$lib: missing (PDK_ROOT=$pdk_root)"}
    set text [slurp [file join $root $bench]]
    set body [section $text {^Vvdd } {^\.endc} $bench]
    set tmin [section $text {^\.subckt tgate_min } {^\.ends} $bench]
    file mkdir $dir
    spit [file join $dir run.sp] [join [list \
        "* tgate_s2_qinj study, variant $name, $corner $temp C (analysis/qinj_attempts.tcl)" \
        ".lib \$PDK_ROOT/$kit_lib $corner" ".temp $temp" ".param vdd=3.3" \
        $body $sub $tmin ".end"] \n]\n
    spit [file join $dir .spiceinit] [join $spiceinit \n]\n
}

# ---- the figures ------------------------------------------------------------------

# Every `name = value` line of a bench figure in DIR/run.log, by name, in
# order; any ngspice error line, a non-numeric value or a wrong count fails.
proc figures {dir} {
    global counts
    set log [file join $dir run.log]
    set fig [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {\yerror\y|\yfatal\y|aborted|too small|singular|no such|unknown|can.?not|can't|could not} $line]} {
            fail "$log: $line"
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name value] && [dict exists $counts $name]} {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                fail "$log: $name = $value is not a number"
            }
            dict lappend fig $name [expr {double($value)}]
        }
    }
    dict for {name n} $counts {
        set got [expr {[dict exists $fig $name] ? [llength [dict get $fig $name]] : 0}]
        if {$got != $n} {fail "$log: $got values of $name ($n expected)"}
    }
    return $fig
}

# The bench's levels: Ron from `dc vlev FROM TO STEP`, qinj from Vq1..Vq5.
proc levels {} {
    global bench
    set text [slurp $bench]
    if {![regexp -line {^dc vlev (\S+) (\S+) (\S+)$} $text -> lo hi step]} {fail "$bench: no `dc vlev`"}
    set ron {}
    for {set v $lo} {$v <= $hi + $step / 2} {set v [expr {$v + $step}]} {lappend ron [format %.2f $v]}
    set q {}
    foreach k {1 2 3 4 5} {
        if {![regexp -line "^Vq$k aq$k 0 dc (\\S+)$" $text -> v]} {fail "$bench: no Vq$k"}
        lappend q $v
    }
    return [list $ron $q]
}

# Write and run the decks of the variant NAME (cell SUB) at the listed
# corner-temperatures; return its figures as a list of
# {corner temp figure-dict}.
proc study {name sub cts} {
    set dirs {}
    foreach ct $cts {
        lassign $ct corner temp
        set dir [file join build attempts $name ${corner}_$temp]
        write_deck $dir $name $corner $temp $sub
        lappend dirs $dir
    }
    run_all $dirs
    set out {}
    foreach ct $cts dir $dirs {lappend out [list {*}$ct [figures $dir]]}
    return $out
}

# Worst Ron and where; qinj range; worst |qinj| and every place that prints
# the same to 0.0001 fC.  Also written in full to figures.txt.
proc summary {name runs} {
    lassign [levels] ron_lev q_lev
    set table "# corner temp_C level_V ron_s2_ohm qinj_s2_fc\n"
    set rw -1
    set qlo 1e30
    set qhi -1e30
    set track 0
    set ttime 0
    foreach r $runs {
        lassign $r corner temp fig
        foreach ron [dict get $fig ron_s2_ohm] q [dict get $fig qinj_s2_fc] rl $ron_lev ql $q_lev {
            append table [format "%s %s %s %.10g %.10g\n" $corner $temp $ql $ron $q]
            if {$ron > $rw} {set rw $ron; set rwhere "$corner $temp C, $rl V"}
            if {$q < $qlo} {set qlo $q}
            if {$q > $qhi} {set qhi $q}
            lappend all [list $q "$corner $temp C, $ql V"]
        }
        foreach v [dict get $fig track_s2_pct] {set track [expr {max($track, abs($v))}]}
        foreach v [dict get $fig track_time_s2_ns] {set ttime [expr {max($ttime, $v)}]}
    }
    spit [file join build attempts $name figures.txt] $table
    set qw [expr {max(abs($qlo), abs($qhi))}]
    set where {}
    foreach e $all {
        lassign $e q at
        if {[format %.4f [expr {abs($q)}]] eq [format %.4f $qw]} {lappend where "[format %+.4f $q] fC, $at"}
    }
    puts "$name: ron_s2 worst = [format %.3f $rw] ohm at $rwhere"
    set over [expr {[llength $runs] == 1 ? "[lrange [lindex $runs 0] 0 1] C only" : "[llength $runs] corner-temperatures"}]
    puts "$name: qinj_s2 range = [format %+.4f $qlo] fC to [format %+.4f $qhi] fC ($over, [llength $q_lev] levels)"
    puts "$name: qinj_s2 worst = [join $where {; }] ([format %.2f [expr {$qw / 0.2}]] x the 0.2 fC limit)"
    puts "$name: track_s2 worst = [format %.4f $track] %, track_time_s2 worst = [format %.3f $ttime] ns"
    return $qw
}

# ---- main ---------------------------------------------------------------------------

set all_cts {}
foreach c $corners {foreach t $temps {lappend all_cts [list $c $t]}}
set usage "usage: tclsh analysis/qinj_attempts.tcl VARIANT ... (VARIANT: [join [concat [dict keys $variant] width grid] {, }])"
if {![llength $argv]} {fail $usage}
foreach v $argv {
    if {![dict exists $variant $v] && $v ni {width grid}} {fail "unknown variant `$v`; $usage"}
}
foreach f [list $bench $cell] {slurp $f}
if {[auto_execok ngspice] eq ""} {fail "ngspice: not found on PATH"}

foreach v $argv {
    switch -- $v {
        width {
            foreach {wn at} $width_runs {
                set wp [format %.2f [expr {2 * $wn}]]
                set name w$wn
                summary $name [study $name [schematic_cell [sizes $wn $wp $wn $wp 2 2]] \
                    [expr {$at eq "all" ? $all_cts : $at}]]
            }
        }
        grid {
            foreach pair $grid_pairs {
                lassign $pair rn rp
                set name r${rn}_$rp
                set mn [expr {4 * $rn}]
                set mp [expr {4 * $rp}]
                summary $name [study $name [schematic_cell [sizes 2.5 5.0 2.5 5.0 $mn $mp]] $all_cts]
            }
        }
        default {
            lassign [dict get $variant $v] kind arg
            if {$kind eq "extracted"} {
                set sub [extracted_cell $arg]
            } else {
                set sub [schematic_cell [dict get $variant $v]]
            }
            summary $v [study $v $sub $all_cts]
        }
    }
}
