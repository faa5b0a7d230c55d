# suwik tcltest cases

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root tcl]
package require suwik

testConstraint magic [llength [info commands ::magic::cellname]]

# run in a scratch folder so that outputs land under build/tcltest
set scratch [file join $root build tcltest]
file delete -force $scratch
file mkdir $scratch
cd $scratch
puts "suwik.test: writing into $scratch"

# list the views of NAME that exist
proc written {name} {
    lmap path [list build/mag/$name.mag build/spice/$name.spice] {
        if {[file exists $path]} {set path} else {continue}
    }
}

# read a file without its last newline
proc contents {path} {
    set handle [open $path r]
    set text [read -nonewline $handle]
    close $handle
    return $text
}

# run a command that must fail, return its message and what it left behind
proc failure {name script} {
    set status [catch {uplevel 1 $script} message]
    return [list $status $message [written $name]]
}

# load leaves

test leaf-missing {a missing leaf names the leaf and its .mag} -body {
    failure none {suwik::leaf load absent_leaf -dir $cases}
} -match glob -result {1 {suwik::leaf: absent_leaf: missing */absent_leaf.mag} {}}

test leaf-missing-netlist {a leaf without its .spice fails} -body {
    failure none {suwik::leaf load no_netlist -dir $cases}
} -match glob -result {1 {suwik::leaf: no_netlist: missing */no_netlist.spice} {}}

test leaf-no-subckt {a .spice without the leaf's .subckt line fails} -body {
    failure none {suwik::leaf load no_subckt -dir $cases}
} -match glob -result {1 {suwik::leaf: no_subckt: no .subckt no_subckt line in */no_subckt.spice} {}}

test leaf-default-folder {without -dir the leaf is looked for in leaf/} -body {
    failure none {suwik::leaf load absent_leaf}
} -result {1 {suwik::leaf: absent_leaf: missing leaf/absent_leaf.mag} {}}

test leaf-twice {a port listed twice on the .subckt line fails} -body {
    failure none {suwik::leaf load twice_port -dir $cases}
} -match glob -result {1 {suwik::leaf: A: port listed twice on the .subckt line of */twice_port.spice} {}}

test leaf-name {a bad cell name fails before any file is read} -body {
    failure none {suwik::leaf load {bad name} -dir $cases}
} -result {1 {suwik::leaf: NAME: "bad name" is not a legal cell name} {}}

test leaf-option {an unknown option is named} -body {
    failure none {suwik::leaf load good_leaf -folder $cases}
} -result {1 {suwik::leaf: -folder: unknown option} {}}

test leaf-subcommand {an unknown subcommand is named} -body {
    failure none {suwik::leaf place good_leaf}
} -match glob -result {1 {suwik::leaf: place: unknown subcommand*} {}}

test leaf-garbled {a .mag without Magic's header is named as not a layout} -body {
    failure none {suwik::leaf load garbled_leaf -dir $cases}
} -match glob -result {1 {suwik::leaf: garbled_leaf: */garbled_leaf.mag is not a Magic layout*} {}}

test leaf-wrong-tech {a .mag drawn in another technology fails} -constraints magic -body {
    failure none {suwik::leaf load nokit_leaf -dir $cases}
} -match glob -result {1 {suwik::leaf: nokit_leaf: */nokit_leaf.mag is drawn in nokit, not in sky130A} {}}

test leaf-good {a leaf whose ports agree loads and returns its name} -constraints magic -body {
    list [suwik::leaf load good_leaf -dir $cases] [cellname list self]
} -result {good_leaf good_leaf}

test leaf-port-order {ports numbered in another order than the .subckt fail} -constraints magic -body {
    failure none {suwik::leaf load swapped_leaf -dir $cases}
} -match glob -result {1 {suwik::leaf: swapped_leaf: */swapped_leaf.mag numbers its ports A B, against B A in */swapped_leaf.spice} {}}

test leaf-continued {a .subckt line continued with + is read whole} -constraints magic -body {
    suwik::leaf load split_line -dir $cases
} -result split_line

test leaf-extra-port {a port label missing from the .subckt is named} -constraints magic -body {
    failure none {suwik::leaf load extra_port -dir $cases}
} -match glob -result {1 {suwik::leaf: extra_port: * disagrees with *: C is a port label missing from the .subckt} {}}

test leaf-missing-port {a .subckt port without a label is named} -constraints magic -body {
    failure none {suwik::leaf load missing_port -dir $cases}
} -match glob -result {1 {suwik::leaf: missing_port: * disagrees with *: B has no port label} {}}

test leaf-plain-label {a .subckt port drawn as a plain label is named} -constraints magic -body {
    failure none {suwik::leaf load plain_label -dir $cases}
} -match glob -result {1 {suwik::leaf: plain_label: * disagrees with *: B is a label but not a port} {}}

# check holdcap arguments

