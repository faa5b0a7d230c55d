* dac8 hand characterisation at one corner

.include corner.inc
.include params.inc
.param diff_ext=0.29
.csparam unit_current={i0}
.csparam reference={vref}
.csparam supply={vdd}

vdd vdd 0 {vdd}

* hold node 3 as in calibration
vical ical 0 {vref}
xs3 n3r vdd ical 0 sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
i3 n3r 0 {i0}
e3 n3 0 n3r 0 1

* make VBN with a copy of M0 whose drain a cascode on VCAS holds near node 3
ibn vdd vbn {m0_share*i0}
xbncas vbn vcas nbn 0 sky130_fd_pr__nfet_01v8 w={cas_w} l={cas_l} m={cas_nf}
xmd nbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={m0_w} l={m0_l} m={m0_nf}
vm0 n3 d0 0
xm0 d0 vbn 0 0 sky130_fd_pr__nfet_01v8 w={m0_w} l={m0_l} m={m0_nf}

* bias one M0 finger at half and 1.5 times its current
iua vdd ua {0.5*m0_share*i0/m0_nf}
xua ua ua 0 0 sky130_fd_pr__nfet_01v8 w={m0_w} l={m0_l}
iub vdd ub {1.5*m0_share*i0/m0_nf}
xub ub ub 0 0 sky130_fd_pr__nfet_01v8 w={m0_w} l={m0_l}

* bias a 1 um switch in triode, gate at VDD and 0.4 V below
vqs qs 0 {vref}
vqd qd 0 {vref+0.01}
vqga qga 0 {vdd}
vqgb qgb 0 {vdd-0.4}
vqa qd qda 0
xqa qda qga qs 0 sky130_fd_pr__nfet_01v8 w=1 l={sw_l}
vqb qd qdb 0
xqb qdb qgb qs 0 sky130_fd_pr__nfet_01v8 w=1 l={sw_l}

* copy the operation side through S1, OUTP low and at VDD
i6 vdd vcas {i0}
xm6 vcas vcas s6 0 sky130_fd_pr__nfet_01v8 w={m6_w} l={m6_l} m={m6_nf}
vs6 s6 0 {vref}
voutl outl 0 {vdd-0.55}
xm4l outl vcas n4l 0 sky130_fd_pr__nfet_01v8 w={cas_w} l={cas_l} m={cas_nf}
xs1l n4l vdd n3l 0 sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
i4l n3l 0 {i0}
xm4h vdd vcas n4h 0 sky130_fd_pr__nfet_01v8 w={cas_w} l={cas_l} m={cas_nf}
xs1h n4h vdd n3h 0 sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
i4h n3h 0 {i0}

* copy the calibration side, X on H
i3b vdd g2 {i0/10}
xm3 g2 g2 s3b 0 sky130_fd_pr__nfet_01v8 w={m3_w} l={m3_l} m={m3_m}
vs3b s3b 0 {vref}
ex2 x2 0 h 0 1
xm2 x2 g2 ical2 0 sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l} m={m2_m} mult={m2_m}
+ ad={m2_w*diff_ext} as={m2_w*diff_ext} pd={2*(m2_w+diff_ext)} ps={2*(m2_w+diff_ext)}
i2 ical2 0 {i0}

* sweep the hold node
vh h 0 0.8

* draw M1 from node 3
vm1 n3 d1 0
xm1 d1 h 0 0 sky130_fd_pr__nfet_01v8 w={m1_w} l={m1_l}

* S4's diffusion as drawn in unitcell_msb, two fingers each, H side first.
* The held node's leak is the difference of the nfet's junction to VSS and the
* pfet's to its well, so its sign follows these areas.
.param s4n_ah=0.315 s4n_ph=2.34 s4n_ax=0.4368 s4n_px=3.76
.param s4p_ah=0.75 s4p_ph=3.5 s4p_ax=1.04 s4p_px=6.08

* close S4, X 1 mV below H
exo xo1 0 h 0 1
vxo xo1 xon 1m
xs4n h vdd xon 0 sky130_fd_pr__nfet_01v8 w={s4n_w} l={s4_l}
+ ad={s4n_ah} pd={s4n_ph} as={s4n_ax} ps={s4n_px}
xs4p h 0 xon vdd sky130_fd_pr__pfet_01v8 w={s4p_w} l={s4_l}
+ ad={s4p_ah} pd={s4p_ph} as={s4p_ax} ps={s4p_px}

* open S4
.subckt holdoff h x vdd
xn h 0 x 0 sky130_fd_pr__nfet_01v8 w={s4n_w} l={s4_l}
+ ad={s4n_ah} pd={s4n_ph} as={s4n_ax} ps={s4n_px}
xp h vdd x vdd sky130_fd_pr__pfet_01v8 w={s4p_w} l={s4_l}
+ ad={s4p_ah} pd={s4p_ph} as={s4p_ax} ps={s4p_px}
.ends holdoff

* put X at H, 0.25 V above and below, at VSS and at VDD
exh xh 0 h 0 1
vlh h hlh 0
xlh hlh xh vdd holdoff
vxu xu xh 0.25
vlu h hlu 0
xlu hlu xu vdd holdoff
vxd xh xd 0.25
vld h hld 0
xld hld xd vdd holdoff
vl0 h hl0 0
xl0 hl0 0 vdd holdoff
vl1 h hl1 0
xl1 hl1 vdd vdd holdoff

