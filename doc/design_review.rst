..
   ===========================================================================
    design_review.rst  --  design review findings and their coverage
   ===========================================================================

=============
Design review
=============

1 Order of work
===============

The first release is built in the steps below, each carried through layout
and sign-off in CI. The step numbers of this page and of the other documents
refer to this table.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Content
   * - 1
     - Technology, exporter, lv NMOS unit, mos_array, cross_pair and the p
       guard ring, with ``signoff run`` on the tiles in CI
   * - 2a
     - lv PMOS unit, ntap unit, n guard ring, cmim unit and cap_array as
       tiles. Rectifier schematic, held to its rows by pce24 and its drive
       search in CI.
   * - 2b
     - Whole rectifier layout, extraction, the secondary retuned, the
       tuning-margin runs and the swapped-gates fault
   * - 3
     - Finger study, the secondary retuned for the chosen unit, and pce60
   * - 4
     - hv units, mirror, diff_pair, the pseudo-resistor unit, and the
       amplifier schematic with every bench at every corner and crossing
   * - 5
     - Whole amplifier layout, extraction and both amplifier faults
   * - 6
     - Corner crossings on the extracted netlists, fill and the density
       rules on both blocks, datasheets and the release

The project is in step 4. The rectifier is signed off on the project's
netlist of its layout, and the hv units, mirror, diff_pair and the
pseudo-resistor pair are signed off as tiles. The amplifier's schematic is
held at every corner by its dc, pseudo_r, ota and well benches. Its ac,
noise and cmrr benches and its crossings follow in step 4.

2 Review of the first-release plan
==================================

The review of the first-release plan against its requirements came before
any design work, and every finding led to a change of the plan. The findings
are listed below, most serious first, each with its severity, its fix and
the test or run that covers it. Their figures come from that review. The
project repeats a figure only where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The NMOS load of 4 x 2/8 at 1.6 uA shows 8.5 uVrms at its gate
       (ss, 85 C), about 4 uV per device referred to the input. Total noise
       reaches 7.5 uVrms at slow_hot and 6.2 uVrms at tt against the 5 uVrms
       limit, so the quartered-pair fault has nothing left to catch.
     - serious
     - Load of 8/32 per side, four 2/8 units in series by four in parallel.
       Noise budget restated at 4.0 uVrms with the noise gain of 1.19 from
       2.2 pF of pair capacitance.
     - noise bench at slow_hot on the schematic, then on the extracted
       netlist. Comes with steps 4 and 5. Not run yet.
   * - R2
     - The rectifier tank has no tuning margin. At tt, 20 fF added from OP
       to ON lowers PCE from 36 % to 26 %, 40 fF to 15 %, and one 120 fF
       C_TUNE unit to about 0 %.
     - serious
     - C_TUNE removed. The bench's balun secondary is retuned once at tt on
       the extracted netlist and then frozen. OP to ON wiring is budgeted in
       femtofarads.
     - pce24 on the extracted netlist at tt and slow_hot with 0, 10, 20 and
       40 fF added from OP to ON, at commit 98fd487. 20 fF fails row 1 at
       slow_hot. Rectifier tuning report, sections 3 and 4.
   * - R3
     - The first CMRR formula was wrong. With A_cm = G (S_1 / S_2 - 1) and
       S = C_IN + C_FB + C_P at each OTA input, 10 fF extra on one input
       gives 63 dB, 14 fF gives 60 dB and 1 % C_IN mismatch gives 56 dB. A
       shield on the inverting node alone makes such an imbalance, the same
       in all 30 samples.
     - serious
     - Formula corrected. Both OTA input nets drawn as mirror images with
       the same shielding. A goal of the amplifier configuration holds their
       extracted capacitances equal within 3 fF.
     - cmrr bench with 10 fF added on one input, compared with the formula.
       cmrr on the extracted netlist and the 3 fF goal. Comes with steps 4
       and 5. Not run yet.
   * - R4
     - At tt and -20 C the pseudo-resistors reach petaohms. ngspice then
       returns an OTA input bias up to 0.5 V away from VREF without an
       error, so every amplifier figure there rests on an arbitrary
       operating point.
     - serious
     - Replica-biased pseudo-resistor held between 5 and 20 TOhm. Every
       amplifier bench prints the offset of each OTA input from VREF, held
       within 5 mV by a goal. Tighter solver current tolerance.
     - dc bench offsets at every corner on the schematic and extracted
       netlists, and the pseudo_r bench at every corner. Comes with steps 4
       and 5. Not run yet.
   * - R5
     - The CI budget did not close. A 40 ns transient at 24 GHz on a small
       extracted netlist takes 75 s on one core, and 150 s at 60 GHz. Four
       runs per corner at three corners, pce60 and the fault re-runs came to
       about 75 minutes on 2 cores against the 60-minute limit.
     - serious
     - Budget kept in core-minutes. Transient of 20 ns starting from
       V_OUT = 1 V, drive search of three runs, pce60 at the typical corner
       only. Each configuration timed on 2 cores whenever a bench changes.
     - ``signoff run`` of each configuration timed under ``taskset -c 0,1``
       and kept in CI time, section 2. Step 1 starts the record with the
       tile library. The block benches' timings come with steps 2 to 6.
   * - R6
     - An 8/5 hv PMOS pseudo-resistor has a drain-to-well floor near
       0.5 TOhm at 85 C, which puts the lower corner at 1.3 Hz and adds
       2.6 uVrms of noise.
     - major
     - Own narrow unit pmos_hv_pr, hv PMOS 0.3/10, giving 11 to 13 TOhm at
       85 C with its gate 0.2 to 0.4 V above its source.
     - pseudo_r bench at ss and ff, 85 C, with the gate offset swept. Comes
       with step 4, the amplifier benches. Not run yet.
   * - R7
     - Without PMOS cascodes the OTA gain is 69 to 72 dB, with the pair in
       moderate inversion (g_m / I_D = 20) and C_P = 2.2 pF. The gain error
       becomes -0.36 dB.
     - minor
     - Telescopic OTA with PMOS cascodes on the input drains. Gain-error
       budget restated.
     - ota bench, open-loop gain at every corner. Comes with step 4, the
       amplifier benches. Not run yet.
   * - R8
     - At ss, -20 C and 2.97 V a plain diode-stack cascode bias leaves the
       tail 0.23 V short, and the tail cascode leaves saturation.
     - minor
     - Wide-swing cascode bias from IREF.
     - ota bench prints the cascode saturation margins, and the corner
       crossings run at the slow and cold case. Comes with steps 4 and 6.
       Not run yet. See also S1.
   * - R9
     - pout ignored the sign of V_OUT. The swapped-gate copy gives
       -0.178 V, scored as 0.032 mW, and P_out is not monotonic in drive
       (0.032, 0.0045 and 0.234 mW at 10, 15 and 20 dBm).
     - minor
     - ``pout = V_OUT abs(V_OUT) / R_L``, vout_v printed, and a drive search
       that assumes no monotonic curve.
     - tests/test_pce24.py, test_review_r9_points. The search runs 10 and
       20 dBm, stops there and prints the 20 dBm figures.
   * - R10
     - The ac sweep started at 0.01 Hz, above the lower corner at
       fast_cold.
     - minor
     - Sweep from 0.1 mHz. The bounded pseudo-resistance keeps the corner
       measurable.
     - ac bench at fast_cold prints fhp_hz. Comes with step 4, the amplifier
       benches. Not run yet.
   * - R11
     - Equation 16 of Millimeter-Wave Wireless Power Transfer Systems for
       the Internet of Things was called a bound, yet the schematic gives
       34.8 % PCE against its 32.4 %.
     - minor
     - Called an estimate. The balun's own efficiency is compared with
       ``eta_max = k^2 Q^2 / (1 + sqrt(1 + k^2 Q^2))^2``.
     - Row balun_efficiency of signoff/rectifier.toml at every corner, and
       tests/test_balun_bench.py. Rectifier bench, section 6.

