..
   ===========================================================================
    library.rst  --  grids, templates, primitives and tiles
   ===========================================================================

=============
Tile library
=============

1 Purpose
=========

The library draws every transistor as a count of one unit cell. A device of
any size is a number of identical units, placed on fixed grids, so that
finger width and finger count stay the same in every block (geode-tiles
architecture, sections 1 and 2). Each unit is a PCell of the kit's SG13_dev
library, wrapped in a laygo2 template.

All coordinates are integers in units of 5 nm, the kit's manufacturing grid.
Sizes in this guide are given in um.

2 Grids
=======

The grids below exist in this release. Every template and generator places
and routes on them.

.. list-table::
   :header-rows: 1
   :widths: 18 12 16 32 22

   * - Grid
     - Kind
     - Pitch (um)
     - Layers
     - Use
   * - placement_lv
     - placement
     - 1.92 by 2.52
     - none
     - lv units and their dummies
   * - placement_tap
     - placement
     - 0.48 by 0.42
     - none
     - tie units of guard rings
   * - routing_m1m2
     - routing
     - 0.48 by 0.42
     - Metal1 vertical, 0.16 wide. Metal2 horizontal, 0.20 wide. Via1 at
       the crossings.
     - unit pins to the Metal2 straps
   * - routing_m2m3
     - routing
     - 0.48 by 0.42
     - Metal3 vertical, 0.20 wide. Metal2 horizontal, 0.20 wide. Via2 at
       the crossings.
     - Metal3 joins between rows and gate crossings

The pitch of placement_lv is the size of nmos_lv_unit, which is four
vertical tracks by six horizontal tracks. A wire ends half a via pad beyond
its last track, so that the pad's end cap is always covered. The hv
placement grid, routing_m3m4 and routing_top of the plan come with the
blocks that need them.

3 Templates
===========

A unit template places one kit PCell variant and adds the shapes that the
PCell leaves out. Its pins are on Metal1, on the tracks of routing_m1m2, and
its outline is one placement pitch, so that units abut with shared implant.
The templates of this release are listed below.

.. list-table::
   :header-rows: 1
   :widths: 17 23 14 46

   * - Template
     - PCell
     - Size (um)
     - Added by the template
   * - nmos_lv_unit
     - nmos, sg13_lv_nmos, two fingers of 1.0 by 0.13
     - 1.92 by 2.52
     - Gate poly strap with its contacts, Metal1 gate bar across the unit,
       source bar joining both source strips, drain strip extended over the
       drain tracks. Pins G, S and D.
   * - nmos_lv_dummy
     - as nmos_lv_unit
     - 1.92 by 2.52
     - As nmos_lv_unit, with gate and drain tied to the source bar. Pin VSS.
   * - ptap_unit
     - ptap1
     - 0.48 by 0.42
     - Metal1 over the whole unit, so that abutted units form one strap.
       Pin VSS.
   * - via_m1m2
     - none
     - 0 by 0
     - Via1 cut centred on a track crossing, with a vertical Metal1 pad and
       a horizontal Metal2 pad.
   * - via_m2m3
     - none
     - 0 by 0
     - Via2 cut centred on a track crossing, with a horizontal Metal2 pad
       and a vertical Metal3 pad.

The unit parameters (PCell, model, finger width, length and finger count)
are set in geode_tiles/tech/units.toml and nowhere else. The rule values
behind every added shape are read from the kit's technology file, and the
layers from the kit's layer properties, so that no rule or layer number is
typed in the library.

4 Primitives
============

Each primitive is a generator that returns a laygo2 design and its SPICE
subcircuit. Their parameters and limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 48 22

   * - Primitive
     - Parameter
     - Range
     - Default
   * - mos_array
     - template
     - nmos_lv_unit, the only unit in this release
     - nmos_lv_unit
   * - mos_array
     - count
     - 1 to 256 units
     - 1
   * - mos_array
     - rows
     - 1 to 16, and a divisor of count
     - 1
   * - mos_array
     - dummies
     - true or false
     - true
   * - cross_pair
     - template
     - nmos_lv_unit, the only unit in this release
     - nmos_lv_unit
   * - cross_pair
     - count
     - 1 to 128 units per side
     - 1
   * - guard_ring
     - kind
     - p, the only kind in this release
     - p
   * - guard_ring
     - box
     - any box that encloses an area, in design units
     - none
   * - guard_ring
     - width
     - 1 to 8 tie units
     - 1