test holdcap-grid {a size off the 5 nm grid fails and writes nothing} -body {
    failure grid_cap {suwik::holdcap grid_cap -w 16.002 -l 16}
} -result {1 {suwik::holdcap: -w: 16.002 um is off the 0.005 um grid} {}}

test holdcap-grid-length {the length is checked on the grid as well} -body {
    failure grid_cap {suwik::holdcap grid_cap -w 16 -l 15.999}
} -result {1 {suwik::holdcap: -l: 15.999 um is off the 0.005 um grid} {}}

test holdcap-nokit {an unknown device fails and writes nothing} -body {
    failure nokit {suwik::holdcap nokit -w 16 -l 16 -device nokit_cap}
} -result {1 {suwik::holdcap: -device: unknown device "nokit_cap"; known: sky130_fd_pr__cap_mim_m3_1} {}}

test holdcap-zero {a zero size fails} -body {
    failure zero_cap {suwik::holdcap zero_cap -w 0 -l 16}
} -result {1 {suwik::holdcap: -w: 0 um is not positive} {}}

test holdcap-negative {a negative size fails} -body {
    failure negative_cap {suwik::holdcap negative_cap -w 16 -l -16}
} -result {1 {suwik::holdcap: -l: -16 um is not positive} {}}

test holdcap-text {a size that is not a number fails} -body {
    failure text_cap {suwik::holdcap text_cap -w 16um -l 16}
} -result {1 {suwik::holdcap: -w: "16um" is not a number} {}}

test holdcap-infinite {Inf is not taken as a size} -body {
    failure infinite_cap {suwik::holdcap infinite_cap -w Inf -l 16}
} -result {1 {suwik::holdcap: -w: "Inf" is not a number} {}}

test holdcap-missing-option {a missing size fails} -body {
    failure short_cap {suwik::holdcap short_cap -w 16}
} -result {1 {suwik::holdcap: -l: missing option} {}}

test holdcap-missing-value {an option without its value fails} -body {
    failure short_cap {suwik::holdcap short_cap -w 16 -l}
} -result {1 {suwik::holdcap: -l: missing value} {}}

test holdcap-unknown-option {an unknown option is named} -body {
    failure odd_cap {suwik::holdcap odd_cap -w 16 -l 16 -m 2}
} -result {1 {suwik::holdcap: -m: unknown option} {}}

test holdcap-missing-name {a missing NAME fails} -body {
    failure none {suwik::holdcap -w 16 -l 16}
} -match glob -result {1 {suwik::holdcap: NAME: missing*} {}}

# check holdcap against the kit's range

test holdcap-narrow {a width just under the kit minimum fails} -constraints magic -body {
    failure narrow_cap {suwik::holdcap narrow_cap -w 1.995 -l 16}
} -match glob -result {1 {suwik::holdcap: -w: 1.995 um is outside the sky130_fd_pr__cap_mim_m3_1 range of 2* to 30* um} {}}

test holdcap-long {a length just over the kit maximum fails} -constraints magic -body {
    failure long_cap {suwik::holdcap long_cap -w 16 -l 30.005}
} -match glob -result {1 {suwik::holdcap: -l: 30.005 um is outside the sky130_fd_pr__cap_mim_m3_1 range of 2* to 30* um} {}}

test holdcap-odd-step {an odd multiple of 5 nm, which the generator rounds, fails and leaves no cell} -constraints magic -body {
    lappend result {*}[failure odd_cap {suwik::holdcap odd_cap -w 16.005 -l 16}]
    lappend result [cellname list exists odd_cap]
} -result {1 {suwik::holdcap: -w: the generator drew 16.01 um for 16.005 um; use a multiple of 0.01 um} {} 0}

test holdcap-limits {the kit limits themselves are accepted} -constraints magic -body {
    list [suwik::holdcap limit_cap -w 2 -l 30] [written limit_cap]
} -result {limit_cap {build/mag/limit_cap.mag build/spice/limit_cap.spice}}

# draw a good holdcap

test holdcap-good {a good run writes both views} -constraints magic -body {
    list [suwik::holdcap good_cap -w 16 -l 12.5] [written good_cap]
} -result {good_cap {build/mag/good_cap.mag build/spice/good_cap.spice}}

test holdcap-good-netlist {the netlist has the MIM top plate first} -constraints magic -body {
    contents build/spice/good_cap.spice
} -result {* good_cap: MIM capacitor, sky130_fd_pr__cap_mim_m3_1 16 x 12.5 um

.subckt good_cap TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=16 l=12.5
.ends good_cap}

test holdcap-good-ports {TOP and BOT are ports on metal4 and metal3} -constraints magic -body {
    set found {}
    foreach {- layer name index} [regexp -all -inline \
            {rlabel (\S+) [-0-9 ]+ (\S+)\nport (\d+)} [contents build/mag/good_cap.mag]] {
        lappend found $index $name $layer
    }
    set found
} -result {1 TOP metal4 2 BOT metal3}

