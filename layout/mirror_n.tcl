# mirror_n: the n current mirror of the op-amp's recycling folded
# cascode, 1 : K = 3, wide-swing cascode (lib/nutcap/mirror.tcl).  Unit finger
# 7.265 um x 0.5 um: the reference 1 finger, the output 3 (21.8 um, the n
# source of doc/sizing.md's row sha_w_um; K = 3 as the RFC's); a cascode row
# above with the same slots, its fingers 13.70 um x 0.8 um.  One p tap ring
# on vss.
# The cascode's L: at L 0.5 um its gm ro (about 24 at gm/Id 6 S/A, the
# device table, ss 125 C) let the output's bottom drain follow out by 52 mV
# from 0.65 V to 2.65 V, and the bottom device, at the edge of saturation
# there, gave +4.52 % of ratio error at ff 125 C against +-4.37 % (row
# mirror_n_ratio_265; "Analog Integrated Circuit Design", Johns and Martin,
# 1997, section 6.3.1: Rout = gm_c ro_c ro_b).  At L 0.8 um (gm/gds about 57)
# the worst reads +1.84 % (doc/attempts/mirror_n_ratio_3.md,
# `tclsh analysis/mirror_n_attempts.tcl a3`).  Its width keeps the unit's
# gm/Id of 6 S/A at 50 uA a finger: W = 7.265 um x id_w(L 0.5 um) /
# id_w(L 0.8 um) = 7.265 x 8.861 / 4.699 = 13.70 um (the device table,
# ss 125 C, |Vds| 1 V), so its Vgs stays the unit's and vc keeps the
# bottom devices at their headroom.
# fold: the net xo, between the output's bottom devices and their cascode.
# In the recycling folded cascode the input half M1a joins the n source's
# drain there (the folding node; analysis/sha.tcl, proc opamp), so the cell
# brings it out: the label on the bottom row's xo bus (met2) that
# nutcap::mirror returns.
# Run from the project's root:  make layout  (Magic, sky130A).
source lib/nutcap/nutcap.tcl
nutcap::begin mirror_n
set r [nutcap::mirror type n w 7.265 l 0.5 wc 13.70 lc 0.8 k 3 cascode 1]
nutcap::label fold metal2 {*}[lrange [lindex [dict get $r pins xo] 0] 1 end]
nutcap::finish mirror_n {iref out fold vc vss}
