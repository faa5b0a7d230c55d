* dac8 hand mismatch copies on tt_mm

.include corner.inc
.include params.inc
.include fingers.inc

vdd vdd 0 {vdd}

* share the bias
ibn vdd vbn {m0_share*i0}
xmd vbn vbn 0 m0_fingers
vn3 n3 0 {vref-0.02}
vref ref 0 {vref}
i6 vdd vcas {i0}
xm6 vcas vcas s6 m6_fingers
vs6 s6 0 {vref}
i3 vdd g2 {i0/10}
xm3 g2 g2 s3 m3_units
vs3 s3 0 {vref}
vout out 0 {vdd-0.55}
vx x 0 {vref+0.45}

* copy M0 alone
.subckt source n3 vbn
vm0 n3 d0 0
xm0 d0 vbn 0 m0_fingers
.ends source

* copy M0 with the devices of the node 3 budget
.subckt copy n3 vbn ref vcas g2 out x vdd
xm0 n3 vbn source
xsw nsw vdd ref 0 sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
isw nsw 0 {i0}
xcas out vcas ncas cascode_fingers
icas ncas 0 {i0}
im6 vdd nm6 {i0}
xm6 nm6 nm6 ref m6_fingers
im3 vdd nm3 {i0/10}
xm3 nm3 nm3 ref m3_units
xm2 x g2 nm2 m2_units
im2 nm2 0 {i0}
.ends copy

.subckt tencopies n3 vbn ref vcas g2 out x vdd
x0 n3 vbn ref vcas g2 out x vdd copy
x1 n3 vbn ref vcas g2 out x vdd copy
x2 n3 vbn ref vcas g2 out x vdd copy
x3 n3 vbn ref vcas g2 out x vdd copy
x4 n3 vbn ref vcas g2 out x vdd copy
x5 n3 vbn ref vcas g2 out x vdd copy
x6 n3 vbn ref vcas g2 out x vdd copy
x7 n3 vbn ref vcas g2 out x vdd copy
x8 n3 vbn ref vcas g2 out x vdd copy
x9 n3 vbn ref vcas g2 out x vdd copy
.ends tencopies

* place 100 copies
xc0 n3 vbn ref vcas g2 out x vdd tencopies
xc1 n3 vbn ref vcas g2 out x vdd tencopies
xc2 n3 vbn ref vcas g2 out x vdd tencopies
xc3 n3 vbn ref vcas g2 out x vdd tencopies
xc4 n3 vbn ref vcas g2 out x vdd tencopies
xc5 n3 vbn ref vcas g2 out x vdd tencopies
xc6 n3 vbn ref vcas g2 out x vdd tencopies
xc7 n3 vbn ref vcas g2 out x vdd tencopies
xc8 n3 vbn ref vcas g2 out x vdd tencopies
xc9 n3 vbn ref vcas g2 out x vdd tencopies

* Copy one unit of the pfet mirror with its cascode and one divider unit,
* with their shared gates. They come after the devices above, so that the
* kit's draws for those stay as they were.
.include units.inc

.control
option numdgt=7
op
print all
.endc

.end
