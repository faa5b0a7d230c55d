* unitcell_msb_dummy one switch short, switches listed before the cascodes

.subckt unitcell_msb_dummy VDD VSS
XS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2
XM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 m=4
XM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends unitcell_msb_dummy
