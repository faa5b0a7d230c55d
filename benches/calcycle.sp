* calcycle: calibration round of dac8 at transistor level, constant mid-scale code

.param i0=32u
.param h0=0.8 h1=0.8 h2=0.8 h3=0.8 h4=0.8 h5=0.8 h6=0.8 h7=0.8
.param h8=0.8 h9=0.8 h10=0.8 h11=0.8 h12=0.8 h13=0.8 h14=0.8 h15=0.8
.param ha=0.8 hb=0.8
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear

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

* Slots of 1 us with edges at 0.2, 1.2, 2.2, 3.2 and 4.2 us: cell 14, the
* spare, cells 0, 1 and 2, then cell 3. SAMPLE falls 5 ns before each edge
* and rises 5 ns after it.
vcal14 cal14 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vcal15 cal15 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0)
vcal0 cal0 0 pwl(0 0 1200n 0 1200.1n {vdd} 2200n {vdd} 2200.1n 0)
vcal1 cal1 0 pwl(0 0 2200n 0 2200.1n {vdd} 3200n {vdd} 3200.1n 0)
vcal2 cal2 0 pwl(0 0 3200n 0 3200.1n {vdd} 4200n {vdd} 4200.1n 0)
vcal3 cal3 0 pwl(0 0 4200n 0 4200.1n {vdd})
vcal4 cal4 0 0
vcal5 cal5 0 0
vcal6 cal6 0 0
vcal7 cal7 0 0
vcal8 cal8 0 0
vcal9 cal9 0 0
vcal10 cal10 0 0
vcal11 cal11 0 0
vcal12 cal12 0 0
vcal13 cal13 0 0
vsamplewave samplewave 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 205n 0 205.1n {vdd}
+ 1195n {vdd} 1195.1n 0 1205n 0 1205.1n {vdd} 2195n {vdd} 2195.1n 0 2205n 0 2205.1n {vdd}
+ 3195n {vdd} 3195.1n 0 3205n 0 3205.1n {vdd} 4195n {vdd} 4195.1n 0 4205n 0 4205.1n {vdd})
vlphwave lphwave 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0 2200n 0 2200.1n {vdd}
+ 3200n {vdd} 3200.1n 0 4200n 0 4200.1n {vdd})

* mid-scale data: even cells to OUTP, odd cells and the bits to OUTN; the
* spare takes the data of the cell on ICAL
vd15wave d15wave 0 pwl(0 {vdd} 2200n {vdd} 2200.1n 0 3200n 0 3200.1n {vdd} 4200n {vdd} 4200.1n 0)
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

* Read-out states for the operating points after the round: SAMPLE held
* low, LPH inverted, and one data line (15, 0, 1, 2) or all bits (16) inverted.
vsamplelow samplelow 0 0
vlphflip lphflip 0 0
vflip flip 0 -1
bsample sample 0 v = v(samplelow) > 0.5 ? 0 : v(samplewave)
blph lph 0 v = v(lphflip) > 0.5 ? v(vdd) - v(lphwave) : v(lphwave)
bd15 d15 0 v = abs(v(flip)-15) < 0.5 ? v(vdd) - v(d15wave) : v(d15wave)
bd0 d0 0 v = abs(v(flip)-0) < 0.5 ? 0 : v(vdd)
bd1 d1 0 v = abs(v(flip)-1) < 0.5 ? v(vdd) : 0
bd2 d2 0 v = abs(v(flip)-2) < 0.5 ? 0 : v(vdd)
bb3 b3 0 v = abs(v(flip)-16) < 0.5 ? v(vdd) : 0
bb2 b2 0 v = abs(v(flip)-16) < 0.5 ? v(vdd) : 0
bb1 b1 0 v = abs(v(flip)-16) < 0.5 ? v(vdd) : 0
bb0 b0 0 v = abs(v(flip)-16) < 0.5 ? v(vdd) : 0

* Holds for the operating points, open (1e15 Ohm) in the transient. The
* transient starts from .ic, without uic.
vs0 s0 0 0.8
vs1 s1 0 0.8
vs2 s2 0 0.8
vs3 s3 0 0.8
vs4 s4 0 0.8
vs5 s5 0 0.8
vs6 s6 0 0.8
vs7 s7 0 0.8
vs8 s8 0 0.8
vs9 s9 0 0.8
vs10 s10 0 0.8
vs11 s11 0 0.8
vs12 s12 0 0.8
vs13 s13 0 0.8
vs14 s14 0 0.8
vs15 s15 0 0.8
vsa sa 0 0.8
vsb sb 0 0.8
vsx sx 0 0.8
vsxl sxl 0 0.8
vsical sical 0 0.45
vsicall sicall 0 0.45
rh0 xdut.h0 s0 1e15
rh1 xdut.h1 s1 1e15
rh2 xdut.h2 s2 1e15
rh3 xdut.h3 s3 1e15
rh4 xdut.h4 s4 1e15
rh5 xdut.h5 s5 1e15
rh6 xdut.h6 s6 1e15
rh7 xdut.h7 s7 1e15
rh8 xdut.h8 s8 1e15
rh9 xdut.h9 s9 1e15
rh10 xdut.h10 s10 1e15
rh11 xdut.h11 s11 1e15
rh12 xdut.h12 s12 1e15
rh13 xdut.h13 s13 1e15
rh14 xdut.h14 s14 1e15
rh15 xdut.h15 s15 1e15
rha xdut.ha sa 1e15
rhb xdut.hb sb 1e15
rhx xdut.x sx 1e15
rhxl xdut.xl sxl 1e15
rhical xdut.ical sical 1e15
rhicall xdut.icall sicall 1e15

