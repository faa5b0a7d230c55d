* closedloop: node 3 and H of one unit cell, calibrating against operating

.param i0=32u vref=0.45

* testbench bias and output loads
.include bias.inc

* cell with its hold capacitor, D high so that S1 takes over in operation
xdut d cal sample vbn vcas h x ical outp outn vdd vss unitcell_msb
xch h vss holdcap
vd d 0 {vdd}
vcal cal 0 {vdd}
vsample sample 0 {vdd}

* hold source for H, left open while the loop sets H through S4
rhold h hold 1e15
vhold hold 0 0

.nodeset v(h)=0.85 v(x)=0.85
.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.option klu

.control
let found = vector(4)
let leak = vector(2)

* close the loop, S4 gives H its DC path
op
let found[0] = v(xdut.n3)
let found[1] = v(h)
let found[2] = i(vrefsense)
let leak[0] = abs(i(vcal)) + abs(i(vd)) + abs(i(vsample))

* open S3 and S4, hold H at the calibrated value and steer the cell to OUTP
let hcal = found[1]
alter vhold dc = $&hcal
alter rhold = 1
alter vcal dc = 0
op
let found[3] = v(xdut.n3)
let iop = i(voutp)
let leak[1] = abs(i(vcal)) + abs(i(vd)) + abs(i(vsample))

* refuse a solution in which the logic inputs carry current
* When Newton fails, ngspice falls back to a pseudo-transient that can stop with the
* floating nodes still charging, which shows as current in the gate-only inputs.
let worst_leak = vecmax(leak)
if worst_leak > 1e-11
  echo "closedloop: no DC solution, logic inputs carry $&worst_leak A"
  quit 1
end

let v3cal_v = found[0]
let v3op_v = found[3]
let h_v = found[1]
let dv3_mv = 1000 * (found[0] - found[3])
let error_pct = 100 * (-iop / found[2] - 1)
echo "v3cal_v = $&v3cal_v"
echo "v3op_v = $&v3op_v"
echo "h_v = $&h_v"
echo "dv3_mv = $&dv3_mv"
echo "error_pct = $&error_pct"

* count the run's cost
rusage totiter
.endc
.end
