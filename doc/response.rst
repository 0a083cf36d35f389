=====================================================
Response, distortion and coefficient of the section
=====================================================

1. Design
=========

The section realises the all-pass H(z) = (z^-1 - k) / (1 - k z^-1) with
k = n/m = 9/14 (Cn of 9 and Cm of 14 units of 12 um per side), around the
OTA of doc/ota.rst. The coefficient step puts the scipy value of k at
0.642187, so the rounding error of 9/14 is +0.000670 and the coefficient
window is 0.641517 to 0.642857 (doc/coefficients.rst). By the charge
equation of the architecture plan, section 4.1, finite OTA gain A lowers
the pole by about 1.06/A and leaves the zero, so the measured k falls
below 9/14, into the window.

The input must be held, as a preceding switched-capacitor stage or a
sample-and-hold delivers it. Each sample x[n] settles within phi2 of
period n and stays constant until phi1 of period n+1 ends, because Cn
samples it at the end of phi2 and Cm at the end of the next phi1. An
input that moves during phi1, or a continuous-time input, does not give
the all-pass response.

This report gives the section's response, distortion and coefficient on
the schematic at tt, ff and ss, at VDD = 1.2 V. Every figure below was
measured on the netlist that ``make schematics`` writes, with the kit's
devices throughout and ideal sources only in the testbench.

2. Benches
==========

2.1 Response
------------

The input is 11 tones at bins 5, 9, ... 45 of a 100-period record (50 to
450 kHz at fs = 1 MHz), 20 mV peak differential each, with Schroeder
phases, so that their sum peaks at 88 mV. An ideal sample-and-hold in
the testbench (a switch of 1 Ohm onto 1 pF, closed from about 0.4975 to
0.4995 us of every period, and two controlled sources around VCMO) holds
their sum, so x[n] changes in the gap between phi1 and phi2 and is
constant through the phi2 of its period and the phi1 of the next. pd is
released at 1 us, and the record is the 100 periods after 30 settling
periods. ``benches/response.sp`` writes the differential input and output,
and ``sercaplayout.measure.response`` reads both at 0.98 us of each
period, so x[n] and y[n] are paired with no fractional delay.

The post script takes H = DFT(y)/DFT(x) at the 11 bins and prints the
figures below. It refuses a record of the wrong length, a file that does
not span every read, an input that moves by more than 0.1 mV across a
read, a tone missing from x[n], and a phase that no k inside 0 to 1
fits (the best k lies within 1e-6 of either end).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gain_dev_db
     - largest \|20 log10 \|H\|\| over the tones
   * - phase_dev_deg
     - largest \|phase of H less phase of the ideal of 9/14\| over the tones
   * - k_fit
     - the single all-pass k whose phase fits the measured phase best in
       least squares (a search in steps of 0.001 from 0.001 to 0.999,
       refined by a bounded scalar minimisation that stays inside 0 to 1,
       because a k of 1 or more is no stable section)
   * - coefficient_error
     - \|k_fit - k scipy\| / \|9/14 - k scipy\|
   * - pole, zero, fit_gain
     - p, q and g of H = g (z^-1 - q) / (1 - p z^-1), fitted apart by
       linear least squares on H (1 - p z^-1) = g z^-1 - g q
   * - supply_ua
     - average VDD current over the 100 recorded periods

The rounded ratio n/m is read from the section groups of
``designs/allpass.toml``, and k scipy from the coefficient step.

2.2 Distortion
--------------

``benches/thd.sp`` drives one tone at bin 15 of a 256-period record
(58.59 kHz, near fs/16) at 0.3 V peak differential, through the same
sample-and-hold, release and 30 settling periods. Because the section
passes it at unit gain, the output is 0.6 Vpp differential.
``sercaplayout.measure.thd`` reads y[n] at 0.98 us of each period and
gives thd_db from its DFT, with harmonics 2 to 10 each taken on the bin
that it folds to. As a second source in every run, ngspice's linearize
takes the same 256 samples on a 1 us grid from 30.98 us, and its fourier,
with the record's frequency (fs/256) as fundamental, gives the tone as
line 15 and harmonic h as line 15 h (thd_fourier_db).

Beside the two figures, the post script lists each harmonic with the bin
it folds to and its level in dB below the tone, and prints the tone's
amplitude (tone_vpk, 2 \|Y(15)\| / 256), which shows that the row ran at
0.6 Vpp differential output. It refuses a record whose harmonic bins hold
no power at all, since the logarithm has no value there.

