# suwik switching orders

namespace eval ::suwik {
    # weight of the quadratic sum against the linear one in the centroid search
    variable quadratic_weight 0.25

    # largest side of an array
    variable max_side 64
}

# check a row or column count for an order
proc ::suwik::check_side {command option value kind} {
    variable max_side
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        fail $command -$option "\"$value\" is not a whole number"
    }
    if {$value < 1 || $value > $max_side} {
        fail $command -$option "$value is outside 1 to $max_side"
    }
    if {$kind eq "centroid" && $value < 2} {
        fail $command -$option "the centroid order needs at least 2, not $value"
    }
}

# Return the tiles of a rows x cols array as {row col} pairs in switching
# order, row 0 at the bottom and column 0 at the left.
proc ::suwik::switching_order {kind rows cols {command array}} {
    variable quadratic_weight
    if {$kind ni {centroid linear}} {
        fail $command -order "unknown order \"$kind\"; use centroid or linear"
    }
    check_side $command rows $rows $kind
    check_side $command cols $cols $kind

    # list tiles row by row from the bottom left
    set tiles {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            lappend tiles [list $row $col]
        }
    }
    if {$kind eq "linear"} {
        return $tiles
    }

    # place coordinates about the array centre, in pitches
    set centre_x [expr {($cols - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set mean_square 0.0
    foreach tile $tiles {
        lassign $tile row col
        set mean_square [expr {$mean_square + ($col - $centre_x) ** 2 + ($row - $centre_y) ** 2}]
    }
    set mean_square [expr {$mean_square / [llength $tiles]}]

    # Take next the tile that keeps the running sums of position (linear
    # gradients) and of squared radius (a bowl about the centre) smallest;
    # ties go to the first tile in row order.
    set order {}
    set sum_x 0.0
    set sum_y 0.0
    set sum_q 0.0
    while {[llength $tiles] > 0} {
        set best ""
        set best_cost 0.0
        set index 0
        foreach tile $tiles {
            lassign $tile row col
            set x [expr {$col - $centre_x}]
            set y [expr {$row - $centre_y}]
            set next_x [expr {$sum_x + $x}]
            set next_y [expr {$sum_y + $y}]
            set next_q [expr {$sum_q + $x * $x + $y * $y - $mean_square}]
            set cost [expr {$next_x ** 2 + $next_y ** 2 + $quadratic_weight * $next_q ** 2}]
            if {$best eq "" || $cost < $best_cost - 1e-9} {
                set best $index
                set best_cost $cost
                set best_sums [list $next_x $next_y $next_q]
            }
            incr index
        }
        lappend order [lindex $tiles $best]
        set tiles [lreplace $tiles $best $best]
        lassign $best_sums sum_x sum_y sum_q
    }
    return $order
}
