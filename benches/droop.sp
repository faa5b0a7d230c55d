* droop: one calibrated cell of dac8 held 20 us while the round runs

.param i0=32u hstart=0.8 hlsbstart=0.8 offset=0
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
* KLU gives the same figures here about 8 % faster
.option klu

* supplies and reference current
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref {i0}

* block under test, outputs held at VDD
xdut vdd vss iref d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ sample b3 b2 b1 b0 lph outp outn dac8
vmp vdd outp 0
vmn vdd outn 0

* Slots of 1 us with edges at 0.2 us and every 1 us after it: the spare, cell
* 0, cells 1 to 14, the spare, then cells 1 to 6. Cell 0's own next slot is
* skipped, so it holds from 1.2 us to past 21.2 us.
vcal15 cal15 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 15200n 0 15200.1n {vdd} 16200n {vdd} 16200.1n 0)
vcal0 cal0 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
vcal1 cal1 0 pwl(0 0 1200n 0 1200.1n {vdd} 2200n {vdd} 2200.1n 0 16200n 0 16200.1n {vdd} 17200n
+ {vdd} 17200.1n 0)
vcal2 cal2 0 pwl(0 0 2200n 0 2200.1n {vdd} 3200n {vdd} 3200.1n 0 17200n 0 17200.1n {vdd} 18200n
+ {vdd} 18200.1n 0)
vcal3 cal3 0 pwl(0 0 3200n 0 3200.1n {vdd} 4200n {vdd} 4200.1n 0 18200n 0 18200.1n {vdd} 19200n
+ {vdd} 19200.1n 0)
vcal4 cal4 0 pwl(0 0 4200n 0 4200.1n {vdd} 5200n {vdd} 5200.1n 0 19200n 0 19200.1n {vdd} 20200n
+ {vdd} 20200.1n 0)
vcal5 cal5 0 pwl(0 0 5200n 0 5200.1n {vdd} 6200n {vdd} 6200.1n 0 20200n 0 20200.1n {vdd} 21200n
+ {vdd} 21200.1n 0)
vcal6 cal6 0 pwl(0 0 6200n 0 6200.1n {vdd} 7200n {vdd} 7200.1n 0 21200n 0 21200.1n {vdd})
vcal7 cal7 0 pwl(0 0 7200n 0 7200.1n {vdd} 8200n {vdd} 8200.1n 0)
vcal8 cal8 0 pwl(0 0 8200n 0 8200.1n {vdd} 9200n {vdd} 9200.1n 0)
vcal9 cal9 0 pwl(0 0 9200n 0 9200.1n {vdd} 10200n {vdd} 10200.1n 0)
vcal10 cal10 0 pwl(0 0 10200n 0 10200.1n {vdd} 11200n {vdd} 11200.1n 0)
vcal11 cal11 0 pwl(0 0 11200n 0 11200.1n {vdd} 12200n {vdd} 12200.1n 0)
vcal12 cal12 0 pwl(0 0 12200n 0 12200.1n {vdd} 13200n {vdd} 13200.1n 0)
vcal13 cal13 0 pwl(0 0 13200n 0 13200.1n {vdd} 14200n {vdd} 14200.1n 0)
vcal14 cal14 0 pwl(0 0 14200n 0 14200.1n {vdd} 15200n {vdd} 15200.1n 0)
vsamplewave samplewave 0 pulse({vdd} 0 195n 0.1n 0.1n 9.9n 1u)
vlph lph 0 pulse(0 {vdd} 200n 0.1n 0.1n 999.9n 2u)

* mid-scale data: even cells to OUTP, odd cells and the bits to OUTN; the
* spare takes the data of the cell on ICAL
vd15 d15 0 pwl(0 {vdd} 1200n {vdd} 1200.1n 0 2200n 0 2200.1n {vdd} 3200n {vdd} 3200.1n 0 4200n 0
+ 4200.1n {vdd} 5200n {vdd} 5200.1n 0 6200n 0 6200.1n {vdd} 7200n {vdd} 7200.1n 0 8200n 0 8200.1n
+ {vdd} 9200n {vdd} 9200.1n 0 10200n 0 10200.1n {vdd} 11200n {vdd} 11200.1n 0 12200n 0 12200.1n
+ {vdd} 13200n {vdd} 13200.1n 0 14200n 0 14200.1n {vdd} 16200n {vdd} 16200.1n 0 17200n 0 17200.1n
+ {vdd} 18200n {vdd} 18200.1n 0 19200n 0 19200.1n {vdd} 20200n {vdd} 20200.1n 0 21200n 0 21200.1n
+ {vdd})
vd14 d14 0 {vdd}
vd13 d13 0 0
vd12 d12 0 {vdd}
vd11 d11 0 0
vd10 d10 0 {vdd}
vd9 d9 0 0
vd8 d8 0 {vdd}
vd7 d7 0 0
vd6 d6 0 {vdd}
vd5 d5 0 0
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 {vdd}
vd1 d1 0 0
vd0 d0 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* SAMPLE held low for the operating points after the hold
vsamplelow samplelow 0 0
bsample sample 0 v = v(samplelow) > 0.5 ? 0 : v(samplewave)

