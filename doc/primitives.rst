=================================================
Switch, ring, array and matched-device primitives
=================================================

1. Description
==============

This page describes the layout primitives of sercaplayout (the
transmission gate, the guard ring, the capacitor array, the differential
pair and the cascode mirror) and the test cells that prove them.
Each is a Python function that return a gdstk cell, a SPICE subcircuit and
a pin list. The MOS devices and the unit capacitors are leaves drawn by the kit's nmos,
pmos and cmim PCells (KLayout in batch). Gate contacts, buses, clock lines, rings and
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
Every finger, the dummies' included, must be at least 0.3 um wide and a
multiple of 10 nm, or the kit's PCell draws no contacts. A switch of one
0.3 um finger therefore has no half-size dummy, and it is refused with a
message that asks for more fingers or no dummies. Two fingers of 0.3 um
take dummies of one 0.3 um finger.

2.2 Layout
----------

The nmos devices form a row whose gates are contacted from below, and the
pmos devices form a row above it whose gates are contacted from above.
Each row holds the dummy on A, the main device and the dummy on B, from
left to right. Where every finger is at least 0.79 um wide, the source
and drain strips reach two Metal2 buses that run over the row, as far
apart as the narrowest finger allows. Where any finger is narrower, both
buses no longer fit over it, and every strip of both rows is strapped on
Metal1 to A and B buses that run between the rows, A nearest to each
row. The rows then stand 1.83 um further apart. Each gate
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

The tables of the three narrow switches were written by
``python -m sercaplayout.characterise CELL --table`` on 2026-12-20 from
the layouts of the working tree that became commit a208ab7.

.. include:: generated/tgate_narrow_ron.rst

.. include:: generated/tgate_narrow_dummies_ron.rst

.. include:: generated/tgate_narrow_long_ron.rst

The switch of one 0.3 um finger (tgate_narrow) has twice the
on-resistance of the switch of two (tgate_narrow_dummies) at every
corner, 83.9 against 42.0 kOhm at ss, as its half width predicts. With
L 1 um (tgate_narrow_long) the largest on-resistance moves from mid-rail
to between 0.87 V and 0.93 V, where the nmos is nearly off and the
long pmos carries the current alone.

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
from the netlists extracted by ``signoff extract`` in the runs of the
tables above. They include wiring only, not the gate overlap of the
devices. The buses between the rows of a narrow switch run side by side,
and their A to B coupling stays below that of tgate_dummies.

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
   * - tgate_narrow
     - 0.23
     - 0.25
     - 0.03
     - 0.01
     - 0.18
   * - tgate_narrow_dummies
     - 0.88
     - 0.43
     - 0.09
     - 0.06
     - 0.32
   * - tgate_narrow_long
     - 0.98
     - 0.60
     - 0.20
     - 0.11
     - 0.41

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

4. Capacitor array
==================

4.1 Circuit
-----------

The capacitor array holds the capacitor groups of both sides of the fully
differential section as cap_cmim units of one size. Each group is given
as a whole number of units per side, and side n repeats the counts of
side p. Every group has its own top-plate net and bottom-plate net on each
side, named GROUP_SIDE_top and GROUP_SIDE_bot (for example cm_p_top and
cm_p_bot). The top plate (TopMetal1 over MIM, PLUS of cap_cmim) is meant
for the summing node or VCMI side, and the bottom plate (Metal5) for the
driven signals. A ring of dummy units surrounds the groups, and both
plates of every dummy are tied to one net, NAME_dummy.

The subcircuit has the ports below, in this order.

.. list-table::
   :header-rows: 1

   * - port
     - role
     - layout
   * - GROUP_p_top, GROUP_n_top
     - top_plate
     - TopMetal1 trunks, side p at the left of the array and side n at the right
   * - GROUP_p_bot, GROUP_n_bot
     - signal
     - Metal3 trunks between the array and the TopMetal1 trunks
   * - NAME_dummy
     - supply
     - TopMetal1 of the dummy tie below the lower left ring unit

