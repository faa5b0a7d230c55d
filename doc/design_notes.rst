Design notes
============

These notes cover steps 1 to 4 and 6 of dac8: the calibrated MSB unit
cell, its hold capacitor, the hand analysis that sizes them and the
cell-level benches, then the block schematic with its bias, LSB split and
loads and the matched bench that judges it, the calibration round at
transistor level with the calcycle and droop benches, the MSB array, and
last the repair of the matched bench's cost. Step 5, the guard rings, is
not built yet. Every figure names the
run that made it. The hand analysis figures
come from ``tclsh hand/hand.tcl`` and stand in ``hand/report.txt``. The
bench figures come from ``make test`` (its ``signoff run
signoff/dac8.toml``, on the extracted cells) and from ``signoff sim
signoff/dac8.toml BENCH --schematic``.

The unit cell
-------------

The cell sinks I0 = 32 uA. M0 carries 0.95 I0 from the shared bias line VBN,
and M1, whose gate is the held node H, carries the rest and the trim. The
hold capacitor Ch is a separate cell between H and VSS.

.. list-table::
   :header-rows: 1

   * - device
     - size (W/L in um)
     - role
   * - M0
     - 2 x 4/2
     - fixed source, 0.95 I0, gate on VBN
   * - M1
     - 0.42/2
     - calibration transistor, gate on H
   * - S1, S2, S3
     - 2/0.15 each
     - data switches to nodes 4 and 5, calibration switch to ICAL
   * - M4, M5
     - 2 x 4/1.5 each
     - cascodes to OUTP and OUTN, gates on VCAS
   * - S4
     - nfet 0.84/0.15, pfet 2/0.15
     - transmission gate from X to H
   * - drivers
     - nfets 0.42/0.15, pfets 0.84/0.15
     - inverter of D, NOR gates for S1 and S2, NAND and inverter for S4
   * - Ch
     - 15 x 15 cap_mim_m3_1
     - 459 fF at tt, 518 fF at ss, 403 fF at ff

S1 closes for D high and S2 for D low while CAL is low. CAL drives S3
directly and opens S1 and S2 through the NOR gates. S4 is closed only while
CAL and SAMPLE are both high. The transmission gate passes the whole range
of H at every corner, where a single nfet at ss 125 C would not.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - wiring capacitance
   * - ``unitcell_msb``
     - 18.98 x 9.03 um
     - 171.4 um2
     - 34.0 fF
   * - ``holdcap``
     - 15 x 15 um plate
     - 259.6 um2
     - 28.7 fF

The areas and wiring capacitances are signoff's figures from ``make test``.
The cell uses li1, metal1 and metal2 only, so metal3 and metal4 are left to
the MIM capacitors. ``leaf/unitcell_msb.mag`` is written by
``leaf/unitcell_msb_draw.tcl``, which holds every coordinate of the drawing.

Slot timing
-----------

The cells calibrate one after another with no gap between slots. A slot is
1 us long. SAMPLE falls 5 ns before the slot edge, CAL[k] falls and
CAL[k+1] rises on that edge, and SAMPLE rises 5 ns after it. ICAL therefore
always has a sink, and X is left alone for about 10 ns a slot, which moves
it by at most 0.18 V and keeps it well under VDD. An open S4 leaks up to
146 nA at ff 125 C with X at VDD, against a few pA with X near H, so X must
never be left without a sink for longer.

Hand analysis
-------------

.. list-table::
   :header-rows: 1

   * - quantity
     - figure
   * - M0 mismatch, two fingers drawn apart
     - sigma 0.60 % of I0; the VBN copy adds one shared draw of the same size
   * - VBN mirror error, copy with its drain held by a cascode
     - -0.68 to -1.02 % of I0, of which 0.4 to 0.6 % is the cell's VSS wiring
   * - gm1 at 5 % of I0
     - 11.1 uS tt, 8.3 uS ss, 14.2 uS ff -40 C
   * - VREF from the low-threshold diode
     - 0.474 V tt, 0.439 V ss, 0.498 V ff -40 C
   * - trim window at ss 125 C
     - 1.54 to 9.44 % of I0 (H 0.692 to 1.015 V), needed 3.19 to 8.70 %
   * - trim window at ff -40 C
     - 1.30 to 60.54 % of I0, needed 1.59 to 9.72 %
   * - S1 to S3 on-resistance
     - 615 Ohm tt, 1184 Ohm ss, 355 Ohm ff -40 C
   * - S4 on-resistance times gm1, worst over the cells' H
     - 0.124 at ss, 0.045 at ff -40 C, against 0.25
   * - node_voltage, expected worst of 40 samples
     - 9.14 mV against 10 mV (4.32 mV systematic)
   * - droop over 20 us at ff 125 C, X near H
     - 0.0137 % of I0 at Ch, 0.137 % at Ch/10
   * - kT/C, worst corner
     - 0.0053 % of I0
   * - S4 charge injection
     - 0.03 to 0.06 % of I0 net, 0.10 % for the worst single side
   * - settling from the slot-edge kick
     - at most 617 ns, inside the 1 us slot
   * - reference into X, output resistance over the cells' H
     - 26 MOhm at ss, adding 0.0023 % of I0 to the spread
   * - X and XL reference legs, difference
     - sigma 0.47 %, so 4 sigma at a major carry is 0.29 LSB with the dumped unit
   * - divider step 7 to 8, units 4/4
     - 4 sigma 0.17 LSB
   * - node_voltage of the LSB sources, expected worst of 40 samples
     - 3.66 mV
   * - loads, res_high_po 2 x 5 um
     - 1012 Ohm tt, 1203 Ohm ss, 850 Ohm ff -40 C; 0.61 V full-scale swing at ss
   * - headroom at full scale, ss
     - M4 0.32 V over saturation, the divider units 0.20 V

The trim window is bounded below by M2's saturation (VREF plus Vdsat of M2
plus 0.1 V under the lowest H) and above by S4's on-resistance and the
reference's room under VDD. With the block's own VREF, the margins are
+1.66 % of I0 at the low end and +0.73 % at the high end at ss, where the
reference's room (1.015 V) sets the top, and +0.29 % at the low end at
ff -40 C, where the diode's VREF is highest. At ff 125 C, which the window is
not judged at, the low end was 0.50 % short for a cell four sigma strong
with VREF at 0.45 V. The diode's VREF falls to 0.40 V there, which leaves
+0.67 %. The
node_voltage budget has little margin left, and what is left is set by the
cell's cascodes and the node-4 offset rather than by M2 and M3.

