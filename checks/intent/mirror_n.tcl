# Structure intent of mirror_n (xschem/mirror_n.sch): 1 : 3 wide-swing cascode mirror,
# bottom row fingers 7.265 um x 0.5 um, cascode row 13.70 um x 0.8 um.  Written by hand from the schematic, never by a
# layout script; read by checks/structure.tcl (make check-structure), whose
# head says the commands.
#
# Both rows sit in one p tap ring on vss (nutcap::mirror).  A device is one
# finger: the bottom row's reference and 3 output fingers have their gates on
# iref (4), the cascode row's on vc (4).  Each row, left to right, is
# D O O S R S S S S O D (O output, R reference, S separator, D end dummy); every S and D
# has its gate on vss and is off: 14 fingers on vss in both rows.  Of these,
# the 7 whose source and drain are both on vss are the dummies LVS drops
# (the schematic holds the others, across two nets).
ring mirror_ring p vss {n iref 4 n vc 4 n vss 14}
dummies shorted_dummies n vss vss 7