Each array is a table ``[capacitor_array.NAME]`` of the design file with
the parameters below.

.. list-table::
   :header-rows: 1

   * - parameter
     - main
     - cmfb
     - meaning
   * - unit_side
     - 12.0 um
     - 10.0 um
     - side of the square cmim unit (MIM)
   * - rows, columns
     - 8, 8
     - 4, 4
     - sites inside the dummy ring
   * - ring
     - 1
     - 1
     - width of the dummy ring in sites
   * - groups
     - cm 14, cn 9, ch 9
     - cc 2, cs 6
     - units per side, in port order
   * - section
     - m cm, n cn, h ch
     - none
     - the groups that play Cm, Cn and Ch in the section's charge equation

A 12 um unit is 217.92 fF at the typical corner (1.5 fF/um2 of area and
0.04 fF/um of edge). The array refuses a group of zero, negative or
fractional size, more units than the grid holds, an odd number of sites,
a unit side that the cmim leaf check refuses, and a section role that
names no group. A section must name each of the roles m, n and h once,
each with its own group, so a section that leaves a role out or gives
two roles one group is refused. A count written as a boolean is refused
and reported as the design file spells it (true or false).

4.2 Placement
-------------

Every pair of units of a group sits on two sites that mirror each other
through the array centre, so a group with an even count has its centroid
exactly at the centre. The odd unit of a group on side p and the odd unit
of the same group on side n share one such pair of sites, as near the
centre as possible. On a grid with an even number of rows and columns no
site lies at the centre, so a group of odd count cannot have its
centroid there. Its offset is half a pitch divided by its count in each
axis (1/18 of a pitch for 9 units), which is the least possible, and the
p and n groups together have their centroid at the centre.

The pairs are then arranged by a cost with four terms, in order of
priority. No row may hold more groups than the unit has top-plate lines.
Every centroid must be as near the centre as the counts allow. The top
plates of Cm and Cn of each side must see bottom plates among their four
neighbours whose couplings cancel in the section's charge equation, so
that the pole and zero of each side would not move if every neighbour
coupled equally (section 4.4). Last, the groups' mean squared distances
from the centre are kept close together. An arrangement with at most
20,000 distinct orders of its pairs is searched whole, which covers the
CMFB array. A larger one starts from four orders and exchanges pairs
while the cost falls. The placement is fixed by the parameters and
repeats on every build. Side n is not a mirror image of side p.

The placements of the default design are listed below. The file is
written by ``make tables``.

.. include:: generated/array_placement.rst

The placement is judged by the ratio error that a gradient of the unit
capacitance across the array leaves between two members (a group on one
side). The unit at x, y from the array centre is taken as 1 + Gx or
1 + Gy under a linear gradient G of 1 % per mm, and as
1 + Q (x\ :sup:`2` + y\ :sup:`2`) under a bowl Q of 1 % per mm\ :sup:`2`.
Each member's mean change is taken over its units, and the figure is the
ratio of the greatest member to the least, less one. It scales with G and
Q, so it can be read for any other gradient of these shapes. Common
centroid cancels the linear error of every group of even count. The odd
units of a group leave its two sides 1/9 of a pitch apart in x and in y
for 9 units, which gives 1e-5 x 14 um / 9 = 15.556 ppm in the main
array, as the table shows. The last cost term, which keeps the members'
mean squared distances from the centre close together, is the term that
acts on the bowl error.

The table below is written by ``make tables``
(``python -m sercaplayout.cli gradients``) for every array of the default
design, and the test suite writes it again and compares it with the
committed file.

.. include:: generated/array_gradients.rst

