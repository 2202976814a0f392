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

2 Method
========

Every point is one whole pce24 drive search through ``signoff sim`` on the
netlist that Magic extracts from build/gds/rectifier.gds with
parasitics = "rc", in a run folder of its own. benches/rectifier/retune.py
runs the points, with ``--layout`` for the extracted netlist. ``--added``
makes the bench add a capacitor from OP to ON, and ``--jobs`` runs points
side by side, each with one ngspice thread. The balun and the drive search
are those of the 24 GHz rectifier bench.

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
capacitance from OP to ON, so the tank needs less inductance. A sweep from
350 to 550 pH on the working tree before that commit, whose layout differed
only in the Metal5 pads at the plate edges and the place of the OUT stacks,
peaked at 450 pH as well.

4 Wiring budget
===============

PLACEHOLDER