A first version of the bench ran fourier on the continuous output
instead. It gave -66.8 dB at tt against -84.2 dB from y[n], because the
continuous waveform also carries the slewing of each phi2 transition,
which the read at 0.98 us does not see. The bench therefore analyses the
samples.

2.3 Maximum time step
---------------------

Every deck of the section sets a maximum time step of 5 ns. The response
bench at ff was run once with 2, 5 and 10 ns (``signoff sim`` on the
working tree that became commit 6b1a9b9, the 2 and 10 ns decks as copies
outside the tree). coefficient_error read 0.2576,
0.2405 and 0.2550, gain_dev_db 0.0178, 0.0178 and 0.0189 dB, and
phase_dev_deg 0.0931, 0.0947 and 0.0931 deg. The numerical spread of the
coefficient figure is therefore about 0.02, or 1.2e-5 in k. The 10 ns run
took 114 s against 148 s at 5 ns.

3. Results on the schematic
===========================

The figures below were measured on the schematic (the ROW/schematic
items) by one ``signoff run signoff/allpass.toml -j 6`` on the tree of
commit c5d1d1f, after the CMFB change of doc/ota.rst, section 1.4. The
response and thd figures are those of the rows and of the post scripts'
logs. The same figures of commit 6b1a9b9, before the change, are those of
the timed run of section 5, and doc/ota.rst, section 3.4, compares every
row before and after the change.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff
     - ss
     - limit
   * - gain deviation (dB)
     - 0.0168
     - 0.0177
     - 0.0168
     - 0.2
   * - phase deviation (deg)
     - 0.0815
     - 0.0949
     - 0.0771
     - 1.0
   * - coefficient_error
     - 0.353
     - 0.234
     - 0.388
     - 1.0
   * - supply current (uA)
     - 119.35
     - 130.82
     - 107.98
     - 150
   * - THD at 0.6 Vpp (dB)
     - -86.08
     - -81.06
     - -85.31
     - -50
   * - THD by ngspice's fourier (dB)
     - -86.08
     - -81.01
     - -85.30
     - none
   * - tone at the output (V peak)
     - 0.2994
     - 0.2994
     - 0.2994
     - none

Every figure meets its limit at every corner. The worst gain deviation
lies at the lowest tone (bin 5), and the worst phase deviation at bin 9,
at every corner. The fitted k, pole and zero are given below beside the scipy value
and the window of the coefficient row.

.. list-table::
   :header-rows: 1

   * - corner
     - k fitted to the phase
     - pole
     - zero
     - gain g
   * - tt
     - 0.642423
     - 0.642065
     - 0.642787
     - 0.999207
   * - ff
     - 0.642344
     - 0.641970
     - 0.642702
     - 0.999138
   * - ss
     - 0.642447
     - 0.642088
     - 0.642803
     - 0.999224
   * - scipy, 9/14 and window
     - 0.642187
     - 9/14 = 0.642857
     - window 0.641517 to 0.642857
     -

3.1 Pole and zero
-----------------

The pole lies 0.00079 (tt), 0.00089 (ff) and 0.00077 (ss) below 9/14.
With the OTA's measured dc gain (64.85, 63.86 and 65.64 dB at 0.6 V
output, doc/ota.rst), the charge equation of the architecture plan,
section 4.1, gives 1.06/A, or 0.00060, 0.00068 and 0.00055. The measured
shift is therefore 1.3 to 1.4 times the plan's. The charge equation leaves
out the hold phase, in which Cn samples an output that the OTA holds
through Ch with its own finite-gain error, and the settling of each phi2.
Neither was separated by a run. The zero lies 0.00007 (tt), 0.00016 (ff)
and 0.00005 (ss) below 9/14, where the plan's equation leaves it
unchanged. Its cause (switch charge, or coupling of the Cn plates) was
not traced, because the coefficient stays within the window.

The phase-fitted k equals the mean of the fitted pole and zero within
8e-6 at every corner, so k moves by about half the pole's shift. This is
the rate of -0.53/A that the reviewer's model of the booster review gave,
rather than -0.85/A of the behavioural run. The coefficient sits 0.23 to
0.39 of the rounding error above the scipy value, inside the window,
and its numerical spread (section 2.3) is about 0.02.

