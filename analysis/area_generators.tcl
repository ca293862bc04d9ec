# area_generators: each primitive's area beside the same devices drawn one at
# a time by the kit's own Magic device generators (design review F5).
#
# Run from the project's root (make area):
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc analysis/area_generators.tcl
# It writes doc/area.md (generated, committed), one generator GDS a device in
# build/area/, and a line a device on stdout.
#
# For each cell of the Makefile's CELLS that has netlist/CELL.spice:
#   - every device instance of its .subckt (model, W, L, nf, m) is drawn alone
#     by the kit's generator sky130::MODEL_draw (through magic::gencell_makecell,
#     the kit's defaults merged with the netlist's W, L, nf, m and passed
#     through sky130::MODEL_convert and MODEL_check as magic::gencell does), in
#     a cell of its own, unwired: a fet with its default guard ring;
#   - each generator cell is checked in Magic's full DRC style, drc(full); a
#     cell with errors is named in its row with its count, never left out;
#   - its area is the bounding box of the GDS Magic writes of it, the measure
#     signoff takes of a Nutcap cell (the box of build/layout/CELL.gds; on the
#     six cells signed off when this was written the GDS box equals signoff's
#     figure to 0.00001 um2).
#     The GDS box is larger than Magic's own cell box for a fet by the implant
#     and hvi layers that the GDS output grows around the diffusion; Magic's
#     box is printed below the table.
#   - a fet instance of m devices is drawn twice: m as the generator's m (m
#     devices one above the other) and m as nf fingers of one device (the
#     generator's shared diffusion).  Design review F5's 118.8 um2 for
#     tgate_s2 and 63.9 um2 for the 6.9 um MIM are the second drawing's sums.
# The Nutcap area is signoff's figure CELL.area_um2 in
# build/signoff/primitives/report.json (`signoff run signoff/primitives.toml`).
# What the generators' cells lack is read from the netlist (nets joining two
# or more devices, which Nutcap wires and the generators leave open) and from
# checks/intent/CELL.tcl (rings and dummies); `extras` below adds the
# placement a cell's primitive draws that neither file states.
#
# Product code: it exits 1 with a message, and writes no doc/area.md, on a
# missing file or figure, a netlist line it does not read, a model the kit's
# Magic tech has no generator for, or a generator that draws nothing.

namespace eval area {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable cmd {magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc analysis/area_generators.tcl}
    variable report build/signoff/primitives/report.json
    # Placement a primitive draws that neither the netlist nor the intent
    # file states (README, "Library").
    variable extras {
        tgate_min  {each row one shared-diffusion finger row (nutcap::mosrow)}
        tgate_s2   {each row one shared-diffusion finger row (nutcap::mosrow)}
        tgate_l515 {each row one shared-diffusion finger row (nutcap::mosrow)}
        caparray   {4 x 4 common-centroid placement, met2 tracks of equal length to the met3 bottom-plate buses}
    }
}

