..
   ===========================================================================
    finger_study.rst  --  finger width of the lv unit and sign-off model
   ===========================================================================

==============================
Finger study of the lv unit
==============================

1 Chosen unit and sign-off model
================================

The library keeps nmos_lv_unit and pmos_lv_unit at two fingers of 1.0 um by
0.13 um. Of the four finger widths of this study, the 1 um unit gave the
rectifier its highest PCE at tt and at slow_hot (section 5).

The rectifier signs off in the standard mode of the lv models on the
project's netlist, which is Magic's rc extraction with a GatPoly resistor
in series with the gate of every finger. Of the three models of section 3,
only this one reads the gate resistance and capacitance of the unit close
to their hand figures at every finger width. It settles design review M1.

The library draws every transistor as a count of one unit cell. Its claim is
that the right unit beats a device of any other finger width, because wide
fingers add gate resistance and narrow fingers add capacitance. This report
tests the claim on the rectifier itself after extraction.

2 Variants
==========

Each variant is a whole rectifier drawn by blocks/rectifier/layout.py from a
copy of geode_tiles/tech/units.toml with another finger width. The unit keeps
two fingers of 0.13 um, and the counts hold the starting gate width of
16 um per side for the NMOS pair and 32 um for the PMOS pair.
The unit's height follows the finger, while its width of 1.92 um does not.
The variants are listed below. Rows give the rows of the NMOS and of the
PMOS pair, and the area is that of the whole block, whose 50 um width is
set by C_STR.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 14 12 14

   * - Finger (um)
     - Unit (um)
     - NMOS units per side
     - PMOS units per side
     - Rows
     - Unit height (um)
     - Area (um²)
   * - 0.5
     - 1 / 0.13
     - 16
     - 32
     - 4 and 8, of 8
     - 2.10
     - 4358
   * - 1
     - 2 / 0.13
     - 8
     - 16
     - 2 and 4, of 8
     - 2.52
     - 3854
   * - 2
     - 4 / 0.13
     - 4
     - 8
     - 2 and 4, of 4
     - 3.78
     - 4232
   * - 4
     - 8 / 0.13
     - 2
     - 4
     - 2 and 4, of 2
     - 5.88
     - 4862

``make finger-study`` runs the study. For each width it writes the unit file,
the layout and the schematic netlist with the counts into
build/finger/wWIDTH, extracts the layout through ``signoff extract`` with
parasitics = "rc", and adds the GatPoly resistance of section 3. It then
extracts the variant's two unit tiles and reads their gate figures, sweeps
the balun secondary at tt from 250 to 650 pH in steps of 50 pH and then
25 pH either side of the best point, and runs pce24 at slow_hot with the
secondary chosen at tt. The script is benches/rectifier/finger_study.py. With
``make -j4`` the four variants run side by side, each in its own folder.

3 Gate figures and the sign-off model
=====================================

3.1 Method
----------

The two unit tiles, tile_nmos_unit and tile_pmos_unit, are built with the
variant's unit and extracted with parasitics = "rc" through
signoff/units.cells.toml. benches/rectifier/gate_unit.py drives the gate of
each with a small signal at 24 GHz, with the drain, source and bulk held at
the same DC level and the gate 1.2 V from it, so that the unit is on with no
drain bias. It reads R_g = Re(1 / Y) and C_g = -1 / (2 pi f Im(1 / Y)) from
the gate current at tt in three models, listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Model
     - Netlist and device mode
   * - Magic
     - Magic's netlist, standard mode, pre_layout = 0 as Magic writes it
   * - RF
     - Magic's netlist, every lv device with rfmode = 1
   * - Sign-off
     - the project's netlist, Magic's with a GatPoly resistor in series with
       the gate of every finger, standard mode

Magic writes one device for each finger. geode_tiles.gate_model adds to each
the GatPoly of that finger, R_sheet (d + W / 3) / L, with the 7.0 Ohm per
square of the kit's typical ITF file, the finger width W and length L, and
the run d from the edge of Activ up to the poly strap, which is 0.20, 0.28,
0.46 and 0.56 um for the four widths. The finger is fed from one end, so the
distributed finger counts a third of its length. Magic's rc extraction gives
GatPoly no resistance, which was design review E2.

