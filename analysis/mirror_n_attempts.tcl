#!/usr/bin/env tclsh
# mirror_n_attempts.tcl: the decks of the mirror_n_ratio_265 study, written
# and run again.  Each deck: the test kit's .lib section of the corner
# (tests/kit.lib: the kit's fet models, the same parameter and model files as
# the kit's own section), .temp, .param vdd=3.3, the mirror bench
# (benches/mirror.spice) from "Vvdd" to ".endc" unchanged but for one print
# line after each `op` (the bottom devices' drains, for the why), the
# subcircuits of mirror_p, mirror_n2 and mirror_p2 as netlist/ holds them,
# and the mirror_n of the variant (xschem/mirror_n.sch's devices at the
# variant's sizes; it also says which variant netlist/mirror_n.spice is).  One run folder a deck,
# build/attempts/mirror_n/VARIANT/CORNER_TEMP/, with a .spiceinit of the
# lines signoff writes; ngspice -b in each, at most 2 at once, one thread a
# run.
#
# Run:  tclsh analysis/mirror_n_attempts.tcl VARIANT ...   from the project root
#   VARIANT is a name of the table `variant` below, x0 (signoff's extracted
#   mirror_n, as the run left it in build/signoff/primitives/netlists/), or
#   `all` (every schematic variant):
#   a1    attempt 1, the cell as first drawn: both rows 7.265 um x 0.5 um
#   a2    attempt 2: cascode 11.625 um x 0.8 um (W/L kept, W scaled with L)
#   a3    attempt 3, drawn: cascode 13.70 um x 0.8 um (gm/Id 6 S/A kept)
#   c10 c10g c10w: the cascode at L 1.0 um (14.53, 18.40 and
#         7.265 um); b10 bc10 b08c10: a longer bottom device, alone or with
#         a longer cascode (the study's other points)
# Prints per variant the range and worst of each of the four mirror_n figures
# against its row's limit, and the bottom devices' drain voltages at the
# worst ratio; writes every figure to build/attempts/mirror_n/VARIANT/figures.txt.
# Exits 1 with a message on an unknown variant, a missing tool or file, an
# ngspice error line or exit, or a figure missing, non-numeric or miscounted;
# exits 0 when every figure was read (met or not: the table says which).

set root [pwd]
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set kit tests/kit.lib
set bench benches/mirror.spice
set cell netlist/mirror_n.spice
set others {netlist/mirror_p.spice netlist/mirror_n2.spice netlist/mirror_p2.spice}
set extracted build/signoff/primitives/netlists/mirror_n.spice
set corners {tt ss ff}
set temps {-40 27 125}
# The lines that signoff writes into its .spiceinit.
set spiceinit {{set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}
    {set ngbehavior=hsa}}
# The rows (signoff/primitives.toml; limits from analysis/parts.tcl, line
# limit_mirror_ratio_pct and limit_mirror_n_rout_kohm): figure {min max}.
set rows {
    err_n_065_pct   {-4.37 4.37}
    rout_n_065_kohm {54.3 {}}
    err_n_265_pct   {-4.37 4.37}
    rout_n_265_kohm {118.6 {}}
}
# The bench's figures of mirror_n, one a run each, and the drains printed
# after each op (2: at 0.65 V, then at 2.65 V).
set counts {err_n_065_pct 1 rout_n_065_kohm 1 err_n_265_pct 1 rout_n_265_kohm 1
    v(xmn.xr) 2 v(xmn.xo) 2 v(iref_n) 2 v(vc_n) 2}
set jobs 2

# ---- the variants ---------------------------------------------------------------
# name -> {wb lb wc lc}: the bottom row's and the cascode row's finger width
# and gate length (um); the reference 1 finger and the output 3 in each row,
# the off fingers as the cell draws them (lib/nutcap/mirror.tcl, 7 a row),
# each row's at its own size.  A W scaled with L keeps the current density
# W/L: the same Vov in strong inversion, the same Vgs but for the short-
# channel terms.
set variant [dict create \
    a1   {7.265 0.5 7.265 0.5} \
    a2   {7.265 0.5 11.625 0.8} \
    a3   {7.265 0.5 13.70 0.8} \
    c10  {7.265 0.5 14.53 1.0} \
    c10w {7.265 0.5 7.265 1.0} \
    b10  {14.53 1.0 7.265 0.5} \
    bc10 {14.53 1.0 14.53 1.0} \
    b08c10 {11.625 0.8 14.53 1.0} \
    c10g {7.265 0.5 18.40 1.0}]

proc fail {msg} {
    puts stderr "mirror_n_attempts: $msg"
    exit 1
}

# Files, deck sections and the ngspice runs: analysis/ngruns.tcl.
source [file join [file dirname [file normalize [info script]]] ngruns.tcl]