3 Second review
===============

A second review of the plan found the case below. Its cases are numbered
from S1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Rule adopted
     - Status
   * - S1
     - The corner-crossing check ran only each block's shortest bench. For
       the amplifier that is the dc bench, which measures the supply
       current and the input offsets and cannot see the failures the check
       is meant to find. At slow process, -20 C and 2.97 V the tail cascode
       may leave saturation (R8). The supply current then falls, so its
       5 uA limit passes, and feedback holds the inputs near VREF, so the
       offsets pass. CMRR, gain, noise and bandwidth are never measured
       there.
     - serious
     - The ac, noise, cmrr and ota benches run at every amplifier crossing.
       The crossings are slow and cold, fast and hot at low supply, and each
       transistor corner with the opposite passive corner. The benches run
       on the schematic in step 4 and again on the extracted netlist, held
       to the same rows as the corners.
     - Open for the amplifier, whose benches do not exist yet. The case
       stands on the pending list under the rows ``amplifier:*`` and
       ``brief:study:corner_crossings``. The rectifier's crossings ran
       outside CI (V3).

4 Library findings
==================

The cases below were found while the tiles were drawn and signed off. They
are numbered from L1 and listed most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The tie unit at (9.12, 2.94) um deleted from the p ring of
       tile_nmos_array8 passes the kit's DRC and signoff's LVS, as
       ``signoff run signoff/tiles.toml --only drc,lvs`` showed on such a
       copy at commit c04a582. The ring stays one net, so neither check
       sees that Activ and Metal1 of the ring are open. Clipping every
       layer in that box instead leaves pSD slivers, which DRC fails.
     - major
     - The ring check of the library (geode_tiles/rings.py) runs on the
       built layout of every tile in CI, through ``make rings``. It fails a
       tie ring whose Activ or Metal1 does not close around the devices of
       its kind.
     - tests/test_rings.py with the deleted and the clipped tie, and
       ``make rings`` in .ci/run
   * - L2
     - The kit's ntap1 PCell draws nBuLay 0.24 um beyond its Activ. An n
       ring one tie wide leaves a band of nBuLay 0.90 um wide, under the
       1.0 um of NBL.a.
     - minor
     - An n ring is at least two ties wide, and guard_ring refuses less.
     - tests/test_primitives.py, and DRC of tile_nring and the PMOS tiles
   * - L3
     - The pmos PCell's own pSD stops 0.18 um beyond Activ. Abutted PMOS
       units then leave a notch of pSD under the 0.31 um of pSD.b, which
       the kit's DRC found in tile_pmos_xpair16.
     - minor
     - pmos_lv_unit and pmos_lv_dummy lie wholly in pSD, so abutted units
       form one implant.
     - tests/test_tech.py, and DRC of tile_pmos_xpair16
   * - L4
     - In tile_cap_binary the wiring of each capacitor does not grow with
       its count. C0 carries 24 fF beyond its one unit and C4 42 fF beyond
       its eight, so C0 reads 13.6 to 16.4 % high per unit against C4 over
       the corners.
     - minor
     - None in the library. The row cap_binary_ratio holds the present
       drawing within 20 %. A block that needs the weights closer adds
       wiring in proportion to the count or trims the small capacitors,
       and its own bench holds the result.
     - caps bench, row cap_binary_ratio
   * - L5
     - The cmim pitch is 12 um, set by the 1.64 um TopMetal1 space between
       the PCell's plates and rounded up to three 4 um top tracks. C_STR
       of 16 units then takes 2650 um². The first estimate of a 10 pF
       C_STR, 9,000 um², implies about 1,700 um² for 16 units.
     - minor
     - None yet. The area is no row of the specification. A pitch between
       10.46 um and 12 um needs the top tracks off the 4 um grid.
     - area of tile_cap_cstr in ``signoff run signoff/tiles.toml``

