* unitcell_msb_dummy with the length of M1 cut off

.subckt unitcell_msb_dummy VDD VSS
XM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=
XS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3
XM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 m=4
.ends unitcell_msb_dummy
