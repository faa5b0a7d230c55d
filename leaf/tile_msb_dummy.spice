* tile_msb_dummy: MSB tile with every signal pin of its cell tied to VSS

* The shared nets only pass through the tile, so no device touches them.
.subckt tile_msb_dummy SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS
XCELL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS unitcell_msb
XCH VSS VSS holdcap
.ends tile_msb_dummy