The CMFB array is searched whole, and every member has the same mean
squared distance, so its bowl error is zero. The same table was written
by copies of the library whose cost differs in the last term only
(commit 46223e1). With the term left out, the CMFB array's bowl error is
4.80 ppm, and with the members' mean added rather than subtracted it is
3.84 ppm. The main array is placed by pair exchanges, which reach
15.24 ppm. The two changed costs give other main placements, of 13.25 and
21.78 ppm, because the exchanges stop at the first arrangement that no
single exchange improves. Twelve further climbs from shuffled orders
(seed 20261221, as a test of tests/test_capacitor_array.py runs them) find
a main placement of lower cost, with a bowl error of 9.58 ppm and smaller
coupling terms. The exchanges from four starts therefore do not find the
least cost of the main array, which is a listed miss in signoff/pending.
A lower cost does not always give a lower bowl error, because the coupling
term outweighs the last term, and the last term sums the squared
differences from the mean spread rather than taking the worst pair. One
run of 32 climbs from shuffled orders with seed 1 (a script that was not
kept) reached a cost of 24774.0, also below that of the placement, with a
bowl error of 18.29 ppm.

4.3 Layout
----------

The site pitch is the unit side plus 2.0 um, which leaves 0.8 um between
the Metal5 bottom plates (Mn.f asks 0.6 um for wide metal). No bus runs
between the units. The top plates of a row are joined by TopMetal2 lines
over the row, one line for each group present in the row, with a TopVia2
onto the plate of every unit of that group, at the unit's centre.

The kit's cmim PCell draws its TopMetal1 plate at an inset from the MIM
edge that follows its grid of Vmim vias, so the inset changes with the
side in steps of 1.26 um. Between 5 and 30 um it runs from -0.06 um (the
plate 0.06 um outside MIM) to 0.57 um, and the TopMetal1 plates of two
neighbouring units are 1.88 to 3.14 um apart (TM1.b asks 1.64 um). The
line slots over a unit are therefore taken from the plate of its own
drawn leaf. Each TopVia2 must lie 0.5 um inside the plate (TV2.c), and
each 2 um line (TM2.a) must keep 1 um inside its site, so that the lines
of neighbouring rows stay 2 um apart (TM2.b). The slots lie on a 4 um
pitch, centred in the room that these limits leave. A leaf whose plate
leaves no slot, or cannot enclose the via at the unit's centre, is
refused with the rule named. No side from 5 to 30 um is refused.

The table below gives the plate inset at each edge and the number of
top-plate lines for every whole side from 5 to 30 um, with the least and
greatest inset on the 5 nm grid. It is written by ``make tables``
(``python -m sercaplayout.insets``), which draws the kit's cmim PCell
for every side in one KLayout run. The test suite draws the whole sides
again, and compares them with the leaves drawn one by one for the test
cells.

.. include:: generated/cmim_insets.rst

A 12 um unit holds three lines, as does a 10 um unit, whose plate lies
0.04 um outside MIM. Before commit b2bb98c the slots were placed for a
plate 0.33 um inside MIM on every side, so a 10 um unit held two lines,
and every side whose plate lies further inside was refused (6, 11 and
16 um among them). The bottom plates are joined by Metal4 lines under the row, one for each
group, with a two by two array of Via4 up to the plate of each unit.
Each Metal4 line lies halfway between two TopMetal2 lines, so that a top
line never lies straight above a bottom line where the two cross the gap
between two plates.

The lines of side p end at trunks on the left of the array and those of
side n at trunks on the right. The Metal3 trunks of the bottom plates lie
nearest the array, and the TopMetal1 trunks of the top plates lie beyond
them, so that no top-plate trunk runs over a bottom-plate trunk. Each line
reaches its own trunk through Via3 (bottom) or TopVia2 (top) and crosses
the other trunks on another layer.

The ring units are joined to their ring neighbours by TopMetal1 straps
between their top plates and Metal5 straps between their bottom plates.
Below the lower left ring unit, a TopMetal1 strap leaves the top plate
and meets an extension of the bottom plate through two TopVia1, outside
MIM, which ties the two plates of the ring together.

4.4 Test cells and extraction
-----------------------------

