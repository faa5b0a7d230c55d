* handover: output across the CAL edge between two calibration slots

.param i0=32u vref=0.45 gap=0

* supplies and bias, ideal sources of the testbench
vdd vdd 0 {vdd}
vss vss 0 0
vvref vref 0 {vref}
icas vdd vcas {i0}
xm6a vcas vcas vref vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xm6b vcas vcas vref vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
ical3 vdd vg2 {i0/10}
xm3 vg2 vg2 vref vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=2
xm2 x vg2 ical vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=20
ibn vdd vbn {0.95*i0}
xbncasa vbn vcas nbn vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xbncasb vbn vcas nbn vss sky130_fd_pr__nfet_01v8 w=4 l=1.5
xbna nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xbnb nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
iref vgp 0 {i0}
xrefin vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2
xrefout x vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2

* outputs held near mid-scale
voutp outp 0 {vdd-0.45}
voutn outn 0 {vdd-0.45}

* cell k leaves ICAL, cell k+1 takes it, the spare swaps data, code constant
xcellk datak calk 0 vbn vcas hk x ical outp outn vdd vss unitcell_msb
xchk hk vss holdcap
xcellnext datanext calnext 0 vbn vcas hnext x ical outp outn vdd vss unitcell_msb
xchnext hnext vss holdcap
xspare dataspare 0 0 vbn vcas hspare x ical outp outn vdd vss unitcell_msb
xchspare hspare vss holdcap

* cell k carries a 1 and cell k+1 a 0, so the spare swaps from 1 to 0
vdatak datak 0 {vdd}
vdatanext datanext 0 0
vcalk calk 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vcalnext calnext 0 pwl(0 0 {100n+gap} 0 {100.1n+gap} {vdd})
vdataspare dataspare 0 pwl(0 {vdd} {100n+gap/2} {vdd} {100.1n+gap/2} 0)

.ic v(hk)=0.9 v(hnext)=0.9 v(hspare)=0.9 v(x)=0.9
.option reltol=1e-5 abstol=1e-13 method=gear

.control
let ilsb = 2u
tran 0.05n 300n
meas tran before avg i(voutp) from=50n to=95n
meas tran after avg i(voutp) from=250n to=295n
let deviation = abs(i(voutp) - before) / ilsb
meas tran peak max deviation from=95n to=250n
meas tran area integ deviation from=95n to=250n
let peak_lsb = peak
let area_lsb_ns = area * 1e9
let drift_lsb = abs(after - before) / ilsb
echo "peak_lsb = $&peak_lsb"
echo "area_lsb_ns = $&area_lsb_ns"
echo "drift_lsb = $&drift_lsb"
.endc
.end
