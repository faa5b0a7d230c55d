# Drawing of the unitcell_msb leaf

# Coordinates are in um on the 5 nm grid, origin at the lower left corner.

set here [file dirname [file normalize [info script]]]
puts "unitcell_msb: drawing"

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

proc pin {name index layer x1 y1 x2 y2 class use} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}

# Start from a new cell, so that an older leaf on the search path is never loaded
drc off
load unitcell_msb_drawing -silent

# Draw wells and rails
rect nwell 0.40 7.00 12.50 9.03

rect psd 0.15 0.13 13.25 0.42
rect locali 0.22 0.175 13.18 0.345
rect psc 0.30 0.175 13.10 0.345
rect metal1 0.00 0.00 13.40 0.48
rect mcon 0.30 0.175 13.10 0.345

rect psd 0.15 5.63 13.25 5.95
rect locali 0.22 5.705 13.18 5.875
rect psc 0.30 5.705 13.10 5.875
rect metal1 0.00 5.55 13.40 6.03
rect mcon 0.30 5.705 13.10 5.875

rect nsd 0.58 8.55 12.32 8.85
rect locali 0.65 8.615 12.25 8.785
rect nsc 0.73 8.615 12.17 8.785
rect metal1 0.00 8.55 13.40 9.03
rect mcon 0.73 8.615 12.17 8.785

# Tie the VSS strap to the rail at both sides
rect metal1 0.00 0.00 0.20 6.03
rect metal1 13.20 0.00 13.40 6.03

# Draw the cascodes M4 and M5, alike
foreach left {0.60 2.08} {
    rect ndiff $left 0.75 [expr {$left + 1.08}] 4.75
    rect poly [expr {$left + 0.29}] 0.62 [expr {$left + 0.79}] 5.19
    column ndc [expr {$left + 0.145}] 0.81 4.69
    column ndc [expr {$left + 0.935}] 0.81 4.69
    gate_pad [expr {$left + 0.54}] 5.025
}

# Draw the switches S1, S2 and S3, alike
foreach left {3.56 4.69 5.82} {
    rect ndiff $left 0.75 [expr {$left + 0.73}] 2.75
    rect poly [expr {$left + 0.29}] 0.62 [expr {$left + 0.44}] 3.19
    column ndc [expr {$left + 0.145}] 0.81 2.69
    column ndc [expr {$left + 0.585}] 0.81 2.69
    gate_pad [expr {$left + 0.365}] 3.025
}

# Draw the unit source M0, two fingers around a shared drain
rect ndiff 6.95 0.75 11.82 4.75
rect poly 7.24 0.62 9.24 5.19
rect poly 9.53 0.62 11.53 5.19
rect poly 7.24 4.86 11.53 5.19
column ndc 7.095 0.81 4.69
column ndc 9.385 0.81 4.69
column ndc 11.675 0.81 4.69
gate_pad 8.24 5.025
rect locali 7.01 0.175 7.18 0.73
rect locali 11.59 0.175 11.76 0.73

# Strap the M0 sources in metal1, the left one below the node 3 track
rect metal1 6.98 0.00 7.21 2.00
rect mcon 7.01 0.81 7.18 1.87
rect metal1 11.56 0.00 11.79 4.75
rect mcon 11.59 0.81 11.76 4.69

# Draw the calibration transistor M1, turned so its long gate runs up
rect ndiff 12.22 0.75 12.64 5.33
rect poly 12.09 1.04 13.08 5.04
rect locali 12.265 0.175 12.595 0.98
rect ndc 12.345 0.81 12.515 0.98
rect locali 12.265 5.10 12.595 5.27
rect ndc 12.345 5.10 12.515 5.27
gate_pad 12.915 3.035

# Draw the driver nfets
rect ndiff 0.88 6.23 6.37 6.65
rect ndiff 6.64 6.23 9.83 6.65
rect ndiff 10.185 6.23 11.375 6.65
foreach x {1.255 2.155 3.055 4.205 5.355 6.225 6.785 8.555 9.455 10.33 11.23} {
    column ndc $x 6.29 6.59
}

# Draw the driver pfets, the wider S4P last
rect pdiff 0.88 7.245 4.07 8.085
rect pdiff 4.34 7.245 9.83 8.085
rect pdiff 11.085 7.245 12.275 8.245
foreach x {1.255 2.155 3.925 4.485 6.505 7.655 8.555 9.455} {
    column pdc $x 7.305 8.025
}
foreach x {11.23 12.13} {
    column pdc $x 7.305 8.185
}

# Draw the driver gates with their pads between the rows
foreach x {1.705 2.605 3.505 4.905 5.805 7.205 8.105 9.005} {
    rect poly [expr {$x - 0.075}] 6.10 [expr {$x + 0.075}] 8.215
    gate_pad $x 6.925
}
rect poly 10.705 6.10 10.855 7.09
gate_pad 10.78 6.925
rect poly 11.605 6.76 11.755 8.375
gate_pad 11.68 6.925

# Tie driver sources to the strap and the VDD rail
foreach x {2.155 4.205 6.225 8.555} {
    rect locali [expr {$x - 0.085}] 5.705 [expr {$x + 0.085}] 6.67
}
foreach x {2.155 6.505 8.555} {
    rect locali [expr {$x - 0.085}] 7.225 [expr {$x + 0.085}] 8.785
}

# Join nfet and pfet drains of DN, SN and H in li
rect locali 1.17 6.21 1.34 8.105
rect locali 9.37 6.21 9.54 8.105
rect locali 11.145 6.21 11.315 8.265

# Route SN to the S4N gate in li
rect locali 9.37 6.84 10.945 7.01

