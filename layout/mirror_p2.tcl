# mirror_p2: a second size of the p mirror, 1 : 2, unit finger 2.0 um x
# 1.0 um, wide-swing cascode (lib/nutcap/mirror.tcl); one n tap ring in nwell on vdd.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin mirror_p2
nutcap::mirror type p w 2.0 l 1.0 k 2 cascode 1
nutcap::finish mirror_p2 {iref out vc vdd}
