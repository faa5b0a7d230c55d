Design review
=============

The plan of dac8 was reviewed before any design work by reviewers who had
only the requirements and the plan. Its findings R1 to R12 are listed first,
with the step of the plan's order of work that covers each. A second review
read the plan and the specification and raised three cases (S1 to S3). The
changes that this step made to the plan were then reviewed once more, by a
reviewer who had only the requirements, the plan and the changes, with small
ngspice decks on the kit's models (F1 to F6). Those decks were scratch
runs and are not kept, so their figures are quoted as the reviewer gave
them. The rows D1 to D6 come from the first step's own hand analysis and
benches, E1 to E7 and B1 to B7 from the block step, and G1 to G3 from the
review of the plan's change after the first step. The rows H1 to H4 come from
the calibration round of step 3, the table after them from a fresh review of
that step's changes, and the table W1 to W8 from a fresh review of the MSB
array of step 4. The next two tables say what the matched-bench repair of
step 6 shows for the plan's rows N3 to N5, and give a fresh review of that
repair (Z1 to Z7). The last holds a row found after step 6 (Y1).

The steps are those of the plan's order of work: step 1 the hand
analysis, the MSB tile and the repository, step 2 the block schematic with
the matched bench, step 3 the calcycle and droop benches with the
holdcap_tenth fault, step 7 the whole block through sign-off with the
s3_ron_x4 fault and the measured budget, step 8 the settle, carry and
pingpong benches, and step 9 the hand-over views and ``make mc``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - R1
     - With every CAL line low, the comparison node X has no sink and runs
       far past the rails, dragging a held H with it.
     - high
     - Exactly one CAL line is high while the DAC runs, with the spare on
       ICAL by default. The LSB pair has its own reference leg, and IREF
       enters a diode-connected input that every bias current mirrors.
     - ``cellcal`` hands ICAL to a second cell on the CAL edge, so X never
       floats (step 1). calcycle runs the spare's slot and five slot edges
       on the block schematic at tt, ss and ff. Every source that started
       settled or from the far end of the trim range ends within 0.039 %
       of I0 of its reference, and the level moves by under 0.005 LSB at
       the calibrated edges (step 3). pingpong (step 8).
   * - R2
     - One CAL line drove S3 and S4, so their order at each edge was
       undefined, and overlapping CAL lines pulled H down.
     - high
     - SAMPLE gates S4 with CAL inside the cell (a NAND and an inverter
       drive the transmission gate), and SAMPLE falls before the CAL edge
       and rises after it.
     - LVS of ``unitcell_msb`` against its schematic and ``cellcal`` with
       SAMPLE edges 5 ns from the CAL edge (step 1). calcycle with SAMPLE
       guards of 5 ns on the block (step 3). The Verilog model test with two
       CAL lines high (step 9).
   * - R3
     - At ss 125 C the trim window closed from both ends, M2 leaving
       saturation at the lowest H and S4 slowing the loop at the highest.
     - high
     - The hand analysis bounds the window at ss 125 C and ff -40 C and
       sizes M0, M1, M2, S4 and VREF (see F1 for the resize).
     - ``tclsh hand/hand.tcl`` and ``hand/report.txt``, ``cellcal`` H at
       both ends of the window (step 1). The matched bench at ss, every cell
       of 40 samples calibrated, worst spread 0.034 % of I0 (step 2).
   * - R4
     - node_voltage read at a DC operating point, where a held H floats.
     - high
     - No bench reads a held node in DC. H is set by ``.ic`` and read in a
       transient.
     - ``cellcal`` reads V(3) in a transient in both modes (step 1). The
       matched bench reads V(3) at closed-loop operating points and with
       every H held by the bench, over all 18 sources: worst 7.43, 9.69
       and 8.91 mV at tt, ss and ff over 40 samples each (step 2).
   * - R5
     - A slot-by-slot matched bench ran about 100 times over its budget.
     - high
     - Each source's calibrated H comes from an operating point with the
       other H nodes held, and calcycle keeps a real round.
     - The measured run time: 38 to 52 s of CPU a run under signoff's
       settings, over the 15 s ceiling and listed as a miss (step 2).
       ``make crosscheck`` compares calcycle with matched at the spare, tt,
       no mismatch: 31.2716 against 31.2712 uA, 0.0013 % of I0, held to
       0.004 % (V1), after H1 (step 3). See F5 and F6.
   * - R6
     - The CI budget table did not add up.
     - medium
     - Runs are counted and each bench's run time is measured.
     - Check and bench times of this step in ``doc/design_notes.rst``. The
       measured budget table of the first block step (step 7).
   * - R7
     - holdcap_tenth could break neither droop nor spread with a 2 pF Ch.
     - high
     - Ch is about 0.5 pF (15 x 15 um, 459 fF at tt). The hand analysis
       prints droop and spread at Ch and Ch/10. With the drawn S4's
       diffusion (H3) its droop at ff 125 C with X near H is 0.0043 % at Ch
       and 0.043 % at Ch/10, and the droop bench gives 0.0035 % and
       0.030 %, all under the 0.1 % row. The fault is entered, not caught,
       and listed in ``signoff/pending``. The design is not weakened to
       catch it.
     - ``hand/report.txt`` (step 1). The droop bench at ff 125 C, the
       holdcap_tenth fault entry, and ``make crosscheck``, which holds the
       bench to the hand figures within a factor of 2 and in sign at both
       ends of the trim range: ratios 0.82 and 0.73 (step 3).
   * - R8
     - Monte Carlo tails and missing or stale samples went unchecked.
     - medium
     - The matched bench prints the worst abs(dV3) over all 18 sources, and
       the mc report checks sample counts, corners and age.
     - mc report tests (step 9), the matched bench (step 2).
   * - R9
     - The order of work did not fit the steps.
     - medium
     - The block schematic in step 2, ahead of any block layout.
     - The issues follow the seven steps.
   * - R10
     - The LSB sources' node 3 was not held at VREF in operation.
     - medium
     - 16 divider units on a gate line of their own, VCASL, made by four
       equal units at I0/4 above VREF (E2 below).
     - The matched bench's node_voltage over both LSB sources (step 2).
   * - R11
     - OUTP and OUTN on metal3 over the tiles crossed the MIM layers.
     - low
     - The layer plan keeps metal3 and metal4 to the MIMs. ``unitcell_msb``
       uses li1, metal1 and metal2 only.
     - DRC and LVS of the cells (step 1) and of dac8 (step 7).
   * - R12
     - Top-cell probe labels over subcell nets were unproven.
     - low
     - The first block step confirms that Magic attaches them.
     - A probe of a top-cell label on the extracted block (step 7).
       ``cellcal`` already probes ``xdut.n3`` on the extracted cell.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - S1
     - In a gap between CAL lines all 16 MSB cells feed the outputs, an
       error of I0 (16 LSB) on every slot edge.
     - high
     - No gap: with SAMPLE low, CAL[k] falls and CAL[k+1] rises on one
       edge, and D[15] takes the new cell's data on it.
     - ``handover`` bench at tt on the schematic: 169.1 LSB ns with a 20 ns
       gap (``signoff sim signoff/dac8.toml handover --schematic --corner
       tt --at gap=20n``) against 9.8 LSB ns with one edge (step 1).
       calcycle on the block, worst of five edges and both outputs: 14.0,
       15.3 and 13.7 LSB ns and peaks of 27.9, 26.7 and 29.2 LSB at tt, ss
       and ff (step 3).
   * - S2
     - The matched bench releases SAMPLE in one cell only, so charge
       injection that block routing adds to some H nodes is not seen.
     - high
     - The matched bench runs one slot edge for every source at once:
       SAMPLE falls, every CAL line falls 5 ns later and SAMPLE rises 5 ns
       after that, then the same for source A with LPH reversed. Each H
       keeps its own S4's injection, and on the extracted block its own
       routing coupling.
     - The matched bench on the schematic (step 2) and on the extracted
       block (step 7).
   * - S3
     - By the plan's own run times CI cannot end within 60 minutes.
     - medium
     - Through signoff's header the kit's models load in 0.2 s of CPU,
       against 5.5 s through ``.lib`` of the combined library, so the load
       is not what costs. The transient is: ``cellcal`` takes 8.4 s a run
       on the schematic and 110 s on the extracted cell with wire
       resistance (32 s with KLU), so the extracted block will be far over
       the plan's 15 s a run. The matched bench on the block schematic
       takes 20 to 26 s of CPU a run on a quiet machine, 120 runs in every
       sign-off. After step 3 ``.ci/run`` on a clean clone held to two
       cores ended in 22.5 min, so it fits the hour today. The block step
       adds the extracted block.
     - ``.ci/run`` held to two cores (step 3). The budget table measured
       in the first block step (step 7).

