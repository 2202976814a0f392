..
   ===========================================================================
    rectifier.rst  --  24 GHz rectifier, layout and sign-off
   ===========================================================================

==================
24 GHz rectifier
==================

1 Function
==========

The rectifier turns the 24 GHz power that the balun delivers between OP and
ON into DC on OUT, across a storage capacitor to VSS. It is a cross-coupled
pair of NMOS units and a cross-coupled pair of PMOS units, as in geode-tiles
architecture, section 3.1. It has no supply of its own. The bench pce24
drives it from a 50 Ohm source through the behavioural balun and loads OUT
with 1 kOhm (Rectifier bench).

2 Ports and devices
===================

The ports are labelled in the top cell on the metals listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - Port
     - Metal
     - Description
   * - OP
     - Metal5
     - Lead of the left Metal5 sheet, below the p ring
   * - ON
     - Metal5
     - Lead of the right Metal5 sheet, the mirror image of OP
   * - OUT
     - TopMetal1, Metal1
     - Bus of the storage capacitor, and the n ring of the PMOS pair
   * - VSS
     - Metal1
     - p ring of the NMOS pair

Every device is a count of the library's units, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 38

   * - Part
     - Unit
     - Count
     - Arrangement
   * - NMOS pair
     - nmos_lv_unit
     - 8 per side
     - cross_pair, 2 rows of 8, plates, source on the p ring
   * - PMOS pair
     - pmos_lv_unit
     - 16 per side
     - cross_pair, 4 rows of 8, plates, well and n ring on OUT
   * - C_STR
     - cmim_unit
     - 16
     - cap_array, plain, 4 rows, bottom plate on VSS, about 1.9 pF

3 Layout
========

blocks/rectifier/layout.py draws the block from the library's primitives,
and ``make build`` writes build/gds/rectifier.gds. The two pairs have eight
units to a row and share one column grid, so the block is a mirror image
about x = 9.6 um, with OP on the left and ON on the right. The picture
below was drawn by ``make pictures``.

.. image:: blocks/rectifier.png
   :width: 70%
   :alt: rectifier layout

The resonant current of the balun flows in OP and ON. In a probe outside
the repository on the schematic at tt and 5 dBm, 3 Ohm in series with each
of OP and ON lowered PCE from 35.4 % to 27.9 %, while 3 Ohm at the drains or
gates of one pair alone cost 0.3 to 1.3 points.
The first layout lost its PCE this way (design review E1). The layout
therefore keeps the common path short and wide, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Path
     - Drawing
   * - OP and ON
     - Each pair rises to Metal5 plates through 20 or 40 single-cut stacks
       per net (library guide, section 4.2). One Metal5 sheet per net, 9.31
       um wide, covers the plates of both pairs and ends in the lead. The
       sheets are 0.96 um apart with nothing between them.
   * - VSS
     - The NMOS sources reach the p ring through the dummies. A Metal5 line
       on each side rises from the ring, through stacks of 1 by 4 cuts, to
       the bottom plate of C_STR.
   * - OUT
     - Ten stacks of 2 by 2 cuts rise from the top band of the n ring to a
       TopMetal1 sheet that runs up to the bus of C_STR.

``signoff run signoff/rectifier.toml`` at commit 19ef41b reported an area
of 3854 um² for the bounding box.

4 Sign-off results
==================

The rows are held on the netlist that Magic extracts with parasitics = "rc",
in the standard mode of the lv models, with the secondary frozen at 450 pH
(Rectifier tuning report). ``signoff run signoff/rectifier.toml`` at commit
19ef41b gave the figures below. DRC with the kit's deck, LVS against the
xschem netlist and extraction passed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - pce_24ghz (%)
     - at least 20
     - 27.74
     - 25.32
     - 29.35
   * - pout_24ghz (mW)
     - 0.98 to 1.02
     - 0.990
     - 0.999
     - 0.991
   * - oxide_24ghz (V)
     - at most 1.65
     - 1.427
     - 1.465
     - 1.403
   * - drive (dBm)
     - none
     - 5.53
     - 5.96
     - 5.28
   * - balun_efficiency, source_power
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000

The CI job, ``bash .ci/run`` on a clean clone at commit d7c1135 under
``taskset -c 0,1``, signed the rectifier off with the same figures and the
verdict SIGNOFF PASS. The table that signoff left in
build/signoff/rectifier/spec/table.md there is reproduced below.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | DC output power over available source power, 24 GHz, 50 Ohm source, while 1 mW is delivered into 1 kOhm | at least 20 | 25.323 | % | slow_hot | 25.323 | 29.354 | met |
   | DC power into 1 kOhm at the operating point of pce_24ghz | at least 0.98, at most 1.02 | 0.99019 | mW | tt | 0.99019 | 0.99868 | met |
   | largest gate-source or gate-drain voltage of any device over one cycle (SG13G2 Process Specification, section 2.1) | at most 1.65 | 1.4649 | V | slow_hot | 1.4028 | 1.4649 | met |
   | as pce_24ghz, at 60 GHz | at least 20 |  | % |  |  |  | not measured (stretch) |
   | layout area of the whole rectifier | at most 10000 | 3854 | um2 | the bounding box of rectifier | 3854 | 3854 | met (stretch) |
   | efficiency of the bench's balun into its optimum load over k^2 Q^2 / (1 + sqrt(1 + k^2 Q^2))^2, 24 GHz | at least 0.98, at most 1.02 | 1 | ratio | tt | 1 | 1 | met |
   | power of the bench's source into 50 Ohm over the available power that divides pce_24ghz | at least 0.98, at most 1.02 | 1 | ratio | tt | 1 | 1 | met |

