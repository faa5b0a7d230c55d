* testbench bias of the unit cell, ideal sources through kit transistors

* supplies, VREF and VCAS from M6
vdd vdd 0 {vdd}
vss vss 0 0
vvref vref 0 {vref}
icas vdd vcas {i0}
xm6a vcas vcas vref vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xm6b vcas vcas vref vss sky130_fd_pr__nfet_01v8 w=4 l=1.5

* M3 at I0/10 and M2 holding ICAL at VREF
ical3 vdd vg2 {i0/10}
xm3 vg2 vg2 vref vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=2
xm2 x vg2 ical vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=20

* VBN from a copy of M0 whose drain a cascode on VCAS holds near node 3
ibn vdd vbn {0.95*i0}
xbncasa vbn vcas nbn vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xbncasb vbn vcas nbn vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xbna nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xbnb nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2

* reference into X through a pfet mirror, so X stays under VDD as in the block
iref vgp 0 {i0}
xrefin vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2
xrefout xref vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2
vrefsense xref x 0

* outputs held near mid-scale
voutp outp 0 {vdd-0.45}
voutn outn 0 {vdd-0.45}
