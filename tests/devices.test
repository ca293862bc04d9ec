# Tests of the gm/Id table analysis/devices.tcl (written by
# analysis/devices_post.tcl from the runs of analysis/devices.spice, `make
# devices`) and of its lookup device_data (analysis/devdata.tcl):
#   the file starts with its generated line and holds every key the hand
#   analysis reads (9 corner-temperatures, n and p, L 0.5, 0.8, 1.0 um,
#   |Vds| 0.325 and 1.0 V, gm/Id 6 to 14 S/A, each figure, gamma);
#   device_data returns the table's value and fails with a message on a
#   missing key, a gm/Id not reached, a garbled value or point;
#   devices_post's interpolation on a known curve (EKV, hand values), and
#   its refusal of a missing run;
#   two points against ngspice (one run, the kit's models at ss, about 4 s):
#   a device of W 4 um biased by a current source at the table's Id/W x W
#   gives gm/Id within 10 % and gm/gds within 15 % of the table, |Vgs|
#   within 25 mV, and (the p point) the gate capacitance of an AC run
#   within 10 % of cgg_w, which holds the overlaps.  The points: p L 0.5 um
#   |Vds| 1.0 V gm/Id 10 S/A at ss 125 C, and n L 0.8 um |Vds| 0.325 V
#   gm/Id 8 S/A at ss -40 C (the same run, `option temp`: the models load
#   once).  The log goes to build/tests/devices/.

namespace eval devtest {
    variable lib {}
    variable runs {}

    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # analysis/devdata.tcl, devices.tcl and devices_post.tcl, sourced once
    # into their own interpreter (their globals stay out of the suite's).
    proc call {args} {
        variable lib
        if {$lib eq ""} {
            set lib [interp create]
            foreach f {analysis/devdata.tcl analysis/devices.tcl analysis/devices_post.tcl} {
                if {![file readable $f]} { interp delete $lib; set lib {}; error "no file $f" }
                $lib eval [list source [file join $::nutcap_root $f]]
            }
        }
        return [$lib eval $args]
    }
    proc table {} { return [call set devices] }

    # 'fail: message' or 'pass' for a device_data call on a table.
    proc lookup {devices args} {
        if {[catch {call device_data $devices {*}$args} msg]} { return "fail: $msg" }
        return "pass: $msg"
    }

    # 'ok' if got/want - 1 lies within +-tol (same sign), else the figures.
    proc ratio {what got want tol} {
        if {$want != 0 && $got/$want > 0 && abs($got/$want - 1) <= $tol} { return ok }
        return "$what: $got, against $want, tolerance [expr {100*$tol}] %"
    }
    proc near {what got want tol} {
        if {abs($got - $want) <= $tol} { return ok }
        return "$what: $got, against $want, tolerance $tol"
    }

