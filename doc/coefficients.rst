=========================================
Lowpass coefficients and section ratio
=========================================

1. Description
==============

The coefficient step (``python -m sercaplayout.coefficients``) designs the
fifth-order elliptic lowpass of J. G. R. C. Gomes and A. Petraglia,
"Switched-capacitor DSB/SSB conversion using recursive Hilbert
transformers", section 3.2. The filter has 0.1 dB ripple up to 0.2 pi and
at least 40 dB attenuation from 0.3 pi, and is made by
``scipy.signal.ellip(5, 0.1, 40, 0.2)``. The step splits the lowpass into
two all-pass branches, compares their coefficients with the values printed
in the article and chooses the integer capacitor ratio of the first-order
section. It then reports how much the rounded ratio costs in the lowpass
response.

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

Half the sum of the two branches is compared with the scipy lowpass on the
grid of section 2.4, and the magnitudes must agree within 1e-9. The
half-sample factors z^-3/2 and z^-1/2 of Eq. (9) and (10) are left out of
this sum. Taken as printed, they give the upper branch a delay of z^-2
and the lower branch z^-1/2, and the sum no longer forms a lowpass.

2.2 Printed values
------------------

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
from the scipy value minus the rounding error to n/m.

2.4 Response figures
--------------------

The lowpass response is evaluated as half the branch sum on a uniform grid
of 100001 points from 0 to pi (a step of pi/100000). The passband ripple
is the difference between the largest and smallest magnitude (dB) from 0
to 0.2 pi. The stopband figure is the smallest attenuation (dB) from
0.3 pi to pi. The rounded case uses n/m in both numerator and denominator
of the first-order section, and every other coefficient keeps its ideal
value.

3. Results
==========

The figures below were printed by
``.venv/bin/python -m sercaplayout.coefficients --json /tmp/coefficients.json``
on Sun Dec 20 14:36 UTC 2026, in the working tree on top of commit
4a843b5, with exit status 0.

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

4. Command line
===============

The command takes the options below. It prints the three tables of
section 3 and exits with status 0 when every check passes. A missing or
unreadable fixture, a missing or non-numeric value, a coefficient more
than one unit of the last printed digit away or a branch sum that misses
the lowpass gives an ``error:`` message and a non-zero status.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--json PATH``
     - none
     - write the results here (the Makefile target is ``build/coefficients.json``)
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
   * - scipy, printed
     - the five coefficients of each source
   * - agreement
     - the class of each coefficient (rounds, last digit)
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