* current into node 3 of cell 14 that puts its H at either end of the trim
* range, for two operating points only
ikick 0 xdut.xmsb.xt14.xcell.n3 0

* Cells 0, 1 and 2 have M0 at the strong end of the trim range, 3.4 % of I0
* (four sigma of M0 and its VBN copy) drawn from node 3, so their loops are
* the slowest and cell 1 travels the whole range.
ioffset0 xdut.xmsb.xt0.xcell.n3 0 {0.034*i0}
ioffset1 xdut.xmsb.xt1.xcell.n3 0 {0.034*i0}
ioffset2 xdut.xmsb.xt2.xcell.n3 0 {0.034*i0}

.ic v(xdut.h0)={h0} v(xdut.h1)={h1} v(xdut.h2)={h2} v(xdut.h3)={h3}
+ v(xdut.h4)={h4} v(xdut.h5)={h5} v(xdut.h6)={h6} v(xdut.h7)={h7}
+ v(xdut.h8)={h8} v(xdut.h9)={h9} v(xdut.h10)={h10} v(xdut.h11)={h11}
+ v(xdut.h12)={h12} v(xdut.h13)={h13} v(xdut.h14)={h14} v(xdut.h15)={h15}
+ v(xdut.ha)={ha} v(xdut.hb)={hb} v(xdut.x)={h14} v(xdut.xl)={hb}

* starting guesses for the operating points
.nodeset v(xdut.vref)=0.47 v(xdut.vbn)=0.80 v(xdut.vcas)=1.35 v(xdut.vg2)=1.21
+ v(xdut.ical)=0.47 v(xdut.icall)=0.47
+ v(xdut.xlsb.div)=0.47 v(xdut.xmsb.xt0.xcell.n3)=0.45 v(xdut.n3a)=0.45 v(xdut.n3b)=0.45
+ v(xdut.xbias.vgp)=0.65 v(xdut.xbias.vpc)=0.86 v(xdut.xbias.px)=1.48
+ v(xdut.xbias.pbn)=1.48 v(xdut.xbias.nbn)=0.47 v(xdut.xlsb.y3)=0.87

.control
* vectors made here, in the constant plot, outlive every analysis below
let i0 = 32u
let ilsb = i0 / 16
let window = 0.034
let nominal = vector(5)
compose edges values 200n 1200n 2200n 3200n 4200n
let edge_figures = vector(3) * 0
let hend = vector(8)
let hafter = vector(8)
let refcurrent = vector(8)
let iop = vector(8)
set msb = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set others = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 15 )
set sources = ( h15 h0 h1 h2 ha hb ha hb )
compose slotend values 1200n 2200n 3200n 4200n 1200n 2200n 3200n 4200n
compose lines values 15 0 1 2

* close the loops of cell 14 and source B, every other H held
foreach k $others
  alter rh$k r = 1
end
alter rha r = 1
op
let nominal[0] = v(xdut.h14)
let nominal[1] = v(xdut.hb)
let hnom = nominal[0]
let hbnom = nominal[1]

* source A on its reference leg, B held
foreach k $others
  alter vs$k dc = $&hnom
end
alter rhb r = 1
alter vsb dc = $&hbnom
alter rha r = 1e15
alter vlphflip dc = 1
op
let nominal[2] = v(xdut.ha)
let hanom = nominal[2]

* cell 14 again with node 3 fed from either end of the trim range
alter vlphflip dc = 0
alter rha r = 1
alter vsa dc = $&hanom
alter rhb r = 1e15
let kick = window * i0
alter ikick dc = $&kick
op
let nominal[3] = v(xdut.h14)
let kick = -window * i0
alter ikick dc = $&kick
op
let nominal[4] = v(xdut.h14)

* Start every H from its calibrated value, cell 0 from an empty Ch, cell 1
* from the weak end of the range and cell 2 from its own held voltage at the
* strong end.
let hnom = nominal[0]
let hbnom = nominal[1]
let hanom = nominal[2]
let htop = nominal[3]
let hbottom = nominal[4]
foreach k $msb
  alterparam h$k = $&hnom
end
alterparam h0 = 0
alterparam h1 = $&htop
alterparam h2 = $&hbottom
alterparam ha = $&hanom
alterparam hb = $&hbnom
echo "calcycle H nominal $&hnom, weak end $&htop, strong end $&hbottom, A $&hanom, B $&hbnom"
rusage totiter
reset
tran 0.5n 4450n 0 10n

