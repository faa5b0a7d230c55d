* cellcal: calibration slots of unitcell_msb with its hold capacitor

.param i0=32u vref=0.45
.param mismatch=0 hstart=0.85 xstart=0.85 hnextstart=0.85

* testbench bias and output loads
.include bias.inc

* cell under calibration, its hold capacitor and an M0 offset
xdut d cal sample vbn vcas h x ical outp outn vdd vss unitcell_msb
xch h vss holdcap
imismatch xdut.n3 vss {mismatch*i0}

* slot: the cell takes ICAL over at the start, SAMPLE up 5 ns later, settle,
* SAMPLE down 5 ns before CAL, which falls on the edge where the next cell's rises
vd d 0 {vdd}
vcal cal 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
vsample sample 0 pwl(0 0 5n 0 5.1n {vdd} 995n {vdd} 995.1n 0)

* next cell takes ICAL over on the same edge, so X never floats
xnext 0 calnext samplenext vbn vcas hnext x ical outn outn vdd vss unitcell_msb
xchnext hnext vss holdcap
vcalnext calnext 0 pwl(0 0 1000n 0 1000.1n {vdd})
vsamplenext samplenext 0 pwl(0 0 1005n 0 1005.1n {vdd})

* held voltages from the last round, X where the last cell left it
.ic v(h)={hstart} v(x)={xstart} v(hnext)={hnextstart}
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
* KLU solves the extracted cell with its wire resistance about three times faster
.option klu

.control
let i0 = 32u
let window = 0.034
let ends = vector(3) - 1
let hold = vector(3) + 0.85
let error = vector(3)
let shift = vector(3)

* two rounds from a rough start find each end's held voltage
let round = 0
while round < 2
  let index = 0
  while index < 3
    let offset = -ends[index] * window
    let start = hold[index]
    alterparam mismatch = $&offset
    alterparam hstart = $&start
    alterparam xstart = $&start
    rusage totiter
    reset
    tran 0.5n 1100n
    meas tran hheld find v(h) at=1060n
    let hold[index] = hheld
    let index = index + 1
  end
  let round = round + 1
end

* last round, kicked from the far end of the window
let index = 0
while index < 3
  let offset = -ends[index] * window
  let start = hold[index]
  let far = hold[2 - index]
  let nominal = hold[1]
  if index = 1
    let far = hold[0]
  end
  alterparam mismatch = $&offset
  alterparam hstart = $&start
  alterparam xstart = $&far
  alterparam hnextstart = $&nominal
  rusage totiter
  reset
  tran 0.5n 1200n
  meas tran hheld find v(h) at=1100n
  meas tran iref avg i(vrefsense) from=950n to=990n
  meas tran iop avg i(voutp) from=1100n to=1200n
  meas tran v3cal avg v(xdut.n3) from=950n to=990n
  meas tran v3op avg v(xdut.n3) from=1100n to=1200n
  let shift[index] = 1000 * abs(v3op - v3cal)
  let hold[index] = hheld
  let error[index] = 100 * (-iop / iref - 1)
  let index = index + 1
end

let residual = vecmax(abs(error))
let dv3 = vecmax(shift)
let h_low = hold[0]
let h_nom = hold[1]
let h_high = hold[2]
let error_low = error[0]
let error_nom = error[1]
let error_high = error[2]
echo "h_low = $&h_low"
echo "h_nom = $&h_nom"
echo "h_high = $&h_high"
echo "error_low_pct = $&error_low"
echo "error_nom_pct = $&error_nom"
echo "error_high_pct = $&error_high"
echo "residual_pct = $&residual"
echo "dv3_mv = $&dv3"

* count the iterations since the last reset, as before each reset
rusage totiter
.endc
.end