The hold node leaks through the junctions of S4's diffusion on H: the
nfet's to VSS pulls H down and the pfet's to its well pulls it up. The net
leak is the difference of the two, so its sign follows the drawn areas, and
the hand analysis takes them from the drawn cell. At ff 125 C it gives
0.0043 % of I0 in 20 us with X near H, and 0.043 % at Ch/10, under the 0.1 %
of the droop row, so the holdcap_tenth fault is not expected to be caught.
A cell held with X at VSS for the whole 20 us would droop 0.114 %, over the
row. In the round X always rests at another cell's H, so that case can only
follow a fault of the sequence, and it stays listed in ``signoff/pending``.
The spread at Ch/10 is 0.064 %, under the cal_spread row.

Two hand figures are compared with ngspice at tt in ``tests/hand.test``:
S3's on-resistance (664 Ohm from the square law against 615 Ohm) and M0's
current (30.96 uA against 30.34 uA), each within 25 %. The held voltage of a
nominal cell also agrees with the bench: 0.826 V in the hand analysis at
5 % of I0 against 0.819 V in ``cellcal`` on the schematic at tt.

Benches
-------

``cellcal`` calibrates one cell with its hold capacitor in three slots, with
M0 moved by -3.4 %, 0 and +3.4 % of I0 (four sigma of the cell and the VBN
copy together) through a current source on node 3. The bias comes from ideal
sources through kit transistors in the testbench: a copy of M0 with a
cascode for VBN, M6 for VCAS, M3 and M2 for ICAL, and a pfet mirror for the
reference into X. A second cell takes ICAL over on the slot edge. The first
two slots find each case's held voltage, and the third starts with X at the
far end of the window, so the kick is the largest the round can give. The
error is taken against the reference current measured while the cell
calibrates.

``handover`` runs three cells at a constant code across one slot edge: cell
k leaves ICAL, cell k+1 takes it, and the spare swaps its data. It reports
the output error integrated across the edge and its peak, in LSB of 2 uA.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``cellcal`` residual, extracted
     - 0.0085 %
     - 0.0056 %
     - 0.0026 %
   * - ``cellcal`` residual, schematic
     - 0.0106 %
     - 0.0203 %
     - 0.0075 %
   * - H at the low end of the window, extracted
     - 0.718 V
     - 0.724 V
     - 0.721 V
   * - H at the high end of the window, extracted
     - 0.917 V
     - 0.978 V
     - 0.877 V
   * - V(3) calibration against operation, extracted
     - 0.77 mV
     - 0.66 mV
     - 1.62 mV
   * - ``handover`` area, extracted
     - 10.1 LSB ns
     - 11.8 LSB ns
     - 8.9 LSB ns
   * - ``handover`` peak, extracted
     - 20.0 LSB
     - 18.4 LSB
     - 21.2 LSB

The extracted figures are those of the cell after the node 3 rework below,
from ``signoff sim signoff/dac8.toml cellcal handover --corner tt|ss|ff``
with wire resistance.

The same ``handover`` deck with a 20 ns gap between the CAL edges gives
169.1 LSB ns at tt on the schematic (``signoff sim signoff/dac8.toml
handover --schematic --corner tt --at gap=20n``), against 9.8 LSB ns with
no gap. Growing the cascodes from 4/0.5 to 2 x 4/1.5 for node_voltage raised
the area with no gap from 1.7 to 9.8 LSB ns on the schematic at tt, because
the larger node 4 and 5 capacitance is switched at the edge. The settling
bench of step 6 judges what that costs a full-scale step.

Node 3 wiring
~~~~~~~~~~~~~

Node 3 carries I0 through S3 to ICAL in calibration and through S1 or S2 to
a cascode in operation, so any difference between the two paths' wiring
moves V(3) between the modes and does not calibrate out (later review G1).
In the cell as first drawn, the node 4 and node 5 columns of the cascodes
were li tapped by one contact at their foot, about 45 Ohm (1.4 mV at I0),
and S3 sat 5 um further along the node 3 line than S1 and S2 (about 4 Ohm).
The rework straps both cascode columns in metal1 over a full contact
column and takes nodes 4 and 5 from the middle of the strap, moves the
OUTP and OUTN straps to metal2, runs node 3 along the bottom of the cell
with a wider run from S1 to S3, and taps ICAL through a three-cut via.
Measured from the strap and the ICAL pin to M0's drain, the two paths now
differ by about 0.1 mV. Probe labels N4 and N5 sit on the straps.

``closedloop`` closes one cell's loop at an operating point, then holds H
at the found value and puts the cell in operation with D high. It prints
V(3) in calibration minus operation (``dv3_mv``, signed), H and the cell's
operating current against its reference. The shift is the figure with wire
resistance less the figure with capacitance only.

.. list-table::
   :header-rows: 1

   * - shift, wire resistance against capacitance only
     - tt
     - ss
     - ff
   * - V(3), first-drawn cell
     - +1.95 mV
     - +1.81 mV
     - +2.00 mV
   * - V(3), reworked cell
     - +0.69 mV
     - +0.64 mV
     - +0.71 mV
   * - H, first-drawn cell
     - +13.1 mV
     - +16.2 mV
     - +11.7 mV
   * - H, reworked cell
     - +13.1 mV
     - +16.2 mV
     - +11.7 mV

The figures come from ``signoff sim CONFIG closedloop --corner tt|ss|ff`` on
the extracted cell, with the project's configuration for wire resistance and
a scratch copy with ``parasitics = "c"`` for capacitance only. The
first-drawn cell's figures were run with the same deck on a clone at the
commit before the rework. With capacitance only, dv3_mv is -1.13, -0.10
and -2.05 mV, the same as on the schematic.

What is left of the V(3) shift is the cascodes' own source contacts and
diffusion, about 0.76 mV, and what moves H is M0's own source contacts
(0.38 mV at its source, times gm0 over gm1). The testbench's M6 and VBN copy
are schematic devices, so the bench shows both. In the block they cancel
only if M6 is drawn like M4 and M5 and the VBN copy like M0, which the
calbias layout must do. A metal1 strap on M1's source lowered H's shift by
0.4 mV but moved the whole trim window down, lowering H at the low end of
the window by 0.13 mV, so it was left out.

The rework holds or improves every ``cellcal`` and ``handover`` figure but
two. The residual fell to 0.0085, 0.0056 and 0.0026 % from 0.0095, 0.0184
and 0.0150 %, and dv3_mv at tt and ss to 0.77 and 0.66 mV from 0.97 and
1.82 mV. At ff dv3_mv rose from 0.33 to 1.62 mV, because the first-drawn
wiring's +2.0 mV had cancelled the testbench bias's own -2.05 mV there. The
handover area at ss rose from 11.782 to 11.787 LSB ns, from the straps'
capacitance. Both are listed in ``signoff/pending``.