5 Rectifier steps
=================

The cases below come from the review of the changes for step 2 and from a
probe of the rectifier schematic in the RF mode of the lv models. They are
listed in their own order, T1 to T3 and then M1. Their figures come from
that review and that probe, except where the last column names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - The first drive search scaled the drive by 1 mW over the power found.
       The swapped-gate copy gives -0.032 mW at 10 dBm, so the next drive
       would be negative and its amplitude the square root of a negative
       power. The run would stop with an error, which counts as no catch. A
       first run at exactly 0 mW would divide by zero.
     - major
     - A zero or negative power, or a scaled drive beyond 20 dBm, sends the
       next run to 20 dBm. Interpolation happens only between runs that
       bracket 1 mW. No square root of a power is taken.
     - tests/test_pce24.py, test_review_t1_first_points with first points
       of -0.032, 0 and 0.0045 mW. The fault rectifier_swapped_gates in
       ``signoff run signoff/rectifier.toml``.
   * - T2
     - PCE falls 3, 10 and 21 points with 10, 20 and 40 fF added from OP to
       ON at tt, far more than the earlier rule of 0.4 points per fF. A new
       unit that adds 40 fF from OP to ON would fail row 1.
     - major
     - OP to ON wiring is budgeted from the first femtofarad. The secondary
       is retuned whenever the unit or the routing changes, and each value
       is recorded with its commit.
     - Rectifier tuning report, at commits 19ef41b and 98fd487. 10, 20
       and 40 fF cost 2.9, 6.9 and 14.4 points at tt on the extracted
       netlist. In step 3 the secondary was retuned in the sign-off model
       for every finger width at commit 854f95d and for every pair size at
       commits a144ef3 and 1d249a9, and 725 pH is frozen for the pairs of
       10 and 20 um (Finger study of the lv unit, sections 4 and 6).
   * - T3
     - A linear step on a convex P_out curve lands low. Runs of 0.866,
       1.042 and 0.9995 mW pass the window of 0.98 to 1.02 mW, but a
       steeper curve could land outside it with no further run.
     - minor
     - The interpolation aims at 1.01 mW, and a fourth run is made when the
       third falls outside the window.
     - tests/test_pce24.py, test_review_t3_convex_curve and
       test_steep_curve_takes_a_fourth_run. A cubic curve still ends at
       0.89 mW after four runs, and the row pout_24ghz then fails
       (test_cubic_curve_ends_outside_window).
   * - M1
     - The standard mode of the lv models has no gate resistance, so PCE is
       flat in finger width and the finger study would prove nothing. The
       RF mode, with gate resistance, NQS and 0.48 um more charge width per
       finger, gives about 24 % at tt and 22 % at slow_hot on the
       schematic. Which model the signed-off figure uses decides whether
       row 1 holds.
     - serious
     - pce24 is recorded in both modes from step 2a, with the secondary
       retuned for each. The rows are held in the standard mode until
       step 3 settles the sign-off model from the extracted unit's gate
       capacitance and resistance.
     - Rectifier in the two lv device modes, for step 2a. Settled in
       step 3 by the gate figures of Finger study of the lv unit,
       section 3. The rectifier signs off in the standard mode on the
       project's netlist, which adds the GatPoly of every finger. See F1
       and F2.

6 Rectifier layout
==================

