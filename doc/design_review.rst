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
them. The last rows (D1 to D6) come from this step's own hand analysis and
benches.

The steps are those of the plan's order of work: step 1 is this one (the
hand analysis, the MSB tile and the repository), step 2 the block
schematic with the matched and calcycle benches, step 5 the whole block
through sign-off, step 6 the benches on the extracted block with the
holdcap_tenth fault, and step 7 the hand-over views and ``make mc``.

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
       floats (step 1). calcycle across the slot edges and the spare's slot
       (step 2), pingpong (step 6).
   * - R2
     - One CAL line drove S3 and S4, so their order at each edge was
       undefined, and overlapping CAL lines pulled H down.
     - high
     - SAMPLE gates S4 with CAL inside the cell (a NAND and an inverter
       drive the transmission gate), and SAMPLE falls before the CAL edge
       and rises after it.
     - LVS of ``unitcell_msb`` against its schematic and ``cellcal`` with
       SAMPLE edges 5 ns from the CAL edge (step 1). calcycle (step 2), the
       Verilog model test with two CAL lines high (step 7).
   * - R3
     - At ss 125 C the trim window closed from both ends, M2 leaving
       saturation at the lowest H and S4 slowing the loop at the highest.
     - high
     - The hand analysis bounds the window at ss 125 C and ff -40 C and
       sizes M0, M1, M2, S4 and VREF (see F1 for the resize).
     - ``tclsh hand/hand.tcl`` and ``hand/report.txt``, ``cellcal`` H at
       both ends of the window (step 1). The matched bench's worst cells at
       ss (step 2).
   * - R4
     - node_voltage read at a DC operating point, where a held H floats.
     - high
     - No bench reads a held node in DC. H is set by ``.ic`` and read in a
       transient.
     - ``cellcal`` reads V(3) in a transient in both modes (step 1). The
       matched bench over all 18 sources (step 2).
   * - R5
     - A slot-by-slot matched bench ran about 100 times over its budget.
     - high
     - Each source's calibrated H comes from an operating point with the
       other H nodes held, and calcycle keeps a real round.
     - The test comparing calcycle with matched at one cell within 0.02 %
       of I0, and the measured run time (step 2). See F5 and F6.
   * - R6
     - The CI budget table did not add up.
     - medium
     - Runs are counted and each bench's run time is measured.
     - Check and bench times of this step in ``doc/design_notes.rst``. The
       measured budget table of the first block step (step 5).
   * - R7
     - holdcap_tenth could break neither droop nor spread with a 2 pF Ch.
     - high
     - Ch is about 0.5 pF (15 x 15 um, 459 fF at tt). The hand analysis
       prints droop and spread at Ch and Ch/10. Its droop at Ch/10 with X
       near H is 0.045 %, under the 0.1 % row, so the fault is expected to
       stay uncaught and will be listed as such.
     - ``hand/report.txt`` (step 1). The holdcap_tenth fault entry and the
       droop bench against the hand figure (step 6).
   * - R8
     - Monte Carlo tails and missing or stale samples went unchecked.
     - medium
     - The matched bench prints the worst abs(dV3) over all 18 sources, and
       the mc report checks sample counts, corners and age.
     - mc report tests (step 7), the matched bench (step 2).
   * - R9
     - The order of work did not fit the steps.
     - medium
     - Seven steps, the block schematic in step 2.
     - The issues follow the seven steps.
   * - R10
     - The LSB sources' node 3 was not held at VREF in operation.
     - medium
     - 16 divider units of one sixteenth of M6's W/L on VCAS.
     - The matched bench's node_voltage over both LSB sources (step 2).
   * - R11
     - OUTP and OUTN on metal3 over the tiles crossed the MIM layers.
     - low
     - The layer plan keeps metal3 and metal4 to the MIMs. ``unitcell_msb``
       uses li1, metal1 and metal2 only.
     - DRC and LVS of the cells (step 1) and of dac8 (step 5).
   * - R12
     - Top-cell probe labels over subcell nets were unproven.
     - low
     - The first block step confirms that Magic attaches them.
     - A probe of a top-cell label on the extracted block (step 5).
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
       calcycle reports the output across the edge (step 2).
   * - S2
     - The matched bench releases SAMPLE in one cell only, so charge
       injection that block routing adds to some H nodes is not seen.
     - high
     - Not built yet. The rule is on the pending row of cal_spread: every
       source carries its own injection. F5 and F6 show that a transient
       pulse for each source costs too much and measures with the wrong
       sign if short.
     - The matched bench (step 2).
   * - S3
     - By the plan's own run times CI cannot end within 60 minutes.
     - medium
     - Open. Through signoff's header the kit's models load in 0.2 s of
       CPU, against 5.5 s through ``.lib`` of the combined library, so the
       load is not what costs. The transient is: ``cellcal`` takes 8.4 s a
       run on the schematic and 110 s on the extracted cell with wire
       resistance, so the extracted block will be far over the plan's 15 s
       a run. Listed in ``signoff/pending``.
     - The budget table measured in the first block step (step 5).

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
     - ``cellcal`` with a 1 us slot (step 1), calcycle at ss (step 2).
   * - F3
     - A make-before-break CAL edge takes one cell's data off the outputs
       for the overlap, 57.6 fC for a 2 ns overlap at ss.
     - medium
     - The CAL edges are simultaneous. The sequencer and the Verilog model
       bound the skew and allow two CAL lines high only with SAMPLE low.
     - ``handover`` (step 1), pingpong and sfdr (steps 6 and 7), the
       Verilog model test (step 7).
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
     - The measured run time of the matched bench (step 2).
   * - F6
     - A short SAMPLE pulse with X only preset measures the injection with
       the wrong sign, 0.022 % off.
     - medium
     - Injection is characterised once per corner as a function of H on one
       cell with a stiff X and a long SAMPLE, and applied in the matched
       post-processing, which leaves S2's routing coupling to the extracted
       block.
     - The matched bench and its post-processing tests (step 2).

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
     - ``hand/report.txt``, ``cellcal`` (step 1). The calbias cell
       (step 2).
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
     - ``cellcal`` (step 1), calcycle (step 2).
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
     - ``handover`` (step 1), the settling bench (step 6).
