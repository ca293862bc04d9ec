#!/usr/bin/env tclsh
# devices_post.tcl: reads the nine runs of analysis/devices.spice (tt, ss, ff
# each at -40, 27 and 125 C; `make devices` leaves build/devices/RUN.spice,
# .log and .txt, RUN as ss_125) and writes analysis/devices.tcl, the gm/Id
# table of the hand analysis (Nutcap architecture, sections 2 and 7).
#
# For each type, L and |Vds|, at gm/Id = 6, 8, 10, 12 and 14 S/A, linear
# interpolation between the two sweep points (2 mV apart) that bracket the
# value on the strong-inversion side of the sweep (the last falling
# crossing).  A value above the sweep's highest gm/Id is written as
# {unreached PEAK}, never extrapolated.  Figures, W = 10 um drawn:
#   id_w    |Id|/W, uA/um
#   gm_gds  gm/gds
#   ft      gm / (2 pi cgg,t), GHz, cgg,t = cgg + cgso + cgdo: ngspice's
#           BSIM4 cgg is the intrinsic part only (cgbo is 0 in this model)
#   cgg_w   cgg,t / W, fF/um
#   cdd_w   (cdd + cgdo + capbd) / W, fF/um: the drain's capacitance with
#           gate, source and body at AC ground; the junction is the one of
#           ad = 0.29 um x W, pd = 2 (W + 0.29 um) (one finger, nf = 1)
#   vdsat   |Vdsat| from BSIM4, V
#   vov     |Vgs| - |Vth|, V (terminal Vgs; negative below threshold)
#   vgs     |Vgs| at the terminals, V
#   gmid_max  the sweep's highest gm/Id, S/A: a value near it sits on the
#           flat top of the curve, where Id/W moves fast with gm/Id
# and, at L 0.5 um, |Vds| 1 V, gm/Id 10 S/A: gamma = S_id / (4 k T gm),
# S_id the drain noise current density at the lowest frequency of the noise
# sweep where the 1/f part is under 1 % of it (the frequency goes into the
# table's comment).  The device's gm, gds, id and capacitances are the
# instance's own (BSIM4 op values, taken at its inner nodes; the 13 ohm of
# nrs x rsh at W 10 um lowers the terminal gm by gm x Rs, under 1.5 %).
#
# Run: tclsh analysis/devices_post.tcl   (from the project's root)
# It fails with a message on a missing or short file, an ngspice error in a
# log, a run at another corner or temperature than its name, a value that
# is no number, a sweep not monotonic where it is read, and a noise figure
# that is not positive or a device not in saturation there.  The comment
# block of the kit's mismatch figures in analysis/devices.tcl (between its
# two '# ---- mismatch' markers) is carried over unchanged.
# Sourced (tests/devices.test), it only defines namespace devices_post.

namespace eval devices_post {
    # W drawn (um), Boltzmann's constant (J/K), the runs (corner, temp in C),
    # the deck's device tags, the gm/Id values (S/A), the points of the dc sweep
    # and of the noise sweep, the largest 1/f share of S_id for gamma.
    variable W_um 10.0
    variable kB 1.380649e-23
    variable runs {tt -40 tt 27 tt 125 ss -40 ss 27 ss 125 ff -40 ff 27 ff 125}
    variable types {n p}
    variable lengths {0.5 050 0.8 080 1.0 100}
    variable vdss {0.325 0325 1.0 1000}
    variable gmids {6 8 10 12 14}
    variable npts 1651
    variable nfreq 41
    variable flicker_max 0.01
    variable out analysis/devices.tcl