test holdcap-good-plate {the drawn plate is W x L} -constraints magic -body {
    load good_cap -silent
    lassign [suwik::layer_box mimcap] left bottom right top
    list [magic::i2u [expr {$right - $left}]] [magic::i2u [expr {$top - $bottom}]]
} -result {16.0 12.5}

test holdcap-stale-file {a .mag of the same name in the working folder is not read} -constraints magic -body {
    set handle [open stale_cap.mag w]
    puts $handle "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 100 100\n<< end >>"
    close $handle
    suwik::holdcap stale_cap -w 8 -l 8
    regexp {metal1} [contents build/mag/stale_cap.mag]
} -result 0

test holdcap-again {a second cell of the same name is refused} -constraints magic -body {
    failure none {suwik::holdcap good_cap -w 16 -l 16}
} -result {1 {suwik::holdcap: NAME: a cell named good_cap is already in memory} {}}

# draw test tiles for suwik::array

# paint or label a box given in um
proc um_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %di [expr {round($value * 200)}]}]
}
proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}
proc pin {text number layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    label $text c $layer
    port make $number
}

# Draw a 4 x 4 um tile about the origin, so that the array must move it: metal1
# rails VDD and VSS, a 0.2 um metal1 rail TRIM and a 0.3 um metal3 column OUT
# whose vias need pads, a metal4 rail BIAS, a metal5 rail TOP, a metal3 VSS
# column tied to the VSS rail, and (with pins) metal2 pins D and E. Ports are
# numbered D VDD OUT E VSS BIAS TRIM TOP.
proc draw_tile {name {pins 1}} {
    cellname create $name
    load $name -silent
    rect metal1 -2 -1.7 2 -1.2
    rect metal1 -2 1.2 2 1.7
    rect metal1 -2 -0.8 2 -0.6
    rect metal4 -2 0 2 0.4
    rect metal5 -2 -0.4 2 1.2
    rect metal3 -1 -2 -0.7 2
    rect metal3 1 -2 1.6 2
    rect metal2 1 -1.7 1.6 -0.7
    rect via1 1.17 -1.58 1.43 -1.32
    rect via2 1.16 -1.15 1.44 -0.87
    if {$pins} {
        rect metal2 0 -0.25 0.5 0.25
        rect metal2 0 0.6 0.5 1.0
        pin D 1 metal2 0 -0.25 0.5 0.25
        um_box 0 -0.25 0.5 0.25
        port class input
    }
    pin VDD 2 metal1 -2 1.2 2 1.7
    um_box -2 1.2 2 1.7
    port use power
    pin OUT 3 metal3 -1 -2 -0.7 2
    if {$pins} {
        pin E 4 metal2 0 0.6 0.5 1.0
    }
    pin VSS 5 metal1 -2 -1.7 2 -1.2
    pin VSS 5 metal3 1 -2 1.6 2
    pin BIAS 6 metal4 -2 0 2 0.4
    pin TRIM 7 metal1 -2 -0.8 2 -0.6
    pin TOP 8 metal5 -2 -0.4 2 1.2
}

# list the port labels of a written .mag as {number text layer x1 y1 x2 y2}, lambda
proc mag_ports {path} {
    set found {}
    foreach {- layer x1 y1 x2 y2 text number} [regexp -all -inline \
            {rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+)} [contents $path]] {
        lappend found [list $number $text $layer $x1 $y1 $x2 $y2]
    }
    return [lsort -integer -index 0 $found]
}

# list the instances of a written .mag as {name x y}, lambda
proc mag_uses {path} {
    lmap {- name x y} [regexp -all -inline \
            {use \S+ +(\S+)\ntimestamp \d+\ntransform 1 0 (-?\d+) 0 1 (-?\d+)} [contents $path]] {
        list $name $x $y
    }
}

# read the X lines of a netlist, continuations joined
proc x_lines {path} {
    regsub -all {\n\+} [contents $path] "" text
    lsort [lmap line [split $text \n] {
        if {![string match X* $line]} {continue}
        set line
    }]
}

# run a command that must fail; return its message, the files and whether the cell is in memory
proc refusal {name script} {
    set status [catch {uplevel 1 $script} message]
    set files [lmap path [list build/mag/$name.mag build/spice/$name.spice build/spice/$name.order] {
        if {[file exists $path]} {set path} else {continue}
    }]
    set kept [expr {[testConstraint magic] ? [cellname list exists $name] : 0}]
    return [list $status $message $files $kept]
}

# count DRC errors in a cell and its subcells
proc drc_errors {cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    if {$count != 0} {
        puts "drc_errors: $cell: [drc listall why]"
    }
    select clear
    return $count
}