* load X alone, M2's gate held for AC
vxr xr 0 dc 0.9 ac 1
vhr hr 0 0.9
xxr hr xr vdd holdoff m=18
i3r vdd g2r {i0/10}
xm3r g2r g2r s3r 0 sky130_fd_pr__nfet_01v8 w={m3_w} l={m3_l} m={m3_m}
vs3r s3r 0 {vref}
cg2r g2r 0 1n
vsr sr 0 {vref}
xm2r xr g2r sr 0 sky130_fd_pr__nfet_01v8 w={m2_w} l={m2_l} m={m2_m} mult={m2_m}
+ ad={m2_w*diff_ext} as={m2_w*diff_ext} pd={2*(m2_w+diff_ext)} ps={2*(m2_w+diff_ext)}

* add the hold capacitor
vch ch 0 0
xch ch 0 sky130_fd_pr__cap_mim_m3_1 w={ch_w} l={ch_l}

* Copy the reference into X from the bias, IREF to X, to sweep X here. With
* the whole bias in a deck, every DC point of a sweep needed gmin stepping.
irx vdd rxin {i0}
xrxin rxin rxin 0 0 sky130_fd_pr__nfet_01v8 w={in_w} l={in_l} m={in_nf}
xrxnc rxgp rxin 0 0 sky130_fd_pr__nfet_01v8 w={in_w} l={in_l} m={in_nf}
xrxpin rxgp rxgp vdd vdd sky130_fd_pr__pfet_01v8 w={pm_w} l={pm_l} m={pm_units_in}
xrxnpc rxpc rxin 0 0 sky130_fd_pr__nfet_01v8 w={in_w} l={in_l}
xrxppc rxpc rxpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w={vpc_w} l={vpc_l}
xrxpx rxpx rxgp vdd vdd sky130_fd_pr__pfet_01v8 w={pm_w} l={pm_l} m={pm_units_x}
xrxcx rxx rxpc rxpx vdd sky130_fd_pr__pfet_01v8_lvt w={pc_w} l={pc_l} m={pm_units_x}
vrxx rxx 0 0.9

* Lower gmin to keep its 1 pA/V off the junction leakage being measured.
.option gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let ron_s3 = (reference - v(n3r))/unit_current
let v3 = v(n3r)
let vbn = v(vbn)
let i_m0 = i(vm0)
let gm_m0 = @m.xm0.msky130_fd_pr__nfet_01v8[gm]
let gds_m0 = @m.xm0.msky130_fd_pr__nfet_01v8[gds]
let vdsat_m0 = @m.xm0.msky130_fd_pr__nfet_01v8[vdsat]
let vgs_ua = v(ua)
let vgs_ub = v(ub)
let iq_a = i(vqa)
let iq_b = i(vqb)
let vcas = v(vcas)
let v4_low = v(n4l)
let v4_high = v(n4h)
let v3_low = v(n3l)
let v3_high = v(n3h)
let vnbn = v(nbn)
let vg2 = v(g2)
let c_hold = @c.xch.c1[capacitance]
print ron_s3 v3 vbn i_m0 gm_m0 gds_m0 vdsat_m0 vgs_ua vgs_ub iq_a iq_b vcas v4_low v4_high v3_low v3_high vnbn vg2 c_hold

ac lin 1 1e6 1e6
let c_x = -imag(i(vxr))/(2*pi*1e6)
print c_x

* Read the multiplier of both S4 devices on X. Without another pfet with m in
* the deck, ngspice left the pfet of the m=18 instance at 1.
let xload_n = @m.xxr.xn.msky130_fd_pr__nfet_01v8[m]
let xload_p = @m.xxr.xp.msky130_fd_pr__pfet_01v8[m]
print xload_n xload_p

save i(vm1) @m.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xm1.msky130_fd_pr__nfet_01v8[gds]
+ i(vxo) @m.xs4n.msky130_fd_pr__nfet_01v8[qg] @m.xs4p.msky130_fd_pr__pfet_01v8[qg]
+ @m.xlh.xn.msky130_fd_pr__nfet_01v8[qg] @m.xlh.xp.msky130_fd_pr__pfet_01v8[qg]
+ i(vlh) i(vlu) i(vld) i(vl0) i(vl1) v(ical2) @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let hend = supply - 0.05
dc vh 0.3 $&hend 0.005
let i_m1 = i(vm1)
let gm_m1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_m1 = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let ron_s4 = 1m/abs(i(vxo))
let qgn_on = @m.xs4n.msky130_fd_pr__nfet_01v8[qg]
let qgp_on = @m.xs4p.msky130_fd_pr__pfet_01v8[qg]
let qgn_off = @m.xlh.xn.msky130_fd_pr__nfet_01v8[qg]
let qgp_off = @m.xlh.xp.msky130_fd_pr__pfet_01v8[qg]
let leak_xh = i(vlh)
let leak_xup = i(vlu)
let leak_xdown = i(vld)
let leak_x0 = i(vl0)
let leak_xdd = i(vl1)
let v_ical = v(ical2)
let vdsat_m2 = @m.xm2.msky130_fd_pr__nfet_01v8[vdsat]
wrdata sweep.dat i_m1 gm_m1 gds_m1 ron_s4 qgn_on qgp_on qgn_off qgp_off leak_xh leak_xup leak_xdown leak_x0 leak_xdd v_ical vdsat_m2

* sweep X on the copy of its reference
delete all
save i(vrxx) @m.xrxcx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrxcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrxpx.msky130_fd_pr__pfet_01v8[vds] @m.xrxpx.msky130_fd_pr__pfet_01v8[vdsat]
dc vrxx 0.4 $&supply 0.005
let i_ref = i(vrxx)
let vds_cx = @m.xrxcx.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_cx = @m.xrxcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_px = @m.xrxpx.msky130_fd_pr__pfet_01v8[vds]
let vdsat_px = @m.xrxpx.msky130_fd_pr__pfet_01v8[vdsat]
wrdata xsweep.dat i_ref vds_cx vdsat_cx vds_px vdsat_px
.endc

.end
