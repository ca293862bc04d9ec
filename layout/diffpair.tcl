# diffpair: one half of the op-amp's input pair (PMOS input of the recycling
# folded cascode, which splits each input device into two equal halves, M1a
# and M1b; "The Recycling Folded Cascode", Assaad and Silva-Martinez): the
# op-amp places two.  4 fingers of 11.335 um a side (45.34 um, half of
# doc/sizing.md row sha_w_um's 90.7 um, `make sizing`), L 0.5 um, common
# centroid on one row of two segments, 2 tied-off end dummies at each end of
# each segment, in one n-tap ring on vdd (its body) (lib/nutcap/diffpair.tcl).
# Not 5 fingers of 9.07 um: the pattern holds an even count a side (each
# segment nf/2 fingers of each side); at an odd count one side has one finger
# more in each segment and the two centroids part (analysis/parts.tcl, pair).
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin diffpair
nutcap::diffpair type p w 11.335 l 0.5 nf 4 dummies 2
nutcap::finish diffpair {d1 d2 g1 g2 tail vdd}