if {[testConstraint magic]} {
    draw_tile unit
    draw_tile unit_dummy 0

    # a dummy 0.5 um taller than the tile
    draw_tile tall_dummy 0
    rect metal1 -2 2 2 2.5

    # a dummy that keeps the per-tile pin D
    draw_tile pin_dummy 0
    rect metal2 0 -0.25 0.5 0.25
    pin D 9 metal2 0 -0.25 0.5 0.25

    # a dummy with a rail the tile lacks
    draw_tile extra_dummy 0
    rect metal1 -2 0 2 0.5
    pin X 9 metal1 -2 0 2 0.5

    # a dummy without the OUT column
    cellname create open_dummy
    load open_dummy -silent
    rect metal1 -2 -1.7 2 -1.2
    rect metal1 -2 1.2 2 1.7
    rect metal3 1 -2 1.6 2
    rect metal3 -1 -2 -0.4 -1.9
    rect metal3 -1 1.9 -0.4 2
    pin VDD 2 metal1 -2 1.2 2 1.7
    pin VSS 5 metal1 -2 -1.7 2 -1.2
    pin VSS 5 metal3 1 -2 1.6 2

    # a tile without ports
    cellname create bare_tile
    load bare_tile -silent
    rect metal1 -2 -2 2 2

    # a port with a rail label and a pin label
    draw_tile mixed_tile
    rect metal2 -1.5 0 -1.2 0.3
    pin VDD 2 metal2 -1.5 0 -1.2 0.3

    # a label over the whole tile
    cellname create whole_tile
    load whole_tile -silent
    rect metal1 -2 -2 2 2
    pin VSS 1 metal1 -2 -2 2 2

    # a rail on local interconnect
    draw_tile local_tile
    rect locali -2 0 2 0.5
    pin LOCAL 9 locali -2 0 2 0.5

    # rails on metal2 and metal3, each strapped on the other's layer
    cellname create crossing_tile
    load crossing_tile -silent
    rect metal2 -2 0 2 0.5
    pin B2 1 metal2 -2 0 2 0.5
    rect metal3 -2 1 2 1.5
    pin B3 2 metal3 -2 1 2 1.5

    # a good tile that has no dummy
    draw_tile lone_tile

    # a thin rail whose via pad would reach the next rail
    cellname create padded_tile
    load padded_tile -silent
    rect metal1 -2 0 2 0.2
    pin NARROW 1 metal1 -2 0 2 0.2
    rect metal1 -2 0.25 2 0.6
    pin NEXT 2 metal1 -2 0.25 2 0.6
    rect metal2 -1 -1 -0.5 1.5

    # rails of two ports on the bottom and top edges, which meet in the array
    cellname create edge_tile
    load edge_tile -silent
    rect metal1 -2 -2 2 -1.5
    pin VSS 1 metal1 -2 -2 2 -1.5
    rect metal1 -2 1.5 2 2
    pin VDD 2 metal1 -2 1.5 2 2

    # a metal3 column whose label is narrower than metal3 may be
    cellname create slim_tile
    load slim_tile -silent
    rect metal3 -0.5 -2 0.5 2
    pin SLIM 1 metal3 -0.1 -2 0.195 2

    # Load a sticky line label on a rail and two names on one port number from
    # files, because Magic makes neither from its commands.
    load [file join $cases array_line_rail] -silent
    load [file join $cases array_shared_port] -silent

    # a cell with nothing in it
    cellname create empty_tile

    # a per-tile pin drawn as a point label
    draw_tile point_tile
    um_box 0.25 0.8 0.25 0.8
    label P c metal2
    port make 9

    # a cell whose file is missing, which Magic knows but never reads
    set handle [open ghost_parent.mag w]
    puts $handle "magic\ntech sky130A\ntimestamp 0\nuse ghost_tile ghost_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 400 400\n<< end >>"
    close $handle
    load ghost_parent -silent
}

# refuse bad arrays

test array-missing-name {a missing NAME fails} -body {
    refusal none {suwik::array -cell unit -rows 2 -cols 2 -order centroid -dummyring 0}
} -match glob -result {1 {suwik::array: NAME: missing*} {} 0}

test array-bad-name {an illegal NAME fails} -body {
    refusal none {suwik::array 2x2 -cell unit -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: NAME: "2x2" is not a legal cell name} {} 0}

test array-missing-cell {a missing -cell fails} -body {
    refusal no_cell {suwik::array no_cell -rows 2 -cols 2 -order centroid -dummyring 0}
} -match glob -result {1 {suwik::array: -cell: missing option*} {} 0}

test array-missing-rows {a missing -rows fails} -body {
    refusal no_rows {suwik::array no_rows -cell unit -cols 2 -order centroid -dummyring 0}
} -match glob -result {1 {suwik::array: -rows: missing option*} {} 0}

test array-missing-order {a missing -order fails} -body {
    refusal no_order {suwik::array no_order -cell unit -rows 2 -cols 2 -dummyring 0}
} -match glob -result {1 {suwik::array: -order: missing option*} {} 0}

test array-missing-ring {a missing -dummyring fails} -body {
    refusal no_ring {suwik::array no_ring -cell unit -rows 2 -cols 2 -order centroid}
} -match glob -result {1 {suwik::array: -dummyring: missing option*} {} 0}

