# suwik::leaf

namespace eval ::suwik {}

proc ::suwik::leaf {{subcommand ""} args} {
    switch -- $subcommand {
        load {
            return [leaf_load {*}$args]
        }
        "" {
            fail leaf subcommand "missing; use: suwik::leaf load NAME ?-dir DIR?"
        }
        default {
            fail leaf $subcommand "unknown subcommand; use: suwik::leaf load NAME ?-dir DIR?"
        }
    }
}

# read the port list of one .subckt
proc ::suwik::subckt_ports {command path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n[ \t]*\+} $text " " text

    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2} {
            continue
        }
        if {![string equal -nocase [lindex $words 0] .subckt]} {
            continue
        }
        if {![string equal -nocase [lindex $words 1] $name]} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            if {$word in $ports} {
                fail $command $word "port listed twice on the .subckt line of $path"
            }
            lappend ports $word
        }
        return $ports
    }
    fail $command $name "no .subckt $name line in $path"
}

# refuse a .mag without Magic's header, which Magic would load as an empty cell
proc ::suwik::check_mag {command name path} {
    set handle [open $path r]
    set first [gets $handle]
    set second [gets $handle]
    close $handle
    if {$first ne "magic"} {
        fail $command $name "$path is not a Magic layout: its first line is not \"magic\""
    }
    if {![regexp {^tech (\S+)$} $second -> tech]} {
        fail $command $name "$path is not a Magic layout: its second line names no technology"
    }
    if {[info commands ::magic::tech] ne ""} {
        set current [::magic::tech name]
        if {$tech ne $current} {
            fail $command $name "$path is drawn in $tech, not in $current"
        }
    }
}

# list the labels and port labels of the edit cell
proc ::suwik::cell_labels {} {
    select top cell
    select clear
    select area label
    set labels [lsort -unique [setlabel text]]
    select clear

    set ports {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend ports [port $index name]
        set index [port $index next]
    }
    return [list $labels [lsort -unique $ports]]
}

proc ::suwik::leaf_load {args} {
    set name [lindex $args 0]
    if {$name eq "" || [string index $name 0] eq "-"} {
        fail leaf NAME "missing; use: suwik::leaf load NAME ?-dir DIR?"
    }
    check_name leaf $name
    set options [options leaf [lrange $args 1 end] {dir leaf}]
    set dir [dict get $options dir]

    # find both views
    set layout [file join $dir $name.mag]
    set netlist [file join $dir $name.spice]
    foreach path [list $layout $netlist] {
        if {![file isfile $path]} {
            fail leaf $name "missing $path"
        }
    }
    set expected [subckt_ports leaf $netlist $name]
    check_mag leaf $name $layout
    require_magic leaf

    # load the layout
    load [file join $dir $name] -silent
    if {[cellname list self] ne $name} {
        fail leaf $name "Magic did not load $layout"
    }
    lassign [cell_labels] labels ports

    # compare port labels with the .subckt
    set problems {}
    foreach port $expected {
        if {$port in $ports} {
            continue
        }
        if {$port in $labels} {
            lappend problems "$port is a label but not a port"
        } else {
            lappend problems "$port has no port label"
        }
    }
    foreach port $ports {
        if {$port ni $expected} {
            lappend problems "$port is a port label missing from the .subckt"
        }
    }
    if {[llength $problems] > 0} {
        fail leaf $name "$layout disagrees with $netlist: [join $problems {; }]"
    }

    # compare the port numbers with the .subckt order, which arrays follow
    set numbered [lmap port $expected {list [port $port index] $port}]
    set drawn [lmap pair [lsort -integer -index 0 $numbered] {lindex $pair 1}]
    if {$drawn ne $expected} {
        fail leaf $name "$layout numbers its ports [join $drawn { }], against [join $expected { }] in $netlist"
    }
    return $name
}
