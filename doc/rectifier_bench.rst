..
   ===========================================================================
    rectifier_bench.rst  --  pce24 bench of the rectifier and its checks
   ===========================================================================

===============
Rectifier bench
===============

1 Purpose
=========

The pce24 bench measures the rectifier's power conversion efficiency at
24 GHz while 1 mW is delivered into 1 kOhm, and with it the rows
pce_24ghz, pout_24ghz and oxide_24ghz of the specification. The PCE is
taken over the available power of the bench's source, so it includes the
loss of the bench's behavioural balun. Two hand checks hold these bench
elements to their closed forms at every corner, so that an error of a
factor of 2 in the source or in a winding resistance cannot pass as a change
of PCE. The balun check is the one that design review item R11 asks for.

2 pce24
=======

2.1 One run
-----------

``benches/rectifier/pce24.sp`` drives the rectifier from a 50 Ohm sine
source at 24 GHz through the balun of section 3, with 1 kOhm from OUT to
VSS. The transient runs for 20 ns from OUT at 1 V. The figures are taken
over the last 24 cycles, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Figure
     - Unit
     - Meaning
   * - vout_v
     - V
     - mean of V(OUT)
   * - pout_mw
     - mW
     - vout_v abs(vout_v) / 1 kOhm, so that a reversed output counts as
       negative power
   * - pce_pct
     - %
     - pout_mw over the available power of the drive
   * - vox_max_v
     - V
     - largest of abs V(OP), abs V(ON), abs V(OP) - V(ON), abs V(OP) -
       V(OUT) and abs V(ON) - V(OUT). These are the gate-source and
       gate-drain voltages of the four transistors.
   * - drive_dbm
     - dBm
     - available power of the chosen run

2.2 Drive search
----------------

``benches/rectifier/pce24.py`` is the bench's command. It runs the deck at
most four times for each corner, as listed below, and prints the figures of
the run whose power lies closest to 1 mW.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Drive
   * - 1
     - 5 dBm, near 1 mW on the schematic at tt.
   * - next
     - Where two runs bracket 1 mW, linear interpolation in available
       power between the closest pair, aimed at 1.01 mW, because a linear
       step on a convex curve lands low. Otherwise the last drive scaled by
       1 mW over the power found. A zero or negative power, or a scaled
       drive beyond 20 dBm, goes to 20 dBm.
   * - end
     - A run within 0.98 to 1.02 mW, four runs, or a drive that was run
       already. When no run reached 0.98 mW and one ran at 20 dBm, that
       run's figures are printed, so that a broken rectifier fails its rows
       and the bench does not stop with an error.

No square root of a power is taken. The search assumes no monotonic curve.
On a curve that grows as the cube of the drive, the four runs end at
0.89 mW, outside the window, and the row pout_24ghz then fails. The
rectifier's curve near 1 mW grows about as the drive to the power 1.3,
which the runs of design review T3 give.

The command takes the device mode from ``--mode`` or ``PCE24_MODE``. The
standard mode uses the netlist as written. The RF mode adds ``rfmode=1`` to
every lv transistor line. The standard mode's secondary is retuned at tt on
the project's netlist of the layout and frozen for every corner, 725 pH at
24 GHz (Finger study of the lv unit, section 6). The RF mode counts the
gate capacitance twice on an extracted netlist (design review F2), so it
has no frozen secondary and takes one from ``--secondary`` or
``PCE24_SECONDARY``.

``--ghz 60`` runs the same search at 60 GHz, as the bench pce60. The band
table of pce24.py gives each carrier its frequency, its primary, its time
steps, its first drive and its secondary. At 60 GHz the primary is 60 pH,
which keeps the reactance of the 150 pH primary at 24 GHz, the time steps
keep 42 steps to a cycle, the first drive is 8 dBm and the secondary is
120 pH (Finger study of the lv unit, section 8).

``--added`` or ``PCE24_ADDED`` adds a capacitor from OP to ON in the bench,
as 10f, for the wiring budget of Rectifier tuning report, section 4. A
value of zero adds none, since ngspice refuses a capacitor of zero.

3 Shared source and balun
=========================

The source and the balun are written once, in
``benches/rectifier/balun_source.inc``. Both ``pce24.sp`` and ``balun.sp``
include that file, so the checks run on the very lines and ``.param``
expressions that drive the rectifier. The including deck sets
``frequency``, ``l_primary``, ``drive_dbm`` and ``l_secondary``, and the
corner sets ``balun_k`` and ``balun_q``.

The file holds the two subcircuits below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Subcircuit
     - Ports
     - Content
   * - bench_source
     - OUT
     - sine source of peak voltage v_source = sqrt(8 x 50 Ohm x P_av) at
       the bench frequency, behind 50 Ohm
   * - bench_balun
     - PRIMARY, OP, ON
     - primary of l_primary to ground and floating secondary of l_secondary,
       each in series with 2 pi f L / Q, coupled by k

