* dac8: 8-bit self-calibrated segmented current-steering DAC

.subckt dac8 VDD VSS IREF D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ CAL[15] CAL[14] CAL[13] CAL[12] CAL[11] CAL[10] CAL[9] CAL[8] CAL[7] CAL[6] CAL[5] CAL[4] CAL[3] CAL[2] CAL[1] CAL[0]
+ SAMPLE B[3] B[2] B[1] B[0] LPH OUTP OUTN

* bias, references into X and XL, VREF
XBIAS IREF X XL ICAL ICALL VBN VCAS VCASL VG2 VREF VDD VSS calbias

* MSB array in its dummy ring, tile k on thermometer line k, tile 15 the spare
XMSB D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] D[8] D[9] D[10] D[11] D[12] D[13] D[14] D[15]
+ CAL[0] CAL[1] CAL[2] CAL[3] CAL[4] CAL[5] CAL[6] CAL[7] CAL[8] CAL[9] CAL[10] CAL[11] CAL[12] CAL[13] CAL[14] CAL[15]
+ SAMPLE VBN VCAS H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15
+ X ICAL OUTP OUTN VDD VSS msb

* LSB split with its two calibrated sources
XLSB B[3] B[2] B[1] B[0] LPH SAMPLE VBN VCASL XL ICALL HA HB N3A N3B OUTP OUTN VDD VSS lsbsplit

* output loads
XLOAD OUTP OUTN VDD VSS loads

.ends dac8