The test cells main_array and cmfb_array hold one array each, and
cap_arrays holds both as the section places them, the CMFB array 6 um
below the main array. Four more cells try units of other sides, each in
its own array, as listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - unit side (um)
     - plate inset (um)
     - top-plate lines
     - sites inside the ring
     - groups per side
   * - array_unit6
     - 6.0
     - 0.48
     - 1
     - 12 by 2
     - ua 8, ub 4
   * - array_unit16
     - 16.0
     - 0.44
     - 4
     - 4 by 4
     - va 3, vb 5
   * - array_inset_least
     - 6.18
     - -0.06
     - 2
     - 6 by 2
     - la 2, lb 4
   * - array_inset_greatest
     - 6.175
     - 0.565 to 0.57
     - 1
     - 8 by 2
     - ga 4, gb 4

The last two take the first sides of the least and greatest inset in the
table of section 4.3, and a test holds them to that table. A unit with
one line holds one group in each row, so those arrays are two columns
wide. Arrays of 6, 6.175, 6.18, 10, 12 and 16 um units are built and
signed off. Arrays of 13 and 14 um units are built in memory for the
floorplan only (doc/floorplan.rst).

The seven cells pass the kit's KLayout DRC and the LVS by Magic and
netgen in ``signoff run``, and the kit's KLayout LVS (``make klvs``). For the kit's deck, a dummy unit whose two terminals lie
on one net is left out of the schematic, because the deck's extractor
does not report a device shorted on itself.

The capratio bench (``sercaplayout.measure.capratio``, a command bench of
``signoff/allpass.toml``) reads the netlist that Magic extracts from
cap_arrays. It finds the capacitance between every pair of ports from one
ac run per port in ngspice, with the kit's capacitor models of the
corner. The capacitance of a group is the one between its top-plate and
bottom-plate nets, device and wiring together. Its unit value is that
capacitance divided by the group's units, and the ratio error of an
array is the largest unit value over the smallest, less one. The
specification's capacitor_ratio row holds the worst error of any array
to 1 %.

The bench also works the section's charge equation (architecture plan,
section 4.1) on the extracted coupling matrix of the main array. The top
plates of Cm and Cn of a side form its summing node in phase 2. Every
coupling from them to a bottom plate enters the equation as that plate's
signal in each phase, with the sign of its side, so it moves the pole, the
zero or both. k_effective is the k of the all-pass model whose phase fits
best at the tones of the response bench (f/fs of 0.05 to 0.45).

The figures below were printed by ``signoff sim signoff/allpass.toml
capratio`` on the tree of commit c5d1d1f, in which the CMFB array holds Cc
of two units and Cs of six per side (doc/ota.rst, section 1.4). The main
array's figures are those that ``signoff run signoff/allpass.toml``
printed on commit 755dfa3 and ``signoff sim`` on commit 1c9e4a4. The CMFB
array's figures changed on commit b2bb98c, because a 10 um unit now holds
three top-plate lines and its placement changed with them (section 4.3),
and again on commit c5d1d1f with its groups. On commit 755dfa3 its unit
values were 152.55 to 152.56 fF at tt, and the worst ratio error was that
of the main array. On commit 1c9e4a4, with four units in each group, they
were 152.47 to 152.56 fF and the worst ratio error was 0.057, 0.063 and
0.052 % at tt, ff and ss. The hand value of a unit is
217.92 fF at typical (1.5 fF/um2 of area and 0.04 fF/um of edge for a
12 um square), 196.32 fF at ff (cap bcs, 0.9 of the area term) and
239.52 fF at ss (cap wcs, 1.1 of the area term).

.. list-table::
   :header-rows: 1

   * - corner
     - worst ratio error (%)
     - main, unit values (fF)
     - CMFB, unit values (fF)
     - k_pole p, n
     - k_zero p, n
     - k_effective
   * - tt
     - 0.084
     - 218.76 to 218.88
     - 152.46 to 152.58
     - 0.642835, 0.642863
     - 0.642846, 0.642836
     - 0.642845
   * - ff
     - 0.093
     - 197.16 to 197.28
     - 137.46 to 137.58
     - 0.642833, 0.642863
     - 0.642845, 0.642834
     - 0.642844
   * - ss
     - 0.076
     - 240.36 to 240.48
     - 167.46 to 167.58
     - 0.642837, 0.642862
     - 0.642847, 0.642838
     - 0.642846

