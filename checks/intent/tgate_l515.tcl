# Structure intent of tgate_l515 (xschem/tgate_l515.sch): tgate_s2 at L 0.515 um, 4 switch fingers a row, two half-size dummy fingers a row on b.
# Written by hand from the schematic, never by a layout script; read by
# checks/structure.tcl (make check-structure), whose head says the commands.
#
# Each switch sits alone in its own ring (nutcap::tgate): the nfet row in a
# p tap ring on vss, the pfet row in an n tap ring in nwell on vdd.  A
# device is one finger: the n switch is 4 fingers on phi, its dummy 2 on
# phib; the p switch 4 fingers on phib, its dummy 2 on phi.  The dummy
# takes back the half of the switch's channel charge that reaches b, so its
# source and drain are both on b and its gate is the opposite phase ("Sample
# and Hold Amplifiers for Pipelined A/D Converters", section 2.3, Eq. 3 to 5).
ring nfet_ring p vss {n phi 4 n phib 2}
ring pfet_ring n vdd {p phib 4 p phi 2}
dummies n_dummy n phib b 2
dummies p_dummy p phi b 2
