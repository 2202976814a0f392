..
   ===========================================================================
    rectifier_model.rst  --  rectifier PCE in both lv device modes
   ===========================================================================

=====================================
Rectifier in the two lv device modes
=====================================

1 Purpose
=========

The kit's lv models have a standard mode and an RF mode (instance parameter
rfmode = 1). Only the RF mode carries the finger's gate resistance,
non-quasi-static charge and a substrate network. The standard mode carries
a gate interface resistance that depends on the gate area alone (design
review F1). This report gives the rectifier's PCE at 24 GHz on its
schematic in both modes, each with the balun secondary retuned at tt for
that mode, as design review M1 asks from step 2a.

The rows of signoff/rectifier.toml are held in the standard mode until
step 3 settles the sign-off model. The RF-mode figures here are recorded
and gate nothing. Both modes are simulated on the xschem netlist, with no
extraction.

2 Method
========

Each point is one whole pce24 drive search, run by ``signoff sim`` on the
schematic with PCE24_MODE and PCE24_SECONDARY set. The search steps the
source drive until the load receives 0.98 to 1.02 mW, in at most four
transient runs of 20 ns. The balun
has k = 0.75 and the winding Q of the corner, 12 at tt and 10 at slow_hot,
and a primary of 150 pH. In the RF mode the bench adds rfmode=1 to every
lv device of the netlist.

benches/rectifier/retune.py sweeps the secondary from 300 to 800 pH in
steps of 25 pH at tt, one point after another, each in a run folder of its
own. It reads pce_pct, pout_mw, vout_v, vox_max_v, drive_dbm and runs from
the figure line of ``signoff sim``, which prints five significant digits.
Among the points whose pout lies within 0.98 to 1.02 mW it picks the one of
highest PCE. A point whose search ends outside that window is kept in the
table and never picked. ``make rectifier-model`` retunes both modes in this
way and then runs pce24 at tt and slow_hot with each mode's chosen
secondary. It took 14 min 24 s of wall time, one simulation at a time.

``signoff sim`` exits with status 1 when a row misses its limit, and in the
RF mode most points of the sweep lie below the 20 % of pce_24ghz. The script
therefore accepts status 1 only where every row of the output is measured
and one of them is missed. Any other non-zero status, an unmeasured row or a
missing or garbled figure stops the sweep.

3 Runs
======

Every figure of this report comes from one of the runs listed below. Each
ran in the branch's worktree with no uncommitted change, at the commit
given, on the netlist that ``make netlists`` builds from
blocks/rectifier/rectifier.sch. Run A was also made at commit 3624b60,
before the secondary table was changed, and its four tables were identical
byte for byte.

.. list-table::
   :header-rows: 1
   :widths: 6 58 12 24

   * - Run
     - Command
     - Commit
     - Output
   * - A
     - ``make rectifier-model``
     - 9d53196
     - build/rectifier_model/, retune_MODE/sweep.csv and pce24_MODE/figures.csv
   * - B
     - ``signoff run signoff/rectifier.toml``
     - 9d53196
     - build/signoff/rectifier/
   * - C
     - ``PCE24_MODE=standard PCE24_SECONDARY=600p signoff sim
       signoff/rectifier.toml pce24 --schematic -j 1 --out
       build/rectifier_model/standard_600p``
     - 9d53196
     - build/rectifier_model/standard_600p/

Run A runs each point of a sweep as
``PCE24_MODE=MODE PCE24_SECONDARY=VALUE signoff sim signoff/rectifier.toml
pce24 --corner tt --schematic -j 1 --out
build/rectifier_model/retune_MODE/sim_VALUE``, and each corner of the
chosen secondary with the same command, ``--corner CORNER`` and the folder
build/rectifier_model/pce24_MODE/sim_CORNER.

4 Sweep at tt
=============

The PCE and delivered power of every point of run A are given below, with
the secondary in pH, PCE in % and pout in mW. Two points at the ends of the
span ended their search outside the pout window and are marked outside.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Secondary
     - Standard PCE
     - Standard pout
     - RF PCE
     - RF pout
   * - 300
     - 9.905
     - 1.0247, outside
     - 17.129
     - 1.0119
   * - 325
     - 11.772
     - 1.0184
     - 19.97
     - 1.0166
   * - 350
     - 13.885
     - 1.0143
     - 22.263
     - 1.0113
   * - 375
     - 16.244
     - 1.0119
     - 23.691
     - 1.0
   * - 400
     - 18.832
     - 1.0108
     - 24.118
     - 0.98531
   * - 425
     - 21.604
     - 1.0145
     - 23.529
     - 0.99643
   * - 450
     - 24.454
     - 1.0112
     - 22.297
     - 0.99395
   * - 475
     - 27.299
     - 1.0116
     - 20.679
     - 0.99128
   * - 500
     - 29.971
     - 1.001
     - 18.922
     - 0.98881
   * - 525
     - 32.334
     - 1.0008
     - 17.184
     - 0.9869
   * - 550
     - 34.215
     - 1.0058
     - 15.557
     - 0.98583
   * - 575
     - 35.493
     - 1.0122
     - 14.081
     - 0.98581
   * - 600
     - 36.121
     - 1.0173
     - 12.765
     - 0.98696
   * - 625
     - 36.132
     - 1.0197
     - 11.603
     - 0.98934
   * - 650
     - 35.61
     - 1.0192
     - 10.582
     - 0.99308
   * - 675
     - 34.661
     - 1.0155
     - 9.7014
     - 0.9913
   * - 700
     - 33.408
     - 1.0096
     - 8.8781
     - 1.0134
   * - 725
     - 31.893
     - 1.0086
     - 8.2016
     - 1.0128
   * - 750
     - 30.38
     - 0.99296
     - 7.5987
     - 1.0158
   * - 775
     - 28.765
     - 0.9837
     - 7.0638
     - 1.0197
   * - 800
     - 27.002
     - 0.99432
     - 6.5876
     - 1.0246, outside

