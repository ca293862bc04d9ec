# Tests of the caparray bench and its limits (analysis/caparray.tcl,
# benches/caparray.spice, the caparray rows of signoff/primitives.toml):
#   the analysis runs and prints every limit, and each caparray row of
#   primitives.toml carries exactly the printed limit (as tests/sizing.test
#   holds the mimcap rows); the rows are the 14 the bench needs, the
#   mismatch rows on 40 samples and the others at -40, 27 and 125 C;
#   the printed figures against hand values written here from the kit's own
#   files: the model's C of 4 units, the mismatch sigma of Cin/Cfb from
#   sw_mm_cmim, and the ratio limits from the gain row's shares;
#   the bench deck runs in ngspice at tt 27 C on the schematic netlist
#   (netlist/caparray.spice, the kit's MIM model through tests/kit.lib):
#   each capacitor is 4 units of the model within the model's range, each
#   ratio within 0.01 % of 1 (identical units), and every parasitic figure
#   0 (the schematic has no wiring: a plate driven wrongly reads a whole C);
#   a missing or garbled input of the analysis fails with its name.
# The mismatch of the ratio against a seeded ngspice run of a few samples is
# not run here (about 1 s a sample): caparray.tcl computes it by hand from
# the kit's term, and signoff's 40 samples judge the row.
# The ngspice log goes to build/tests/caparray/.

namespace eval capbench {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # Run analysis/caparray.tcl (or an edited copy): {exit-code output}.
    proc run {{edit {}}} {
        set src [file join $::nutcap_root analysis/caparray.tcl]
        if {$edit ne ""} {
            set text [readfile $src]
            foreach {from to} $edit {
                if {[string first $from $text] < 0} { error "capbench::run: '$from' not in caparray.tcl" }
                set text [string map [list $from $to] $text]
            }
            file mkdir [file join $::nutcap_root build/tests]
            set src [file join $::nutcap_root build/tests/caparray_edit.tcl]
            set f [open $src w]; puts -nonewline $f $text; close $f
        }
        set rc [catch {exec tclsh $src 2>@1} out]
        return [list $rc $out]
    }

    # The printed table: name -> list of the leading numbers.
    proc table {out} {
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

    # The printed figure NAME of the analysis's own run, N numbers.
    proc fig {name {n 1}} {
        variable out
        if {![info exists out]} { set out [run] }
        lassign $out rc text
        if {$rc != 0} { error "analysis/caparray.tcl failed: $text" }
        set t [table $text]
        if {![dict exists $t $name]} { error "caparray.tcl printed no '$name'" }
        set v [dict get $t $name]
        if {[llength $v] != $n} { error "caparray.tcl printed [llength $v] numbers for $name, not $n" }
        return $v
    }

    # The [[spec]] blocks of primitives.toml whose name starts caparray_:
    # name -> dict of their keys (min, max, figure, samples, at, cell).
    proc rows {} {
        set text [readfile signoff/primitives.toml]
        set rows {}
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {"\n\[\[" \x02} $block] \x02] 0]
            if {![regexp -line {^name = "(caparray_[^"]+)"} $block -> name]} { continue }
            set r {}
            foreach k {min max samples} {
                if {[regexp -line "^$k = (\\S+)\$" $block -> v]} { dict set r $k $v }
            }
            foreach k {figure cell} {
                if {[regexp -line "^$k = \"(\[^\"\]*)\"\$" $block -> v]} { dict set r $k $v }
            }
            if {[regexp -line {^at = (.*)$} $block -> v]} { dict set r at $v }
            if {[dict exists $rows $name]} { error "primitives.toml: row $name twice" }
            dict set rows $name $r
        }
        return $rows
    }

    # One .param NAME = value of a kit file (its leading number).
    proc kitparam {file name} {
        set text [readfile $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/$file]
        if {![regexp "\\m$name\\s*=\\s*\[\{\]?(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)" $text -> v]} { error "no $name in the kit's $file" }
        return $v
    }

    # The bench on the schematic netlist at tt 27 C, once: a dict of every
    # printed 'name = value', name -> list of values.  A missing tool, kit,
    # deck or netlist, a non-zero exit, an error in the log or a value that
    # is no number is an error.
    proc bench {} {
        variable bench
        if {[info exists bench]} { return $bench }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        if {![file readable $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_capacitors.spice]} {
            error "no kit MIM model under $::env(PDK_ROOT)"
        }
        set deck [readfile benches/caparray.spice]
        if {![file readable netlist/caparray.spice]} { error "no netlist/caparray.spice (make netlist)" }
        # The deck's own copy of the cell (xschem's) goes; the committed
        # schematic netlist comes in its place.  Every quantifier lazy: Tcl
        # takes a whole expression's greed from its first quantifier, so a
        # greedy first one would take everything to the deck's last .ends.
        set n [regsub {(?n)^\.subckt caparray [^\n]*?\n(?:[^\n]*?\n)*?\.ends\n} $deck {} deck]
        if {$n != 1} { error "benches/caparray.spice: expected one .subckt caparray, found $n" }
        set root $::nutcap_root
        file mkdir build/tests/caparray
        set path build/tests/caparray/bench_tt.spice
        set f [open $path w]
        puts $f "* caparray bench on the schematic netlist, tt 27 C (tests/caparray_bench.test)"
        puts $f ".lib $root/tests/kit.lib tt"
        puts $f ".temp 27"
        puts $f ".include $root/netlist/caparray.spice"
        puts -nonewline $f $deck
        close $f
        set log build/tests/caparray/bench_tt.log
        if {[catch {exec ngspice -b $path >& $log} msg]} { error "ngspice -b $path failed ($msg); see $log" }
        set text [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed!|[Tt]imestep too small|aborted|no such vector|[Uu]nknown).*$} $text]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        set d {}
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} { continue }
            if {![string is double -strict $value]} { error "$path: '$name' printed no number: '$value'" }
            dict lappend d $name $value
        }
        set bench $d
        return $d
    }

    # The one value NAME the bench printed.
    proc sim {name} {
        set d [bench]
        if {![dict exists $d $name]} { error "the bench printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != 1} { error "the bench printed $name [llength $v] times" }
        return [lindex $v 0]
    }
}

