* msb: 4 x 4 MSB array of tiles in a ring of dummy tiles

* Tile k carries thermometer line D[k] and calibration line CAL[k]; D[15] is
* the spare. Where each tile sits is the layout's business, which the order
* check reads from the GDS.
.subckt msb D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] D[8] D[9] D[10] D[11] D[12] D[13] D[14] D[15]
+ CAL[0] CAL[1] CAL[2] CAL[3] CAL[4] CAL[5] CAL[6] CAL[7] CAL[8] CAL[9] CAL[10] CAL[11] CAL[12] CAL[13] CAL[14] CAL[15]
+ SAMPLE VBN VCAS
+ H[0] H[1] H[2] H[3] H[4] H[5] H[6] H[7] H[8] H[9] H[10] H[11] H[12] H[13] H[14] H[15]
+ X ICAL OUTP OUTN VDD VSS

* active tiles
XT0 D[0] CAL[0] SAMPLE VBN VCAS H[0] X ICAL OUTP OUTN VDD VSS tile_msb
XT1 D[1] CAL[1] SAMPLE VBN VCAS H[1] X ICAL OUTP OUTN VDD VSS tile_msb
XT2 D[2] CAL[2] SAMPLE VBN VCAS H[2] X ICAL OUTP OUTN VDD VSS tile_msb
XT3 D[3] CAL[3] SAMPLE VBN VCAS H[3] X ICAL OUTP OUTN VDD VSS tile_msb
XT4 D[4] CAL[4] SAMPLE VBN VCAS H[4] X ICAL OUTP OUTN VDD VSS tile_msb
XT5 D[5] CAL[5] SAMPLE VBN VCAS H[5] X ICAL OUTP OUTN VDD VSS tile_msb
XT6 D[6] CAL[6] SAMPLE VBN VCAS H[6] X ICAL OUTP OUTN VDD VSS tile_msb
XT7 D[7] CAL[7] SAMPLE VBN VCAS H[7] X ICAL OUTP OUTN VDD VSS tile_msb
XT8 D[8] CAL[8] SAMPLE VBN VCAS H[8] X ICAL OUTP OUTN VDD VSS tile_msb
XT9 D[9] CAL[9] SAMPLE VBN VCAS H[9] X ICAL OUTP OUTN VDD VSS tile_msb
XT10 D[10] CAL[10] SAMPLE VBN VCAS H[10] X ICAL OUTP OUTN VDD VSS tile_msb
XT11 D[11] CAL[11] SAMPLE VBN VCAS H[11] X ICAL OUTP OUTN VDD VSS tile_msb
XT12 D[12] CAL[12] SAMPLE VBN VCAS H[12] X ICAL OUTP OUTN VDD VSS tile_msb
XT13 D[13] CAL[13] SAMPLE VBN VCAS H[13] X ICAL OUTP OUTN VDD VSS tile_msb
XT14 D[14] CAL[14] SAMPLE VBN VCAS H[14] X ICAL OUTP OUTN VDD VSS tile_msb
XT15 D[15] CAL[15] SAMPLE VBN VCAS H[15] X ICAL OUTP OUTN VDD VSS tile_msb

* dummy ring, 20 tiles
XD0 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD1 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD2 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD3 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD4 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD5 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD6 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD7 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD8 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD9 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD10 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD11 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD12 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD13 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD14 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD15 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD16 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD17 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD18 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy
XD19 SAMPLE VBN VCAS X ICAL OUTP OUTN VDD VSS tile_msb_dummy

.ends msb
