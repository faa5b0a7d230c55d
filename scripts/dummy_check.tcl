# dummy cell device check

source [file join [file dirname [file normalize [info script]]] readfile.tcl]

namespace eval ::dummycheck {
    # Sizes within one step of Magic's 5 nm grid are taken as equal. The
    # small slack absorbs the rounding of decimal sizes in floating point.
    variable grid 0.005
    variable slack 1e-9

    # Magic extracts a leaf in about a second, so a run this long has hung.
    variable timeout 300

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "use: tclsh scripts/dummy_check.tcl ?-layout GDS? ?-schematic SPICE? ?-work DIR? ?-timeout SECONDS? CELL"
}

# split a netlist into logical lines, each {number text}, with the
# continuation lines joined to the line they continue
proc ::dummycheck::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            set last [lindex $lines end]
            lset lines end [list [lindex $last 0] "[lindex $last 1] [string range $line 1 end]"]
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# take a size in um, a plain positive decimal without a unit
proc ::dummycheck::size {text name} {
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text] || $text == 0} {
        error "$name=$text is not a positive size in um"
    }
    return [expr {double($text)}]
}

# read one device line as {model w l count}
#
# Area and perimeter parameters are dropped, because Magic writes them and
# they do not set the kind. Any other parameter (nf, mult) fails rather
# than being guessed at.
proc ::dummycheck::device {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        set first [llength $tokens]
    }
    if {$first < 3} {
        error "no terminal or no model"
    }
    set model [string tolower [lindex $tokens [expr {$first - 1}]]]
    if {![regexp {^sky130_fd_pr__[a-z0-9_]+$} $model]} {
        error "\"$model\" is not a sky130_fd_pr device"
    }

    # read the parameters
    set values [dict create]
    foreach token [lrange $tokens $first end] {
        if {![regexp {^([A-Za-z]+)=(.*)$} $token -> name value]} {
            error "\"$token\" is not a parameter"
        }
        set name [string tolower $name]
        if {[dict exists $values $name]} {
            error "$name given twice"
        }
        dict set values $name $value
    }
    foreach name {w l} {
        if {![dict exists $values $name]} {
            error "no $name="
        }
    }
    set count 1
    dict for {name value} $values {
        switch -- $name {
            w - l {
                dict set values $name [size $value $name]
            }
            m {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "m=$value is not a positive whole number"
                }
                set count $value
            }
            ad - as - pd - ps - nrd - nrs {
            }
            default {
                error "parameter $name= not understood"
            }
        }
    }
    return [list $model [dict get $values w] [dict get $values l] $count]
}

# read the devices of one .subckt of a schematic
proc ::dummycheck::schematic {path cell} {
    set text [read_whole $path schematic]
    set devices {}
    set state before
    foreach entry [logical_lines $text] {
        lassign $entry number line
        lassign [regexp -all -inline {\S+} $line] word name
        set word [string tolower $word]
        set opens [expr {$word eq ".subckt" && [string equal -nocase $name $cell]}]
        switch -- $state {
            before {
                if {$opens} {
                    set state inside
                }
            }
            inside {
                if {$line eq "" || [string index $line 0] eq "*"} {
                    continue
                }
                if {$word eq ".ends"} {
                    set state after
                } elseif {[string match x* $word]} {
                    if {[catch {device $line} result]} {
                        error "$path line $number: $result"
                    }
                    lappend devices $result
                } else {
                    error "$path line $number: not a device line: $line"
                }
            }
            after {
                if {$opens} {
                    error "$path: a second .subckt $cell"
                }
            }
        }
    }
    if {$state eq "before"} {
        error "$path: no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "$path: no .ends after .subckt $cell"
    }
    return $devices
}

# read the devices of Magic's flat netlist of one cell, failing on any line
# that is neither a device, a comment nor the cell's own .subckt and .ends
proc ::dummycheck::extracted {path cell} {
    set text [read_whole $path "extracted netlist"]
    set devices {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        lassign [regexp -all -inline {\S+} $line] word name
        set word [string tolower $word]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {($word eq ".subckt" && [string equal -nocase $name $cell]) || $word in {.ends .end}} {
            continue
        }
        if {![string match x* $word] || [catch {device $line} result]} {
            error "$path line $number: unparsed: $line"
        }
        lappend devices $result
    }
    if {[llength $devices] == 0} {
        error "Magic extracted no device from $cell"
    }
    return $devices
}