In the standard mode the PCE rises from 9.9 % at 300 pH to a flat top of
36.1 % at 600 and 625 pH and falls to 27.0 % at 800 pH. In the RF mode it
peaks at 24.1 % at 400 pH and falls to 6.6 % at 800 pH. Both maxima lie
well inside the span, at least 100 pH from either end.

5 Chosen secondary
==================

The secondary picked for each mode is given below, with the value that
benches/rectifier/pce24.py held before this study and the next best point
of section 4.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mode
     - Held before
     - Chosen
     - Next best
   * - standard
     - 600p
     - 625p
     - 600p
   * - rf
     - 400p
     - 400p
     - 375p

The standard mode's choice differs from the held value, so the SECONDARY
table of benches/rectifier/pce24.py then held 625p for the standard mode and
kept 400p for the RF mode, both frozen for every corner. Since step 3 the
band table of pce24.py holds 725p for the standard mode, retuned on the
project's netlist of the layout, and no secondary for the RF mode
(Rectifier bench, section 2.2). The schematic figures of this report keep
their own secondaries, which ``make rectifier-model`` retunes.

The two standard points differ by 0.011 points. Read from the two runs of
each search in its command.log, PCE falls by 6 to 7 points per mW of
delivered power in this range, so the landing point of the search within
the 0.04 mW window alone moves the figure by up to about 0.25 points.
Extended linearly through those two runs to 1.000 mW, the figure is about
36.22 % at 600 pH and 36.27 % at 625 pH, so 625 pH stays ahead at equal
power by about 0.05 points. The optimum lies between the two values and the
curve is flat there. The RF mode's choice leads the next best point by
0.43 points.

6 Figures at tt and slow_hot
============================

The pce24 figures of run A with each mode's chosen secondary are given
below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12 12

   * - Mode
     - Corner
     - Secondary
     - pce_pct
     - pout_mw
     - vout_v
     - vox_max_v
     - drive_dbm
   * - standard
     - tt
     - 625p
     - 36.132
     - 1.0197
     - 1.0098
     - 1.4059
     - 4.5058
   * - standard
     - slow_hot
     - 625p
     - 33.668
     - 1.005
     - 1.0025
     - 1.43
     - 4.7496
   * - rf
     - tt
     - 400p
     - 24.118
     - 0.98531
     - 0.99263
     - 1.385
     - 6.1124
   * - rf
     - slow_hot
     - 400p
     - 22.157
     - 1.0155
     - 1.0077
     - 1.438
     - 6.6116

Every figure meets its row on the schematic in both modes. The RF mode
costs 12.0 points at tt and 11.5 points at slow_hot, and it needs 1.6 to
1.9 dB more drive for the same delivered power.

7 Rows held in the standard mode
================================

With 625p in the SECONDARY table, run B held the schematic to the rows of
signoff/rectifier.toml at all three corners in the standard mode. Its
verdict was SIGNOFF OPEN, with every row met on the schematic, the rows
open only for the missing layout, and the swapped-gates fault caught. At tt
and slow_hot it gave the figures of run A in section 6, to the five digits
that ``signoff sim`` prints. Its fast_cold figures, and run C at the former
600p, are given below. Run C at tt gave the 600 pH point of section 4.

.. list-table::
   :header-rows: 1
   :widths: 10 16 18 14 14 14 14

   * - Run
     - Secondary
     - Corner
     - pce_pct
     - pout_mw
     - vox_max_v
     - drive_dbm
   * - B
     - 625p
     - fast_cold
     - 37.117
     - 1.007
     - 1.37141
     - 4.3346
   * - C
     - 600p
     - slow_hot
     - 33.211
     - 1.0027
     - 1.4282
     - 4.7989
   * - C
     - 600p
     - fast_cold
     - 37.717
     - 1.0067
     - 1.3706
     - 4.2634

The worst corner of the standard mode is slow_hot with either value. It
gains 0.46 points with 625p, while fast_cold loses 0.60 points.

8 Earlier schematic probe
=========================

An earlier probe of the schematic, which rests on no committed run, used
the secondaries held before this study (section 5). The study agrees with
it to the nearest point at tt in both modes and in the RF mode at slow_hot.
The standard mode's optimum moves by one step of the sweep. At slow_hot the
standard mode lies a little above the probe's range with either secondary.

Before extraction the RF mode holds 2.2 points above the 20 % limit of
pce_24ghz at slow_hot. The PCE budget of the first release expects
extraction to cost 3 to 5 points, so row 1 stays at risk in the RF model
until step 3 settles the sign-off model. No extracted netlist was simulated
for this report.

9 Sign-off model
================

Step 3 settled the model from the gate figures of the extracted units
(Finger study of the lv unit, section 3). The rectifier signs off in the
standard mode on the project's netlist, which adds the GatPoly of every
finger to Magic's netlist. The RF mode on an extracted netlist counts the
gate capacitance twice (design review F2), so the RF-mode figures of this
report and of the Rectifier tuning report are records and no longer a
candidate model.