4 Checks
========

4.1 Balun with its optimum load
-------------------------------

The secondary is loaded by a resistance R in series with the capacitor
that resonates l_secondary at the bench frequency. With a = k^2 Q^2 and
x = R / r2, where r2 is the secondary's winding resistance, the efficiency
from the primary's port to R is a x / ((1 + x) (1 + x + a)). It is
greatest at R = r2 sqrt(1 + k^2 Q^2), where it equals
eta_max = k^2 Q^2 / (1 + sqrt(1 + k^2 Q^2))^2.

An AC run at the bench frequency loads the secondary with that optimum. The
rows hold it at 24 GHz, and pce60 prints it at 60 GHz too. eta_sim is the
real power into R over the real power into the primary, and eta_ratio is
eta_sim over eta_max.

4.2 Available power of the source
---------------------------------

A second copy of the source drives a matched load of 50 Ohm. A transient of
24 whole cycles gives the mean power pav_sim_mw. pav_ratio is that power over
10^(drive_dbm / 10) mW, which is the available power that ``pce24.py``
divides by. It equals v_source^2 / (8 x 50 Ohm) when the source's formula is
right, and a wrong factor in that formula shows in the ratio.

5 Operation in sign-off
=======================

``pce24.py`` runs ``balun.sp`` once for each corner, after its drive
search, at the drive of its chosen run and with the corner's header. It
prints the five figures below beside the PCE figures. It stops with an error
when the check's log lacks a figure, holds a figure that is not a finite
number, or holds an error or warning line.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Figure
     - Unit
     - Meaning
   * - eta_sim
     - 1
     - simulated efficiency of the balun into its optimum load
   * - eta_max
     - 1
     - k^2 Q^2 / (1 + sqrt(1 + k^2 Q^2))^2 of the corner
   * - eta_ratio
     - 1
     - eta_sim over eta_max
   * - pav_sim_mw
     - mW
     - power of the source into 50 Ohm
   * - pav_ratio
     - 1
     - pav_sim_mw over the available power of the drive

The rows ``balun_efficiency`` and ``source_power`` of
``signoff/rectifier.toml`` hold eta_ratio and pav_ratio within 0.98 to 1.02
at every corner. The check runs inside the pce24 bench because signoff
takes no bench whose deck instantiates none of the configuration's cells.
A deck bench of ``balun.sp`` alone stops with ``bench balun instantiates
none of the cells rectifier``.

6 Results
=========

The figures below come from ``signoff run signoff/rectifier.toml`` at
commit cbfb748, on the schematic in the standard mode of the lv models,
with the secondary at 625 pH. Every row is met at every corner, and the
fault rectifier_swapped_gates is caught by pce_24ghz.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row limits
   * - pce_pct (%)
     - 36.13
     - 33.67
     - 37.12
     - at least 20
   * - pout_mw (mW)
     - 1.0197
     - 1.0050
     - 1.0070
     - 0.98 to 1.02
   * - vout_v (V)
     - 1.0098
     - 1.0025
     - 1.0035
     -
   * - vox_max_v (V)
     - 1.406
     - 1.430
     - 1.371
     - at most 1.65
   * - drive_dbm (dBm)
     - 4.506
     - 4.750
     - 4.335
     -
   * - runs of the search
     - 2
     - 2
     - 3
     -
   * - eta_sim
     - 0.80110
     - 0.76653
     - 0.83117
     -
   * - eta_max
     - 0.80110
     - 0.76653
     - 0.83117
     -
   * - eta_ratio
     - 1.00000
     - 1.00000
     - 1.00000
     - 0.98 to 1.02
   * - pav_ratio
     - 1.00000
     - 1.00000
     - 1.00000
     - 0.98 to 1.02

In the same run the swapped-gate copy of the fault gave -0.0001 mW at
5 dBm and 0.246 mW at 20 dBm at tt, where the search ended and printed
0.246 % of PCE.

The AC run of the balun check solves the same linear circuit that the
closed form describes, so eta_ratio is 1 to the printed digits. The check
therefore finds errors in the bench's elements and values, and says nothing
of how close a drawn balun comes to the model.

7 Tests
=======

``tests/test_balun_bench.py`` runs ``balun.sp`` through ngspice at k = 0.75,
Q = 12 and 5 dBm, and through ``pce24.py``'s runner. It checks eta_max
against 0.80110 and both ratios against 1. Copies of the deck with twice and
half the optimum resistance give an efficiency below eta_max. Copies of the
shared file with a factor of 2 in the source formula, the source resistance
or either winding resistance take a ratio outside 0.98 to 1.02. A log that
is empty, holds a figure that is not a finite number or a warning line, or
comes from a run without the shared file makes the runner fail.