proc area::slurp {path} {
    if {![file readable $path]} { error "no file $path" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# The Makefile's CELLS (one assignment line, continuation lines joined).
proc area::cells {} {
    set text [string map [list "\\\n" " "] [slurp Makefile]]
    if {![regexp -line {^CELLS\s*=\s*(.*)$} $text -> cells] || [llength $cells] == 0} {
        error "Makefile: no line CELLS = ..."
    }
    return $cells
}

# Signoff's figures CELL.area_um2 (um2) from the top-level "figures" object.
proc area::figures {} {
    variable report
    set text [slurp $report]
    if {![regexp {\n \"figures\": \{([^\}]*)\}} $text -> block]} {
        error "$report: no top-level \"figures\" object"
    }
    set out {}
    foreach {all cell value} [regexp -all -inline {\"([^\"]+)\.area_um2\":\s*([-0-9.eE+]+)} $block] {
        dict set out $cell $value
    }
    return $out
}

# The device instances of netlist/CELL.spice: a list of dicts
# {name model nets params m}.  Anything but an X line of a sky130_fd_pr__
# model, a comment or .subckt/.ends is refused.
proc area::devices {cell} {
    set path netlist/$cell.spice
    set text [string map [list "\n+" " "] [slurp $path]]
    set devs {}
    set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            if {$name ne $cell} { error "$path: .subckt $name, not $cell" }
            set in 1; continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {[regexp -nocase {^\.end$} $line]} { continue }
        if {!$in} { error "$path: line outside .subckt $cell: $line" }
        if {![regexp -nocase {^x\S*} $line]} { error "$path: not a device line: $line" }
        # Parameters key=value, a quoted value may hold blanks.
        set params {}
        set head [regsub -all {\s*\S+\s*=\s*('[^']*'|\S+)} $line ""]
        foreach {all k v} [regexp -all -inline {(\S+)\s*=\s*('[^']*'|\S+)} $line] {
            dict set params [string tolower $k] $v
        }
        set words [regexp -all -inline {\S+} $head]
        set model [lindex $words end]
        if {![string match sky130_fd_pr__* $model]} {
            error "$path: $model is not a kit device (a subcircuit of the project's own is not drawn here): $line"
        }
        # m (ngspice's multiplier) and mult (the kit's) say the same count.
        set m 1
        foreach k {m mult} {
            if {[dict exists $params $k]} {
                set v [dict get $params $k]
                if {![string is integer -strict $v] || $v < 1} { error "$path: $k = $v is not a count: $line" }
                if {[info exists seen] && $v != $m} { error "$path: m and mult differ: $line" }
                set m $v; set seen 1
            }
        }
        unset -nocomplain seen
        if {[dict exists $params mf] && [dict get $params mf] != 1} {
            error "$path: MF = [dict get $params mf] is not read here: $line"
        }
        foreach k {w l} {
            if {![dict exists $params $k]} { error "$path: no $k: $line" }
        }
        lappend devs [dict create name [lindex $words 0] model $model \
            nets [lrange $words 1 end-1] params $params m $m]
    }
    if {[llength $devs] == 0} { error "$path: no device in .subckt $cell" }
    return $devs
}

# The box {x1 y1 x2 y2} (nm) of every XY record of a flat GDS file: Magic's
# output of one generator cell holds boundaries and texts only; a reference
# to another cell, a path or a database unit other than 1 nm is refused.
proc area::gdsbox {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]
    set i 0; set box {}
    while {$i + 4 <= $n} {
        binary scan $data @${i}SuSu len rt
        set type [expr {$rt >> 8}]
        if {$len < 4} { break }
        switch -- $type {
            3 {
                # UNITS: user unit, metres a database unit, 8-byte GDS reals.
                binary scan $data @[expr {$i + 12}]H16 dbu
                if {$dbu ne "3944b82fa09b5a54"} { error "$path: database unit is not 1 nm (UNITS $dbu)" }
            }
            9 - 10 - 11 { error "$path: holds a path or a cell reference (record $type), not read here" }
            16 {
                binary scan $data @[expr {$i + 4}]I[expr {($len - 4) / 4}] xy
                foreach {x y} $xy {
                    if {$box eq ""} { set box [list $x $y $x $y] }
                    lassign $box x1 y1 x2 y2
                    set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
                }
            }
        }
        incr i $len
    }
    if {$box eq ""} { error "$path: no shape" }
    return $box
}

# Draw one device with the kit's generator; returns a dict of its cell,
# GDS box area (um2), Magic box area (um2), size (um) and DRC errors.
# asnf 0: the netlist's m as the generator's m (m devices one above the
# other, each with its own diffusion); asnf 1: a fet's m devices as m times
# its nf fingers in one device, W times m in total (the generator's own
# shared diffusion; mos_convert divides W by nf).  A MIM's m is the
# generator's ny either way (cap_convert).
proc area::draw {dev asnf} {
    variable drawn
    set model [dict get $dev model]
    if {[info commands ::sky130::${model}_draw] eq ""} {
        error "the kit's Magic tech has no generator sky130::${model}_draw"
    }
    # The netlist's sizes only; every other option at the kit's default.
    set par [dict get $dev params]
    set m [dict get $dev m]
    set spice [dict create w [dict get $par w] l [dict get $par l] m $m]
    set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
    if {![string is integer -strict $nf] || $nf < 1} { error "[dict get $dev name]: nf = $nf is not a count" }
    dict set spice nf $nf
    if {[regexp {fet} $model] && $asnf} {
        dict set spice w [expr {[magic::spice2float [dict get $par w]] * $m}]
        dict set spice nf [expr {$nf * $m}]
        dict set spice m 1
    }
    if {![regexp {fet} $model]} { dict unset spice nf }
    set p [sky130::${model}_convert $spice]
    set p [dict merge [sky130::${model}_defaults] $p]
    set p [sky130::${model}_check $p]
    set key [list $model $p]
    if {[info exists drawn($key)]} { return $drawn($key) }

    set g [magic::gencell_makecell sky130::$model {*}$p]
    load $g
    select top cell
    set b [box values]
    if {[lindex $b 2] <= [lindex $b 0] || [lindex $b 3] <= [lindex $b 1]} {
        error "$model $spice: the generator drew nothing"
    }
    # Internal units of the sky130A tech (magscale 1 2): 0.005 um.
    set magic_um2 [expr {([lindex $b 2] - [lindex $b 0]) * ([lindex $b 3] - [lindex $b 1]) * 0.005 * 0.005}]
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {![string is integer -strict $errors]} { error "$g: drc gave '$errors', not a count" }
    set why {}
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] { lappend why $rule }
    }
    set gds build/area/$g.gds
    file delete $gds
    gds write $gds
    if {![file exists $gds]} { error "$g: gds write gave no $gds" }
    lassign [gdsbox $gds] x1 y1 x2 y2
    set w [expr {($x2 - $x1) / 1000.0}]
    set h [expr {($y2 - $y1) / 1000.0}]
    set drawn($key) [dict create cell $g w $w h $h um2 [expr {$w * $h}] \
        magic_um2 $magic_um2 errors $errors why $why]
    return $drawn($key)
}

# Rings and dummies of checks/intent/CELL.tcl (grammar: checks/structure.tcl).
proc area::intent {cell} {
    set path checks/intent/$cell.tcl
    if {![file exists $path]} { return {} }
    set i [interp create -safe]
    set out [dict create rings {} dummies {} unringed {}]
    interp alias $i ring {} area::intent_ring out
    interp alias $i dummies {} area::intent_dummies out
    interp alias $i unringed {} area::intent_unringed out
    set ::area::_intent $out
    if {[catch {$i eval [slurp $path]} e]} { interp delete $i; error "$path: $e" }
    interp delete $i
    return $::area::_intent
}
proc area::intent_ring {var name type net devs {inner {}}} {
    set n 0; set kinds {}
    foreach {dt dnet count} $devs { incr n $count; dict incr kinds $dt $count }
    dict lappend ::area::_intent rings [list $name $n $kinds]
}
proc area::intent_dummies {var name dtype n1 n2 count} {
    dict lappend ::area::_intent dummies [list $name $dtype $count]
}
proc area::intent_unringed {var devs} {}

# The column "what the generators' cells lack that the Nutcap cell has".
proc area::lacks {cell devs} {
    variable extras
    set parts {}
    set fets 0; set ndev 0
    foreach d $devs {
        incr ndev [dict get $d m]
        if {[regexp {fet} [dict get $d model]]} { incr fets }
    }
    set intent [intent $cell]
    if {$intent eq ""} {
        lappend parts "rings and dummies not stated (no checks/intent/$cell.tcl)"
    } else {
        set rings [dict get $intent rings]
        if {[llength $rings]} {
            set rs [lmap r $rings {
                lassign $r name n kinds
                set k [join [lmap {t c} $kinds {expr {"$c $t"}}] " + "]
                expr {"$name around $k fingers"}
            }]
            lappend parts "[llength $rings] [expr {[llength $rings] == 1 ? "ring" : "rings"}] for the group ([join $rs {, }]) where the generators draw $fets, one a fet instance"
        } elseif {$fets} {
            lappend parts "no ring; the generators draw $fets"
        } else {
            lappend parts "no ring in either"
        }
        set dums [dict get $intent dummies]
        if {[llength $dums]} {
            set ds [lmap d $dums { lassign $d name t c; expr {"$name $c"} }]
            lappend parts "dummies in place beside the devices they match ([join $ds {, }]; the generators draw them as loose cells of their own)"
        }
    }
    # Nets that join two or more devices: wired in Nutcap, open in the generators'.
    set count {}
    foreach d $devs {
        foreach net [lsort -unique [dict get $d nets]] { dict incr count $net [dict get $d m] }
    }
    set joined [lmap {net c} $count {expr {$c > 1 ? $net : [continue]}}]
    if {[llength $joined]} {
        lappend parts "wiring of [join $joined {, }] between its $ndev devices"
    } else {
        lappend parts "one device: no wiring between devices"
    }
    if {[dict exists $extras $cell]} { lappend parts [dict get $extras $cell] }
    return [join $parts "; "]
}

proc area::main {} {
    variable cmd
    variable report
    foreach f {Makefile netlist} {
        if {![file exists $f]} { error "no $f here: run from the project's root" }
    }
    file mkdir build/area
    set figures [figures]
    set rows {}; set magicbox {}; set unsigned {}
    set total_gds 0.0
    foreach cell [cells] {
        if {![file exists netlist/$cell.spice]} {
            puts "area: $cell: no netlist/$cell.spice, not drawn"
            lappend rows "| $cell | - | - | - | - | - | no netlist/$cell.spice when this was run |"
            continue
        }
        # A cell not yet in signoff's run: the box of its GDS, the box
        # signoff measures, named below the table.
        if {![dict exists $figures $cell]} {
            set gds build/layout/$cell.gds
            if {![file exists $gds]} { error "no figure $cell.area_um2 in $report and no $gds (make layout)" }
            lassign [gdsbox $gds] x1 y1 x2 y2
            dict set figures $cell [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
            lappend unsigned $cell
        }
        set devs [devices $cell]
        set bad {}; set ncells 0
        foreach asnf {0 1} {
            set sum($asnf) 0.0; set msum($asnf) 0.0
            foreach d $devs {
                set r [draw $d $asnf]
                set sum($asnf) [expr {$sum($asnf) + [dict get $r um2]}]
                set msum($asnf) [expr {$msum($asnf) + [dict get $r magic_um2]}]
                incr ncells
                if {[dict get $r errors] > 0} {
                    lappend bad "[dict get $d name] ([lindex {{m as m} {m as nf}} $asnf]): [dict get $r errors] errors ([join [dict get $r why] {; }])"
                }
                puts [format "area: %-12s %-6s %-30s W %-5s L %-5s m %-2d %s  %s  %.3f x %.3f um = %.2f um2 (Magic box %.2f um2), drc(full) %d errors" \
                    $cell [dict get $d name] [dict get $d model] [dict get [dict get $d params] w] \
                    [dict get [dict get $d params] l] [dict get $d m] [lindex {{m as m } {m as nf}} $asnf] [dict get $r cell] \
                    [dict get $r w] [dict get $r h] [dict get $r um2] [dict get $r magic_um2] [dict get $r errors]]
            }
        }
        # The ratio is taken from the printed areas, so that it can be
        # checked from this table alone (tests/area.test).
        set nut [format %.2f [dict get $figures $cell]]
        set gen [format %.2f $sum(0)]
        set gnf [format %.2f $sum(1)]
        set ratio [format %.3f [expr {$nut / $gen}]]
        set rnf [format %.3f [expr {$nut / $gnf}]]
        set drc [expr {[llength $bad] ? "NOT CLEAN: [join $bad {, }]" : "$ncells cells (both drawings), clean"}]
        lappend rows "| $cell | $nut | $gen | $ratio | $gnf | $rnf | $drc | [lacks $cell $devs] |"
        lappend magicbox "$cell [format %.2f $msum(0)] / [format %.2f $msum(1)]"
    }

    if {[catch {exec magic --version} ver] || ![regexp {^\d+\.\d+\.\d+$} [string trim $ver]]} {
        error "magic --version gave '$ver'"
    }
    set tmp doc/area.md.tmp
    set f [open $tmp w]
    puts $f "<!-- generated by analysis/area_generators.tcl (`make area`: $cmd); do not edit -->"
    puts $f "# Area: each primitive beside Magic's own device generators"
    puts $f ""
    puts $f "Nutcap area: the cell's bounding box as signoff measures it, figure"
    puts $f "CELL.area_um2 of `signoff run signoff/primitives.toml` ($report)."
    puts $f "Generators' sum: each device instance of netlist/CELL.spice drawn alone by"
    puts $f "the kit's generator sky130::MODEL_draw (Magic [string trim $ver], sky130A tech) with"
    puts $f "every option at the kit's default but W, L, nf and m from the netlist,"
    puts $f "unwired, one cell an instance (a fet's inside its own guard ring); each"
    puts $f "cell's bounding box in the GDS Magic writes of it (the measure signoff"
    puts $f "takes), summed, in um2. Two drawings of a fet instance of m devices: m as"
    puts $f "the generator's m (m devices one above the other, each with its own"
    puts $f "diffusion), and m as nf fingers (one device of m x nf fingers and m x W,"
    puts $f "its diffusion shared by the generator). A MIM's m is the generator's ny in"
    puts $f "both. Ratio = Nutcap / generators, from the printed areas. Every generator"
    puts $f "cell is checked in Magic's drc(full) style."
    puts $f ""
    puts $f "| cell | Nutcap area (um2) | generators' sum, m as m (um2) | ratio | generators' sum, m as nf (um2) | ratio, m as nf | generator cells, Magic drc(full) | what the generators' cells lack that the Nutcap cell has |"
    puts $f "|---|---|---|---|---|---|---|---|"
    foreach r $rows { puts $f $r }
    puts $f ""
    puts $f "Magic's own cell boxes, without the implant and hvi layers that its GDS"
    puts $f "output grows around a fet's diffusion, sum to (um2, m as m / m as nf):"
    puts $f "[join $magicbox {; }]."
    if {[llength $unsigned]} {
        puts $f ""
        puts $f "Not in signoff's figures when this was run, their Nutcap area the box of"
        puts $f "build/layout/CELL.gds (the box signoff measures): [join $unsigned {, }]."
    }
    close $f
    file rename -force $tmp doc/area.md
    puts "area: wrote doc/area.md ([llength $rows] cells)"
}

# Magic exits 0 whatever a sourced script did: a failure exits 1 here.
if {[catch {area::main} e]} {
    puts stderr "area_generators: $e"
    file delete doc/area.md.tmp
    exit 1
}
exit 0