    proc readfile {path} {
        if {![file readable $path]} { error "devices_post: no file $path (run `make devices`)" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    proc num {what v} {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "devices_post: $what is not a number: '$v'"
        }
        return $v
    }

    # The log of one run: no ngspice error, every analysis at temp C, and the
    # 'devices.NAME = value' lines as a dict.
    proc read_log {run corner temp} {
        set deck [readfile build/devices/$run.spice]
        if {![regexp -line {^\.lib\s+\S+/sky130\.lib\.spice\s+(\S+)\s*$} $deck -> c] || $c ne $corner} {
            error "devices_post: build/devices/$run.spice does not load the kit's $corner section"
        }
        set text [readfile build/devices/$run.log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed|checkvalid|[Tt]imestep too small|aborted|no such vector|\mnan\M).*$} $text]
        if {[llength $bad]} { error "devices_post: build/devices/$run.log: [join $bad { | }]" }
        set temps [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
        if {[llength $temps] == 0} { error "devices_post: build/devices/$run.log: no analysis ran" }
        foreach {- t} $temps {
            if {abs([num "TEMP in $run.log" $t] - $temp) > 1e-6} {
                error "devices_post: build/devices/$run.log ran at $t C, not $temp C"
            }
        }
        set d {}
        foreach line [split $text \n] {
            if {[regexp {^devices\.(\w+) = (\S+)$} [string trim $line] -> name v]} {
                dict set d $name [num "$name in $run.log" $v]
            }
        }
        return $d
    }

