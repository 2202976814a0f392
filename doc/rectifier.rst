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
pair of NMOS units and a cross-coupled pair of PMOS units, the complementary
rectifier of Millimeter-Wave Wireless Power Transfer Systems for the
Internet of Things, Fig. 4.1(a). It has no supply of its own. The bench pce24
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
     - 5 per side
     - cross_pair, 2 rows of 5, plates, source on the p ring
   * - PMOS pair
     - pmos_lv_unit
     - 10 per side
     - cross_pair, 4 rows of 5, plates, well and n ring on OUT
   * - C_STR
     - cmim_unit
     - 16
     - cap_array, plain, 4 rows, bottom plate on VSS, about 1.9 pF

3 Layout
========

blocks/rectifier/layout.py draws the block from the library's primitives,
and ``make build`` writes build/gds/rectifier.gds. The pair sizes of 10 and
20 um of gate per side come from the retune of Finger study of the lv unit,
section 6. The two pairs have five units to a row and share one column
grid, so the block is a mirror image about x = 6.72 um, with OP on the left
and ON on the right. The picture below was drawn by ``make pictures``.

.. image:: blocks/rectifier.png
   :width: 70%
   :alt: rectifier layout

The resonant current of the balun flows in OP and ON, so a resistance in
series with them costs far more PCE than the same resistance at the drains
or gates of one pair alone. This rests on a probe of the schematic outside
the repository, which no committed run repeats. The first layout lost its
PCE this way (design review E1). The layout therefore keeps the common path
short and wide, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Path
     - Drawing
   * - OP and ON
     - Each pair rises to Metal5 plates through 12 or 24 single-cut stacks
       per net (Tile library, section 4.2). One Metal5 sheet per net, 6.43
       um wide, covers the plates of both pairs and ends in the lead. The
       sheets are 0.96 um apart with nothing between them.
   * - VSS
     - The NMOS sources reach the p ring through the dummies. A Metal5 line
       on each side rises from the ring, through stacks of 1 by 4 cuts, to
       the bottom plate of C_STR.
   * - OUT
     - Seven stacks of 2 by 2 cuts, one to a column, rise from the top band
       of the n ring to a TopMetal1 sheet that runs up to the bus of C_STR.

``signoff run signoff/rectifier.toml`` at commit fc974b5 reported an area
of 3854 um² for the bounding box, which C_STR sets.

4 Sign-off results
==================

The rows are held on the project's netlist of the layout, in the standard
mode of the lv models, with the secondary frozen at 725 pH. The project's
netlist is the one that Magic extracts with parasitics = "rc", with a
GatPoly resistor added in series with the gate of every finger by
geode_tiles.gate_model, and signoff/rectifier.toml names it in its extracted
setting. The gate figures of the units behind this choice are in Finger
study of the lv unit, section 3. ``signoff run signoff/rectifier.toml`` at
commit fc974b5 gave the figures below, with the verdict SIGNOFF PASS. DRC
with the kit's deck, LVS against the xschem netlist and extraction passed.
signoff writes the same figures, with the wording of each row, to
build/signoff/rectifier/spec/table.md.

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
     - 33.08
     - 29.92
     - 35.37
   * - pout_24ghz (mW)
     - 0.98 to 1.02
     - 1.002
     - 1.001
     - 1.012
   * - oxide_24ghz (V)
     - at most 1.65
     - 1.543
     - 1.592
     - 1.509
   * - drive (dBm)
     - none
     - 4.82
     - 5.24
     - 4.57
   * - balun_efficiency, source_power
     - 0.98 to 1.02
     - 1.000
     - 1.000
     - 1.000
   * - pce_60ghz (%), stretch
     - at least 20
     - 16.30
     - not run
     - not run

The stretch row pce_60ghz is missed. It is printed and gates nothing, and
pce60 runs at tt only (Finger study of the lv unit, section 8). The area
row, also a stretch row, is met with the area of section 3.