The cases below were found on the layouts of the rectifier drawn by
blocks/rectifier/layout.py. E1 is the first layout, at commit e185b3e. The
others come from the layout signed off in step 2b and are listed in their
own order.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - The layout is clean in DRC, LVS and extraction, but after
       extraction with parasitics = "rc" PCE falls to 6.89 to 7.31 % at
       the three corners, and vox_max_v rises to 1.735 to 1.776 V. A probe
       outside the repository, which no committed run repeats, ran one
       transient on Magic's rc netlist and on copies of it with resistors
       shorted. Shorting the resistors of OP and ON alone brought OUT most
       of the way back to its level on the schematic, so the wiring
       resistance cost more than the wiring capacitance. A nodal solve of
       the resistor network in the same probe put most of that resistance
       between each of OP and ON and the devices, and between VSS and the
       NMOS sources, which reach VSS through the p ring. The stacks from
       Metal3 to Metal5 have one cut each, 9 Ohm per cut in the kit's
       extraction rules, and the Metal4 and Metal5 wires are 0.4 um wide.
     - serious
     - Each pair feeds every strap of OP and ON from a Metal5 plate, at
       two tracks of every column in its net's half. One Metal5 sheet per
       net, 9.31 um wide, covers the plates of both pairs. The PMOS pair
       has four rows of eight, so both pairs share one column grid. The
       secondary is retuned to 450 pH on the extracted netlist. The mean
       resistance from OP to its terminals falls to 1.20 Ohm, and PCE is
       25.32 to 29.35 % over the corners.
     - ``signoff run signoff/rectifier.toml`` at commit e185b3e, SIGNOFF
       FAIL, and at commit 19ef41b, every row met on the extracted
       netlist. ``make wiring`` at commit 98fd487, whose layout extracts
       to the same network as that of commit 19ef41b.
   * - E2
     - The extracted netlist holds no GatPoly resistance, because the kit's
       extraction rules give poly none. Its hand figure is 1.80 Ohm per
       side for the NMOS pair and 0.90 Ohm for the PMOS pair, beside 6.27
       and 3.25 Ohm of extracted path to their gates. The standard mode of
       the lv models has no gate resistance either.
     - minor
     - Fixed in step 3. geode_tiles.gate_model adds a resistor of
       R_sheet (d + W / 3) / L in series with the gate of every finger of
       Magic's netlist, and the rectifier signs off on that netlist.
     - ``make wiring`` at commit 98fd487 printed these figures. The gate
       figures of each unit against their hand figures are in Finger study
       of the lv unit, section 3, and tests/test_gate_model.py covers the
       resistors.
   * - E3
     - The kit's Metal5 sidewall rule does not depend on the wires' width.
       For the two 9.31 um sheets of OP and ON of step 2b the extraction
       gives 55.07 aF/um, which the rule's 54.16 aF/um matches. A rough
       conformal-map estimate of the coupling through the oxide above and
       below the space gives about twice as much, which is about 1 fF more
       from OP to ON over the sheets' 20 um. The estimate rests on no
       committed run.
     - minor
     - None. No field solver was run. 1 fF is within the wiring budget of
       Rectifier tuning report, section 4. The sheets of the present
       layout are 6.43 um wide and 20 um long, and their extraction still
       matches the rule (24 GHz rectifier, section 5).
     - ``make wiring``, row op_on_per_um, at commit 98fd487 for step 2b
       and at commit fc974b5 for the present layout
   * - E4
     - retune.py accepted a missed row only in the form that signoff sim
       prints on the schematic ("missed on the schematic:"). On the
       extracted netlist it prints "missed:", so the points with 20 fF at
       slow_hot and 40 fF at tt stopped the runs with an error.
     - minor
     - The script reads both forms and still refuses a row that was not
       measured.
     - tests/test_retune.py, test_missed_row_on_layout_keeps_point and
       test_status_one_on_layout_with_row_unmeasured_fails

7 Finger study and sign-off model
=================================

The cases below were found in step 3, while the gate figures of the lv units
were compared with hand figures and the finger study ran. They are numbered
from F1 and listed most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F2
     - The RF mode of the lv models on Magic's netlist counts the gate
       capacitance twice. Its card adds 0.48 um to the charge width of
       every finger and 25 nm to the NMOS charge length, while Magic
       extracts the poly beyond Activ as well. At 1 um and 0.5 um the RF
       gate capacitance reads 1.6 to 1.95 times the hand figure. Its gate
       resistance assumes contacts at both finger ends, and reads 0.61 of
       the hand figure for the 4 um NMOS unit, which has one contact at one
       end, and 1.65 for the 0.5 um PMOS unit.
     - serious
     - The rectifier signs off in the standard mode on the project's
       netlist. The RF-mode figures of steps 2a and 2b stay as records.
     - ``python3 benches/rectifier/finger_study.py gates WIDTH
       build/finger`` at commit 8d0c8ff, Finger study of the lv unit,
       section 3
   * - F4
     - The starting pair sizes of 16 and 32 um per side came from a
       schematic sweep with no GatPoly and no wiring. In the sign-off model
       the pairs of 10 and 20 um give 5.6 points more at tt and 4.8 more at
       slow_hot. Smaller pairs still raise PCE, but the pairs of 8 and 16 um
       put 1.669 V across the oxide at slow_hot, past the 1.65 V of row 3.
     - major
     - Pairs of 10 and 20 um per side at a secondary of 725 pH. The sizes
       are chosen among those that keep vox_max_v at or below 1.60 V at tt
       and slow_hot.
     - size runs of Finger study of the lv unit, section 6, at commits
       a144ef3 and 1d249a9, and ``signoff run signoff/rectifier.toml`` at
       commit fc974b5
   * - F1
     - M1 took the standard mode to carry no gate resistance. Its card
       has a gate interface resistance RINT / (W L), 50 Ohm for the 2 um
       NMOS unit and 2.5 Ohm for the PMOS unit. It depends on the gate
       area alone, which is why PCE was flat in finger width in that mode.
       What the standard mode lacks is the GatPoly of each finger.
     - minor
     - The hand gate resistance counts RINT, the GatPoly and the contacts.
       The project's netlist adds the GatPoly (E2).
     - tests/test_gate_unit.py, test_hand_figures_of_the_1um_nmos_unit,
       and the gate figures of Finger study of the lv unit, section 3
   * - F3
     - The kit's PCell library writes a file of a fixed name in the
       temporary folder while it loads. Two layout builds started together
       stop one of them with FileNotFoundError on /tmp/ptap1_code_pre.py,
       as the first start of the four variants of the finger study did.
     - minor
     - benches/rectifier/finger_study.py gives each variant's build its own
       TMPDIR. The Makefile's build runs one generator at a time.
     - the finger study's runs of section 4 of Finger study of the lv unit

8 Review of the signed-off rectifier
====================================

