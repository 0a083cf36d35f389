=========================================
Lowpass coefficients and section ratio
=========================================

1. Description
==============

The coefficient step (``python -m sercaplayout.coefficients DESIGN``)
designs the elliptic lowpass given in the ``[filter]`` table of the design
file. The table of ``designs/allpass.toml`` holds the fifth-order lowpass
of J. G. R. C. Gomes and A. Petraglia, "Switched-capacitor DSB/SSB
conversion using recursive Hilbert transformers", section 3.2. That filter
has 0.1 dB ripple up to 0.2 pi and at least 40 dB attenuation from 0.3 pi,
and is made by ``scipy.signal.ellip(5, 0.1, 40, 0.2)``. The step splits
the lowpass into two all-pass branches, compares their coefficients with
the values printed in the article and chooses the integer capacitor ratio
of the first-order section. It then reports how much the rounded ratio
costs in the lowpass response, and holds the section's n/m of the design
file against the coefficient window of that ratio.

The keys of ``[filter]`` are listed below. Edges are fractions of pi.

.. list-table::
   :header-rows: 1

   * - key
     - value in ``designs/allpass.toml``
     - accepted values
   * - kind
     - ``"elliptic"``
     - ``"elliptic"``
   * - order
     - 5
     - 3, 5 or 7
   * - ripple
     - 0.1 (dB, passband)
     - a finite number above 0
   * - attenuation
     - 40.0 (dB, stopband)
     - a finite number above 0
   * - passband
     - 0.2
     - 0 < passband < stopband < 1
   * - stopband
     - 0.3
     - 0 < passband < stopband < 1

The split of section 2.1 gives one branch with the real pole and a branch
of second-order sections only for an odd order. Orders 3, 5 and 7 are
supported. A trial of the split on ``scipy.signal.ellip(9, 0.1, 80, 0.2)``
in the working tree of 2026-12-21 missed the scipy lowpass by 1.4e-9 in
magnitude, which is over the limit of section 2.1. A missing
table, a missing or unknown key, another kind or order, a boolean or text
where a number belongs and edges or levels outside the accepted values
end the command with an ``error:`` message that names the key and the
design file.

2. Method
=========

2.1 All-pass branches
---------------------

The poles of the lowpass are sorted by angle and split alternately between
two branches (the article, section 2.1). The upper branch takes the real
pole and the outer complex pair, and the lower branch takes the inner
pair. The coefficients follow the branch forms of Eq. (9) and (10) of the
article. For the real pole p, 1 - a = p. For a complex pair,
alpha1 = 2 - (sum of the pair) and alpha2 = 1 - (product of the pair).
At orders 3 and 7 the same alternation is used. The branch with the real
pole is named upper. The outer pair of a branch keeps the plain names,
and further pairs inward are numbered (``alpha1_lower_2``). The real pole
must lie between 0 and 1, because the first-order section realises only
0 < k < 1.

Half the sum of the two branches is compared with the scipy lowpass on the
grid of section 2.4, and the magnitudes must agree within 1e-9. The
half-sample factors z^-3/2 and z^-1/2 of Eq. (9) and (10) are left out of
this sum. Taken as printed, they give the upper branch a delay of z^-2
and the lower branch z^-1/2, and the sum no longer forms a lowpass.

2.2 Printed values
------------------

The comparison is made only when the filter is exactly the article's
(elliptic, order 5, 0.1 dB, 40 dB, edges 0.2 and 0.3). For any other
filter the table states that no printed values exist for it, the JSON
file holds ``null`` for the printed values and their agreement, and the
run is not refused for that reason.

The printed coefficients are read from
``tests/fixtures/printed_coefficients.toml``, which holds the five values
of section 3.2 of the article as printed. Each coefficient is put in one
of three classes. It rounds to the printed value when it lies within half
a unit of the last printed digit (0.5e-4). It is one digit off when it
lies within one unit (1e-4). Anything further ends the command with an
error, and no JSON file is written. Exchanging the upper and lower
branches moves alpha1 and alpha2 by more than 0.1, so a wrong split of
the poles cannot pass.