3.2 Hand figures
----------------

The hand resistance of one unit is the gate contact of each finger, 15 Ohm in
the ITF file, the GatPoly of the two fingers in parallel, and the gate
interface resistance of the standard model card, RINT / (W L) with RINT of
1.3025e-11 Ohm m² for the NMOS and 1e-12 Ohm m² for the PMOS, where L is the
card's effective length with its length variation LVAR. The standard mode
therefore does carry a gate resistance, 50 Ohm for the 2 um NMOS unit and
2.5 Ohm for the PMOS unit, which falls as the gate area grows and does not
depend on the finger width at a given area.

The hand capacitance is the oxide capacitance over the card's charge area,
both overlaps and Magic's wiring capacitance of the gate net. The charge
length is L + LVAR - 2 LAP + DLQ, and the charge width is W + DWQ per finger,
each with pre_layout = 0 as the extracted netlist sets it. The overlaps are
LOV wide with the overlap oxide TOXOVO. For the 1 um NMOS unit this gives
1.14 fF of channel, 1.26 fF of overlaps and 0.44 fF of wiring, 2.84 fF in
all, against 4.01 fF for the oxide under the drawn 2 um by 0.13 um.

tests/test_gate_unit.py checks both hand figures of the 1 um NMOS unit term
by term, and the band of 0.67 to 1.5, which a factor of 2 either way leaves.

3.3 Results
-----------

The resistances are listed below in Ohm, with the ratio to the hand figure
in brackets. The figures come from ``python3
benches/rectifier/finger_study.py gates WIDTH build/finger`` at commit
8d0c8ff, for each width, on the variants' folders of the study run of
section 4.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 20 20

   * - Finger (um)
     - Unit
     - Hand
     - Magic
     - RF
     - Sign-off
   * - 0.5
     - NMOS
     - 119.7
     - 73.0 (0.61)
     - 116.5 (0.97)
     - 80.3 (0.67)
   * - 1
     - NMOS
     - 72.0
     - 47.4 (0.66)
     - 74.5 (1.04)
     - 58.3 (0.81)
   * - 2
     - NMOS
     - 62.9
     - 29.9 (0.48)
     - 53.2 (0.85)
     - 55.7 (0.89)
   * - 4
     - NMOS
     - 71.0
     - 19.7 (0.28)
     - 43.5 (0.61)
     - 65.7 (0.93)
   * - 0.5
     - PMOS
     - 24.5
     - 13.9 (0.57)
     - 40.5 (1.65)
     - 19.9 (0.81)
   * - 1
     - PMOS
     - 24.3
     - 10.9 (0.45)
     - 32.9 (1.35)
     - 20.6 (0.85)
   * - 2
     - PMOS
     - 39.1
     - 9.6 (0.25)
     - 32.3 (0.83)
     - 33.5 (0.86)
   * - 4
     - PMOS
     - 59.1
     - 8.8 (0.15)
     - 38.0 (0.64)
     - 52.9 (0.89)

The capacitances from the same runs are listed below in fF.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 20 20

   * - Finger (um)
     - Unit
     - Hand
     - Magic
     - RF
     - Sign-off
   * - 0.5
     - NMOS
     - 1.61
     - 1.91 (1.18)
     - 3.15 (1.95)
     - 1.91 (1.18)
   * - 1
     - NMOS
     - 2.84
     - 3.40 (1.20)
     - 4.54 (1.60)
     - 3.40 (1.20)
   * - 2
     - NMOS
     - 5.32
     - 6.41 (1.21)
     - 7.37 (1.39)
     - 6.41 (1.21)
   * - 4
     - NMOS
     - 10.25
     - 12.42 (1.21)
     - 12.99 (1.27)
     - 12.41 (1.21)
   * - 0.5
     - PMOS
     - 1.45
     - 1.45 (0.99)
     - 2.72 (1.87)
     - 1.45 (0.99)
   * - 1
     - PMOS
     - 2.48
     - 2.49 (1.00)
     - 3.92 (1.58)
     - 2.49 (1.00)
   * - 2
     - PMOS
     - 4.57
     - 4.62 (1.01)
     - 6.35 (1.39)
     - 4.62 (1.01)
   * - 4
     - PMOS
     - 8.73
     - 8.85 (1.01)
     - 11.18 (1.28)
     - 8.84 (1.01)

