# Structure intent of diffpair_n (xschem/diffpair_n.sch): the pair at a
# second size, nfet, 4 fingers a side, common centroid on one row of two
# segments, 1 end dummy at each end of each segment (4), all in one p-tap
# ring on vss.  Written by hand from the schematic, never by a layout
# script; read by checks/structure.tcl (make check-structure).
#
# Each of the 4 dummies (gate on vss) shares the drain of the active finger
# beside it (2 on d1, 2 on d2), so none has source and drain both on vss:
# the `dummies` command cannot name them, and the ring's n vss 4 counts
# them.
ring pair_ring p vss {n g1 4 n g2 4 n vss 4}
