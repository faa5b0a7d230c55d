* dac8 hand operating points of the bias, LSB split and loads

.include corner.inc
.include params.inc
.include ../leaf/calbias.spice
.include ../leaf/unitcell_msb.spice
.include ../leaf/lsbsplit.spice
.include ../leaf/swpair.spice
.include ../leaf/loads.spice
.include ../build/spice/holdcap.spice
.include ../build/spice/decap.spice

vdd vdd 0 {vdd}

* feed IREF into the bias
iref vdd iref {i0}
xbias iref x xl ical icall vbn vcas vcasl vg2 vref vdd 0 calbias

* calibrate cell 0 on X with its S4 closed
xcal vdd vdd vdd vbn vcas h0 x ical outp outn vdd 0 unitcell_msb
xch0 h0 0 holdcap

* steer cell 1 to OUTP at cell 0's hold voltage, the other 14 cells as ideal sinks
xrun vdd 0 0 vbn vcas h1 x ical outp outn vdd 0 unitcell_msb
eh1 h1 0 h0 0 1
irest outp 0 {14*i0}

* calibrate source B on XL and feed the divider from A at B's hold voltage
vbits bits 0 {vdd}
xlsb bits bits bits bits 0 vdd vbn vcasl xl icall ha hb n3a n3b outp outn vdd 0 lsbsplit
eha ha 0 hb 0 1

* load the outputs through ammeters
xload loadp loadn vdd 0 loads
vloadp loadp outp 0
vloadn loadn outn 0

.control
option numdgt=7

* full scale: 15 cells and all four bits on OUTP
op
let vref_diode = v(vref)
let x_cal = v(x)
let v3_cal = v(xcal.n3)
let v3_run = v(xrun.n3)
let v4_run = v(xrun.n4)
let vdsat_m0_cal = @m.xcal.xm0a.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m0_run = @m.xrun.xm0a.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m4 = @m.xrun.xm4a.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m4 = @m.xrun.xm4a.msky130_fd_pr__nfet_01v8[vdsat]
let outp_full = v(outp)
let outn_full = v(outn)
let i_load = i(vloadp)
let div_full = v(xlsb.div)
let icall_full = v(icall)
let n3a_full = v(n3a)
let n3b_full = v(n3b)
let vcasl = v(vcasl)
let vcas = v(vcas)
let vg2 = v(vg2)
let vbn = v(vbn)
let vgp = v(xbias.vgp)
let vpc = v(xbias.vpc)
let gm_unit = @m.xlsb.xu0.msky130_fd_pr__nfet_01v8[gm]
let id_unit = @m.xlsb.xu0.msky130_fd_pr__nfet_01v8[id]
print vref_diode x_cal v3_cal v3_run v4_run vdsat_m0_cal vdsat_m0_run vds_m4 vdsat_m4
print outp_full outn_full i_load div_full icall_full n3a_full n3b_full gm_unit id_unit
print vcasl vcas vg2 vbn vgp vpc

* divider units under the steering pairs
let vds_u3 = @m.xlsb.xu3.msky130_fd_pr__nfet_01v8[vds]
let vdsat_u3 = @m.xlsb.xu3.msky130_fd_pr__nfet_01v8[vdsat]
let vds_u2 = @m.xlsb.xu2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_u2 = @m.xlsb.xu2.msky130_fd_pr__nfet_01v8[vdsat]
let vds_u1 = @m.xlsb.xu1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_u1 = @m.xlsb.xu1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_u0 = @m.xlsb.xu0.msky130_fd_pr__nfet_01v8[vds]
let vdsat_u0 = @m.xlsb.xu0.msky130_fd_pr__nfet_01v8[vdsat]
print vds_u3 vdsat_u3 vds_u2 vdsat_u2 vds_u1 vdsat_u1 vds_u0 vdsat_u0

* bias devices that are not diodes
let vds_nc = @m.xbias.xnca.msky130_fd_pr__nfet_01v8[vds]
let vdsat_nc = @m.xbias.xnca.msky130_fd_pr__nfet_01v8[vdsat]
let vds_npc = @m.xbias.xnpc.msky130_fd_pr__nfet_01v8[vds]
let vdsat_npc = @m.xbias.xnpc.msky130_fd_pr__nfet_01v8[vdsat]
let vds_px = @m.xbias.xpx.msky130_fd_pr__pfet_01v8[vds]
let vdsat_px = @m.xbias.xpx.msky130_fd_pr__pfet_01v8[vdsat]
let vds_cx = @m.xbias.xcx.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_cx = @m.xbias.xcx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_pxl = @m.xbias.xpxl.msky130_fd_pr__pfet_01v8[vds]
let vdsat_pxl = @m.xbias.xpxl.msky130_fd_pr__pfet_01v8[vdsat]
let vds_cxl = @m.xbias.xcxl.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_cxl = @m.xbias.xcxl.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_p6 = @m.xbias.xp6.msky130_fd_pr__pfet_01v8[vds]
let vdsat_p6 = @m.xbias.xp6.msky130_fd_pr__pfet_01v8[vdsat]
let vds_p6l = @m.xbias.xp6l.msky130_fd_pr__pfet_01v8[vds]
let vdsat_p6l = @m.xbias.xp6l.msky130_fd_pr__pfet_01v8[vdsat]
let vds_p3 = @m.xbias.xp3.msky130_fd_pr__pfet_01v8[vds]
let vdsat_p3 = @m.xbias.xp3.msky130_fd_pr__pfet_01v8[vdsat]
let vds_pbn = @m.xbias.xpbn.msky130_fd_pr__pfet_01v8[vds]
let vdsat_pbn = @m.xbias.xpbn.msky130_fd_pr__pfet_01v8[vdsat]
let vds_cbn = @m.xbias.xcbn.msky130_fd_pr__pfet_01v8_lvt[vds]
let vdsat_cbn = @m.xbias.xcbn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vds_bnc = @m.xbias.xbnca.msky130_fd_pr__nfet_01v8[vds]
let vdsat_bnc = @m.xbias.xbnca.msky130_fd_pr__nfet_01v8[vdsat]
let vds_bn = @m.xbias.xbna.msky130_fd_pr__nfet_01v8[vds]
let vdsat_bn = @m.xbias.xbna.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m2l = @m.xbias.xm2l.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m2l = @m.xbias.xm2l.msky130_fd_pr__nfet_01v8[vdsat]
print vds_nc vdsat_nc vds_npc vdsat_npc vds_px vdsat_px vds_cx vdsat_cx vds_pxl vdsat_pxl vds_cxl vdsat_cxl
print vds_p6 vdsat_p6 vds_p6l vdsat_p6l vds_p3 vdsat_p3
print vds_pbn vdsat_pbn vds_cbn vdsat_cbn vds_bnc vdsat_bnc vds_bn vdsat_bn vds_m2 vdsat_m2 vds_m2l vdsat_m2l

* LSB code 0, the divider's units on OUTN
alter vbits dc = 0
op
let div_zero = v(xlsb.div)
let icall_zero = v(icall)
let n3a_zero = v(n3a)
let n3b_zero = v(n3b)
print div_zero icall_zero n3a_zero n3b_zero
.endc

.end
