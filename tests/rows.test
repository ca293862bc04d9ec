# Tests of where every row of signoff/primitives.toml is judged: each
# [[spec]] row, tgate, mimcap, caparray, diffpair and mirror alike, is
# either judged at every corner at -40, 27 and 125 C (`at = {temp = [-40,
# 27, 125]}`, the 9 corner-temperatures of the Nutcap architecture,
# section 4) or over the mismatch samples the hand analysis declares
# (`samples = 40`, analysis/sha.tcl's mim samples, the locked gain_mismatch
# row's 40) and then has no `at`.  A row that is judged anywhere else fails,
# named; so do a block with no name and a name twice.  The check itself is
# held on edited copies of the file: a row at two temperatures, a row with
# no `at`, a sampled row with another count, each named.

namespace eval rows {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # The sample count the hand analysis declares: sha.tcl's mim samples.
    proc declared {} {
        set i [interp create]
        try {
            $i eval [list set ::sizing_as_library 1]
            $i eval [list source [file join $::nutcap_root analysis/sizing.tcl]]
            set n [$i eval {sv mim samples}]
        } finally {
            interp delete $i
        }
        if {![string is integer -strict $n] || $n < 2} { error "analysis/sha.tcl: mim samples '$n' is no count" }
        return $n
    }

    # The [[spec]] rows of TEXT (a primitives.toml), in order: {name at
    # samples} each, at with its spaces dropped, "" where a key is absent
    # (and the name where the block has none).  A file with no row is an
    # error.
    proc rows {text} {
        set out {}
        foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
            set name [expr {[regexp -line {^name = "([^"]+)"$} $block -> v] ? $v : ""}]
            set at [expr {[regexp -line {^at = (.*)$} $block -> v] ? [string map {" " ""} $v] : ""}]
            set s [expr {[regexp -line {^samples = (.*)$} $block -> v] ? [string trim $v] : ""}]
            lappend out [list $name $at $s]
        }
        if {![llength $out]} { error "no \[\[spec\]\] row" }
        return $out
    }

    # What is wrong with the rows of TEXT: one line a row, naming it; {}
    # when every row is at -40, 27 and 125 C or on N samples with no at.
    proc bad {text n} {
        set out {}
        set names {}
        foreach r [rows $text] {
            lassign $r name at s
            if {$name eq ""} { lappend out "a row with no name"; continue }
            if {$name in $names} { lappend out "$name: twice" }
            lappend names $name
            if {$s ne ""} {
                if {$s ne $n} { lappend out "$name: on $s samples, not $n" }
                if {$at ne ""} { lappend out "$name: on samples and at $at" }
            } elseif {$at ne "{temp=\[-40,27,125\]}"} {
                lappend out "$name: [expr {$at eq {} ? {no at} : "at $at"}], not at -40, 27 and 125 C"
            }
        }
        return $out
    }

    # TEXT with the line FROM of row ROW's block replaced by TO ({} deletes it).
    proc edit {text row from to} {
        set i [string first "name = \"$row\"" $text]
        if {$i < 0} { error "no row $row" }
        set j [string first $from $text $i]
        if {$j < 0} { error "row $row has no '$from'" }
        return [string replace $text $j [expr {$j + [string length $from] - 1}] $to]
    }
}

test rows-at {every row of primitives.toml is judged at -40, 27 and 125 C, or on the analysis's 40 samples with no at} -body {rows::local {
    rows::bad [rows::readfile signoff/primitives.toml] [rows::declared]
}} -result {}

test rows-count {the check reads every [[spec]] block of primitives.toml, each with its name, and every samples line; the analysis declares 40 samples} -body {rows::local {
    set text [rows::readfile signoff/primitives.toml]
    set r [rows::rows $text]
    list [expr {[llength $r] == [regexp -all {\[\[spec\]\]} $text] && [llength $r] >= 50}] \
         [llength [lmap x $r {expr {[lindex $x 0] eq "" ? $x : [continue]}}]] \
         [expr {[llength [lmap x $r {expr {[lindex $x 2] eq "" ? [continue] : $x}}]] == [regexp -all -line {^samples = } $text]}] \
         [rows::declared]
}} -result {1 0 1 40}

test rows-caught {a tgate row at -40 and 27 C, a mimcap row with no at, a sampled row on 20 samples or with an at: each named} -body {rows::local {
    set text [rows::readfile signoff/primitives.toml]
    set at {at = {temp = [-40, 27, 125]}}
    list [rows::bad [rows::edit $text tgate_s2_ron $at {at = {temp = [-40, 27]}}] 40] \
         [rows::bad [rows::edit $text mimcap_400f_ctop "$at\n" {}] 40] \
         [rows::bad [rows::edit $text caparray_ratio_n_mc {samples = 40} {samples = 20}] 40] \
         [rows::bad [rows::edit $text diffpair_offset_mc {samples = 40} "samples = 40\n$at"] 40]
}} -result {{{tgate_s2_ron: at {temp=[-40,27]}, not at -40, 27 and 125 C}} {{mimcap_400f_ctop: no at, not at -40, 27 and 125 C}} {{caparray_ratio_n_mc: on 20 samples, not 40}} {{diffpair_offset_mc: on samples and at {temp=[-40,27,125]}}}}

test rows-garbled {a row with no name, a name twice, a file with no row: each fails} -body {rows::local {
    set text [rows::readfile signoff/primitives.toml]
    list [rows::bad [rows::edit $text tgate_min_ron {name = "tgate_min_ron"} {nom = "tgate_min_ron"}] 40] \
         [rows::bad [rows::edit $text tgate_min_ron {name = "tgate_min_ron"} {name = "tgate_s2_ron"}] 40] \
         [catch {rows::bad "kind = \"analog\"\n" 40} m] $m
}} -result {{{a row with no name}} {{tgate_s2_ron: twice}} 1 {no [[spec]] row}}