* Each edge: level before and after, worst error of either output. At the
* edges where a calibrated cell hands ICAL to another (0.2, 3.2 and 4.2 us)
* the level must not move either.
let index = 0
while index < 5
  let edge = edges[index]
  let from = edge - 60n
  let upto = edge - 10n
  let settled = edge + 200n
  let last = edge + 250n
  let late = edge + 200n
  let early = edge - 10n
  foreach output vmp vmn
    meas tran before avg i($output) from=$&from to=$&upto
    meas tran after avg i($output) from=$&settled to=$&last
    let level = before + (after - before) * (time ge edge)
    let deviation = abs(i($output) - level) / ilsb
    meas tran edgepeak max deviation from=$&early to=$&late
    meas tran edgearea integ deviation from=$&early to=$&late
    let edge_figures[0] = max(edge_figures[0], edgearea * 1e9)
    let edge_figures[1] = max(edge_figures[1], edgepeak)
    if index = 0 or index > 2.5
      let edge_figures[2] = max(edge_figures[2], abs(after - before) / ilsb)
    end
  end
  let index = index + 1
end

* held voltages: at the end of each slot and 150 ns after its edge
foreach slot 1 2 3 4 5 6 7 8
  let edge = slotend[$slot - 1]
  let at = edge - 6n
  meas tran value find v(xdut.$sources[$slot]) at=$&at
  let hend[$slot - 1] = value
  let at = edge + 150n
  meas tran value find v(xdut.$sources[$slot]) at=$&at
  let hafter[$slot - 1] = value
end

* operating points from here: outputs held, SAMPLE low, X and XL held
option reltol=1e-6 vntol=1e-9
let hnom = nominal[0]
let hbnom = nominal[1]
let hanom = nominal[2]
foreach k $msb
  alter rh$k r = 1
  alter vs$k dc = $&hnom
end
alter rha r = 1
alter rhb r = 1
alter vsa dc = $&hanom
alter vsb dc = $&hbnom
alter rhx r = 1
alter rhxl r = 1
alter vsx dc = $&hnom
alter vsxl dc = $&hbnom
alter vsamplelow dc = 1

* reference currents: X and ICAL held at one voltage, so M2 carries nothing
alter rhical r = 1
alter rhicall r = 1
foreach index 0 1 2 3
  let held = hend[$index]
  alter vsx dc = $&held
  alter vsical dc = $&held
  let held = hend[$index + 4]
  alter vsxl dc = $&held
  alter vsicall dc = $&held
  op
  let refcurrent[$index] = v(xdut.x) - v(sx)
  let refcurrent[$index + 4] = v(xdut.xl) - v(sxl)
end
alter rhical r = 1e15
alter rhicall r = 1e15
let hnom = nominal[0]
alter vsx dc = $&hnom

* operating currents: each cell's data inverted in turn at its held voltage
let held = hafter[0]
alter vs15 dc = $&held
let held = hafter[1]
alter vs0 dc = $&held
let held = hafter[2]
alter vs1 dc = $&held
let held = hafter[3]
alter vs2 dc = $&held
alter vflip dc = -1
op
let iop[0] = i(vmp)
foreach index 1 2 3 4
  let line = lines[$index - 1]
  alter vflip dc = $&line
  op
  let iop[$index] = i(vmp)
end
let base = iop[0]
let iop[0] = abs(iop[1] - base)
foreach index 1 2 3
  let iop[$index] = abs(iop[$index + 1] - base)
end

* LSB sources: all bits to OUTP moves 15 of their 16 units
foreach index 4 5 6 7
  if $index = 5 or $index = 7
    alter vlphflip dc = 1
    let held = hafter[$index]
    alter vsb dc = $&held
  else
    alter vlphflip dc = 0
    let held = hafter[$index]
    alter vsa dc = $&held
  end
  alter vflip dc = -1
  op
  let iop[$index] = i(vmp)
  alter vflip dc = 16
  op
  let iop[$index] = (i(vmp) - iop[$index]) * 16 / 15
end

* errors against the reference each source took, in % of I0
let error = 100 * (iop - refcurrent) / i0
let residual = vecmax(abs(error))
let label = 0
foreach name spare cell0 cell1 cell2 lsbA1 lsbB1 lsbA2 lsbB2
  let value = error[label]
  echo "error_{$name}_pct = $&value"
  let value = iop[label] * 1e6
  echo "current_{$name}_ua = $&value"
  let label = label + 1
end
let area = edge_figures[0]
let peak = edge_figures[1]
let levelstep = edge_figures[2]
echo "residual_pct = $&residual"
echo "edge_area_lsb_ns = $&area"
echo "edge_peak_lsb = $&peak"
echo "edge_step_lsb = $&levelstep"

* count the iterations since the last reset, as before each reset
rusage totiter
.endc
.end
