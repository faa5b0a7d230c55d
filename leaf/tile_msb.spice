* tile_msb: MSB unit cell with its hold capacitor, for arrays by abutment

.subckt tile_msb D CAL SAMPLE VBN VCAS H X ICAL OUTP OUTN VDD VSS
XCELL D CAL SAMPLE VBN VCAS H X ICAL OUTP OUTN VDD VSS unitcell_msb
XCH H VSS holdcap
.ends tile_msb