test array-missing-value {an option without its value fails} -body {
    refusal no_value {suwik::array no_value -cell unit -rows 2 -cols 2 -order centroid -dummyring}
} -result {1 {suwik::array: -dummyring: missing value} {} 0}

test array-unknown-option {an unknown option is named} -body {
    refusal odd_option {suwik::array odd_option -cell unit -rows 2 -cols 2 -order centroid -dummyring 0 -mirror 1}
} -result {1 {suwik::array: -mirror: unknown option} {} 0}

test array-unknown-order {an unknown order fails} -body {
    refusal spiral {suwik::array spiral -cell unit -rows 2 -cols 2 -order spiral -dummyring 0}
} -result {1 {suwik::array: -order: unknown order "spiral"; use centroid or linear} {} 0}

test array-one-row {the centroid order refuses a single row} -body {
    refusal one_row {suwik::array one_row -cell unit -rows 1 -cols 4 -order centroid -dummyring 0}
} -result {1 {suwik::array: -rows: the centroid order needs at least 2, not 1} {} 0}

test array-zero-rows {no rows fails for the linear order too} -body {
    refusal zero_rows {suwik::array zero_rows -cell unit -rows 0 -cols 4 -order linear -dummyring 0}
} -result {1 {suwik::array: -rows: 0 is outside 1 to 64} {} 0}

test array-wide {65 columns, one past the limit, fails} -body {
    refusal wide {suwik::array wide -cell unit -rows 2 -cols 65 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cols: 65 is outside 1 to 64} {} 0}

test array-text-cols {columns that are not a number fail} -body {
    refusal text_cols {suwik::array text_cols -cell unit -rows 2 -cols two -order centroid -dummyring 0}
} -result {1 {suwik::array: -cols: "two" is not a whole number} {} 0}

test array-hex-cols {columns written in hexadecimal fail} -body {
    refusal hex_cols {suwik::array hex_cols -cell unit -rows 2 -cols 0x4 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cols: "0x4" is not a whole number} {} 0}

test array-octal-rows {rows with a leading zero fail, so that 010 is never read as 8} -body {
    refusal octal_rows {suwik::array octal_rows -cell unit -rows 010 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -rows: "010" is not a whole number} {} 0}

test array-spaced-rows {rows with a space in front fail} -body {
    refusal spaced_rows {suwik::array spaced_rows -cell unit -rows { 2} -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -rows: " 2" is not a whole number} {} 0}

test array-negative-ring {a negative ring count fails} -body {
    refusal negative_ring {suwik::array negative_ring -cell unit -rows 2 -cols 2 -order centroid -dummyring -1}
} -result {1 {suwik::array: -dummyring: "-1" is not a whole number of rings} {} 0}

test array-fraction-ring {a ring count that is not whole fails} -body {
    refusal half_ring {suwik::array half_ring -cell unit -rows 2 -cols 2 -order centroid -dummyring 1.5}
} -result {1 {suwik::array: -dummyring: "1.5" is not a whole number of rings} {} 0}

test array-large-ring {65 rings, one past the limit, fails} -body {
    refusal large_ring {suwik::array large_ring -cell unit -rows 2 -cols 2 -order centroid -dummyring 65}
} -result {1 {suwik::array: -dummyring: 65 is outside 0 to 64} {} 0}

test array-unknown-cell {a cell that is not in memory fails} -constraints magic -body {
    refusal no_tile {suwik::array no_tile -cell absent_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: no cell named absent_tile is in memory; load it first} {} 0}

test array-unread-cell {a cell Magic knows but never read fails} -constraints magic -body {
    refusal ghost {suwik::array ghost -cell ghost_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: Magic knows ghost_tile but never read it (bbox-processed, not-found)} {} 0}

test array-bad-cell {an illegal cell name fails} -constraints magic -body {
    refusal bad_cell {suwik::array bad_cell -cell {a b} -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: "a b" is not a legal cell name} {} 0}

test array-empty-cell {an empty tile fails} -constraints magic -body {
    refusal empty {suwik::array empty -cell empty_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: empty_tile has no port labels} {} 0}

test array-padded-rail {a via pad that would touch the next rail fails} -constraints magic -body {
    refusal padded {suwik::array padded -cell padded_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the via pad of the NARROW rail of padded_tile would touch the NEXT rail} {} 0}

test array-edge-rails {rails of two ports that meet across a row edge fail} -constraints magic -body {
    refusal edge {suwik::array edge -cell edge_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the VSS rail of edge_tile touches the VDD rail of the next row} {} 0}

test array-slim-column {a column label just under the metal3 width fails} -constraints magic -body {
    refusal slim {suwik::array slim -cell slim_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the SLIM column label of slim_tile is 0.295 um wide, under the 0.3 um metal3 minimum; draw it over the whole line} {} 0}