Review of this step's changes
-----------------------------

The changes reviewed were the transmission-gate S4 with its NAND and
inverter drivers (C1), the slot edge with no gap (C2), and a matched bench
that pulses CAL and SAMPLE for every source in turn (C3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - F1
     - With M1 at 0.42/4, node 3 at 0.41 V puts M1 in triode at ss 125 C.
       gm1 stays near 5 uS, H reaches 1.18 V for a nominal cell and 1.49 V
       for a cell 4.5 % weak, and no pfet reference into X has room left
       under 1.62 V. A simple mirror leaves 42 % of the mismatch.
     - high
     - M1 becomes 0.42/2, and M2 and M3 become units of 8/8. In
       ``cellcal`` on the extracted cell at ss, H now spans 0.72 to 0.98 V
       for M0 moved by -3.4 % to +3.4 % of I0. The reference into X needs
       output resistance and room under VDD, which the bias of step 2 must
       give.
     - ``cellcal`` H at both ends, ``hand/report.txt`` (step 1). The matched
       bench at ss (step 2).
   * - F2
     - A 0.5 us slot does not settle at ss from a 115 mV kick; the residual
       is 0.068 % of I0 against 0.01 %.
     - medium
     - The slot is 1 us, from the loop's time constant at the slowest cell,
       and M1's resize raises gm1. Simultaneous CAL edges and SAMPLE guards
       of 5 ns keep the kick small.
     - ``cellcal`` with a 1 us slot (step 1). calcycle at ss on the block:
       a cell at the strong end of the trim range whose H starts at the
       weak end ends its slot within 0.007 % of I0 of one that started
       settled (step 3). From an empty Ch the same cell does not settle in
       one slot (V3, listed in ``signoff/pending``).
   * - F3
     - A make-before-break CAL edge takes one cell's data off the outputs
       for the overlap, 57.6 fC for a 2 ns overlap at ss.
     - medium
     - The CAL edges are simultaneous. The sequencer and the Verilog model
       bound the skew and allow two CAL lines high only with SAMPLE low.
     - ``handover`` (step 1), pingpong and sfdr (steps 8 and 9), the
       Verilog model test (step 9).
   * - F4
     - S3 follows CAL directly while S1 and S2 follow it through a NOR, so
       node 3 loses its path for a moment when CAL falls. OUTP spikes to
       39 uA, about -3 fC in all. H moves by under 0.05 mV.
     - low
     - Not fixed. A make-before-break drive of S3 costs ten more
       transistors in every cell, and the error is a short glitch at a
       constant code.
     - ``handover`` peak and area, stretch rows (step 1).
   * - F5
     - Pulsing CAL and SAMPLE for every source in one transient costs 61 to
       238 s a run on the schematic, against a ceiling of 15 s.
     - high
     - The matched bench stays on operating points (step 2).
     - The measured run time of the matched bench: 38 to 52 s of CPU a run
       under signoff's settings (step 2).
   * - F6
     - A short SAMPLE pulse with X only preset measures the injection with
       the wrong sign, 0.022 % off.
     - medium
     - Superseded by the plan's slot-edge transient for every source at once
       (later review G2): the matched bench holds X at the cells' mean H
       and XL at each LSB source's own H, and keeps each H's change.
     - The matched bench (step 2), the comparison with calcycle (step 3).

This step's own findings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - D1
     - A plain diode makes VBN with its drain 0.37 V above node 3, an error
       of -2.4 to -2.8 % of I0 that takes most of the trim window.
     - high
     - The copy of M0 that makes VBN has its drain held near node 3 by a
       cascode on VCAS, as ``cellcal`` does.
     - ``hand/report.txt``, ``cellcal`` (step 1). ``leaf/calbias.spice``
       keeps the cascoded copy, and the matched bench runs on it (step 2).
   * - D2
     - Cascodes of 4/0.5 give 13.5 mV at four sigma of M4 against M6 alone,
       over the 10 mV node_voltage row.
     - high
     - M4 and M5 are two fingers of 4/1.5 each.
     - ``hand/report.txt`` (step 1), the matched bench (step 2).
   * - D3
     - With an ideal current into X, X runs above VDD when its sink lets go,
       and the open pfet of S4 charges H by 21 mV.
     - high
     - The reference is a pfet mirror, so X stays under VDD, and ICAL is
       never left without a sink. At ff 125 C an open S4 with X at VDD
       still leaks up to 87 nA, so SAMPLE is low for only about 10 ns on
       each slot edge.
     - ``cellcal`` (step 1), calcycle (step 3).
   * - D4
     - A simple pfet mirror of L = 1 as the reference changed its current by
       2.6 % as X moved over the trim window, which maps straight into the
       calibrated currents.
     - high
     - The reference of step 2 needs high output resistance at X. The
       ``cellcal`` residual is taken against the reference current that was
       measured while the cell calibrated, so the bench judges the cell and
       not its testbench reference.
     - The calbias cell and the matched bench (step 2).
   * - D5
     - After M1's resize the hand analysis found S4's on-resistance times
       gm1 at 0.278 at ss 125 C (39.5 kOhm near H = 0.75 V, where neither
       half of the gate conducts well), over its bound of 0.25.
     - medium
     - S4 is twice as wide, nfet 0.84/0.15 and pfet 2/0.15, which gives
       0.124. Droop at Ch rises to 0.014 % of I0.
     - ``hand/report.txt`` (step 1).
   * - D6
     - The larger cascodes of D2 raise the output error at a slot edge from
       1.7 to 9.8 LSB ns at tt on the schematic.
     - low
     - Not fixed; node_voltage needs the cascodes. Listed in
       ``signoff/pending`` with F4.
     - ``handover`` (step 1), the settling bench (step 8).

The block step's own findings
-----------------------------

These rows come from the block schematic and the matched bench of step 2.
The Monte Carlo figures are from ``signoff sim signoff/dac8.toml matched
--schematic --corner C`` over 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - E1
     - Units netlisted together with ``m`` alone share one mismatch draw of
       a single unit, because the kit scales its draw by ``mult``. In the
       first tt run, 15 of 40 samples missed inl and 8 missed
       node_voltage, with held voltages as low as 0.26 V.
     - high
     - Every such instance carries ``m`` and ``mult`` equal to its count.
       The layout step must make LVS accept ``mult`` or draw the units
       apart (``signoff/pending``).
     - The matched bench at tt, ss and ff (step 2).
   * - E2
     - Divider units at a sixteenth of M6's W/L on VCAS put the divider
       node 6 to 15 mV above ICALL over the corners (the kit's bins and the
       narrow-width effect), most of node_voltage for the LSB sources.
     - high
     - The divider has its own gate line VCASL, made by M6L, four divider
       units at I0/4 above VREF.
     - The matched bench's node_voltage over both LSB sources (step 2).
   * - E3
     - At ss 125 C, 2/6 divider units under one 1/0.15 steering pair for
       each bit sat in their knee. Bit 3 lost up to 10 % of its current,
       dnl reached 0.73 LSB and node 3 of the LSB sources moved by up to
       13.5 mV in the first ss run.
     - high
     - Divider units of 4/4, and one steering pair for each unit of a bit,
       so every divider drain sits at the same voltage. At ss with no
       mismatch the LSB sources' node 3 now moves by 0.6 mV and the bits
       are binary within 0.01 %.
     - The matched bench at ss: worst dnl 0.23 LSB, node_voltage 9.69 mV
       (step 2).
   * - E4
     - The plan does not say how VREF is made. A res_high_po resistor
       moves 12.5 % with the res corners and 0.05 % per kelvin with
       temperature, which puts VREF near 0.53 V at ss 125 C and closes the
       trim window's low end.
     - medium
     - A low-threshold nfet diode (8/2, 24 in parallel). It falls at
       ss 125 C, where M0 needs room, and rises at ff -40 C.
     - ``hand/report.txt`` gives VREF at each corner and the window and
       headroom with it (step 2).
   * - E5
     - With a cascode on every mirror leg, the M6 leg's cascode sat in
       triode at ss 125 C (VCAS 1.30 V under 1.62 V), and node_voltage
       reached 9.69 mV at ss. The carry DNL at four sigma of the reference
       legs was 0.42 LSB with pfet units of 4/2 (``hand/report.txt``).
     - medium
     - The legs into the M6, M6L and M3 diodes have no cascode, and the
       mirror units are 6/3. node_voltage at ss is now 7.49 mV and the
       carry DNL at four sigma 0.29 LSB.
     - ``hand/report.txt``, the matched bench at ss (step 2).
   * - E6
     - A closed-loop operating point of the block from scratch needs gmin
       stepping, about 580 Newton iterations, and a DC sweep through the
       cells fell back to it at every point, 25 s of a run.
     - medium
     - Node sets on the bias nodes and one operating point for each cell,
       about 29 iterations each.
     - The measured run time (step 2).
   * - E7
     - The matched bench takes 38 to 52 s of CPU a run under signoff's
       ngspice settings, against 15 s. A run needs about 3300 Newton
       iterations, at about 12 ms each under signoff's compatibility
       setting against 3.2 ms on the same netlist without it.
     - medium
     - Not fixed. Listed in ``signoff/pending`` with the CI budget.
     - The measured run time (step 2).

Review of the block step
------------------------

A fresh reviewer had the specification, the plan, its review and the block
schematic with the matched bench, and ran its own ngspice decks on the kit's
models with mismatch on, two at a time. The netlists changed twice while it
worked, and it checked B1 and B2 against the changed netlists. Its decks are
scratch runs and are not kept, so its figures are quoted as it gave them. It
did not check settling, droop, start-up, the calibration loop's dynamics
with the real bias, wire resistance or any layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - B1
     - Every multi-unit leg written with ``m`` alone carries one mismatch
       draw of one unit: a pfet 4/2 gave a sigma of 2.46 % alone, 2.33 %
       with ``m=20`` and 0.546 % with ``m=20 mult=20`` (200 draws). One tt
       sample had XL 7.8 % above X.
     - high
     - Fixed as E1.
     - The matched bench at three corners (step 2).
   * - B2
     - At ss, 12 of 40 samples reached node_voltage at or over 10 mV on the
       LSB sources (worst 12.55 mV). B3's units sat at Vds 0.263 V against
       Vdsat 0.272 V under a 1/0.15 pair, so the divider node fell 5.4 to
       7.8 mV under ICALL, and a code sweep with the real loads gave DNL
       -0.33 LSB at every step from 7 to 8.
     - high
     - Fixed as E3. The reviewer's code sweep then gave -0.002 LSB at
       those steps, and the divider node within 0.6 mV of ICALL.
     - The matched bench at ss (step 2).
   * - B3
     - The plan adds each source's wire-resistance shift, 1.8 to 1.95 mV on
       the first-drawn cell (G1), to the Monte Carlo worst of node_voltage.
       On the netlist the reviewer ran, the worst was 8.69 mV at ff, so the sum
       fails unless the layout holds the shift under 1.3 mV. The largest
       common random term was the two-unit pfet leg of M3, about 1.16 mV
       of sigma at ff.
     - medium
     - Partly fixed: the mirror units grew to 6/3 (E5), and the worst is
       now 7.70 mV at ff, leaving 2.3 mV for the wiring shift. Building the
       M3 leg from more units is not done. Listed in ``signoff/pending``.
     - The matched bench (step 2), the nominal run with wire resistance
       (step 7).
   * - B4
     - The matched bench takes 21 to 61 s a run against 15 s, so its 120
       runs cost about 62 CPU minutes, twice the budget line, and the
       s3_ron_x4 fault repeats them.
     - medium
     - Not fixed (E7). The calibration-off sweep serves only a stretch row
       that the specification asks at every corner, so it stays.
     - The budget table of step 7.
   * - B5
     - ``scripts/matched_post.py`` passed a log from which some of a
       source's operation records had been removed.
     - low
     - The script requires exactly 4 operation records for each MSB cell
       and for source A and 3 for source B, and fails otherwise.
     - ``tests/test_matched_post.py``, cases with 3 of 4 and 4 of 3
       records.
   * - B6
     - The M6 leg's cascode had 54 mV of Vds at ss, and the M6 leg ran
       1.02 % below the X leg. The leg follows VDD, about 0.85 mV at node 3
       for VDD 1.62 to 1.70 V, which the bench with a fixed VDD does not
       see.
     - low
     - The diode legs have no cascode now (E5). Their current still
       follows VDD through the mirror units' output conductance, which no
       bench covers yet.
     - Not covered. A supply step in the settling bench (step 8) can.
   * - B7
     - The bench's full-scale level has all 16 cells on OUTP, one I0 more
       than any code gives: OUTP at ss is 0.988 V instead of 1.026 V.
     - low
     - Not fixed. It moves the LSB sources' node 3 by 0.015 mV on the
       present netlist.
     - The matched bench (step 2).

Review of the plan's change after the first step
------------------------------------------------

These rows are the plan's own review of its change after the first step
(capacitance-only extraction, the matched bench's slot-edge transient, the
gapless edge and the budget table), as the plan gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - G1
     - One extracted unit cell with its loop closed and then in operation
       at the same H: V(3) in calibration against operation moves by 1.8
       to 1.95 mV between capacitance-only and wire-resistance extraction,
       and H rises by 13 to 16 mV with wire resistance, because node 3
       carries I0 through S3 in one mode and S1 or S2 in the other.
     - high
     - Capacitance only for the Monte Carlo rows. Node 3 routed so that
       both paths see the same resistance. A nominal matched run with wire
       resistance at tt, ss and ff whose per-source shift is added to the
       Monte Carlo worst, failing CI when the sum misses node_voltage or H
       passes the reference's room.
     - Partly. In step 4 the cascodes' node 4 and 5 columns were strapped
       and node 3 rerouted, and the ``closedloop`` bench now gives a V(3)
       shift of 0.69, 0.64 and 0.71 mV at tt, ss and ff against 1.95, 1.81
       and 2.00 mV before. The rest, and H's 12 to 16 mV, come from the
       cascodes' and M0's own source contacts, which cancel only against
       a bias drawn alike (calbias, step 6). The nominal run with wire
       resistance comes with the block (step 7). Both stand in
       ``signoff/pending``.
   * - G2
     - With 1 fF from SAMPLE to one H and from a CAL line to another, an
       all-CAL-high injection transient read -3.54 and 0.00 mV where real
       slot edges give +0.12 and -3.66 mV.
     - medium
     - The matched bench's transient runs a whole edge: SAMPLE falls,
       every CAL line falls 5 ns later and SAMPLE rises 5 ns after that,
       then the same for the other LSB source with LPH reversed.
     - The matched bench's slot-edge transient (step 2). ``make crosscheck``
       compares it with calcycle's real slot edge at the spare: 0.0013 % of
       I0 apart (step 3).
   * - G3
     - The budget table left out runs that CI already makes: cellcal and
       handover at three corners, and signoff's ngspice settings, which
       made a matched run 30 to 36 s on the stand-in.
     - medium
     - Every run is listed. cellcal and handover drop to tt once calcycle
       and pingpong run on the block. ``.option klu`` on runs with wire
       resistance. The block step measures every line.
     - ``.option klu`` is kept on cellcal and handover, three times faster
       with the same figures (step 3). The measured table of the block step
       (step 7) stands in ``signoff/pending``.

The calibration round's own findings
------------------------------------

These rows come from the calcycle and droop benches of step 3 on the block
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - H1
     - The matched bench forced the outputs through 1 Ohm, so the 1 kOhm
       loads took 0.1 % of every current step it measured. calcycle and
       matched disagreed at a nominal cell by 0.098 % of I0 at tt with no
       mismatch.
     - medium
     - The force resistors are 1 mOhm. The scale error was common to every
       source, so spread, inl and dnl had not moved.
     - ``make crosscheck``, 0.0013 % of I0 apart at the spare (step 3).
   * - H2
     - The dumped divider unit went straight to VDD while the other units'
       drains sit under a steering pair, and it carried 3.9 % more than a
       unit. The LSB segment was short by 0.245 % of I0, which calcycle
       showed as the LSB sources' error.
     - medium
     - The dumped unit has a steering pair of its own. The LSB sources'
       error fell to -0.0055 % at tt, and the worst inl and dnl over 40
       samples at ff to 0.187 and 0.201 LSB from 0.227 and 0.244.
     - calcycle, the matched bench (step 3).
   * - H3
     - S4 had no diffusion in the schematic, so H had no junction leakage.
       The droop bench read +0.0007 % of I0, and the hand analysis, with a
       generic diffusion, +0.0137 %, of the other sign from the drawn cell.
     - high
     - S4 in the schematics and in the hand deck carries the drawn cell's
       areas. The hand analysis then finds a cell held 20 us with X at VSS
       at 0.114 %, over the row, which the round never gives.
     - The droop bench and ``make crosscheck`` (step 3). The X-at-VSS case
       is listed in ``signoff/pending``.
   * - H4
     - With no mismatch every cell holds the same H, so a droop bench
       judges only the middle of the trim range, with X at the held cell's
       own H. gm1, and with it the droop, is largest at the top of the
       range, and on a real die X rests at other cells' H.
     - low
     - The droop bench moves the held cell's M0 by +3.4 % and -3.4 % of I0
       through a bench current into its node 3, so it holds at either end
       of the trim range while X rests at the nominal H.
     - The droop bench (step 3).

Review of the calibration round
-------------------------------

A fresh reviewer had the specification, the plan, its reviews and this
step's changes: the calcycle and droop benches, the dumped unit's steering
pair, S4's diffusion in the schematics, the matched bench's force
resistors, the ``decap`` cell, ``.option klu`` on the runs with wire
resistance and ``scripts/crosscheck.tcl``. It ran the benches and decks of
its own on the schematic, two at a time. It did not check extracted
netlists, mismatch samples of calcycle or droop, supply variation, or the
holdcap_tenth run. Its decks are scratch runs and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - V1
     - The comparison of calcycle with matched at 0.02 % of I0 cannot see a
       matched bench that leaves out the slot-edge injection: with it
       removed the two benches still came within 0.0072 % at tt.
     - medium
     - The check holds 0.004 %, stricter than the plan's 0.02 %, at the
       spare, which has a nominal M0 in both benches.
     - ``tests/crosscheck.test`` with cases just past and just inside
       0.004 % on both sides, and ``make crosscheck``.
   * - V2
     - The edge figures measure against a level that steps at the edge, so
       a lasting error disappears. With the spare keeping the wrong data
       for a whole slot (16 LSB for 1 us), calcycle reported 22.7 LSB ns
       and nothing failed.
     - medium
     - calcycle prints ``edge_step_lsb``, the level change at the three
       edges where a calibrated cell hands ICAL to another, and ``make
       crosscheck`` fails past 0.05 LSB. It is 0.0045 LSB at tt.
     - ``tests/crosscheck.test`` with cases just past and just inside
       0.05 LSB and without the figure, and ``make crosscheck``.
   * - V3
     - Every calibrated cell had a nominal M0, so calcycle never ran the
       slowest loop. At ss with M0 at the strong end the loop's time
       constant was 138 to 142 ns against the hand analysis's 110 ns, and
       a cell from an empty Ch ended 0.063 % of I0 short.
     - medium
     - Cells 0 to 2 now have M0 at the strong end. A cell whose H starts at
       the weak end settles within 0.007 % of I0 of one that started
       settled. From an empty Ch a strong cell ends its first slot 0.14 to
       0.18 % short, which only power-up gives, and it is listed in
       ``signoff/pending``. No gate on the difference from the spare was
       added, because a settled strong cell already differs from the spare
       by 0.011 % at ff through S4's injection at its lower H. The hand
       analysis's slowest time constant is not changed.
     - calcycle at tt, ss and ff (step 3).
   * - V4
     - The droop rests on two junction leaks that nearly cancel: at ff
       125 C and H = 0.86 V the nfet takes 14.2 pA from H and the pfet
       gives 12.2 pA. One junction alone would give about 0.025 % at Ch and
       0.25 % at Ch/10.
     - low
     - None in this step. The droop at Ch passes even with one junction,
       but holdcap_tenth stays uncaught only through the cancellation,
       which the kit's corners do not vary. ``signoff/pending`` says so.
       The hand analysis does not print each junction alone.
     - The droop bench and ``make crosscheck`` (step 3).
   * - V5
     - ``make crosscheck`` ran three ngspice runs at once and repeats the
       droop and calcycle tt runs that ``signoff run`` makes.
     - low
     - Two runs at a time now. The repeats, about 2.5 CPU minutes, stay, so
       the check reads only runs of its own.
     - The measured CI time (step 3).


Review of the MSB array
-----------------------

A fresh reviewer had the specification, the plan, its reviews and this
step's plan for the MSB tile, ``suwik::array`` and the order check. It
worked on copies of the first draft of the tile: it built 3 x 3 and 6 x 6
arrays in Magic, extracted them with capacitance only, ran three ngspice
decks on the unit cell's schematic with the testbench bias and a resistor
model of VSS and ICAL. It did not run signoff, the kit's KLayout deck,
wire-resistance extraction or the matched bench. Its scripts are scratch
work and are not kept, so its figures are quoted as it gave them. The fixes
were made to the tile that signoff now checks, and the figures in the fix
column come from signoff's extraction of ``msb``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - W1
     - The SAMPLE rail ran 0.51 um beside the X rail, 1.73 fF a tile and
       61.6 fF over the array. A falling SAMPLE edge pulled X down while
       the calibrated cell's S4 opened, and the cell ended -0.15 to -0.43 %
       of I0 off at tt with 0.1 ns edges (up to -1.01 % with 1 ns edges).
       The matched bench holds X with a source, so it could not see this.
     - high
     - The rails are X, VBN, SAMPLE and VCAS from the bottom, so VBN lies
       between SAMPLE and X and SAMPLE stays under H's wire. The extracted
       array has 3.6 fF from X to SAMPLE and 0.03 fF from SAMPLE to each
       H (0.65 fF in the draft). X carries 205 fF of array wiring against
       the hand analysis's 40 fF, which slows the loop (the reviewer's
       estimate is 720 ns of settling at ss against 629 ns) and stays
       listed until the block's route is known.
     - signoff's extraction of ``msb``; the calcycle cross-check on the
       extracted block (step 7).
   * - W2
     - Magic shrinks a label to the paint of its own cell, so the tile's
       VDD and VSS labels covered only the rail stubs the tile drew, and the
       array would have taken them for per-tile pins. D, CAL and H floated
       in the tile's own extraction.
     - high
     - The tile paints every rail across its width, the VSS column over its
       height, and its own metal under D, CAL and H. ``suwik::array`` refuses
       a rail or column label narrower than its metal's minimum width.
     - signoff's LVS of ``tile_msb`` and ``msb``; tcltest array cases.
   * - W3
     - The ICAL track carries I0 in calibration only, so its resistance moves
       V(3) in calibration and not in operation: 0.26 to 0.57 mV with a
       0.5 um track and a 2 um strap, against a node_voltage margin under
       1 mV.
     - medium
     - The ICAL track is 1 um wide, about 1.3 Ohm a tile pitch, and joins the
       cell through two vias. The route to M2 in the block is still open.
     - The nominal matched run with wire resistance (step 7).
   * - W4
     - The VSS drop across the array raises every H at ss by 22.5 mV a mV,
       against 24.6 mV of room at ss. With 1 um straps and the port at a
       corner the model gave 1.03 to 1.41 mV, over the room.
     - medium
     - The tile ties its VSS column to each metal1 rail with two via stacks.
       The straps and the port belong to the block, and the drop is
       listed in ``signoff/pending`` with the reviewer's budget of 0.3 mV.
     - The nominal matched run with wire resistance at ss (step 7).
   * - W5
     - The draft tile was not DRC clean: capm.11 keeps unrelated metal3
       1.34 um from the capacitor and met3.3d keeps 0.4 um from the
       neighbour's plate, and the draft's FIXED_BBOX was saved at twice the
       tile.
     - medium
     - The capacitor sits 3.99 um from the tile's left edge and 1.34 um
       above H's via, and the tile sets no FIXED_BBOX. Magic's DRC of the
       tiles and of a 3 x 3 arrangement, and signoff's DRC of ``msb``,
       find no error.
     - signoff's DRC of ``tile_msb``, ``tile_msb_dummy`` and ``msb``.
   * - W6
     - No via2 can land on a D or CAL line of the tile, and the only way to
       an inner tile's pins is a seam 0.645 um wide. A trial route put
       0.195 fF from CAL onto the neighbour's H, about 0.025 % of I0.
     - medium
     - None in this step. The pins must be brought up under the capacitor
       before the channel is drawn, and ``signoff/pending`` says so under
       the channel.
     - The channel step (step 7).
   * - W7
     - The check's figure is the plan's first-order sum, not the INL. The
       reviewer found the end-point INL of the 15 data cells 0.42 LSB and
       0.68 LSB with the spare standing in, and an order with an INL of
       0.19 LSB that fails the bound. The bound follows ``order.tcl``, so a
       worse order there would move it.
     - medium
     - The figure stays the plan's. A change of ``order.tcl`` that moves the
       4 x 4 figures fails ``tests/hand.test``, which holds them. The bowl is
       listed in ``signoff/pending``. Tiles are never mirrored, and a label
       off the grid fails the check.
     - ``tests/hand.test``, ``tests/test_order_check.py``.
   * - W8
     - The dummy tiles carry every shared rail and track, 42 fF of X and
       about 80 fF each of OUTP and OUTN.
     - low
     - None. The lines must pass through the ring to reach the straps, and
       the cost is wiring capacitance only.
     - signoff's extraction of ``msb``.

