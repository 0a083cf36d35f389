================================
sercaplayout design review table
================================

1. Introduction
===============

sercaplayout proves its layout primitives on a fully differential,
first-order all-pass switched-capacitor section with its own folded-cascode
OTA (the architecture plan, section 4). The plan was reviewed before design
work began. The first review raised findings R1 to R14, each with a
severity, a failing case, a fix now in the plan and the test or run that
must cover it. A second review of the plan raised three cases, S1 to S3. It
worked by reading only, and nothing was simulated for it.

This table names each finding by its number, together with the test or run
that covers it, or the step of the plan that will add that test or run.
Steps are those of the architecture plan, section 9 (Order of work),
numbered 1 to 8. Section numbers in the fix column also refer to the
architecture plan.

The project stands at step 3. The kit's nmos, pmos and cmim PCells are
drawn as leaves by KLayout in batch, and rppd leaves can also be drawn.
Five primitives exist. The guard_ring primitive draws closed ptap and
ntap rings. The transmission_gate primitive places nmos and pmos in
parallel, with half-size dummies on both terminals driven by the opposite
phase. The capacitor_array primitive places cap_cmim units of both sides
in common centroid inside a dummy ring. The differential_pair primitive
places two sides in an ABBA finger order with tied-off end dummies inside
a tap ring, and the cascode_mirror primitive places a low-voltage cascode
mirror of an integer finger ratio in two rows of one palindromic order
inside a tap ring. The test cells tgate_dummies, tgate_plain, tgate_long,
nmos_ring, pmos_ring, main_array, cmfb_array, cap_arrays, pair_pmos,
pair_nmos_plain, mirror_nmos and mirror_pmos pass the kit's DRC and the
LVS by Magic and netgen under ``signoff run signoff/allpass.toml``, and
the kit's KLayout LVS (``make klvs``). Two of the three layout rules of
section 6.4 exist (``sercaplayout.rules``, device_under_array and
guard_ring_closed), ``make rules`` runs them on every test cell, and the
planted fault guard_gap is caught by them in ``signoff run``. The
coefficient step (``sercaplayout.coefficients``) and the capratio bench
exist, and the capacitor_ratio row is met on the extracted arrays. CI
(``.ci/run``) prints the time of each stage. Step 4 has added the OTA with
its bias, CMFB, reset register and power-down, and the section's network
around it, as schematics (doc/ota.rst). The supply_current, startup and
powerdown_current rows and the OTA's own rows are judged on the schematic
by the benches ota_gain, ota_step, response, pd and startup. Step 5 has
added the response bench proper (11 tones, H = DFT(y)/DFT(x), the
phase-fitted coefficient with pole and zero), the thd bench and the
schematic half of the planted fault extra_unit_both, and the
gain_deviation, phase_deviation, coefficient and thd rows are judged on
the schematic too (doc/response.rst). The CMFB capacitors were then resized
(Cc of two units and Cs of six per side), so that the section starts
within the limit over an input common mode of VCMO - 50 mV to
VCMO + 50 mV, and the startup bench runs both ends of that range
(section 6, doc/ota.rst). There is no layout of the OTA or
the section, no clock crossing rule and no noise or mc bench yet. Each of
them stands in the project's pending list with the step that builds it.

2. Findings of the first review
===============================

