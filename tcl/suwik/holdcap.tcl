# suwik::holdcap

namespace eval ::suwik {
    # list known capacitors and their layers
    variable capacitors {
        sky130_fd_pr__cap_mim_m3_1 {plate mimcap contact mimcc top metal4 bottom metal3}
    }
}

# find one layer's bounding box, internal units
proc ::suwik::layer_box {layer} {
    select top cell
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

proc ::suwik::holdcap {args} {
    variable capacitors
    set usage "use: suwik::holdcap NAME -w W -l L ?-device D?"

    # check the arguments before touching Magic
    set name [lindex $args 0]
    if {$name eq "" || [string index $name 0] eq "-"} {
        fail holdcap NAME "missing; $usage"
    }
    check_name holdcap $name
    set options [options holdcap [lrange $args 1 end] \
        {w "" l "" device sky130_fd_pr__cap_mim_m3_1}]
    set device [dict get $options device]
    if {![dict exists $capacitors $device]} {
        fail holdcap -device "unknown device \"$device\"; known: [join [dict keys $capacitors] {, }]"
    }
    foreach option {w l} {
        check_size holdcap $option [dict get $options $option]
    }
    set generator ::sky130::$device
    require_magic holdcap ${generator}_draw

    # check the kit's legal range
    set defaults [${generator}_defaults]
    foreach option {w l} {
        set value [dict get $options $option]
        set low [dict get $defaults ${option}min]
        set high [dict get $defaults ${option}max]
        if {$value < $low || $value > $high} {
            fail holdcap -$option "$value um is outside the $device range of $low to $high um"
        }
    }
    if {[cellname list exists $name] ne "0"} {
        fail holdcap NAME "a cell named $name is already in memory"
    }

    set width [format_size [dict get $options w]]
    set length [format_size [dict get $options l]]
    set layers [dict get $capacitors $device]
    set layout [file join [dict get $::suwik::folders mag] $name.mag]
    set netlist [file join [dict get $::suwik::folders spice] $name.spice]

    if {[catch {
        draw_holdcap $name $generator $defaults $width $length $layers
    } message details]} {
        catch {cellname delete $name -noprompt}
        if {[lindex [dict get $details -errorcode] 0] eq "SUWIK"} {
            return -options $details $message
        }
        fail holdcap $name "drawing failed: $message"
    }

    # write both views, or neither
    set text [join [list \
        "* $name: MIM capacitor, $device $width x $length um" \
        "" \
        ".subckt $name TOP BOT" \
        "XC1 TOP BOT $device w=$width l=$length" \
        ".ends $name" \
        ""] \n]
    # Pin the timestamp, so that the tile leaves that use the capacitor are
    # written the same on every build.
    cellname timestamp $name 1
    if {[catch {
        save_views $name $layout [list $netlist $text]
    } message]} {
        catch {file delete -force $layout $netlist}
        catch {cellname delete $name -noprompt}
        fail holdcap $name "writing failed: $message"
    }
    return $name
}

# draw the capacitor, its pins and port labels in a new cell
proc ::suwik::draw_holdcap {name generator defaults width length layers} {
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge $defaults [dict create w $width l $length]]
    ${generator}_draw $parameters

    # move the lower left corner to the origin
    property FIXED_BBOX ""
    select top cell
    select area
    move to 0 0
    select clear

    # check the plate that was drawn
    lassign [layer_box [dict get $layers plate]] left bottom right top
    set drawn [dict create \
        w [format_size [magic::i2u [expr {$right - $left}]]] \
        l [format_size [magic::i2u [expr {$top - $bottom}]]]]
    set wanted [dict create w $width l $length]
    foreach option {w l} {
        if {[dict get $drawn $option] != [dict get $wanted $option]} {
            # The generator centres the plate on the origin, so an odd multiple of 5 nm rounds up.
            fail holdcap -$option "the generator drew [dict get $drawn $option] um for\
                [dict get $wanted $option] um; use a multiple of 0.01 um"
        }
    }

    # bring the top plate out to the west edge
    select top cell
    lassign [box values] cell_left cell_bottom cell_right cell_top
    lassign [layer_box [dict get $layers contact]] contact_left contact_bottom - contact_top
    box values $cell_left $contact_bottom $contact_left $contact_top
    paint [dict get $layers top]
    label TOP c [dict get $layers top]
    port make 1

    # label the bottom plate beyond the east end of the capacitor
    box values $right $cell_bottom $cell_right $cell_top
    label BOT c [dict get $layers bottom]
    port make 2
    select clear
}