    # The check deck: the kit's section ss with only the fet and MIM files
    # (tests/kit.lib), against the table made with the kit's own sections
    # (analysis/devices.spice): this test also holds kit.lib to the kit.
    # Two W 4 um devices, each biased at the table's
    # current with its drain on a source at |Vds|; the gate follows the
    # current error x 10 Gohm (Id within 0.1 nA of It).  A loop that sets
    # the gate from the drain voltage instead latches the p device off:
    # its drain junction to the body holds the drain.
    variable deck {* devices check: two points of analysis/devices.tcl against ngspice .op at W 4 um
.lib @KIT@ ss
.temp 125
* p: L 0.5 um, |Vds| 1.0 V, It = the table's Id/W at gm/Id 10 S/A, ss 125 C, x 4 um.
Vd1 x1 0 dc -1.0
I1 0 e1 dc @I1@
F1 e1 0 Vd1 1
R1 e1 0 10g
E1 g1 0 e1 0 -1
XP1 x1 g1 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Its twin at the same gate voltage, for Cgg,t = Im(Ig) / (2 pi f) at 1 MHz.
Vgt gt 0 dc 0 ac 1
Vdt dt 0 dc -1.0
XPT dt gt 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* n: L 0.8 um, |Vds| 0.325 V, It = the table's Id/W at gm/Id 8 S/A, ss -40 C, x 4 um.
Vd2 x2 0 dc 0.325
I2 0 e2 dc @I2@
F2 e2 0 Vd2 -1
R2 e2 0 10g
E2 g2 0 e2 0 1
XN2 x2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
set num_threads=1
op
let gm = @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let id = @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]
let gds = @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds]
let gm_id = gm/id
let gm_gds = gm/gds
let vgs = -v(g1)
let idt = id/1u
echo "check.p_gm_id = $&gm_id"
echo "check.p_gm_gds = $&gm_gds"
echo "check.p_vgs_v = $&vgs"
echo "check.p_id_ua = $&idt"
let vg = v(g1)
alter vgt dc = $&vg
ac lin 1 1meg 1meg
let cgg_w = abs(imag(i(vgt)))/(2*pi*1e6)/4/1f
echo "check.p_cgg_w_ffum = $&cgg_w"
option temp=-40
op
let gm = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let gds = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gm_id = gm/id
let gm_gds = gm/gds
let vgs = v(g2)
let idt = id/1u
echo "check.n_gm_id = $&gm_id"
echo "check.n_gm_gds = $&gm_gds"
echo "check.n_vgs_v = $&vgs"
echo "check.n_id_ua = $&idt"
.endc
.end
}

    # Run the check deck with the table's currents; its 'check.NAME = value'
    # lines as a dict.  A missing tool or kit, an error in the log, a
    # missing line or a value that is no number is an error.
    proc check_run {} {
        variable runs
        if {[dict size $runs]} { return $runs }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
        if {![file readable $kit]} { error "no kit models at $kit" }
        set t [table]
        set i1 [expr {[call device_data $t ss,125 p 0.5 1.0 10 id_w] * 4}]
        set i2 [expr {[call device_data $t ss,-40 n 0.8 0.325 8 id_w] * 4}]
        variable deck
        file mkdir build/tests/devices
        set path build/tests/devices/check.spice
        set f [open $path w]; puts -nonewline $f [string map [list @I1@ ${i1}u @I2@ ${i2}u @KIT@ [file join $::nutcap_root tests/kit.lib]] $deck]; close $f
        set log build/tests/devices/check.log
        if {[catch {exec ngspice -b $path >& $log} msg]} { error "ngspice -b $path failed ($msg); see $log" }
        set text [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed|checkvalid|[Tt]imestep too small|aborted|no such vector).*$} $text]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        set d {}
        foreach line [split $text \n] {
            if {![regexp {^check\.(\w+) = (.*)$} [string trim $line] -> name v]} continue
            if {![string is double -strict $v]} { error "$path: '$name' printed no number: '$v'" }
            dict set d $name $v
        }
        foreach k {p_gm_id p_gm_gds p_vgs_v p_id_ua p_cgg_w_ffum n_gm_id n_gm_gds n_vgs_v n_id_ua} {
            if {![dict exists $d $k]} { error "$path printed no check.$k" }
        }
        dict set d i1_ua $i1
        dict set d i2_ua $i2
        set runs $d
        return $d
    }
}

# ---- the file and its keys ----

