# magedit: edit a copy of a built .mag as text, for the fixtures of
# tests/structure.test (a ring deleted, an outer ring drawn, a gap cut, a
# dummy deleted).  Each edit is what Magic would hold after the same edit
# by hand: a box cut out of a tile type, a tile type changed inside a box,
# tiles added, a label dropped.  Coordinates are the .mag's internal units
# (5 nm at magscale 1 2).
namespace eval magedit {}

# Read FILE: a dict with head (the lines before the first section), sections
# (type -> list of lines, in the file's order) and labels (the label lines).
proc magedit::read {file} {
    set f [open $file]; set text [::read $f]; close $f
    set head {}; set sections {}; set sec ""
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> sec]} {
            if {$sec ne "end" && ![dict exists $sections $sec]} { dict set sections $sec {} }
            continue
        }
        if {$sec eq ""} { lappend head $line } else { dict lappend sections $sec $line }
    }
    return [dict create head $head sections $sections]
}

proc magedit::write {mag file} {
    set f [open $file w]
    puts $f [join [dict get $mag head] \n]
    dict for {sec lines} [dict get $mag sections] {
        if {$sec ne "labels" && ![llength $lines]} continue
        puts $f "<< $sec >>"
        if {[llength $lines]} { puts $f [join $lines \n] }
    }
    puts $f "<< end >>"
    close $f
}

# The rects {x1 y1 x2 y2} of TYPE.
proc magedit::rects {mag type} {
    if {![dict exists $mag sections $type]} { return {} }
    lmap l [dict get $mag sections $type] { lrange $l 1 4 }
}

proc magedit::set_rects {magvar type rects} {
    upvar 1 $magvar mag
    set labels {}
    if {[dict exists $mag sections labels]} {
        set labels [dict get $mag sections labels]
        dict unset mag sections labels
    }
    dict set mag sections $type [lmap r $rects { concat rect $r }]
    dict set mag sections labels $labels
}

# Rect R minus box B: the pieces of R outside B.
proc magedit::minus {r b} {
    lassign $r x1 y1 x2 y2
    lassign $b a1 b1 a2 b2
    if {$a1 >= $x2 || $a2 <= $x1 || $b1 >= $y2 || $b2 <= $y1} { return [list $r] }
    set out {}
    if {$b1 > $y1} { lappend out [list $x1 $y1 $x2 $b1] }
    if {$b2 < $y2} { lappend out [list $x1 $b2 $x2 $y2] }
    set m1 [expr {max($y1, $b1)}]; set m2 [expr {min($y2, $b2)}]
    if {$a1 > $x1} { lappend out [list $x1 $m1 $a1 $m2] }
    if {$a2 < $x2} { lappend out [list $a2 $m1 $x2 $m2] }
    return $out
}

# Cut box B out of every tile of each of TYPES.
proc magedit::cut {magvar types b} {
    upvar 1 $magvar mag
    foreach t $types {
        set new {}
        foreach r [rects $mag $t] { lappend new {*}[minus $r $b] }
        set_rects mag $t $new
    }
}

# Change the part of FROM inside box B into TO.
proc magedit::retype {magvar from to b} {
    upvar 1 $magvar mag
    lassign $b a1 b1 a2 b2
    set moved {}
    foreach r [rects $mag $from] {
        lassign $r x1 y1 x2 y2
        set e1 [expr {max($x1, $a1)}]; set f1 [expr {max($y1, $b1)}]
        set e2 [expr {min($x2, $a2)}]; set f2 [expr {min($y2, $b2)}]
        if {$e1 < $e2 && $f1 < $f2} { lappend moved [list $e1 $f1 $e2 $f2] }
    }
    cut mag [list $from] $b
    set_rects mag $to [concat [rects $mag $to] $moved]
}

proc magedit::add {magvar type rects} {
    upvar 1 $magvar mag
    set_rects mag $type [concat [rects $mag $type] $rects]
}

# The four sides of a frame of width W whose outer edge is box B.
proc magedit::frame {b w} {
    lassign $b x1 y1 x2 y2
    list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
         [list $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]] \
         [list [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]]
}

# Drop the label TEXT (and its port line).
proc magedit::drop_label {magvar text} {
    upvar 1 $magvar mag
    set out {}; set skip 0
    foreach l [dict get $mag sections labels] {
        if {$skip && [string match "port *" $l]} { set skip 0; continue }
        set skip 0
        if {[regexp {^[fr]label } $l] && [lindex $l end] eq $text} { set skip 1; continue }
        lappend out $l
    }
    dict set mag sections labels $out
}

# Add a label TEXT on LAYER over box B.
proc magedit::add_label {magvar layer b text} {
    upvar 1 $magvar mag
    set labels [dict get $mag sections labels]
    lappend labels "flabel $layer [join $b] 0 FreeSans 160 0 0 0 $text"
    dict set mag sections labels $labels
}

# The bounding box of all tiles but Magic's checkpaint.
proc magedit::extent {mag} {
    set all {}
    dict for {sec lines} [dict get $mag sections] {
        if {$sec in {checkpaint labels properties}} continue
        lappend all {*}[rects $mag $sec]
    }
    lassign [lindex $all 0] x1 y1 x2 y2
    foreach r $all {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}