The fault rectifier_swapped_gates patches the schematic and the cross_pair
generator alike. The same run rebuilt the copy with ``make netlists
build/gds/rectifier.gds build/model/rectifier.spice``, and spec:pce_24ghz
caught it with 0.38 to 1.10 % of PCE over the three corners.

The DRC of ``signoff run`` leaves the antenna rules out. ``make antenna``
runs the kit's own antenna deck on the layout in CI, and at commit b88a17c
it found no violation of its 31 rules (Tile library, section 6.2).

The oxide voltage of slow_hot lies 58 mV below row 3. The pair sizes were
chosen to keep it at or below 1.60 V (Finger study of the lv unit,
section 6), because smaller pairs with more PCE put more swing on OP and
ON. The sizes of step 2b, pairs of 16 and 32 um at 450 pH, gave 27.74,
25.32 and 29.35 % on Magic's netlist at commit 19ef41b, and 27.45 and
25.08 % at tt and slow_hot on the project's netlist at commit 854f95d.

5 Extracted wiring
==================

``make wiring`` runs benches/rectifier/wiring.py on Magic's netlist of the
rectifier as built and on that of a copy whose leads are 10 um longer. At
commit fc974b5 it printed the figures below for OP. The CI job runs it too.
Its figures for ON lie within 0.12 fF and 0.02 Ohm of these. The resistance
of a kind of terminal is the mean drop from the port when each terminal of
that kind draws an equal share of 1 A. The largest difference is the
capacitance to OUT, 16.03 fF for ON against 15.91 fF for OP. It comes from
the OUT riser of the block and not from the pairs, which are exact images
of each other under their half turn. ``make wiring-trace`` at commit
fcfea9c extracts copies of the layout without C_STR, then also without the
OUT riser, then also without the VSS wiring, and reads ON less OP to OUT as
0.119 fF as built and 0.118, 0.018 and 0.018 fF in the copies. The riser's
stacks stand on the n ring's top band, 1.47 um above the top ON strap of
the PMOS pair and 2.31 um above the top OP strap, since the half turn puts
an ON strap nearest the pair's top edge and an OP strap nearest its bottom
edge, where no riser stands. At the cost of capacitance added from OP to
ON, 2.86 points of PCE at tt for 10 fF (Rectifier tuning report, section
4), the 0.12 fF is worth about 0.03 points. The resistance differences, up
to 0.016 Ohm, are the same in every copy and were not traced further.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Capacitance from OP to ON
     - 12.97
     - fF
   * - Capacitance from OP to OUT
     - 15.91
     - fF
   * - Capacitance from OP to VSS
     - 10.93
     - fF
   * - Resistance to the NMOS gates
     - 9.80
     - Ohm
   * - Resistance to the NMOS drains
     - 6.00
     - Ohm
   * - Resistance to the PMOS gates
     - 5.07
     - Ohm
   * - Resistance to the PMOS drains
     - 3.16
     - Ohm
   * - Resistance to every terminal of OP
     - 1.86
     - Ohm

The pairs of 10 and 20 um carry about half the capacitance from OP to ON of
the starting pairs of 16 and 32 um, which gave 25.13 fF at commit 9075426.
Their fewer units in parallel raise the resistance to each kind of terminal
in about the ratio of the counts.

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
     - 54.49
     - 54.16
     - 1.006
   * - OP to the rest per um of lead (aF/um)
     - Metal5 area capacitance over the 6.43 um width and the fringe of
       both edges
     - 82.06
     - 100.94
     - 0.813
   * - NMOS gate path (Ohm)
     - Per unit, a GatPoly contact on each finger, Via1, Via2, the Metal3
       riser and Via2, less the drain's three Activ contacts and Via1, over
       5 units
     - 3.801
     - 4.041
     - 0.941
   * - PMOS gate path (Ohm)
     - The same over 10 units
     - 1.903
     - 2.020
     - 0.942

Magic's netlist holds no GatPoly resistance, because the kit's extraction
rules give none for poly. The project's netlist, on which the rows are
held, adds it for every finger (section 4). Its hand figure is 2.87 Ohm per
side for the NMOS pair and 1.44 Ohm for the PMOS pair, from 7 Ohm per
square, each 1 um finger fed from one end and its 0.2 um run up to the
contact.