Review of the plan's change after step 4
----------------------------------------

A fresh reviewer of the plan's change after step 4 raised the rows N1 to
N5 of the plan's own review. N1 and N2 belong to the node-voltage step.
These rows say what the matched-bench repair of step 6 shows for N3 to N5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - what step 6 shows
     - test or run
   * - N3
     - Iteration counts do not bound time on the extracted block: with the
       array's 20 dummy tiles, each a whole unit cell, in the matched deck,
       one iteration took 49 ms against 12.7 ms (16.4 against 6.2 ms with
       KLU).
     - high
     - The block schematic now instantiates ``msb`` with its dummy tiles,
       and the dummy tile keeps only the ten matched devices of a cell. On
       the same 8081 iterations of calcycle, side by side, one iteration
       took 7.63 ms with the light dummies against 14.48 ms with whole cells
       as dummies, and 8.95 ms against 5.47 ms with no dummies at all. On
       the matched deck the light dummies cost 68 % more a run, 66.5 s
       against 39.7 s on the same 1941 iterations (this step's review, Z2).
       KLU is measured on every bench in the design notes.
     - The budget table of the design notes, from a clean-clone ``.ci/run``
       on 8 and on 2 cores.
   * - N4
     - Cutting the sweep alone cannot reach 1000 iterations: the closed loops,
       the transient and the full-scale point make 1327.
     - medium
     - signoff's HSPICE compatibility mode makes every sweep point a cold
       operating-point search. The operating points now come from a
       quasi-static transient and the slot-edge transient takes fewer
       points, which brings a run with no mismatch from 3141, 3081 and
       3972 iterations at tt, ss and ff to the counts in the design notes.
       The closed loops and the slot edges alone still take about 1000, and
       the eight attempts recorded in the design notes found no way below
       that, so
       ``miss:budget:matched_iterations`` stays listed with the worst run
       of CI.
     - ``make iterations`` on every matched run of the sign-off; the
       per-analysis counts in the design notes.
   * - N5
     - holdcap_tenth lost its re-extraction in the budget.
     - low
     - The holdcap_tenth patch was run once through the new matched bench
       on the schematic, 8 samples a corner: the worst spread stays far
       under the 0.25 % row, so the fault is caught by neither row and
       stays listed with the figures in ``signoff/pending``.
     - signoff's faults check of holdcap_tenth in CI.

Review of the matched-bench repair
----------------------------------

A fresh reviewer had the specification, the plan, its reviews and the
changes of step 6 (the matched deck, the block schematic with the array and
the light dummy tile, and the iteration check). It ran the matched bench
through ``signoff sim`` on clones, with planted variants (a 2 Ohm VSS
resistance shared by the array, a dummy tile without devices, a dummy
schematic cut down to one device), and solved every operating point of the
transient again as a cold operating point. It ran two mismatch samples a
corner, no whole sign-off and no extracted block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - Z1
     - The listed worst count came from a run with no mismatch, which the
       sign-off never makes, and every mismatch run passed it, up to 2921
       at ff, so ``make test`` would fail. At ff sample 1 the first
       operating point, with every cell on and OUTP free, fell into dynamic
       gmin stepping.
     - high
     - The row now gives the worst of the sign-off's own runs in CI. The
       operating points start from all off with the outputs held, and the
       full-scale level comes from its own cold operating point again, as
       in the old bench, which falls back to dynamic gmin stepping in 20 of
       CI's 120 runs and converges there.
     - ``make iterations`` in CI.
   * - Z2
     - The matched run costs as much CPU as before the repair: the new deck
       halves the time, and the light dummy tiles take it back (68 % more a
       run on the same iterations). signoff's LVS drops the shorted dummies,
       so ``msb`` passed with its 20 dummy instances deleted from the
       schematic.
     - high
     - The dummies stay in the block schematic, because the extracted
       array carries them all the same: signoff's extraction of ``msb``
       holds 680 transistors and 36 capacitors, the dummies included. The
       cost is kept as iterations times a measured cost per iteration.
     - The budget table of the design notes.
   * - Z3
     - A cell's calibrated current was read across two input changes (its
       held voltage to the mean, then its data line), and the uncalibrated
       one with the other cells still at their calibrated voltages. With
       2 Ohm of shared VSS the calibrated currents moved by up to 0.0058 %
       of I0 and the spread read 7 to 9 % high.
     - medium
     - Every current is now read between two points one input apart: the
       cells come on with every held voltage calibrated, every held voltage
       moves to the mean in one point, and the cells go off again. This
       costs about 270 iterations more a run. The full-scale level comes
       from its own operating point again, because OUTP let free inside the
       transient failed the Newton iteration again and again in one ff
       sample of CI.
     - The nominal matched run with wire resistance on the block (step 10).
   * - Z4
     - Nothing checked the dummy devices: with the dummy's schematic cut to
       one device and its capacitor removed, signoff's LVS still passed.
     - medium
     - ``scripts/dummy_check.tcl`` (``make dummies``) counts the leaf's
       extracted devices by model, W and L against its schematic. The
       leaf's copies in the tile and the array are not checked, and no
       fault plants a ring tile without devices; ``signoff/pending`` lists
       both.
     - ``make dummies``; ``tests/dummy_check.test``.
   * - Z5
     - The deck claimed that reltol 5e-3 moved the injections by under
       1 uV. Source A's moved by up to 7 uV, and against a converged run the
       MSB cells' differences stay within 9 uV at tt and 12 uV at ff, under
       0.0006 % of I0.
     - low
     - The comment and the design notes give the measured bound.
     - The reviewer's slot-edge decks, once.
   * - Z6
     - The comparison case's mismatch rows were run on the old schematic,
       while the dummies' devices change every sample's mismatch draw on
       the new one.
     - low
     - Both decks were run again on the new schematic, the old one with
       the array's probe names, and the case says so.
     - ``tests/test_matched_compare.py``.
   * - Z7
     - The design notes and the README still described the sweep, the old
       dummy tile and its wiring, and the cross-checks' own runs.
     - low
     - Rewritten.
     - Reading.

Found after step 6
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - row
     - failing case
     - severity
     - fix, or why none
     - test or run
   * - Y1
     - A code change while a cell calibrates couples through the tile's
       ICAL track, beside OUTP, into X and H, so cal_spread is missed with
       the data running.
     - high
     - Not fixed yet, listed in ``signoff/pending``.
     - No bench yet.