The block schematic
-------------------

``leaf/dac8.spice`` is written by hand. It holds the 16 unit cells with their
hold capacitors, the bias ``calbias``, the LSB split ``lsbsplit`` with four
steering pairs ``swpair``, and the loads ``loads``, each in its own file in
``leaf/``. The sizes are those of ``design/params.tcl``.

The bias takes IREF into a diode of two M0-sized fingers. A copy of it sinks
I0 from the input of a pfet mirror of units of I0/20 (pfet 6/3), and every
other bias current is a leg of that mirror. The legs into X, XL and the VBN
copy have a low-threshold pfet cascode (4/1 a unit) on VPC, which a
low-threshold pfet diode (4/1.5) at I0/2 makes. The legs into the M6, M6L
and M3 diodes have none, because those diodes sit 1.14 to 1.30 V up at
ss 125 C and leave a cascode no room; their mirror units keep 0.15 V or more
over saturation there (``hand/report.txt``).

.. list-table::
   :header-rows: 1

   * - leg
     - units
     - current
     - makes
   * - X
     - 20
     - I0
     - the reference of the MSB cells, through M2 (20 units 8/8) to ICAL
   * - XL
     - 20
     - I0
     - the reference of the LSB sources, through M2L to ICALL
   * - M6
     - 20
     - I0
     - VCAS, M6 equal to M4 and M5 (2 x 4/1.5), source at VREF
   * - M6L
     - 5
     - I0/4
     - VCASL, four divider units, source at VREF
   * - M3
     - 2
     - I0/10
     - VG2, M3 two units 8/8, source at VREF
   * - VBN
     - 19
     - 0.95 I0
     - VBN, a copy of M0 whose drain a cascode on VCAS holds near node 3

The input leg is not cascoded, so all legs sit a few percent off IREF
together. That is a gain error of the whole DAC and does not touch INL or
DNL. VREF is a low-threshold nfet diode (8/2, 24 in parallel) that takes the
M3, M6 and M6L currents. Its value falls at ss 125 C and rises at ff -40 C,
which are the directions that the M0 headroom and the trim window's low end
can each stand.

Units netlisted together carry ``m`` and ``mult`` equal to their count. The
kit draws one mismatch sample per instance and scales it by the instance's
``mult``, so a leg written with ``m`` alone would carry the mismatch of a
single unit. In the first tt Monte Carlo run, made that way, 15 of the 40
samples missed the inl row and 8 the node_voltage row, with held voltages as
low as 0.26 V.

Each LSB source is a copy of M0, M1, Ch, S3 and S4 with an operating switch
equal to S1 to the divider node. The divider is 16 units of 4/4 on VCASL. It
has its own gate line because units at a sixteenth of M6's W/L on VCAS put
the divider node 6 to 15 mV above ICALL over the corners, which the kit's
model bins and the narrow-width effect set. Units of 2/6 under a single
steering pair for every bit sat in their knee at ss 125 C, so bit 3 lost up
to 10 % of its current and node 3 of the LSB sources moved by up to 13.5 mV
in the first ss run. The units are now 4/4, and every bit has one steering
pair per unit, so every divider drain sits at the same voltage.

LPH runs through four inverters of 1 um length. CALA is the OR of LPH and the
delayed LPH, and CALB its NAND. A calibrates while CALA is high and feeds the
divider while CALB is high, B the reverse, so for the length of the delay
both sources sit on ICALL and on the divider node, and the divider never
loses its current. The loads are res_high_po 2 x 5 um, about 1 kOhm a side.

The matched bench
-----------------

``benches/matched.sp`` runs on the block as one mismatch sample. Every held
voltage is held through a 1 Ohm bench conductance that is released while its
own source calibrates or takes its slot edge.

#. Each cell is calibrated at its own operating point, with its CAL line and
   SAMPLE high and the other held voltages held. Source B calibrates beside
   cells 0 to 14, and source A beside the spare with LPH high.
#. One transient runs a slot edge for every source at once. X is held at
   the cells' mean held voltage, ICAL and ICALL where calibration left them,
   and XL at the held voltage of the LSB source that takes the edge. SAMPLE
   falls, CAL falls and LPH rises 5 ns later, and SAMPLE rises 5 ns after
   that, then the same for source A with LPH falling. Each held voltage
   keeps the change that its own edge gave it.
#. With every held voltage at its calibrated value plus that change, and the
   outputs held at VDD through 1 mOhm, 56 operating points step the inputs
   one at a time, so that every current is read between two points that
   differ in one input. From all off, the cells come on in thermometer
   order and the A bits after them, OUTP is held at the full-scale level,
   and source B takes over and its bits go off. Then every
   held voltage moves to the mean calibrated voltage in one point, the B
   bits come back on, source A takes over and its bits go off, and the cells
   go off from cell 15 down to cell 0. The steps of the OUTP current are the
   calibrated currents of the sources on the way up and the uncalibrated
   ones on the way down. Node 3 in operation is read with each cell on OUTN
   and on OUTP, each at VDD and at the full-scale output level.

The operating points are the time points of one quasi-static transient with
steps of 1 s, one point a second, so that each starts from the solution of
the one before. With steps that long the capacitor currents stay under
1e-12 A, and every held node keeps its DC path through its bench
conductance, so each point is an operating point. Solved again as cold
operating points, every point that a figure uses gave the same OUTP current
within 1e-12 A and the same V(3) within 0.06 uV (the step's review, tt and
ff). The full-scale level comes from one operating point before the
transient, with every input on and the output force resistors opened, as
in the old bench. A draft that took it inside the transient, with OUTP let
free at one point, cost up to 1500 iterations at that point in one ff
sample of CI (3965 in the run), where the Newton iteration failed again
and again and the step was cut.

``scripts/matched_post.py`` reads the records of the run, takes the spread
as the sample standard deviation of the 16 calibrated MSB currents, and runs
the behavioural loop over all 256 codes in each of the 32 states of a round
(the cell under calibration replaced by the spare, either LSB source
feeding) with an endpoint fit. dV3 is the worst difference over every
operating record of all 18 sources.