The signed-off rectifier and its tiles were read again, with a seeded draw
of 18 random layout faults, of which 15 were caught and 2 were harmless.
The cases below came from it and are numbered from V1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - One unit of tile_pmos_xpair16, side B in column 5 of row 1, wired
       with its source and drain swapped, passes DRC, LVS and the ring
       check, because LVS takes source and drain alike. 0.30 um² of
       junction moves from S to ON, and the balance bench reads 0.76 to
       0.84 fF over the corners, inside the 1 fF of xpair_balance, where
       every clean pair tile reads 0.0000 fF.
     - major
     - The goal on xpair_balance and the library's row xpair_symmetry hold
       the balance of every pair tile to 0.1 fF. The fault
       xpair_swapped_unit patches cross_pair to wire that unit so. The
       rectifier's ON reads 0.12 fF more than OP to OUT, which comes from
       the OUT riser of the block and not from its pairs (24 GHz
       rectifier, section 5).
     - The fault xpair_swapped_unit in ``signoff run
       signoff/tiles.toml``, caught at every corner at commit fcfea9c.
       tests/test_pair_symmetry.py. ``make wiring-trace`` at commit
       fcfea9c.
   * - V2
     - The DRC of ``signoff run`` leaves the antenna rules out, so the
       kit's antenna deck ran on no layout. 60 um² of Metal2 on the gate
       of a copy of tile_nmos_unit, a ratio of 231 against the deck's 200
       for a gate without a diode, passes every other check.
     - major
     - ``make antenna`` runs the kit's antenna deck on every tile and on
       the rectifier in CI, and fails on any violation, on a run that does
       not finish and on a report that cannot be read.
     - ``make antenna`` in .ci/run, clean on 13 of 13 layouts at commit
       b88a17c. tests/test_antenna.py, with the planted copy in
       test_kit_deck_catches_planted_antenna.
   * - V3
     - The rectifier's crossings had not been run.
     - minor
     - ``make rectifier-crossings`` runs pce24 on the project's netlist at
       the six crossed corners of benches/rectifier/crossings.toml,
       outside CI. Every crossing meets the three rows. The least PCE is
       28.70 % at fast_hot, below the 29.92 % of slow_hot. A crossing
       against the opposite passives moves only C_STR, since the extracted
       wiring and the GatPoly resistors are fixed values.
     - 24 GHz rectifier, section 8, at commit 30b2ff8
   * - V4
     - 18 % of the comments in the Python files were bare labels against
       about three quarters, comments and documents sent the reader to the
       plan, and some figures in the documents named no command.
     - minor
     - Comments as labels, one lv device expression for the gate model,
       pce24 and the finger study, named sizes in the rectifier's
       generator, documents that cite the project's own, and figures
       without a command kept in words. Layouts and netlists unchanged.
     - Every GDS and netlist of ``make build`` byte for byte equal to
       those of commit 362eb42, at commit b44d15c. The xschem netlist of
       the rectifier differs only in its first line, which names the
       folder of the schematic.

9 hv library findings
=====================

The cases below were found while the hv units and their primitives were
drawn and signed off in step 4. They are numbered from H1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - H1
     - Arrays of the one-finger hv units failed the kit's DRC while the
       units alone passed. The pmosHV PCell's ThickGateOx and NWell reach
       0.10 um past the unit's sides over Activ only, which left gaps
       under the 0.86 um ThickGateOx space (TGO.e) between rows. A Via1
       pad beside a lone source or drain strip left notches under M1.b and
       islands under M1.d, and the source and gate vias of mos_array sat
       0.13 um from the drain strip.
     - major
     - The hv templates draw ThickGateOx, and NWell for pmosHV, over the
       unit and the PCell's overhang at full height. The source bar of a
       one-finger unit runs the whole width as tall as a via pad, the drain
       strip runs from Activ to its bar, the drain bar is as tall as a via
       pad, and mos_array drops its source and gate vias on the unit's
       bar_tracks, left of the drain.
     - DRC of tile_pmos_hv_array8, tile_pmos_hv_dpair24,
       tile_nmos_hv_mirror and tile_pmos_hv_pr_pair in ``signoff run
       signoff/tiles.toml``. test_hv_cover in tests/test_tech.py.
   * - H2
     - The quarter input pair of the planned amplifier fault, 6 units per
       side, cannot be drawn by diff_pair, whose smallest pair is 8 per
       side. No drawing of 6 per side is both common centroid and its own
       half turn with the sides swapped (Tile library, section 4.7).
     - major
     - None yet. The fault is planted in the schematic in step 4. Step 5
       draws its layout copy with a generator option that gives up the
       half-turn symmetry, which a fault copy does not need, or the
       amplifier's fault entry states the drawn count.
     - test_diff_pair.py refuses 6 per side. Open until step 5.
   * - H3
     - The kit model's resistances of the 0.3/10 unit at ss and 85 C are
       chords over plus and minus 10 mV. The slope at zero, which an ac
       bench reads, is 2.5 to 5.5 % lower.
     - minor
     - The hv bench compares the extracted slope with the chords, from 0.9
       to 1.1, and says so.
     - hv bench rows pr_unit_gate_at_source, pr_unit_gate_200mv and
       pr_unit_gate_400mv, 0.946 to 0.975 at commit 4f91142
   * - H4
     - At tt the pseudo-resistor unit reads 41.8 TOhm with its gate at its
       source and 658 TOhm 0.2 V above it, and at fast_cold 518 to
       999 TOhm. The PSP model adds 1e-15 S from drain to source, so no
       simulated unit exceeds 1000 TOhm, and a figure near that is the
       model's floor. The 5 to 20 TOhm that the amplifier asks needs the
       gate below the source at tt and at -20 C.
     - major
     - None in the library. The amplifier's replica bias sets the gate
       for each corner, and its pseudo_r bench holds the pair between 5
       and 20 TOhm with the floor in view.
     - hv bench figures at tt and fast_cold, printed and not held.
       Amplifier pseudo_r bench, step 4.
   * - H5
     - Magic extracts no diode from the pseudo-resistor's n-well, on M, to
       the substrate, only 1.17 fF. The well's leakage onto the middle
       node is not simulated.
     - minor
     - None in the library. The amplifier budgets the leakage at each
       middle node from the junction and well areas, as its DC method
       asks.
     - Amplifier dc bench, step 4
   * - H6
     - The mirror generator does not bound the distance of its units from
       the ring. A mirror much larger than tile_nmos_hv_mirror would pass
       the generator and fail LU.a or LU.b.
     - minor
     - None in the generator. The sign-off's DRC holds LU.a and LU.b on
       every tile and block that places a mirror. diff_pair refuses an
       array whose middle lies beyond 20 um of its ring.
     - DRC in ``signoff run``, test_diff_pair.py

