# Drawing helpers for the leaf scripts

# Write a coordinate for Magic in um, refusing points off the 5 nm grid
proc grid {value} {
    set scaled [expr {$value * 200.0}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "coordinate $value is off the 5 nm grid"
    }
    return [format %.3fum [expr {$rounded / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Label a port, numbered in subcircuit order
proc pin {name index layer x1 y1 x2 y2 class use} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}
