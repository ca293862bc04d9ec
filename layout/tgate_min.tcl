# tgate_min: the smallest tgate (wn = wp = 0.42 um, difftap.2; 2 fingers,
# L 0.5 um, poly.13; one dummy finger on b in each row).
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin tgate_min
nutcap::tgate wn 0.42 wp 0.42 l 0.5 nf 2
nutcap::finish tgate_min {a b phi phib vdd vss}
