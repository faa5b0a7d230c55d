* unitcell_msb_dummy as ext2spice writes it, three device lines, one continued

X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=14.1636 ps=107.54 w=0.42 l=2
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0
+ w=2 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0 ps=0 w=4 l=2 m=2
