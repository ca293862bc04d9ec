# diffpair_n: a second size of the pair, nfet, 4 fingers of 2.0 um a side
# (8 um), L 0.5 um, common centroid on one row of two segments, 1 tied-off
# end dummy at each end of each segment, in one p-tap ring on vss
# (lib/nutcap/diffpair.tcl).
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin diffpair_n
nutcap::diffpair type n w 2.0 l 0.5 nf 4 dummies 1
nutcap::finish diffpair_n {d1 d2 g1 g2 tail vss}