2.3 Capacitor ratio
-------------------

The first-order section of F. de Lacerda, doctoral thesis on an integrated
switched-capacitor DSB-SSB converter (COPPE/UFRJ, 2017), section 3.8.2,
Eq. (3.6) and (3.7), realises the function below, where n and m are
integer numbers of unit capacitors::

    H(z) = (z^-1 - k) / (1 - k z^-1),   k = n/m

The target is
k = 1 - a. The ratio with the fewest units (n + m) whose error
``|n/m - k|`` is below 0.2 % of k is chosen, for m up to 40. The smaller m is
taken on a tie. The coefficient window of the later acceptance row runs
from the scipy value minus the rounding error to n/m. Its lower edge is
n/m when the ratio lies below the scipy value.

2.4 Response figures
--------------------

The lowpass response is evaluated as half the branch sum on a uniform grid
of 100001 points from 0 to pi (a step of pi/100000). The passband ripple
is the difference between the largest and smallest magnitude (dB) on the
grid points from 0 up to the passband edge of ``[filter]`` (0.2 pi for the
article). The stopband figure is the smallest attenuation (dB) on the
grid points from the stopband edge (0.3 pi) up to pi. The rounded case
uses n/m in both numerator and denominator of the first-order section,
and every other coefficient keeps its ideal value.

The ideal lowpass must meet its own specification on this grid. The
ripple must not exceed the ``ripple`` of ``[filter]``, and the stopband
figure must reach its ``attenuation``, each within 1e-6 dB for rounding.
A filter that misses either ends the command with an error that gives the
figure found and the figure of ``[filter]``. The step on the article's
filter with a stopband edge of 0.274 pi
(``tests/cases/coefficients/filter_stopband_early.toml``) printed
39.014478 dB and was refused, and with 0.275 pi it passed.

2.5 Section ratio
-----------------

Every ``[capacitor_array.NAME]`` table of the design file that has a
``section`` is checked. The array check refuses a section that does not
name each of the roles m, n and h once (doc/primitives.rst, section 4.1),
and n/m is the number of units of the n group over that of the m group. The ratio must lie inside the coefficient window of section 2.3,
edges included, with a margin of 1e-12 for float rounding only. Any
fraction inside is accepted, so 9/14 and 18/28 both pass. A ratio outside
the window ends the command with an error that gives the design's n/m,
the n/m chosen by the step and the window. No JSON file is written, and
``make`` stops, because the ``cells`` target depends on
``build/coefficients.json``. The rule of every capacitor array cell waits
for that file, so no array is drawn before its ratio is checked. A design without a section array passes with
a line that says so.

3. Results
==========

The figures below were printed by
``.venv/bin/python -m sercaplayout.coefficients designs/allpass.toml --json /tmp/coefficients.json``
on Mon Dec 21 00:12 UTC 2026, in the working tree on top of commit
19d1b3e, with exit status 0. The tables are the same as those printed by
the step before the filter was read from the design file.

The coefficients of the two branches are compared with the article below.

.. list-table::
   :header-rows: 1

   * - coefficient
     - printed
     - scipy
     - difference
     - agreement
   * - a
     - 0.3578
     - 0.357813
     - +0.000013
     - rounds
   * - alpha1 upper
     - 0.5221
     - 0.522043
     - -0.000057
     - last digit
   * - alpha2 upper
     - 0.1165
     - 0.116511
     - +0.000011
     - rounds
   * - alpha1 lower
     - 0.6456
     - 0.645593
     - -0.000007
     - rounds
   * - alpha2 lower
     - 0.3960
     - 0.395953
     - -0.000047
     - rounds

