..
   ===========================================================================
    rectifier_tuning.rst  --  secondary and wiring budget on the layout
   ===========================================================================

=========================
Rectifier tuning report
=========================

1 Purpose
=========

The balun's secondary resonates with the rectifier's input, so every
femtofarad from OP to ON detunes the tank (design review R2 and T2). This
report gives the secondary retuned at tt on the extracted layout, PCE at tt
and slow_hot with 0, 10, 20 and 40 fF added from OP to ON, the extracted
capacitance from OP to ON, and pce24 in the RF mode of the lv models on the
same netlist.

Every figure here belongs to step 2b, with the pairs of 16 and 32 um per side
on Magic's netlist. Step 3 moved the sign-off to the project's netlist, which
adds the GatPoly of every finger, and the pairs to 10 and 20 um at a
secondary of 725 pH (Finger study of the lv unit, sections 3 and 6).

2 Method
========

Every point is one whole pce24 drive search through ``signoff sim`` on the
netlist that Magic extracts from build/gds/rectifier.gds with
parasitics = "rc", in a run folder of its own. benches/rectifier/retune.py
runs the points, with ``--layout`` for the extracted netlist. ``--added``
makes the bench add a capacitor from OP to ON, and ``--jobs`` runs points
side by side, each with one ngspice thread. The balun and the drive search
are those of the Rectifier bench.

3 Secondary
===========

The command below swept the secondary at tt in the standard mode at commit
19ef41b, the layout of the sign-off run in 24 GHz rectifier, section 4.

.. code-block:: text

   python3 benches/rectifier/retune.py build/tuning/retune --layout \
       --first 400 --last 500 --step 25 --jobs 3

Its table is listed below. The search ended in the window of 0.98 to
1.02 mW at every point.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Secondary (pH)
     - PCE (%)
     - P_out (mW)
     - Drive (dBm)
   * - 400
     - 26.51
     - 0.995
     - 5.74
   * - 425
     - 27.64
     - 0.992
     - 5.55
   * - 450
     - 27.74
     - 0.990
     - 5.53
   * - 475
     - 26.95
     - 0.987
     - 5.64
   * - 500
     - 25.54
     - 0.982
     - 5.85

450 pH is frozen in the SECONDARY table of benches/rectifier/pce24.py for
every corner in the standard mode, from commit 19ef41b. It replaces the
625 pH that was retuned on the schematic. The extracted input holds more
capacitance from OP to ON, so the tank needs less inductance.

4 Wiring budget
===============

The commands below ran at commit 98fd487, whose layout extracts to the same
network as that of commit 19ef41b. Magic names the nodes of its resistor
network differently from run to run, so the two netlists were compared by
their figures, which ``wiring.figures`` gave identical.

.. code-block:: text

   python3 benches/rectifier/retune.py build/tuning/added_10f --layout \
       --secondary 450p --corners tt,slow_hot --added 10f --jobs 2

The same command ran with 20f and 40f. The points with 0 fF come from
``signoff run signoff/rectifier.toml`` at commit 19ef41b. The secondary is
held at 450 pH at every point, as the bench holds it for every corner. The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Added from OP to ON (fF)
     - PCE at tt (%)
     - Cost at tt (points)
     - PCE at slow_hot (%)
     - Cost at slow_hot (points)
   * - 0
     - 27.74
     - 0
     - 25.32
     - 0
   * - 10
     - 24.88
     - 2.86
     - 22.84
     - 2.49
   * - 20
     - 20.82
     - 6.92
     - 19.21
     - 6.11
   * - 40
     - 13.36
     - 14.38
     - 12.45
     - 12.87

Every search ended within 0.98 to 1.02 mW. The largest gate voltage was
1.48 V, at 40 fF and slow_hot. 20 fF more from OP to ON, with the secondary
held, fails row 1 at slow_hot. The margin of the sign-off, 5.32 points at
slow_hot, thus covers about 15 fF of further wiring or model error, or more
once the secondary is retuned. The extracted netlist loses less per
femtofarad than the schematic (design review T2), because its PCE is lower
to begin with.

5 Extracted capacitance from OP to ON
=====================================

``make wiring`` at commit 98fd487 gave 25.13 fF from OP to ON in the
extracted netlist. Most of it lay already in the two pairs of the first
layout, through the straps and gate risers within their units, and the
plates and the sheets of this layout add the rest. That split rests on no
committed run. The sheets' coupling per length agrees with the kit's
sidewall rule within 2 % (design review E3).

With every wiring resistor of the extracted netlist shorted and its
capacitors kept, a probe outside the repository ran one transient at tt
and 450 pH. It found that the wiring resistance costs less than half of the
8.4 points between schematic and layout at tt, and the capacitance and the
units' own losses the rest. The probe rests on no committed run.

6 RF mode on the extracted netlist
==================================

The commands below ran at commit c1a3182, whose layout is that of commit
19ef41b. The first swept the secondary at tt in the RF mode of the lv
models. The other two ran slow_hot at 375 and 400 pH at the same time, since
one run in this mode takes about 12 minutes on a loaded core and the sweep's
choice was not yet known.

.. code-block:: text

   python3 benches/rectifier/retune.py build/tuning/retune_rf --mode rf \
       --layout --first 350 --last 425 --step 25 --jobs 4
   python3 benches/rectifier/retune.py build/tuning/rf_375 --mode rf \
       --layout --secondary 375p --corners slow_hot

The figures are listed below. Every search ended within 0.98 to 1.02 mW.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Secondary (pH)
     - PCE (%)
     - P_out (mW)
     - Largest gate voltage (V)
   * - tt
     - 350
     - 22.31
     - 0.997
     - 1.430
   * - tt
     - 375
     - 22.59
     - 0.985
     - 1.421
   * - tt
     - 400
     - 21.78
     - 0.997
     - 1.430
   * - tt
     - 425
     - 20.32
     - 0.996
     - 1.429
   * - slow_hot
     - 375
     - 20.70
     - 1.015
     - 1.474
   * - slow_hot
     - 400
     - 20.25
     - 1.003
     - 1.466

The sweep picks 375 pH. The RF mode thus gives 22.59 % at tt and 20.70 %
at slow_hot on the extracted netlist, 5.2 and 4.6 points below the standard
mode. On the schematic it gave 24.1 % and 22.2 % at its own 400 pH
(Rectifier in the two lv device modes). Row 1 would hold in this mode with
0.7 points to spare at slow_hot. These figures are recorded only, until
step 3 settles the sign-off model (design review M1). 375p replaced the
schematic's 400p in the SECONDARY table for the RF mode from the commit
that added this section. Step 3 dropped the RF mode's frozen secondary
(Rectifier bench, section 2.2).
