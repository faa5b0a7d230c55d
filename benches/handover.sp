* handover: output across the CAL edge between two calibration slots

.param i0=32u vref=0.45 gap=0

* testbench bias and output loads
.include bias.inc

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
* KLU solves the extracted cell with its wire resistance about three times faster
.option klu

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

* count the run's cost
rusage totiter
.endc
.end
