# Tests of the diffpair and mirror benches and their limits (analysis/parts.tcl,
# benches/diffpair.spice, benches/mirror.spice, the diffpair_* and mirror_*
# rows of signoff/primitives.toml):
#   the analysis runs and prints every limit, and each row of primitives.toml
#   carries exactly the printed limit, the offset rows over 40 samples and
#   the others at -40, 27 and 125 C;
#   a missing and a garbled input of parts.tcl fail with their names;
#   each bench deck runs in ngspice at tt 27 C on the schematic netlists
#   (netlist/CELL.spice, the kit's fet models through tests/kit.lib): the
#   pairs' gm/Id at the bias point within 10 % of the device table's at the
#   same Id/W (the hand analysis), their offset 0 with no mismatch drawn,
#   and every figure inside its row's limits (a figure outside is named).
# The ngspice logs go to build/tests/parts/.

namespace eval partsbench {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # Run analysis/parts.tcl (or an edited copy): {exit-code output}.
    proc run {{edit {}}} {
        set src [file join $::nutcap_root analysis/parts.tcl]
        if {$edit ne ""} {
            set text [readfile $src]
            foreach {from to} $edit {
                if {[string first $from $text] < 0} { error "partsbench::run: '$from' not in parts.tcl" }
                set text [string map [list $from $to] $text]
            }
            file mkdir [file join $::nutcap_root build/tests]
            set src [file join $::nutcap_root build/tests/parts_edit.tcl]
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
        if {$rc != 0} { error "analysis/parts.tcl failed: $text" }
        set t [table $text]
        if {![dict exists $t $name]} { error "parts.tcl printed no '$name'" }
        set v [dict get $t $name]
        if {[llength $v] != $n} { error "parts.tcl printed [llength $v] numbers for $name, not $n" }
        return $v
    }

    # The [[spec]] blocks of primitives.toml whose name starts diffpair or
    # mirror: name -> dict of their keys (min, max, figure, samples, at, cell).
    proc rows {} {
        set text [readfile signoff/primitives.toml]
        set rows {}
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {"\n\[\[" \x02} $block] \x02] 0]
            if {![regexp -line {^name = "((?:diffpair|mirror)[^"]*)"} $block -> name]} { continue }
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

    # The rows the analysis sets: row -> {figure min max mc} (min or max
    # "none" where the row has none).
    proc want {} {
        set w {}
        foreach cell {diffpair diffpair_n} s {"" _n} {
            dict set w ${cell}_gm [list diffpair.gm${s}_ms [fig limit_${cell}_gm_ms] none 0]
            set o [fig limit_${cell}_offset_mv]
            dict set w ${cell}_offset [list diffpair.offset${s}_mv [expr {-$o}] $o 0]
            set o [fig limit_${cell}_offset_mc_mv]
            dict set w ${cell}_offset_mc [list diffpair.offset${s}_mv [expr {-$o}] $o 1]
        }
        set e [fig limit_mirror_ratio_pct]
        foreach cell {mirror_n mirror_p mirror_n2 mirror_p2} t {n p n2 p2} {
            lassign [fig limit_${cell}_rout_kohm 2] r065 r265
            foreach ed {065 265} {
                dict set w ${cell}_ratio_$ed [list mirror.err_${t}_${ed}_pct [expr {-$e}] $e 0]
                dict set w ${cell}_rout_$ed [list mirror.rout_${t}_${ed}_kohm [set r$ed] none 0]
            }
        }
        return $w
    }

    # One bench deck on the schematic netlists at tt 27 C, once a bench: a
    # dict of every printed 'name = value', name -> list of values.  A missing
    # tool, kit, deck or netlist, a non-zero exit, an error in the log or a
    # value that is no number is an error.
    proc bench {name cells} {
        variable benches
        if {[dict exists $benches $name]} { return [dict get $benches $name] }
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the PATH" }
        if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
        if {![file readable $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice]} {
            error "no kit fet models under $::env(PDK_ROOT)"
        }
        set deck [readfile benches/$name.spice]
        set root $::nutcap_root
        set missing [lmap c $cells {expr {[file readable netlist/$c.spice] ? [continue] : "netlist/$c.spice"}}]
        if {[llength $missing]} { error "no [join $missing {, }] (make netlist)" }
        foreach c $cells {
            if {[regexp "(?n)^\\.subckt $c\\M" $deck]} { error "benches/$name.spice holds its own copy of $c" }
        }
        file mkdir build/tests/parts
        set path build/tests/parts/${name}_tt.spice
        set f [open $path w]
        puts $f "* $name bench on the schematic netlists, tt 27 C (tests/parts_bench.test)"
        puts $f ".lib $root/tests/kit.lib tt"
        puts $f ".temp 27"
        foreach c $cells { puts $f ".include $root/netlist/$c.spice" }
        puts -nonewline $f $deck
        close $f
        set log build/tests/parts/${name}_tt.log
        if {[catch {exec ngspice -b $path >& $log} msg]} { error "ngspice -b $path failed ($msg); see $log" }
        set text [readfile $log]
        set bad [regexp -all -inline -line \
            {^.*(?:\mError\M|\merror\M|failed|[Tt]imestep too small|aborted|no such vector|not available|[Uu]nknown).*$} $text]
        if {[llength $bad]} { error "$path: ngspice reported: [join $bad { | }]" }
        set d {}
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> n value]} { continue }
            if {![string is double -strict $value]} { error "$path: '$n' printed no number: '$value'" }
            dict lappend d $n $value
        }
        if {[dict size $d] == 0} { error "$path: the bench printed no figure; see $log" }
        dict set benches $name $d
        return $d
    }
    variable benches {}

    # The one value the bench printed under NAME.
    proc sim {bench cells name} {
        set d [bench $bench $cells]
        if {![dict exists $d $name]} { error "the $bench bench printed no '$name'" }
        set v [dict get $d $name]
        if {[llength $v] != 1} { error "the $bench bench printed $name [llength $v] times" }
        return [lindex $v 0]
    }

    # Every row of BENCH at tt 27 C (the rows without samples) against the
    # bench's figure: a list of the rows outside, with figure and limits.
    proc inside {bench cells} {
        set out {}
        dict for {row w} [want] {
            lassign $w figure lo hi mc
            if {$mc || ![string match $bench.* $figure]} { continue }
            set v [sim $bench $cells [lindex [split $figure .] 1]]
            if {($lo ne "none" && $v < $lo) || ($hi ne "none" && $v > $hi)} {
                lappend out "$row: $figure = [format %.4g $v] outside [expr {$lo eq {none} ? {-} : $lo}] .. [expr {$hi eq {none} ? {-} : $hi}]"
            }
        }
        return $out
    }
}