3.4 Choice
----------

Only the project's netlist in the standard mode lies within 0.67 to 1.5 of
both hand figures at every width. It is the sign-off model of the rectifier.
The Makefile writes it to build/model/rectifier.spice, and
signoff/rectifier.toml signs off on it through its extracted setting.

- Magic's netlist in the standard mode has the capacitance right, but it
  lacks the GatPoly. Its resistance falls to 0.15 of the hand figure at 4 um,
  where the GatPoly is most of the gate resistance.
- The RF mode counts the gate capacitance twice. Its card adds 0.48 um to the
  charge width of every finger (DWQ), and 25 nm for the NMOS and 14 nm for
  the PMOS to the charge length of a device of fewer than three fingers,
  which every device of Magic's netlist is. Magic already extracts the poly
  beyond Activ, so the RF capacitance reads 1.6 to 1.95 times the hand figure
  at 1 and 0.5 um. Its gate resistance assumes contacts at both finger ends
  (ngcon = 2), with RSHG of 3 and 20 Ohm per square and RGO of 40 and 22 Ohm
  for the NMOS and the PMOS. The drawn units have one contact at one end, so
  the RF resistance reads 0.61 of the hand figure for the 4 um NMOS unit and
  1.65 for the 0.5 um PMOS unit.
- The sign-off model's resistance reads 0.67 to 0.93 of the hand figure. The
  hand figure is an upper bound, because Magic places part of the gate net's
  wiring capacitance ahead of the GatPoly resistors, while the hand sum puts
  all of it behind. The 0.5 um NMOS unit lies at the band's edge, 0.671.

The GatPoly resistors take the typical sheet resistance at every corner,
because signoff reads the extracted netlist's values as numbers. The kit's
corners move the sheet by -14 to +14 % (rsh_rsil of cornerRES.lib), which at
1 um and the starting sizes changes the gate resistance of a side by at most
0.3 Ohm.

4 PCE against finger width
==========================

The four variants ran side by side in a worktree of their own at commit
854f95d, each with ``python3 benches/rectifier/finger_study.py run WIDTH
build/finger``, with ``--jobs 2`` for 0.5 um and ``--jobs 1`` for the others.
Each point is one whole drive search of pce24 at 24 GHz, in the sign-off
model, with the search window of 0.98 to 1.02 mW. The secondary chosen at tt
is the point of highest PCE in the window over both sweeps, and the same
secondary runs at slow_hot. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 16 17 17

   * - Finger (um)
     - Secondary (pH)
     - tt PCE (%)
     - slow_hot PCE (%)
     - tt vox_max_v (V)
     - slow_hot vox_max_v (V)
   * - 0.5
     - 275
     - 22.02
     - 19.66
     - 1.430
     - 1.467
   * - 1
     - 450
     - 27.45
     - 25.08
     - 1.427
     - 1.465
   * - 2
     - 525
     - 26.55
     - 24.58
     - 1.438
     - 1.475
   * - 4
     - 550
     - 21.07
     - 19.90
     - 1.482
     - 1.508

The plot below shows PCE against finger width at both corners. It was drawn
by ``python3 benches/rectifier/finger_study.py report build/finger --plot
doc/finger_study.png --commit 854f95d`` on the same folders, with the
script of the commit that adds this report.

.. image:: finger_study.png
   :width: 70%
   :alt: PCE against finger width

