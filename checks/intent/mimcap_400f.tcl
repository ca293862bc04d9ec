# Structure intent of mimcap_400f (xschem/mimcap_400f.sch): one cap_mim_m3_1 unit of 14 x 14 um,
# top plate (capm, strapped on met4) on top, bottom plate (met3) on bot.
# Written by hand from the schematic, never by a layout script; read by
# checks/structure.tcl (make check-structure), whose head says the commands.
#
# No ring and no dummy: one unit alone, in no ring.
unringed {mim top 1}
