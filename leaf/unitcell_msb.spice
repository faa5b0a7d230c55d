* unitcell_msb: calibrated MSB current cell

.subckt unitcell_msb D CAL SAMPLE VBN VCAS H X ICAL OUTP OUTN VDD VSS

* unit source in two fingers and calibration transistor
XM0A N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM0B N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XM1 N3 H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2

* data switches and cascodes
XS1 N3 G1 N4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XS2 N3 G2 N5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM4A OUTP VCAS N4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM4B OUTP VCAS N4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM5A OUTN VCAS N5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM5B OUTN VCAS N5 VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5

* calibration switch
XS3 N3 CAL ICAL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* Hold switch, a transmission gate. Its diffusion areas are those of the
* drawn cell (two fingers each), so that H carries its junction leakage.
XS4N H SN X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.315 pd=2.34 as=0.4368 ps=3.76
XS4P H SP X VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.75 pd=3.5 as=1.04 ps=6.08

* data inverter
XDIN DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDIP DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* G1 = NOR(DN, CAL), S1 on for D high outside calibration
XG1NA G1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1NB G1 CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1PA P1 DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG1PB G1 CAL P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* G2 = NOR(D, CAL), S2 on for D low outside calibration
XG2NA G2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2NB G2 CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2PA P2 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XG2PB G2 CAL P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* SP = NAND(CAL, SAMPLE) and SN its inverse
XSPNA SP CAL Q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPNB Q1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSPPA SP CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSPPB SP SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSNN SN SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSNP SN SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

.ends unitcell_msb