test capbench-analysis-runs {caparray.tcl exits 0 and prints every limit with two numbers} -body {capbench::local {
    lassign [capbench::run] rc out
    set t [capbench::table $out]
    list $rc [lmap k {limit_caparray_c_ff limit_caparray_ratio limit_caparray_ratio_mc limit_caparray_ctop_ff limit_caparray_cbot_ff} {
        expr {[dict exists $t $k] && [llength [dict get $t $k]] == 2}
    }]
}} -result {0 {1 1 1 1 1}}

test capbench-rows-take-limits {each caparray row of primitives.toml carries the limit caparray.tcl prints} -body {capbench::local {
    set rows [capbench::rows]
    set want {}
    lassign [capbench::fig limit_caparray_c_ff 2] lo hi
    foreach c {cin_p cfb_p cin_n cfb_n} { dict set want caparray_$c [list caparray.${c}_ff $lo $hi] }
    lassign [capbench::fig limit_caparray_ratio 2] lo hi
    foreach s {p n} { dict set want caparray_ratio_$s [list caparray.ratio_$s $lo $hi] }
    lassign [capbench::fig limit_caparray_ratio_mc 2] lo hi
    foreach s {p n} { dict set want caparray_ratio_${s}_mc [list caparray.ratio_$s $lo $hi] }
    lassign [capbench::fig limit_caparray_ctop_ff 2] lo hi
    foreach s {p n} { dict set want caparray_ctop_$s [list caparray.ctop_${s}_ff $lo $hi] }
    lassign [capbench::fig limit_caparray_cbot_ff 2] lo hi
    foreach b {in_p fb_p in_n fb_n} { dict set want caparray_cbot_$b [list caparray.cbot_${b}_ff $lo $hi] }
    set bad {}
    dict for {row w} $want {
        lassign $w figure lo hi
        if {![dict exists $rows $row]} { lappend bad "$row: no such row"; continue }
        set r [dict get $rows $row]
        foreach {k v} [list min $lo max $hi] {
            set got [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
            if {$got eq "none" || abs($got - $v) > 1e-9 * max(1.0, abs($v))} { lappend bad "$row $k: row $got, analysis $v" }
        }
        if {[dict get $r figure] ne $figure} { lappend bad "$row: figure [dict get $r figure], not $figure" }
        if {![dict exists $r cell] || [dict get $r cell] ne "caparray"} { lappend bad "$row: not on cell caparray" }
        if {[string match *_mc $row]} {
            if {![dict exists $r samples] || [dict get $r samples] != 40} { lappend bad "$row: not on 40 samples" }
            if {[dict exists $r at]} { lappend bad "$row: has an at" }
        } else {
            if {[dict exists $r samples]} { lappend bad "$row: has samples" }
            if {![dict exists $r at] || [string map {" " ""} [dict get $r at]] ne "{temp=\[-40,27,125\]}"} { lappend bad "$row: not at -40, 27 and 125 C" }
        }
    }
    foreach row [dict keys $rows] {
        if {![dict exists $want $row]} { lappend bad "$row: a caparray row the analysis prints no limit for" }
    }
    set bad
}} -result {}

# The kit's MIM model by hand: ca (w + dw)(l + dw) for 4 units of 8.14 um,
# ca and dw from the kit's parameters_cap_*.spice (corner_factor = 1).
test capbench-model-c {the printed model C of one capacitor is 4 units of the kit's model at cap low, nom and high} -body {capbench::local {
    set out {}
    foreach k {low nom high} v [capbench::fig caparray_cmodel_ff 3] {
        set text [capbench::readfile $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/parameters_cap_$k.spice]
        regexp {sw_cap_mim_ca = \{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} $text -> ca0 dca
        regexp {sw_cap_mim_dw = \{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} $text -> dw0 ddw
        set ca [expr {($ca0 + $dca)*1e15}]
        set dw [expr {($dw0 + $ddw)*1e6}]
        set c [expr {4*$ca*(8.14 + $dw)**2}]
        lappend out [expr {abs($v - $c) <= 0.006 ? "ok" : "$k: printed $v fF, kit $c fF"}]
    }
    set out
}} -result {ok ok ok}

# sigma of Cin/Cfb: sqrt(2) x sw_mm_cmim / sqrt(4 (w + dw)^2), dw nominal.
test capbench-sigma-kit {the printed mismatch sigma of Cin/Cfb follows the kit's sw_mm_cmim term} -body {capbench::local {
    set mm [capbench::kitparam models_global.spice sw_mm_cmim]
    set text [capbench::readfile $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_capacitors.spice]
    set term [string match "*sw_mm_cmim/sqrt(wc\\*lc\\*mult)*" $text]
    set dw [expr {1e6*[capbench::kitparam parameters_cap_nom.spice sw_cap_mim_dw]}]
    set su [expr {100*$mm/(8.14 + $dw)}]
    set sr [expr {sqrt(2.0)*$su/2.0}]
    lassign [capbench::fig caparray_sigma_pct 3] pu pc pr
    list $term [expr {abs($pu - $su) <= 6e-5}] [expr {abs($pc - $su/2) <= 6e-5}] [expr {abs($pr - $sr) <= 6e-5}]
}} -result {1 1 1 1}

# The shares by hand: 0.2 - 0.05 - 0.09 = 0.06 % of gain, 0.12 % on the
# ratio; the corner row takes 0.12 % less 2.5 sigma_r.
test capbench-ratio-limits {the ratio limits are 1 +- 0.12 % over samples and 1 +- (0.12 % - 2.5 sigma) at the corners} -body {capbench::local {
    set mm [capbench::kitparam models_global.spice sw_mm_cmim]
    set dw [expr {1e6*[capbench::kitparam parameters_cap_nom.spice sw_cap_mim_dw]}]
    set sr [expr {sqrt(2.0)*$mm/(2*(8.14 + $dw))}]
    set e [expr {0.0012 - 2.5*$sr}]
    lassign [capbench::fig limit_caparray_ratio 2] lo hi
    lassign [capbench::fig limit_caparray_ratio_mc 2] mlo mhi
    list [expr {$mlo == 0.9988 && $mhi == 1.0012}] \
         [expr {$lo >= 1 - $e && $lo - (1 - $e) < 1e-6 && $hi <= 1 + $e && (1 + $e) - $hi < 1e-6}]
}} -result {1 1}

test capbench-c {on the schematic at tt 27 C each capacitor is 4 units of the model, within the model's range} -body {capbench::local {
    lassign [capbench::fig caparray_cmodel_ff 3] lo nom hi
    set out {}
    foreach c {cin_p cfb_p cin_n cfb_n} {
        set v [capbench::sim ${c}_ff]
        lappend out [expr {$v >= $lo && $v <= $hi && abs($v/$nom - 1) <= 1e-4 ? "ok" : "$c = $v fF against $lo to $hi, nominal $nom"}]
    }
    set out
}} -result {ok ok ok ok}

