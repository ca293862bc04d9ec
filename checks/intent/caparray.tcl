# Structure intent of caparray (xschem/caparray.sch): Cin and Cfb of both
# sides of the SHA, each 4 units of cap_mim_m3_1 in a 6 x 6 array whose
# outer 20 units are dummies.  Written by hand from the schematic, never by
# a layout script; read by checks/structure.tcl (make check-structure),
# whose head says the commands.
#
# A unit is known by its top plate: Cin_p and Cfb_p share top_p (8 units),
# Cin_n and Cfb_n share top_n (8 units); the bottom plates (bot_in_p,
# bot_fb_p, bot_in_n, bot_fb_n) are LVS's to tell apart.  The dummy ring
# gives every active unit a unit on each of its four sides, so that all 16
# see the same etch around them; a dummy has both plates on vss.  No tap
# ring: the array lies on met3 and met4 over the substrate.
unringed {mim top_p 8 mim top_n 8 mim vss 20}
dummies dummy_units mim vss vss 20