4.1 mos_array
-------------

mos_array places count units in rows on placement_lv, with one dummy at each
row end when dummies is true. Odd rows are mirrored, so that the gates of
two rows face each other. Each row has one Metal2 strap for each of source,
gate and drain, and with more than one row a Metal3 join over the dummies
connects the straps of all rows. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - D
     - Drain of every unit. Metal2 strap of the first row.
   * - G
     - Gate of every unit. Metal2 strap of the first row.
   * - S
     - Source of every unit. Metal2 strap of the first row.
   * - VSS
     - Substrate. The dummies' source bars end at the row ends, where a tile
       ties them to its guard ring.

4.2 cross_pair
--------------

cross_pair places two rows of count units each, with the two sides
interleaved in ABBA columns. Side A drains OP and is gated by ON, and side B
drains ON and is gated by OP. The second row is the first turned by a half
turn with the sides swapped, which makes the wiring of OP and ON identical.
Each gate rises through Via1 and Via2 and runs on Metal3 to the Metal2 strap
of its gate net. The row-end dummies are always drawn, because the joins
between the rows run over them. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - OP
     - Drains of side A and gates of side B. Metal3 join at the left row end.
   * - ON
     - Drains of side B and gates of side A. Metal3 join at the right row
       end.
   * - S
     - Common source. Metal3 join at the left row end.
   * - VSS
     - Substrate, reached through the dummies as in mos_array.

4.3 guard_ring
--------------

guard_ring places a closed ring of ptap_unit on placement_tap around a box.
The ring keeps one tie pitch of space from the box, after the box is rounded
outward to the tie pitch. The bottom and top bands span the full width, and
the sides fill the height between them. The port is listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - VSS
     - The ring. Metal1 pin at its lower left corner.

5 Tiles
=======

A tile is one primitive inside a p guard ring of width 1, signed off as a
cell of its own. The tiles that carry a dummy tie each dummy's source bar to
the ring on Metal1. The tiles are listed below, with the cell area that
``signoff run signoff/tiles.toml`` reported at commit cb2596e.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Tile
     - Primitive and parameters
     - Area (um²)
   * - tile_nmos_unit
     - One nmos_lv_unit with its pins G, D and S
     - 16.614
   * - tile_nmos_array8
     - mos_array, count 8, rows 1, dummies
     - 90.227
   * - tile_nmos_array16
     - mos_array, count 16, rows 2, dummies
     - 143.6
   * - tile_nmos_xpair8
     - cross_pair, count 8 per side
     - 143.6
   * - tile_pring
     - guard_ring, kind p, width 1, around an empty box of four by four
       tracks
     - 13.338

The pictures below show each tile with the kit's layer colours, every
hierarchy level drawn, and the tile's own port labels. doc/render_tiles.py
draws them from the built layouts through ``make pictures``.

tile_nmos_unit shows the gate bar at the top, the drain strip in the middle
and the source bar at the bottom.

.. image:: tiles/tile_nmos_unit.png
   :width: 45%
   :alt: tile_nmos_unit layout

tile_nmos_array8 shows eight units between two dummies, with the gate,
drain and source straps from top to bottom.

.. image:: tiles/tile_nmos_array8.png
   :width: 100%
   :alt: tile_nmos_array8 layout

tile_nmos_array16 shows two rows of eight with the gates facing each other
in the middle, and the Metal3 joins over the dummies.

.. image:: tiles/tile_nmos_array16.png
   :width: 100%
   :alt: tile_nmos_array16 layout

tile_nmos_xpair8 shows the ABBA columns, the Metal3 gate crossings in every
unit and the joins of OP, ON and S over the dummies.

.. image:: tiles/tile_nmos_xpair8.png
   :width: 100%
   :alt: tile_nmos_xpair8 layout