The sidewall coefficient of the kit's rules does not depend on the width
of the two wires. For sheets 6.43 um wide, a field solution would add the
coupling through the oxide above and below the space, which the rules leave
out. No field solver was run. A rough conformal-map estimate, made for the
sheets of 9.31 um of step 2b, found that coupling of the same order as the
coupling the rules give (design review E3). It rests on no committed run
and was not made again for the present sheets. This is listed in
section 7.

6 RF mode of the lv models
==========================

The RF mode of the lv models adds the finger's gate resistance,
non-quasi-static charge and wider charge per finger. On the pairs of 16 and
32 um and Magic's netlist it gave 22.59 % at tt and 20.70 % at slow_hot with
its own secondary of 375 pH (Rectifier tuning report, section 6). On an
extracted netlist it counts the gate capacitance twice (design review F2),
so it is no longer run, and those figures stay as a record of step 2b.

7 Open items
============

The items below stand open after this sign-off.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State
   * - pce_60ghz
     - Stretch row, measured at tt and unmet (section 4 and Finger study of
       the lv unit, section 8).
   * - GatPoly over the corners
     - The project's netlist takes the typical sheet of 7.0 Ohm per square
       at every corner (Finger study of the lv unit, section 3.4).
   * - Coupling of wide sheets
     - The kit's rules may leave out coupling from OP to ON along the
       sheets of the same order as the coupling they give (section 5).
   * - Density and fill
     - Come with the release in step 6 (design review, section 1). The
       configuration does not set density, so its drc runs no density rule.

8 Corner crossings
==================

``make rectifier-crossings`` at commit 30b2ff8 ran pce24 on the project's
netlist at the six crossed corners of benches/rectifier/crossings.toml,
with k at 0.75 and Q from the temperature as in the limits file, and gave
the figures below. The six drive searches ran side by side in about
7 minutes on a shared machine of eight cores, each with two transient runs.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 8 10 12 12 12

   * - Corner
     - Process
     - Temp (°C)
     - Passives
     - Q
     - Drive (dBm)
     - pce_pct (%)
     - pout_mw (mW)
     - vox_max_v (V)
   * - slow_cold
     - ss
     - -20
     - wcs
     - 14.4
     - 4.35
     - 36.86
     - 1.003
     - 1.535
   * - fast_hot
     - ff
     - 85
     - bcs
     - 10.0
     - 5.39
     - 28.70
     - 0.993
     - 1.551
   * - ss_hot_bcs
     - ss
     - 85
     - bcs
     - 10.0
     - 5.24
     - 29.92
     - 1.001
     - 1.592
   * - ff_cold_wcs
     - ff
     - -20
     - wcs
     - 14.4
     - 4.56
     - 35.38
     - 1.012
     - 1.509
   * - tt_wcs
     - tt
     - 27
     - wcs
     - 12.0
     - 4.81
     - 33.08
     - 1.002
     - 1.543
   * - tt_bcs
     - tt
     - 27
     - bcs
     - 12.0
     - 4.82
     - 33.08
     - 1.002
     - 1.542

Every crossing meets pce_24ghz, pout_24ghz and oxide_24ghz. The least PCE
is 28.70 % at fast_hot, 8.70 points above pce_24ghz and 1.22 points below
slow_hot, so fast_hot bounds PCE over the nine corners. The greatest oxide
voltage is 1.592 V at ss_hot_bcs, 58 mV below oxide_24ghz as at slow_hot.

Temperature sets PCE more than the transistor corner does, with 35.4 to
36.9 % at -20 °C and 28.7 to 29.9 % at 85 °C. A crossing against the
opposite passives gives the PCE of the signed-off corner with the same
transistors and temperature within 0.01 points (tt 33.08 %, slow_hot
29.92 %, fast_cold 35.37 %). The passives corner reaches only the MIM
capacitors of C_STR, since the extracted wiring and the GatPoly resistors
are fixed elements of the project's netlist and Q follows the temperature
alone.
