# tgate_l515: tgate_s2's widths (wn 2.5 um, wp 5 um, 4 fingers, half-size
# dummies on b) at L = 0.515 um, an odd count of 5 nm steps: every gate
# centre falls half a step off the grid, where a box rounded edge by edge
# once lost a step of a via1 and opened phi (design review of the first
# cells, F1).  Signed off for DRC, LVS and PEX; no bench row uses it.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin tgate_l515
nutcap::tgate wn 2.5 wp 5.0 l 0.515 nf 4
nutcap::finish tgate_l515 {a b phi phib vdd vss}