# The schematic mirror_n at the sizes {wb lb wc lc}: the devices of
# xschem/mirror_n.sch (its nets, one line a device as xschem writes it),
# each row's at its own W and L: the reference's and the output's bottom
# (M1, M2) and cascode (M3, M4) fingers, and the off fingers across two nets
# (gate on vss) of each row as lib/nutcap/mirror.tcl lays them: bottom row
# vss-xr and vss-xo, cascode row out-vss (2), iref-out, vss-xr, vss-xo.
set cell_devices {
    XM1 {xr iref vss} b 1   XM2 {xo iref vss} b 3
    XM3 {iref vc xr} c 1    XM4 {out vc xo} c 3
    XMD1 {vss vss xr} b 1   XMD2 {vss vss xo} b 1
    XMD3 {out vss vss} c 2  XMD4 {iref vss out} c 1
    XMD5 {vss vss xr} c 1   XMD6 {vss vss xo} c 1
}
proc device_line {name nets w l m} {
    return "$name [join $nets] vss sky130_fd_pr__nfet_g5v0d10v5 L=$l W=$w nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=$m m=$m"
}
proc schematic_cell {sizes} {
    global cell_devices
    lassign $sizes wb lb wc lc
    set lines [list ".subckt mirror_n iref out vc vss"]
    foreach {name nets row m} $cell_devices {
        if {$row eq "b"} {set w $wb; set l $lb} else {set w $wc; set l $lc}
        lappend lines [device_line $name $nets $w $l $m]
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Which variant netlist/mirror_n.spice (xschem's netlist of the cell) is:
# its device lines against each variant's, W and L as numbers.
proc netlist_variant {} {
    global cell variant cell_devices
    set sub [section [slurp $cell] {^\.subckt mirror_n } {^\.ends} $cell]
    set have {}
    foreach line [split $sub \n] {
        if {[regexp {^(XM\w+) (\S+) (\S+) (\S+) (\S+) \S+ L=(\S+) W=(\S+) .* m=(\S+)$} $line -> n d g s b l w m]} {
            lappend have [list $n $d $g $s [expr {double($w)}] [expr {double($l)}] $m]
        }
    }
    dict for {v sizes} $variant {
        lassign $sizes wb lb wc lc
        set want {}
        foreach {name nets row m} $cell_devices {
            if {$row eq "b"} {set w $wb; set l $lb} else {set w $wc; set l $lc}
            lappend want [list $name {*}$nets [expr {double($w)}] [expr {double($l)}] $m]
        }
        if {[lsort $want] eq [lsort $have]} {return $v}
    }
    return {}
}

proc extracted_cell {} {
    global extracted
    if {![file exists $extracted]} {
        fail "$extracted: missing; run `signoff run signoff/primitives.toml` first (after `make layout`)"
    }
    set gds build/layout/mirror_n.gds
    if {[file exists $gds] && [file mtime $gds] > [file mtime $extracted]} {
        puts stderr "mirror_n_attempts: note: $extracted is older than $gds; its figures are of the layout signoff extracted then"
    }
    return [section [slurp $extracted] {^\.subckt mirror_n } {^\.ends} $extracted]
}

# ---- the decks ----------------------------------------------------------------

proc write_deck {dir name corner temp sub} {
    global root kit bench spiceinit others
    set text [slurp [file join $root $bench]]
    set body [section $text {^Vvdd } {^\.endc} $bench]
    # One print after each op: the reference's and the output's bottom
    # drains (xr, xo), the reference's gate node (iref) and vc.
    set n 0
    set lines {}
    foreach line [split $body \n] {
        lappend lines $line
        if {$line eq "op"} {
            lappend lines "print v(xmn.xr) v(xmn.xo) v(iref_n) v(vc_n)"
            incr n
        }
    }
    if {$n != 2} {fail "$bench: $n lines `op` (2 expected)"}
    set subs {}
    foreach f $others {
        set c [file rootname [file tail $f]]
        lappend subs [section [slurp [file join $root $f]] "^\\.subckt $c " {^\.ends} $f]
    }
    file mkdir $dir
    spit [file join $dir run.sp] [join [list \
        "* mirror_n_ratio_265 study, variant $name, $corner $temp C (analysis/mirror_n_attempts.tcl)" \
        ".lib [file join $root $kit] $corner" ".temp $temp" ".param vdd=3.3" \
        [join $lines \n] $sub {*}$subs ".end"] \n]\n
    spit [file join $dir .spiceinit] [join $spiceinit \n]\n
}

# ---- the figures ------------------------------------------------------------------

proc figures {dir} {
    global counts
    set log [file join $dir run.log]
    set fig [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {\yerror\y|\yfatal\y|aborted|too small|singular|no such|unknown|can.?not|can't|could not|warning} $line]} {
            fail "$log: $line"
        }
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [dict exists $counts $name]} {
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

proc study {name sub cts} {
    set dirs {}
    foreach ct $cts {
        lassign $ct corner temp
        set dir [file join build attempts mirror_n $name ${corner}_$temp]
        write_deck $dir $name $corner $temp $sub
        lappend dirs $dir
    }
    run_all $dirs
    set out {}
    foreach ct $cts dir $dirs {lappend out [list {*}$ct [figures $dir]]}
    return $out
}

# Per figure: range, worst against the limit (the least margin) and where,
# met or not; the bottom drains at the worst 2.65 V ratio.  Writes the table.
proc summary {name runs} {
    global rows
    set table "# corner temp_C err_n_065_pct rout_n_065_kohm err_n_265_pct rout_n_265_kohm xr_065_V xo_065_V xr_265_V xo_265_V iref_V vc_V\n"
    set met 1
    foreach r $runs {
        lassign $r corner temp fig
        lassign [dict get $fig v(xmn.xr)] xr1 xr2
        lassign [dict get $fig v(xmn.xo)] xo1 xo2
        append table [format "%s %s %.6f %.4f %.6f %.4f %.4f %.4f %.4f %.4f %.4f %.4f\n" $corner $temp \
            [dict get $fig err_n_065_pct] [dict get $fig rout_n_065_kohm] \
            [dict get $fig err_n_265_pct] [dict get $fig rout_n_265_kohm] \
            $xr1 $xo1 $xr2 $xo2 [lindex [dict get $fig v(iref_n)] 0] [lindex [dict get $fig v(vc_n)] 0]]
    }
    spit [file join build attempts mirror_n $name figures.txt] $table
    dict for {f lim} $rows {
        lassign $lim lo hi
        set vals {}
        set worst {}
        foreach r $runs {
            lassign $r corner temp fig
            set v [dict get $fig $f]
            lappend vals $v
            # Margin to the nearer limit (in the figure's unit).
            set m 1e30
            if {$lo ne ""} {set m [expr {min($m, $v - $lo)}]}
            if {$hi ne ""} {set m [expr {min($m, $hi - $v)}]}
            if {$worst eq "" || $m < [lindex $worst 0]} {set worst [list $m $v "$corner $temp C" $fig]}
        }
        lassign $worst m v at fig
        set ok [expr {$m >= 0}]
        if {!$ok} {set met 0}
        set unit [expr {[string match *pct $f] ? "%" : "kohm"}]
        set lims [expr {$hi eq "" ? ">= $lo" : "+-$hi"}]
        set extra ""
        if {$f eq "err_n_265_pct" || $f eq "err_n_065_pct"} {
            set i [expr {$f eq "err_n_065_pct" ? 0 : 1}]
            set extra [format " (there Vds xr %.4f V, xo %.4f V)" \
                [lindex [dict get $fig v(xmn.xr)] $i] [lindex [dict get $fig v(xmn.xo)] $i]]
        }
        puts [format "%s: %-16s %9.4f to %9.4f %s; worst %.4f %s at %s, margin %.4f %s (limit %s %s) %s%s" \
            $name $f [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals] $unit $v $unit $at \
            $m $unit $lims $unit [expr {$ok ? "met" : "NOT MET"}] $extra]
    }
    puts "$name: [expr {$met ? {every mirror_n row met} : {a mirror_n row not met}}] at [llength $runs] corner-temperatures"
}

# ---- main ---------------------------------------------------------------------------

set all_cts {}
foreach c $corners {foreach t $temps {lappend all_cts [list $c $t]}}
set usage "usage: tclsh analysis/mirror_n_attempts.tcl VARIANT ... (VARIANT: [join [concat [dict keys $variant] x0 all] {, }])"
if {![llength $argv]} {fail $usage}
set names {}
foreach v $argv {
    if {$v eq "all"} {lappend names {*}[dict keys $variant]; continue}
    if {![dict exists $variant $v] && $v ne "x0"} {fail "unknown variant `$v`; $usage"}
    lappend names $v
}
foreach f [list $bench $cell $kit {*}$others] {slurp $f}
if {[auto_execok ngspice] eq ""} {fail "ngspice: not found on PATH"}
set drawn [netlist_variant]
puts "$cell: [expr {$drawn eq {} ? {no variant of the table} : "variant $drawn"}]"

foreach v $names {
    if {$v eq "x0"} {
        set sub [extracted_cell]
    } else {
        set sizes [dict get $variant $v]
        puts "$v: bottom W/L [lindex $sizes 0]/[lindex $sizes 1] um, cascode W/L [lindex $sizes 2]/[lindex $sizes 3] um (schematic)"
        set sub [schematic_cell $sizes]
    }
    summary $v [study $v $sub $all_cts]
}
