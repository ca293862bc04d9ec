#!/usr/bin/env tclsh
# opamp_attempts.tcl: the op-amp's recorded attempts at its unmet rows
# (doc/attempts/opamp.md), run again on the op-amp's own benches.
#
# Each attempt is an ota netlist and a cmfb netlist in analysis/attempts/opamp/:
# the first cut (commit 4a2a616, its cmfb cut1_cmfb.spice with Cs 100 fF),
# edited copies of it, and the gain-boosted ota (the first line of each says
# what it is);
# `drawn` is netlist/ota.spice and netlist/cmfb.spice as they stand.  The
# attempts whose ota has no vcm pin (all but cm_rep) wrap it in one that
# has, as the benches place it since the drawn ota took a replica cmref.
# Each deck: the test kit's .lib section of the corner
# (tests/kit.lib: the kit's fet models and the MIM at its nominal
# capacitance, where signoff takes the corner's), .temp, the attempt's
# netlists, and the bench benches/BENCH.spice from its .param line on,
# unchanged.  One run folder a deck, build/attempts/opamp/ATTEMPT/BENCH_CORNER_TEMP/;
# ngspice -b in each, at most 2 at once, one thread a run (the benches set it).
#
# Run:  tclsh analysis/opamp_attempts.tcl ATTEMPT ...   from the project root
#   ATTEMPT is a name of the table `attempt` below, or `all`.
# Prints, for each attempt, bench and corner-temperature, the bench's figures
# (`name = value`, several values of a name in the bench's order), and writes
# them to build/attempts/opamp/ATTEMPT/figures.txt; a run that stopped with an
# error, or printed no figure, is printed as ERROR with its message.  Exits 1
# on an unknown attempt or a missing tool or file (at once), a figure that is
# no number, or any run marked ERROR (after printing all); exits 0 when every
# run printed its figures (met or not: doc/attempts/opamp.md says which).

set root [pwd]
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set kit tests/kit.lib
set jobs 2

proc fail {msg} {
    puts stderr "opamp_attempts.tcl: $msg"
    exit 1
}
source [file join [file dirname [info script]] ngruns.tcl]

set d analysis/attempts/opamp
# name -> ota netlist, cmfb netlist, what it tries
set attempt [dict create \
    drawn    [list netlist/ota.spice netlist/cmfb.spice "the drawn ota and cmfb: the first cut with cm_rep's replica cmref and Cs 50 fF"] \
    cut1     [list $d/cut1.spice     $d/cut1_cmfb.spice "the first cut (commit 4a2a616): no gain boosting"] \
    boost    [list $d/boost.spice    $d/cut1_cmfb.spice "gain boosting on all four cascodes (mirror_nb, boost_n, boost_p), folding-node clamps"] \
    boost_nok [list $d/boost_nok.spice $d/cut1_cmfb.spice "boost without the folding-node clamps"] \
    boost_clamp [list $d/boost_clamp.spice $d/cut1_cmfb.spice "boost with the n boosters' outputs clamped 0.3 V under vcn (ideal reference)"] \
    speed_a1 [list $d/speed_a1.spice $d/cut1_cmfb.spice "slew booster: the stranded current of a folding node added to the rising side"] \
    speed_b2 [list $d/speed_b2.spice $d/cut1_cmfb.spice "speed_a1, dummies off the signal nodes, K = 4, tail 16 fingers"] \
    speed_b3 [list $d/speed_b3.spice $d/cut1_cmfb.spice "speed_b2 with 20 uA in the tail-gate and n-cascode-gate diodes"] \
    noise_a4 [list $d/noise_a4.spice $d/cut1_cmfb.spice "n sources at W 4.0 um, L 0.5 um"] \
    noise_g4 [list $d/noise_g4.spice $d/cut1_cmfb.spice "n sources W 5.0 L 1.0 um, reference cascode W 20.55 um, vcn up, input halves 8 fingers"] \
    cm_rep   [list $d/cm_rep.spice   $d/cm_rep_cmfb.spice "cmref from a 1/8 replica of the half circuit, Cs 50 fF"]]
# The benches run and the corner-temperatures of each: the worst of each row
# on the schematic of the first cut (doc/opamp.md) and ss 125 C.
set benches {opamp_ac {ss 125 ss -40 ff 125} opamp_swing {ss 125 ff 125} opamp_slew {ss 125 ss -40}
             opamp_power {ss 125 ff 125} opamp_noise {ff 125 ss 125}
             opamp_output_cm {ss -40 ss 125 ff 125 tt 27} opamp_cmfb {ss -40 ss 125 ff 125}}

if {![llength $argv]} {fail "usage: tclsh analysis/opamp_attempts.tcl ATTEMPT ... (one of: [dict keys $attempt] all)"}
set names {}
foreach a $argv {
    if {$a eq "all"} {lappend names {*}[dict keys $attempt]; continue}
    if {![dict exists $attempt $a]} {fail "unknown attempt '$a' (one of: [dict keys $attempt] all)"}
    lappend names $a
}
if {[auto_execok ngspice] eq ""} {fail "ngspice is not on the PATH"}
if {![file readable $kit]} {fail "$kit: missing (run from the project root)"}

set dirs {}
foreach a $names {
    lassign [dict get $attempt $a] ota cmfb what
    foreach f [list $ota $cmfb] {if {![file readable $f]} {fail "$f: missing (run from the project root)"}}
    foreach {b cts} $benches {
        set deck [slurp benches/$b.spice]
        if {![regexp -indices -lineanchor {^\.param vdd=} $deck at]} {fail "benches/$b.spice: no .param line"}
        set deck [string range $deck [lindex $at 0] end]
        foreach {c t} $cts {
            set dir build/attempts/opamp/$a/${b}_${c}_$t
            file mkdir $dir
            spit $dir/.spiceinit "set num_threads=1\n"
            spit $dir/run.sp "* $b bench on attempt $a ($what), $c $t C (analysis/opamp_attempts.tcl)\n.lib $root/$kit $c\n.temp $t\n.include $root/$ota\n.include $root/$cmfb\n$deck"
            lappend dirs $dir
        }
    }
}
# A run that stops (a bench's error: a CMFB not settled, an operating point
# off the settled state) is a result of the attempt: it is printed as ERROR
# with the bench's message, the other runs' figures are printed, and the
# script exits 1 at the end.
proc fail_later {msg} {error $msg}
rename fail fail_now
rename fail_later fail
catch {run_all $dirs}
rename fail fail_later
rename fail_now fail

set bad 0
foreach a $names {
    set out {}
    foreach {b cts} $benches {
        foreach {c t} $cts {
            set dir build/attempts/opamp/$a/${b}_${c}_$t
            set log [slurp $dir/run.log]
            set figs {}
            foreach line [split $log \n] {
                if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> n v]} {
                    if {![string is double -strict $v]} {fail "$dir/run.log: '$n' printed no number: '$v'"}
                    lappend figs "$n = [format %.4g $v]"
                }
            }
            if {[regexp -line {^Error:.*$} $log e]} {
                set figs [list "ERROR [string trim $e]"]
                incr bad
            } elseif {![llength $figs]} {
                set figs [list "ERROR no figure printed"]
                incr bad
            }
            lappend out "$a $b $c $t: [join $figs {, }]"
        }
    }
    spit build/attempts/opamp/$a/figures.txt "[join $out \n]\n"
    puts [join $out \n]
}
if {$bad} {
    puts stderr "opamp_attempts.tcl: $bad runs stopped with an error (ERROR above)"
    exit 1
}