The findings of the first review are listed below in the project's words.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 20 15

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Covering test or run
     - Status
   * - R1
     - high
     - A plain folded cascode reaches only 46 to 50 dB with the kit's nmos (gm/gds 17 to 33). At a gain of 300 the pole falls to about 0.6395 and coefficient_error lies well above the specification's limit of 1.0.
     - Cascodes regulated by single-transistor boosters, with a gain window of 58 to 70 dB at every corner and output level (sections 3 and 4.3).
     - OTA ac bench at tt, ff and ss with the output at 0.45, 0.6 and 0.75 V.
     - Covered on the schematic. The ota_gain bench (``benches/ota_gain.sp``) holds the rows ota_gain_min (58 dB) and ota_gain_max (70 dB) at tt, ff and ss with the outputs at 0.6 V and apart at 0.45 and 0.75 V (doc/ota.rst, section 3). The layout half waits for step 6.
   * - R2
     - high
     - The ratio 9/14 lies on the upper edge of the coefficient window (0.641517 to 0.642857), and every femtofarad of upward coupling raises k by 1.2e-4. The capacitor ratio row, judged at 1 %, cannot resolve a shift of 0.05 %.
     - The measured k is the phase-fitted all-pass k, printed with the pole and zero fitted apart. The finite-gain shift is aimed at the middle of the window. Net differential upward coupling is kept below 1 fF by symmetric routing, and capratio computes k_effective from the extracted coupling matrix (section 3).
     - Unit test of k_effective with a synthetic 1 fF coupling. coefficient_error on the schematic at three corners. Response bench on the extracted netlist at three corners, with pole and zero.
     - Covered in part. The unit tests of k_effective are ``tests/test_capratio.py::test_summing_node_to_own_output_raises_pole`` (1 fF from a Cn top plate to the output raises the pole by the hand value, 1.17e-4, and leaves the zero) and ``test_cn_top_to_own_bottom_moves_pole_and_zero`` (1 fF on Cn raises pole, zero and k_effective by 1 fF/Cm, 3.28e-4). The capratio bench prints k_pole, k_zero and k_effective of the extracted arrays at tt, ff and ss in every ``signoff run``; the arrays alone give k_effective = 0.642845 at tt, 1.2e-5 below 9/14 (doc/primitives.rst, section 4.4). coefficient_error is now judged on the schematic at tt, ff and ss by the response bench (``benches/response.sp``, post script ``sercaplayout.measure.response``), which prints the phase-fitted k with the pole and zero fitted apart (doc/response.rst, section 3). The response bench on the extracted netlist waits for the section layout (step 7).
   * - R3
     - high
     - Quartering Cc and Cs keeps the CMFB refresh factor at 0.5, and the preload leaves only (V_needed - V_bias) Cg/(2 Cc) at release. The cmfb_quarter fault can therefore leave start-up near 3 us. A quarter of two units cannot be drawn.
     - The CMFB capacitors sit in an array of their own with their own unit, whose side the patch halves. The fault is tried on the schematic first and is listed as a miss if it escapes. The reset is never weakened (sections 4.2, 4.5 and 7.4).
     - Startup bench at three corners with the CMFB capacitors at full, half and quarter size.
     - Covered on the schematic, and the fault escapes as foreseen. The startup bench runs both cases with the CMFB capacitors as drawn, and the bench startup_cmfb (``benches/startup_cmfb.sp``) runs them with the unit side scaled by 1/sqrt(2) and by 1/2 (settle_us_half and settle_us_quarter). No row uses startup_cmfb, so it is run by hand with ``signoff sim`` and is left out of ``signoff run`` to save sign-off time (doc/response.rst, section 5). The planted fault cmfb_quarter (the unit side halved to 5 um) is not caught by the start-up row, so it stands as the listed miss allpass:faults:cmfb_quarter with the measured times. With Cc of two units and Cs of six (finding C3), start-up took 3.98 us at full, half and quarter size at tt, ff and ss (``signoff sim`` of startup and startup_cmfb on the tree of commit c5d1d1f, doc/ota.rst, section 3.2).
   * - R4
     - high
     - A phi1 wire on Metal2 that crosses the Metal3 lead of a Cn top plate outside the array passes the clock crossing rule, although that net joins the summing node in phi2.
     - Every top-plate net carries a label and the top_plate role. The rule checks all of its wiring shapes and excludes only a switch's own gate over its channel (section 6.4).
     - A test case with a phase wire across a top-plate lead outside the array, which must fail the rule.
     - Not covered yet. Step 7 adds it with the clock crossing rule. The two other rules of section 6.4 exist (doc/rules.rst) and read nets from the layout's labels by KLayout's connectivity extraction, as the clock crossing rule will. They do not cover this finding.
   * - R5
     - high
     - In power-down an ungated start-up branch draws tens of microamperes into the clamps. Long nmos devices below gates pulled to their off rails still leak 22 nA/um at ff and 85 C, which gives 0.7 to 0.9 uA in all.
     - PD gates the start-up branch. A series switch cuts every branch from VDD to ground, and the cut branches use short nmos (sections 2 and 4.4).
     - pd bench on the schematic at three corners, at 27 C and 85 C, with the current of each device listed.
     - Covered on the schematic. The pd bench (``benches/pd.sp``, post script ``sercaplayout.measure.powerdown``) holds powerdown_current at tt, ff and ss and the stretch row at 85 C, and lists each device's current (doc/ota.rst, section 3).
   * - R6
     - high
     - Sign-off on two cores was estimated at 73 to 115 CPU-minutes, or 42 to 63 minutes with the build, against the specification's 60 minutes.
     - A budget of 80 CPU-minutes split by item, a maximum time step in every deck, a short Monte Carlo record and noise sources without nanosecond steps (section 8).
     - Stage times printed by CI, and a timed whole sign-off of the section.
     - Covered in part. ``.ci/run`` prints the time of each stage, every deck sets a maximum time step (``tests/test_benches.py``), and a whole ``signoff run`` of the schematic-level section was timed on two cores (doc/response.rst, section 5). After the CMFB change the timed run on commit 373a4c1 took 46.9 minutes and 83.5 CPU-minutes, over the budget of 80, and a ``.ci/run`` on two cores took 57.3 minutes (doc/response.rst, section 5). The noise and mc benches and the layouts, with their share of the budget, do not exist yet, so the timing must be taken again when they do.
   * - R7
     - medium
     - With inputs at VCMO the start-up row sees only the common mode. With a signal present, the section's pole needs about 11.6 periods from a zero state, and the running phases resample the floating output during power-down.
     - The row is judged per side at VCMO and stated so in the datasheet. Signal switches gated by PD keep the state, and a differential start-up figure is taken with 0.2 V held through power-down (sections 4.4 and 7.2).
     - Startup bench with the 0.2 V differential case, and a hand check of the decay.
     - Covered on the schematic. The startup bench reads both outputs at 0.48 and 0.98 us of every period and takes settle_us as the worse of case low (both inputs 50 mV below VCMO) and case held (a 0.2 V differential input 50 mV above VCMO, applied during power-down). The hand check gives 11.5 periods here (section 7), and ``tests/test_section_measure.py`` holds the script to the hand count of the section's decay. The response and thd benches start their records 30 periods after release, about 2.6 times the 11.6-period decay, and their figures on the schematic at tt, ff and ss (doc/response.rst) show that the section settles to its all-pass response from power-down with a signal present.
   * - R8
     - medium
     - Noise injected at VCMI or VCMO is common mode and cancels. Noise injected at the input passes the all-pass unchanged, so the bench would measure its own stimulus.
     - Noise sources at each sampling switch in the bench's own copy of the extracted netlist, sized from .noise of each phase (section 7.2).
     - Noise bench against the hand figure. A run without the switch sources must drop near zero.
     - Not covered yet. Step 8 adds it.
   * - R9
     - medium
     - The noise budget counted switch kT/C alone (103 uV). With the OTA term it is 139 to 181 uV at a 218 fF unit, against the specification's stretch limit of 150 uV.
     - The full formula is used. Lu is swept over 12, 13 and 14 um, and noise and area are shown against Lu (section 5).
     - .noise of each frozen phase for the hand figure, and the Lu sweep in the datasheet.
     - Not covered yet. Step 4 adds the sweep on the schematic and step 8 the noise bench and datasheet.
   * - R10
     - medium
     - Side-by-side arrays with the OTA below them give a bounding box of 56,400 um2. A 15 um pitch leaves 3.66 um between TopMetal1 plates, less than one bus needs (4.92 um).
     - One 10 by 10 main array, a small CMFB array and a box floorplan with a 90 um strip. The pitch leaves room for a TopMetal1 bus, or the buses move to TopMetal2 (sections 4.2, 5 and 6.3).
     - Area from a rectangle floorplan, and the area row.
     - Covered in part. ``python -m sercaplayout.floorplan`` (``make``, ``build/floorplan.json``) gives the rectangle for Lu of 12, 13 and 14 um from the built arrays, tested by ``tests/test_floorplan.py``. The top-plate lines run on TopMetal2 over the units, so the main array is 160 by 154 um at Lu = 12 um. With the CMFB array below it, as the plan draws it, the rectangle is 61,856 um2, over the stretch limit, because the plan's estimate leaves out the CMFB array's height. With the CMFB array at the foot of the strip it is 39,335 um2 (doc/floorplan.rst). Step 7 adds the area row on the section's layout.
   * - R11
     - medium
     - Doubling only the tail mirror gives 140 uA and passes the supply current row. Doubling the nmos sink mirror is undone by the CMFB.
     - The bias_mirror_double patch doubles the common pmos master mirror that feeds every pmos source (sections 4.4 and 7.4).
     - The fault run, and a recorded schematic run of the tail-only variant.
     - Covered on the schematic. The fault bias_mirror_double (the master mirror's diode halved) is caught by supply_current/schematic. The tail-only variant is recorded in doc/ota.rst, section 3.3.
   * - R12
     - medium
     - trnoise with an NT of 0.5, 1 or 2 ns aborts with "timestep too small" at the first 1 ns phase edge, and a voided run fails the check.
     - NT is kept away from the phase edges, or one value is drawn per half period (section 7.2).
     - Noise bench completing at three corners.
     - Not covered yet. Step 8 adds it.
   * - R13
     - medium
     - During the two-period CMFB reset the common-mode loop is open and the outputs drift towards a rail.
     - The outputs are held at VCMO during the reset (section 4.5).
     - Startup bench reading both outputs every half period from release.
     - Covered on the schematic. During the reset each output is held at its own section input and each summing node at VCMI (the fix of case S1), so the outputs start from the input's common mode, which the CMFB refresh then takes to VCMO (finding C1). The output hold switches (4/0.13 um nmos, 8/0.13 um pmos) keep the outputs within 1 % against the OTA's open common mode. The startup bench reads both outputs every half period from release.
   * - R14
     - low
     - The plan used 0.19 fF/um of cmim edge capacitance (a 225 fF unit, where the model gives 0.04 fF/um and 218 fF) and named mid-rail the transmission gate's best point, where it is the weakest.
     - Numbers and wording corrected (sections 2 and 4.3).
     - capratio hand check with 1.5 fF/um2 and 0.04 fF/um.
     - Numbers corrected in the plan. The weak point near mid-rail is covered now: ``make characterise`` finds the largest on-resistance of every switch test cell between 0.60 V and 0.71 V at tt, ff and ss. The capratio hand check is ``tests/test_capratio.py::test_main_array_against_hand_value`` (14 units of 217.92 fF at tt and 196.32 fF at bcs, 1.5 fF/um2 and 0.04 fF/um, within 0.1 %), with ``tests/test_capacitor_array.py`` taking the same unit value from the drawn MIM squares of the built cells.

3. Cases of the second review
=============================

The three cases of the second review are listed below. S1 and S2 are
built into the startup bench. S3 is not built yet and stands in the
pending list as sercaplayout:case:flicker_noise. The plan does not yet
carry a fix for any of them. The rule column states what the future bench must hold. Where a
case suggests a fix, that fix is one way to meet the rule. The numbers of
each case were checked here only by hand arithmetic (section 7).

.. list-table::
   :header-rows: 1
   :widths: 5 27 28 25 15

   * - No.
     - Failing case
     - Rule for the future bench
     - Hand check
     - Status
   * - S1
     - The state kept for a 0.2 V differential input through power-down is thrown away, because the reset of R13 holds both outputs at VCMO until two periods after release. Each side then starts 0.1 V away from its steady value and decays by k per period. The start-up row at zero input does not see this slower case.
     - settle_us is the worse of two starts, one at zero input and one with a 0.2 V differential input changed during power-down. The reset must not discard the kept state in a way that costs start-up time. One way is to tie each output to its own input during the reset instead of to VCMO.
     - 0.1 V decaying by 0.643 per period falls below 5 mV after 6.8 periods, so about 7 periods. With the two reset periods before them this gives about 9 periods, or 9 us at the 1 us period, as the case states.
     - Built. The reset ties each output to its own section input and each summing node to VCMI, so the capacitors hold the steady state of the held input. The startup bench's held case applies 0.2 V during power-down, and settle_us is the worse of both cases.
   * - S2
     - A bias that never restarts after release can still pass settle_us, because the start-up row judges only whether the outputs stay within 1 % of their steady values.
     - The startup bench must show the section working after release. Five microseconds after release the input is stepped by 0.2 V, and the next samples must follow the charge equation, with a first output change of -k times the step.
     - The first output change is -0.129 V for a 0.2 V step. The next sample lies 0.011 V below the level before the step.
     - Built. The startup bench steps the input by 0.2 V 5 us after release, and settle_us is replaced by the whole record when the first output change lies more than 10 % from -k times the step. The ratios measured are listed in doc/ota.rst, section 3.
   * - S3
     - OTA flicker noise is slow, so the same value reaches the section in both phases and sees a gain of 6.4 at dc. White sources drawn apart in each half period see only 2.3, so they understate the flicker part about threefold. With 20 uV of flicker noise at the OTA input and 130 uV from everything else, the bench would report 138 uV and pass the specification's stretch limit of 150 uV, while the output noise is about 182 uV.
     - OTA flicker noise must not be injected as white noise. Its input-referred spectrum is weighted by the section's noise transfer (6.4 at dc) from a stated lower frequency and added in power to output_uvrms.
     - 32/5 = 6.4 and 2.30 come out, a ratio of 2.78. With the case's 20 uV of flicker noise at the OTA input and 130 uV from everything else, the white sources give the square root of 130^2 + (2.30 x 20)^2, or 138 uV, and the true figure is the square root of 130^2 + (6.4 x 20)^2, or 182 uV.
     - Not built yet. Step 8 adds it to the noise bench.

4. Review of the OTA booster change
===================================

The change of the plan to replica-biased single-transistor boosters was
reviewed by one reviewer who had no part in it. The findings are listed
below in the project's words, with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Covering test or run, and status
   * - B1
     - high
     - In power-down the replica's target falls to ground with the core, so a pmos replica conducts fully into its diode node, which power-down pulls down, and a floating folding node turns each pmos booster on into its pulled-down cascode gate. Boosters and replicas then draw about 6 to 10 uA in all, against the 1 uA row.
     - Every pmos booster and pmos replica has a series switch of its own at its source, no pull completes a path from VDD to ground, and the target resistor has its own switch (section 4.4).
     - Covered on the schematic. The pd bench lists every device's current at each corner and at 85 C, and ``tests/test_schematic.py::test_boosters_have_their_own_source_switch`` holds the switches in the netlist. powerdown_current is met at tt, ff and ss (doc/ota.rst, section 3).
   * - B2
     - high
     - With the CMFB reset holding both outputs at VCMO while the signal switches run, a 0.2 V differential input held through power-down restarts from a zero state and needs about 9 us, so any held input above about 40 mV fails the 5 us row. This is case S1 of the second review.
     - During the reset the outputs are held at levels from which the section starts within the limit with a held or changed input, and settle_us is the worse of the VCMO and held-input cases (sections 4.5 and 7.2).
     - Covered on the schematic. Each output is tied to its own section input and each summing node to VCMI during the reset, and the startup bench's held case applies 0.2 V during power-down (doc/ota.rst, sections 1.3 and 3).
   * - B3
     - medium
     - The nmos booster of each pmos cascode, with its source at ground, has about 0.95 V between gate and source and its drain at 0.30 to 0.35 V, so it sits in triode with a gm/gds near 1, gives almost no boost and draws several times its planned current.
     - The booster's source is raised on a matched level, with the replica's drain at the booster's drain level, or a folded booster with a pmos input is used (section 4.3).
     - Covered on the schematic. A raised source alone was found not to be enough, because the saturation of this booster depends on its gate and drain levels, which the cascode sets. The booster is the shortest nmos of the kit on a shared rppd level, and the pmos cascodes are wide, in their own wells, so that the booster is saturated. The row ota_booster_margin holds every booster's drain-source voltage above saturation at every corner and output level, and the ota_gain bench prints each booster's gm/gds and region at the level of least gain (doc/ota.rst, section 3). A pmos common-source booster with its gate on the cascode source was tried first and carried 1 to 180 nA, too little to be fast.

5. Review of the OTA schematic
==============================

The OTA and section schematics of step 4 were reviewed by one reviewer who
had no part in them. The reviewer read the netlists, the benches and the
plan, and ran short ngspice runs of its own. The findings are listed below
with what was done about each. The reviewer found no high-severity fault,
and found the signs, the switch phases, the gain, settling, power-down and
THD sound (one tone at fs/16 gave a fitted k of 0.64241 at tt and 0.64244
at ss, and a THD of -95 dB and -100 dB, in the reviewer's run).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 47

   * - No.
     - Severity
     - Failing case
     - Action and status
   * - V1
     - medium
     - The reset ties each output to its own input, so Cc and Cs take the input's common mode. With the input common mode 60 mV below VCMO, start-up at ss took 5.48 us, and 4.48 us at 40 mV below (reviewer's runs).
     - Repaired. The plan now asks for start-up within 5 us over an input common mode of VCMO - 50 mV to VCMO + 50 mV (architecture plan, section 4.5). Cc is two CMFB units and Cs six per side, so each refresh leaves 0.25 of the error, and the startup bench runs the two ends of that range. The row holds at tt, ff and ss on the schematic, with 3.98 us in the worst case (section 6, finding C1, and doc/ota.rst, section 3.2), and the pending case sercaplayout:case:input_common_mode is removed.
   * - V2
     - medium
     - The start-up script took each side's steady value as its last output less half the input step, which assumes that the common mode does not move with the output level. At ss it moved 2.2 mV, 37 % of the band, and one side was reported settled 2 us late.
     - Repaired. The steady common mode is now the last read of its phase before the step, which must move by less than a quarter of the band over the last period, and only the differential part is taken from the end of the record. ``tests/test_section_measure.py::test_common_mode_shift_after_the_step`` and ``test_common_mode_drift_edge`` cover it.
   * - V3
     - medium
     - No bench exercised the CMFB's refresh; with the eight Cs switches removed every bench still passed.
     - Repaired. The cmfb bench steps VCMO by 20 mV after the reset and the project's row cmfb_refresh holds the common-mode error five periods later below 10 % of the step. With the Cs switches removed it gives 100 % and fails (run on a copy of the tree).
   * - V4
     - low
     - The nmos booster of the pmos cascodes left saturation at the fs corner (margin -9 to -13 mV), and about 15 mV of its threshold mismatch takes 30 mV of margin.
     - Repaired in part. The pmos cascodes were widened from 32 to 64 um, which gives a margin of 64, 53 and 81 mV at tt, ff and ss and 14 and 35 mV at fs and sf. Mismatch was not simulated; at fs the margin is about one sigma of the booster's threshold.
   * - V5
     - low
     - The register releases one to two periods after pd falls, not two as the documents said.
     - Wording corrected in the schematic and doc/ota.rst. Other alignments of pd against the phases were not simulated.
   * - V6
     - low
     - The pd bench's comment said that a running signal switch would show as input current, which the bench does not measure.
     - Comment corrected.
   * - V7
     - low
     - The start-up branch carries about 0.5 uA while the core runs, and in power-down the off kick device joins a pulled-up and a pulled-down node, 12.5 nA at ff and 85 C.
     - Accepted and stated in doc/ota.rst, sections 1.2 and 1.4.
   * - V8
     - low
     - The documents gave figures of an earlier netlist.
     - The figures of doc/ota.rst and signoff/pending were taken again from one run of the current tree.

6. Review of the CMFB change and the OTA layout plan
====================================================

The change of the plan to start-up over the input common-mode range
(architecture plan, section 4.5) and its OTA layout plan (section 6.3)
were reviewed by one reviewer who had no part in them. The findings are
listed below in the project's words, with the run that covers each. C2
and C4 concern the OTA layout, which does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Covering test or run, and status
   * - C1
     - high
     - With Cs at three times Cc and the inputs 50 mV above VCMO at ss, the outputs lie in the band from 3.48 us, but the common mode still moves 2.5 mV over the last period before an input step at 5 us, more than the start-up measure's steadiness test allows, so settle_us reads 6.48 us. A pd that falls just after phi1 delays the release by one more period.
     - The first input change comes 8 us after the release, settle_us is still judged against 5 us, the steadiness test and step check are unchanged, and the late pd is a case of the bench (section 4.5).
     - Covered on the schematic. The startup bench (``benches/startup.sp``) runs case low (inputs 50 mV below VCMO, pd falling early in a period) and case held (0.2 V held 50 mV above VCMO, pd falling 5 ns after phi1), with the input step at 10.5 us, 8.5 and 8.0 us after the two releases. The post script reads each case's release from its own pd and refuses a missing case. settle_us is 3.98 us at tt, ff and ss (case held; case low 3.48 us), on the tree of commit c5d1d1f (doc/ota.rst, section 3.2). The steadiness test and step check are unchanged. The steady value is now taken 16 periods after the step rather than 12. At 12 the section's step response still held about 1 % of the step, and synthetic records of settle times one read either side of 5 us came out one read off, in both directions. At 16 they come out as counted by hand (``tests/test_section_measure.py::test_settle_at_the_limit_at_the_bench_end``).
   * - C2
     - medium
     - 8 fF from each summing node to its own output, equal on both sides, takes the fitted k to 0.642872 at ss, above the window, and a comparison of totals between twin nets does not see it.
     - A budget of 0.5 fF on each input's coupling to its own output less its coupling to the other, read apart by the twin check (section 6.3).
     - Not covered yet. The twin check and the OTA layout come in step 6.
   * - C3
     - medium
     - Cs of twelve units with Cc of four gives a CMFB array of 84.6 by 130.4 um, which leaves 19 um of the strip for the OTA at Lu = 12 um.
     - Cc of two and Cs of six units keep the 16-unit array and its phi1 load (sections 4.5 and 6.3).
     - Covered. The design file gives Cc 2 and Cs 6 per side in the same 4 by 4 array of 10 um units (doc/generated/array_placement.rst). cmfb_array and cap_arrays pass drc, lvs and pex, and the capratio bench gives a worst CMFB ratio error of 0.084, 0.093 and 0.076 % at tt, ff and ss (``signoff sim signoff/allpass.toml capratio`` on the tree of commit c5d1d1f). The floorplan table is unchanged. The larger Cg/(2 Cc) term moved the output common mode by at most 3.3 mV when the register let go (doc/ota.rst, section 1.4).
   * - C4
     - medium
     - The first block table cut the beta-multiplier loop between two block cells, left the booster-gate pulls without a block, and gave the phase route to the section's switches no owner.
     - The core, master and CMFB reference stand whole in ota_bias, the five booster-gate pulls in ota_amp, and the phase route belongs to the section floorplan and its crossing rule (sections 6.3 and 6.4).
     - Not covered yet. The block cells come in step 6 and the crossing rule in step 7.
   * - C5
     - medium
     - Both start-up cases at three input common modes add about 22 CPU-minutes to the sign-off.
     - Two cases only, one at each end of the range, with a shorter power-down (section 4.5).
     - Covered. The bench runs two 27 us transients per corner in place of two of 38 us, with pd released after 2 us. Run alone per corner under ``/usr/bin/time``, it took 154.6, 157.9 and 178.4 s of CPU at tt, ff and ss on commit c5d1d1f, against 173.8, 179.9 and 196.0 s for the bench of commit d212703 (doc/ota.rst, section 4). The sign-off time is given in doc/response.rst, section 5.

7. Review of the register repair, the duty-cycled start-up and the sign-off budget
==================================================================================

Review runs on the schematic found that the reset register could keep the
section in reset for good, that ngspice had aborted when pd was asserted
at a period boundary while the section ran, and that the section's benches
cost more and move more with the time step than the plan assumed. The plan
changed in its sections 4.5, 4.6, 5, 7.2 and 8, and one reviewer who had no
part in it raised findings D1 to D5. The register finding and D2 and D4 are
covered by the register repair. D1, D3 and D5 belong to the work on
sign-off time and to the noise bench, and are listed here without a
covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Covering test or run, and status
   * - Runs
     - high
     - The register alone (four latches, the pd inverter, 20 fF on q2) never let go at fs and 27 C or at ss and 85 C, and the startup bench read 25 us at ss and 85 C. When phi1 rose, the third latch's input gate pulled the second latch's output, which was also its storage node, down through its own feedback gate.
     - Each latch keeps its output out of its storage loop, and its keeper is clocked off while the input gate conducts. A register bench drives the register alone at the five process corners and three temperatures (section 4.6).
     - Covered on the schematic. The register bench (``benches/register.sp``, ``sercaplayout.measure.register``) runs eight releases a transient, both gaps, early, inside and late in each phase, with the complementary phases skewed by 0.5 ns either way, at tt, ff, ss, fs and sf at -40, 27 and 85 C. The row register_releases holds its count of releases that came late, early or never at 0. On the first latch the bench counted 6 of 120 (3 of 8 at fs and 27 C and at ss and 85 C, none elsewhere), and on the present latch 0 of 120 at a 5 ns step and at a 1 ns step (doc/ota.rst, sections 1.6 and 3.5). The planted fault register_fight restores the first latch, and the row must catch it in every sign-off. The startup bench gives 3.98 us at ss and 85 C and at fs and 85 C.
   * - D2
     - medium
     - fs and sf as corners of the section's configuration would judge every locked row at five corners and cost 148 to 210 CPU-minutes.
     - fs and sf never enter the section's configuration, and the register bench sweeps its own corners and temperatures (section 4.6).
     - Covered. signoff/allpass.toml keeps tt, ff and ss. The register bench is a command bench whose row runs at tt with a reason. From the tt header that signoff gives, it writes the MOS and diode sections of each of the five process corners and each temperature itself. The by-hand runs at fs and sf of doc/ota.rst, section 3.5, use signoff/corners.toml, which includes signoff/allpass.toml and adds the two corners. CI never runs it.
   * - D4
     - medium
     - The planned cycled case asserted pd in the middle of a phase, which ran through, but the abort had come at a period boundary (7.000 us) on pd_b.
     - pd is asserted at a period boundary in the cycled case, a sweep asserts pd at eight instants at two steps, and the aborting deck stays as a listed case until mended (section 4.5).
     - Covered on the schematic, with one part not reproduced. The cycled case of the startup bench asserts pd at 7.000 us, in the gap after phi2, at tt, ff and ss in every sign-off. The pd_sweep bench (``benches/pd_sweep.sp``) asserts pd at eight instants of a period (both gaps, the middle of every edge of both phases, and inside each phase) while the section runs, and the row pd_sweep_restarts runs it at ss at a 1 and a 5 ns step. Every run finished, and the register let go after every release and cleared at every assertion. The sweep runs on the whole section, because ota_bias and ota_logic are not yet cells of their own. The abort itself was not reproduced on this machine (doc/ota.rst, section 3.6), so its deck stands in tests/cases as a case that must finish, not as a listed miss.
   * - D1
     - high
     - The first budget table left out the fault copies, the register bench and the noise bench's second run.
     - Every item in the table, about 210 CPU-minutes at a 5 ns step (sections 4.6, 7.2, 8).
     - Not covered here. The register bench costs 15 runs of 40 us of the register alone and the pd sweep two runs of 33 us of the section. Their CPU times are given in doc/ota.rst, section 4. The per-bench CPU table belongs to the work on sign-off time.
   * - D3
     - medium
     - coefficient_error moved from 0.35 at 5 ns to 0.18 at 10 ns.
     - A step convergence run decides each bench's step before any record is cut (section 8).
     - Not covered here. The step convergence table belongs to the work on sign-off time.
   * - D5
     - low
     - 64 correlated noise samples give the rms a relative sigma of 13.7 %.
     - 128 samples about the mean of a held dc input, with the confidence band printed (sections 7.2, 8).
     - Not covered. The noise bench does not exist yet.

8. Review of start-up under mismatch
====================================

Review runs with six fixed-seed mismatch samples gave start-up times up
to 5.98 us at tt, ff and ss, against 3.98 us without mismatch, and a
fitted k sigma of 0.00043 at tt. The plan gained a paragraph on the OTA's
offset (its section 4.5) and an mc bench that judges start-up, and one
reviewer who had no part in it raised findings E1 to E5. The offset study
of doc/ota.rst, section 3.8, covers E1, E3, E5 and the study part of E2;
the remedy of E2 was built after the review of section 9, and the
500-sample figure of E4 belongs to later work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Covering test or run, and status
   * - E1
     - high
     - The output offset was first given as 4.6 Vos; Ch carries the summing node's offset into the held output and Cn samples it, so the gains are 6.4 (end of phi2) and 7.4 (end of phi1).
     - Gains of 6.4 and 7.4 in section 4.5; the phi1 swing shift named for the THD row.
     - Covered on the schematic. A source of -8 to 8 mV in series with the OTA's input gave output offsets with slopes of 6.43 and 7.44 (doc/ota.rst, section 3.8.3). The hand estimate of the OTA's offset, 4.65 mV, lies within 1.3 times of the 40-sample Monte Carlo, 3.60 mV (section 3.8.2). The phi1 shift of the THD swing was worked by hand, not run (section 3.8.5).
   * - E2
     - high
     - A true settle within 5 us needs Vos of about 3 mV or less, where the kit's matching gives 2.6 mV of sigma today.
     - An auxiliary pair nulled during the reset heads the remedies, with larger sinks and more pair current as the others; the chosen one is reviewed before it is built.
     - Study covered, remedy open. The measured sigma(Vos) is 3.60 mV at tt (sinks 3.98, boosters 1.85, pair 0.84, sources 0.77 mV, each alone), more than the 2.6 mV of the review, which left out the sinks' gm ratio and the boosters. The offset limit is 4.0 mV, not 3 mV, and sigma(Vos) must lie below 1.08 mV. The auxiliary pair is chosen with its sizes (section 3.8.7). It was then put to one reviewer (section 9 of this table, with what that review did not check) and built (doc/ota.rst, section 1.7), and on commit 0f4687e every one of 40 samples at tt, ff and ss settles at 3.98 us, with sigma(vos_mv) of 0.032 to 0.038 mV in the row offset_mismatch (doc/ota.rst, section 3.9). Covered on the schematic.
   * - E3
     - high
     - The mc bench judged start-up at tt only, where the worst sample was at ss, and the budget left out the pd interval.
     - A lean start-up case (2 us of pd, then 8 us) at tt, ff and ss.
     - Covered on the schematic. The lean case is the bench startup_lean, and the row startup_mismatch runs it with 40 samples at tt, ff and ss in every sign-off (about 3,000 s of CPU, 996 s measured at tt). Since the offset nulling it is met on the schematic in every sample (doc/ota.rst, section 3.9), and it waits in signoff/pending only for the layout. The mc bench itself does not exist yet.
   * - E4
     - medium
     - 20, 40 and 500 samples were named in three places, and 20 passing samples bound the failure fraction only to 14 %.
     - A yield goal (every sample of 40, and 99.7 % of 500), an offset limit, and sigma(Vos) below that limit over 3 and 1.23.
     - Goal and limit stated (doc/ota.rst, section 3.8.4). ``make mc500`` does not exist yet, so the 40-sample figure has not been set against it.
   * - E5
     - medium
     - The coefficient's spread does not come from the offset; capacitor mismatch alone gives about 1.6e-4, so the rest needs a gain spread of several dB.
     - Capacitor-only and MOS-only runs split the spread, with the booster gain as the first suspect.
     - Covered on the schematic. The split runs of 20 samples at tt gave sigma(k) of 0.000372 with capacitor mismatch only and 0.000028 with MOS mismatch only (section 3.8.6). The booster gain is not the source. The schematic draws each capacitor group of m units as one instance, with the mismatch of a single unit, which is sqrt(m) times the spread of independent units; the review's 1.6e-4 is the figure for independent units.

9. Review of the offset nulling
===============================

The remedy chosen by the offset study, an auxiliary pair nulled during the
reset, changes the OTA and the reset register, so its plan (doc/ota.rst,
section 1.7, as first written) was put to one reviewer who had no part in
it, with the requirements of the offset remedy issue. The reviewer ran
probes of the plan's netlist, including a 40-sample start-up run at tt,
and raised findings N1 to N8. The fixes below went into the design before
it was committed, and the plan's section now describes the design as
built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and status
   * - N1
     - high
     - In the 40-sample run of startup_lean at tt, sample 34 aborted at 4.0107 us, the phi1 edge at which the hold closes and the phases resume ("timestep too small", node pd_b). The power-down operating point failed at ss and -40 C, and in four of 40 samples at ss and in the response and startup benches at tt in a first sign-off run of the plan.
     - The new latch X0 took pd_b, the bias's power-down complement, through its input gate, which is open at the operating point and switches at every phi1 edge. The register now makes its own complement of pd (XI0), and pd_b drives only the bias's switches.
     - The five aborted runs (tt sample 34, ss samples 4, 11, 18 and 27) ran through by hand with the fix, and the 40-sample runs at tt, ff and ss of doc/ota.rst, section 3.9, gave a value in every sample.
   * - N2
     - medium
     - ota_settling grew from 301, 277 and 324 ns to 324, 301 and 349 ns (tt, ff, ss), because the pair's tail took 2.5 uA from each cascode branch. The issue allows no row to get weaker.
     - A half-unit pmos source (2/0.5 um, 2.5 uA) on each cascode source supplies the pair's tail current, so the cascodes keep their current. The supply rises by 5 uA instead.
     - The rows before and after the remedy are tabled in doc/ota.rst, section 3.9.
   * - N3
     - medium
     - The hold time came from a probe without an offset, whose gates were equal, so it said nothing about the differential drift. With an 8 mV source, no shunt and gmin of 1e-16, the stored difference decays by 3.3 uV/us at ff and 85 C, from the gate current of the pair, which the models draw and which depends on the gate voltage.
     - The hold time is restated from runs with a stored correction and no shunt, as the time constant of the correction's decay (doc/ota.rst, section 1.7). A thick-oxide pair was rejected, because sg13_hv_nmos needs 0.57 V between gate and source at 2.5 uA at ff and 85 C, which leaves 0.07 V for the tail. The storage capacitors stay at 0.5 pF.
     - Runs of the lean case without a shunt at ff and 85 C and at tt and 27 C (section 1.7). The limit that a run's length puts on the offset is a datasheet figure, not a row.
   * - N4
     - medium
     - In running, the output common mode fell by 5 to 6 mV (0.595 V at tt), because the sinks at the reference level still carried 30 uA where 27.5 uA were needed, and the CMFB is proportional.
     - Fixed by the half-unit sources of N2: the sinks again carry what the reference sets.
     - The common mode of the lean case at the end of the record, section 3.9.
   * - N5
     - low
     - The plan gave no range. At ss and -40 C a 15 mV offset with a 0.3 V held input was still being nulled at the end of the interval, and the gate-to-input ratio there is 5.7, not 4.2.
     - The range (about 15 mV, the pair's 5 uA over the input pair's gm, about four sigma) and the slowest nulling are stated in section 1.7.
     - The runs at ss and -40 C with 15 mV of either sign (section 1.7).
   * - N6
     - low
     - No row proves that sigma(Vos) lies within the study's limit of 1.08 mV; ota_offset keeps giving the offset before the nulling.
     - A row offset_mismatch holds the sigma of startup_lean's vos_mv over the same 40 samples at tt, ff and ss to 1.08 mV.
     - signoff/allpass.toml; figures in doc/ota.rst, section 3.9.
   * - N7
     - low
     - The pair puts its drain noise on the cascode sources, about a quarter of the input pair's gm, with the flicker noise of a 2 um2 nmos.
     - Estimated in section 1.7. The noise bench of step 8 must include it.
     - Not run; the noise bench does not exist yet.
   * - N8
     - low
     - The plan's text said that a rise of the stored gates limits the tail's headroom; a fall does. The common mode moved by 1.4 mV during the nulling at ss and -40 C, not by 3 to 6 mV at every corner.
     - Corrected in section 1.7.
     - Text.

The reviewer found these to hold: the decoding as written, the register
bench with its new expectation (120 releases, none failed), the pd sweep
at ss with a 1 ns step, the nulling at ss and -40 C with 12 mV of either
sign and at ff and 85 C with -12 mV, the shortest bias start (release at
2.005 us at ss and -40 C, vbn within 0.5 mV after 0.2 us), the gain and
booster margins at stored gate states, the supply in the lean case, and
the 39 samples at tt that finished (every one 3.98 us, sigma(vos_mv)
0.034 mV). The reviewer did not check the Monte Carlo at ff and ss, the
full startup bench, the response, coefficient, THD and CMFB rows, the
power-down current, charge injection alone, the glitch widths at the
phase edges, leakage mismatch, or pd asserted during the nulling (read
from the logic only).

10. Review of the register's clock skew and the supply's spread
===============================================================

Review runs of the register with its outside complements skewed by 1 ns
found a race that releases one period early, and runs that stop ngspice
at a 5 ns step. The plan changed in sections 4.6 and 5, and one reviewer
who had no part in it raised findings G1 to G4 (Design review of the
first-release plan, section "Review of the register's clock skew and the
supply's spread"). G2 and G3 concern the bias and belong to the bias
repair, which is still open. The table below gives each with the runs
that cover it (doc/ota.rst, sections 3.10 and 3.11).

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 25 35

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covering test or run, and status
   * - G1
     - high
     - Latches on alternating phases, the first remedy, release one period late for a pd that falls in the gap before phi1. With the outside complements, X0 and X1 were both open for the length of a phi1_b lag at the fall of phi1.
     - The register makes its own complements of phi1 and phi2 (ck1_b, ck2_b), each a NOR with pd so that the running phases draw no VDD current in power-down, and aux takes ck2_b. The latch's clocked keeper was replaced by a static one of long devices with a clear device on pd, because the clocked keeper's floating stack nodes stopped ngspice on ck1_b at a 5 ns step.
     - The register bench with 24 releases, inside each phase with phi_b 1 ns late and early, at five corners and three temperatures: 45 of 360 releases one period early on the netlist of commit b0119d5, none on commit 4b76fe0 (rows register_releases, register_sequence and register_halt). The review's stimulus runs through at 5 and 1 ns at tt and 27 C and at tt and -40 C (``tests/test_ota.py::test_review_register_stimulus_runs_through``). doc/ota.rst, section 3.10.
   * - G4
     - low
     - aux was decoded from the outside phi2_b, and halt rises a decode delay after m1.
     - aux takes ck2_b. The phase gates stay as they are.
     - The register bench's decoded-sequence figures (doc/ota.rst, section 3.10), rows register_sequence and register_halt: at 5 ns at the fifteen pairs on commit 4b76fe0 the storage switches open 21.13 ns or more before the hold closes, and halt covers every nulling interval; at 1 ns only tt at three temperatures was run on that commit (21.29 ns or more).
   * - G2
     - high
     - The supply's spread under mismatch comes from the whole constant-gm core and the master mirror: 8 of 40 samples over 150 uA at ff.
     - Five times the gate area of the core's devices at the same W/L, with the copies that share their sizes. Not landed: candidates in copies of the tree stopped ngspice in one run each (doc/ota.rst, section 3.11).
     - Open. Row supply_mismatch (40 samples at tt, ff and ss, at most 150 uA), unmet on the present netlist (164.56 uA at ff, sample 19; ``.ci/run`` of commit 0d28af8) and in signoff/pending. Split by group at ff: core 7.41 uA, master 1.95 uA, rest 0.61 uA of sigma, with hand estimates 12.2, 3.1 and 0.5 uA. The candidate gave 133.1, 143.3 and 122.8 uA at most at tt, ff and ss (doc/ota.rst, section 3.11).
   * - G3
     - medium
     - Without mismatch the supply exceeds 150 uA at 85 C and at ff with the low resistor corner.
     - The row holds the three sign-off corners at 27 C in every sample; the datasheet gives supply against temperature and resistor corner.
     - The table of doc/ota.rst, section 3.11, from ``signoff sim signoff/rescorners.toml startup_lean`` at nine corners and three temperatures, before and for the first candidate; no row judges it. The datasheet is not built yet.

11. Hand arithmetic
===================


The numbers below were worked by hand in a scratch Python session from the
charge equation of the architecture plan, section 4.1, with m = 14, n = 9
and k = 9/14 = 0.642857. No circuit was simulated. In sampled form the
equation reads y[n] = k y[n-1] + x[n-1] - k x[n].

Start-up decay (R7 and S1). A 0.2 V step from a zero state gives
y[n] - 0.2 V = -(1 + k) 0.2 V k^n, which falls below 1 % of the final value
after 11.5 periods. The first review states 11.6. A residue of 0.1 V per
side falls below 5 mV after ln(0.05)/ln(k) = 6.8 periods. Added to the
two periods of the CMFB reset, start-up with a held 0.2 V input takes
about 9 periods (9 us), against the specification's 5 us.

Input step after release (S2). A step of 0.2 V at x[n] changes y[n] by
-0.643 x 0.2 V = -0.129 V. The following samples lie 0.011 V below and
0.064 V above the level before the step, and they approach 0.2 V above it.

OTA noise transfer (S3). A slow OTA input error v sits on the summing node
in both phases. In phi1 the hold capacitor places it on the output that Cn
samples, and in phi2 it adds (m + n) v to the summing node charge. Then
(m - n) y = (m + 2n) v at dc, a gain of 32/5 = 6.4. With independent draws
a in phi1 and b in phi2, y[n] = k y[n-1] + (n/m) a + ((m + n)/m) b, and the
rms gain is the square root of ((9/14)^2 + (23/14)^2)/(1 - k^2), which is
2.30.