The figures below are for cells calibrated with the data still and the
outputs held at VDD. They are the worst of 40 mismatch samples at each
corner on the block schematic with the array and its dummy tiles, from
``signoff run signoff/dac8.toml`` in the clean-clone ``.ci/run`` of commit
93fedc6. The dummies' devices change every sample's mismatch draw, so these
samples are not those of step 4. With the data changing while a cell
calibrates, the MSB array fails cal_spread, because the metal3 ICAL track of
every tile runs beside OUTP and couples each code change into the
calibrating cell's X and H. No bench of the project moves OUTP while a cell
samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - smallest margin
   * - cal_spread
     - 0.25 %
     - 0.0147 %
     - 0.0385 %
     - 0.0130 %
     - 0.212 % at ss
   * - inl
     - 0.5 LSB
     - 0.165 LSB
     - 0.141 LSB
     - 0.194 LSB
     - 0.306 LSB at ff
   * - dnl
     - 0.5 LSB
     - 0.173 LSB
     - 0.152 LSB
     - 0.202 LSB
     - 0.298 LSB at ff
   * - node_voltage
     - 10 mV
     - 6.35 mV
     - 8.42 mV
     - 7.03 mV
     - 1.58 mV at ss
   * - inl_uncal, range
     - none
     - 0.28 to 0.72 LSB
     - 0.22 to 0.58 LSB
     - 0.34 to 0.87 LSB
     -

Calibration brings the MSB cells, whose M0 alone spreads by 0.60 % of I0
(``hand/report.txt``), to under 0.04 %, so the INL and DNL left over come
from the LSB segment: the difference of the X and XL reference legs is a
step of 15 times that difference at every major carry. Before the mirror
units grew from 4/2 to 6/3, the worst samples reached 0.31 LSB of DNL at ff,
and before the diode legs lost their cascodes node_voltage reached 9.69 mV
at ss, where the M6 leg's cascode sat in triode. The worst node_voltage
records now fall on cells steered either way, at VDD and at the full-scale
level alike, so mismatch sets the figure more than the output level does.
The plan adds each source's wire-resistance shift to these figures, 0.64
to 0.71 mV on the reworked unit cell against a testbench bias (closedloop
bench), which leaves about 0.9 mV at ss before the bias layout and the
array's VSS straps add theirs.

Newton iterations of the matched bench
--------------------------------------

signoff runs ngspice in its HSPICE compatibility mode (``ngbehavior=hsa``).
In that mode ngspice solves every point of a DC sweep with a full
operating-point search from the junction initial guess, as it does for
every ``op``, rather than from the point before. Without the mode the same
sweep with nothing changing takes 12 iterations a point against 29 with it.
From the deck's 18 nodesets a cold solve of the block takes 29 to 32
iterations at tt, and most of them go to the nodes that float: the source of
the cascode that is off (node 4 or 5 of every cell, near 1.04 V, held only by
subthreshold currents) and the inner nodes of the NOR stacks. With a nodeset
on every node of a solved state the same state takes 8 iterations, 18 with
nodes 4 and 5 left free, 15 with the stack nodes free and 9 with the gate
outputs free. The old bench made 17 cold solves for the closed loops, one
for the full-scale level and 59 for the sweep.

