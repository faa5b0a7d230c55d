# Drawing of the unitcell_msb and unitcell_msb_dummy leaves

# Coordinates are in um on the 5 nm grid, origin at the lower left corner.
# Rerun from the project's root after a change, and commit both .mag files:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     leaf/unitcell_msb_draw.tcl </dev/null

set here [file dirname [file normalize [info script]]]
puts "unitcell_msb: drawing"

source [file join $here drawing.tcl]

# Diffusion contact column with li reaching 0.08 past both ends
proc column {contact x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Poly contact with its pad, li reaching 0.08 past both sides
proc gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to metal1
proc mcon_pad {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 to metal2
proc via_pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# li to metal2, mcon and via1 stacked
proc via_stack {x y} {
    via_pad $x $y
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Draw the wells, rails and the matched devices, which both cells share
proc draw_devices {} {
    # Draw wells and rails
    rect nwell 2.84 7.00 16.90 9.03

    rect psd 0.15 0.13 18.83 0.42
    rect locali 0.22 0.175 18.76 0.345
    rect psc 0.30 0.175 18.68 0.345
    rect metal1 0.00 0.00 18.98 0.48
    rect mcon 0.30 0.175 18.68 0.345

    rect psd 0.15 5.63 18.83 5.95
    rect locali 0.22 5.705 18.76 5.875
    rect psc 0.30 5.705 18.68 5.875
    rect metal1 0.00 5.55 18.98 6.03
    rect mcon 0.30 5.705 18.68 5.875

    rect nsd 3.02 8.55 16.72 8.85
    rect locali 3.09 8.615 16.65 8.785
    rect nsc 3.17 8.615 16.57 8.785
    rect metal1 0.00 8.55 18.98 9.03
    rect mcon 3.17 8.615 16.57 8.785

    # Tie the VSS strap to the rail at both sides
    rect metal1 0.00 0.00 0.20 6.03
    rect metal1 18.78 0.00 18.98 6.03

    # Draw the switches S3, S1 and S2, alike
    # S1 and S2 sit mirrored between the cascodes with their node 3 columns facing, so
    # that nodes 4 and 5 get the same wiring.
    foreach left {0.60 6.00 7.13} {
        rect ndiff $left 0.75 [expr {$left + 0.73}] 2.75
        rect poly [expr {$left + 0.29}] 0.62 [expr {$left + 0.44}] 3.19
        column ndc [expr {$left + 0.145}] 0.81 2.69
        column ndc [expr {$left + 0.585}] 0.81 2.69
        gate_pad [expr {$left + 0.365}] 3.025
    }

    # Draw the cascodes M4 and M5, alike, two fingers around the node 4 or 5 column
    foreach {left drop strap} {1.73 3.725 0.145 8.26 0.145 3.725} {
        rect ndiff $left 0.75 [expr {$left + 3.87}] 4.75
        rect poly [expr {$left + 0.29}] 0.62 [expr {$left + 1.79}] 5.19
        rect poly [expr {$left + 2.08}] 0.62 [expr {$left + 3.58}] 5.19
        rect poly [expr {$left + 0.29}] 4.86 [expr {$left + 3.58}] 5.19
        foreach offset {0.145 1.935 3.725} {
            column ndc [expr {$left + $offset}] 0.81 4.69
        }
        gate_pad [expr {$left + 1.935}] 5.025
        mcon_pad [expr {$left + 1.935}] 5.025

        # strap the outer columns in metal2, dropping the one nearer the switches to the bottom edge
        via_stack [expr {$left + $drop}] 4.55
        via_stack [expr {$left + $strap}] 4.55
        rect metal2 [expr {$left + 0.015}] 4.45 [expr {$left + 3.855}] 4.65
        rect metal2 [expr {$left + $drop - 0.10}] 0.00 [expr {$left + $drop + 0.10}] 4.55

        # strap the inner column for node 4 or 5 in metal1 above the node 3 line
        # The column carries I0 in operation. Left in li and tapped at its lower end, it moved
        # node 3 by about 1.4 mV against calibration, so node 4 or 5 now leaves mid-strap.
        set inner [expr {$left + 1.935}]
        rect metal1 [expr {$inner - 0.115}] 1.45 [expr {$inner + 0.115}] 3.85
        rect mcon [expr {$inner - 0.085}] 1.51 [expr {$inner + 0.085}] 3.79
    }

    # Draw the unit source M0, two fingers around a shared drain
    rect ndiff 12.53 0.75 17.40 4.75
    rect poly 12.82 0.62 14.82 5.19
    rect poly 15.11 0.62 17.11 5.19
    rect poly 12.82 4.86 17.11 5.19
    column ndc 12.675 0.81 4.69
    column ndc 14.965 0.81 4.69
    column ndc 17.255 0.81 4.69
    gate_pad 13.82 5.025
    rect locali 12.59 0.175 12.76 0.73
    rect locali 17.17 0.175 17.34 0.73

    # Strap the M0 sources to the rail in wide metal1 along their whole length
    rect metal1 12.45 0.00 12.90 6.03
    rect mcon 12.59 0.81 12.76 4.69
    rect metal1 17.03 0.00 17.48 4.75
    rect mcon 17.17 0.81 17.34 4.69

    # Draw the calibration transistor M1, turned so its long gate runs up
    rect ndiff 17.80 2.75 18.22 5.33
    rect poly 17.67 3.04 18.66 5.04
    rect locali 17.845 0.175 18.175 2.98
    rect ndc 17.925 2.81 18.095 2.98
    rect locali 17.845 5.10 18.175 5.27
    rect ndc 17.925 5.10 18.095 5.27
    gate_pad 18.495 4.04
}

# Draw the drivers, the hold switch S4 and their routes, which only the active cell has
proc draw_drivers {} {
    # Draw the driver nfets
    rect ndiff 3.32 6.23 8.81 6.65
    rect ndiff 9.08 6.23 12.27 6.65
    rect ndiff 12.625 6.23 14.715 6.65
    foreach x {3.695 4.595 5.495 6.645 7.795 8.665 9.225 10.995 11.895 12.77 13.67 14.57} {
        column ndc $x 6.29 6.59
    }

    # Draw the driver pfets, the wider S4P last
    # S4P is shifted right of S4N, so that the gate pads of both halves fit in the one
    # row between the diffusions and the two share an X column.
    rect pdiff 3.32 7.245 6.51 8.085
    rect pdiff 6.78 7.245 12.27 8.085
    rect pdiff 14.425 7.245 16.515 8.245
    foreach x {3.695 4.595 6.365 6.925 8.945 10.095 10.995 11.895} {
        column pdc $x 7.305 8.025
    }

    # Stop the S4P X columns short of the H wire above them
    column pdc 15.47 7.305 8.185
    foreach x {14.57 16.37} {
        column pdc $x 7.305 7.85
    }

    # Draw the driver gates with their pads between the rows
    foreach x {4.145 5.045 5.945 7.345 8.245 9.645 10.545 11.445} {
        rect poly [expr {$x - 0.075}] 6.10 [expr {$x + 0.075}] 8.215
        gate_pad $x 6.925
    }

    # Draw both S4 halves as two fingers around the H column, each pair joined in poly
    rect poly 13.145 6.10 13.295 7.09
    rect poly 14.045 6.10 14.195 6.91
    rect poly 13.085 6.76 14.195 6.91
    gate_pad 13.22 6.925
    rect poly 14.945 6.76 15.095 8.375
    rect poly 15.845 6.76 15.995 8.375
    rect poly 14.945 6.76 15.995 6.91
    gate_pad 15.02 6.925

    # Tie driver sources to the strap and the VDD rail
    foreach x {4.595 6.645 8.665 10.995} {
        rect locali [expr {$x - 0.085}] 5.705 [expr {$x + 0.085}] 6.67
    }
    foreach x {4.595 8.945 10.995} {
        rect locali [expr {$x - 0.085}] 7.225 [expr {$x + 0.085}] 8.785
    }

    # Join nfet and pfet drains of DN and SN in li
    rect locali 3.61 6.21 3.78 8.105
    rect locali 11.81 6.21 11.98 8.105

    # Take the S4N H column up to the H wire
    rect locali 13.585 6.21 13.755 8.265

    # Route SN to the S4N gate in li
    rect locali 11.81 6.84 13.385 7.01

    # Route DN to the G1 NOR gate
    mcon_pad 3.695 6.44
    mcon_pad 5.045 6.925
    rect metal1 3.58 6.355 5.13 6.525
    rect metal1 4.96 6.355 5.13 7.07

    # Route G1 down to S1
    mcon_pad 5.495 6.44
    mcon_pad 6.365 7.60
    rect metal1 5.38 6.355 6.45 6.525
    rect metal1 6.28 6.355 6.45 7.745
    via_pad 6.365 6.34
    rect metal2 6.265 3.025 6.465 6.34
    via_stack 6.365 3.025

    # Route G2 down to S2
    mcon_pad 6.925 7.60
    mcon_pad 7.795 6.44
    rect metal1 6.84 6.355 7.01 7.745
    rect metal1 6.84 6.355 7.91 6.525
    rect metal1 7.365 6.18 7.91 6.585
    via_pad 7.495 6.34
    rect metal2 7.395 3.025 7.595 6.34
    via_stack 7.495 3.025

    # Route SP to the NAND output, the SN inverter and S4P
    # SP reaches S4P along the gate pad row rather than beside the H wire at the top.
    mcon_pad 9.225 6.44
    mcon_pad 10.095 7.75
    mcon_pad 11.445 6.925
    mcon_pad 15.02 6.925
    rect metal1 9.14 6.355 9.31 7.835
    rect metal1 9.14 7.665 11.53 7.835
    rect metal1 11.36 6.78 11.53 7.835
    rect metal1 11.33 6.78 15.135 7.07

    # Route D from the left edge
    rect metal2 0.00 7.75 8.375 7.95
    foreach x {4.145 8.245} {
        rect metal1 [expr {$x - 0.13}] 6.765 [expr {$x + 0.13}] 8.01
        rect mcon [expr {$x - 0.085}] 6.84 [expr {$x + 0.085}] 7.01
        via_pad $x 7.85
    }

    # Route SAMPLE from the left edge
    rect metal2 0.00 7.25 10.675 7.45
    rect metal1 10.415 6.765 10.675 7.51
    rect mcon 10.46 6.84 10.63 7.01
    via_pad 10.545 7.35

    # Route CAL from the left edge and down to S3
    rect metal2 0.00 6.825 9.775 7.025
    foreach x {5.945 7.345 9.645} {
        via_stack $x 6.925
    }
    rect metal2 0.865 3.025 1.065 6.925
    via_stack 0.965 3.025

    # Route X from the outer S4 columns to the right edge
    rect locali 14.485 6.21 14.655 7.93
    rect locali 16.285 6.27 16.455 7.93
    foreach x {12.77 14.57 16.37} {
        mcon_pad $x 6.44
    }
    rect metal1 12.655 6.355 18.98 6.525

    # Route H from S4 to the M1 gate and the right edge
    # H crosses S4P in metal2, which couples less to the X columns and SP gates below.
    via_stack 13.67 8.13
    via_stack 15.47 8.13
    rect metal2 13.67 8.03 18.495 8.23
    via_pad 18.495 8.13
    rect metal2 18.395 4.04 18.595 8.13
    via_stack 18.495 4.04
    rect metal2 18.395 3.90 18.98 4.10
}

# Draw the wiring of nodes 3, 4 and 5 and the lines to the bottom edge, which both cells share
proc draw_wiring {} {
    # Route node 3 from the switches past the cascodes to M0, under the node 4 and 5 straps
    # The line is widest on its run from S1 over to S3, which only S3's current takes, so
    # that S3 sees nearly the same resistance from M0 as S1 and S2 do.
    foreach x {1.185 6.585 7.275} {
        mcon_pad $x 1.05
    }
    rect metal1 1.07 0.86 6.70 1.16
    rect metal1 6.70 0.965 12.28 1.135

    # Hop node 3 over the left M0 source strap in metal2
    via_pad 12.15 1.05
    rect metal2 12.15 0.95 13.20 1.15
    via_pad 13.20 1.05
    rect metal1 13.07 0.965 15.08 1.135
    mcon_pad 14.965 1.05

    # Take node 3 up the drain column and over to M1
    mcon_pad 14.965 4.50
    rect metal1 14.85 0.905 15.08 5.27
    rect metal1 14.85 5.10 18.125 5.27
    mcon_pad 18.01 5.185

    # Route nodes 4 and 5 from the middle of the cascode straps to the switches, mirrored
    mcon_pad 6.145 2.45
    rect metal1 3.55 2.365 6.26 2.535
    mcon_pad 7.715 2.45
    rect metal1 7.60 2.365 10.31 2.535

    # Bring ICAL to the bottom edge
    # Its via is three cuts tall, so that the path from ICAL to S3 matches the metal1 run
    # from the cascode strap to S1 or S2.
    rect metal1 0.615 1.67 0.875 2.63
    rect metal2 0.615 1.67 0.875 2.63
    rect via1 0.615 1.70 0.875 2.60
    rect mcon 0.66 2.365 0.83 2.535
    rect metal2 0.615 0.00 0.875 1.67

    # Bring VCAS and VBN to the bottom edge
    rect metal1 3.50 4.865 10.36 5.185
    via_pad 6.93 5.025
    rect metal2 6.83 0.00 7.03 5.025
    via_stack 13.82 5.025
    rect metal2 13.72 0.00 13.92 5.025
}

# Label the active cell's ports and probe nodes
proc label_active {} {
    # Label ports in subcircuit order
    pin D 1 metal2 0.00 7.75 0.26 7.95 input signal
    pin CAL 2 metal2 0.00 6.825 0.26 7.025 input signal
    pin SAMPLE 3 metal2 0.00 7.25 0.26 7.45 input signal
    pin VBN 4 metal2 13.72 0.00 13.92 0.20 input signal
    pin VCAS 5 metal2 6.83 0.00 7.03 0.20 input signal
    pin H 6 metal2 18.72 3.90 18.98 4.10 inout signal
    pin X 7 metal1 18.72 6.355 18.98 6.525 inout signal
    pin ICAL 8 metal2 0.645 0.00 0.845 0.20 inout signal
    pin OUTP 9 metal2 5.355 0.00 5.555 0.20 output signal
    pin OUTN 10 metal2 8.305 0.00 8.505 0.20 output signal
    pin VDD 11 metal1 0.00 8.55 18.98 9.03 inout power
    pin VSS 12 metal1 0.00 0.00 18.98 0.48 inout ground

    # Label nodes 3, 4 and 5 for probing
    box values [grid 4.50] [grid 0.965] [grid 4.70] [grid 1.135]
    label N3 c metal1
    foreach {name x} {N4 3.665 N5 10.195} {
        box values [grid [expr {$x - 0.10}]] [grid 2.35] [grid [expr {$x + 0.10}]] [grid 2.55]
        label $name c metal1
    }
}

# Tie every terminal of the matched devices to VSS, with the hold capacitor's wire
proc tie_dummy {} {
    # tie the S3, S1 and S2 gates to the VSS rail above them
    foreach x {0.965 6.365 7.495} {
        via_stack $x 3.025
        rect metal2 [expr {$x - 0.10}] 3.025 [expr {$x + 0.10}] 5.79
        via_pad $x 5.79
    }

    # keep the H wire for the capacitor and tie it and the M1 gate to the rail
    rect metal2 13.67 8.03 18.495 8.23
    via_pad 18.495 8.13
    rect metal2 18.395 4.04 18.595 8.13
    via_stack 18.495 4.04
    via_pad 18.495 5.79

    # tie ICAL, OUTP, VCAS, OUTN and VBN to the rail at the bottom edge
    foreach x {0.745 5.455 6.93 8.405 13.82} {
        via_pad $x 0.24
    }

    # run the node 4 and 5 straps down to the rail across the node 3 line
    foreach inner {3.665 10.195} {
        rect metal1 [expr {$inner - 0.115}] 0.00 [expr {$inner + 0.115}] 1.45
    }

    # Label ports in subcircuit order. VSS is labelled on the left strap, because
    # Magic cuts a label on the bottom rail short at the vias stacked on its contacts.
    pin VDD 1 metal1 0.00 8.55 18.98 9.03 inout power
    pin VSS 2 metal1 0.00 0.00 0.20 6.03 inout ground
}

# Save a drawing under its leaf's name
proc finish {drawing cell} {
    global here

    # pin the timestamp so that every run writes the same file
    select clear
    cellname timestamp $drawing 1
    save $here/$cell.mag
    puts "$cell: wrote $here/$cell.mag"
}

# Magic goes on after an uncaught error in a script, so both cells are drawn under catch.
# Each starts from a new cell, so that an older leaf on the search path is never loaded.
if {[catch {
    drc off
    load unitcell_msb_drawing -silent
    draw_devices
    draw_drivers
    draw_wiring
    label_active
    finish unitcell_msb_drawing unitcell_msb

    load unitcell_msb_dummy_drawing -silent
    draw_devices
    draw_wiring
    tie_dummy
    finish unitcell_msb_dummy_drawing unitcell_msb_dummy
} message]} {
    puts stderr "unitcell_msb: error: $message"
}
quit -noprompt
