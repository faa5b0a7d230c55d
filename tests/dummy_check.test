# dummy cell device check tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts dummy_check.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build dummy_check_test]
set cell unitcell_msb_dummy
set nfet sky130_fd_pr__nfet_01v8

source $script
file delete -force $scratch
file mkdir $scratch

# run the check on the dummy leaf and return its exit status and last line
proc check {args} {
    set command [list [info nameofexecutable] $::script -work [file join $::scratch work] \
        {*}$args $::cell]
    set pipe [open |[list {*}$command 2>@1] r]
    set output [string trimright [read $pipe] \n]
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set ::output $output
    return "$status: [lindex [split $output \n] end]"
}

# name one case file
proc case {name} {
    return [file join $::cases $name]
}

# list the kind lines that the last check printed, all or only those that differ
proc kinds {{which differ}} {
    set lines {}
    foreach line [split $::output \n] {
        if {![string match "  sky130_fd_pr__*" $line]} {
            continue
        }
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$which eq "all" || [string match "* differs*" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# the built cell

test real-1.1 {the built dummy leaf passes against its own schematic} -body {
    list [check] [kinds all]
} -result [list {0: dummies: PASS unitcell_msb_dummy, 10 devices in 4 kinds drawn as listed} \
    [list "$nfet w=0.42 l=2 drawn 1 listed 1" "$nfet w=2 l=0.15 drawn 3 listed 3" \
         "$nfet w=4 l=1.5 drawn 4 listed 4" "$nfet w=4 l=2 drawn 2 listed 2"]]

# counts

test count-1.1 {a schematic with one device left out fails} -body {
    list [check -schematic [case dummy_left_out.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 1 of 4 kinds differ (drawn 10, listed 9)} \
    [list "$nfet w=2 l=0.15 drawn 3 listed 2 differs"]]

test count-1.2 {a schematic with an extra device fails} -body {
    list [check -schematic [case dummy_extra.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 1 of 4 kinds differ (drawn 10, listed 11)} \
    [list "$nfet w=0.42 l=2 drawn 1 listed 2 differs"]]

test count-1.3 {a device listed at another kind's size fails with the total right} -body {
    list [check -schematic [case dummy_moved.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 2 of 4 kinds differ (drawn 10, listed 10)} \
    [list "$nfet w=2 l=0.15 drawn 3 listed 2 differs" "$nfet w=4 l=1.5 drawn 4 listed 5 differs"]]

test order-1.1 {the short kind is found when it is listed first} -body {
    list [check -schematic [case dummy_order_switch_first.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 1 of 4 kinds differ (drawn 10, listed 9)} \
    [list "$nfet w=2 l=0.15 drawn 3 listed 2 differs"]]

test order-1.2 {the short kind is found when it is listed second} -body {
    list [check -schematic [case dummy_order_cascode_first.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 1 of 4 kinds differ (drawn 10, listed 9)} \
    [list "$nfet w=2 l=0.15 drawn 3 listed 2 differs"]]

# sizes

test size-1.1 {a width written as 4.000 passes} -body {
    check -schematic [case dummy_wide_0nm.spice]
} -result {0: dummies: PASS unitcell_msb_dummy, 10 devices in 4 kinds drawn as listed}

test size-1.2 {a width 5 nm off, at the limit, passes and is noted} -body {
    list [check -schematic [case dummy_wide_5nm.spice]] [lsearch -inline -all [kinds all] *off*]
} -result [list {0: dummies: PASS unitcell_msb_dummy, 10 devices in 4 kinds drawn as listed} \
    [list "$nfet w=4 l=2 drawn 2 listed 2 (listed size off by 5 nm)"]]

test size-1.3 {a width 10 nm off, just past the limit, fails} -body {
    list [check -schematic [case dummy_wide_10nm.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 2 of 5 kinds differ (drawn 10, listed 10)} \
    [list "$nfet w=4 l=2 drawn 2 listed 1 differs" "$nfet w=4.01 l=2 drawn 0 listed 1 differs"]]

test size-1.4 {a length 10 nm off fails} -body {
    list [check -schematic [case dummy_short_10nm.spice]] [kinds]
} -result [list {1: dummies: FAIL unitcell_msb_dummy, 2 of 5 kinds differ (drawn 10, listed 10)} \
    [list "$nfet w=0.42 l=1.99 drawn 0 listed 1 differs" "$nfet w=0.42 l=2 drawn 1 listed 0 differs"]]

# missing and garbled inputs

test input-1.1 {a garbled instance line fails} -body {
    check -schematic [case dummy_garbled.spice]
} -result {1: dummies: FAIL unitcell_msb_dummy: */dummy_garbled.spice line 5: l= is not a positive size in um} -match glob

test input-1.2 {a missing schematic fails} -body {
    check -schematic [case dummy_no_such.spice]
} -result {1: dummies: FAIL unitcell_msb_dummy: missing schematic */dummy_no_such.spice} -match glob

test input-1.3 {a missing layout fails} -body {
    check -layout [file join $scratch no_such.gds]
} -result {1: dummies: FAIL unitcell_msb_dummy: missing layout */no_such.gds} -match glob

test input-1.4 {a schematic without the .subckt fails} -body {
    check -schematic [case dummy_no_subckt.spice]
} -result {1: dummies: FAIL unitcell_msb_dummy: */dummy_no_subckt.spice: no .subckt unitcell_msb_dummy} -match glob

test input-1.5 {a schematic without .ends fails} -body {
    check -schematic [case dummy_no_ends.spice]
} -result {1: dummies: FAIL unitcell_msb_dummy: */dummy_no_ends.spice: no .ends after .subckt unitcell_msb_dummy} -match glob

test input-1.6 {a layout that is no GDS fails} -setup {
    set handle [open [file join $scratch garbled.gds] w]
    puts $handle "not a GDS stream"
    close $handle
} -body {
    check -layout [file join $scratch garbled.gds]
} -result {1: dummies: FAIL unitcell_msb_dummy: no cell unitcell_msb_dummy in */garbled.gds} -match glob

test input-1.7 {a GDS without the cell fails} -body {
    check -layout [file join $root build gds holdcap.gds]
} -result {1: dummies: FAIL unitcell_msb_dummy: no cell unitcell_msb_dummy in */holdcap.gds} -match glob

test input-1.8 {a missing Magic fails} -setup {
    set path $env(PATH)
    set env(PATH) $scratch
} -body {
    check
} -cleanup {
    set env(PATH) $path
} -result {1: dummies: FAIL unitcell_msb_dummy: missing tool magic}

test input-1.9 {an unset PDK_ROOT fails} -setup {
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    check
} -cleanup {
    set env(PDK_ROOT) $kit
} -result {1: dummies: FAIL unitcell_msb_dummy: PDK_ROOT is not set}

# put a stand-in for Magic first on the path, running a shell body
proc fake_magic {body} {
    set folder [file join $::scratch bin]
    file mkdir $folder
    set handle [open [file join $folder magic] w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes [file join $folder magic] -permissions 0755
    set ::path $::env(PATH)
    set ::env(PATH) "$folder:$::env(PATH)"
}

test magic-1.1 {a Magic that stops without the marker fails} -setup {
    fake_magic "exit 0"
} -body {
    check
} -cleanup {
    set env(PATH) $path
} -result {1: dummies: FAIL unitcell_msb_dummy: Magic stopped before the end of its script, see */magic.log} -match glob

test magic-1.2 {a Magic that exits with an error fails} -setup {
    fake_magic "echo dummy_check: extracted unitcell_msb_dummy\nexit 3"
} -body {
    check
} -cleanup {
    set env(PATH) $path
} -result {1: dummies: FAIL unitcell_msb_dummy: Magic exited with status 3, see */magic.log} -match glob

test magic-1.3 {a Magic that prints the marker but writes no netlist fails} -setup {
    fake_magic "echo dummy_check: extracted unitcell_msb_dummy"
} -body {
    check
} -cleanup {
    set env(PATH) $path
} -result {1: dummies: FAIL unitcell_msb_dummy: missing extracted netlist */extracted.spice} -match glob

test magic-1.4 {a Magic that hangs is timed out and fails} -setup {
    fake_magic "exec sleep 10"
} -body {
    check -timeout 1
} -cleanup {
    set env(PATH) $path
} -result {1: dummies: FAIL unitcell_msb_dummy: Magic timed out after 1 s, see */magic.log} -match glob

test input-1.10 {an unknown option fails} -body {
    check -nooption x
} -result {1: dummies: FAIL use: *} -match glob

test input-1.11 {a garbled time-out fails} -body {
    check -timeout 1.5
} -result {1: dummies: FAIL -timeout "1.5" is not a positive whole number}

# device lines

test line-1.1 {m multiplies the count and the area parameters are dropped} -body {
    ::dummycheck::device "XM0 a b c d $nfet ad=0.58 pd=4.29 w=4 l=2 m=3"
} -result [list $nfet 4.0 2.0 3]

test line-1.2 {a line without w fails} -body {
    ::dummycheck::device "XM0 a b c d $nfet l=2"
} -returnCodes error -result {no w=}

test line-1.3 {a size with a unit fails} -body {
    ::dummycheck::device "XM0 a b c d $nfet w=4u l=2"
} -returnCodes error -result {w=4u is not a positive size in um}

test line-1.4 {a zero size fails} -body {
    ::dummycheck::device "XM0 a b c d $nfet w=0 l=2"
} -returnCodes error -result {w=0 is not a positive size in um}

test line-1.5 {m of 0 fails} -body {
    ::dummycheck::device "XM0 a b c d $nfet w=4 l=2 m=0"
} -returnCodes error -result {m=0 is not a positive whole number}

test line-1.6 {nf fails rather than being guessed at} -body {
    ::dummycheck::device "XM0 a b c d $nfet w=4 l=2 nf=2"
} -returnCodes error -result {parameter nf= not understood}

test line-1.7 {a subcircuit that is not a kit device fails} -body {
    ::dummycheck::device "X1 a b unitcell_msb w=4 l=2"
} -returnCodes error -result {"unitcell_msb" is not a sky130_fd_pr device}

test line-1.8 {a line without a model fails} -body {
    ::dummycheck::device "XM0 a w=4 l=2"
} -returnCodes error -result {no terminal or no model}

test line-1.9 {a parameter given twice fails} -body {
    ::dummycheck::device "XM0 a b c d $nfet w=4 l=2 w=4"
} -returnCodes error -result {w given twice}

# extracted netlists

test netlist-1.1 {device lines, a continued one included, are read} -body {
    ::dummycheck::extracted [case dummy_extracted_good.spice] $cell
} -result [list [list $nfet 0.42 2.0 1] [list $nfet 2.0 0.15 1] [list $nfet 4.0 2.0 2]]

test netlist-1.2 {a netlist with its scale on fails} -body {
    ::dummycheck::extracted [case dummy_extracted_scale.spice] $cell
} -returnCodes error -result {*line 3: unparsed: .option scale=5e-9} -match glob

test netlist-1.3 {a resistor line fails} -body {
    ::dummycheck::extracted [case dummy_extracted_resistor.spice] $cell
} -returnCodes error -result {*line 4: unparsed: R0 *} -match glob

test netlist-1.4 {a netlist with no device fails} -body {
    ::dummycheck::extracted [case dummy_extracted_empty.spice] $cell
} -returnCodes error -result {Magic extracted no device from unitcell_msb_dummy}

test netlist-1.5 {a missing netlist fails} -body {
    ::dummycheck::extracted [case dummy_no_such.spice] $cell
} -returnCodes error -result {missing extracted netlist *} -match glob

# kinds

test kind-1.1 {a listed size joins the nearer drawn kind, smaller one drawn first} -body {
    lmap kind [::dummycheck::compare [list [list $nfet 4.0 2.0 1] [list $nfet 4.005 2.0 1]] \
        [list [list $nfet 4.004 2.0 1] [list $nfet 4.001 2.0 1]]] {
        list {*}[lrange $kind 0 4] [expr {round([lindex $kind 5] * 1000)}]
    }
} -result [list [list $nfet 4.0 2.0 1 1 1] [list $nfet 4.005 2.0 1 1 1]]

test kind-1.2 {a listed size joins the nearer drawn kind, larger one drawn first} -body {
    lmap kind [::dummycheck::compare [list [list $nfet 4.005 2.0 1] [list $nfet 4.0 2.0 1]] \
        [list [list $nfet 4.001 2.0 1] [list $nfet 4.004 2.0 1]]] {lrange $kind 0 4}
} -result [list [list $nfet 4.0 2.0 1 1] [list $nfet 4.005 2.0 1 1]]

test kind-1.3 {a listed size halfway between two drawn kinds fails} -body {
    ::dummycheck::compare [list [list $nfet 4.0 2.0 1] [list $nfet 4.01 2.0 1]] \
        [list [list $nfet 4.005 2.0 1]]
} -returnCodes error -result "listed $nfet w=4.005 l=2 lies equally near two drawn kinds"

test kind-1.4 {a listed device of another model does not join} -body {
    lmap kind [::dummycheck::compare [list [list $nfet 4.0 2.0 1]] \
        [list [list sky130_fd_pr__pfet_01v8 4.0 2.0 1]]] {lrange $kind 0 4}
} -result [list [list $nfet 4.0 2.0 1 0] [list sky130_fd_pr__pfet_01v8 4.0 2.0 0 1]]

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed ? 1 : 0}]
