# diffpair: the op-amp's input pair (PMOS input of the recycling folded
# cascode), 10 fingers of 9.07 um a side (90.7 um, doc/sizing.md row
# sha_w_um, `make sizing`), L 0.5 um, common centroid on one row of two
# segments, 2 tied-off end dummies at each end of each segment, in one
# n-tap ring on vdd (its body) (lib/nutcap/diffpair.tcl).
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin diffpair
nutcap::diffpair type p w 9.07 l 0.5 nf 10 dummies 2
nutcap::finish diffpair {d1 d2 g1 g2 tail vdd}