The wiring adds about 0.9 fF to each 12 um unit (0.4 %), in the same
share for every group. The extracted k_effective lies 1.2e-5 below
9/14 = 0.642857, which is about 0.1 fF of net upward coupling at the
plan's 1.2e-4 per fF. It is well inside the coefficient window (0.641517
to 0.642857), so the finite-gain shift of the OTA can still be aimed at
the middle of the window. The CMFB array's worst ratio error (Cc against
Cs) grew from about 0.01 % to 0.06 % with its three-line placement, and
to 0.08 to 0.09 % with the groups of two and six units. It stays far
inside the 1 % of the capacitor_ratio row, and neither group enters the
section's coefficient.

The arrays of 6 and 16 um units were measured in the same way, by the
benches capratio_unit6 and capratio_unit16, which no row uses. The
figures below were printed by ``signoff sim signoff/allpass.toml
capratio_unit6`` and ``capratio_unit16`` on commit 1c9e4a4. The hand
value of a 6 um unit is 54.96 fF at tt, 49.56 fF at ff and 60.36 fF at
ss, and that of a 16 um unit 386.56, 348.16 and 424.96 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - array_unit6, ratio error (%)
     - array_unit6, unit values (fF)
     - array_unit16, ratio error (%)
     - array_unit16, unit values (fF)
   * - tt
     - 0.071
     - 55.35 to 55.39
     - 0.034
     - 387.53 to 387.66
   * - ff
     - 0.078
     - 49.95 to 49.99
     - 0.037
     - 349.13 to 349.26
   * - ss
     - 0.064
     - 60.75 to 60.79
     - 0.031
     - 425.93 to 426.06

The wiring adds about 0.4 fF to a 6 um unit (0.7 %) and 1.0 fF to a
16 um unit (0.3 %). The 6 um array has one top-plate line over each unit,
so each row holds one group, and its ratio error is the largest of the
arrays built.

Two layout choices keep the coupling this low. In the first drawn
version, the bottom-plate trunks lay beside the top-plate trunks and
every top-plate line crossed them, and the placement took no account of
neighbours. That version gave k_effective = 0.64319 at tt, 3.3e-4 above
9/14 and outside the window. Moving the bottom-plate trunks above and
below the array brought it to 0.64308. The placement now also weighs, for
each side, the pole and zero shift that the four neighbours of every Cm
and Cn unit would cause if each neighbour coupled equally, and keeps that
shift near zero. This brought the extracted value to the figures above.
Each step was run with ``signoff sim signoff/allpass.toml capratio
--corner tt`` on the working tree of that moment.

5. Differential pair
====================

5.1 Circuit
-----------

The differential pair holds two sides of equal sg13_lv_nmos or
sg13_lv_pmos devices with a common source S. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - role
     - description
   * - DA, DB
     - signal
     - drains of sides A and B
   * - GA, GB
     - signal
     - gates of sides A and B
   * - S
     - signal
     - common source
   * - B
     - supply
     - bulk, the net of the pair's tap ring (ptap around nmos, ntap around pmos)

A test cell of kind ``differential_pair`` gives the parameters below.

.. list-table::
   :header-rows: 1

   * - key
     - description
   * - device
     - nmos or pmos
   * - w
     - width of each side over all its fingers (um)
   * - l
     - gate length (um)
   * - fingers
     - fingers of each side, an even number of at least 2
   * - dummies
     - dummy fingers at each end of the row, 0 to 4 (default 1)

Each finger is a one-finger leaf of width w / fingers, which must be at
least 0.3 um and a multiple of 10 nm. A dummy has the same finger width
and its gate, source and drain on B, so it is off.

