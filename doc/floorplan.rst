=====================
Section floorplan area
=====================

1. Floorplan
============

The section is planned as a rectangle (architecture plan, section 6.3).
The main capacitor array takes the left of the block. The OTA, bias,
register and switches take a strip 90 um wide to its right, 5 um away.
The CMFB array has two possible places. The plan puts it below the main
array, and the strip then runs the full height of both arrays. It can
also sit at the foot of the strip, under the OTA, so that the block is
only as tall as the main array. The strip is then as wide as the larger
of 90 um and the CMFB array.

``python -m sercaplayout.floorplan designs/allpass.toml`` builds both
arrays in memory for each main unit side of the ``[floorplan]`` table
(12, 13 and 14 um), with the CMFB array at its own 10 um unit, and takes
their bounding boxes from the built layout, trunks and dummy tie
included. ``make`` writes the figures to ``build/floorplan.json``, and
``make tables`` writes the table below.

2. Results
==========

The table was written by ``make tables`` on Sun Dec 20 2026, in the
working tree on top of commit 755dfa3. The stacked arrangement is the
one that the cap_arrays test cell draws.

.. include:: generated/floorplan.rst

3. Comparison with the plan
===========================

The plan puts the area at 44,000 to 49,000 um2 for a main array of 155
to 170 um a side and a 90 um strip, against the specification's stretch
limit of 50,000 um2. That figure leaves out the height of the CMFB array.
A CMFB array of 16 units of 10 um in a dummy ring is 82 um tall with its
trunks, and a 10 um unit is the least that the cmfb_quarter fault allows,
because its halved side must stay at 5 um or more for the cmim leaf. With
the CMFB array below the main array, the rectangle is 61,856 um2 at
Lu = 12 um and over the limit at every unit side. With the CMFB array at
the foot of the strip, it is 39,335 um2 at Lu = 12 um and 47,918 um2 at
Lu = 14 um, both inside the limit, and 67 to 87 um of the strip's height
are left above the CMFB array for the OTA, bias, register and switches.
The main array is smaller than the plan assumed (160 um wide and 154 um
tall at Lu = 12 um), because its top-plate lines run on TopMetal2 over
the units instead of on TopMetal1 between them.

The area row is judged on the section's layout (step 7 of the plan), and
it stays in ``signoff/pending`` until then. Whether the OTA, bias and
switches fit in the strip left above the CMFB array is not known before
the OTA is laid out.
