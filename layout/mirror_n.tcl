# mirror_n: the n current mirror of the op-amp's recycling folded
# cascode, 1 : K = 3, wide-swing cascode (lib/nutcap/mirror.tcl).  Unit finger
# 7.265 um x 0.5 um: the reference 1 finger, the output 3 (21.8 um, the n
# source of doc/sizing.md's row sha_w_um; K = 3 as the RFC's); a cascode row
# above with the same fingers.  One p tap ring on vss.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin mirror_n
nutcap::mirror type n w 7.265 l 0.5 k 3 cascode 1
nutcap::finish mirror_n {iref out vc vss}