5.2 Layout
----------

The fingers form one row in the order ABBA, repeated once for every two
fingers of a side (ABBAABBA for four). The order is a palindrome, so the
two sides share one centroid. The fingers of the right half are mirrored,
so that every finger of the left half faces its partner across the centre
with the same orientation of source and drain. The dummies close the row
at both ends.

The gates are contacted below the row and joined by two Metal2 lines, GA
nearest. The source and drain strips run up on Metal1 to four Metal2
buses above the row, S nearest, then DA, DB and the dummies' B. A bus
over the fingers (as in the transmission gate) is not used, because three
nets do not fit over a narrow finger. The dummy gates run down on Metal1
to the ring, and the B bus ends on the ring's left side through Via1. The
ring is 0.4 um outside every device and wire.

6. Cascode mirror
=================

6.1 Circuit
-----------

The cascode mirror is a low-voltage cascode current mirror. The mirror
devices have their sources on the rail and their gates on IN. The input
cascode takes the input current at IN and the output cascode gives the
output current at OUT, both with their gates on VCAS, which the user
biases so that the mirror devices stay saturated. The gate of the mirror
is tied to the input cascode's drain, so both mirror devices see the same
drain voltage. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - role
     - description
   * - IN
     - signal
     - input current, and the gate of the mirror devices
   * - OUT
     - signal
     - output current
   * - VCAS
     - signal
     - gate of both cascodes
   * - VSS or VDD
     - supply
     - rail and bulk of an nmos or pmos mirror, the net of its tap ring

A test cell of kind ``cascode_mirror`` gives the parameters below.

.. list-table::
   :header-rows: 1

   * - key
     - description
   * - device
     - nmos or pmos
   * - w, l
     - width of one mirror finger and the mirror's gate length (um)
   * - ratio
     - fingers of the input and the output side, for example [1, 4]
   * - cascode_w, cascode_l
     - width of one cascode finger and the cascodes' gate length (um)
   * - dummies
     - dummy fingers at each end of both rows, 0 to 4 (default 1)

The ratio of output to input current is the ratio of the finger counts.
Both counts may not be odd, because no order of the fingers then puts
both centroids on the centre. A ratio of 1:1 is therefore drawn as 2:2.

6.2 Layout
----------

The mirror fingers form the lower row and the cascode fingers the upper
row, in the same palindromic order. The odd side, if any, takes the
centre finger, and the fingers of the smaller side are spread evenly over
each half (BBABB for 1:4, BBABBABB for 2:6). Both rows are centred on
one axis, so the mirror and cascode fingers of each side share one
centroid.

The gates of the mirror row are contacted below it and joined by the IN
line. The gates of the cascode row are contacted above it and joined by
the VCAS line. Between the rows lie two zones of Metal2 buses. The mirror
row's strips run up to the rail, NA and NB buses, and the cascode row's
strips run down to the IN, OUT, NA, NB and (with dummies) rail buses. The
two zones do not overlap, so no Metal1 strip of one row meets a strip of
the other. Metal3 verticals join NA on the left, NB on the right, and the
IN line to the IN bus further left. Both rail buses end on the ring's left
side through Via1, and the dummy gates run out to the ring below and
above.

6.3 dc check over corners
-------------------------

``make characterise`` runs two benches on every pair and mirror test
cell, on the schematic netlist and on the netlist extracted by
``signoff extract``, at tt, ff and ss. ``benches/mirror_ratio.sp`` drives
10 uA into IN (out of IN for pmos) with VCAS at 0.85 V (nmos) or 0.35 V
(pmos) and sweeps OUT. ``benches/pair_split.sp`` feeds a 20 uA tail,
holds the drains at 0.2 V (pmos) or 0.9 V (nmos) and sweeps GA about GB.
The command ``python -m sercaplayout.measure.matched`` fails when a mirror
ratio at OUT = 0.6 V lies more than 1 % from the finger ratio, when the
split at zero input exceeds 1e-4, when the split at GA = GB + 20 mV lies
outside 0.05 to 0.3 in size or has the wrong sign, or when the two views
differ by more than 1 %.