3.2 Planted fault extra_unit_both
---------------------------------

The fault adds one unit to the n group of side p in the schematic, so
that side's ratio is 10/14 (``tests/faults/extra_unit_both.patch``). The
timed run of section 5 on commit 6b1a9b9 found it in
phase_deviation/schematic at 6.77 to 6.79 deg over tt, ff and ss, against
1.0 deg, and the run of doc/ota.rst, section 3, on commit c5d1d1f at
6.77 to 6.79 deg again. In the CI run on commit 25082d3 it was one of the three faults
caught (faults 3 of 4, cmfb_quarter being the listed miss). An ideal section whose differential
response is the mean of one side at 10/14 and the other at 9/14 gives
7.46 deg at bin 5. The layout half of the fault comes with the section
layout.

4. Second sources
=================

Each kind of figure is compared once with a hand calculation or a second
simulation, as listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - second source
     - result
   * - gain and phase
     - the ideal H of 9/14 at bin 25 (z^-1 = -j) by hand, against
       ``response.ideal``
     - ``tests/test_response_measure.py::test_ideal_at_quarter_rate_by_hand``;
       \|H\| = 1 and phase -90 - 2 atan k = -155.47 deg
   * - gain and phase
     - the tone of bin 25 alone (``benches/response_tone.sp``, same
       stimulus otherwise), run by ``signoff sim signoff/allpass.toml
       response_tone --schematic --corner tt``
     - H at bin 25 alone: gain -0.0042 dB, phase error +0.0341 deg. In the
       11-tone run at tt: -0.0042 dB and +0.0349 deg. Both runs were made
       on the working tree that became commit 6b1a9b9
   * - coefficient_error
     - synthetic responses of known k, and of a pole apart from the zero,
       through the same fits
     - ``tests/test_response_measure.py::test_known_coefficient_fitted``
       and ``test_pole_and_zero_fitted_apart``
   * - coefficient_error
     - y[n] paired one and three samples late against x[n]
     - ``test_late_pairing_shows``: a phase error of -360 d b/100 degrees
       at bin b for a delay of d samples
   * - thd_db
     - a synthetic y[n] with a second harmonic at -70 dB and a third at
       -60 dB, and one with a ninth harmonic that folds
     - ``test_thd_of_known_harmonics`` and ``test_folded_harmonic_counted``
   * - thd_db
     - ngspice's fourier of the same samples in every run
     - within 0.07 dB of thd_db at every corner (section 3)
   * - harmonic levels and tone_vpk
     - synthetic y[n] with known levels, and tones of 0.3 and 0.05 V peak
       (the second on a 0.6 V offset)
     - ``test_harmonic_levels_listed`` and
       ``test_tone_amplitude_of_a_known_tone``
   * - harmonic levels, tone_vpk and thd_db
     - ideal sources of 0.25 V peak at bin 15 with a second harmonic
       60 dB and a third 80 dB below it (``tests/cases/response_measure/thd_tone.sp``),
       recorded and analysed by ngspice as in the thd bench
     - ``test_thd_against_fourier_of_a_known_tone``. Its deck, run by
       ngspice with the post script on commit 41d0168, gave tone_vpk
       0.25 against fourier line 15 of 0.25, levels -60.00 and -80.00 dB,
       and thd_db -59.9568 against thd_fourier_db -59.9569 (hand value
       -59.9568)

The capratio bench's k_effective of the extracted arrays is the other
second source of the coefficient that the architecture plan names. It
needs the section's layout, so it is not compared here. The arrays alone
give k_effective = 0.642845 at tt (doc/primitives.rst).

5. Sign-off time on two cores
=============================

The plan budgets 80 CPU-minutes for the whole sign-off on two cores
(architecture plan, section 8), of which 10 are for the response, thd,
startup and pd benches at three corners and 25 for the planted faults. A
whole ``signoff run signoff/allpass.toml -j 2`` was timed on two cores of
this machine (``taskset -c 0,1``), under ``/usr/bin/time``, twice, and a
third time after the CMFB change of doc/ota.rst, section 1.4. The times
of each check are those of the run's report, and the CPU time is that of
the whole process tree.