# print a size without trailing zeros
proc ::dummycheck::um {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# sort the drawn and listed devices into kinds, as a list of
# {model w l drawn listed offset} sorted by model, w and l
#
# A kind is a drawn size, so that the listed devices within the grid of it
# join it. A listed device takes the nearest drawn kind and fails when two
# are equally near. A listed size near no drawn kind makes a kind of its own.
proc ::dummycheck::compare {drawn listed} {
    variable grid
    variable slack
    set kinds [dict create]
    foreach item $drawn {
        lassign $item model w l count
        set key [list $model [um $w] [um $l]]
        if {![dict exists $kinds $key]} {
            dict set kinds $key [list $model $w $l 0 0 0.0]
        }
        dict set kinds $key [lreplace [dict get $kinds $key] 3 3 \
            [expr {[lindex [dict get $kinds $key] 3] + $count}]]
    }
    set drawn_keys [dict keys $kinds]

    # join each listed device to its drawn kind
    foreach item $listed {
        lassign $item model w l count
        set best ""
        set nearest ""
        set tie 0
        foreach key $drawn_keys {
            lassign [dict get $kinds $key] kind_model kind_w kind_l
            if {$kind_model ne $model} {
                continue
            }
            set offset [expr {max(abs($w - $kind_w), abs($l - $kind_l))}]
            if {$offset > $grid + $slack} {
                continue
            }
            if {$nearest eq "" || $offset < $nearest - $slack} {
                set best $key
                set nearest $offset
                set tie 0
            } elseif {abs($offset - $nearest) <= $slack} {
                set tie 1
            }
        }
        if {$tie} {
            error "listed $model w=[um $w] l=[um $l] lies equally near two drawn kinds"
        }
        if {$best eq ""} {
            set best [list $model [um $w] [um $l]]
            set nearest 0.0
            if {![dict exists $kinds $best]} {
                dict set kinds $best [list $model $w $l 0 0 0.0]
            }
        }
        lassign [dict get $kinds $best] kind_model kind_w kind_l kind_drawn kind_listed kind_offset
        dict set kinds $best [list $kind_model $kind_w $kind_l $kind_drawn \
            [expr {$kind_listed + $count}] [expr {max($kind_offset, $nearest)}]]
    }

    return [lsort -command ::dummycheck::order [dict values $kinds]]
}

# order kinds by model, then w, then l
proc ::dummycheck::order {a b} {
    foreach index {0 1 2} {
        set x [lindex $a $index]
        set y [lindex $b $index]
        if {$index == 0} {
            set result [string compare $x $y]
        } else {
            set result [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
        }
        if {$result != 0} {
            return $result
        }
    }
    return 0
}

# extract a cell from its GDS with Magic and return the netlist's path
proc ::dummycheck::extract {cell layout work} {
    variable timeout
    global env

    # check tools
    foreach tool {magic timeout} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool $tool"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $magicrc]} {
        error "missing magicrc $magicrc"
    }

    # clear what an earlier run left
    file mkdir $work
    set netlist [file join $work extracted.spice]
    set log [file join $work magic.log]
    set script [file join $work extract.tcl]
    file delete $netlist $log $script {*}[glob -nocomplain -directory $work *.ext]

    # write the Magic script
    set marker "dummy_check: extracted $cell"
    set handle [open $script w]
    puts $handle [list gds read $layout]
    puts $handle [format {if {[lsearch -exact [cellname list allcells] %s] < 0} {
    puts "dummy_check: no cell %s in the GDS"
    quit -noprompt
}} $cell $cell]
    puts $handle [list load $cell]
    puts $handle "extract all"
    puts $handle "ext2spice lvs"
    puts $handle "ext2spice merge none"
    puts $handle "ext2spice hierarchy off"
    puts $handle "ext2spice scale off"
    puts $handle [list ext2spice -o $netlist]
    puts $handle [list puts $marker]
    puts $handle "quit -noprompt"
    close $handle

    # run Magic in the work folder, where it writes its .ext files
    set here [pwd]
    cd $work
    set status 0
    if {[catch {exec timeout $timeout magic -dnull -noconsole -rcfile $magicrc \
            $script < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $here
            error "Magic did not run: $message"
        }
        set status [lindex $code 2]
    }
    cd $here

    # require the marker, because Magic exits 0 after a script error
    if {$status == 124} {
        error "Magic timed out after $timeout s, see $log"
    }
    if {$status != 0} {
        error "Magic exited with status $status, see $log"
    }
    set text [read_whole $log "Magic log"]
    set lines [split $text \n]
    if {[lsearch -glob $lines "dummy_check: no cell *"] >= 0} {
        error "no cell $cell in $layout"
    }
    if {[lsearch -exact $lines $marker] < 0} {
        error "Magic stopped before the end of its script, see $log"
    }
    return $netlist
}

# check one cell and print the verdict, returning the exit status
proc ::dummycheck::check {cell layout schematic work} {
    variable slack
    if {![file isfile $layout]} {
        puts "dummies: FAIL $cell: missing layout $layout"
        return 1
    }
    if {[catch {schematic $schematic $cell} listed]} {
        puts "dummies: FAIL $cell: $listed"
        return 1
    }
    puts "dummy_check: extracting $cell from $layout in $work"
    if {[catch {extracted [extract $cell $layout $work] $cell} drawn]} {
        puts "dummies: FAIL $cell: $drawn"
        return 1
    }
    if {[catch {compare $drawn $listed} kinds]} {
        puts "dummies: FAIL $cell: $kinds"
        return 1
    }

    # print one line a kind
    set differ 0
    set total_drawn 0
    set total_listed 0
    foreach kind $kinds {
        lassign $kind model w l drawn listed offset
        set line [format "  %-28s w=%-6s l=%-6s drawn %3d  listed %3d" \
            $model [um $w] [um $l] $drawn $listed]
        if {$drawn != $listed} {
            append line "  differs"
            incr differ
        }
        if {$offset > $slack} {
            append line "  (listed size off by [expr {round($offset * 1000)}] nm)"
        }
        puts $line
        incr total_drawn $drawn
        incr total_listed $listed
    }

    set count [llength $kinds]
    set kind_word [expr {$count == 1 ? "kind" : "kinds"}]
    if {$differ > 0} {
        puts "dummies: FAIL $cell, $differ of $count $kind_word differ\
            (drawn $total_drawn, listed $total_listed)"
        return 1
    }
    puts "dummies: PASS $cell, $total_drawn devices in $count $kind_word drawn as listed"
    return 0
}

# read the command line
proc ::dummycheck::main {arguments} {
    variable root
    variable usage
    variable timeout
    set options [dict create -layout "" -schematic "" -work "" -timeout ""]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            puts "dummies: FAIL $usage"
            return 1
        }
        dict set options $option $value
    }
    if {[llength $arguments] != 1 || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $arguments 0]]} {
        puts "dummies: FAIL $usage"
        return 1
    }
    set cell [lindex $arguments 0]

    # take a time-out in whole seconds
    set seconds [dict get $options -timeout]
    dict unset options -timeout
    if {$seconds ne ""} {
        if {![regexp {^[1-9][0-9]*$} $seconds]} {
            puts "dummies: FAIL -timeout \"$seconds\" is not a positive whole number"
            return 1
        }
        set timeout $seconds
    }

    # default to the built GDS and the leaf's schematic
    set defaults [dict create \
        -layout [file join $root build gds $cell.gds] \
        -schematic [file join $root leaf $cell.spice] \
        -work [file join $root build dummy_check $cell]]
    dict for {option value} $options {
        if {$value eq ""} {
            dict set options $option [dict get $defaults $option]
        } else {
            dict set options $option [file normalize $value]
        }
    }
    return [check $cell [dict get $options -layout] [dict get $options -schematic] \
        [dict get $options -work]]
}

if {[info exists argv0] && [file tail $argv0] eq "dummy_check.tcl"} {
    exit [::dummycheck::main $argv]
}
