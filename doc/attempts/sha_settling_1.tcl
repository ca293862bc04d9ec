# sha_settling_1.tcl: the what-if runs of attempt 1 at the settling row
# (doc/attempts/sha_settling_1.md).  Each case solves the SHA as
# analysis/sizing.tcl does (proc sha_solve) with some inputs of
# analysis/sha.tcl changed, and prints the design it reaches.
# Run from the project's root:  tclsh doc/attempts/sha_settling_1.tcl
set ::sizing_as_library 1
source analysis/sizing.tcl
foreach {label edits} {
    as_drawn        {}
    no_switch_power {switch k_drv -1 switch k_wire 0}
    power_5mw       {cond power_max 5e-3}
    hold_9p2ns      {timing t_edge 0.2e-9 timing t_skew 0.0 timing t12 0.3e-9 timing t_gap 0.3e-9}
} {
    set keep $sha
    foreach {a b c} $edits { dict set sha $a $b $c }
    set d [sha_solve]
    puts [format "%-16s C %.2f pF, I_T %3.0f uA, residual %.3f %%, to 0.05 %% %.2f ns (hold %.2f ns), power %.2f mW of which switches %.2f mW" \
              $label [expr {[dict get $d c]*1e12}] [expr {[dict get $d it]*1e6}] [expr {100*[dict get $d ss residual]}] \
              [expr {[dict get $d ss t_settle]*1e9}] [expr {[t_hold]*1e9}] [expr {[dict get $d power total]*1e3}] \
              [expr {[dict get $d power sw]*1e3}]]
    set sha $keep
}
