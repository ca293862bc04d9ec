# devdata.tcl: the lookup of the gm/Id table analysis/devices.tcl (written
# by analysis/devices_post.tcl, `make devices`).
#   source analysis/devdata.tcl; source analysis/devices.tcl
#   device_data $devices ss,125 p 0.5 1.0 10 id_w   -> uA/um
# Keys: corner,temp (C), type (n, p), L (um), |Vds| (V), gm/Id (S/A),
# figure (id_w, gm_gds, ft, cgg_w, cdd_w, vdsat, vov, vgs, gmid_max, gamma; units in
# the table's heading).  A number key matches the table's key of the same
# value (1 finds 1.0).  A missing key, a gm/Id the device does not reach, or
# a value that is no number is an error with a message: never a default.

proc device_data {devices corner type l vds gmid figure} {
    set d $devices
    set where {}
    foreach key [list $corner $type $l $vds $gmid] what {corner,temp type L |Vds| gm/Id} {
        if {[catch {dict keys $d} keys] || [llength $d] == 0} {
            error "device_data: the table is garbled at '[join $where { }]': not a dict"
        }
        set k {}
        if {[dict exists $d $key]} {
            set k $key
        } elseif {[string is double -strict $key]} {
            foreach c $keys {
                if {[string is double -strict $c] && $c == $key} { set k $c; break }
            }
        }
        if {$k eq ""} {
            error "device_data: no $what '$key' at '[join $where { }]' (the table holds: [join $keys {, }])"
        }
        set d [dict get $d $k]
        lappend where $k
    }
    set at "$corner $type L $l um |Vds| $vds V gm/Id $gmid S/A"
    if {[catch {dict keys $d} keys] || [llength $d] == 0} {
        error "device_data: the table is garbled at $at: not a dict"
    }
    if {[dict exists $d unreached]} {
        error "device_data: gm/Id $gmid S/A is not reached at $corner by $type L $l um |Vds| $vds V (the sweep's highest is [dict get $d unreached] S/A)"
    }
    if {![dict exists $d $figure]} {
        error "device_data: no figure '$figure' at $at (the table holds: [join $keys {, }])"
    }
    set v [dict get $d $figure]
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        error "device_data: $figure at $at is not a number: '$v'"
    }
    return $v
}
