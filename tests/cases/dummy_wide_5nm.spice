* unitcell_msb_dummy with the second M0 finger 5 nm wider

.subckt unitcell_msb_dummy VDD VSS
XM0A VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM0B VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4.005 l=2
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3
XM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 m=4
.ends unitcell_msb_dummy
