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

# report and exit non-zero on any failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
