# file reading for the project's checks

# read a whole file, or fail naming it
proc ::read_whole {path {what file}} {
    if {![file isfile $path]} {
        error "missing $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
