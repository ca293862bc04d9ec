# tgate_s2: the sampling-switch size of the tgate (wn 2.5 um, wp 5 um, 4
# fingers each, L 0.5 um; half-size dummies on b).  Sizes: the project's
# first choice, before the hand analysis sizes the switches (architecture,
# section 7); the Ron and tracking rows of signoff/primitives.toml hold at
# this size.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin tgate_s2
nutcap::tgate wn 2.5 wp 5.0 l 0.5 nf 4
nutcap::finish tgate_s2 {a b phi phib vdd vss}
