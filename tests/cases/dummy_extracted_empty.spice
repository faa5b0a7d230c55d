* unitcell_msb_dummy as ext2spice writes it, with no device

.subckt unitcell_msb_dummy VDD VSS
.ends