The bench now solves the closed loops as before, 16 of them, and takes the
operating points from the quasi-static transient above, where a point
starts from the one before. A point still costs about 21 iterations at tt
and 28 to 33 at ff, because a cell that switches must find its floating nodes
again and the kit's devices extrapolate their voltages linearly from the two
points before, so the point after a switch starts past its state. The
slot-edge transient runs with reltol 5e-3 and a 5 ns largest step. Against
a converged run (reltol 1e-5 and 0.02 ns steps) every injection stays within
13 uV, under 0.0006 % of I0, and those of the MSB cells differ from their
common part by at most 9 uV at tt and 12 uV at ff (the step's review).

.. list-table:: Iterations of one run with no mismatch, ``signoff sim signoff/dac8.toml matched --schematic --samples 0``
   :header-rows: 1

   * - analysis
     - old tt
     - old ss
     - old ff
     - new tt
     - new ss
     - new ff
   * - closed loops
     - 541
     - 527
     - 714
     - 509
     - 496
     - 672
   * - slot-edge transient
     - 698
     - 655
     - 730
     - 493
     - 472
     - 519
   * - full-scale level
     - 88
     - 44
     - 100
     - in the operating points
     - 
     - 
   * - operating points
     - 1814
     - 1855
     - 2428
     - 1292
     - 1135
     - 1687
   * - total
     - 3141
     - 3081
     - 3972
     - 2294
     - 2103
     - 2878

The old counts come from the deck of commit 6ec6b71 with ``rusage totiter``
added after each analysis, on the block schematic of that commit. The new
ones are from the final deck on the block schematic with the array. With
mismatch the new bench took 2244 to 2532 iterations at tt, 2088 to 2144 at
ss and 2866 to 3120 at ff over samples 1 to 5. At ff (-40 C) the floating
nodes sit deeper in subthreshold and an operating point costs about 30
iterations.

The plan's bound of 1000 iterations a run is not reached, and
``signoff/pending`` lists it with the worst run of CI. The closed loops and
the slot-edge transient alone take about 1000, and these attempts found no
way to bring the run down further:

.. list-table::
   :header-rows: 1

   * - attempt
     - result at tt
   * - a nodeset on every node, from one solved closed loop
     - 8 iterations for that loop, 433 for the next one, which fell back to
       gmin stepping because the nodesets of the cell under calibration were
       those of a cell in operation
   * - nodesets only on the nodes that every closed loop shares
     - 20 to 31 iterations a loop, no gain
   * - the closed loops as a quasi-static transient with 1 s steps
     - 19925 iterations for 17 loops, because the Newton iteration fails at
       every change of loop and the step is cut eightfold again and again
   * - the operating points as a transient with steps of 10 us, 1 us, 100 ns
       or 1 ns
     - 1200 to 1928 iterations for the 59 points, no better than steps of 1 s
   * - the slot-edge transient with trtol 20 or 50
     - 485 to 508 iterations, but source B's injection moved by 3.5 uV, so
       it was not kept
   * - the uncalibrated currents read by moving one held voltage to the
       mean while its cell is on, in place of taking the cells off again
     - 939 iterations for the operating points against 1209 for the same
       points read one input apart, but a current
       read across two input changes picks up the other cells' response to
       a shared VSS drop (the step's review, Z3), so it was not kept
   * - ``.option gmin=1e-10``
     - 2289 iterations at ff against 2779 on a draft of the deck, but the
       INL moved by 0.003 LSB,
       because the larger conductance across every junction changes the
       leakage that sets the floating nodes, so it was not kept
   * - ``.option klu``
     - 2654, 2201 and 13866 iterations at tt, ss and ff against 1941, 1933
       and 2611 on the first version of the new deck, so the matched bench
       keeps the default solver

The new bench was held to the old one on tt, ss and ff with samples 0 to 5
(``tests/cases/matched_compare.txt``, written by
``tests/matched_compare.py`` from the two sets of runs and read by
``tests/test_matched_compare.py``), both on the block schematic with the
array, the old deck with the array's probe names. The largest differences
were 3.0e-5 % of I0 in spread_pct, 5.0e-5 LSB in inl_lsb, 5.3e-5 LSB in
dnl_lsb, 5.7e-5 LSB in inl_uncal_lsb and 0.001 mV in dv3_mv, against
tolerances of 0.001 %, 0.005, 0.005 and 0.01 LSB and 0.05 mV.

KLU on the benches
~~~~~~~~~~~~~~~~~~

Every bench was run with the default solver and with ``.option klu``, each
pair started together on the same machine, with ``signoff sim`` and the
CPU time of the ngspice process. The machine ran 8 to 16 jobs on its 8
cores at the time, so only the ratio within a pair is fair. The CPU time
includes the 3 to 5 s of model loading of each run. KLU is kept
where every printed figure is unchanged and the run is faster.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - iterations, default / KLU
     - CPU s, default / KLU
     - ms an iteration, default / KLU
     - figures
     - KLU
   * - cellcal, extracted with wire resistance
     - tt, ss, ff
     - 53057 / 53056, 52865 / 52867, 53514 / 53514
     - 212 / 116, 216 / 100, 256 / 131
     - 4.0 / 2.2, 4.1 / 1.9, 4.8 / 2.5
     - unchanged
     - kept
   * - closedloop, extracted with wire resistance
     - tt, ss, ff
     - 65 / 65, 88 / 88, 82 / 82
     - 0.8 / 0.6, 0.8 / 0.8, 1.7 / 1.0
     - 12.7 / 9.4, 9.5 / 9.6, 21.1 / 12.2
     - unchanged
     - kept
   * - handover, extracted with wire resistance
     - tt, ss, ff
     - 12698 / 12698, 12580 / 12580, 13109 / 13106
     - 104 / 44, 114 / 61, 127 / 53
     - 8.2 / 3.5, 9.1 / 4.8, 9.7 / 4.1
     - unchanged
     - kept
   * - droop, block schematic with the array
     - ff 125 C
     - 66491 / 66695
     - 532 / 490
     - 8.0 / 7.4
     - unchanged
     - added
   * - calcycle, block schematic before the array
     - ss
     - 8107 / 338145
     - 58 / 1344
     - 7.1 / 4.0
     - edge_area_lsb_ns moved by 0.30 LSB ns
     - not used
   * - calcycle, both schematics
     - tt, ff
     - 9651 / none, 10347 / none
     - 61 / none, 54 / none
     - 6.3 / none, 5.2 / none
     - KLU stopped at signoff's 30 minutes, and a tt run with 120 minutes
       was stopped after 40
     - not used
   * - matched, first version of the new deck
     - tt, ss, ff, no mismatch
     - 1941 / 2654, 1933 / 2201, 2611 / 13866
     - 62 / 52, 62 / 43, 75 / 137
     - 31.9 / 19.7, 31.9 / 19.7, 28.8 / 9.9
     - spread_pct moved by 0.00011 % at ss
     - not used
   * - matched, first version of the new deck
     - tt, samples 1 and 2
     - 2031 / 11897, 2080 / 11451
     - 63 / 127, 51 / 114
     - 31.0 / 10.7, 24.7 / 9.9
     - unchanged within 0.00001 %
     - not used

KLU costs less per iteration everywhere, but on the block's operating points
it falls back to gmin or source stepping where the default solver does not,
so calcycle and the matched bench keep the default solver. ngspice resets
its iteration count at every ``reset``, so the benches that reset print the
count before each one, and a run's iterations are the sum of what it prints.

The calibration round
---------------------

Two benches run the round itself on the block schematic, slot by slot, at a
constant mid-scale code (the even cells and the spare's copy of them on
OUTP, the odd cells and the bits on OUTN). Both hold the outputs at VDD, use
1 us slots with the gapless edge of the plan, and toggle LPH every slot, so
both LSB sources calibrate. Held voltages start from ``.ic`` without uic.
Currents are read afterwards at operating points with every held voltage
held at the value that the transient left, SAMPLE low and X held, so a
reading sees the cell as the round left it and nothing else.

``benches/calcycle.sp`` starts with cell 14 on ICAL, then runs the spare's
slot, cells 0, 1 and 2, and the first edge of cell 3, five slot edges in
all. Cells 0, 1 and 2 have M0 at the strong end of the trim range, 3.4 % of
I0 (four sigma of M0 and its VBN copy) drawn from node 3 by a bench current,
so M1 carries least and their loops are the slowest. Cell 0 starts from an
empty Ch (H at 0 V), cell 1 from the held voltage of the weak end, so its H
must cross the whole range, and cell 2 from its own held voltage. The held
voltages come from closed-loop operating points before the transient. Each
source's error is its operating current 150 ns after its slot edge against
the reference current at the voltage that its H had at the end of the slot.
The reference is read with X and ICAL held at that voltage, where M2 has no
drain voltage and carries nothing, so all of the reference goes into the
bench. An LSB source's operating current is 16/15 of the OUTP step when all
four bits switch, because one of its 16 units is dumped. The edge figures
take the worse output at each edge, against a level that steps at the edge
from the current before it to the current after it, so a cell that came
back from calibration with a new current is not counted as a glitch. That
step is judged on its own at the three edges where a calibrated cell hands
ICAL to another (0.2, 3.2 and 4.2 us), where the level must not move.

.. list-table:: calcycle on the schematic, ``signoff run signoff/dac8.toml`` in ``.ci/run``
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - spare, nominal M0, % of I0
     - +0.0204
     - +0.0331
     - +0.0074
   * - cell 2, strong end, from its held voltage
     - +0.0215
     - +0.0314
     - +0.0182
   * - cell 1, strong end, from the weak end
     - +0.0246
     - +0.0381
     - +0.0192
   * - cell 0, strong end, from an empty Ch
     - -0.136
     - -0.181
     - -0.051
   * - LSB sources, four slots
     - -0.013 to -0.005
     - -0.019 to -0.001
     - -0.025 to -0.021
   * - ``residual_pct``
     - 0.136
     - 0.181
     - 0.051
   * - ``edge_area_lsb_ns``
     - 13.7
     - 15.5
     - 14.0
   * - ``edge_peak_lsb``
     - 27.4
     - 26.7
     - 28.7
   * - ``edge_step_lsb``
     - 0.0045
     - 0.0075
     - 0.0048

The MSB errors of a settled cell are common to every cell. They come from
node 3, which moves by a few millivolts between calibration and operation,
and from S4's injection as SAMPLE falls, about -0.2 mV on H. Cell 1 crosses
the whole trim range in its slot and ends within 0.007 % of I0 of cell 2,
which has the same M0 and started settled, at ss too, so a 1 us slot settles
from the largest kick of a running round. Cell 0 does not settle from an
empty Ch. With H at 0 V its M1 is off, and the loop can only charge H with
the difference between the reference and M0, which is M1's own target
current, 1.6 % of I0 at the strong end. That takes most of the slot to bring
H up to 0.7 V, so the cell ends its first slot short by 0.14 % at tt,
0.18 % at ss and 0.05 % at ff. This happens only after power-up. It is listed in
``signoff/pending``, because calcycle does not run the cell's second slot.
Source B, which calibrates beside cell 0, ends 0.004 to 0.018 % of I0 lower
than in its other slot, because the slewing cell disturbs the shared bias.
The peak on every edge is the glitch of F4 in ``doc/design_review.rst``:
node 3 loses its path for a moment when CAL falls. The largest areas fall on
OUTN at the edge where the spare's data changes.

A test compares calcycle with the matched bench at the spare, at tt with no
mismatch (``make crosscheck``). The first comparison, at a cell with nominal
M0, missed by 0.098 % of I0, and the matched bench was wrong: it forced the
outputs through 1 Ohm, so the 1 kOhm loads took 0.1 % of every current step.
With 1 mOhm the two benches read 31.2716 uA and 31.2712 uA, 0.0013 % apart.
The plan asks for 0.02 %, but a matched bench without its slot-edge
injection still came within 0.0072 %, so the test holds 0.004 %. It also
fails when the level moves by more than 0.05 LSB at a calibrated edge.

calcycle also found that the dumped divider unit, whose drain went straight
to VDD, carried 3.9 % more than the other units. Their drains sit under a
steering pair, about 0.8 V lower. The LSB segment was short by 0.245 % of
I0, and the worst inl and dnl over 40 samples were 0.227 and 0.244 LSB at ff.
The dumped unit now has a steering pair of its own, and the worst inl and
dnl over 40 samples are 0.160, 0.137 and 0.187 LSB and 0.173, 0.154 and
0.201 LSB at tt, ss and ff.

``benches/droop.sp`` runs at ff 125 C. The spare's slot leads in, cell 0
calibrates in a real slot, cells 1 to 14 and the spare follow, cell 0's own
next slot is skipped, and cells 1 to 5 follow, so cell 0 holds from 20 ns
after its slot edge for 20 us. With no mismatch every cell's H is the same,
X rests at cell 0's own H, and only the junctions leak. On a real die X rests
at other cells' H, so the bench moves cell 0's M0 by +3.4 % and then by
-3.4 % of I0 with a current into its node 3, and cell 0 calibrates to one end
of the trim range while X rests at the nominal H. ``droop_pct`` is the larger
change of cell 0's current over the hold.

The first run found that the schematic's S4 had no diffusion, so H had no
junction leakage: the bench read +0.0007 % of I0, and the hand analysis, with
a generic diffusion, +0.0137 %. S4 in ``leaf/unitcell_msb.spice``,
``leaf/lsbsplit.spice`` and ``hand/char.sp`` now carries the drawn cell's
areas (two fingers each), and the nfet's junction on H sets the sign.

.. list-table:: droop at ff 125 C, % of I0 in 20 us
   :header-rows: 1

   * - held cell
     - bench, Ch
     - hand, Ch
     - ratio
     - bench, Ch/10
     - hand, Ch/10
   * - top of the trim range
     - -0.0035
     - -0.0043
     - 0.82
     - -0.0304
     - -0.0429
   * - bottom of the trim range
     - -0.0015
     - -0.0020
     - 0.73
     - -0.0121
     - -0.0196

The bench figures at Ch come from ``signoff run signoff/dac8.toml``, and
those at Ch/10 from the holdcap_tenth fault, which cuts Ch to 7.5 x 3 um in a
copy and runs the droop row on it. ``make crosscheck`` holds the bench to the
hand figures within a factor of 2 and in sign at both ends. A transient at
reltol 1e-6 against the bench's 1e-5 changed the droop by under 0.001 % of
I0. At Ch/10 the droop stays three times under the row, so the fault is not
caught, and it is listed in ``signoff/pending`` with both figures. The bias
decoupling capacitors are a cell of their own, ``decap``, so the fault cuts
only the hold capacitors.

The MSB array
-------------

The 16 MSB cells sit in a 4 x 4 array of tiles inside one ring of dummy
tiles, 6 x 6 tiles in all, built by ``suwik::array`` from the recipe in
``design/dac8.tcl``.

A tile is a hand-drawn leaf, ``tile_msb``, that holds one ``unitcell_msb``,
its hold capacitor ``holdcap`` and the wiring that joins them to the shared
nets. The tile is a leaf rather than a capacitor placed by the array command
for three reasons. The wiring between a cell, its capacitor and the shared
tracks is layout work that is best drawn and checked once, by hand. The array
command stays generic, because tiles join by abutment. The unit cell stays
the one that ``cellcal`` and ``handover`` judge, and Ch is still drawn by
``suwik::holdcap`` from ``design/params.tcl``, so the holdcap_tenth fault
still reaches every tile. The recipe therefore names ``-cell tile_msb``
where the plan's example names ``unitcell_msb``. ``leaf/tile_msb_draw.tcl``
draws both tiles around the built ``holdcap``, so it runs from the project's
root after ``make``, and ``leaf/drawing.tcl`` holds the helpers that it
shares with ``leaf/unitcell_msb_draw.tcl``.

.. list-table::
   :header-rows: 1

   * - layer
     - in the tile
   * - metal1
     - the cell's VSS and VDD rails, carried to the tile's right edge
   * - metal2
     - the cell's own wiring, and jogs under the cell from the OUTP and OUTN
       pins to their tracks
   * - metal3
     - tracks from the bottom to the top edge at the left, 1 um for ICAL and
       0.3 um for OUTP and OUTN, a 2 um VSS column that runs through Ch's
       bottom plate, and Ch's bottom plate
   * - metal4
     - rails across the cell, from the bottom X, VBN, SAMPLE and VCAS, and
       Ch's top plate joined to H

Every shared net crosses the tile from edge to edge, so a row of tiles joins
its rails and a column joins its tracks by abutment. The VSS column and the
bottom plates of Ch form one metal3 sheet up each column of the array. H
rises from M1's gate through a via stack straight into Ch's top plate, about
1.6 um of wire. Ch keeps 1.34 um from every metal3 that is not its bottom
plate (capm.11), which sets its corner above H's via and to the right of the
tracks. Its bottom plate keeps 0.4 um from the next tile's first track
(met3.3d).

The rails are ordered to keep SAMPLE away from X and from every H. A
falling SAMPLE edge that reaches X passes into the held node of the cell
under calibration while its S4 opens, and that charge is not returned when
SAMPLE rises again. SAMPLE therefore has VBN between it and X, runs under
H's wire in the cell, and keeps 5 um from the capacitor of the tile below,
whose top plate is H. The extracted array has 3.6 fF from X to SAMPLE in
all, and 0.03 fF from SAMPLE to each H (signoff's extraction). The step's
review extracted 62 fF from X to SAMPLE in the first draft, where the two
rails ran side by side, which moved a calibrated cell by up to 1 % of I0.

ICAL carries I0 in calibration only, so its track's resistance moves node 3
in calibration and not in operation. That track is therefore 1 um wide
(about 1.3 Ohm a tile pitch) and meets the cell's ICAL pin through two vias.

The dummy tile ``tile_msb_dummy`` holds the leaf ``unitcell_msb_dummy`` and
a hold capacitor, with the shared rails and tracks of the active tile passing
through. The leaf keeps, in place and drawn exactly as in the unit cell, the
devices that set a cell's current and node 3: both fingers of M0, M1, S1, S2,
S3 and both fingers of each cascode. Their neighbours at the array's edge
see the same diffusion, poly and contacts as an inner tile's. The drivers and
S4 are left out, because their matching sets no cell's current, and they
made up two thirds of the devices that every iteration of a bench on the
block had to evaluate. Every terminal of the kept devices and both plates of
the capacitor are on VSS, so the dummy carries no current and none of its
devices touches a shared net. ``leaf/unitcell_msb_draw.tcl`` writes both
leaves in one run. A KLayout XOR of the two leaves' GDS found nothing on any
device layer in the dummy that the unit cell lacks.

signoff's LVS drops a device whose terminals are all on one net, on both
sides, so it passed the dummy with a device deleted from its schematic or a
width changed (a scratch copy, this step). ``signoff/pending`` lists that
with a reason that starts with "tool:".

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - wiring capacitance
   * - ``tile_msb``
     - 20.85 x 26.72 um
     - 557.1 um2
     - 81.9 fF
   * - ``tile_msb_dummy``
     - 20.85 x 26.72 um
     - 557.1 um2
     - 26.5 fF
   * - ``msb``
     - 149.1 x 168.3 um (125.1 x 160.3 um of tiles)
     - 25097 um2
     - 2077 fF

The figures are signoff's, from ``signoff run signoff/dac8.toml`` in
``.ci/run`` on a clean clone, where all three cells passed DRC, LVS and
extraction. ``msb`` is held by LVS to ``leaf/msb.spice``, which is
written by hand, so the array command's own netlist plays no part.

``suwik::array`` places the tiles on the tile's pitch, all in one
orientation, and joins each row rail with a vertical strap outside both
sides of the array and each column track with a horizontal strap below it.
It writes ``build/spice/msb.order``, which gives the tile of each
thermometer line, and labels the tile pins D[k], CAL[k] and H[k] in the top
cell.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - D[0] to D[15]
     - steering of tile k; D[15] is the spare
   * - CAL[0] to CAL[15]
     - calibration line of tile k
   * - H[0] to H[15]
     - held node of tile k, for probes
   * - SAMPLE, VBN, VCAS, X, ICAL
     - shared control, bias and calibration nets
   * - OUTP, OUTN
     - current outputs
   * - VDD, VSS
     - supplies

The switching order
~~~~~~~~~~~~~~~~~~~

The centroid order takes the tiles one at a time. Each step adds the tile
that keeps smallest the running sum of positions, measured from the array
centre, plus a quarter of the square of the running sum of squared radii,
so that linear gradients and a bowl about the centre both stay near zero for
every code. Ties go to the first tile row by row. The linear order takes
the rows from the bottom.

.. list-table::
   :header-rows: 1

   * - row (from the bottom)
     - tiles by thermometer line, left to right
   * - 3
     - 11, 15, 3, 5
   * - 2
     - 9, 13, 7, 1
   * - 1
     - 2, 0, 8, 10
   * - 0
     - 6, 4, 12, 14

The hand analysis gives the INL that unit gradients leave after each order,
in LSB for 1 % of I0 a tile pitch (a bowl of 1 % of I0 a pitch squared),
with one tile carrying 16 LSB.

.. list-table::
   :header-rows: 1

   * - order
     - x
     - y
     - worst direction
     - bowl
   * - centroid
     - 0.160
     - 0.240
     - 0.253
     - 0.320
   * - linear
     - 0.320
     - 1.280
     - 1.280
     - 0.640

Calibration trims each cell to the reference, so a gradient bears only on
the INL before calibration and on the trim window. A gradient of g % a pitch
takes 2.12 g % of I0 from each margin of the window. The tile is not square,
so a gradient given per um is 1.28 times larger in y than in x when it is
written per pitch.

The order check, ``scripts/order_check.py``, reads the GDS of ``msb``, takes
each active tile's position and thermometer index from its D[k] label,
computes the first-order error of every code for a unit gradient in the worst
direction, and fails when the worst exceeds ``order_bound_lsb`` of the hand
report, the centroid figure rounded up at the fourth decimal (0.2530 LSB).
``make order`` runs it on the built array, and ``make test`` includes it. On
the recipe's array it prints a worst of 0.2530 LSB at code 15, which passes.
The linear_order fault builds the array in linear order in a copy, and the
check then fails with a worst of 1.28 LSB at code 8. The check bounds the
first-order error only, and the bowl is listed in ``signoff/pending``.

Run times
---------

The times are CPU seconds of one ngspice run with one thread, at tt, and of
signoff's checks in ``make test`` on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - ``cellcal``, schematic
     - 8.4 s
   * - ``cellcal``, extracted cells with wire resistance
     - 110 s
   * - ``handover``, schematic, with the 20 ns gap
     - 3.4 s
   * - ``handover``, extracted cells with wire resistance
     - 57 s
   * - kit model load through signoff's header
     - 0.2 s
   * - kit model load through ``.lib`` of the combined library
     - 5.5 s
   * - signoff drc, lvs and pex of both cells
     - 5.2 s, 0.8 s and 1.5 s
   * - signoff spec, six runs in parallel
     - 111 s
   * - ``tclsh hand/hand.tcl``, five ngspice runs
     - 57 s
   * - ``make test`` as a whole, step 1
     - 176 s of wall time, 575 s of CPU
   * - ``matched``, one sample on the block schematic
     - 40 s tt, 38 s ss, 52 s ff
   * - ``cellcal`` and ``handover`` at tt, extracted, step 2, beside ``.ci/run``
     - 190 s and 89 s
   * - ``.ci/run`` on a clean clone, step 2
     - 14.9 min of wall time, 93 min of CPU
   * - ``signoff run signoff/dac8.toml`` whole, step 2, beside other jobs
     - 22.8 min of wall time, 129 min of CPU
   * - ``tclsh hand/hand.tcl``, step 2
     - 85 s of wall time, 118 s of CPU
   * - ``cellcal`` extracted with wire resistance, step 3, without and with
       ``.option klu``
     - 96 s and 32 s tt, 94 s and 30 s ss, 102 s and 34 s ff
   * - ``handover`` extracted with wire resistance, step 3, without and with
       ``.option klu``
     - 41 s and 14 s tt, 44 s and 17 s ss, 50 s and 16 s ff
   * - ``calcycle``, one run on the block schematic
     - 21 s tt, 18 s ss, 21 s ff
   * - ``droop`` at ff 125 C, both ends of the trim range
     - 110 s
   * - ``droop`` at ff 125 C with reltol 1e-6, once
     - 255 s
   * - ``matched``, one run with no mismatch on a quiet machine, step 3
     - 21 s tt, 20 s ss, 26 s ff
   * - ``make crosscheck``, three runs, two at a time
     - about 2.5 min of CPU
   * - ``.ci/run`` on a clean clone, step 3, 8 cores
     - 10.7 min of wall time, 50 min of CPU
   * - ``.ci/run`` on a clean clone, step 3, held to 2 cores by ``taskset``
     - 22.5 min of wall time, 41.5 min of CPU
   * - ``matched``, one run with no mismatch, tt, on the day of step 4
     - 39.5 s (step 4 commit), 38.5 s (step 3 commit)
   * - signoff drc, lvs and pex of six cells with ``msb``, step 4
     - 23 s, 13 s and 13 s
   * - ``.ci/run`` on a clean clone, step 4, 8 cores
     - 27.6 min of wall time, 134.8 min of CPU; 21.1 min and 101.7 min
       later the same day
   * - ``.ci/run`` on a clean clone of the step 3 commit, the same day
     - 26.5 min of wall time, 121.3 min of CPU

Wire resistance makes the extracted cell's transient more than ten times
slower than the schematic's, which is the cost to watch when the matched
bench runs on the extracted block. The matched bench is 1.4 to 1.7 times
over the plan's 15 s a run on the schematic on a quiet machine, and 2.5 to
3.5 times with other work beside it. Before step 6 a run needed about
3300 Newton iterations. signoff runs ngspice in its HSPICE compatibility mode, which
expands the netlist in 2 s instead of 11 s but takes about 12 ms a Newton
iteration on this netlist, against 3.2 ms without it. The step 2 times were
measured with other work on the machine, and that whole sign-off ran with
two other jobs of two cores each beside it.

The times of step 3 are the user CPU of one ``signoff sim`` command, which
includes about 2 s of netlisting, and were taken with one to five other
runs on the 8-core machine. calcycle takes a fifth of the plan's 2 minutes
a run and droop under half of its 4 minutes: their transients take fine
steps only at the slot edges and at most 10 ns between them. With KLU the
runs with wire resistance gave the same figures to every printed digit in
a third of the time, so it is kept on both. On the block schematic KLU made
a calcycle run take over 9 minutes before it was stopped, so the schematic
benches keep the default solver.

On the day of step 4 the machine ran the same matched run in 38.5 s that
took 21 s at step 3, and a clean-clone CI of the step 3 commit took 121.3
CPU minutes against 41.5. Step 4 adds 13.5 CPU minutes to it (the array's
sign-off checks, the linear_order fault, the ``closedloop`` runs and the new
tests) and 1.1 minutes of wall time on 8 cores, between two runs taken
back to back. A later run of the step 4 commit took 101.7 CPU minutes, so
the machine's speed varied by a third within the day. At 101.7 to 134.8 CPU
minutes a 2-core machine would need 51 to 67 minutes, which
``signoff/pending`` lists.

CI budget after step 6
----------------------

The plan's budget table, measured on this step's final deck. The runs and
iterations are those of the clean-clone ``.ci/run`` of commit 93fedc6 on 8
cores (its ngspice logs, summed over every ``Total iterations`` line). The
CPU seconds of each part were measured on the same machine the same hour,
each part pinned to one core with ``taskset`` and ``/usr/bin/time``, while
the 2-core run below used two other cores; the matched figure is 120 runs
at the mean of one pinned run at each corner with no mismatch (17.9, 26.9
and 18.7 ms an iteration at tt, ss and ff, model loading included). Parts
the plan lists that are not built yet have no row.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - Newton iterations
     - CPU minutes
   * - build with Magic, own tests, hand analysis
     - 1
     - 
     - 2.8
   * - DRC, LVS and extraction of the seven cells
     - 
     - 
     - 0.7
   * - cellcal, closedloop and handover, extracted with wire resistance, 3 corners
     - 9
     - 197,056
     - 7.1
   * - matched, 3 corners x 40 samples
     - 120
     - 296,240 (2,058 to 3,160 a run)
     - 99 by the pinned runs
   * - droop at ff 125 C
     - 1
     - 66,695
     - 6.3
   * - calcycle at 3 corners
     - 3
     - 28,105
     - 3.9
   * - holdcap_tenth and linear_order: rebuild, droop and order check
     - 1
     - 67,026
     - about 6.5, the droop run at its pinned cost (the check took 299 s of
       wall time)
   * - cross-checks (matched at tt with no mismatch)
     - 1
     - 2,294
     - 0.7
   * - whole ``.ci/run``, 8 cores, commit 93fedc6
     - 
     - 
     - 144.1 (28.5 min of wall time)
   * - whole ``.ci/run``, 8 cores, commit 89e2d40 (the deck before the
       last change of order)
     - 
     - 
     - 146.5 (29.6 min of wall time)
   * - whole ``.ci/run``, 2 cores by ``taskset -c 0,1``, commit 41efc06
     - 
     - 
     - 113.2 (61.0 min of wall time, green)

The parts add up to about 127 CPU minutes, against 144.1 for the
whole run on 8 cores, where eight ngspice runs share the machine's memory
and each iteration costs more, and 113.2 on 2 cores. On 2 cores the run
took 61.0 minutes, past the hour that CI allows. The matched bench is still about two thirds
of the budget. It takes about 2,470 iterations a run against the plan's
1000, and an iteration of the block schematic with the array's 200 dummy
devices costs 16 to 25 ms on one core, against the plan's 14 ms. The plan's
115 CPU minutes for the finished block leave no room for these 99 minutes
of matched runs, which is why ``miss:budget:matched_iterations`` and
``miss:budget:ci_time`` stay listed.
