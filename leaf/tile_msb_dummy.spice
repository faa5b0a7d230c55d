* tile_msb_dummy: MSB tile with the matched devices of a cell and its hold capacitor, all on VSS

* The shared nets only pass through the tile, so no device touches them.
.subckt tile_msb_dummy SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS
XCELL VDD VSS unitcell_msb_dummy
XCH VSS VSS holdcap
.ends tile_msb_dummy
