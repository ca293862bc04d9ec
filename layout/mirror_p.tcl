# mirror_p: the p current source and cascode of the op-amp's output
# branch, 1 : 4 from a reference, wide-swing cascode (lib/nutcap/mirror.tcl).
# Unit finger 9.05 um x 0.5 um: the reference 1 finger, the output 4 (36.2 um,
# the p source and cascode of doc/sizing.md's row sha_w_um); a cascode row
# above with the same fingers.  One n tap ring in nwell on vdd.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin mirror_p
nutcap::mirror type p w 9.05 l 0.5 k 4 cascode 1
nutcap::finish mirror_p {iref out vc vdd}