# Route DN to the G1 NOR gate
mcon_pad 1.255 6.44
mcon_pad 2.605 6.925
rect metal1 1.14 6.355 2.69 6.525
rect metal1 2.52 6.355 2.69 7.07

# Route G1 down to S1
mcon_pad 3.055 6.44
mcon_pad 3.925 7.60
rect metal1 2.94 6.355 4.01 6.525
rect metal1 3.84 6.355 4.01 7.745
via_pad 3.925 6.34
rect metal2 3.825 3.025 4.025 6.34
via_stack 3.925 3.025

# Route G2 down to S2
mcon_pad 4.485 7.60
mcon_pad 5.355 6.44
rect metal1 4.40 6.355 4.57 7.745
rect metal1 4.40 6.355 5.47 6.525
rect metal1 4.925 6.18 5.47 6.585
via_pad 5.055 6.34
rect metal2 4.955 3.025 5.155 6.34
via_stack 5.055 3.025

# Route SP to the NAND output, the SN inverter and S4P
mcon_pad 6.785 6.44
mcon_pad 7.655 7.75
mcon_pad 9.005 6.925
mcon_pad 11.68 6.925
rect metal1 6.70 6.355 6.87 7.835
rect metal1 6.70 7.665 11.765 7.835
rect metal1 8.92 6.78 9.09 7.835
rect metal1 11.595 6.78 11.765 7.835

# Route D from the left edge
rect metal2 0.00 7.75 5.935 7.95
foreach x {1.705 5.805} {
    rect metal1 [expr {$x - 0.13}] 6.765 [expr {$x + 0.13}] 8.01
    rect mcon [expr {$x - 0.085}] 6.84 [expr {$x + 0.085}] 7.01
    via_pad $x 7.85
}

# Route SAMPLE from the left edge
rect metal2 0.00 7.25 8.235 7.45
rect metal1 7.975 6.765 8.235 7.51
rect mcon 8.02 6.84 8.19 7.01
via_pad 8.105 7.35

# Route CAL from the left edge and down to S3
rect metal2 0.00 6.825 7.335 7.025
foreach x {3.505 4.905 7.205} {
    via_stack $x 6.925
}
rect metal2 6.085 3.025 6.285 6.925
via_stack 6.185 3.025

# Route X from both halves of S4 to the right edge
mcon_pad 10.33 6.44
mcon_pad 12.13 7.60
rect metal1 10.215 6.355 13.40 6.525
rect metal1 12.045 6.355 12.215 7.745

# Route H from S4 to the M1 gate and the right edge
mcon_pad 11.23 8.13
rect metal1 11.115 7.985 13.045 8.275
via_pad 12.915 8.13
rect metal2 12.815 3.035 13.015 8.13
via_stack 12.915 3.035
rect metal2 12.815 3.90 13.40 4.10

# Route node 3 from the switches to M0 and M1
foreach x {4.145 5.275 6.405 9.385} {
    mcon_pad $x 2.30
}
rect metal1 4.03 2.155 9.50 2.445
mcon_pad 9.385 4.50
mcon_pad 12.43 5.185
rect metal1 9.30 4.355 9.47 5.27
rect metal1 9.30 5.10 12.545 5.27

# Route nodes 4 and 5 from the switches to the cascodes
foreach x {1.535 3.705} {
    mcon_pad $x 1.10
}
rect metal1 1.42 0.955 3.82 1.245
foreach x {3.015 4.835} {
    mcon_pad $x 1.70
}
rect metal1 2.90 1.555 4.95 1.845

# Bring OUTP, OUTN and ICAL to the bottom edge
via_stack 0.745 1.10
rect metal2 0.645 0.00 0.845 1.10
via_stack 2.225 1.70
rect metal2 2.125 0.00 2.325 1.70
via_stack 5.965 1.10
rect metal2 5.865 0.00 6.065 1.10

# Bring VCAS and VBN to the bottom edge
mcon_pad 1.14 5.025
mcon_pad 2.62 5.025
rect metal1 1.01 4.865 2.75 5.185
via_pad 1.14 5.025
rect metal2 1.04 0.00 1.24 5.025
via_stack 8.24 5.025
rect metal2 8.14 0.00 8.34 5.025

# Label ports in subcircuit order
pin D 1 metal2 0.00 7.75 0.26 7.95 input signal
pin CAL 2 metal2 0.00 6.825 0.26 7.025 input signal
pin SAMPLE 3 metal2 0.00 7.25 0.26 7.45 input signal
pin VBN 4 metal2 8.14 0.00 8.34 0.20 input signal
pin VCAS 5 metal2 1.04 0.00 1.24 0.20 input signal
pin H 6 metal2 13.14 3.90 13.40 4.10 inout signal
pin X 7 metal1 13.14 6.355 13.40 6.525 inout signal
pin ICAL 8 metal2 5.865 0.00 6.065 0.20 inout signal
pin OUTP 9 metal2 0.645 0.00 0.845 0.20 output signal
pin OUTN 10 metal2 2.125 0.00 2.325 0.20 output signal
pin VDD 11 metal1 0.00 8.55 13.40 9.03 inout power
pin VSS 12 metal1 0.00 0.00 13.40 0.48 inout ground

# Label node 3 for probing
box values [grid 7.50] [grid 2.155] [grid 7.70] [grid 2.445]
label N3 c metal1

# Pin the timestamp so that every run writes the same file
select clear
cellname timestamp unitcell_msb_drawing 1
save $here/unitcell_msb.mag
puts "unitcell_msb: wrote $here/unitcell_msb.mag"
quit -noprompt
