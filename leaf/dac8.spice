* dac8: 8-bit self-calibrated segmented current-steering DAC

.subckt dac8 VDD VSS IREF D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ CAL[15] CAL[14] CAL[13] CAL[12] CAL[11] CAL[10] CAL[9] CAL[8] CAL[7] CAL[6] CAL[5] CAL[4] CAL[3] CAL[2] CAL[1] CAL[0]
+ SAMPLE B[3] B[2] B[1] B[0] LPH OUTP OUTN

* bias, references into X and XL, VREF
XBIAS IREF X XL ICAL ICALL VBN VCAS VCASL VG2 VREF VDD VSS calbias

* MSB cells with their hold capacitors, cell 15 is the spare
XC0 D[0] CAL[0] SAMPLE VBN VCAS H0 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC1 D[1] CAL[1] SAMPLE VBN VCAS H1 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC2 D[2] CAL[2] SAMPLE VBN VCAS H2 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC3 D[3] CAL[3] SAMPLE VBN VCAS H3 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC4 D[4] CAL[4] SAMPLE VBN VCAS H4 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC5 D[5] CAL[5] SAMPLE VBN VCAS H5 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC6 D[6] CAL[6] SAMPLE VBN VCAS H6 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC7 D[7] CAL[7] SAMPLE VBN VCAS H7 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC8 D[8] CAL[8] SAMPLE VBN VCAS H8 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC9 D[9] CAL[9] SAMPLE VBN VCAS H9 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC10 D[10] CAL[10] SAMPLE VBN VCAS H10 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC11 D[11] CAL[11] SAMPLE VBN VCAS H11 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC12 D[12] CAL[12] SAMPLE VBN VCAS H12 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC13 D[13] CAL[13] SAMPLE VBN VCAS H13 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC14 D[14] CAL[14] SAMPLE VBN VCAS H14 X ICAL OUTP OUTN VDD VSS unitcell_msb
XC15 D[15] CAL[15] SAMPLE VBN VCAS H15 X ICAL OUTP OUTN VDD VSS unitcell_msb
XH0 H0 VSS holdcap
XH1 H1 VSS holdcap
XH2 H2 VSS holdcap
XH3 H3 VSS holdcap
XH4 H4 VSS holdcap
XH5 H5 VSS holdcap
XH6 H6 VSS holdcap
XH7 H7 VSS holdcap
XH8 H8 VSS holdcap
XH9 H9 VSS holdcap
XH10 H10 VSS holdcap
XH11 H11 VSS holdcap
XH12 H12 VSS holdcap
XH13 H13 VSS holdcap
XH14 H14 VSS holdcap
XH15 H15 VSS holdcap

* LSB split with its two calibrated sources
XLSB B[3] B[2] B[1] B[0] LPH SAMPLE VBN VCASL XL ICALL HA HB N3A N3B OUTP OUTN VDD VSS lsbsplit

* output loads
XLOAD OUTP OUTN VDD VSS loads

.ends dac8
