* unitcell_msb_dummy: matched devices of the MSB unit cell, for dummy tiles

* Every device of unitcell_msb that matching at the array's edge needs, drawn
* in place and tied to VSS on every terminal. The drivers and the hold switch
* S4 are left out. The well and its tap stay, so VDD has no device.
.subckt unitcell_msb_dummy VDD VSS

* unit source in two fingers and calibration transistor
XM0A VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM0B VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2

* data switches and cascodes
XS1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XS2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4A VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM4B VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM5A VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM5B VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5

* calibration switch
XS3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

.ends unitcell_msb_dummy