* Holds for the operating points, open (1e15 Ohm) in the transient. The
* transient starts from .ic, without uic.
vsh sh 0 0.8
vsh0 sh0 0 0.8
vsa sa 0 0.8
vsb sb 0 0.8
vsx sx 0 0.8
vsxl sxl 0 0.8
rh0 xdut.h0 sh0 1e15
rh1 xdut.h1 sh 1e15
rh2 xdut.h2 sh 1e15
rh3 xdut.h3 sh 1e15
rh4 xdut.h4 sh 1e15
rh5 xdut.h5 sh 1e15
rh6 xdut.h6 sh 1e15
rh7 xdut.h7 sh 1e15
rh8 xdut.h8 sh 1e15
rh9 xdut.h9 sh 1e15
rh10 xdut.h10 sh 1e15
rh11 xdut.h11 sh 1e15
rh12 xdut.h12 sh 1e15
rh13 xdut.h13 sh 1e15
rh14 xdut.h14 sh 1e15
rh15 xdut.h15 sh 1e15
rha xdut.ha sa 1e15
rhb xdut.hb sb 1e15
rhx xdut.x sx 1e15
rhxl xdut.xl sxl 1e15

* Cell 0's M0 moved by a current into its node 3, so that it calibrates to
* one end of the trim range while X rests at the other cells' H
ioffset 0 xdut.xmsb.xt0.xcell.n3 {offset*i0}

.ic v(xdut.h0)={hstart} v(xdut.h1)={hstart} v(xdut.h2)={hstart} v(xdut.h3)={hstart}
+ v(xdut.h4)={hstart} v(xdut.h5)={hstart} v(xdut.h6)={hstart} v(xdut.h7)={hstart}
+ v(xdut.h8)={hstart} v(xdut.h9)={hstart} v(xdut.h10)={hstart} v(xdut.h11)={hstart}
+ v(xdut.h12)={hstart} v(xdut.h13)={hstart} v(xdut.h14)={hstart} v(xdut.h15)={hstart}
+ v(xdut.ha)={hlsbstart} v(xdut.hb)={hlsbstart} v(xdut.x)={hstart} v(xdut.xl)={hlsbstart}

* starting guesses for the operating points
.nodeset v(xdut.vref)=0.47 v(xdut.vbn)=0.80 v(xdut.vcas)=1.35 v(xdut.vg2)=1.21
+ v(xdut.ical)=0.47 v(xdut.icall)=0.47
+ v(xdut.xlsb.div)=0.47 v(xdut.xmsb.xt0.xcell.n3)=0.45 v(xdut.n3a)=0.45 v(xdut.n3b)=0.45
+ v(xdut.xbias.vgp)=0.65 v(xdut.xbias.vpc)=0.86 v(xdut.xbias.px)=1.48
+ v(xdut.xbias.pbn)=1.48 v(xdut.xbias.nbn)=0.47 v(xdut.xlsb.y3)=0.87

.control
* vectors made here, in the constant plot, outlive every analysis below
let i0 = 32u
let window = 0.034
let nominal = vector(2)
let held = vector(4)
let sunk = vector(4)
set others = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )

* Close the loops of the spare and source B, every other H held. Source A
* is a copy of B, so it starts from B's held voltage.
foreach k $others
  alter rh$k r = 1
end
alter rh0 r = 1
alter rha r = 1
op
let nominal[0] = v(xdut.h15)
let nominal[1] = v(xdut.hb)

* the round twice, cell 0 at the top and then the bottom of the trim range,
* held from 20 ns after its slot edge
foreach end 0 1
  let hold = nominal[0]
  let hlsb = nominal[1]
  let offset = window * (1 - 2 * $end)
  alterparam hstart = $&hold
  alterparam hlsbstart = $&hlsb
  alterparam offset = $&offset
  rusage totiter
  reset
  tran 0.5n 21250n 0 10n
  meas tran hfirst find v(xdut.h0) at=1220n
  meas tran hlast find v(xdut.h0) at=21220n
  let held[2 * $end] = hfirst
  let held[2 * $end + 1] = hlast

* cell 0's current at both held voltages, every other H, X and XL held
  option reltol=1e-6 vntol=1e-9
  let hold = nominal[0]
  let hlsb = nominal[1]
  foreach k 0 $others 15
    alter rh$k r = 1
  end
  alter rha r = 1
  alter rhb r = 1
  alter rhx r = 1
  alter rhxl r = 1
  alter vsh dc = $&hold
  alter vsx dc = $&hold
  alter vsa dc = $&hlsb
  alter vsb dc = $&hlsb
  alter vsxl dc = $&hlsb
  alter vsamplelow dc = 1
  foreach index 0 1
    let value = held[2 * $end + $index]
    alter vsh0 dc = $&value
    op
    let sunk[2 * $end + $index] = i(vmp)
  end
end

let change = 100 * (sunk[1] - sunk[0]) / i0
let h_high = held[0]
let shift = 1000 * (held[1] - held[0])
echo "h_high = $&h_high"
echo "h_change_high_mv = $&shift"
echo "droop_high_pct = $&change"
let droop = abs(change)
let change = 100 * (sunk[3] - sunk[2]) / i0
let h_low = held[2]
let shift = 1000 * (held[3] - held[2])
echo "h_low = $&h_low"
echo "h_change_low_mv = $&shift"
echo "droop_low_pct = $&change"
let droop = max(droop, abs(change))
echo "droop_pct = $&droop"

* count the iterations since the last reset, as before each reset
rusage totiter
.endc
.end