.. list-table::
   :header-rows: 1

   * - run
     - drc, lvs, pex (s)
     - spec (s)
     - faults (s)
     - wall (min)
     - CPU (min)
   * - commit 6b1a9b9, startup bench with three CMFB sizes
     - 217
     - 1638
     - 1092
     - 45.5
     - 83.4
   * - commit 25082d3, startup bench at full size only
     - 168
     - 1305
     - 719
     - 33.7
     - 58.5
   * - commit 373a4c1, CMFB change and the new startup bench
     - 406
     - 1810
     - 1002
     - 46.9
     - 83.5

drc, lvs and pex run side by side, so their times overlap. Each run
shared the machine's other six cores with other work (a faults-only
sign-off during the first, a CI run during the second). In the first
run the section benches took the CPU times below, each the sum over
tt, ff and ss (and 85 C for pd) of the time from the writing of each
run's deck to the last line of its log.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time per run (us)
     - CPU (s)
   * - response
     - 131
     - 619
   * - thd
     - 287
     - 1272
   * - startup, three CMFB sizes
     - 6 x 38
     - 941
   * - pd, 27 C and 85 C
     - 14
     - 89
   * - ota_gain, ota_step, cmfb
     - 1 to 16
     - 139

These benches alone take 51 CPU-minutes against the 10 that the plan
gives them, because the section simulates at about 1.5 s of CPU per
microsecond with a 5 ns maximum step, five times the 0.3 s that the
plan's probe runs gave. The faults add the response or startup bench at
three corners each (bias_mirror_double and extra_unit_both through the
response bench, cmfb_quarter through startup). The half and quarter
start-up cases feed no row, so they were moved to a bench of their own
(startup_cmfb) that ``signoff run`` leaves out, which removes four of the
six 38 us transients from the spec and from cmfb_quarter. The second run
took 58.5 CPU-minutes and 33.7 minutes on two cores, inside the plan's
total of 80 CPU-minutes and the 60 minutes of CI. Its response, thd,
startup and pd benches still took 37 CPU-minutes (528, 1267, 336 and
98 s) against their 10, and the faults at most 24 (twice their 719 s)
against 25 with no layout rebuilt or extracted. The noise and mc
benches, with 22 CPU-minutes of the budget, and the layout halves of the
faults do not exist yet. The budget of R6 is
therefore not met, and it stands in the pending list as
sercaplayout:ci:signoff_time with these figures. A 10 ns maximum step
would save about a quarter of the simulation time (section 2.3).

The third run, on commit 373a4c1 (the tree of commit c5d1d1f with
documents changed), shared the machine with a ``.ci/run`` of the same
commit held to two other cores (``taskset -c 2,3``), which took 57.3
minutes in all, 45.1 of them in its sign-off stage. Its section benches
took the times below, each the sum over the corners of the time from the
writing of each run's deck to the last line of its log. Beside them are
those of a ``signoff run --only spec -j 2`` of commit d212703, before the
change, on two more cores (``taskset -c 4,5``) during the last part of
the third run and after it.

.. list-table::
   :header-rows: 1

   * - bench
     - commit d212703 (s)
     - commit 373a4c1 (s)
   * - response
     - 696
     - 826
   * - thd
     - 1480
     - 1717
   * - startup
     - 345
     - 399
   * - pd, 27 C and 85 C
     - 124
     - 153
   * - cmfb, ota_gain, ota_step
     - 161
     - 199

Every bench took 16 to 24 % longer in the third run, the pd and OTA
benches too, whose circuits and decks the change leaves as they were.
The difference is therefore taken as the load on the machine rather than
the change. The
startup bench alone, run per corner with the old and new bench side by
side, costs 10 to 12 % less after the change (doc/ota.rst, section 4).
The third run took 83.5 CPU-minutes, over the plan's total of 80, and
the faults took 1002 s on two cores against their 25 CPU-minutes.
The two earlier runs were made in an earlier session and are not
compared here bench by bench. The budget of R6 is not met, and it stands
in the pending list with these figures.

6. Not covered
==============

The items below were not run or not built in this step.

* The response and thd benches on the extracted netlist, the capratio
  comparison of the coefficient and the layout half of extra_unit_both
  wait for the section layout (step 7).
* Mismatch, the fs and sf corners, and temperatures other than 27 C were
  not simulated for the response, thd and coefficient figures.
* The pole and zero shifts beyond the plan's charge equation (section
  3.1) were not separated into their causes.
* The single-tone comparison was run at tt only, and the time-step
  comparison at ff only.
* Distortion was measured at one tone and one level. Larger swings and
  other input frequencies were not run.