set ::partsbench_dp {diffpair diffpair_n}
set ::partsbench_mr {mirror_n mirror_p mirror_n2 mirror_p2}

test partsbench-analysis-runs {parts.tcl exits 0 and prints every limit} -body {partsbench::local {
    lassign [partsbench::run] rc out
    set t [partsbench::table $out]
    set n {}
    foreach k {limit_diffpair_gm_ms limit_diffpair_offset_mv limit_diffpair_offset_mc_mv
               limit_diffpair_n_gm_ms limit_diffpair_n_offset_mv limit_diffpair_n_offset_mc_mv limit_mirror_ratio_pct} {
        lappend n [expr {[dict exists $t $k] && [llength [dict get $t $k]] == 1}]
    }
    foreach c {mirror_n mirror_p mirror_n2 mirror_p2} {
        lappend n [expr {[dict exists $t limit_${c}_rout_kohm] && [llength [dict get $t limit_${c}_rout_kohm]] == 2}]
    }
    list $rc $n
}} -result {0 {1 1 1 1 1 1 1 1 1 1 1}}

test partsbench-rows-take-limits {each diffpair and mirror row of primitives.toml carries the limit parts.tcl prints} -body {partsbench::local {
    set rows [partsbench::rows]
    set want [partsbench::want]
    set bad {}
    dict for {row w} $want {
        lassign $w figure lo hi mc
        if {![dict exists $rows $row]} { lappend bad "$row: no such row"; continue }
        set r [dict get $rows $row]
        foreach {k v} [list min $lo max $hi] {
            set got [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
            if {$v eq "none" || $got eq "none"} {
                if {$v ne $got} { lappend bad "$row $k: row $got, analysis $v" }
            } elseif {abs($got - $v) > 1e-9 * max(1.0, abs($v))} { lappend bad "$row $k: row $got, analysis $v" }
        }
        if {[dict get $r figure] ne $figure} { lappend bad "$row: figure [dict get $r figure], not $figure" }
        set cell [lindex [regexp -inline {^(diffpair_n|diffpair|mirror_n2|mirror_p2|mirror_n|mirror_p)_} $row] 1]
        if {![dict exists $r cell] || [dict get $r cell] ne $cell} { lappend bad "$row: not on cell $cell" }
        if {$mc} {
            if {![dict exists $r samples] || [dict get $r samples] != 40} { lappend bad "$row: not on 40 samples" }
            if {[dict exists $r at]} { lappend bad "$row: has an at" }
        } else {
            if {[dict exists $r samples]} { lappend bad "$row: has samples" }
            if {![dict exists $r at] || [string map {" " ""} [dict get $r at]] ne "{temp=\[-40,27,125\]}"} { lappend bad "$row: not at -40, 27 and 125 C" }
        }
    }
    foreach row [dict keys $rows] {
        if {![dict exists $want $row]} { lappend bad "$row: a row the analysis prints no limit for" }
    }
    set bad
}} -result {}

# The limits by hand: 4 sigma of sqrt 2 x 12.0 mV um / sqrt(45.34 x 0.5 um2)
# (14.25 mV; diffpair is one half of the op-amp's input device, 4 x 11.335 um
# a side) under 2 x 1 % x 1 V (20 mV), less 2.5 sigma at the corners;
# 0.5 mS (10 S/A x 50 uA) less 10 %; the ratio from the gain margin printed.
test partsbench-limits-by-hand {the offset, gm and ratio limits follow from the kit's term and the hand analysis} -body {partsbench::local {
    set s [expr {sqrt(2.0)*12.0/sqrt(45.34*0.5)}]
    set mc [expr {min(4*$s, 20.0)}]
    lassign [partsbench::fig parts_gain_margin 4] need alo ahi mgdb
    set mg [expr {10**($mgdb/20.0)}]
    set e [expr {100*(1 - 1/$mg)*4.0/3.0}]
    list [expr {abs([partsbench::fig limit_diffpair_offset_mc_mv] - $mc) < 0.011}] \
         [expr {abs([partsbench::fig limit_diffpair_offset_mv] - ($mc - 2.5*$s)) < 0.011}] \
         [expr {[partsbench::fig limit_diffpair_gm_ms] == 0.45}] \
         [expr {abs([partsbench::fig limit_mirror_ratio_pct] - $e) < 0.02}]
}} -result {1 1 1 1}

