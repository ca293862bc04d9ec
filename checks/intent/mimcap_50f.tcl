# Structure intent of mimcap_50f (xschem/mimcap_50f.sch): one cap_mim_m3_1 unit of 4.88 x 4.88 um,
# top plate (capm, strapped on met4) on top, bottom plate (met3) on bot.
# Written by hand from the schematic, never by a layout script; read by
# checks/structure.tcl (make check-structure), whose head says the commands.
#
# No ring and no dummy: one unit alone, in no ring.
unringed {mim top 1}
