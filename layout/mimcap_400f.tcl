# mimcap_400f: one cap_mim_m3_1 of 14 x 14 um, about 0.4 pF
# (2 fF/um2 x 196 um2 + 0.19 fF/um x 56 um = 402.6 fF).
source lib/nutcap/nutcap.tcl
nutcap::begin mimcap_400f
nutcap::mimcap w 14 l 14
nutcap::finish mimcap_400f {top bot}
