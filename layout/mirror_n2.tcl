# mirror_n2: a second size of the n mirror, 1 : 2, unit finger 2.0 um x
# 1.0 um, wide-swing cascode (lib/nutcap/mirror.tcl); one p tap ring on vss.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin mirror_n2
nutcap::mirror type n w 2.0 l 1.0 k 2 cascode 1
nutcap::finish mirror_n2 {iref out vc vss}
