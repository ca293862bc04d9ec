# caparray: Cin and Cfb of both sides of the SHA in one common-centroid
# array with a ring of dummies (lib/nutcap/caparray.tcl).  Each capacitor is
# 4 units of cap_mim_m3_1 of 8.14 x 8.14 um: 0.55 pF nominal, 0.138 pF a
# unit by the kit's ca (w + dw)^2 (doc/sizing.md, `make sizing`: sha_c_pf,
# sha_unit).  Ports: the top plates (the virtual grounds), the four bottom
# plates, and vss for the 20 dummies.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin caparray
nutcap::caparray w 8.14 l 8.14 units 4
nutcap::finish caparray {top_p top_n bot_in_p bot_fb_p bot_in_n bot_fb_n vss}
