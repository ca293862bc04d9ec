# mimcap_100f: one cap_mim_m3_1 of 6.9 x 6.9 um, about 0.1 pF (2 fF/um2 x
# 47.6 um2 = 95 fF of area term; the kit's model gave 99.4 fF in an AC run at
# tt 27 C on the schematic netlist).
source lib/nutcap/nutcap.tcl
nutcap::begin mimcap_100f
nutcap::mimcap w 6.9 l 6.9
nutcap::finish mimcap_100f {top bot}