Four coefficients round to the printed values. The scipy value of alpha1
upper rounds to 0.5220 where the article prints 0.5221, so it lies 0.57
of a printed unit away. The strict test of that coefficient
(``test_printed_coefficient_rounds[alpha1_upper]``) fails and is kept as
a listed miss in ``signoff/pending``. The branch sum matches the scipy
lowpass within 1.9e-13 in magnitude.

The chosen ratio of the first-order section is given below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - n, m
     - 9, 14
   * - n/m
     - 0.642857
   * - k from scipy (1 - a)
     - 0.642187
   * - error in k
     - +0.000670 (+0.104 %)
   * - error in a
     - -0.000670 (-0.187 %)
   * - coefficient window for k
     - 0.641517 to 0.642857

The lowpass figures with the ideal and the rounded k are compared below.

.. list-table::
   :header-rows: 1

   * - figure
     - ideal k
     - rounded k (9/14)
   * - passband ripple, 0 to 0.2 pi (dB)
     - 0.1000
     - 0.1014
   * - minimum stopband attenuation, 0.3 pi to pi (dB)
     - 40.00
     - 39.34

The run ends with the lines below, which hold the section of
``[capacitor_array.main]`` (groups cm and cn) against the window::

    Filter of designs/allpass.toml: elliptic, order 5, ripple 0.1 dB to 0.2 pi, attenuation 40 dB from 0.3 pi; met by the ideal lowpass
    Section of [capacitor_array.main]: n/m = cn/cm = 9/14 = 0.642857, inside the k window 0.641517 to 0.642857

A second filter of the test cases shows a run without printed values. Its
figures were printed by
``.venv/bin/python -m sercaplayout.coefficients tests/cases/coefficients/filter_50db.toml``
on the same working tree and are given below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - filter
     - elliptic, order 5, 0.1 dB to 0.15 pi, 50 dB from 0.25 pi
   * - n, m
     - 20, 27
   * - k from scipy (1 - a)
     - 0.741259
   * - coefficient window for k
     - 0.740741 to 0.741778
   * - passband ripple, ideal and rounded k (dB)
     - 0.1000 and 0.1015
   * - minimum stopband attenuation, ideal and rounded k (dB)
     - 50.00 and 49.25

4. Command line
===============

The command takes the design file as its argument and the options
below. It prints the three tables of section 3 and the lines of the
checks, and exits with status 0 when every check passes. The refusals of
sections 1, 2.4 and 2.5 give an ``error:`` message and a non-zero status,
and so does a branch sum that misses the lowpass. For the article's
filter a missing or unreadable fixture, a missing or non-numeric value or
a coefficient more than one unit of the last printed digit away is
refused in the same way.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--json PATH``
     - none
     - write the results here (the Makefile target is ``build/coefficients.json``, made from ``$(DESIGN)``)
   * - ``--fixture PATH``
     - ``tests/fixtures/printed_coefficients.toml``
     - printed coefficients of the article

The JSON file is written through a temporary file in the same folder and
renamed, so a failed run leaves no partial file. Its keys are listed
below.

.. list-table::
   :header-rows: 1

   * - key
     - content
   * - generator
     - ``sercaplayout.coefficients``
   * - filter
     - the scipy call that designed the lowpass
   * - filter_parameters
     - the six values of ``[filter]``
   * - printed_source
     - the fixture and the article, or the note that no printed values exist for this filter
   * - scipy
     - the coefficients of both branches
   * - printed
     - the five printed coefficients, or ``null`` for another filter
   * - agreement
     - the class of each coefficient (rounds, last digit), or ``null`` for another filter
   * - branch_error
     - largest magnitude difference between branch sum and lowpass
   * - n, m, k_scipy, k_rounded, rounding_error
     - the chosen ratio and its error in k
   * - window_low, window_high
     - the coefficient window for k
   * - grid_points
     - points of the response grid
   * - ripple_ideal_db, ripple_rounded_db, stopband_ideal_db, stopband_rounded_db
     - the response figures of section 3
   * - design
     - the design file as given
   * - sections
     - array, n_group, m_group, n and m of every section held against the window
