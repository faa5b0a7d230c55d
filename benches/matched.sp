* matched: calibrated currents, node 3 and INL of dac8, one sample

.param i0=32u
.csparam unit_current={i0}
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref {i0}

* block under test
xdut vdd vss iref d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ sample b3 b2 b1 b0 lph outp outn dac8

* Bench state. Closed loops: cell k at step k, source B beside cells 0 to 14
* and source A beside the spare. Slot edges: step 100. Full-scale level: step
* 150. Operating points: step 200, one point a second of a quasi-static
* transient, so that each point starts from the one before.
vstep step 0 0
bpoint point 0 v = v(step) > 199.5 ? min(floor(time), 55) : -1

* slot edges: SAMPLE falls, CAL falls and LPH rises 5 ns later, SAMPLE rises 5 ns
* after that; then the same for source A with LPH falling
vcaledge caledge 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vsampleedge sampleedge 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd})
vlphedge lphedge 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)

* calibration lines, SAMPLE and LPH
bcal0 cal0 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-0) < 0.5)
bcal1 cal1 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-1) < 0.5)
bcal2 cal2 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-2) < 0.5)
bcal3 cal3 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-3) < 0.5)
bcal4 cal4 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-4) < 0.5)
bcal5 cal5 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-5) < 0.5)
bcal6 cal6 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-6) < 0.5)
bcal7 cal7 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-7) < 0.5)
bcal8 cal8 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-8) < 0.5)
bcal9 cal9 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-9) < 0.5)
bcal10 cal10 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-10) < 0.5)
bcal11 cal11 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-11) < 0.5)
bcal12 cal12 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-12) < 0.5)
bcal13 cal13 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-13) < 0.5)
bcal14 cal14 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-14) < 0.5)
bcal15 cal15 0 v = abs(v(step)-100) < 0.5 ? v(caledge) : v(vdd)*(abs(v(step)-15) < 0.5)
bsample sample 0 v = abs(v(step)-100) < 0.5 ? v(sampleedge) : v(vdd)*(v(step) < 15.5)
blph lph 0 v = abs(v(step)-100) < 0.5 ? v(lphedge) : v(step) < 99 ? v(vdd)*(v(step) > 14.5) :
+ v(vdd)*(v(point) > 21.5 && v(point) < 32.5)

* Operating points, each one input away from the point it is read against.
* From all off at point 0 the cells come on at 1 to 16 and the A bits at 17
* to 20. OUTP is held at the full-scale level at 21 and 22, where B takes
* over, and its bits go off at 24 to 27. At 28 every held voltage moves to
* the mean, the B bits come on at 29 to 32, A takes over at 33, its bits go
* off at 34 to 37 and the cells at 38 to 53, from cell 15 down to cell 0. At
* 54 every held voltage is back. The full-scale level has every input on.
bd0 d0 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 0.5 &&
+ v(point) < 52.5))
bd1 d1 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 1.5 &&
+ v(point) < 51.5))
bd2 d2 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 2.5 &&
+ v(point) < 50.5))
bd3 d3 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 3.5 &&
+ v(point) < 49.5))
bd4 d4 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 4.5 &&
+ v(point) < 48.5))
bd5 d5 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 5.5 &&
+ v(point) < 47.5))
bd6 d6 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 6.5 &&
+ v(point) < 46.5))
bd7 d7 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 7.5 &&
+ v(point) < 45.5))
bd8 d8 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 8.5 &&
+ v(point) < 44.5))
bd9 d9 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 9.5 &&
+ v(point) < 43.5))
bd10 d10 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 10.5 &&
+ v(point) < 42.5))
bd11 d11 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 11.5 &&
+ v(point) < 41.5))
bd12 d12 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 12.5 &&
+ v(point) < 40.5))
bd13 d13 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 13.5 &&
+ v(point) < 39.5))
bd14 d14 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 14.5 &&
+ v(point) < 38.5))
bd15 d15 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && v(point) > 15.5 &&
+ v(point) < 37.5))
bb0 b0 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && ((v(point) > 16.5 &&
+ v(point) < 26.5) || (v(point) > 28.5 && v(point) < 36.5))))
bb1 b1 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && ((v(point) > 17.5 &&
+ v(point) < 25.5) || (v(point) > 29.5 && v(point) < 35.5))))
bb2 b2 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && ((v(point) > 18.5 &&
+ v(point) < 24.5) || (v(point) > 30.5 && v(point) < 34.5))))
bb3 b3 0 v = v(vdd)*(abs(v(step)-150) < 0.5 || (v(step) > 199.5 && ((v(point) > 19.5 &&
+ v(point) < 23.5) || (v(point) > 31.5 && v(point) < 33.5))))

