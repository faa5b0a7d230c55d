* unitcell_msb_dummy as ext2spice writes it, with a resistor line

X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=14.1636 ps=107.54 w=0.42 l=2
R0 VSS a_12_40# sky130_fd_pr__res_generic_po w=0.33 l=1.2