The sweep of each variant at tt is listed below, in % at each secondary in
pH. The 0.5 um variant resonates lowest. Its narrow fingers carry the most
gate capacitance per um of gate, 1.91 fF per um for the NMOS unit against
1.70 fF per um at 1 um (section 3.3), and the most drain and source
periphery, which was not measured here.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Secondary
     - 0.5 um
     - 1 um
     - 2 um
     - 4 um
   * - 250
     - 20.58
     - 9.92
     - 7.45
     - 6.27
   * - 275
     - 22.02
     - not run
     - not run
     - not run
   * - 300
     - 21.11
     - 15.28
     - 10.95
     - 8.90
   * - 325
     - 18.74
     - not run
     - not run
     - not run
   * - 350
     - 16.02
     - 21.45
     - 15.31
     - 12.02
   * - 400
     - 11.42
     - 26.26
     - 20.04
     - 15.33
   * - 425
     - not run
     - 27.36
     - not run
     - not run
   * - 450
     - 8.37
     - 27.45
     - 24.10
     - 18.30
   * - 475
     - not run
     - 26.67
     - 25.49
     - not run
   * - 500
     - 6.40
     - 25.27
     - 26.31
     - 20.38
   * - 525
     - not run
     - not run
     - 26.55
     - 20.88
   * - 550
     - 5.10
     - 21.58
     - 26.26
     - 21.07
   * - 575
     - not run
     - not run
     - not run
     - 20.95
   * - 600
     - 4.19
     - 18.01
     - 24.40
     - 20.58
   * - 650
     - 3.53
     - 14.90
     - 21.81
     - 19.27

5 Chosen unit
=============

The 1 um finger has the highest PCE at both corners, 0.90 points above the
2 um finger at tt and 0.50 points at slow_hot, which is more than the 0.25
points by which the landing of a drive search alone can move a figure
(Rectifier in the two lv device modes, section 5). Narrower fingers lose to
their capacitance and wider ones to their GatPoly. The 4 um unit has
33 Ohm of gate resistance per NMOS side. The 0.5 um and 4 um units miss
row 1 at slow_hot.

The library keeps nmos_lv_unit and pmos_lv_unit at two fingers of 1.0 um,
the value that geode_tiles/tech/units.toml already held, so no tile changes
and none is signed off again. The study used the starting sizes of 16 and
32 um, and it was not repeated at the pair sizes of section 6.

6 Pair sizes
============

The finger study ran at the starting sizes of 16 and 32 um of gate per side.
With the 1 um unit chosen, the pair sizes were retuned in the sign-off model
at tt, each size a whole rectifier with its secondary swept as in section 4,
by ``python3 benches/rectifier/finger_study.py run 1 build/sizes --nmos N
--pmos P --sweep FIRST,LAST,STEP``. The sizes of 20 and 12 um ran at commit
a144ef3 with the sweep of 250 to 650 pH of section 4, and the others at
commit 1d249a9 with sweeps placed around their peaks, each in a worktree of
its own.

Smaller pairs resonate with a larger secondary and draw less reactive
current through the balun's windings, the wiring and the gates, so PCE
rises as the pairs shrink. The peak voltage across the oxide rises too,
because the same 1 mW needs a larger swing on OP and ON. The sizes are
therefore chosen for the highest PCE at the worst corner among those whose
vox_max_v stays at or below 1.60 V at tt and slow_hot. This keeps 50 mV
below the 1.65 V of row 3 for the coupling along the wide sheets that the
extraction leaves out (design review E3) and for the spread of the GatPoly
sheet over the corners. The results are listed below, with the PMOS pair
at twice the NMOS pair.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - NMOS per side (um)
     - PMOS per side (um)
     - Secondary (pH)
     - tt PCE (%)
     - slow_hot PCE (%)
     - tt vox_max_v (V)
     - slow_hot vox_max_v (V)
   * - 20
     - 40
     - 350
     - 24.75
     - not run
     - 1.382
     - not run
   * - 16
     - 32
     - 450
     - 27.45
     - 25.08
     - 1.427
     - 1.465
   * - 12
     - 24
     - 600
     - 31.81
     - 28.88
     - 1.497
     - 1.535
   * - 10
     - 20
     - 725
     - 33.08
     - 29.92
     - 1.543
     - 1.592
   * - 8
     - 16
     - 825
     - 33.81
     - 30.28
     - 1.606
     - 1.669
   * - 6
     - 12
     - 1075
     - 34.74
     - 30.92
     - 1.712
     - 1.793

The run of 20 um was stopped after its sweep had passed its peak, and 350 pH
is the best of its points from 250 to 500 pH. The size of 16 um is the 1 um
variant of section 4. Three runs were stopped before they finished, because
their sizes could not win. A pair of 4 and 8 um had reached 26.38 % at
1100 pH and was still rising, with a smaller pair than 6 and 12 um, which
already breaks row 3. Pairs of 8 um of NMOS with 12 or 24 um of PMOS reached
31.84 % at 800 pH and 31.88 % at 650 pH at tt, below the ratio of 2 at the
same NMOS size.

