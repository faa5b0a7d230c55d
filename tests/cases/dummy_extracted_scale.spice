* unitcell_msb_dummy as ext2spice writes it with the scale on

.option scale=5e-9
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=4872 pd=284 as=566544 ps=21508 w=84 l=400