The table below was written on 2026-12-20 by
``python -m sercaplayout.measure.matched`` with ``--table`` (the command
that ``make characterise TABLES=1`` runs) from the layouts of commit
40b1fc7.

.. include:: generated/matched_dc.rst

Both mirrors give their finger ratio at 0.6 V within 0.2 % at every
corner. The nmos mirror loses about 6 % of its output current at 0.3 V,
where the output cascode leaves saturation, and the pmos mirror loses
about 2 % at 0.9 V for the same reason. The split of the pmos pair at
20 mV is 0.1353 at tt, against 0.1357 from the pair's gm/Id of 13.57 per
volt at its operating point (an op run of
``tests/cases/matched/pair_gm.sp``, which
``tests/test_matched.py::test_pair_split_against_gm_over_id`` repeats
with a 5 % bound). The extracted netlists give the
same dc figures as the schematics, as expected, because extraction adds
only capacitance.

7. Test cells
=============

Each test cell below is signed off by ``signoff run signoff/allpass.toml``
(the kit's KLayout DRC, and LVS by Magic and netgen), checked again by
the kit's KLayout LVS deck (``make klvs``) and by the library's own
layout rules (``make rules``, doc/rules.rst).

The bounding box of every test cell is held against the table below,
which ``make tables`` writes (``python -m sercaplayout.cellsizes``) from
the built GDS files. The test suite compares every built cell with it, so
a change of size in any primitive fails the tests until the table is
written again and committed. The floorplan takes the strip that will
hold the switches as a fixed width from the design file (doc/floorplan.rst),
so it does not follow a change in the switch's size, and this table is
where such a change is seen.

.. include:: generated/cell_sizes.rst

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
   * - tgate_narrow
     - one 0.3 um finger each, no dummies, strips strapped to buses between the rows
   * - tgate_narrow_dummies
     - two 0.3 um fingers each (0.6 um), with dummies of one 0.3 um finger
   * - tgate_narrow_long
     - as tgate_narrow_dummies with L 1 um
   * - nmos_ring
     - one nmos leaf (2 um, two fingers) in a ptap ring
   * - pmos_ring
     - one pmos leaf (4 um, two fingers) in an ntap ring
   * - main_array
     - the main array of the section (cm 14, cn 9, ch 9 per side, 12 um units, 8 by 8 in a dummy ring)
   * - cmfb_array
     - the CMFB array (cc 2, cs 6 per side, 10 um units, 4 by 4 in a dummy ring)
   * - cap_arrays
     - both arrays, the CMFB array below the main array; the capratio bench reads this cell
   * - array_unit6
     - an array of 6 um units (ua 8, ub 4 per side, 12 by 2), one top-plate line over each unit
   * - array_unit16
     - an array of 16 um units (va 3, vb 5 per side, 4 by 4), four top-plate lines over each unit
   * - array_inset_least
     - an array of 6.18 um units, whose plate lies 0.06 um outside MIM (la 2, lb 4 per side, 6 by 2)
   * - array_inset_greatest
     - an array of 6.175 um units, whose plate lies up to 0.57 um inside MIM (ga 4, gb 4 per side, 8 by 2)
   * - pair_pmos
     - the OTA's pmos input pair as a first size: 8 um a side in four fingers, L 0.5 um, one dummy at each end
   * - pair_nmos_plain
     - an nmos pair of 0.5 um fingers, two a side, L 0.13 um, no dummies
   * - mirror_nmos
     - nmos cascode mirror 1:4, 1 um fingers, mirror L 2 um, cascode L 0.5 um, one dummy at each end
   * - mirror_pmos
     - pmos cascode mirror 2:1, 2 um fingers of L 1 um, cascodes 1.5 um of L 0.3 um, two dummies at each end
