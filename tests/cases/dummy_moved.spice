* unitcell_msb_dummy with S3 listed at the cascode's size, ten devices still

.subckt unitcell_msb_dummy VDD VSS
XM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XS VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2
XS3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5 m=4
.ends unitcell_msb_dummy
