# Structure intent of diffpair (xschem/diffpair.sch): one half of the
# op-amp's input pair, pfet, 4 fingers a side, common centroid on one row of
# two segments, 2 end dummies at each end of each segment (8), all in one
# n-tap ring on vdd, which is their body.  Written by hand from the schematic,
# never by a layout script; read by checks/structure.tcl (make
# check-structure), whose head says the commands.
#
# The ring is the innermost ring of all 16 fingers: an outer ring cannot
# stand in for it (the SHA's fault guard_ring_deleted).  A dummy is known by
# its gate on vdd: the 4 outermost have source and drain on vdd; the 4
# beside an active finger share that finger's drain (2 on d1, 2 on d2) and
# count in the ring's p vdd 8 only.
ring pair_ring n vdd {p g1 4 p g2 4 p vdd 8}
dummies end_dummies p vdd vdd 4
