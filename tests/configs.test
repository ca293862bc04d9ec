# Tests of the sign-off configurations' benches (design review F8: the SHA's
# power bench and the op-amp's once shared benches/power.spice, and signoff
# read "bench power instantiates none of the cells sha").  Every bench file
# is named for its block: in signoff/opamp.toml benches/opamp_NAME.spice
# under the bench name opamp_NAME, in signoff/sha.toml benches/sha_NAME.spice
# (the bench names there are the locked table's figures: settling, transfer,
# ...), in signoff/primitives.toml benches/NAME.spice for the primitive NAME;
# no deck, post script or bench name stands in two configurations.

namespace eval configs {
    proc local {script} { return [uplevel #0 [list apply [list {} $script]]] }

    proc readfile {path} {
        if {![file readable $path]} { error "no file $path" }
        set f [open $path]; set text [read $f]; close $f
        return $text
    }

    # The [[bench]] blocks of one configuration's text: a list of
    # {name deck post}; a block without a name or without a deck or
    # command is an error naming the configuration.
    proc benches {config text} {
        set out {}
        set blocks [lrange [split [string map [list "\[\[bench\]\]" \x01] $text] \x01] 1 end]
        foreach block $blocks {
            set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
            foreach k {name deck post command} {
                set $k ""
                regexp -lineanchor "^$k = \"(\[^\"\\n\]*)\"\\s*$" $block -> $k
            }
            if {$name eq ""} { error "$config: a \[\[bench\]\] without a name" }
            if {$deck eq "" && $command eq ""} { error "$config: bench $name has neither deck nor command" }
            lappend out [list $name $deck $post]
        }
        return $out
    }

    # Findings over {config name deck post} entries: a bench name, deck or
    # post script in two configurations, and a deck not named for its block.
    proc findings {entries} {
        set bad {}
        foreach key {name deck post} i {1 2 3} {
            set seen {}
            foreach e $entries {
                set v [lindex $e $i]
                if {$v eq ""} { continue }
                set c [lindex $e 0]
                if {[dict exists $seen $v] && [dict get $seen $v] ne $c} {
                    lappend bad "$key $v in [dict get $seen $v] and $c"
                }
                dict set seen $v $c
            }
        }
        foreach e $entries {
            lassign $e c name deck
            if {$deck eq ""} { continue }
            set want [dict get {opamp {benches/opamp_%s.spice opamp_} sha {benches/sha_%s.spice {}} primitives {benches/%s.spice {}}} $c]
            lassign $want form prefix
            if {$prefix ne "" && ![string match ${prefix}* $name]} { lappend bad "$c: bench $name is not named $prefix*" }
            set stem [expr {$prefix eq "" ? $name : [string range $name [string length $prefix] end]}]
            if {$deck ne [format $form $stem]} { lappend bad "$c: bench $name's deck $deck is not [format $form $stem]" }
        }
        return $bad
    }

    proc all_entries {} {
        set entries {}
        foreach c {primitives opamp sha} {
            foreach b [benches $c [readfile signoff/$c.toml]] { lappend entries [list $c {*}$b] }
        }
        return $entries
    }
}

test configs-bench-files {every bench of primitives.toml, opamp.toml and sha.toml has a file named for its block, and no name, deck or post script stands in two of them} -body {configs::local {
    set e [configs::all_entries]
    list [expr {[llength $e] >= 19}] [configs::findings $e]
}} -result {1 {}}

test configs-bench-clash {the check finds a deck in two configurations, a bench name in two, and decks not named for their block, in either order} -body {configs::local {
    set a {opamp opamp_power benches/opamp_power.spice {}}
    set b {sha power benches/opamp_power.spice {}}
    set c {sha power benches/sha_power.spice {}}
    set d {opamp power benches/opamp_power.spice {}}
    list [configs::findings [list $a $b]] [configs::findings [list $b $a]] [configs::findings [list $c $d]] [configs::findings [list $a $c]]
}} -result {{{deck benches/opamp_power.spice in opamp and sha} {sha: bench power's deck benches/opamp_power.spice is not benches/sha_power.spice}} {{deck benches/opamp_power.spice in sha and opamp} {sha: bench power's deck benches/opamp_power.spice is not benches/sha_power.spice}} {{name power in sha and opamp} {opamp: bench power is not named opamp_*} {opamp: bench power's deck benches/opamp_power.spice is not benches/opamp_.spice}} {}}

test configs-bench-garbled {a bench block without a name, or with neither deck nor command, is an error; a missing configuration is an error} -body {configs::local {
    list [catch {configs::benches x "\[\[bench\]\]\ndeck = \"benches/a.spice\"\n"} m1] $m1 \
         [catch {configs::benches x "\[\[bench\]\]\nname = \"a\"\n\n\[\[spec\]\]\ndeck = \"benches/a.spice\"\n"} m2] $m2 \
         [catch {configs::readfile signoff/nokit.toml} m3] $m3
}} -result {1 {x: a [[bench]] without a name} 1 {x: bench a has neither deck nor command} 1 {no file signoff/nokit.toml}}
