Design notes
============

These notes cover the first step of dac8: the calibrated MSB unit cell, its
hold capacitor, the hand analysis that sizes them, and the cell-level
benches. Every figure names the run that made it. The hand analysis figures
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
     - 33.0 fF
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
   * - trim window at ss 125 C
     - 1.70 to 18.32 % of I0 (H 0.703 to 1.320 V), needed 3.19 to 8.70 %
   * - trim window at ff -40 C
     - 0.54 to 76.55 % of I0, needed 1.59 to 9.72 %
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
     - at most 599 ns, inside the 1 us slot

The trim window is bounded below by M2's saturation (VREF plus Vdsat of M2
plus 0.1 V under the lowest H) and above by S4's on-resistance and the
reference's room under VDD. The margins are +1.49 % of I0 at the low end at
ss and +1.04 % at ff -40 C. At ff 125 C, which the window is not judged at,
the low end is 0.50 % short for a cell four sigma strong, which is listed
in ``signoff/pending``. The node_voltage budget has little margin left, and
what is left is set by the cell's cascodes and the node-4 offset rather
than by M2 and M3.

At Ch/10 the droop is 0.137 % of I0, over the 0.1 % of the droop row, so the
holdcap_tenth fault of step 6 is expected to be caught by droop. The spread
at Ch/10 is 0.064 %, under the cal_spread row.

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
     - 0.0095 %
     - 0.0184 %
     - 0.0150 %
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
     - 0.97 mV
     - 1.82 mV
     - 0.33 mV
   * - ``handover`` area, extracted
     - 10.1 LSB ns
     - 11.8 LSB ns
     - 8.9 LSB ns
   * - ``handover`` peak, extracted
     - 20.5 LSB
     - 18.8 LSB
     - 21.9 LSB

The same ``handover`` deck with a 20 ns gap between the CAL edges gives
169.1 LSB ns at tt on the schematic (``signoff sim signoff/dac8.toml
handover --schematic --corner tt --at gap=20n``), against 9.8 LSB ns with
no gap. Growing the cascodes from 4/0.5 to 2 x 4/1.5 for node_voltage raised
the area with no gap from 1.7 to 9.8 LSB ns on the schematic at tt, because
the larger node 4 and 5 capacitance is switched at the edge. The settling
bench of step 6 judges what that costs a full-scale step.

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
   * - ``make test`` as a whole
     - 176 s of wall time, 575 s of CPU

Wire resistance makes the extracted cell's transient more than ten times
slower than the schematic's, which is the cost to watch when the matched
bench runs on the extracted block.