    # The blocks of build/devices/RUN.txt: dict of block name -> dict of column
    # -> list.  A sweep block is named by its device (n_050_0325), a noise
    # block by its type (noise_n); a column by the BSIM4 name (id, gm, ...) or
    # total, flicker, thermal for the noise densities.
    proc read_data {run} {
        set names {}
        set name {}
        foreach line [split [readfile build/devices/$run.txt] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[llength $w] == 0} continue
            if {[lindex $w 0] eq "v-sweep"} {
                set cols {vgs}
                set name {}
                foreach c [lrange $w 1 end] {
                    if {![regexp {^@m\.x([np]_\d{3}_\d{4})\.xm1\.msky130_fd_pr__[np]fet_g5v0d10v5\[(\w+)\]$} $c -> dev q]} {
                        error "devices_post: $run.txt: unknown column '$c'"
                    }
                    if {$name ne "" && $dev ne $name} { error "devices_post: $run.txt: two devices in one block" }
                    set name $dev
                    lappend cols $q
                }
            } elseif {[lindex $w 0] eq "frequency"} {
                if {[llength $w] != 4 || [lindex $w 1] ne "onoise_spectrum"
                    || ![regexp {^onoise\.m\.x([np])z\.xm1\.msky130_fd_pr__[np]fet_g5v0d10v5\.1overf$} [lindex $w 2] -> t]
                    || ![string match "onoise.m.x${t}z.*.id" [lindex $w 3]]} {
                    error "devices_post: $run.txt: unknown noise block '$line'"
                }
                set name noise_$t
                set cols {freq total flicker thermal}
            } else {
                if {$name eq ""} { error "devices_post: $run.txt: data before a header" }
                if {[llength $w] != [llength $cols]} { error "devices_post: $run.txt: short line '$line'" }
                foreach c $cols v $w { lappend col($name,$c) [num "$name $c in $run.txt" $v] }
                continue
            }
            if {$name in $names} { error "devices_post: $run.txt: $name twice (was the file removed before the run?)" }
            lappend names $name
            dict set cols_of $name $cols
        }
        set blocks {}
        foreach name $names {
            foreach c [dict get $cols_of $name] {
                if {![info exists col($name,$c)]} { error "devices_post: $run.txt: $name has no data" }
                dict set blocks $name $c $col($name,$c)
            }
        }
        return $blocks
    }

    # The figures at gm/Id = target of one device's sweep, or {unreached PEAK}.
    proc at_gmid {what sweep target} {
        variable W_um; variable npts
        foreach q {vgs id gm gds vth vdsat cgg cgso cgdo cdd capbd} {
            if {![dict exists $sweep $q]} { error "devices_post: $what: no column $q" }
            set $q [dict get $sweep $q]
            if {[llength [set $q]] != $npts} { error "devices_post: $what: $q has [llength [set $q]] points, not $npts" }
        }
        set g {}
        foreach a $id b $gm {
            lappend g [expr {$a > 0 ? $b/$a : 0.0}]
        }
        set peak [tcl::mathfunc::max {*}$g]
        if {$peak < $target} { return [list unreached [format %.3g $peak]] }
        # Last falling crossing: g(i) >= target > g(i+1), scanning down from the top.
        set n [llength $g]
        if {[lindex $g end] >= $target} { error "devices_post: $what: gm/Id $target S/A lies above the sweep's end" }
        for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
            if {[lindex $g $i] >= $target} break
        }
        set g0 [lindex $g $i]; set g1 [lindex $g [expr {$i + 1}]]
        # The sweep must fall monotonically over the next points up, or the
        # crossing is a wiggle rather than the curve.
        for {set j $i} {$j < [expr {min($i + 10, $n - 1)}]} {incr j} {
            if {[lindex $g [expr {$j + 1}]] >= [lindex $g $j]} {
                error "devices_post: $what: gm/Id is not falling near $target S/A (Vgs [lindex $vgs $j] V)"
            }
        }
        set x [expr {($g0 - $target) / ($g0 - $g1)}]
        foreach q {vgs id gm gds vth vdsat cgg cgso cgdo cdd capbd} {
            set a [lindex [set $q] $i]; set b [lindex [set $q] [expr {$i + 1}]]
            set v($q) [expr {$a + $x * ($b - $a)}]
        }
        set cggt [expr {$v(cgg) + $v(cgso) + $v(cgdo)}]
        set cddt [expr {$v(cdd) + $v(cgdo) + $v(capbd)}]
        foreach q {id gm gds} {
            if {$v($q) <= 0} { error "devices_post: $what: $q is not positive at gm/Id $target S/A" }
        }
        if {$cggt <= 0 || $cddt <= 0} { error "devices_post: $what: a capacitance is not positive at gm/Id $target S/A" }
        set pi [expr {acos(-1)}]
        return [list \
            id_w   [format %.4g [expr {abs($v(id)) / $W_um * 1e6}]] \
            gm_gds [format %.4g [expr {$v(gm) / $v(gds)}]] \
            ft     [format %.4g [expr {$v(gm) / (2 * $pi * $cggt) / 1e9}]] \
            cgg_w  [format %.4g [expr {$cggt / $W_um * 1e15}]] \
            cdd_w  [format %.4g [expr {$cddt / $W_um * 1e15}]] \
            vdsat  [format %.4f [expr {abs($v(vdsat))}]] \
            vov    [format %.4f [expr {abs($v(vgs)) - abs($v(vth))}]] \
            vgs    [format %.4f [expr {abs($v(vgs))}]] \
            gmid_max [format %.4g $peak]]
    }

    # gamma of one type from the noise block and the operating point in the log.
    proc noise_gamma {what nz op t temp} {
        variable kB; variable flicker_max; variable nfreq
        foreach q {freq total flicker thermal} {
            set $q [dict get $nz $q]
            if {[llength [set $q]] != $nfreq} { error "devices_post: $what: $q has [llength [set $q]] points, not $nfreq" }
        }
        foreach q {gm_s id_a vds_v vdsat_v} {
            if {![dict exists $op noise_${t}_$q]} { error "devices_post: $what: the log printed no devices.noise_${t}_$q" }
            set $q [dict get $op noise_${t}_$q]
        }
        if {abs($gm_s / $id_a - 10) > 0.1} { error "devices_post: $what: the noise device sits at gm/Id [expr {$gm_s/$id_a}] S/A, not 10" }
        if {abs($vds_v) <= abs($vdsat_v)} { error "devices_post: $what: the noise device is not in saturation (|Vds| $vds_v V, |Vdsat| $vdsat_v V)" }
        foreach f $freq s $total fl $flicker th $thermal {
            if {$s <= 0 || $th <= 0 || $fl < 0} {
                error "devices_post: $what: a noise density is not positive at $f Hz (total $s, thermal $th, 1/f $fl A^2/Hz)"
            }
            if {$fl / $s < $flicker_max} {
                set g [expr {$s / (4 * $kB * ($temp + 273.15) * $gm_s)}]
                return [list [format %.4g $g] $f [expr {$fl / $s}]]
            }
        }
        error "devices_post: $what: the 1/f part is over [expr {100*$flicker_max}] % up to [lindex $freq end] Hz"
    }

    # Read the nine runs, interpolate, write the table.
    proc main {} {
        variable runs; variable types; variable lengths; variable vdss; variable gmids; variable out
        set lines {}
        foreach {corner temp} $runs {
            set run ${corner}_$temp
            set op [read_log $run $corner $temp]
            set data [read_data $run]
            lappend lines "" "# ---- $corner $temp C: id_w uA/um, gm_gds 1, ft GHz, cgg_w fF/um, cdd_w fF/um, vdsat V, vov V, vgs V, gmid_max S/A; gamma 1 ----"
            foreach t $types {
                foreach {l ltag} $lengths {
                    foreach {vds vtag} $vdss {
                        set dev ${t}_${ltag}_$vtag
                        if {![dict exists $data $dev]} { error "devices_post: build/devices/$run.txt holds no sweep of $dev" }
                        foreach gmid $gmids {
                            set fig [at_gmid "$run $dev" [dict get $data $dev] $gmid]
                            lappend lines "dict set devices $corner,$temp $t $l $vds $gmid [list $fig]"
                        }
                    }
                }
                if {![dict exists $data noise_$t]} { error "devices_post: build/devices/$run.txt holds no noise block of $t" }
                lassign [noise_gamma "$run noise $t" [dict get $data noise_$t] $op $t $temp] g f fr
                lappend lines [format "# gamma %s: S_id at %.3g GHz, the 1/f part %.2f %% of it" $t [expr {$f/1e9}] [expr {100*$fr}]]
                lappend lines "dict set devices $corner,$temp $t 0.5 1.0 10 gamma $g"
            }
        }

        # ---- the mismatch block of the old table, carried over ----
        set mismatch {}
        if {[file exists $out]} {
            set old [split [readfile $out] \n]
            set a [lsearch -regexp $old {^# ---- mismatch}]
            set b [lsearch -regexp $old {^# ---- end of mismatch}]
            if {($a < 0) != ($b < 0) || $b < $a} { error "devices_post: $out: the mismatch block's markers are broken" }
            if {$a >= 0} { set mismatch [lrange $old $a $b] }
        }

        # ---- write ----
        if {[catch {exec ngspice --version} v] || ![regexp {ngspice-\d+} $v version]} { error "devices_post: no ngspice version ($v)" }
        set f [open $out.tmp w]
        puts $f "# generated by analysis/devices_post.tcl from analysis/devices.spice (make devices); do not edit"
        puts $f "# gm/Id data of sky130_fd_pr__nfet_g5v0d10v5 (n) and sky130_fd_pr__pfet_g5v0d10v5 (p),"
        puts $f "# measured with $version and the kit's models (.lib tt, ss, ff; .temp -40, 27, 125 C):"
        puts $f "# W 10 um in one finger, Vsb 0 V, |Vgs| swept 0 to 3.3 V in 2 mV steps, the figures"
        puts $f "# interpolated at each gm/Id (S/A).  Read with device_data (analysis/devdata.tcl):"
        puts $f "#   device_data \$devices ss,125 p 0.5 1.0 10 id_w"
        puts $f "# keys: corner,temp (C)  type  L (um)  |Vds| (V)  gm/Id (S/A)  figure."
        puts $f "# Figures (analysis/devices_post.tcl says how each is taken):"
        puts $f "#   id_w uA/um; gm_gds 1; ft GHz = gm/(2 pi (cgg + cgso + cgdo)); cgg_w fF/um, the"
        puts $f "#   same cgg with its overlaps; cdd_w fF/um = (cdd + cgdo + capbd)/W, the junction of"
        puts $f "#   ad = 0.29 um x W; vdsat V; vov V = |Vgs| - |Vth|; vgs V; gmid_max S/A, the sweep's"
        puts $f "#   highest gm/Id (near it Id/W moves fast); gamma = S_id/(4 k T gm)"
        puts $f "#   at L 0.5 um, |Vds| 1 V, gm/Id 10 S/A.  {unreached PEAK}: gm/Id not reached, PEAK"
        puts $f "#   the sweep's highest gm/Id in S/A."
        puts $f "set devices {}"
        foreach line $lines { puts $f $line }
        if {[llength $mismatch]} {
            puts $f ""
            foreach line $mismatch { puts $f $line }
        }
        close $f
        file rename -force $out.tmp $out
        puts "devices_post: wrote $out ([llength $lines] lines of data and comments)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    devices_post::main
}
