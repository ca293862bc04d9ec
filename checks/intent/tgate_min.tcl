# Structure intent of tgate_min (xschem/tgate_min.sch): wn = wp = 0.42 um, L 0.5 um, 2 switch fingers a row, one half-size dummy finger a row on b.
# Written by hand from the schematic, never by a layout script; read by
# checks/structure.tcl (make check-structure), whose head says the commands.
#
# Each switch sits alone in its own ring (nutcap::tgate): the nfet row in a
# p tap ring on vss, the pfet row in an n tap ring in nwell on vdd.  A
# device is one finger: the n switch is 2 fingers on phi, its dummy 1 on
# phib; the p switch 2 fingers on phib, its dummy 1 on phi.  The dummy
# takes back the half of the switch's channel charge that reaches b, so its
# source and drain are both on b and its gate is the opposite phase ("Sample
# and Hold Amplifiers for Pipelined A/D Converters", section 2.3, Eq. 3 to 5).
ring nfet_ring p vss {n phi 2 n phib 1}
ring pfet_ring n vdd {p phib 2 p phi 1}
dummies n_dummy n phib b 1
dummies p_dummy p phi b 1
