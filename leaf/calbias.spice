* calbias: calibration bias of dac8

.subckt calbias IREF X XL ICAL ICALL VBN VCAS VCASL VG2 VREF VDD VSS

* IREF input and its copy into the pfet mirror
XNINA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XNINB IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XNCA VGP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XNCB VGP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XPIN VGP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=20 mult=20

* cascode gate of the mirror legs
XNPC VPC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XPPC VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5

* mirror legs in units of I0/20. Units netlisted together carry m and mult
* equal to their count: m multiplies the device, mult scales the kit's
* mismatch draw to that many units. The legs into the M6, M6L and M3 diodes
* have no cascode, because those diodes sit too high under VDD at ss to
* leave it room.
XPX PX VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=20 mult=20
XCX X VPC PX VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=20 mult=20
XPXL PXL VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=20 mult=20
XCXL XL VPC PXL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=20 mult=20
XP6 VCAS VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=20 mult=20
XP6L VCASL VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=5 mult=5
XP3 VG2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=2 mult=2
XPBN PBN VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 m=19 mult=19
XCBN VBN VPC PBN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=19 mult=19

* M6 makes VCAS at I0 above VREF
XM6A VCAS VCAS VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XM6B VCAS VCAS VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5

* M6L makes the divider's gate line at I0/4 above VREF, four divider units,
* so the divider node sits at VREF. M6 and the divider units differ too much
* in size for one line to hold both at VREF.
XM6L VCASL VCASL VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4

* M3 at I0/10 above VREF, M2 and the LSB twin at ten times its W/L
XM3 VG2 VG2 VREF VSS sky130_fd_pr__nfet_01v8 w=8 l=8 m=2 mult=2
XM2 X VG2 ICAL VSS sky130_fd_pr__nfet_01v8 w=8 l=8 m=20 mult=20
XM2L XL VG2 ICALL VSS sky130_fd_pr__nfet_01v8 w=8 l=8 m=20 mult=20

* VBN from a copy of M0 whose drain a cascode on VCAS holds near node 3
XBNCA VBN VCAS NBN VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XBNCB VBN VCAS NBN VSS sky130_fd_pr__nfet_01v8 w=4 l=1.5
XBNA NBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XBNB NBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2

* VREF, a low-threshold diode that takes the M3, M6 and M6L legs
XREF VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=24 mult=24

* bias line decoupling
XDBN VBN VSS decap
XDCAS VCAS VSS decap
XDCASL VCASL VSS decap
XDG2 VG2 VSS decap
XDREF VREF VSS decap
XDGP VGP VDD decap
XDPC VPC VDD decap

.ends calbias