* Outputs held at VDD through 1 mOhm, because the loads take a share of each
* current step equal to the force resistance over the load's 1 kOhm. OUTP is
* held at the full-scale level at points 21 and 22, and OUTN at 55. The force
* resistors open for the operating point that finds that level.
vlow low 0 {vdd}
bforcep forcep 0 v = v(step) > 199.5 && abs(v(point)-21.5) < 1 ? v(low) : v(vdd)
bforcen forcen 0 v = v(step) > 199.5 && abs(v(point)-55) < 0.5 ? v(low) : v(vdd)
routp forcep senseop 1m
routn forcen senseon 1m
vmp senseop outp 0
vmn senseon outn 0

* held voltages through 1 Ohm, released while the source calibrates or takes
* its slot edge, and moved to the mean in the operating points as above
vhold0 hold0 0 0.8
vhold1 hold1 0 0.8
vhold2 hold2 0 0.8
vhold3 hold3 0 0.8
vhold4 hold4 0 0.8
vhold5 hold5 0 0.8
vhold6 hold6 0 0.8
vhold7 hold7 0 0.8
vhold8 hold8 0 0.8
vhold9 hold9 0 0.8
vhold10 hold10 0 0.8
vhold11 hold11 0 0.8
vhold12 hold12 0 0.8
vhold13 hold13 0 0.8
vhold14 hold14 0 0.8
vhold15 hold15 0 0.8
vholda holda 0 0.8
vholdb holdb 0 0.8
vholdmean holdmean 0 0.8
bh0 xdut.h0 0 i = abs(v(step)-0) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h0) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold0))
bh1 xdut.h1 0 i = abs(v(step)-1) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h1) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold1))
bh2 xdut.h2 0 i = abs(v(step)-2) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h2) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold2))
bh3 xdut.h3 0 i = abs(v(step)-3) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h3) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold3))
bh4 xdut.h4 0 i = abs(v(step)-4) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h4) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold4))
bh5 xdut.h5 0 i = abs(v(step)-5) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h5) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold5))
bh6 xdut.h6 0 i = abs(v(step)-6) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h6) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold6))
bh7 xdut.h7 0 i = abs(v(step)-7) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h7) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold7))
bh8 xdut.h8 0 i = abs(v(step)-8) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h8) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold8))
bh9 xdut.h9 0 i = abs(v(step)-9) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h9) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold9))
bh10 xdut.h10 0 i = abs(v(step)-10) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h10) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold10))
bh11 xdut.h11 0 i = abs(v(step)-11) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h11) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold11))
bh12 xdut.h12 0 i = abs(v(step)-12) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h12) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold12))
bh13 xdut.h13 0 i = abs(v(step)-13) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h13) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold13))
bh14 xdut.h14 0 i = abs(v(step)-14) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h14) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold14))
bh15 xdut.h15 0 i = abs(v(step)-15) < 0.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.h15) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(hold15))
bha xdut.ha 0 i = abs(v(step)-15) < 0.5 || (abs(v(step)-100) < 0.5 && time > 12n) ? 0 :
+ v(xdut.ha) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(holda))
bhb xdut.hb 0 i = v(step) < 14.5 || abs(v(step)-100) < 0.5 ? 0 :
+ v(xdut.hb) - (v(point) > 27.5 && v(point) < 53.5 ? v(holdmean) : v(holdb))

* X, XL, ICAL and ICALL held for the slot edges and the operating points,
* XL at the held voltage of the LSB source that takes its edge
vholdx holdx 0 0.8
vholdical holdical 0 0.8
vholdicall holdicall 0 0.8
bhx xdut.x 0 i = v(step) > 99.5 ? v(xdut.x)-v(holdx) : 0
bhxl xdut.xl 0 i = v(step) > 99.5 ? v(xdut.xl)-(time < 12n ? v(holdb) : v(holda)) : 0
bhical xdut.ical 0 i = v(step) > 99.5 ? v(xdut.ical)-v(holdical) : 0
bhicall xdut.icall 0 i = v(step) > 99.5 ? v(xdut.icall)-v(holdicall) : 0

* starting guesses for the operating points
.nodeset v(xdut.vref)=0.47 v(xdut.vbn)=0.80 v(xdut.vcas)=1.35 v(xdut.vg2)=1.21
+ v(xdut.x)=0.83 v(xdut.ical)=0.47 v(xdut.xl)=0.83 v(xdut.icall)=0.47
+ v(xdut.xlsb.div)=0.47 v(xdut.xmsb.xt0.xcell.n3)=0.45 v(xdut.n3a)=0.45 v(xdut.n3b)=0.45
+ v(xdut.xbias.vgp)=0.65 v(xdut.xbias.vpc)=0.86 v(xdut.xbias.px)=1.48
+ v(xdut.xbias.pbn)=1.48 v(xdut.xbias.nbn)=0.47 v(xdut.xlsb.y3)=0.87

.control
set msb = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
echo "matched i0 $&unit_current"
let hcal = vector(18)
let icalcal = vector(16)
let icallcal = 0

