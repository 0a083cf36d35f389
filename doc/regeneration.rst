==========================
Regeneration time of views
==========================

1. Scope
========

Every view of the default design (``designs/allpass.toml``) is rebuilt
from its sources by ``make``. This report gives the time that a rebuild
takes, cold and after one parameter of the transmission gate has changed.
At this stage the default design holds 15 test cells (six transmission
gates, two single devices in rings, three capacitor array cells, two
differential pairs and two cascode mirrors), which need 33 kit PCell
leaves, and ``make`` also runs the coefficient step and the section
floorplan. Commit b2bb98c added four capacitor array cells, so the
default design now holds 19 test cells and 34 leaves. The times below
were not measured again after that commit.

2. Run
======

The times below were measured on 2026-12-20 in a fresh clone of commit
a208ab7 on this project's 8-core development machine, with wall-clock
time taken around each ``make`` call. No other build was running. Each
leaf is one KLayout run of about 4.5 s, most of it spent loading the
kit's PCell library. A transistor test cell takes about 0.5 s in gdstk,
the main array 3.2 s, the cell with both arrays 3.9 s, and the floorplan,
which draws the arrays at three unit sides in memory, 10.9 s.

3. Results
==========

The table lists each rebuild and its wall time.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - rebuild
     - command
     - wall time
   * - first build in a new clone, virtual environment included
     - ``make -j``
     - 68.9 s
   * - cold, after ``make clean`` (three runs)
     - ``make -j``
     - 31.5 s, 34.2 s and 31.9 s
   * - cold, after ``make clean``
     - ``make -j2``
     - 86.5 s
   * - cold, after ``make clean``
     - ``make -j1``
     - 167.0 s
   * - warm, nmos_w of the transmission gate changed from 2.0 to 2.4 um (three new leaves, all 15 cells and the floorplan)
     - ``make -j``
     - 15.2 s
   * - warm, nmos_w changed back to 2.0 um (leaves already built, all 15 cells and the floorplan)
     - ``make -j``
     - 12.9 s
   * - nothing changed
     - ``make -j``
     - 0.0 s

A cold build with ``make -j`` takes about four leaf rounds of 8 KLayout
runs, followed by the floorplan, which waits for its own leaves. A warm
rebuild is set by the floorplan and the array cells.

Every test cell and the floorplan are rebuilt when the text of the design
file changes, because each depends on the whole file through the design
stamp (section 4). Leaves are rebuilt only when their own parameters
change, since a leaf's file name encodes its parameters.

4. Design stamp and byte-equal views
====================================

``build/design.stamp`` holds the path of the design file and a hash of
its text. It is checked on every ``make`` run and rewritten only when
either differs, and the generated rules (``build/design.mk``) and every
cell depend on it. Naming another design file with ``DESIGN=`` therefore
remakes the rules and the cells even when that file is older than the
build. ``tests/test_make.py`` switches between two design files that share
a cell name, both ways, with the older file second, and checks the names
of the cells built and the width in the shared cell's netlist.

Every GDS file is written with a fixed header time (gdstk with 2000-01-01,
the kit's PCell leaves by KLayout with zero time fields), so two cold builds of one
commit give byte-equal views. The same test file builds the default design
twice into separate folders and compares the hash of every leaf, GDS,
SPICE and pin file.

5. Note on parallel leaf runs
=============================

The kit's PCell library writes preprocessed copies of its modules under
fixed names in the temporary folder when KLayout loads it. Parallel leaf
runs that share one temporary folder failed on these files in an earlier
cold ``make -j``. Each leaf run is therefore given a temporary folder of
its own, and every cold run above completed.
