# Tests of doc/area.md, written by analysis/area_generators.tcl (make area):
# each primitive's area beside the same devices drawn by Magic's own
# generators.  No Magic run: the suite runs once for each planted mistake
# (make mutants), so these read the committed doc and check it against the
# Makefile, the netlists and signoff's figures.
#
# Where the Nutcap area is checked from: signoff's figure CELL.area_um2 in
# build/signoff/primitives/report.json (`signoff run signoff/primitives.toml`)
# when that file exists; where it does not (a fresh checkout before `make
# signoff`, or the copy of the project that tests/mutants/run.sh makes, which
# takes only build/layout of build/), or where it holds no figure of the cell
# (a cell not yet in signoff's run, named so below the doc's table), the
# bounding box of
# build/layout/CELL.gds, the box signoff measures (equal to its figure to
# 0.00001 um2 on all six cells when this was written), read here from the
# GDS records.  With neither file the test fails; none is skipped.

namespace eval areatest {}

# The Makefile's CELLS.
proc areatest::cells {} {
    set f [open Makefile]; set text [string map [list "\\\n" " "] [read $f]]; close $f
    if {![regexp -line {^CELLS\s*=\s*(.*)$} $text -> cells]} { error "Makefile: no line CELLS = ..." }
    return $cells
}

# The table of a doc's text: a dict cell -> {nutcap gen ratio gnf rnf drc lacks}.
# A row that is not 8 cells, or a numeric column that is not a number
# (a row of '-' stands for a cell without a netlist), is an error.
proc areatest::table {text} {
    set lines [split $text \n]
    set rows {}
    set head "| cell | Nutcap area (um2) | generators' sum, m as m (um2) | ratio | generators' sum, m as nf (um2) | ratio, m as nf | generator cells, Magic drc(full) | what the generators' cells lack that the Nutcap cell has |"
    set at [lsearch -exact $lines $head]
    if {$at < 0} { error "doc/area.md: no table head" }
    foreach line [lrange $lines [expr {$at + 2}] end] {
        if {[string index $line 0] ne "|"} { break }
        set cols [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cols] != 8} { error "doc/area.md: row of [llength $cols] columns: $line" }
        set cell [lindex $cols 0]
        set nums [lrange $cols 1 5]
        if {$nums ne {- - - - -}} {
            foreach v $nums {
                if {![string is double -strict $v] || $v <= 0} { error "doc/area.md: '$v' is not an area or ratio: $line" }
            }
        }
        if {[dict exists $rows $cell]} { error "doc/area.md: $cell twice" }
        dict set rows $cell [lrange $cols 1 end]
    }
    if {[dict size $rows] == 0} { error "doc/area.md: empty table" }
    return $rows
}

proc areatest::doc {} {
    set f [open doc/area.md]; set text [read $f]; close $f
    return $text
}

# Cells whose printed ratio is not Nutcap / generators of the printed areas
# to the printed digit (both drawings).
proc areatest::bad_ratios {rows} {
    set bad {}
    dict for {cell r} $rows {
        lassign $r nut gen ratio gnf rnf
        if {$nut eq "-"} { continue }
        if {[format %.3f [expr {$nut / $gen}]] ne $ratio || [format %.3f [expr {$nut / $gnf}]] ne $rnf} {
            lappend bad $cell
        }
    }
    return $bad
}

# The box area (um2) of a flat GDS file from its XY records (1 nm units).
proc areatest::gds_um2 {path} {
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]; set i 0; set box {}
    while {$i + 4 <= $n} {
        binary scan $data @${i}SuSu len rt
        if {$len < 4} { break }
        set type [expr {$rt >> 8}]
        if {$type == 3} {
            binary scan $data @[expr {$i + 12}]H16 dbu
            if {$dbu ne "3944b82fa09b5a54"} { error "$path: database unit is not 1 nm" }
        } elseif {$type in {9 10 11}} {
            error "$path: a path or a cell reference (record $type), not read here"
        } elseif {$type == 16} {
            binary scan $data @[expr {$i + 4}]I[expr {($len - 4) / 4}] xy
            foreach {x y} $xy {
                if {$box eq ""} { set box [list $x $y $x $y] }
                lassign $box x1 y1 x2 y2
                set box [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
            }
        }
        incr i $len
    }
    if {$box eq ""} { error "$path: no shape" }
    lassign $box x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
}

# Signoff's area figure of CELL (um2), from report.json or else (no report,
# or a cell not yet in its run, as doc/area.md names below its table) the
# GDS box.
proc areatest::signoff_um2 {cell} {
    set report build/signoff/primitives/report.json
    if {[file exists $report]} {
        set f [open $report]; set text [read $f]; close $f
        if {![regexp {\n \"figures\": \{([^\}]*)\}} $text -> block]} { error "$report: no top-level figures" }
        if {[regexp "\"[string map {. \\.} $cell]\\.area_um2\":\\s*(\[-0-9.eE+\]+)" $block -> v]} {
            return $v
        }
    }
    set gds build/layout/$cell.gds
    if {![file exists $gds]} { error "no figure $cell.area_um2 in $report and no $gds: run make layout (and make signoff)" }
    return [gds_um2 $gds]
}

test area-generated-line {doc/area.md says in its first line what writes it and how} -body {
    set first [lindex [split [areatest::doc] \n] 0]
    regexp {^<!-- generated by analysis/area_generators\.tcl \(`make area`: magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs\.tech/magic/sky130A\.magicrc analysis/area_generators\.tcl\); do not edit -->$} $first
} -result 1

test area-cells {every cell of the Makefile's CELLS has its row, and no other; a row of numbers for a cell with a netlist, of '-' for one without} -body {
    set rows [areatest::table [areatest::doc]]
    set wrong {}
    foreach cell [areatest::cells] {
        if {![dict exists $rows $cell]} { lappend wrong "$cell: no row"; continue }
        set drawn [expr {[lindex [dict get $rows $cell] 0] ne "-"}]
        if {$drawn != [file exists netlist/$cell.spice]} { lappend wrong "$cell: row and netlist/$cell.spice disagree" }
    }
    foreach cell [dict keys $rows] {
        if {$cell ni [areatest::cells]} { lappend wrong "$cell: not in CELLS" }
    }
    set wrong
} -result {}

test area-ratio {each ratio is Nutcap / generators of the printed areas, to the printed digit} -body {
    areatest::bad_ratios [areatest::table [areatest::doc]]
} -result {}

test area-ratio-caught {the ratio check names a row whose ratio is off by one in its last digit} -body {
    set text [areatest::doc]
    set rows [areatest::table $text]
    lassign [dict get $rows tgate_s2] nut gen ratio
    set off [format %.3f [expr {$ratio + 0.001}]]
    set line [lsearch -inline [split $text \n] "| tgate_s2 |*"]
    set edited [string map [list $line [string map [list " | $ratio | " " | $off | "] $line]] $text]
    areatest::bad_ratios [areatest::table $edited]
} -result tgate_s2

test area-signoff {each Nutcap area is signoff's figure CELL.area_um2 (report.json, or the GDS box it measures) to 0.01 um2} -body {
    set wrong {}
    dict for {cell r} [areatest::table [areatest::doc]] {
        set nut [lindex $r 0]
        if {$nut eq "-"} { continue }
        set want [format %.2f [areatest::signoff_um2 $cell]]
        if {$nut ne $want} { lappend wrong "$cell: doc $nut um2, signoff $want um2" }
    }
    set wrong
} -result {}
