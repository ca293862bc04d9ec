# Structure intent of mirror_p (xschem/mirror_p.sch): 1 : 4 wide-swing cascode mirror,
# unit finger 9.05 um x 0.5 um.  Written by hand from the schematic, never by a
# layout script; read by checks/structure.tcl (make check-structure), whose
# head says the commands.
#
# Both rows sit in one n tap ring on vdd (nutcap::mirror).  A device is one
# finger: the bottom row's reference and 4 output fingers have their gates on
# iref (5), the cascode row's on vc (5).  Each row, left to right, is
# D O O S R S O O D (O output, R reference, S separator, D end dummy); every S and D
# has its gate on vdd and is off: 8 fingers on vdd in both rows.  Of these,
# the 3 whose source and drain are both on vdd are the dummies LVS drops
# (the schematic holds the others, across two nets).
ring mirror_ring n vdd {p iref 5 p vc 5 p vdd 8}
dummies shorted_dummies p vdd vdd 3