The fault rectifier_swapped_gates patches the schematic and the cross_pair
generator alike. The same run rebuilt the copy with ``make netlists
build/gds/rectifier.gds``, and spec:pce_24ghz caught it with 0.20 to 0.66 %
of PCE over the three corners.

On the schematic the same bench gave 36.13, 33.67 and 37.12 % with its
secondary at 625 pH (Rectifier bench). Extraction thus costs 7.8 to
8.4 points. A probe with every wiring resistor shorted puts about 3 points
of this at tt on the wiring resistance (Rectifier tuning report, section 5).

5 Extracted wiring
==================

``make wiring`` extracts the rectifier as built and again with leads 10 um
longer, and runs benches/rectifier/wiring.py on both netlists. At commit
9075426, whose layout is that of commit 19ef41b, it printed the figures
below for OP. The CI job runs it too. Its figures for ON lie within
0.21 fF and 0.01 Ohm of these. The resistance of a kind of terminal is the
mean drop from the port when each terminal of that kind draws an equal
share of 1 A.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Capacitance from OP to ON
     - 25.13
     - fF
   * - Capacitance from OP to OUT
     - 23.61
     - fF
   * - Capacitance from OP to VSS
     - 14.88
     - fF
   * - Resistance to the NMOS gates
     - 6.27
     - Ohm
   * - Resistance to the NMOS drains
     - 3.67
     - Ohm
   * - Resistance to the PMOS gates
     - 3.25
     - Ohm
   * - Resistance to the PMOS drains
     - 1.95
     - Ohm
   * - Resistance to every terminal of OP
     - 1.20
     - Ohm

Of the 25.13 fF from OP to ON, the two pairs alone carried 19.2 fF in the
first layout, through the straps and gate risers inside each unit. The
plates and the sheets add the rest.

The script compares four extracted figures with hand figures from the kit's
parasitic tables (the interconnect technology file and Magic's extraction
rules of the kit). It passes each within 0.67 to 1.5 of its hand figure,
which a factor of 2 in either sense fails. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 36 12 12 12

   * - Check
     - Hand figure
     - Extracted
     - Hand
     - Ratio
   * - OP to ON per um of lead (aF/um)
     - Metal5 sidewall coefficient over the 0.96 um space plus its offset
     - 55.07
     - 54.16
     - 1.017
   * - OP to the rest per um of lead (aF/um)
     - Metal5 area capacitance over the 9.31 um width and the fringe of
       both edges
     - 105.44
     - 121.49
     - 0.868
   * - NMOS gate path (Ohm)
     - Per unit, a GatPoly contact on each finger, Via1, Via2, the Metal3
       riser and Via2, less the drain's three Activ contacts and Via1, over
       8 units
     - 2.600
     - 2.525
     - 1.029
   * - PMOS gate path (Ohm)
     - The same over 16 units
     - 1.300
     - 1.263
     - 1.029

The extracted netlist holds no GatPoly resistance, because the kit's
extraction rules give none for poly. The hand figure for it is 1.80 Ohm per
side for the NMOS pair and 0.90 Ohm for the PMOS pair, from 7 Ohm per
square, each 1 um finger fed from one end and its 0.2 um run up to the
contact. This is a listed weakness of the present sign-off, which the
standard mode of the lv models shares, since it has no gate resistance
either (design review M1). The RF mode of section 6 stands in for it.

The sidewall coefficient of the kit's rules does not depend on the width
of the two wires. For sheets 9.31 um wide, a field solution would add the
coupling through the oxide above and below the space, which the rules leave
out. No field solver was run. A rough conformal-map estimate gives about
twice the coupling per um, which on the 20 um of the sheets is about 1 fF
more from OP to ON. This is listed in section 7.

6 RF mode of the lv models
==========================

The RF mode of the lv models adds gate resistance, non-quasi-static charge
and wider charge per finger (Rectifier in the two lv device modes). On the
extracted netlist, with its own secondary of 375 pH, it gave 22.59 % at tt
and 20.70 % at slow_hot (Rectifier tuning report, section 6). These figures
are recorded beside the rows and gate nothing.

7 Open items
============

The items below stand open after this sign-off.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - pce_60ghz
     - Stretch row, not measured. The bench pce60 comes with step 3.
   * - Sign-off model
     - The rows are held in the standard mode of the lv models until the
       finger study of step 3 settles the model (design review M1).
   * - GatPoly resistance
     - Not in the extracted netlist (section 5).
   * - Coupling of wide sheets
     - The kit's rules may give about half the coupling from OP to ON
       along the sheets, about 1 fF (section 5).
   * - Density and fill
     - Come with the release in step 6. The configuration does not set
       density, so its drc runs no density rule.
