# sercaplayout

sercaplayout is a Python library of switched-capacitor layout primitives
for the IHP SG13G2 130 nm BiCMOS process, used in its 1.2 V CMOS devices.
Every layout is regenerated from a design parameter file
(`designs/allpass.toml`), so a change of capacitor ratio, unit size or
device size costs minutes instead of a redraw. The library is proved on
a fully differential, structurally all-pass, first-order
switched-capacitor section, taken from its coefficients to extracted
sign-off.

Leaf devices are drawn by the kit's own PCells (KLayout in batch). Every
shape above them is placed and wired with gdstk. Each primitive gives a
GDS cell, a SPICE subcircuit and a pin list with pin roles.

## 1. Commands

Two commands do all set-up and work:

| command | what it does |
|---|---|
| `make` | creates the virtual environment `.venv` if it is missing, draws every leaf, builds the GDS, SPICE and pin views of every test cell of the default design under `build/`, runs the coefficient step (`build/coefficients.json`) and the section floorplan (`build/floorplan.json`), and writes the OTA and section netlists (`build/spice/ota.spice`, `build/spice/allpass_section.spice`) with the design's sizes |
| `make test` | builds as `make` does, runs the tests (pytest), runs the library's layout rules on every test cell, runs the kit's KLayout LVS on every test cell as a second LVS, measures the test cells over corners, runs `signoff run signoff/allpass.toml` whole, and prints `signoff/pending` |

Both work with `make -j`. `make clean` removes `build/`. Another design
file is built with `make DESIGN=designs/OTHER.toml`; `build/design.stamp`
holds the path and a hash of the design last built, so a change of either
remakes the rules and the cells, whatever the age of the file. Every GDS
is written with a fixed header time, so two builds of one commit give
byte-equal views. Within
`make test`, `make rules` runs the device-under-array and guard-ring
rules of `sercaplayout.rules` on every built cell (doc/rules.rst), and
`make characterise` measures the on-resistance of every transmission
gate test cell, the current split of every differential pair and the
ratio of every cascode mirror at tt, ff and ss, on the schematic and on
the extracted netlist. `make tables` rewrites the generated tables in
`doc/generated/` from such a run, with the floorplan table, the
placement of the main and CMFB arrays, the ratio error of every capacitor
array under a linear gradient and a bowl, the plate inset of the kit's
cmim from 5 to 30 um and the bounding box of every test cell. The test
suite writes the placement, gradient and bounding-box tables again and
fails where they differ from the committed files.

`make schematics` (part of `make`) substitutes the sizes of the design's
`[ota.*]` tables, both arrays' unit sides, the section's groups and the
design's transmission gate into `schematics/ota.spice` and
`schematics/allpass_section.spice`. The OTA and the section have no
layout yet, so `signoff run` judges their rows on these netlists (the
ROW/schematic items), and `signoff sim signoff/allpass.toml BENCH
--schematic --corner ss` runs one bench while sizing. `signoff/corners.toml`
includes that configuration and adds the fs and sf corners for such
by-hand runs, and CI never runs it; `signoff/rescorners.toml` likewise
adds the low and high resistor corner at tt, ff and ss for the supply
table. The register bench sweeps tt, ff, ss, fs
and sf at -40, 27 and 85 C by itself within the sign-off. It releases pd
24 times a run, inside each phase with the outside phase complements 1 ns
late and early, and times the decoded hold, halt and aux as well as q2;
`python -m sercaplayout.measure.register --skew NS` moves every
complement by NS for a by-hand skew sweep. Rows with
`samples` run under the kit's mismatch models with fixed seeds, and
`signoff sim ... --samples N` does the same by hand. For a split Monte
Carlo, `python -m sercaplayout.mismatch --keep GROUP` rewrites the
netlists of a study copy of the project so that only one group of
devices (MOS, capacitors, or a device group of the OTA, the bias core
and master mirror among them) draws mismatch, and `--keep all --drop
GROUP,...` lets every device but those groups draw it,
and `signoff sim` runs in that copy (doc/ota.rst, section 3.8). doc/ota.rst
describes the circuit and gives its figures by corner, and
doc/response.rst gives the section's response, distortion and
coefficient by corner, with the time of a whole sign-off on two cores.

## 2. Tools needed on the machine

| tool | use |
|---|---|
| Python 3.11 with venv and pip | the library; PyPI gives gdstk, numpy, scipy, klayout and pytest |
| KLayout (`klayout` on PATH) | draws the kit's PCell leaves, runs the kit's DRC deck under `signoff` and the kit's LVS deck under `make klvs` |
| `PYTHON_EXE` (optional) | the Python that runs the kit's LVS deck in `make klvs`; when it is unset, `.venv/bin/python` runs it, whose klayout module comes from PyPI |
| Magic and netgen | extraction and LVS under `signoff` |
| ngspice | benches under `signoff` |
| the IHP SG13G2 kit under `PDK_ROOT` | `$PDK_ROOT/ihp-sg13g2`, with its KLayout PCells and Magic tech file |
| `signoff` | the project's sign-off command |

`signoff` is the project's sign-off. A design counts as signed off only
when the last line of `signoff run signoff/allpass.toml` reads
`SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason; the design is then not signed off.

## 3. Layout of the repository

| path | content |
|---|---|
| `sercaplayout/` | the library: `tech.py`, `layout.py`, `spice.py`, `pins.py`, `leaves/`, `primitives/`, `measure/`, `rules.py`, `cells.py`, `coefficients.py`, `floorplan.py`, `schematic.py`, `mismatch.py`, `cli.py` |
| `schematics/` | hand-written SPICE of the OTA (with its bias, CMFB, reset register and power-down) and of the section, with the design's sizes in double braces |
| `benches/` | ngspice decks of the primitives' characterisation and of the OTA and section benches under `signoff` |
| `designs/` | design parameter files |
| `signoff/` | sign-off configuration, the locked specification copy, the pending list |
| `tests/` | pytest tests, with `cases/` (inputs made here), `fixtures/` (inputs taken from elsewhere) and `faults/` (planted test bugs) |
| `doc/` | design review table, primitives, layout rules, coefficients, floorplan and OTA reports |

The locked specification `signoff/allpass.limits.toml` is a committed
copy of the project's lock. `signoff run` compares it with the lock.