test capbench-ratio {on the schematic each side's Cin/Cfb lies within 0.01 % of 1} -body {capbench::local {
    lmap s {p n} {
        set r [capbench::sim ratio_$s]
        expr {abs($r - 1) <= 1e-4 ? "ok" : "ratio_$s = $r"}
    }
}} -result {ok ok}

test capbench-parasitics {on the schematic every plate parasitic and cross coupling reads 0 (a plate driven wrongly reads a whole C)} -body {capbench::local {
    set bad {}
    foreach f {ctop_p_ff ctop_n_ff cbot_in_p_ff cbot_fb_p_ff cbot_in_n_ff cbot_fb_n_ff cx_in_p_ff cx_fb_p_ff cx_in_n_ff cx_fb_n_ff} {
        set v [capbench::sim $f]
        if {abs($v) > 1e-3} { lappend bad "$f = $v fF" }
    }
    set bad
}} -result {}

test capbench-prints {the bench prints each of its 16 figures once, and nothing else under = } -body {capbench::local {
    lsort [dict keys [capbench::bench]]
}} -result [lsort {cin_p_ff cfb_p_ff ratio_p cx_in_p_ff cx_fb_p_ff ctop_p_ff cbot_in_p_ff cbot_fb_p_ff
    cin_n_ff cfb_n_ff ratio_n cx_in_n_ff cx_fb_n_ff ctop_n_ff cbot_in_n_ff cbot_fb_n_ff}]

test capbench-missing-input {a missing input of caparray.tcl fails with its name} -body {capbench::local {
    capbench::run {"{w 8.14 l 8.14 n 4 n_dummy 20}" "{w 8.14 l 8.14 n_dummy 20}"}
}} -match glob -result {1 *input carr/unit/n is missing*}

test capbench-garbled-input {a garbled input of caparray.tcl fails with its name} -body {capbench::local {
    capbench::run {"m2_sub 17.5 " "m2_sub 17.5aF "}
}} -match glob -result {1 *input carr/xcap/m2_sub is not a number: '17.5aF'*}
