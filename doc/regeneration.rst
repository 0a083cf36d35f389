==========================
Regeneration time of views
==========================

1. Scope
========

Every view of the default design (``designs/allpass.toml``) is rebuilt
from its sources by ``make``. This report gives the time that a rebuild
takes, cold and after one parameter of the transmission gate has changed.
At this stage the default design holds five test cells (tgate_dummies,
tgate_plain, tgate_long, nmos_ring and pmos_ring), which need eleven kit
PCell leaves.

2. Run
======

The times below were measured on 2026-12-20 in a fresh clone of commit
fd33559 on this project's 8-core development machine, with wall-clock
time taken around each ``make`` call. No other build was running. Each
leaf is one KLayout run of about 4.5 s, most of it spent loading the kit's
PCell library. A test cell takes about 1 s in gdstk.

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
     - 49.7 s
   * - cold, after ``make clean`` (three runs)
     - ``make -j``
     - 9.9 s, 8.6 s and 8.5 s
   * - cold, after ``make clean``
     - ``make -j2``
     - 28.6 s
   * - cold, after ``make clean``
     - ``make -j1``
     - 56.4 s
   * - warm, nmos_w of the transmission gate changed from 2.0 to 2.4 um (three new leaves, all five cells)
     - ``make -j``
     - 6.5 s
   * - warm, nmos_w changed back to 2.0 um (leaves already built, all five cells)
     - ``make -j``
     - 1.3 s
   * - nothing changed
     - ``make -j``
     - 0.02 s

Every test cell is rebuilt when the design file changes, because each
cell depends on the whole file. Leaves are rebuilt only when their own
parameters change, since a leaf's file name encodes its parameters.

4. Note on parallel leaf runs
=============================

The kit's PCell library writes preprocessed copies of its modules under
fixed names in the temporary folder when KLayout loads it. Parallel leaf
runs that share one temporary folder failed on these files in the first
cold ``make -j`` of this report. Each leaf run is therefore given a
temporary folder of its own, and the three cold runs above all completed.