10 Amplifier schematic and DC solution
======================================

The amplifier plan was probed on a schematic and reviewed before step 4
(P1 to P5, Q1 to Q5). The cases below restate those findings in the
project's terms, each with the run that now covers it or the step that
will, and add those found while the schematic and its benches were built
(A1 to A8).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P1
     - With the kit's PSP pseudo-resistors in the loop, ngspice finds no
       operating point and goes on silently from its transient operating
       point. The probe read 39.7 dB at tt, which looks healthy, and
       20.0 dB at slow_hot.
     - serious
     - The DC method was settled before any other bench. Every amplifier
       bench solves in two steps and fails on any stepping failure or
       transient operating point (Amplifier DC method, sections 2 and 3).
     - dc_methods at five corners, the dc bench at every corner,
       tests/test_operating.py
   * - P2
     - With VREF at half of VDD the output-side PMOS cascode left
       saturation 0.24 V above VREF at slow_hot, so an ECG of 2.4 mV
       would clip.
     - major
     - A swing goal of 0.3 V each way at every corner, measured by the
       OTA's open-loop gain (Q1).
     - ota bench, rows swing_up and swing_down with their goals
   * - P3
     - The CMRR formula with a fixed C_P predicts 63 dB for 10 fF more on
       one input. The probe read 67 to 68.5 dB.
     - minor
     - The cmrr bench compares formula and simulation at one point and
       explains the difference.
     - cmrr hand check, step 4, next issue
   * - P4
     - The upper corner was stated as at least 7 kHz at slow_hot, and the
       probe read 6.9 kHz. The row asks 1 kHz.
     - minor
     - Stated as about 7 kHz.
     - ac bench, step 4, next issue
   * - P5
     - The quartered pair was budgeted at 5.9 uVrms. The probe read 5.6
       at tt and 6.4 at slow_hot, so the fault still fails row 4.
     - minor
     - Restated.
     - fault amplifier_quarter_input_pair, step 4, next issue, and step 5
   * - Q1
     - Above VREF the output-side pair device and the output cascode
       share V_SG of the pair less both saturation voltages, which
       neither VREF nor the cascode gate enters. With the pair's wells on
       its common source, the gain fell below 80 dB 0.26 V above VREF at
       slow_hot.
     - serious
     - The swing is the output range over which the OTA's incremental
       open-loop gain stays at 80 dB or more, with both inputs held near
       VREF by a DC servo and never in a follower. V_SG was raised
       without more current by putting the pair's wells on VDD, whose
       body effect adds about 0.3 V. A longer and narrower unit of the
       same area would have added about 60 mV.
     - ota bench at every corner, swing 0.537 V up and 0.792 V down at
       slow_hot, 2.97 V
   * - Q2
     - A gate of the input-side cascodes set a fixed stack below VDD
       would move the pair's drains by 0.66 V over the supply range while
       their sources follow VREF.
     - serious
     - The gate VCP comes from a replica input unit whose gate sits at
       VREF.
     - ota bench at 2.97 and 3.63 V, the pair's margin 44.7 and 43.6 mV at
       fast_cold
   * - Q3
     - A window on the OTA inputs neither proves nor disproves an
       operating point. Leakage into terohms moves both inputs by tens of
       millivolts at a true solution, and a run stuck at its start reads
       no offset.
     - serious
     - The dc bench proves the solution from the current balance at each
       OTA input and middle node against a junction budget, counts the
       common-mode shift in the pair and tail margins, and prints its
       figures when the proof fails. A goal holds OUT within 5 mV of VREF.
     - dc bench, rows out_offset and dc_balance with their goals, fault
       amplifier_unbalanced_leak
   * - Q4
     - Starting from the solution with RST asserted is the probe's failed
       nodeset again, and one switch across a series pair leaves its
       middle node on two units at zero V_DS.
     - major
     - RST shorts each unit, so each middle node is tied. The start from
       reset was tried as method 2 and failed at four of five corners.
     - test_each_pseudo_resistor_unit_has_its_switch, dc_methods
   * - Q5
     - 25 units per side cannot be common centroid in ABBA, and 6 is not a
       quarter of 25.
     - minor
     - 24 units per side in six ABBA groups. The fault quarters to 6.
     - test_counts, tile_pmos_hv_dpair24, the fault in the next issue
   * - A1
     - The kit's cap_cmim holds 55 mOhm in series with its plate, so C_IN
       puts 0.55 mOhm on each OTA input beside gigaohm paths. ngspice then
       stepped to failure and fell back to a transient operating point at
       slow_hot, fast_cold and ss, -20 C, and a converged solution carried
       about 0.3 pA of numerical error at the OTA inputs.
     - serious
     - Step A of every bench solves the netlist without capacitors, which
       carry no DC current. The proof reads step A, and step B's shift from
       it is printed and bounded at 1.5 mV.
     - dc_methods (Amplifier DC method, section 2), dc bench figure
       step_b_shift_uv
   * - A2
     - At ff and -20 C the bias network defeats gmin and source stepping
       even without capacitors.
     - major
     - Step A reaches the corner by a DC sweep of the temperature from
       27 C.
     - dc_methods at five corners, every amplifier bench
   * - A3
     - A replica diode with its source on VREF cannot take the
       pseudo-resistor's V_SG below zero, where slow_hot needs it. At zero
       V_SG the unit reads 1.61 TOhm at slow_hot, too low for the 5 TOhm
       that the pair needs.
     - major
     - pr_bias shifts GPR about 50 mV above the replica's gate by a PTAT
       pair of pmos_hv_unit at a density ratio of 6.
     - pseudo_r bench, 15.44, 7.67 and 12.27 TOhm at tt, slow_hot and
       fast_cold, with the unit alone at 0.998 to 1.030 of half the pair
   * - A4
     - At ff, 85 C and 2.97 V the feedback pair reads 2.69 TOhm and the
       pair on XP 2.60 TOhm, below the 5 TOhm of the plan. The spread from
       tt to that crossing is 5.7 to 1, wider than the 4 to 1 window.
     - minor
     - None. With the wells driven the crossing reads 2.35 TOhm, and no
       centre of the replica brings it inside (L2).
     - pseudo_r bench at the crossing, outside CI
   * - A5
     - VREF sources the replica's current of about 0.2 pA, while the plan
       gave it no DC current.
     - minor
     - Stated in the port table (Amplifier DC method, section 1). The
       bias block of the next release must supply it.
     - dc bench, IDD against its hand sum
   * - A6
     - The input pair's wells sit on VDD in the schematic, while
       tile_pmos_hv_dpair24 ties its well to the common source.
     - minor
     - Step 5 draws the pair with its well on a net of its own.
     - LVS of the amplifier in step 5
   * - A7
     - The n-well of each pseudo-resistor pair lies on its middle node.
       Budgeted with ddnwpsub, the kit's nearest diode, it leaks 3.6 pA
       into the substrate at 85 C, 108 times the RST switches' junctions
       on the same side. After RST is released both inputs fall by about
       0.45 V at slow_hot, and the input pair leaves saturation by 123 mV.
       The switches' n+ junctions alone take the inputs 0.24 V down there
       and the pair 75 mV out of saturation, because the gate of the
       input-side cascodes follows VREF and not the inputs. With the
       inputs low, the output-side cascode would also lose most of its
       swing above VREF. Two probes outside the repository tried fixes. With
       the wells of the pseudo-resistors and the replica on VDD, the pair
       read 23.6, 17228 and 17.5 TOhm at tt, slow_hot and fast_cold. With
       those wells on VREF and the RST switches made pmos_hv_pr units in
       the same well, driven through an inverter, the current that each
       input and middle node drew fell below 0.5 fA at all three corners,
       but the pseudo_r bench then read the two pairs 19.2 and 3.4 TOhm at
       slow_hot and its unit check failed there, for a reason not yet
       found.
     - serious
     - Closed. Each pair's well is driven by a unity follower of its
       middle node, and the RST switches are pmos_hv_pr units in that well
       (section 11). The inputs end a release transient within 2.8 mV of
       VREF at every corner and crossing, and the pair keeps 43.5 mV of
       margin at fast_cold and 85.9 mV at slow_hot.
     - dc bench, rows pair_margin_released and tail_margin_released, and
       the release transient of ``make amplifier-release`` at five corners
   * - A8
     - The linear budget of the common-mode shift is not conservative. The
       release transients ended 18 to 44 % beyond it at tt and slow_hot,
       because a pseudo-resistor unit's resistance grows with its voltage.
     - minor
     - With the wells driven the budgeted shift is under a millivolt and
       the bench keeps the linear budget alone. The transient is run once
       per change at five corners.
     - ``make amplifier-release``
   * - A9
     - On the XP side, an AC reading of the pair's resistance through the
       1 A test current is lost to rounding next to C_IN's series
       resistance, and the PSP gate resistance puts about 1 S on the rows
       of XP and XN, which spoils the aid currents there by up to 18 %.
     - minor
     - The pseudo_r bench divides each pair's voltage by its own probed
       current, and the dc bench solves step A with a 0 V source between
       each input and the OTA's pin.
     - pseudo_r bench figure r_bound_ppm, dc bench tests
   * - A10
     - The least saturation margins are 36.7 mV in the tail-bias stacks
       at fast_cold and 43.5 mV in the input pair at fast_cold with
       3.63 V.
     - minor
     - The row saturation_margin holds every device saturated at 2.97 and
       3.63 V. A bound of 50 mV was first written and set to zero before
       any sign-off run judged it, since nothing in the specification asks
       more than saturation.
     - ota bench, row saturation_margin

