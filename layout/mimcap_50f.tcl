# mimcap_50f: one cap_mim_m3_1 of 4.88 x 4.88 um, about 50 fF (2 fF/um2 x
# (4.88 + 0.15)^2 um2 = 50.6 fF, the kit's model at nominal): the CMFB's Cs,
# half of Cc (the op-amp's common-mode row, doc/attempts/opamp.md, cm_rep).
source lib/nutcap/nutcap.tcl
nutcap::begin mimcap_50f
nutcap::mimcap w 4.88 l 4.88
nutcap::finish mimcap_50f {top bot}