test partsbench-missing-input {a missing input of parts.tcl fails with its name} -body {partsbench::local {
    partsbench::run {"{type n w 7.265 l 0.5 k 3}" "{type n w 7.265 k 3}"}
}} -match glob -result {1 *input parts/mirror_n/l is missing*}

test partsbench-garbled-input {a garbled input of parts.tcl fails with its name} -body {partsbench::local {
    partsbench::run {"{margin 0.10}" "{margin 0.10x}"}
}} -match glob -result {1 *input parts/gm/margin is not a number: '0.10x'*}

# gm/Id of each pair at its bias on the schematic at tt 27 C against the
# device table's gm/Id at the same Id/W, tt 27 C (parts.tcl's gmid_at: the
# hand analysis's own reading), within 10 %.
test partsbench-gmid {the pairs' gm/Id at the bias point lies within 10 % of the device table's} -body {partsbench::local {
    set out {}
    foreach cell {diffpair diffpair_n} f {gmid gmid_n} {
        set hand [partsbench::fig ${cell}_gmid_tt]
        set v [partsbench::sim diffpair $::partsbench_dp $f]
        lappend out [expr {abs($v/$hand - 1) <= 0.10 ? "ok" : "$cell: gm/Id $v S/A, table $hand S/A"}]
    }
    set out
}} -result {ok ok}

test partsbench-offset-zero {with no mismatch drawn the schematic pairs read no offset (under 1 uV)} -body {partsbench::local {
    lmap f {offset_mv offset_n_mv} {
        set v [partsbench::sim diffpair $::partsbench_dp $f]
        expr {abs($v) < 1e-3 ? "ok" : "$f = $v mV"}
    }
}} -result {ok ok}

test partsbench-diffpair-inside {every diffpair row holds on the schematic at tt 27 C} -body {partsbench::local {
    partsbench::inside diffpair $::partsbench_dp
}} -result {}

test partsbench-mirror-inside {every mirror row holds on the schematic at tt 27 C} -body {partsbench::local {
    partsbench::inside mirror $::partsbench_mr
}} -result {}

test partsbench-mirror-prints {the mirror bench prints each of its 16 figures once} -body {partsbench::local {
    set d [partsbench::bench mirror $::partsbench_mr]
    set n {}
    foreach t {n p n2 p2} {
        foreach ed {065 265} {
            foreach f [list err_${t}_${ed}_pct rout_${t}_${ed}_kohm] {
                if {![dict exists $d $f] || [llength [dict get $d $f]] != 1} { lappend n $f }
            }
        }
    }
    set n
}} -result {}