11 High-pass element with driven wells
======================================

The cases below came with the high-pass element of Amplifier DC method,
section 6, whose pair wells follow their middle nodes (L1 to L9). The
element was then read by one reviewer who had no part in it and had only
the specification's rows and a description of the element, and who ran
probes of its own outside the repository (E1 to E5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - E1
     - A burst at the OTA's swing limit pulls OUT's DC level down. The
       reviewer read -0.34 V after 0.4 s of a 10 Hz sine of 0.54 V at
       slow_hot, still falling, and the project's runs read -0.28 to
       -0.91 V after ten periods at 1 Hz and 100 Hz at slow_hot and
       fast_cold. With its well on the middle node, each unit conducts as
       a diode from its outer node into the middle node. The middle node
       charges to OUT's upper peaks and the unit on XN carries the
       rectified current into XN, so OUT's upper peaks end about 0.1 to
       0.3 V above VREF and the signal clips at the lower end.
     - serious
     - None yet. Four units in series per pair, with the replica halved,
       read -0.33 V against -0.34 V in the reviewer's deck, a probe
       outside the repository. The element needs a pair whose conduction
       does not grow exponentially with one outer node.
     - ``make amplifier-swing``, OUT's DC shift, outside CI (Amplifier
       transients, section 3). Open.
   * - E2
     - At ff, 85 C and 2.97 V the pairs read 2.35 TOhm, below 5 TOhm. At
       85 C the replica sits 29 mV (slow_hot) and 9.9 mV (ff, 85 C) from
       source to drain, near the thermal voltage, its current rises from
       0.199 pA at tt to 0.33 pA, and at ff, 85 C 19 pA of the 51 pA in
       the MD2 stack leaves through the bulk.
     - major
     - None in this change (L2).
     - pseudo_r bench at the crossing, outside CI
   * - E3
     - The real part of the current at a source that forces XP reads the
       pair at 5.08 TOhm at tt, where series probes read 15.2 TOhm.
     - minor
     - None needed. The pseudo_r bench divides each pair's voltage by its
       own probed current (A9).
     - pseudo_r bench figure r_bound_ppm
   * - E4
     - A single op of the closed loop with the DC aids lands in false
       states at the cold corners, OUT 1.4 to 1.75 V below VREF.
     - minor
     - None needed. Every bench solves in two steps and proves the balance
       (P1, A1, A2).
     - dc bench, row dc_balance
   * - E5
     - The supply current peaks at 12.9 uA for about 10 us while RST
       falls in 10 us.
     - minor
     - None needed. The row holds the static supply current.
     - dc bench, row supply_current
   * - L1
     - A p+ diffusion of a pmos_hv_pr unit conducts about 7.9e-14 S at zero
       bias at 85 C and carries no DC current at microvolts. A diffusion
       whose well sits on another node shunts its node with some 12.6 TOhm.
       With both wells on VREF the pairs read 19.2 and 3.4 TOhm at
       slow_hot, and with the feedback well on OUT both read 3.4 TOhm.
     - major
     - Each pair's well follows its own middle node. The pseudo_r bench
       compares the pair with one unit that has its off switch across it
       and both wells on its source, and the row pseudo_resistance_sides
       with its goal holds the two pairs within 1.25 of each other.
     - pseudo_r bench at every corner, sides 1.001 and the unit check 0.995
       to 0.996
   * - L2
     - At ff, 85 C and 2.97 V the pairs read 2.35 TOhm. The two diffusions
       on each outer node conduct about 2e-13 S there, and the spread from
       tt to this crossing is 6.5 to 1 against the rows' 4 to 1, so no
       centre of the replica brings it inside.
     - minor
     - None. Listed with its best figure, 2.35 TOhm. The crossing is not a
       corner of CI and the rows stay as written.
     - pseudo_r bench at the crossing, outside CI
   * - L3
     - With OUT 0.54 V above VREF at slow_hot, the two OUT-side diffusions
       in the feedback pair's well could carry 3.7 to 18 nA forward, more
       than a follower of some 20 nA could sink.
     - major
     - Each follower takes 0.2 uA. The middle node and its well follow OUT
       upwards, so those diffusions forward-bias by 28 to 149 mV only, and
       the followers carry at most 0.11 nA at the swing limit and 7 nA in
       an overload.
     - ``make amplifier-swing`` and ``make amplifier-overload`` at
       slow_hot and fast_cold, the inputs' DC level within 0.6 mV
   * - L4
     - The release transient stopped with 'Timestep too small' at the RST
       edge at tt and slow_hot, with the fall as one piece and as 20. The
       start-up from zero ran only under backward Euler.
     - minor
     - RST's fall is written as 100 pieces of 1 us. The start-up study and
       its release run take gear of order 1.
     - tests/test_release_bench.py, ``make amplifier-release``, ``make
       amplifier-startup``
   * - L5
     - The balance fault amplifier_unbalanced_leak, which drops MSP1, is
       caught at slow_hot alone. At tt and fast_cold the diffusion that it
       removes carries under the proof's floor of 0.01 fA.
     - minor
     - None. The floor is the solver's agreement and stays as written.
     - fault amplifier_unbalanced_leak in ``signoff run``
   * - L6
     - A long transient resolves the inputs' settled level to a few
       millivolts. At 3000 s XP read -1.75, -0.67 and -0.69 mV at slow_hot
       under the trapezoidal rule, gear and backward Euler, since 1 mV
       across a pair draws under 0.1 fA, below the solver's current
       tolerance.
     - minor
     - None. The criterion of 30 mV lies an order above.
     - ``make amplifier-rules``
   * - L7
     - The well followers' loop broken at MF2's gate through an inductor
       and a capacitor takes MF2's gate off the well's load and reads the
       unity frequency 2.1 to 2.3 times too high.
     - minor
     - The row well_phase_margin reads the loop by double injection with
       the loop closed. The break is printed beside it.
     - well bench, figures fu_break and pm_break
   * - L8
     - At fast_cold the aids read 0.00045 fA on XP and XN against a
       budget of 0.0000006 fA. The hv PMOS card has GIDL switched on,
       which the junction budget leaves out.
     - minor
     - None. The current lies under the proof's floor and moves a node by
       5 uV.
     - dc bench, section 8 of Amplifier dc bench
   * - L9
     - tile_pmos_hv_pr_pair draws the pair's well on its middle node M,
       while the schematic puts it on a net of its own with both switches
       inside.
     - minor
     - Step 5 draws the tile with its well as a pin of its own and the two
       switches in it.
     - LVS of the amplifier in step 5
