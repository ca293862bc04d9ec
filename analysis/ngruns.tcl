# ngruns.tcl: what the study scripts analysis/qinj_attempts.tcl and
# analysis/mirror_n_attempts.tcl share: reading and writing files, a deck's
# section, and running ngspice in one folder a run, at most $jobs at once
# (each run reads the .spiceinit of its folder).  The sourcing script sets
# jobs and defines fail {msg}, which prints its own name and exits 1.

proc slurp {path} {
    if {![file readable $path]} {fail "$path: missing (run from the project root)"}
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Lines of TEXT from the first that matches FROM to the first after it that
# matches TO, both kept; SPICE continuation lines joined to their line.
proc section {text from to what} {
    set out {}
    set on 0
    foreach line [split [string map [list "\n+" ""] $text] \n] {
        if {!$on && [regexp $from $line]} {set on 1}
        if {$on} {
            lappend out $line
            if {[regexp $to $line]} {return [join $out \n]}
        }
    }
    fail "$what: no lines from /$from/ to /$to/"
}

proc start {} {
    global queue running
    if {![llength $queue]} return
    set dir [lindex $queue 0]
    set queue [lrange $queue 1 end]
    # ngspice reads the .spiceinit of the folder it starts in.
    set here [pwd]
    cd $dir
    set f [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    set log [open [file join $dir run.log] w]
    fconfigure $f -blocking 0
    fileevent $f readable [list collect $f $log $dir]
    incr running
}

proc collect {f log dir} {
    global running errors
    puts -nonewline $log [read $f]
    if {![eof $f]} return
    fconfigure $f -blocking 1
    set crashed [catch {close $f} e]
    close $log
    if {$crashed} {
        set why [lindex [split $e \n] 0]
        regexp -nocase -line {^.*error.*$} [slurp [file join $dir run.log]] why
        lappend errors "$dir/run.log: ngspice exited non-zero: $why"
    }
    incr running -1
    start
    set ::ran $dir
}

proc run_all {dirs} {
    global queue running errors jobs
    set queue $dirs
    set running 0
    set errors {}
    for {set i 0} {$i < $jobs} {incr i} {start}
    while {$running > 0} {vwait ::ran}
    if {[llength $errors]} {fail [join $errors \n]}
}