test array-line-rail {a rail label without width fails} -constraints magic -body {
    refusal flat {suwik::array flat -cell array_line_rail -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the FLAT rail label of array_line_rail is 0.0 um wide, under the 0.14 um metal1 minimum; draw it over the whole line} {} 0}

test array-shared-number {two names on one port number fail} -constraints magic -body {
    refusal shared {suwik::array shared -cell array_shared_port -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the H label of array_shared_port shares port 1 with another name} {} 0}

test array-bare-cell {a tile without ports fails} -constraints magic -body {
    refusal bare {suwik::array bare -cell bare_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: bare_tile has no port labels} {} 0}

test array-mixed-port {a port with a rail label and a pin label fails} -constraints magic -body {
    refusal mixed {suwik::array mixed -cell mixed_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: port VDD of mixed_tile has both a rail or column label and a label inside the cell} {} 0}

test array-whole-label {a label over the whole tile is neither rail nor column} -constraints magic -body {
    refusal whole {suwik::array whole -cell whole_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the VSS label of whole_tile covers the whole cell, so it is neither a row rail nor a column} {} 0}

test array-local-rail {a rail that can't be strapped fails} -constraints magic -body {
    refusal local {suwik::array local -cell local_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the LOCAL rail of local_tile is on locali, which can't be strapped; use metal1 to metal5} {} 0}

test array-crossing-rails {rails whose straps would cross each other's layer fail} -constraints magic -body {
    refusal crossing {suwik::array crossing -cell crossing_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the rails of crossing_tile on metal2 and metal3 can't all be strapped without one crossing a strap on its own layer} {} 0}

test array-point-pin {a per-tile label without area fails} -constraints magic -body {
    refusal point {suwik::array point -cell point_tile -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: -cell: the P label of point_tile has no area to paint in the array} {} 0}

test array-no-dummy {a ring without its dummy fails} -constraints magic -body {
    refusal lonely {suwik::array lonely -cell lone_tile -rows 2 -cols 2 -order centroid -dummyring 1}
} -result {1 {suwik::array: -dummy: no cell named lone_tile_dummy is in memory; load it first} {} 0}

test array-unknown-dummy {a named dummy that is not in memory fails} -constraints magic -body {
    refusal lonely {suwik::array lonely -cell unit -rows 2 -cols 2 -order centroid -dummyring 1 -dummy absent_dummy}
} -result {1 {suwik::array: -dummy: no cell named absent_dummy is in memory; load it first} {} 0}

test array-tall-dummy {a dummy of another size fails} -constraints magic -body {
    refusal tall {suwik::array tall -cell unit -rows 2 -cols 2 -order centroid -dummyring 1 -dummy tall_dummy}
} -result {1 {suwik::array: -dummy: tall_dummy is 4.0 x 4.5 um, the tile 4.0 x 4.0 um} {} 0}

test array-pin-dummy {a dummy with a per-tile port fails} -constraints magic -body {
    refusal pinned {suwik::array pinned -cell unit -rows 2 -cols 2 -order centroid -dummyring 1 -dummy pin_dummy}
} -result {1 {suwik::array: -dummy: pin_dummy has the per-tile port D} {} 0}

test array-extra-dummy {a dummy with a port the tile lacks fails} -constraints magic -body {
    refusal extra {suwik::array extra -cell unit -rows 2 -cols 2 -order centroid -dummyring 1 -dummy extra_dummy}
} -result {1 {suwik::array: -dummy: extra_dummy has a port X that unit lacks} {} 0}

test array-open-dummy {a dummy without one of the tile's columns fails} -constraints magic -body {
    refusal open {suwik::array open -cell unit -rows 2 -cols 2 -order centroid -dummyring 1 -dummy open_dummy}
} -result {1 {suwik::array: -dummy: open_dummy lacks the OUT column on metal3 that unit has} {} 0}

test array-dummy-without-ring {a named dummy is checked even without a ring} -constraints magic -body {
    refusal unringed {suwik::array unringed -cell unit -rows 2 -cols 2 -order centroid -dummyring 0 -dummy pin_dummy}
} -result {1 {suwik::array: -dummy: pin_dummy has the per-tile port D} {} 0}

test array-taken-name {a name already in memory fails} -constraints magic -body {
    refusal unit {suwik::array unit -cell unit -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: NAME: a cell named unit is already in memory} {} unit}

test array-file-name {a name whose layout is already written fails and leaves the file} -constraints magic -body {
    file mkdir build/mag
    set handle [open build/mag/stale_array.mag w]
    puts $handle "magic\ntech sky130A\ntimestamp 0\n<< end >>"
    close $handle
    refusal stale_array {suwik::array stale_array -cell unit -rows 2 -cols 2 -order centroid -dummyring 0}
} -result {1 {suwik::array: NAME: build/mag/stale_array.mag already exists} build/mag/stale_array.mag 0}

test array-blocked-write {a netlist that can't be written takes the layout with it} -constraints magic -body {
    file mkdir blocked/build
    close [open blocked/build/spice w]
    cd blocked
    try {
        refusal blocked {suwik::array blocked -cell unit -rows 2 -cols 2 -order centroid -dummyring 0}
    } finally {
        cd ..
    }
} -match glob -result {1 {suwik::array: blocked: writing failed: *} {} 0}

# build good arrays

test array-no-ring {an array without a ring needs no dummy} -constraints magic -body {
    suwik::array lone -cell lone_tile -rows 2 -cols 2 -order linear -dummyring 0
} -result lone

test array-two {a 2 x 2 array without a ring writes its layout, netlist and order} -constraints magic -body {
    list [suwik::array two -cell unit -rows 2 -cols 2 -order centroid -dummyring 0] \
        [lmap path {build/mag/two.mag build/spice/two.spice build/spice/two.order} {file isfile $path}]
} -result {two {1 1 1}}

test array-two-netlist {the 2 x 2 netlist expands D and E in place, one X line per tile} -constraints magic -body {
    contents build/spice/two.spice
} -result {* two: 2 x 2 array of unit in centroid order

.subckt two D[0] D[1] D[2] D[3] VDD OUT E[0] E[1] E[2] E[3] VSS BIAS TRIM TOP
Xtile_0_0 D[0] VDD OUT E[0] VSS BIAS TRIM TOP unit
Xtile_0_1 D[2] VDD OUT E[2] VSS BIAS TRIM TOP unit
Xtile_1_0 D[3] VDD OUT E[3] VSS BIAS TRIM TOP unit
Xtile_1_1 D[1] VDD OUT E[1] VSS BIAS TRIM TOP unit
.ends two}

test array-two-order {the order table follows the centroid order} -constraints magic -body {
    set lines [split [contents build/spice/two.order] \n]
    set expected {}
    set k 0
    foreach entry [suwik::switching_order centroid 2 2] {
        lappend expected "$k [join $entry { }]"
        incr k
    }
    list [string match "# two: *" [lindex $lines 0]] [expr {[lrange $lines 1 end] eq $expected}]
} -result {1 1}

test array-two-ports {the layout's ports match the netlist's, in order} -constraints magic -body {
    set names [lmap port [mag_ports build/mag/two.mag] {lindex $port 1}]
    list [expr {$names eq [suwik::subckt_ports test build/spice/two.spice two]}] [join $names]
} -result {1 {D[0] D[1] D[2] D[3] VDD OUT E[0] E[1] E[2] E[3] VSS BIAS TRIM TOP}}

test array-two-classes {the top ports keep the tile's class and use} -constraints magic -body {
    regexp -all -inline {rlabel \S+ [-0-9 ]+ (?:D\[0\]|VDD)\nport \d+ [^\n]*} [contents build/mag/two.mag]
} -result {{rlabel metal2 200 175 250 225 0 D[0]
port 1 nsew default input} {rlabel metal2 -200 300 -100 790 0 VDD
port 5 nsew power default}}

# list the D labels that are not in the tile the order gives them
proc check_positions {name rows cols ring} {
    set pitch 400
    set order [suwik::switching_order centroid $rows $cols]
    set problems {}
    foreach port [mag_ports build/mag/$name.mag] {
        lassign $port - text layer x1 y1
        if {![regexp {^D\[(\d+)\]$} $text -> k]} {continue}
        set row [expr {$y1 / $pitch - $ring}]
        set col [expr {$x1 / $pitch - $ring}]
        if {[list $row $col] ne [lindex $order $k] || $layer ne "metal2"} {
            lappend problems "$text at $row $col on $layer"
        }
    }
    return $problems
}

test array-two-positions {each D[k] sits in its tile, on metal2} -constraints magic -body {
    check_positions two 2 2 0
} -result {}

test array-two-tiles {the tiles abut on the 4 um pitch from the origin} -constraints magic -body {
    mag_uses build/mag/two.mag
} -result {{tile_0_0 200 200} {tile_0_1 600 200} {tile_1_0 200 600} {tile_1_1 600 600}}

test array-two-drc {Magic's DRC finds no error in the 2 x 2 array} -constraints magic -body {
    drc_errors two
} -result 0

test array-ring {a 2 x 2 array with one dummy ring} -constraints magic -body {
    suwik::array ring -cell unit -rows 2 -cols 2 -order centroid -dummyring 1
} -result ring

test array-ring-netlist {dummies get only the shared nets} -constraints magic -body {
    x_lines build/spice/ring.spice
} -result {{Xdummy_0_0 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_0_1 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_0_2 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_0_3 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_1_0 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_1_3 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_2_0 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_2_3 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_3_0 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_3_1 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_3_2 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xdummy_3_3 VDD OUT VSS BIAS TRIM TOP unit_dummy} {Xtile_1_1 D[0] VDD OUT E[0] VSS BIAS TRIM TOP unit} {Xtile_1_2 D[2] VDD OUT E[2] VSS BIAS TRIM TOP unit} {Xtile_2_1 D[3] VDD OUT E[3] VSS BIAS TRIM TOP unit} {Xtile_2_2 D[1] VDD OUT E[1] VSS BIAS TRIM TOP unit}}

test array-ring-title {the title names the ring and its dummy} -constraints magic -body {
    lindex [split [contents build/spice/ring.spice] \n] 0
} -result {* ring: 2 x 2 array of unit in centroid order, dummy ring 1 of unit_dummy}

test array-ring-positions {each D[k] sits in its tile inside the ring} -constraints magic -body {
    check_positions ring 2 2 1
} -result {}

test array-ring-size {the ring makes the array 4 x 4 tiles} -constraints magic -body {
    set uses [mag_uses build/mag/ring.mag]
    list [llength $uses] [lsort -unique -integer [lmap use $uses {lindex $use 1}]] \
        [lsort -unique -integer [lmap use $uses {lindex $use 2}]]
} -result {16 {200 600 1000 1400} {200 600 1000 1400}}

test array-ring-drc {Magic's DRC finds no error in the ringed array} -constraints magic -body {
    drc_errors ring
} -result 0

test array-four {a 4 x 4 array with one dummy ring} -constraints magic -body {
    suwik::array four -cell unit -rows 4 -cols 4 -order centroid -dummyring 1
} -result four

test array-four-ports {the 4 x 4 ports run D[0] to D[15] first} -constraints magic -body {
    set ports [suwik::subckt_ports test build/spice/four.spice four]
    set expected {}
    foreach name {D VDD OUT E VSS BIAS TRIM TOP} {
        if {$name in {D E}} {
            for {set k 0} {$k < 16} {incr k} {lappend expected "$name\[$k\]"}
        } else {
            lappend expected $name
        }
    }
    list [expr {$ports eq $expected}] [expr {[lmap port [mag_ports build/mag/four.mag] {lindex $port 1}] eq $expected}]
} -result {1 1}

test array-four-order {the 4 x 4 order table follows the centroid order} -constraints magic -body {
    set lines [lrange [split [contents build/spice/four.order] \n] 1 end]
    set k 0
    set expected [lmap entry [suwik::switching_order centroid 4 4] {
        set line "$k [join $entry { }]"
        incr k
        set line
    }]
    list [llength $lines] [expr {$lines eq $expected}]
} -result {16 1}

test array-four-labels {each D[k] label appears once, on its tile} -constraints magic -body {
    set indices [lsort -integer [lmap port [mag_ports build/mag/four.mag] {
        if {![regexp {^D\[(\d+)\]$} [lindex $port 1] -> k]} {continue}
        set k
    }]]
    list $indices [check_positions four 4 4 1]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {}}

test array-four-netlist {the 4 x 4 netlist has 36 X lines, 20 of them dummies} -constraints magic -body {
    set lines [x_lines build/spice/four.spice]
    list [llength $lines] [llength [lsearch -all $lines Xdummy_*]]
} -result {36 20}

test array-four-drc {Magic's DRC finds no error in the 4 x 4 array} -constraints magic -body {
    drc_errors four
} -result 0

test array-linear {a linear array of one row needs no ring} -constraints magic -body {
    suwik::array line -cell unit -rows 1 -cols 3 -order linear -dummyring 0
    list [x_lines build/spice/line.spice] [lrange [split [contents build/spice/line.order] \n] 1 end]
} -result {{{Xtile_0_0 D[0] VDD OUT E[0] VSS BIAS TRIM TOP unit} {Xtile_0_1 D[1] VDD OUT E[1] VSS BIAS TRIM TOP unit} {Xtile_0_2 D[2] VDD OUT E[2] VSS BIAS TRIM TOP unit}} {{0 0 0} {1 0 1} {2 0 2}}}

# extract the arrays and compare with the written netlists

# extract a cell with its tiles as black boxes and return its X lines
proc extracted {cell} {
    set here [pwd]
    file mkdir extract
    cd extract
    try {
        foreach tile {unit unit_dummy} {
            load $tile -silent
            property LEFview TRUE
        }
        load $cell -silent
        extract all
        ext2spice lvs
        ext2spice blackbox on
        ext2spice
        set lines [x_lines $cell.spice]
    } finally {
        cd $here
    }
    if {$lines ne [x_lines build/spice/$cell.spice]} {
        puts "extracted: $cell: $lines"
    }
    return $lines
}

test array-two-extract {Magic's extraction of the 2 x 2 array joins the nets as the netlist says} -constraints magic -body {
    expr {[extracted two] eq [x_lines build/spice/two.spice]}
} -result 1

test array-ring-extract {Magic's extraction of the ringed array joins the nets as the netlist says} -constraints magic -body {
    expr {[extracted ring] eq [x_lines build/spice/ring.spice]}
} -result 1

test array-four-extract {Magic's extraction of the 4 x 4 array joins the nets as the netlist says} -constraints magic -body {
    expr {[extracted four] eq [x_lines build/spice/four.spice]}
} -result 1

# report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