* closed loops, one operating point each: cell k with B beside it, the spare
* with A
foreach k $msb
  alter vstep dc = $k
  op
  let hcal[$k] = v(xdut.h$k)
  let node = v(xdut.xmsb.xt{$k}.xcell.n3)
  echo "matched v3 msb$k cal $&node"
  let icalcal[$k] = v(xdut.ical)
  if $k = 0
    let hcal[17] = v(xdut.hb)
    let icallcal = v(xdut.icall)
    let node = v(xdut.n3b)
    echo "matched v3 lsbB cal $&node"
  end
  if $k = 15
    let hcal[16] = v(xdut.ha)
    let node = v(xdut.n3a)
    echo "matched v3 lsbA cal $&node"
  end
end
echo "matched count closedloops"
rusage totiter

* hold X at the cells' mean, ICAL and ICALL where calibration left them
let xhold = mean(hcal[0,15])
let icalhold = mean(icalcal)
alter vholdx dc = $&xhold
alter vholdical dc = $&icalhold
alter vholdicall dc = $&icallcal
foreach k $msb
  let held = hcal[$k]
  alter vhold$k dc = $&held
end
let held = hcal[16]
alter vholda dc = $&held
let held = hcal[17]
alter vholdb dc = $&held

* Slot edges: each held voltage keeps its own injection. With reltol 5e-3
* every injection stays within 13 uV of a converged run (reltol 1e-5 and
* 0.02 ns steps), under 0.0006 % of I0, and the MSB cells' differences
* within 9 uV at tt.
alter vstep dc = 100
option reltol=5e-3
tran 1n 40n 0 5n
option reltol=1e-5
foreach k $msb
  meas tran before find v(xdut.h$k) at=0
  meas tran after find v(xdut.h$k) at=22n
  let held = hcal[$k] + after - before
  alter vhold$k dc = $&held
end
meas tran before find v(xdut.hb) at=0
meas tran after find v(xdut.hb) at=22n
let held = hcal[17] + after - before
alter vholdb dc = $&held
meas tran before find v(xdut.ha) at=24n
meas tran after find v(xdut.ha) at=40n
let held = hcal[16] + after - before
alter vholda dc = $&held
echo "matched count slotedge"
rusage totiter

* calibration off holds every M1 gate at the mean held voltage
let sum = 0
foreach k $msb
  let sum = sum + @vhold{$k}[dc]
end
let mean = sum / 16
alter vholdmean dc = $&mean

* full-scale output level with every input on and the outputs free
alter vstep dc = 150
alter routp r = 1e12
alter routn r = 1e12
op
let level = v(outp)
alter vlow dc = $&level
alter routp r = 1m
alter routn r = 1m

* Operating points, one a second with steps of a second, so that each point
* is a warm start from the one before; capacitor currents stay under 1e-12 A.
* The slot-edge sources are flattened so that they set no breakpoints.
alter @vcaledge[pwl] = [ 0 0 1000 0 ]
alter @vsampleedge[pwl] = [ 0 0 1000 0 ]
alter @vlphedge[pwl] = [ 0 0 1000 0 ]
alter vstep dc = 200
option trtol=1e6 itl4=100
tran 1 56 0 1

* take the last time point of every operating point
let moment = time
let last = vector(56)
let index = 0
while index < length(moment)
  let slot = floor(moment[index])
  if slot > 55
    let slot = 55
  end
  let last[slot] = index
  let index = index + 1
end
let sunk = vector(56)
let allsunk = i(vmp)
let slot = 0
while slot < 56
  let sunk[slot] = allsunk[last[slot]]
  let slot = slot + 1
end

* cell k comes on at k+1 and goes off again at the mean at 53-k
foreach k $msb
  let current = sunk[$k + 1] - sunk[$k]
  echo "matched msb cal $k $&current"
  let current = sunk[52 - $k] - sunk[53 - $k]
  echo "matched msb uncal $k $&current"
end

* A bits come on at 17+b and go off at the mean at 37-b, B bits go off at
* 27-b and come on at the mean at 29+b
foreach b 0 1 2 3
  let current = sunk[17 + $b] - sunk[16 + $b]
  echo "matched bit cal A $b $&current"
  let current = sunk[26 - $b] - sunk[27 - $b]
  echo "matched bit cal B $b $&current"
  let current = sunk[36 - $b] - sunk[37 - $b]
  echo "matched bit uncal A $b $&current"
  let current = sunk[29 + $b] - sunk[28 + $b]
  echo "matched bit uncal B $b $&current"
end

* node 3 in operation: to OUTN at VDD and at full scale, to OUTP at VDD and at
* full scale
foreach k $msb
  let node = v(xdut.xmsb.xt{$k}.xcell.n3)
  foreach point 0 55 16 21
    let value = node[last[$point]]
    echo "matched v3 msb$k op $&value"
  end
end
let node = v(xdut.n3a)
foreach point 0 55 20 21
  let value = node[last[$point]]
  echo "matched v3 lsbA op $&value"
end
let node = v(xdut.n3b)
foreach point 22 23 27
  let value = node[last[$point]]
  echo "matched v3 lsbB op $&value"
end
echo "matched count operating"
rusage totiter
echo "matched count total"
rusage totiter
.endc
.end
