===========================
Layout rules of the library
===========================

1. Description
==============

``sercaplayout.rules`` holds the library's two layout rules,
device_under_array and guard_ring_closed. They complement the kit's DRC
and LVS decks. Both rules are run with KLayout's shape and connectivity
processing (``klayout.db``) on a finished GDS. Shapes and nets are found
from the layers and text labels of the layout, never from the records of
the generator. The only input taken from the generator is the ring list of
the cell's pin list. It states which rings must be present, and the layout
must show each of them.

Each cell NAME is read from two files under the build folder. The top cell
NAME of ``gds/NAME.gds`` is read and flattened. The pin list
``pins/NAME.json`` is read by ``sercaplayout.pins.read``. Text labels are
read from datatype 25 of each conductor layer.

2. device_under_array
=====================

2.1 Arrays
----------

An array is a cluster of MIM shapes whose gaps are less than 3 um. The
clusters are found by growing the merged MIM shapes and merging the result,
so that units 3 um apart or more stay in separate arrays. The hull of an
array is the bounding box of its MIM shapes, so it contains the dummy ring.
A cell without MIM is reported as not applicable (no capacitor array),
which is not a failure.

2.2 Devices
-----------

The rule fails when a device shape shares area with the hull of an array.
Shapes that only abut the hull are accepted. The device shapes are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - kind
     - shape
   * - gate
     - GatPoly AND Activ
   * - diffusion
     - each merged Activ polygon that shares area with GatPoly (a tap has no gate and is not a device)
   * - resistor
     - GatPoly AND the kit's resistor markers PolyRes (128/0) or RES (24/0)

A device under an array is reported both as a gate and as a diffusion.
Each violation names the kind, the bounding box of the shape and the hull.

3. guard_ring_closed
====================

3.1 Closure
-----------

Every ring record of the pin list gives a name, a kind (ptap or ntap), a
net, an inner box and a width. The band of a ring is its inner box grown
by its width, less the inner box. The Activ shapes and, separately, the
Metal1 shapes are clipped to the band and merged. The ring is closed in
that layer when a merged polygon has a hole that contains the whole inner
box. Shapes outside the band can neither close nor open a ring, because
only the clipped shapes are judged. A gap of one 5 nm grid step opens the
ring.

3.2 Implant, well and net
-------------------------

The Activ of a ptap ring must lie inside pSD and must not overlap NWell.
The Activ of an ntap ring must lie inside NWell and must not overlap pSD.

The net of the Metal1 loop is found by ``LayoutToNetlist``. Activ (less
GatPoly) and GatPoly connect through Cont to Metal1, and the metals connect
through their vias up to TopMetal2. MIM connects through Vmim to TopMetal1.
Each conductor takes the text labels of its layer number. The rule passes
when every net that the ring's Metal1 touches carries the declared net's
label and no other, so a ring shorted to a second labelled net fails.

3.3 Messages
------------

The violations of a ring are given in the table below, where NAME is the
ring's name from the pin list.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - message
     - cause
   * - ``guard ring NAME is open in Activ``
     - no closed Activ loop around the inner box
   * - ``guard ring NAME is open in Metal1``
     - no closed Metal1 loop around the inner box
   * - ``guard ring NAME is not a ptap: its Activ is not all inside pSD``
     - ptap Activ partly outside pSD
   * - ``guard ring NAME is not a ptap: its Activ overlaps NWell``
     - ptap Activ in NWell
   * - ``guard ring NAME is not an ntap: its Activ is not all inside NWell``
     - ntap Activ partly outside NWell
   * - ``guard ring NAME is not an ntap: its Activ overlaps pSD``
     - ntap Activ in pSD
   * - ``guard ring NAME carries net X, declared Y``
     - the ring's Metal1 is on a net labelled X (labels joined by commas)
   * - ``guard ring NAME carries no label, declared Y``
     - the ring's Metal1 is on a net without labels

A pin list without rings is reported as not applicable (no ring declared),
which is not a failure.

4. Command
==========

The rules are run on built cells by the command below.

.. code-block:: none

   python -m sercaplayout.rules CELL [CELL ...] [--build build]

One line is printed for each cell and rule, as ``NAME RULE: PASS``,
``NAME RULE: FAIL`` or ``NAME RULE: n/a (reason)``. Each violation follows
on its own line, indented by four spaces. Violations of device_under_array
are sorted by hull, kind and box, and those of guard_ring_closed by ring
name and check, so that the output does not depend on the order of the
shapes in the file. A summary line ends the output.

A cell whose inputs cannot be read prints one line ``NAME: ERROR: cause``
and counts as a failure. This covers a missing GDS, a GDS without the top
cell NAME, a file that KLayout cannot read, a missing or invalid pin list,
a pin list written for another cell, and a ring record without its keys.
The command exits with 0 only when every rule on every cell passed or was
not applicable, and with 1 otherwise.

The Python functions ``device_under_array(flat)`` and
``guard_ring_closed(flat, rings)`` return sorted lists of violations for a
cell read by ``load``. ``check_cell`` gives the outcome of both rules on a
built cell.

5. Limits
=========

The following points are not covered by the rules.

* The clock crossing rule is not built yet.
* Spacing, width and enclosure are left to the kit's DRC deck.
* A closed loop narrower than the declared width passes.
* The contacts between a ring's Activ and its Metal1 are not checked, because only the net of the Metal1 is judged.
* Devices beside an array are not checked, nor are wires of any kind under an array.
