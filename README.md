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

The project is at its first step. The MSB unit cell `unitcell_msb` and the
hold capacitor `holdcap` are drawn and pass DRC, LVS and extraction, the hand
analysis sizes the calibrated cell, and a cell-level bench runs one
calibration slot at every corner. The bias, the LSB split, the loads, the
array and the whole block follow. What is not met or not built yet is listed
in `signoff/pending`.

## Setting up

You need Magic 8.3, ngspice 42 or newer, Netgen, KLayout, Tcl 8.6 with
tcllib, Python 3, and the sky130A process kit under `$PDK_ROOT`. You also
need `signoff`, the sign-off tool that judges what the project builds. The
project never edits or wraps it. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`.

Two commands do everything:

```
make          # builds every layout, netlist and view from source into build/
make test     # runs every test, then signoff run signoff/dac8.toml whole
```

`make test` prints `signoff/pending` after the sign-off and fails when the
sign-off fails. `.ci/run` installs what is missing, checks the tool
versions and calls `make test`.

## Using suwik in Magic

Start Magic with the kit's start-up file from the project's root, then
load the package:

```
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% lappend auto_path [file join [pwd] tcl]
% package require suwik
% suwik::leaf load unitcell_msb
% suwik::holdcap holdcap -w 16 -l 16
```

Each command that draws writes a Magic cell into `build/mag` and a SPICE
subcircuit into `build/spice`, with the same ports in the same order. A bad
argument stops the command with an error that names the argument, and
nothing is written.

| command | does |
|---|---|
| `suwik::leaf load NAME ?-dir DIR?` | loads `leaf/NAME.mag` and checks its port labels against the `.subckt` line of `leaf/NAME.spice` |
| `suwik::holdcap NAME -w W -l L ?-device D?` | draws a `sky130_fd_pr__cap_mim_m3_1` capacitor of W x L um with ports TOP (top plate) and BOT |

The holdcap sizes must lie on a 10 nm grid, because the kit's generator
centres the plate on the origin. The pair, mirror, array, guard ring,
channel and block commands come with the later steps.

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

## Hand analysis and benches

`tclsh hand/hand.tcl` runs its characterisation decks through ngspice at
tt, ss and ff, checks every size in `design/params.tcl` against its bound and
writes `hand/report.txt`. `benches/cellcal.sp` runs calibration slots of one
cell with its hold capacitor, with the bias made in the testbench from ideal
sources. It calibrates the cell with its M0 moved to both ends of the trim
window and to the middle, and prints the held voltages and the worst error
of the calibrated current. Run it alone with

```
signoff sim signoff/dac8.toml cellcal --schematic
```

## Repository

| path | holds |
|---|---|
| `tcl/suwik/` | the package, one file per command, and `pkgIndex.tcl` |
| `leaf/` | hand-drawn leaf layouts and their SPICE subcircuits |
| `design/` | the build recipe `dac8.tcl` and the sizes in `params.tcl` |
| `hand/` | the hand analysis and the report it prints |
| `benches/` | ngspice decks, one per bench |
| `signoff/` | `dac8.toml`, the specification's `dac8.limits.toml`, and `pending` |
| `doc/` | the design notes and `design_review.rst` |
| `tests/` | tcltest cases, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |

`build/` is never committed, and neither are GDS, waveforms, logs or
extraction output.