test devices-generated-line {analysis/devices.tcl starts with its generated line} -body {
    set f [open analysis/devices.tcl]; gets $f line; close $f
    set line
} -result {# generated by analysis/devices_post.tcl from analysis/devices.spice (make devices); do not edit}

test devices-every-key {every key the hand analysis reads is in the table, with a number for each figure (or unreached), and no other key} -body {devtest::local {
    set t [devtest::table]
    set r {}
    set cts {}
    foreach c {tt ss ff} { foreach temp {-40 27 125} { lappend cts $c,$temp } }
    set figs {id_w gm_gds ft cgg_w cdd_w vdsat vov vgs gmid_max}
    if {[lsort [dict keys $t]] ne [lsort $cts]} { lappend r "corner,temp keys: [dict keys $t]" }
    set reached 0
    foreach ct $cts {
        foreach type {n p} {
            foreach l {0.5 0.8 1.0} {
                foreach vds {0.325 1.0} {
                    foreach gmid {6 8 10 12 14} {
                        set key [list $ct $type $l $vds $gmid]
                        if {![dict exists $t {*}$key]} { lappend r "missing $key"; continue }
                        set p [dict get $t {*}$key]
                        set want $figs
                        if {$key eq [list $ct $type 0.5 1.0 10]} { lappend want gamma }
                        if {[dict exists $p unreached]} {
                            set pk [dict get $p unreached]
                            if {[dict size $p] != 1 || ![string is double -strict $pk] || $pk >= $gmid} { lappend r "$key: bad unreached entry '$p'" }
                            continue
                        }
                        incr reached
                        if {[lsort [dict keys $p]] ne [lsort $want]} { lappend r "$key: figures [dict keys $p]" }
                        foreach k [dict keys $p] {
                            if {![string is double -strict [dict get $p $k]]} { lappend r "$key $k: '[dict get $p $k]'" }
                        }
                    }
                    if {[lsort -real [dict keys [dict get $t $ct $type $l $vds]]] ne {6 8 10 12 14}} { lappend r "$ct $type $l $vds: gm/Id keys [dict keys [dict get $t $ct $type $l $vds]]" }
                }
                if {[lsort [dict keys [dict get $t $ct $type $l]]] ne {0.325 1.0}} { lappend r "$ct $type $l: |Vds| keys" }
            }
            if {[lsort [dict keys [dict get $t $ct $type]]] ne {0.5 0.8 1.0}} { lappend r "$ct $type: L keys" }
            if {![dict exists $t $ct $type 0.5 1.0 10 gamma]} { lappend r "$ct $type: no gamma" }
        }
        if {[lsort [dict keys [dict get $t $ct]]] ne {n p}} { lappend r "$ct: type keys" }
    }
    # The design's points (gm/Id 6 to 12 S/A at |Vds| 1 V) are all reached.
    foreach ct $cts { foreach type {n p} { foreach l {0.5 0.8 1.0} { foreach gmid {6 8 10 12} {
        if {[dict exists $t $ct $type $l 1.0 $gmid unreached]} { lappend r "$ct $type $l 1.0 $gmid: unreached" }
    }}}}
    if {$reached < 500} { lappend r "only $reached points reached" }
    expr {[llength $r] ? $r : "ok"}
}} -result ok

test devices-physics {within each sweep: Id/W falls and |Vgs| falls as gm/Id rises; fT, Cgg/W, Cdd/W, |Vdsat| positive; gmid_max at least gm/Id; gamma 0.3 to 2} -body {devtest::local {
    set t [devtest::table]
    set r {}
    dict for {ct a} $t { dict for {type b} $a { dict for {l c} $b { dict for {vds d} $c {
        set last {}
        foreach gmid {6 8 10 12 14} {
            set p [dict get $d $gmid]
            if {[dict exists $p unreached]} continue
            foreach k {ft cgg_w cdd_w vdsat id_w gm_gds} {
                if {[dict get $p $k] <= 0} { lappend r "$ct $type $l $vds $gmid: $k [dict get $p $k]" }
            }
            if {[dict get $p gmid_max] < $gmid} { lappend r "$ct $type $l $vds $gmid: gmid_max [dict get $p gmid_max]" }
            if {[dict exists $p gamma] && ([dict get $p gamma] < 0.3 || [dict get $p gamma] > 2)} { lappend r "$ct $type gamma [dict get $p gamma]" }
            if {$last ne ""} {
                foreach k {id_w vgs} {
                    if {[dict get $p $k] >= [dict get $last $k]} { lappend r "$ct $type $l $vds $gmid: $k does not fall" }
                }
            }
            set last $p
        }
    }}}}
    expr {[llength $r] ? $r : "ok"}
}} -result ok

# ---- device_data ----

test devices-lookup {device_data returns the table's value; a number key finds the key of equal value} -body {devtest::local {
    set t [devtest::table]
    list [expr {[devtest::call device_data $t ss,125 p 0.5 1.0 10 id_w] == [dict get $t ss,125 p 0.5 1.0 10 id_w]}] \
         [expr {[devtest::call device_data $t tt,27 n 1 1 8.0 gm_gds] == [dict get $t tt,27 n 1.0 1.0 8 gm_gds]}] \
         [expr {[devtest::call device_data $t tt,27 n 0.5 1.0 10 gamma] == [dict get $t tt,27 n 0.5 1.0 10 gamma]}]
}} -result {1 1 1}

test devices-lookup-missing {device_data fails with a message on each missing key} -body {devtest::local {
    set t [devtest::table]
    set r {}
    foreach {args pattern} {
        {ss,100 p 0.5 1.0 10 id_w} {fail: device_data: no corner,temp 'ss,100'*}
        {ss,125 q 0.5 1.0 10 id_w} {fail: device_data: no type 'q'*}
        {ss,125 p 0.6 1.0 10 id_w} {fail: device_data: no L '0.6'*}
        {ss,125 p 0.5 1.8 10 id_w} {fail: device_data: no |Vds| '1.8'*}
        {ss,125 p 0.5 1.0 9 id_w} {fail: device_data: no gm/Id '9'*}
        {ss,125 p 0.5 1.0 10 idw} {fail: device_data: no figure 'idw'*}
        {ss,125 p 0.5 1.0 8 gamma} {fail: device_data: no figure 'gamma'*}
    } {
        set got [devtest::lookup $t {*}$args]
        if {![string match $pattern $got]} { lappend r "$args: $got" }
    }
    expr {[llength $r] ? $r : "ok"}
}} -result ok

