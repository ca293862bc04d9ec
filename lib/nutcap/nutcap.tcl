# Nutcap: load the library into Magic (sky130A technology).
#   source lib/nutcap/nutcap.tcl
# Every primitive is a proc in namespace nutcap that paints into the current
# edit cell and returns a dict of its pins and bounding box.
set nutcap_dir [file dirname [file normalize [info script]]]
foreach f {rules mosrow guardring tgate mimcap caparray mirror diffpair} {
    source [file join $nutcap_dir $f.tcl]
}
unset f

# Start a new cell NAME as the edit cell.
proc nutcap::begin {name} {
    # Magic returns an empty error where it only warns (a new cell "couldn't
    # be read", snap changing units): judge by the state that results.
    catch {magic::snap internal}
    catch {magic::load $name -force}
    if {[magic::cellname list self] ne $name} { error "nutcap::begin: could not open cell $name" }
    magic::drc off
    magic::select top cell
    magic::erase *
    return $name
}

# Make every labelled net a port in ORDER, save build/layout/NAME.mag and
# write build/layout/NAME.gds.
proc nutcap::finish {name order {dir build/layout}} {
    file mkdir $dir
    set i 1
    foreach net $order {
        magic::select clear
        if {[catch {magic::findlabel $net}]} { error "nutcap::finish: no label '$net' in $name" }
        magic::port make $i
        incr i
    }
    magic::select clear
    magic::select top cell
    # Saved from inside DIR: a path in `save` would become the cell's name.
    set here [pwd]
    cd $dir
    magic::save $name
    magic::gds write $name
    cd $here
    # Magic's findlabel only prints when a label is missing, so the saved
    # cell is read back: each net of ORDER must be a labelled port, numbered
    # in that order.
    set f [open [file join $dir $name.mag]]; set mag [read $f]; close $f
    set i 1
    foreach net $order {
        if {![regexp -line "^flabel \[^\n\]* [string map {. \\.} $net]\n(port $i) " $mag]} {
            error "nutcap::finish: no port $i '$net' in $name (no label '$net'?)"
        }
        incr i
    }
    return [file join $dir $name.gds]
}
