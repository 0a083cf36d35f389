=======================================
Switch and guard ring primitives
=======================================

1. Description
==============

This page describes the first two layout primitives of sercaplayout, the
transmission gate and the guard ring, and the test cells that prove them.
Both are Python functions that return a gdstk cell, a SPICE subcircuit and
a pin list. The MOS devices are leaves drawn by the kit's nmos and pmos
PCells (KLayout in batch). Gate contacts, buses, clock lines, rings and
labels are drawn in gdstk.

2. Transmission gate
====================

2.1 Circuit
-----------

The transmission gate places an sg13_lv_nmos and an sg13_lv_pmos in
parallel between terminals A and B. The nmos gate is driven by phi and
the pmos gate by phi_b, so the switch conducts while phi is high. With
dummies enabled, each terminal also carries a half-size nmos and a
half-size pmos whose source and drain are both tied to that terminal. The
dummies are driven by the opposite phase, so they absorb the channel
charge that the main devices release at turn-off (the doctoral thesis of
de Lacerda on an integrated switched-capacitor DSB-SSB converter, section
3.4).

The ports of the subcircuit are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layout
   * - A, B
     - signal
     - Metal2 verticals at the left (A) and right (B) of the cell
   * - phi, phi_b
     - clock
     - Metal2 trunks outside A and B
   * - VDD
     - supply
     - n-well, tied by the ntap ring of the test cell
   * - VSS
     - supply
     - substrate, tied by the ptap ring of the test cell

The parameters are set in ``[transmission_gate]`` of the design file, and
a test cell may override any of them.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - nmos_w, pmos_w
     - 2.0, 4.0 um
     - total width of the main devices
   * - l
     - 0.13 um
     - channel length of every device
   * - nmos_ng, pmos_ng
     - 2, 2
     - fingers of the main devices
   * - dummies
     - true
     - half-size dummies on both terminals

A dummy has half the main width and half the fingers (at least one).
Every finger must be at least 0.3 um wide and a multiple of 10 nm, or the
kit's PCell draws no contacts, and at least 0.79 um wide, so that the two
Metal2 buses fit over it.

2.2 Layout
----------

The nmos devices form a row whose gates are contacted from below, and the
pmos devices form a row above it whose gates are contacted from above.
Each row holds the dummy on A, the main device and the dummy on B, from
left to right. The source and drain strips reach two Metal2 buses that
run over the row, as far apart as the narrowest finger allows. Each gate
bar reaches its clock line through a Metal1 stub. The clock lines run
outside the rows, with the main device's line nearest, and end on the
clock trunks. No clock shape overlaps the wiring of A or B on another
layer, and the only clock shapes over the channels are the gates
themselves. The clock trunks stand 1.2 um from the terminal verticals,
which is wider than the rules ask, to reduce their coupling.

2.3 Characterisation
--------------------

The on-resistance is measured by ``benches/tgate_ron.sp`` with both
phases on and a 5 mV probe across the switch, while the level of B is
swept from 0.05 V to 1.15 V. ``make characterise`` runs it at tt, ff and
ss on the schematic netlist and on the netlist extracted by
``signoff extract``, and fails if the two views differ by more than 2 %.
The tables below were written by ``make tables`` on 2026-12-20 from the
layouts of commit 73eab83.

.. include:: generated/tgate_dummies_ron.rst

.. include:: generated/tgate_plain_ron.rst

.. include:: generated/tgate_long_ron.rst

Every switch is weakest near mid-rail, with its largest on-resistance
between 0.60 V and 0.71 V at every corner. The single-finger
switch (tgate_plain) gives 2.35 kOhm at tt and 5.24 kOhm at ss, within
3 % of the 2.3 kOhm and 5.2 kOhm that the architecture plan lists for
the same devices (section 2, kit facts), and a test holds it within 10 %
of them. Drawn with two fingers of 1 um, the same nmos and pmos give
2.55 kOhm at tt and 5.95 kOhm at ss, because the kit's models give a
narrow finger more resistance per width. A switch that must meet a
settling budget at ss should therefore be drawn with wide fingers, or
sized up by about 14 % when it is drawn with 1 um fingers.

The coupling capacitances between the terminals and the clocks were read
from the netlists extracted by ``signoff extract`` in the same run. They
include wiring only, not the gate overlap of the devices.

.. list-table:: Extracted wiring coupling (fF)
   :header-rows: 1

   * - cell
     - A to B
     - A to phi
     - A to phi_b
     - B to phi
     - B to phi_b
   * - tgate_dummies
     - 1.04
     - 0.58
     - 0.10
     - 0.12
     - 0.68
   * - tgate_plain
     - 0.71
     - 0.42
     - 0.05
     - 0.04
     - 0.36
   * - tgate_long
     - 1.68
     - 0.89
     - 0.31
     - 0.32
     - 1.00

Each terminal couples more to one phase than to the other, by about
0.5 fF in tgate_dummies. In the fully differential section both halves
carry the same switch, so this imbalance is common mode to first order.
Its differential effect is left for the capratio bench of the section.

3. Guard ring
=============

The guard ring is a closed loop of Activ, contacts and Metal1 around a
declared inner box, which is the inner edge of its Activ. A ptap ring
adds pSD over the loop (pSD.c1) and ties the substrate. An ntap ring
adds an n-well over the loop and its whole inside (NW.e), so a pmos
inside it shares the well. Contacts are placed along the straight sides
at the minimum pitch and kept out of the corner squares (Cnt.b). The
pin list declares each ring's kind, net and inner box.

The ring refuses a width under 0.30 um (one contact with its Activ
enclosure) and an inner box under 0.60 um a side, below which pSD.b,
pSD.l or Act.e would fail.

4. Test cells
=============

Each test cell below is signed off by ``signoff run signoff/allpass.toml``
(the kit's KLayout DRC, and LVS by Magic and netgen) and checked again by
the kit's KLayout LVS deck (``make klvs``).

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - tgate_dummies
     - the design's switch (2 um / 4 um, two fingers, dummies) in a ptap ring and an ntap ring
   * - tgate_plain
     - the same devices with one finger each and no dummies
   * - tgate_long
     - 4 um / 8 um, four fingers, L 0.2 um, with dummies
   * - nmos_ring
     - one nmos leaf (2 um, two fingers) in a ptap ring
   * - pmos_ring
     - one pmos leaf (4 um, two fingers) in an ntap ring