test devices-lookup-unreached {device_data fails on a gm/Id the device does not reach, naming the highest} -body {devtest::local {
    set t [devtest::table]
    dict set t ss,125 n 1.0 1.0 14 {unreached 13.7}
    devtest::lookup $t ss,125 n 1.0 1.0 14 id_w
}} -result {fail: device_data: gm/Id 14 S/A is not reached at ss,125 by n L 1.0 um |Vds| 1.0 V (the sweep's highest is 13.7 S/A)}

test devices-lookup-garbled {device_data fails on a garbled value, a garbled point, a garbled level and an empty table} -body {devtest::local {
    set t [devtest::table]
    set r {}
    set a $t; dict set a ss,125 p 0.5 1.0 10 id_w 1.1x
    lappend r [string match {fail: device_data: id_w at * is not a number: '1.1x'} [devtest::lookup $a ss,125 p 0.5 1.0 10 id_w]]
    set a $t; dict set a ss,125 p 0.5 1.0 10 id_w {}
    lappend r [string match {fail: device_data: id_w at * is not a number: ''} [devtest::lookup $a ss,125 p 0.5 1.0 10 id_w]]
    set a $t; dict set a ss,125 p 0.5 1.0 10 {id_w 1.1 gm_gds}
    lappend r [string match {fail: device_data: the table is garbled at *} [devtest::lookup $a ss,125 p 0.5 1.0 10 id_w]]
    set a $t; dict set a ss,125 p 0.5 {1.0 {10}}
    lappend r [string match {fail: device_data: the table is garbled at *} [devtest::lookup $a ss,125 p 0.5 1.0 10 id_w]]
    lappend r [string match {fail: device_data: the table is garbled at *} [devtest::lookup {} ss,125 p 0.5 1.0 10 id_w]]
    set r
}} -result {1 1 1 1 1}

# ---- devices_post: interpolation on a known curve ----

# EKV: Id = I0 ln^2(1 + e^x), x = (Vgs - VT)/(2 n Ut), so that
# gm/Id = (1/(n Ut)) (e^x/(1 + e^x)) / ln(1 + e^x): its highest value
# 1/(n Ut) is set to 13 S/A.  gds = gm/50, capacitances constant.
proc devtest::ekv {} {
    set nut [expr {1/13.0}]
    set sweep {}
    for {set i 0} {$i < 1651} {incr i} {
        set v [expr {0.002*$i}]
        set x [expr {($v - 0.8)/(2*$nut)}]
        set lx [expr {log(1 + exp($x))}]
        set id [expr {1e-4*$lx*$lx}]
        set gm [expr {1e-4*2*$lx*exp($x)/(1 + exp($x))/(2*$nut)}]
        foreach q {vgs id gm gds vth vdsat cgg cgso cgdo cdd capbd} val [list $v $id $gm [expr {$gm/50}] 0.8 0.2 10e-15 3e-15 3e-15 1e-15 4e-15] {
            dict lappend sweep $q $val
        }
    }
    return $sweep
}
# Vgs where the EKV curve has gm/Id = g (bisection on the strong side).
proc devtest::ekv_vgs {g} {
    set nut [expr {1/13.0}]
    set lo 0.0; set hi 3.3
    for {set k 0} {$k < 60} {incr k} {
        set v [expr {($lo + $hi)/2}]
        set x [expr {($v - 0.8)/(2*$nut)}]
        set gi [expr {(1/$nut)*(exp($x)/(1 + exp($x)))/log(1 + exp($x))}]
        if {$gi > $g} { set lo $v } else { set hi $v }
    }
    return $v
}

test devices-post-interpolates {at_gmid on an EKV curve: |Vgs|, Id/W, gm/gds, fT, Cgg/W, Cdd/W against hand values} -body {devtest::local {
    set sw [devtest::ekv]
    set r {}
    foreach g {6 8 10 12} {
        set p [devtest::call devices_post::at_gmid ekv $sw $g]
        set v [devtest::ekv_vgs $g]
        set nut [expr {1/13.0}]
        set x [expr {($v - 0.8)/(2*$nut)}]
        set id [expr {1e-4*log(1 + exp($x))**2}]
        set gm [expr {$g*$id}]
        lappend r [devtest::near vgs_$g [dict get $p vgs] $v 0.0005] \
                  [devtest::ratio id_w_$g [dict get $p id_w] [expr {$id/10*1e6}] 0.002] \
                  [devtest::ratio gm_gds_$g [dict get $p gm_gds] 50 0.001] \
                  [devtest::ratio ft_$g [dict get $p ft] [expr {$gm/(2*acos(-1)*16e-15)/1e9}] 0.003] \
                  [devtest::ratio cgg_w_$g [dict get $p cgg_w] 1.6 0.001] \
                  [devtest::ratio cdd_w_$g [dict get $p cdd_w] 0.8 0.001] \
                  [devtest::near vov_$g [dict get $p vov] [expr {$v - 0.8}] 0.0005] \
                  [devtest::near gmid_max_$g [dict get $p gmid_max] 13 0.05]
    }
    lsort -unique $r
}} -result ok

test devices-post-unreached {at_gmid: above the curve's highest gm/Id it says unreached with the highest, never a number} -body {devtest::local {
    set p [devtest::call devices_post::at_gmid ekv [devtest::ekv] 14]
    list [lindex $p 0] [expr {abs([lindex $p 1] - 13) < 0.05}]
}} -result {unreached 1}

test devices-post-below-sweep {at_gmid: a gm/Id below the sweep's end is an error, not an extrapolation} -body {devtest::local {
    list [catch {devtest::call devices_post::at_gmid ekv [devtest::ekv] 0.5} msg] [string match {*lies above the sweep's end*} $msg]
}} -result {1 1}

test devices-post-missing-run {devices_post fails with a message where a run is missing} -body {devtest::local {
    set dir [file join $::nutcap_root build/tests/devices/empty]
    file delete -force $dir
    file mkdir $dir
    set post [file join $::nutcap_root analysis/devices_post.tcl]
    set here [pwd]
    cd $dir
    set rc [catch {exec tclsh $post 2>@1} out]
    cd $here
    list $rc [string match {devices_post: no file build/devices/tt_-40.spice*} $out] [file exists $dir/analysis/devices.tcl]
}} -result {1 1 0}

# ---- two points against ngspice ----

test devices-ngspice-p {p L 0.5 um |Vds| 1 V at ss 125 C, W 4 um at the table's Id/W for gm/Id 10 S/A: gm/Id 10 %, gm/gds 15 %, |Vgs| 25 mV, Cgg/W from AC 10 %} -body {devtest::local {
    set c [devtest::check_run]
    set t [devtest::table]
    list [devtest::ratio id_ua [dict get $c p_id_ua] [dict get $c i1_ua] 0.001] \
         [devtest::ratio gm_id [dict get $c p_gm_id] 10 0.10] \
         [devtest::ratio gm_gds [dict get $c p_gm_gds] [dict get $t ss,125 p 0.5 1.0 10 gm_gds] 0.15] \
         [devtest::near vgs [dict get $c p_vgs_v] [dict get $t ss,125 p 0.5 1.0 10 vgs] 0.025] \
         [devtest::ratio cgg_w [dict get $c p_cgg_w_ffum] [dict get $t ss,125 p 0.5 1.0 10 cgg_w] 0.10]
}} -result {ok ok ok ok ok}

test devices-ngspice-n {n L 0.8 um |Vds| 0.325 V at ss -40 C, W 4 um at the table's Id/W for gm/Id 8 S/A: gm/Id 10 %, gm/gds 15 %, |Vgs| 25 mV} -body {devtest::local {
    set c [devtest::check_run]
    set t [devtest::table]
    list [devtest::ratio id_ua [dict get $c n_id_ua] [dict get $c i2_ua] 0.001] \
         [devtest::ratio gm_id [dict get $c n_gm_id] 8 0.10] \
         [devtest::ratio gm_gds [dict get $c n_gm_gds] [dict get $t ss,-40 n 0.8 0.325 8 gm_gds] 0.15] \
         [devtest::near vgs [dict get $c n_vgs_v] [dict get $t ss,-40 n 0.8 0.325 8 vgs] 0.025]
}} -result {ok ok ok ok}
