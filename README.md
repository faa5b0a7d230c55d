# suwik and dac8

suwik is a Tcl package for Magic 8.3 that tiles hand-drawn SKY130 leaf cells
into matched analog structures. Its first block is dac8, an 8-bit
self-calibrated segmented current-steering DAC after the transmit DAC of "A
High-Speed, High-Resolution Analog Front End for Digital Subscriber Line
Applications" (section 3). Four MSBs drive 15 calibrated unit cells of
current I0 and a spare, and four LSBs come from a binary split of one more
calibrated source. Each cell trims its own current against a shared
reference through a hold capacitor, so that the cells match to far better
than their transistors do.

The MSB unit cell `unitcell_msb` and the hold capacitor `holdcap` are drawn
and pass DRC, LVS and extraction, and the hand analysis sizes the
calibrated cell. The whole block has a hand-written schematic,
`leaf/dac8.spice`, with its bias, LSB split and loads, and the matched
bench judges it on the schematic, with the data still, against the
cal_spread, inl, dnl and node_voltage rows over 40 mismatch samples at each
corner. The cal_spread row is missed when the data changes while a cell
calibrates (see `signoff/pending`). The calcycle and droop benches run the
calibration round itself at transistor level on the same schematic. The 16
MSB cells are tiled into a 4 x 4 common-centroid array with a ring of dummy
tiles, which passes DRC, LVS and extraction, and a check of its own reads
the switching order back from the GDS. The block schematic instantiates
that array, dummy tiles included, as the block's LVS will need. The guard
rings, the bias layout and the whole block layout follow. What is not met
or not built yet is listed in `signoff/pending`.

## Setting up

You need Magic 8.3, ngspice 42 or newer, Netgen, KLayout, Tcl 8.6 with
tcllib, Python 3 with numpy and pytest, and the sky130A process kit under
`$PDK_ROOT`. You also need `signoff`, the sign-off tool that judges what
the project builds. The project never edits or wraps it. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

Two commands do everything:

```
make          # builds every layout, netlist and view from source into build/
make test     # runs every test, then signoff run signoff/dac8.toml whole
```

`make test` prints `signoff/pending` after the sign-off, then checks the
Newton iterations of every matched run that the sign-off made and runs the
bench cross-checks on the sign-off's own runs. It fails when the sign-off or
either check fails. `.ci/run` installs what is missing, checks the tool
versions and calls `make test`.

## Using suwik in Magic

