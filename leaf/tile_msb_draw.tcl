# Drawing of the tile_msb and tile_msb_dummy leaves

# Coordinates are in um on the 5 nm grid, origin at the lower left corner of the
# tile. The unit cell sits above a strip of output jogs and below its hold
# capacitor, and every shared net crosses the tile from edge to edge, so that
# tiles join by abutment. The dummy tile holds the dummy cell, which keeps only
# the matched devices of the unit cell, in place and tied to VSS.
# Rerun from the project's root after make has built the hold capacitor and after
# leaf/unitcell_msb_draw.tcl, and commit both .mag files:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     leaf/tile_msb_draw.tcl </dev/null

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
puts "tile_msb: drawing"

source [file join $here drawing.tcl]

# Square pad of a layer about a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal1 to metal2
proc via1_at {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

# metal2 to metal3
proc via2_at {x y} {
    pad metal2 $x $y 0.185
    pad metal3 $x $y 0.2
    pad via2 $x $y 0.14
}

# metal3 to metal4
proc via3_at {x y} {
    pad metal3 $x $y 0.2
    pad metal4 $x $y 0.2
    pad via3 $x $y 0.16
}

# metal2 to metal4, with a metal3 pad of the layer's least area
proc via23_at {x y} {
    via2_at $x $y
    via3_at $x $y
    pad metal3 $x $y 0.25
}

# Place an instance with its lower left corner at a point
proc place {cell id x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $id
    select clear
}

# Tile size, the unit cell's offset and the hold capacitor's corner
# The capacitor keeps 1.34 um from unrelated metal3 (capm.11), which sets its
# corner beside the tracks and above H's via. Its wide bottom plate keeps
# 0.4 um from the next tile's first track (met3.3d).
set width 20.85
set height 26.72
set cell_y 1.80
set cap_x 3.99
set cap_y 11.32

# Shift a unit-cell coordinate up into the tile
proc up {y} {
    expr {$y + $::cell_y}
}

# Load both unit cells and the hold capacitor, which the build has written
drc off
addpath $root/build/mag
load $here/unitcell_msb -silent
load $here/unitcell_msb_dummy -silent
load holdcap -silent

# Place the shared lines, tile x for the metal3 tracks and unit-cell y for
# the metal4 rails. SAMPLE keeps a static rail from X, stays under H's wire
# and keeps 5 um from the capacitor of the tile below, whose top plate is H.
set tracks {ICAL {0.40 1.40} OUTP {1.80 2.10} OUTN {2.50 2.80}}
set rails {X 0.90 VBN 2.00 SAMPLE 3.30 VCAS 4.20}

# Draw what both tiles share around their unit cell
proc draw_common {cell} {
    global width height cap_x cap_y tracks rails
    place $cell cell0 0 $::cell_y
    place holdcap ch0 $cap_x $cap_y

    # draw the rails over the unit cell's own and on to the tile edge
    foreach {bottom top} {0.00 0.48 5.55 6.03 8.55 9.03} {
        rect metal1 0 [up $bottom] $width [up $top]
    }

    # run the column tracks over the whole tile
    foreach {name span} $tracks {
        rect metal3 [lindex $span 0] 0 [lindex $span 1] $height
    }

    # run the VSS column up through the capacitor's bottom plate, two stacks a rail
    rect metal3 $cap_x 0 [expr {$cap_x + 2.0}] $height
    foreach y {0.24 5.79} {
        foreach x {4.30 4.95} {
            via1_at $x [up $y]
            via2_at $x [up $y]
        }
    }

    # run the metal4 rails over the unit cell
    foreach {name y} $rails {
        rect metal4 0 [up [expr {$y - 0.20}]] $width [up [expr {$y + 0.20}]]
    }

    # tie H to the capacitor's top plate, past its bottom edge
    via23_at 16.30 [up 8.13]
    rect metal4 16.10 [up 8.13] 16.50 [expr {$cap_y + 0.60}]
}

# Label the shared lines as ports, numbered from first
proc label_shared {first names} {
    global width height tracks rails
    set classes {SAMPLE input VBN input VCAS input X inout ICAL inout OUTP output OUTN output}
    set index $first
    foreach name $names {
        set class [dict get $classes $name]
        if {[dict exists $rails $name]} {
            set y [dict get $rails $name]
            pin $name $index metal4 0 [up [expr {$y - 0.20}]] $width [up [expr {$y + 0.20}]] $class signal
        } else {
            lassign [dict get $tracks $name] left right
            pin $name $index metal3 $left 0 $right $height $class signal
        }
        incr index
    }
}

# Draw an active tile: shared pins joined to their tracks and rails
proc draw_active {} {
    global width height cap_x
    cellname create tile_msb
    load tile_msb -silent
    draw_common unitcell_msb

    # join ICAL to its track with two vias on the cell's pin
    rect metal2 0.56 [up 0.115] 0.93 [up 0.935]
    foreach y {0.30 0.75} {
        via2_at 0.745 [up $y]
    }

    # jog OUTP and OUTN down into the strip and over to their tracks
    foreach {pin track level} {5.455 1.95 1.20 8.405 2.65 0.50} {
        rect metal2 [expr {$pin - 0.10}] [expr {$level - 0.10}] [expr {$pin + 0.10}] [up 0.20]
        rect metal2 $track [expr {$level - 0.10}] [expr {$pin + 0.10}] [expr {$level + 0.10}]
        via2_at $track $level
    }

    # join VBN and VCAS to their rails on their own lines
    via23_at 13.82 [up 2.00]
    via23_at 6.93 [up 4.20]

    # bring X and SAMPLE over to their rails in metal3
    via1_at 17.50 [up 6.44]
    via2_at 17.50 [up 6.44]
    rect metal3 17.30 [up 0.90] 17.70 [up 6.44]
    via3_at 17.50 [up 0.90]
    via2_at 10.25 [up 7.35]
    rect metal3 10.05 [up 3.30] 10.45 [up 7.35]
    via3_at 10.25 [up 3.30]

    # cover the unit cell's own pins, so that the tile's labels sit on its own metal
    rect metal2 0.00 [up 7.75] 0.26 [up 7.95]
    rect metal2 0.00 [up 6.825] 0.26 [up 7.025]
    rect metal2 18.72 [up 3.90] 18.98 [up 4.10]

    # label ports in subcircuit order
    pin D 1 metal2 0.00 [up 7.75] 0.26 [up 7.95] input signal
    pin CAL 2 metal2 0.00 [up 6.825] 0.26 [up 7.025] input signal
    label_shared 3 {SAMPLE VBN VCAS}
    pin H 6 metal2 18.72 [up 3.90] 18.98 [up 4.10] inout signal
    label_shared 7 {X ICAL OUTP OUTN}
    pin VDD 11 metal1 0 [up 8.55] $width [up 9.03] inout power
    pin VSS 12 metal1 0 [up 0.00] $width [up 0.48] inout ground
    pin VSS 12 metal3 $cap_x 0 [expr {$cap_x + 2.0}] $height inout ground
}

# Draw a dummy tile, whose cell ties every device to VSS itself
proc draw_dummy {} {
    global width height
    cellname create tile_msb_dummy
    load tile_msb_dummy -silent
    draw_common unitcell_msb_dummy

    # label ports in subcircuit order
    label_shared 1 {SAMPLE VBN VCAS X ICAL OUTP OUTN}
    pin VDD 8 metal1 0 [up 8.55] $width [up 9.03] inout power
    pin VSS 9 metal1 0 [up 0.00] $width [up 0.48] inout ground
    pin VSS 9 metal3 $::cap_x 0 [expr {$::cap_x + 2.0}] $height inout ground
}

# Check a tile with Magic's rules and save it
proc finish {cell} {
    global here width height
    load $cell -silent
    select top cell

    # refuse a tile whose box is not its pitch, which abutment relies on
    set wanted [list 0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]]
    if {[box values] ne $wanted} {
        error "$cell spans [box values], not $wanted"
    }
    drc on
    drc check
    drc catchup
    set count [drc listall count total]
    drc off
    puts "$cell: Magic DRC errors: $count"
    if {$count != 0} {
        puts [drc listall why]
    }
    select clear
    cellname timestamp $cell 1
    save $here/$cell.mag
    puts "$cell: wrote $here/$cell.mag"
}

# Magic goes on after an uncaught error in a script, so both tiles are drawn under catch.
if {[catch {
    draw_active
    finish tile_msb
    draw_dummy
    finish tile_msb_dummy
} message]} {
    puts stderr "tile_msb: error: $message"
    quit -noprompt
}
quit -noprompt
