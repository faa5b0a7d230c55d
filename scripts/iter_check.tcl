# matched bench iteration check

source [file join [file dirname [file normalize [info script]]] readfile.tcl]

namespace eval ::itercheck {
    variable limit 1000
    variable analyses {closedloops slotedge operating}
    variable miss miss:budget:matched_iterations
}

# name a run by its folder, or by its file when it is not signoff's run.log
proc ::itercheck::run_name {path} {
    if {[file tail $path] eq "run.log"} {
        return [file tail [file dirname [file normalize $path]]]
    }
    return [file rootname [file tail $path]]
}

# list the run logs one level below a bench folder, a missing log included
proc ::itercheck::run_logs {folder} {
    if {![file isdirectory $folder]} {
        error "missing folder $folder"
    }
    set logs {}
    foreach run [lsort -dictionary [glob -nocomplain -types d -directory $folder *]] {
        lappend logs [file join $run run.log]
    }
    if {[llength $logs] == 0} {
        error "no run folder under $folder"
    }
    return $logs
}

# take the count that follows each marker, as {marker count} pairs in order
#
# A count belongs to the marker before it only when no other marker comes
# between them, so that a marker whose rusage line went missing never takes
# the next marker's count.
proc ::itercheck::markers {text} {
    set pairs {}
    set marker ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^matched count (\S+)$} $line -> name]} {
            if {$marker ne ""} {
                lappend pairs $marker ""
            }
            set marker $name
        } elseif {[regexp {^Total iterations\s*=\s*(.*)$} $line -> value] && $marker ne ""} {
            lappend pairs $marker $value
            set marker ""
        }
    }
    if {$marker ne ""} {
        lappend pairs $marker ""
    }
    return $pairs
}

# read the ceiling of a listed miss, "worst N iterations" in its row, or ""
# when the pending list has no such row
proc ::itercheck::listed_ceiling {path} {
    variable miss
    set rows {}
    foreach line [split [read_whole $path] \n] {
        if {[regexp {^(\S+)} $line -> key] && $key eq $miss} {
            lappend rows $line
        }
    }
    if {[llength $rows] == 0} {
        return ""
    }
    if {[llength $rows] > 1} {
        error "[llength $rows] rows $miss in $path, one expected"
    }
    if {![regexp {worst ([0-9]+) iterations} [lindex $rows 0] -> ceiling]} {
        error "row $miss in $path gives no \"worst N iterations\""
    }
    return [whole $ceiling]
}

# turn a printed count into an integer, or return "" when it is not one
proc ::itercheck::whole {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return ""
    }

    # Strip leading zeros because Tcl 8.6 reads 0100 as octal.
    set value [string trimleft $value 0]
    return [expr {$value eq "" ? 0 : $value}]
}

# read one run's total count and its cumulative counts after each analysis
proc ::itercheck::read_run {path} {
    set pairs [markers [read_whole $path]]
    set totals {}
    set cumulative [dict create]
    foreach {marker value} $pairs {
        if {$marker eq "total"} {
            lappend totals $value
        } elseif {![dict exists $cumulative $marker]} {
            dict set cumulative $marker $value
        } else {
            dict set cumulative $marker duplicate
        }
    }

    # check the total marker and its count
    if {[llength $totals] == 0} {
        error "no \"matched count total\" marker"
    }
    if {[llength $totals] > 1} {
        error "[llength $totals] \"matched count total\" markers, one expected"
    }
    set value [lindex $totals 0]
    if {$value eq ""} {
        error "no \"Total iterations\" count after the total marker"
    }
    set count [whole $value]
    if {$count eq ""} {
        error "count \"$value\" after the total marker is not a whole number"
    }
    if {$count == 0} {
        error "a count of 0 after the total marker, so the run did not run"
    }
    return [list $count $cumulative]
}