Start Magic with the kit's start-up file from the project's root, then
load the package:

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% lappend auto_path [file join [pwd] tcl]
% package require suwik
% suwik::holdcap holdcap -w 15 -l 15
% suwik::leaf load unitcell_msb
% suwik::leaf load unitcell_msb_dummy
% suwik::leaf load tile_msb
% suwik::leaf load tile_msb_dummy
% suwik::array msb -cell tile_msb -rows 4 -cols 4 -order centroid -dummyring 1
```

Each command that draws writes a Magic cell into `build/mag` and a SPICE
subcircuit into `build/spice`, with the same ports in the same order. A bad
argument stops the command with an error that names the argument, and
nothing is written.

| command | does |
|---|---|
| `suwik::leaf load NAME ?-dir DIR?` | loads `leaf/NAME.mag` and checks its port labels against the `.subckt` line of `leaf/NAME.spice` |
| `suwik::holdcap NAME -w W -l L ?-device D?` | draws a `sky130_fd_pr__cap_mim_m3_1` capacitor of W x L um with ports TOP (top plate) and BOT |
| `suwik::array NAME -cell C -rows R -cols K -order centroid\|linear -dummyring N ?-dummy D?` | tiles R x K cells C in the switching order inside N rings of the dummy D (default `C_dummy`), joins the shared nets with straps, and writes the order table `build/spice/NAME.order` beside the cell and its subcircuit |

The holdcap sizes must lie on a 10 nm grid, because the kit's generator
centres the plate on the origin. A leaf's port labels must be numbered in
the order of its `.subckt` line.

`suwik::array` works by abutment. A port of C whose label runs from the
tile's left edge to its right edge is a row rail, one whose label runs from
the bottom edge to the top edge is a column, and every other port belongs to
the tile and becomes NAME[k] for the tile that carries thermometer line k.
The rails are strapped outside both sides of the array and the columns
below it. The centroid order keeps the centroid of the first n tiles near
the array centre for every n, and the linear order fills the rows from the
bottom. The pair, mirror, guard ring, channel and block commands come with
the later steps.

## The unit cell

`unitcell_msb` sinks I0 through a fixed source M0 (0.95 I0) and a
calibration transistor M1 whose gate is the held node H. In operation, S1 or
S2 steers the current through the cascode M4 or M5 to OUTP or OUTN. In
calibration, S3 puts the cell on the shared node ICAL, and the transmission
gate S4 closes the loop from the comparison node X to H while CAL and SAMPLE
are both high. The hold capacitor sits outside the cell, between H and VSS.

| port | direction | function |
|---|---|---|
| D | input | 1 steers the cell to OUTP, 0 to OUTN |
| CAL | input | 1 puts the cell on ICAL and opens S1 and S2 |
| SAMPLE | input | 1 closes S4 while CAL is high |
| VBN | bias | gate of M0 |
| VCAS | bias | gate of the cascodes M4 and M5 |
| H | analog | gate of M1, the hold capacitor's top plate |
| X | analog | shared comparison node |
| ICAL | analog | shared calibration node |
| OUTP, OUTN | output | current outputs |
| VDD, VSS | supply | 1.8 V and ground |

The layout is drawn by `leaf/unitcell_msb_draw.tcl`, which writes
`leaf/unitcell_msb.mag`. The schematic `leaf/unitcell_msb.spice` is written
by hand and is what LVS holds the layout to.

## The block

`leaf/dac8.spice` holds 16 unit cells with their hold capacitors (cell 15 is
the spare), the calibration bias `calbias`, the LSB split `lsbsplit` with its
steering pairs `swpair`, and the output loads `loads`. Each is a subcircuit
in its own file in `leaf/`. No ideal element is used in any of them.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IREF | input | reference current I0 = 32 uA, sunk into a diode-connected nfet |
| D[15:0] | input | steering of MSB cell k, 1 to OUTP; D[15] is the spare's |
| CAL[15:0] | input | 1 puts MSB cell k on ICAL; exactly one is high while the DAC runs |
| SAMPLE | input | 1 closes S4 of the cell on ICAL and of the LSB source on its reference |
| B[3:0] | input | LSB bits, 1 to OUTP |
| LPH | input | 0: source A feeds the split and B calibrates; 1: the reverse |
| OUTP, OUTN | output | outputs across the internal loads of about 1 kOhm to VDD |

Every bias current is a copy of IREF through a pfet mirror of units of
I0/20: the references into X and into the LSB pair's XL, the legs of M6
(VCAS), M6L (VCASL, the divider's gate), M3 (I0/10) and the VBN copy. The
legs into X, XL and the VBN copy are cascoded.
VREF is a low-threshold nfet diode that takes the M3, M6 and M6L currents.

## Hand analysis and benches

`tclsh hand/hand.tcl` runs its characterisation decks through ngspice at
tt, ss and ff, checks every size in `design/params.tcl` against its bound and
writes `hand/report.txt`.

| bench | runs on | prints |
|---|---|---|
| `benches/matched.sp` | dac8, 40 mismatch samples at each corner | `spread_pct`, `inl_lsb`, `dnl_lsb`, `dv3_mv`, `inl_uncal_lsb` through `scripts/matched_post.py` |
| `benches/cellcal.sp` | one unit cell with a testbench bias | held voltages and the worst calibrated error over the trim window |
| `benches/closedloop.sp` | one unit cell, loop closed at an operating point, then held | `dv3_mv` (V(3) in calibration minus operation, signed), `h_v`, `error_pct` |
| `benches/handover.sp` | three unit cells | the output error across a CAL edge |
| `benches/calcycle.sp` | dac8, the spare's slot and three cells' slots at mid-scale | `residual_pct`, `edge_area_lsb_ns`, `edge_peak_lsb`, each source's error and current |
| `benches/droop.sp` | dac8 at ff 125 C, one cell held 20 us while the round runs | `droop_pct`, and the signed droop at each end of the trim range |

The matched bench finds each source's held voltage from its closed loop with
every other one held, adds the charge that one slot edge injects into each,
then measures every source's operating current alone with the outputs held
at VDD. The operating points are the time points of one transient with
steps of 1 s, so that each starts from the one before.
`scripts/matched_post.py` runs the behavioural loop over all 256 codes in
each of the 32 states of a round (the cell under calibration replaced by
the spare, either LSB source feeding). Run a bench alone with

```
signoff sim signoff/dac8.toml matched --schematic --corner tt
signoff sim signoff/dac8.toml cellcal --schematic
signoff sim signoff/dac8.toml droop --schematic --corner ff --at temp=125
```

`make crosscheck` reads the calcycle run at tt and the droop run at ff 125 C
that the last sign-off made under `build/signoff/dac8/spec/`, makes the one
run that the sign-off lacks (matched at tt with no mismatch), and
`scripts/crosscheck.tcl` holds them to each other and to the hand analysis:
calcycle's settled current of the spare within 0.004 % of I0 of the matched
bench's, the output level steady within 0.05 LSB across calcycle's
calibrated slot edges, and the droop at both ends of the trim range within a
factor of 2 of the hand figures and of the same sign. A missing run, or a
log in which ngspice reported an error, fails it. `make test` runs it after
the sign-off.

`make iterations` runs `scripts/iter_check.tcl` on every matched run under
`build/signoff/dac8/spec/matched`. Each run prints its Newton iterations
(ngspice's `rusage totiter`) after the closed loops, the slot edges and the
operating points. The check fails a run over 1000 iterations, or one that
printed no count, unless `signoff/pending` lists
`miss:budget:matched_iterations` with a worst figure that no run exceeds.
`make test` runs it after the sign-off.

`make dummies` runs `scripts/dummy_check.tcl`, which extracts the dummy
leaf `unitcell_msb_dummy` with Magic and counts its devices by model, W and
L against `leaf/unitcell_msb_dummy.spice`. It stands in for signoff's LVS,
which drops a device whose terminals are all on one net. `make test` runs it
before the sign-off.

`make order` runs `scripts/order_check.py` on `build/gds/msb.gds`. It takes
each active tile's position and thermometer line from its D[k] label, prints
the first-order gradient error of every code, and fails with a line that
begins `order: FAIL` when the worst exceeds `order_bound_lsb` of
`hand/report.txt` (0.2530 LSB for a gradient of 1 % of I0 a tile pitch). A
missing or garbled GDS, label or report line fails with `order: ERROR`.
`make test` runs it too.

## Repository

| path | holds |
|---|---|
| `tcl/suwik/` | the package, one file per command, and `pkgIndex.tcl` |
| `leaf/` | hand-drawn leaf layouts, their SPICE subcircuits and the block schematic |
| `design/` | the build recipe `dac8.tcl` and the sizes in `params.tcl` |
| `hand/` | the hand analysis and the report it prints |
| `benches/` | ngspice decks, one per bench |
| `scripts/` | the numpy post-processing of the matched bench, the bench cross-checks and the layout-order check |
| `signoff/` | `dac8.toml`, the specification's `dac8.limits.toml`, and `pending` |
| `doc/` | the design notes and `design_review.rst` |
| `tests/` | tcltest and pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |

`build/` is never committed, and neither are GDS, waveforms, logs or
extraction output.