tile_pring shows the ring alone, eight tie units on each side.

.. image:: tiles/tile_pring.png
   :width: 45%
   :alt: tile_pring layout

6 Sign-off status
=================

``signoff run signoff/tiles.toml`` checks every tile by DRC with the kit's
deck, LVS through Magic and netgen, and parasitic extraction. The balance
bench drives each cross-coupled net of the extracted tile_nmos_xpair8 alone
and compares their capacitances. The results of the run of section 5 are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Check
     - Result
     - Status
   * - DRC
     - Five of five tiles clean
     - pass
   * - LVS
     - Four of five tiles match. tile_pring is open.
     - open
   * - Extraction
     - Five of five tiles extracted
     - pass
   * - xpair_balance
     - 0 fF difference at every corner against a limit of 1.0 fF. Each net
       carries 43.24 fF at tt.
     - pass

The LVS of tile_pring is open in signoff/pending. The sign-off's LVS refuses
a schematic that holds no device, and the ring tile by design holds only
ties. The ring check of section 6.1 stands in for it.

6.1 Ring check
--------------

A ring that has lost one tie can pass DRC and LVS, because the rest of the
ring still holds it on one net. ``make rings`` therefore runs
``python -m geode_tiles.rings`` on every built tile, after the build and
before the sign-off, and CI runs it in the same place. The check reads each
GDS, flattens its one top cell and judges the rings from the drawn layers
alone. The layer numbers come from the kit's layer table. The shapes it
derives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Shape
     - Drawn as
   * - p tie
     - Activ under pSD and outside NWell, less GatPoly
   * - n tie
     - Activ inside NWell and not under pSD, less GatPoly
   * - NMOS gate
     - GatPoly over Activ, outside NWell
   * - PMOS gate
     - GatPoly over Activ, inside NWell
   * - closed ring
     - A merged tie polygon with at least one hole. Pieces that meet only
       at a corner stay apart.

A tile passes when every rule below holds.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Rule
     - Requirement
   * - 1
     - The file reads as a layout with one top cell, which holds shapes on
       the kit's layers only.
   * - 2
     - The ties of each kind that the tile holds form at least one closed
       ring.
   * - 3
     - Every NMOS gate lies in the hole of a closed p ring. Every PMOS gate
       lies in the hole of a closed n ring and in the NWell that holds the
       ring's ties. A transistor with no tie of its kind fails.
   * - 4
     - No gate touches a tie of its kind. A gate on a ring notches the
       ring's hole and would otherwise count as inside it.
   * - 5
     - The Metal1 inside each closed ring closes around the ring's hole.
   * - 6
     - Each closed ring holds at least one Cont.
   * - 7
     - The Metal1 of each closed ring, or Metal1 joined to it, carries
       exactly one net label in the top cell, as text on Metal1 of text or
       pin purpose.

A tile with neither ties nor transistors, such as a capacitor, passes with
the note that it needs no ring. The check prints one line for each tile,
with the rings found by kind, net and hole count and the reason of each
fault, and exits with status 1 when any tile fails. A missing, garbled or
empty file fails.

The check does not judge spacing, latch-up distance or tie density, which
the sign-off's DRC covers. It reports the net of each ring but does not
compare it with the schematic. It requires one contact on a ring, not a
contact on every tie. Ties in isolated p-wells, and rings closed on a
metal other than Metal1, are not recognised. The n ring rules were run on
a ring of ntap1 units built in tests/test_rings.py, not on a tile, since no
PMOS tile is in the tile list yet.

``make rings`` at commit b1209ad printed the lines below.

.. code-block:: text

   tile_nmos_unit       PASS  rings: p on VSS (1 hole)
   tile_nmos_array8     PASS  rings: p on VSS (1 hole)
   tile_nmos_array16    PASS  rings: p on VSS (1 hole)
   tile_nmos_xpair8     PASS  rings: p on VSS (1 hole)
   tile_pring           PASS  rings: p on VSS (1 hole)
   RINGS PASS: 5 of 5 cells pass
