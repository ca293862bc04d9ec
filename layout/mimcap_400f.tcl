# mimcap_400f: one cap_mim_m3_1 of 14 x 14 um, about 0.4 pF (2 fF/um2 x
# 196 um2 = 392 fF of area term; the kit's model gave 400.4 fF in an AC run at
# tt 27 C on the schematic netlist).
source lib/nutcap/nutcap.tcl
nutcap::begin mimcap_400f
nutcap::mimcap w 14 l 14
nutcap::finish mimcap_400f {top bot}