The rectifier is drawn with 10 um of NMOS and 20 um of PMOS per side, five
and ten units, at a secondary of 725 pH. It gains 5.6 points at tt and
4.8 points at slow_hot over the starting sizes, while its oxide voltage
stays 58 mV below row 3 at slow_hot. blocks/rectifier/layout.py and the
schematic hold these sizes, tests/test_rectifier.py holds the schematic's
counts equal to the generator's, and benches/rectifier/pce24.py holds
725 pH for the standard mode. The layout is the variant of this run, the
same by KLayout's LayoutDiff. Both pairs now have five units to a row, so
the block is a mirror image about x = 6.72 um.

7 Sign-off at the chosen unit and sizes
=======================================

``signoff run signoff/rectifier.toml`` at commit fc974b5 signed the
rectifier off on the project's netlist of the pairs of 10 and 20 um, with
the secondary at 725 pH for every corner, and its verdict was SIGNOFF PASS.
DRC, LVS and extraction passed, and the fault rectifier_swapped_gates was
caught. Its figures are those of 24 GHz rectifier, section 4. Against the
starting pairs on Magic's netlist, signed off at commit 19ef41b with 25.32 %
at slow_hot, the worst corner gains 4.6 points.

8 PCE at 60 GHz
===============

pce60 is pce24 at 60 GHz, run by the same script with ``--ghz 60``. The
primary of the balun is scaled from 150 to 60 pH, so that its reactance is
that of 24 GHz, the time steps are scaled to keep 42 steps to a cycle, and
the first drive is 8 dBm. The secondary was swept at tt on the project's
netlist of the chosen layout by ``python3 benches/rectifier/retune.py
--bench pce60 --layout`` at commit 1d249a9, with the folder of the size run
of 10 and 20 um given through ``--define``. Its first drive was 9.5 dBm,
which moves only the point where a search lands in the window of 0.98 to
1.02 mW. The sweep is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Secondary (pH)
     - PCE (%)
     - P_out (mW)
     - Drive (dBm)
   * - 100
     - 14.47
     - 0.996
     - 8.38
   * - 110
     - 16.09
     - 1.008
     - 7.97
   * - 120
     - 16.30
     - 1.015
     - 7.95
   * - 130
     - 15.32
     - 1.014
     - 8.21
   * - 140
     - 13.72
     - 1.008
     - 8.66
   * - 150
     - 11.99
     - 1.002
     - 9.22

The secondary is frozen at 120 pH. The stretch row pce_60ghz asks for 20 %
at tt and is not met. The sign-off of section 7 gave the figure of 120 pH
at tt, from a search of two runs. On the starting pairs of 16 and 32 um the
same sweep peaked at 70 pH with 11.84 % (commit 854f95d).

The dissertation reports 28.2 % at 1 mW in its abstract and 28.3 % at high
input power in section 6.1, measured at 60 GHz into 1 kOhm (Millimeter-Wave
Wireless Power Transfer Systems for the Internet of Things). That rectifier
was drawn in a 40 nm digital CMOS process, sized for 60 GHz and tuned on
chip, while this one is sized at 24 GHz in SG13G2 with 0.13 um devices and
is driven through the bench's balun with k = 0.75 and Q = 12. The figure
here is about 12 points below the dissertation's. No pair size was tuned
for 60 GHz.

9 What was not run
==================

The items below were not run for this report.

- The RF mode was not run on the project's netlist, where it would count
  the GatPoly twice, nor again on Magic's netlist for the new sizes.
- The finger widths were ranked at the starting pair sizes only, and the
  pair sizes at the 1 um unit only.
- The pair sizes were swept with the PMOS pair at twice the NMOS pair. Two
  other ratios at 8 um of NMOS were stopped at tt before their sweeps
  ended (section 6).
- fast_cold ran only in the sign-off of section 7, not in the study.
- No mismatch sample was run. The gate figures were read at tt only.
