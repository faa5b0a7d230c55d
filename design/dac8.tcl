# dac8 build recipe

# write one cell and its subcells as GDS
proc write_gds {cell} {
    file mkdir build/gds
    set path build/gds/$cell.gds
    file delete -force $path
    load $cell -silent
    gds write $path
    if {![file isfile $path] || [file size $path] == 0} {
        error "Magic did not write $path"
    }
    puts "dac8: wrote $path"
}

# Magic exits 0 after an uncaught error in a script, so every step runs under catch.
if {[catch {
    lappend auto_path [file join [pwd] tcl]
    package require suwik
    source design/params.tcl

    # build the hold capacitor
    puts "dac8: holdcap $::params::ch_w x $::params::ch_l um"
    suwik::holdcap holdcap -w $::params::ch_w -l $::params::ch_l
    write_gds holdcap

    # build the bias decoupling capacitor
    puts "dac8: decap $::params::decap_w x $::params::decap_l um"
    suwik::holdcap decap -w $::params::decap_w -l $::params::decap_l
    write_gds decap

    # load the MSB unit cell and its dummy
    foreach cell {unitcell_msb unitcell_msb_dummy} {
        puts "dac8: leaf $cell"
        suwik::leaf load $cell
        write_gds $cell
    }

    # load the MSB tiles, active and dummy
    foreach tile {tile_msb tile_msb_dummy} {
        puts "dac8: leaf $tile"
        suwik::leaf load $tile
        write_gds $tile
    }

    # tile the MSB array in common-centroid order inside one ring of dummies
    puts "dac8: array msb"
    suwik::array msb -cell tile_msb -rows 4 -cols 4 -order centroid -dummyring 1
    write_gds msb
} message]} {
    puts stderr "dac8: error: $message"
    exit 1
}
puts "dac8: done"
exit 0
