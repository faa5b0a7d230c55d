# suwik shared helpers

package require Tcl 8.6
package require cmdline

namespace eval ::suwik {
    # name the output folders
    variable folders {mag build/mag spice build/spice}

    # set the drawing grid, um
    variable grid 0.005
}

# stop a command with an error naming the argument
proc ::suwik::fail {command argument message} {
    return -code error -errorcode [list SUWIK $command $argument] \
        "suwik::$command: $argument: $message"
}

# check a cell name
proc ::suwik::check_name {command name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail $command NAME "\"$name\" is not a legal cell name"
    }
}

# parse options into a dict of defaults
proc ::suwik::options {command arguments defaults} {
    set optstring [lmap key [dict keys $defaults] {string cat $key .arg}]
    set values $defaults
    while {[set status [cmdline::getopt arguments $optstring option value]] > 0} {
        dict set values $option $value
    }
    if {$status < 0} {
        if {[regexp {^Illegal option "(.*)"$} $value -> name]} {
            fail $command $name "unknown option"
        }
        if {[regexp {^Option "(.*)" requires an argument$} $value -> name]} {
            fail $command -$name "missing value"
        }
        fail $command [lindex $arguments 0] $value
    }
    if {[llength $arguments] > 0} {
        fail $command [lindex $arguments 0] "unexpected argument"
    }
    return $values
}

# check a required size in um
proc ::suwik::check_size {command option value} {
    variable grid
    if {$value eq ""} {
        fail $command -$option "missing option"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $command -$option "\"$value\" is not a number"
    }
    if {$value <= 0} {
        fail $command -$option "$value um is not positive"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail $command -$option "$value um is off the $grid um grid"
    }
}

# format a size in um for SPICE
proc ::suwik::format_size {value} {
    set text [format %.3f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

# require Magic, and a generator when one is named
proc ::suwik::require_magic {command {generator ""}} {
    if {[info commands ::magic::cellname] eq ""} {
        fail $command magic "this command runs inside Magic"
    }
    if {$generator eq ""} {
        return
    }
    if {[info commands $generator] eq ""} {
        fail $command magic "$generator is missing; start Magic with the sky130A magicrc"
    }
}

# create an output folder and return its path
proc ::suwik::folder {kind} {
    variable folders
    set path [dict get $folders $kind]
    file mkdir $path
    return $path
}

# save a cell into a folder
proc ::suwik::save_cell {name folder} {
    # Magic renames a cell that is saved under a path, so save from inside the folder.
    set here [pwd]
    cd $folder
    try {
        save $name
    } finally {
        cd $here
    }
}

# save a cell into the mag folder and write its text files beside it
proc ::suwik::save_views {name layout files} {
    save_cell $name [folder mag]
    if {![file isfile $layout]} {
        error "Magic did not write $layout"
    }
    folder spice
    foreach {path text} $files {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
}