# describe each analysis's own iterations from the cumulative counts
#
# An analysis whose count is unknown is merged into the next known one, so
# the parts still add up to the total.
proc ::itercheck::breakdown {count cumulative} {
    variable analyses
    set parts {}
    set notes {}
    set before 0
    set waiting {}
    foreach analysis $analyses {
        set value absent
        if {[dict exists $cumulative $analysis]} {
            set value [dict get $cumulative $analysis]
        }
        set here [whole $value]
        if {$value eq "absent"} {
            lappend notes "no $analysis marker"
        } elseif {$value eq "duplicate"} {
            lappend notes "more than one $analysis marker"
        } elseif {$value eq ""} {
            lappend notes "no count after the $analysis marker"
        } elseif {$here eq ""} {
            lappend notes "$analysis count \"$value\" is not a whole number"
        } elseif {$here < $before || $here > $count} {
            lappend notes "$analysis count $here out of order"
            set here ""
        }
        lappend waiting $analysis
        if {$here ne ""} {
            lappend parts "[join $waiting { and }] [expr {$here - $before}]"
            set before $here
            set waiting {}
        }
    }

    # show what comes after the last known analysis, when anything does
    if {[llength $waiting] > 0} {
        lappend parts "[join $waiting { and }] with the rest [expr {$count - $before}]"
    } elseif {$before != $count} {
        lappend parts "after operating [expr {$count - $before}]"
    }
    set line [join $parts ", "]
    if {[llength $notes] > 0} {
        append line " (" [join $notes ", "] ")"
    }
    return $line
}

# count things in words
proc ::itercheck::plural {number word} {
    return [expr {$number == 1 ? "1 $word" : "$number ${word}s"}]
}

# check every log and print the verdict, returning the exit status
proc ::itercheck::check {logs limit {ceiling ""}} {
    variable miss
    set worst ""
    set over 0
    set unread {}
    foreach path $logs {
        set name [run_name $path]
        if {[catch {read_run $path} result]} {
            puts [format "%-20s FAIL %s" $name $result]
            lappend unread "$name: $result"
            continue
        }
        lassign $result count cumulative
        if {$count > $limit} {
            incr over
            puts [format "%-20s %6d  over %d" $name $count $limit]
        } else {
            puts [format "%-20s %6d" $name $count]
        }
        if {$worst eq "" || $count > [lindex $worst 1]} {
            set worst [list $name $count $cumulative]
        }
    }

    # report the worst run and its analyses
    set runs [llength $logs]
    if {$worst ne ""} {
        lassign $worst name count cumulative
        puts "iterations: worst $count in $name"
        puts "iterations: $name by analysis: [breakdown $count $cumulative]"
    }

    # give the verdict
    set problems {}
    if {[llength $unread] > 0} {
        lappend problems "[llength $unread] of [plural $runs run] unread, first [lindex $unread 0]"
    }

    # A run over the limit is a listed miss while no run passes the worst
    # figure that its row gives; an unread run is never one.
    if {$over > 0} {
        set text "$over of [plural $runs run] over the limit $limit, worst $count in $name"
        if {$ceiling eq ""} {
            lappend problems $text
        } elseif {$count > $ceiling} {
            lappend problems "$text, past the worst $ceiling that $miss lists"
        } elseif {[llength $problems] == 0} {
            puts "iterations: MISS $text, listed as $miss at worst $ceiling"
            return 0
        }
    } elseif {$ceiling ne "" && [llength $problems] == 0} {
        lappend problems "every run within the limit $limit, so $miss must go"
    }
    if {[llength $problems] > 0} {
        puts "iterations: FAIL [join $problems {, and }]"
        return 1
    }
    puts "iterations: PASS worst $count in $name, [plural $runs run] at most $limit"
    return 0
}

# parse the command line and run the check
proc ::itercheck::main {arguments} {
    set usage "use: iter_check.tcl ?-limit N? ?-pending FILE? LOG ... | ... -runs FOLDER"
    set limit $::itercheck::limit
    set folder ""
    set pending ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -limit {
                set limit [whole $value]
                if {$limit eq "" || $limit == 0} {
                    puts stderr "iter_check: -limit \"$value\" is not a positive whole number"
                    return 2
                }
            }
            -runs {
                set folder $value
            }
            -pending {
                set pending $value
            }
            default {
                puts stderr $usage
                return 2
            }
        }
    }
    if {($folder eq "") == ([llength $arguments] == 0)} {
        puts stderr $usage
        return 2
    }

    # read the listed miss, if any
    set ceiling ""
    if {$pending ne ""} {
        if {[catch {listed_ceiling $pending} ceiling]} {
            puts "iterations: FAIL $ceiling"
            return 1
        }
    }

    # collect the logs
    if {$folder ne ""} {
        puts "iterations: runs under $folder, at most $limit each"
        if {[catch {run_logs $folder} logs]} {
            puts "iterations: FAIL $logs"
            return 1
        }
    } else {
        puts "iterations: [plural [llength $arguments] log] listed, at most $limit each"
        set logs $arguments
    }
    return [check $logs $limit $ceiling]
}

if {[info exists argv0] && [file tail $argv0] eq "iter_check.tcl"} {
    exit [::itercheck::main $argv]
}
