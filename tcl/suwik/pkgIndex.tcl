# suwik package index

package ifneeded suwik 0.1 [list apply {{dir} {
    foreach file {common.tcl leaf.tcl holdcap.tcl order.tcl array.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide suwik 0.1
}} $dir]
