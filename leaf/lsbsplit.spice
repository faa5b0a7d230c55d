* lsbsplit: ping-pong LSB source and binary split of dac8

.subckt lsbsplit B3 B2 B1 B0 LPH SAMPLE VBN VCASL XL ICALL HA HB N3A N3B OUTP OUTN VDD VSS

* source A, a copy of the calibrated cell
XM0AA N3A VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM0AB N3A VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM1A N3A HA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XCHA HA VSS holdcap
XS3A N3A CALA ICALL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XOPA N3A CALB DIV VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XS4NA HA SNA XL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.315 pd=2.34 as=0.4368 ps=3.76
XS4PA HA SPA XL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.75 pd=3.5 as=1.04 ps=6.08

* source B, the same
XM0BA N3B VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM0BB N3B VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM1B N3B HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XCHB HB VSS holdcap
XS3B N3B CALB ICALL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XOPB N3B CALA DIV VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XS4NB HB SNB XL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.315 pd=2.34 as=0.4368 ps=3.76
XS4PB HB SPB XL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.75 pd=3.5 as=1.04 ps=6.08

* divider, 16 units on VCASL, m and mult equal to the count as in calbias
XU3 Y3 VCASL DIV VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8
XU2 Y2 VCASL DIV VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4
XU1 Y1 VCASL DIV VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2
XU0 Y0 VCASL DIV VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XUD YD VCASL DIV VSS sky130_fd_pr__nfet_01v8 w=4 l=4

* steering pairs, as many as the bit has units, and one for the dumped unit,
* so that every divider drain sits at the same voltage
XP3 OUTP OUTN G3 GN3 Y3 VSS swpair m=8
XP2 OUTP OUTN G2 GN2 Y2 VSS swpair m=4
XP1 OUTP OUTN G1 GN1 Y1 VSS swpair m=2
XP0 OUTP OUTN G0 GN0 Y0 VSS swpair
XPD VDD VDD VDD VSS YD VSS swpair

* bit drivers
XB3N GN3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3P GN3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG3N G3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P G3 GN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB2N GN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2P GN2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG2N G2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P G2 GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB1N GN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1P GN1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG1N G1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P G1 GN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XB0N GN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB0P GN0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG0N G0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P G0 GN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* LPH delayed by four slow inverters
XD1N L1 LPH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD1P L1 LPH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
XD2N L2 L1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD2P L2 L1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
XD3N L3 L2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD3P L3 L2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
XD4N LPHD L3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD4P LPHD L3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1

* make before break: CALA = OR(LPH, LPHD) rises at once and falls late,
* CALB = NAND(LPH, LPHD) falls late and rises at once. A calibrates while
* CALA is high and feeds the split while CALB is high, B the reverse.
XORNA ORN LPH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XORNB ORN LPHD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XORPA Q1 LPH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XORPB ORN LPHD Q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XONN CALA ORN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONP CALA ORN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNDNA CALB LPH Q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNDNB Q2 LPHD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNDPA CALB LPH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNDPB CALB LPHD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* hold switch drivers, SP = NAND(CAL, SAMPLE) and SN its inverse
XSPANA SPA CALA Q3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPANB Q3 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPAPA SPA CALA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSPAPB SPA SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSNAN SNA SPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSNAP SNA SPA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSPBNA SPB CALB Q4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPBNB Q4 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPBPA SPB CALB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSPBPB SPB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSNBN SNB SPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSNBP SNB SPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.ends lsbsplit
