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
finger width and finger count stay the same in every block. Each unit is a
PCell of the kit's SG13_dev library, wrapped in a laygo2 template.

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
   * - placement_hv
     - placement
     - 6.72 by 9.66
     - none
     - pmos_hv_unit and its dummy
   * - placement_hv_nmos
     - placement
     - 9.60 by 3.78
     - none
     - nmos_hv_unit and its dummy
   * - placement_hv_pr
     - placement
     - 11.52 by 2.10
     - none
     - pmos_hv_pr and its dummy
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
   * - placement_cmim
     - placement
     - 12.0 by 12.0
     - none
     - cmim units and their dummies
   * - routing_top
     - routing
     - 4.0 by 4.0
     - TopMetal2 vertical, 2.0 wide. TopMetal1 horizontal, 2.0 wide.
       TopVia2 at the crossings.
     - top plates of capacitor arrays

The pitch of placement_lv is the size of nmos_lv_unit, which is four
vertical tracks by six horizontal tracks. The pitch of placement_cmim is the
size of cmim_unit, three top tracks each way. Each hv placement grid has
the size of its own unit, since the three hv units share no dimension. A
wire ends half a via pad beyond its last track, so that the pad's end cap
is always covered. A routing grid of Metal3 and Metal4 comes with the
amplifier, which needs it.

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
     - As nmos_lv_unit, with gate and drain tied to the source bar. Pin B.
   * - pmos_lv_unit
     - pmos, sg13_lv_pmos, the sizes of nmos_lv_unit
     - 1.92 by 2.52
     - As nmos_lv_unit, and pSD over the whole unit. Pins G, S and D.
   * - pmos_lv_dummy
     - as pmos_lv_unit
     - 1.92 by 2.52
     - As pmos_lv_unit, with gate and drain tied to the source bar. Pin B.
   * - pmos_hv_unit
     - pmosHV, sg13_hv_pmos, one finger of 8 by 5
     - 6.72 by 9.66
     - Gate poly strap, Metal1 gate bar, source bar across the whole unit,
       drain strip with a Metal1 bar to track 12, and pSD, NWell and
       ThickGateOx over the whole unit. Pins G, S and D.
   * - pmos_hv_dummy
     - as pmos_hv_unit
     - 6.72 by 9.66
     - As pmos_hv_unit, with gate and drain tied to the source bar. Pin B.
   * - nmos_hv_unit
     - nmosHV, sg13_hv_nmos, one finger of 2 by 8
     - 9.60 by 3.78
     - As pmos_hv_unit without pSD and NWell, drain bar to track 18. Pins
       G, S and D.
   * - nmos_hv_dummy
     - as nmos_hv_unit
     - 9.60 by 3.78
     - As nmos_hv_unit, with gate and drain tied to the source bar. Pin B.
   * - pmos_hv_pr
     - pmosHV, sg13_hv_pmos, one finger of 0.3 by 10
     - 11.52 by 2.10
     - As pmos_hv_unit, drain bar to track 22. The pseudo-resistor unit.
       Pins G, S and D.
   * - pmos_hv_pr_dummy
     - as pmos_hv_pr
     - 11.52 by 2.10
     - As pmos_hv_pr, with gate and drain tied to the source bar. Pin B.
   * - ptap_unit
     - ptap1
     - 0.48 by 0.42
     - Metal1 over the whole unit, so that abutted units form one strap.
       Pin VSS.
   * - ntap_unit
     - ntap1
     - 0.48 by 0.42
     - Metal1 over the whole unit, as ptap_unit. Pin W.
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
   * - cmim_unit
     - cmim, cap_cmim, 8.9 by 8.9
     - 12.0 by 12.0
     - Metal5 over the whole unit, so that abutted units form one bottom
       plate. Pins TOP on the TopMetal1 plate and BOT on Metal5 below MIM.
   * - cmim_dummy
     - as cmim_unit
     - 12.0 by 12.0
     - As cmim_unit, with a TopMetal1 tab and one TopVia1 outside MIM that
       tie the top plate to the Metal5 sheet. Pin BOT.
   * - via_tm1tm2
     - none
     - 0 by 0
     - TopVia2 cut centred on a track crossing, with square TopMetal1 and
       TopMetal2 pads as wide as the top wires.

The unit parameters (PCell, model, finger width, length and finger count)
are set in geode_tiles/tech/units.toml and nowhere else. The entry of
pmos_lv_unit names only its PCell and model and takes its sizes from the
entry of nmos_lv_unit, so that the finger study changes both units in one
place. An entry of its own for a PMOS size is refused. The finger study of
step 3 kept the finger width of 1.0 um (Finger study of the lv unit,
section 5). ``python -m geode_tiles.build --units FILE`` and the
rectifier's generator take another unit file for such a study.

Magic's rc extraction gives GatPoly no resistance. geode_tiles.gate_model
therefore adds a resistor in series with the gate of every finger of an
extracted netlist, R_sheet (d + W / 3) / L, where d is the run of GatPoly
from the edge of Activ up to the unit's poly strap, 0.20 um for the 1 um
unit, and the kit's typical sheet is 7.0 Ohm per square. It gives 28.72 Ohm
per finger of the 1 um unit, and it refuses a device that is not one finger
of the library's unit.

The pmos PCell draws its pSD 0.18 um beyond Activ. Two abutted units would
then leave a notch of pSD narrower than the 0.31 um of pSD.b, so the PMOS
templates draw pSD over their whole outline. The PCell also draws an NWell
of its own, and the n ring that surrounds every PMOS tile draws the well
that joins them.

The hv units have one finger each, so that the source strip lies at the
left edge of Activ and the drain strip at the right. The source bar runs
across the whole unit below Activ, and a Metal1 bar at the middle drain row
brings the drain to the last track left of its strip, where the primitives
place their drain vias. Both bars are as tall as a via pad, and the drain
strip runs from Activ to its bar only, because a pad beside a lone strip
leaves a notch under M1.b. The primitives place their source and gate vias
on track 1 and on the track left of the drain bar, the unit's bar tracks. The pmosHV and nmosHV PCells draw ThickGateOx
0.27 to 0.62 um beyond Activ, and pmosHV also its own NWell 0.62 um beyond.
Between two mirrored rows these shapes would leave gaps narrower than the
ThickGateOx space of 0.86 um and the NWell space of 0.62 um (NW.b), so the
hv templates draw ThickGateOx, and the PMOS ones NWell, over their whole
outline. An hv entry of units.toml names its PCell, model, finger width,
length and a finger count of 1. Another count, the other PCell, or a
missing or non-positive size is refused.

The rule values behind every added shape are read from the kit's technology file, and the
layers from the kit's layer properties, so that no rule or layer number is
typed in the library.

3.1 cmim unit
-------------

The side of cmim_unit is set by the kit's cap_cmim model. Its core is an
ngspice capacitor with an area density CJ of cap_carea, 1.5 fF/um² at the
typical corner and 10 % lower or higher at the bcs and wcs corners, and a
sidewall density CJSW of 40 aF/um. One unit of side s holds
s² CJ + 4 s CJSW. The side of 8.9 um gives 118.82 fF + 1.42 fF = 120.24 fF
at tt, the nearest 5 nm step to a unit of 120 fF.

The PCell draws MIM of the given side, Metal5 0.6 um beyond it (MIM.c), a
field of Vmim cuts and a TopMetal1 plate that reaches 0.04 um inside MIM on
each side. The template computes these positions with the PCell's own
arithmetic, and tests/test_caps.py holds them against a drawn variant. The
pitch follows from the rules below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Rule
     - Value (um)
     - Effect on the unit
   * - TM1.b, TopMetal1 space
     - 1.64
     - Plates of 8.82 um need a pitch of 10.46 um at least.
   * - MIM.b, MIM space
     - 0.60
     - Met by 3.1 um between MIM edges.
   * - TV2.a and TV2.c, TopVia2 and its TopMetal1 enclosure
     - 0.90, 0.50
     - Two via columns 4 um apart must land inside the plate.
   * - MIM.e and TV1.d, for the dummy tab
     - 0.60, 0.42
     - The TopVia1 of a dummy lies 0.6 um outside MIM, and its tab ends
       1.70 um from the next plate.

The pitch is rounded up to an odd number of 4 um top tracks, here three, so
that the unit's centre lies halfway between two tracks. Two TopVia2 columns
on the tracks 4 and 8 um into the unit then land on every plate, and the
track on the unit's edge runs over the gap between plates. The side is set
in geode_tiles/tech/units.toml with the PCell and model names. A missing or
garbled entry, or a side that is under the MIM width or too small for two
via columns, raises KitError.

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
     - nmos_lv_unit, pmos_lv_unit, pmos_hv_unit, nmos_hv_unit or
       pmos_hv_pr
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
     - nmos_lv_unit or pmos_lv_unit
     - nmos_lv_unit
   * - cross_pair
     - count
     - 1 to 128 units per side
     - 1
   * - cross_pair
     - rows
     - an even number from 2 to 16 whose pairs of rows each take an equal
       share of the 2 count units
     - 2
   * - cross_pair
     - well
     - VSS for nmos_lv_unit, S for pmos_lv_unit
     - as the template
   * - cross_pair
     - tie_source
     - true or false
     - false
   * - cross_pair
     - plates
     - true or false
     - false
   * - guard_ring
     - kind
     - p or n
     - p
   * - guard_ring
     - box
     - any box that encloses an area, in design units
     - none
   * - guard_ring
     - width
     - 1 to 8 tie units for p, 2 to 8 for n
     - 1 for p, 2 for n
   * - guard_ring
     - net
     - VSS for p, the well's net for n, a name other than VSS
     - VSS for p, none for n
   * - cap_array
     - capacitors
     - names mapped to unit counts, 1 to 256 each and 256 in all
     - none
   * - cap_array
     - order
     - plain with one capacitor, common_centroid with two of even count,
       binary with 2 to 8
     - plain
   * - cap_array
     - rows
     - 1 to 16, and a divisor of the total count
     - 1
   * - cap_array
     - dummies
     - true or false
     - true
   * - cap_array
     - bottom
     - name of the common bottom-plate net
     - BOT
   * - mirror
     - template
     - nmos_hv_unit or pmos_hv_unit
     - nmos_hv_unit
   * - mirror
     - counts
     - two or more branch names mapped to stack counts, each even and from
       2 to 16, and at most 16 in all
     - none
   * - mirror
     - stack
     - 1 to 16 units in series
     - 1
   * - mirror
     - diode
     - the name of one branch
     - none
   * - mirror
     - rail
     - VSS for nmos_hv_unit. For pmos_hv_unit a name other than VSS, which
       also holds the n-well and the ring.
     - VSS for nmos_hv_unit, none for pmos_hv_unit
   * - diff_pair
     - template
     - pmos_hv_unit or nmos_hv_unit
     - pmos_hv_unit
   * - diff_pair
     - count
     - 4 to 128 units per side, in whole ABBA groups of four per side
     - 8
   * - diff_pair
     - rows
     - a multiple of 4 from 4 to 16 whose pairs of rows each take an equal
       share of the groups, with the middle of the array within the
       latch-up distance of the ring
     - 4
   * - diff_pair
     - well
     - S or another net name for pmos_hv_unit, VSS for nmos_hv_unit
     - S for pmos_hv_unit, VSS for nmos_hv_unit

4.1 mos_array
-------------

mos_array places count units in rows on the placement grid of its unit,
with one dummy at each row end when dummies is true. Odd rows are mirrored,
so that the gates of two rows face each other. Each row has one Metal2 strap for each of source,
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
   * - VSS or W
     - Substrate of NMOS units, or n-well of PMOS units. The dummies' source
       bars end at the row ends, where a tile ties them to its guard ring.

4.2 cross_pair
--------------

cross_pair places its 2 count units in rows, with the two sides interleaved
in ABBA columns. Side A drains OP and is gated by ON, and side B drains ON
and is gated by OP. Each pair of rows holds the same pattern, and the second
row of a pair is the first turned by a half turn with the sides swapped,
which makes the wiring of OP and ON identical. Each gate rises through Via1
and Via2 and runs on Metal3 to the Metal2 strap of its gate net. The row-end
dummies are always drawn, because the joins between the rows run over them.

With plates set, OP and ON rise to Metal5 plates, OP over the left half of
the columns and ON over the right half. Every strap of a net is fed from its
plate at two free tracks of each column of its half, through stacks of Via2,
Via3 and Via4 with a Metal4 strip along the strap. The Metal3 pads of these
stacks are as narrow as their enclosure allows, so that they fit between
the gate risers. The plates keep the half-turn symmetry and carry the pins
of OP and ON. The rectifier needs them, because the resonant current of its
balun flows in OP and ON. At 24 GHz a few ohms between the port and the
units therefore cost many points of PCE (24 GHz rectifier, section 3).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - OP
     - Drains of side A and gates of side B. Metal3 join at the left row
       end, or the left Metal5 plate.
   * - ON
     - Drains of side B and gates of side A. Metal3 join at the right row
       end, or the right Metal5 plate.
   * - S
     - Common source. Metal3 join at the left row end. In a PMOS pair also
       the n-well and its ring.
   * - VSS
     - Substrate of an NMOS pair, reached through the dummies as in
       mos_array. A PMOS pair has no such port.

A PMOS pair holds its n-well on its source net, as the rectifier holds its
PMOS well on OUT. Via1 at both S joins then ties the S straps to the
dummies' source bars, which the tile ties to the n ring, so that source,
well and ring are one net. A well on any other net is refused.

4.3 guard_ring
--------------

guard_ring places a closed ring of tie units on placement_tap around a box,
ptap_unit for kind p and ntap_unit for kind n. The ring keeps one tie pitch
of space from the box, after the box is rounded outward to the tie pitch.
The bottom and top bands span the full width, and the sides fill the height
between them. The port is listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - VSS or the named net
     - The ring. Metal1 pin at its lower left corner. A p ring is on VSS,
       and an n ring on the net that the caller names.

An n ring draws one NWell over the ring and everything inside it, 0.24 um
beyond the ring's Activ (NW.e). The ntap1 PCell draws nBuLay 0.24 um beyond
its Activ, so a band one tie wide would leave nBuLay 0.90 um wide, under
the 1.0 um of NBL.a. An n ring is therefore at least two ties wide.

4.4 cap_array
-------------

cap_array places cmim units on placement_cmim in rows, with a ring of
cmim_dummy around them when dummies is true. Every unit and dummy carries
Metal5 over its whole cell, so the array has one continuous bottom plate,
the bottom port. Each capacitor has its own top-plate net. The order
decides which capacitor owns each position, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Order
     - Rule
   * - plain
     - One capacitor fills the array row by row. It serves C_STR.
   * - common_centroid
     - Two capacitors of even count. The lower half of the array is
       visited in serpentine order, and each position takes its image under
       a half turn about the centre along, so both centroids lie at the
       centre. The pairs are shared in proportion to the counts, which gives
       a checkerboard for equal counts.
   * - binary
     - Positions are paired under the same half turn and sorted by their
       distance from the centre. The smallest capacitor takes the nearest
       positions, the next one the following ones, and so on, so that every
       smaller capacitor lies between the units of the larger ones, as in
       Millimeter-Wave Wireless Power Transfer Systems for the Internet of
       Things, section 2.1 and Fig. 2.1.4. Every capacitor of even count
       whose predecessors pair up has its centroid at the centre.

Each column has two TopMetal2 tracks on routing_top, and each unit has one
TopVia2 on each track inside its plate. A column of one capacitor gives
both tracks to it. A column of two gives the left track to the capacitor
named first. A column of three or more is refused with a request for other
rows. Each track runs from its capacitor's bus to the furthest unit of its
capacitor in that column. The buses are TopMetal1 lines across the whole
array, 4 um apart, the first capacitor's below the array, the second's
above, and so on alternately, so that the two nets of a pair see the same
wiring.

The bottom plate is the common net, because one Metal5 sheet then needs no
wiring of its own and shields every top plate and track from the
substrate. The top plates, each a net of its own, run only on the two top
metals, where nothing else is routed. The price is that the common node
carries the sheet's capacitance to the substrate, tens of femtofarads for
tile_cap_pair, which a block that puts an amplifier input on it must count.
No committed check prints that figure.

Each dummy ties its top plate to the sheet, so its MIM is a capacitor with
both plates on the bottom net. signoff drops such shorted devices on both
sides before it compares. The LVS of tile_cap_pair matched with the 20
dummies written in the schematic, and in one run on an edited copy, which no
committed test repeats, also with them left out. The schematic lists them,
to match the drawing. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Description
   * - one per capacitor
     - Top plates of its units. TopMetal1 bus below or above the array,
       labelled over its length.
   * - bottom
     - Bottom plate of every unit and both plates of every dummy. Metal5
       pin along the lower edge of the first cell, outside MIM.

Each unit is one line of the subcircuit, top plate first, as in
``XA_0 A BOT cap_cmim w=8.9u l=8.9u``.

4.5 Via stacks
--------------

geode_tiles/tech/vias.py draws a stack of vias from one metal to a higher
one at a point, with an array of cuts at each level. Blocks reach it
through ``Block.stack`` and cross_pair through its plates. Each level has
the same number of cuts. The sizes come from the kit's rules as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Rule
   * - Cut
     - V1_a or Vn_a, TV1_a and TV2_a for the top vias
   * - Space between cuts
     - V1_b or Vn_b, and V1_b1 or Vn_b1 once both sides of the array
       hold three cuts or more. TV1_b and TV2_b.
   * - Pad around the cuts
     - The end-cap enclosure on every edge, V1_c1, Vn_c1 and Mn_c1, or
       TV1_c, TV1_d, TV2_c and TV2_d. Never below the layer's least width
       and area.
   * - Tall pad
     - Width of the cut and its enclosure only, height for the least
       area. Used on Metal3 between gate risers 0.48 um apart.

Nine ohms for each cut of Via1 to Via4 in the kit's extraction rules make
the number of cuts a design figure at 24 GHz. The rectifier uses one cut
per level inside the pairs, where many stacks feed each net in parallel
(24 GHz rectifier, section 3), and arrays of 1 by 4 and 2 by 2 cuts at its
VSS and OUT stacks.

4.6 mirror
----------

mirror draws a current mirror of one-finger hv units, nmos_hv_unit or
pmos_hv_unit. Each branch has a count of stacks in parallel, and each stack
has the same number of units in series. The top drains of the diode branch
sit on the common gate, so that branch's port is also the gate of every
unit. The bottom sources sit on the rail. The lv units are refused, because
their drain lies between two source strips. The parameters are listed in
the table of section 4.

Branch names and the rail must be plain SPICE names that differ in more
than case. The node between units k and k+1 of stack i of branch B is the
net B_i_k of the subcircuit, and a port that would take such a name is
refused.

Each stack is one row of units, abutted side by side, with one dummy at
each row end. A Metal1 link joins the drain strip at the right edge of each
unit to the source strip at the left edge of the next. It runs on the drain
row nearest the middle of the unit that still lies on the source strip, so
the series nodes need no via.

The rows of the diode branch lie in the middle. Every other branch puts
half of its rows below them and half above, in the order given, the first
branch nearest the middle, so that row r and row N-1-r always belong to one
branch. Odd rows are mirrored as in mos_array, and with an even number of
rows a row and its image have opposite orientations. Every branch then has
the centroid of its gates at the centre of the array. An odd count would
break this and is refused. For IN and OUT of four stacks each, with IN the
diode branch, the rows are OUT, OUT, IN, IN, IN, IN, OUT and OUT from the
bottom.

Each row has three Metal2 straps. The gate strap joins the gate bars of
its units and runs to the Metal3 join of the diode branch. The rail strap
runs from the source bar of the first unit to the Metal3 join of the rail.
The drain strap runs from the drain bar of the last unit to the Metal3
join of its branch. The rail's join lies over the left dummies, where a
Via1 in each row also ties the rail to the dummy's source bar and so to
the ring. The branches' joins lie over the right dummies, the diode
branch's first. The pins are on the joins.

Via1 on the gate and source bars sits on the unit's bar tracks, track 1 and
the track left of the drain bar, as in mos_array. The units themselves
carry drain bars as tall as a via pad, and ThickGateOx and NWell over the
row ends (section 3).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Description
   * - one per branch
     - Top drains of its stacks, and for the diode branch also every
       gate. Metal3 join over the right dummies.
   * - rail
     - Bottom sources of every stack and the dummies' source bars. Metal3
       join over the left dummies. For pmos_hv_unit also the n-well.

Each unit is one line of the subcircuit, drain, gate, source and bulk, as
in ``XMIN_0_1 IN_0_2 IN IN_0_1 VSS sg13_hv_nmos w=2u l=8u ng=1``.

A PMOS mirror of pmos_hv_unit with A, B and C of 2, 4 and 2 stacks of
three, diode B and rail VDD, passed the sign-off's DRC and LVS, the ring
check and the antenna check as a tile in one run at commit 2884712, built
by a script outside the repository, which no committed test or tile
repeats. The generator does not check latch-up distances. The
sign-off's DRC holds LU.a and LU.b on the tile, and a block that places a
taller or wider mirror must hold them on its own layout.

4.7 diff_pair
-------------

diff_pair places count units per side in ABBA groups. A group is two rows
of four units, ABBA over BAAB, so that the units of side A and those of side
B have their centroid at the group's centre. Side A drains DA and is gated
by GA, and side B drains DB and is gated by GB. Each row ends in a dummy at
both sides.

Odd rows are mirrored as in mos_array, so that the two rows of a group face
each other with their gates, and two groups face each other with their
sources. The upper half of the array is the lower half turned by 180
degrees with the sides swapped, units and wiring alike, so its units are
placed MY and R180. Every shape of GA is then the half turn of a shape of
GB, and every shape of DA the half turn of one of DB, and the two gates and
the two drains carry equal capacitance by construction. The amplifier's
CMRR rests on the two gates, which are its OTA input nets.

Each gate and each drain rises through Via1 and Via2 at its contact and
runs on Metal3 to the Metal2 strap of its net in its row. The gate straps
lie between the drain row and the gate row, and the drain straps between
the source row and the drain row. The source bars of two facing rows share
one Metal2 bus, and the bus across the middle of the array is the source
bus. Metal3 joins over the left dummies carry GA, DA and S, and their half
turns over the right dummies carry GB, DB and S.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - GA
     - Gates of side A. Metal3 join over the left dummies.
   * - GB
     - Gates of side B. Metal3 join over the right dummies.
   * - DA
     - Drains of side A. Metal3 join over the left dummies.
   * - DB
     - Drains of side B. Metal3 join over the right dummies.
   * - S
     - Common source. Metal3 joins over the dummies at both row ends, the
       pin on the left one. With the well on S, also the n-well and its
       ring.
   * - well
     - Present when the well is not on S. The n-well of a PMOS pair on the
       net that well names, or the substrate VSS of an NMOS pair, reached
       through the dummies.

A PMOS pair holds its n-well on S unless well names another net. Via1 at
both S joins then ties the S straps to the dummies' source bars, which the
tile ties to its n ring. An NMOS pair sits on VSS and its ring is a p ring.

The generator refuses an array whose middle lies farther from the ring
than the kit's latch-up distance, 20 um in LU.a for PMOS units and in LU.b
for NMOS units. It takes the distance from the array's centre to the
ring's inner edge in the shorter direction. Four rows of pmos_hv_unit reach
19.74 um and pass LU.a in DRC. An array of 16 units per side in eight rows
of pmos_hv_unit failed LU.a in one DRC run with the check bypassed.

The ThickGateOx and NWell of pmos_hv_unit reach 0.10 um past the unit's
sides over its whole height (section 3), so the rows of the array end in
one straight edge of each layer and leave no gap between them.

A pair of nmos_hv_unit and a pmos_hv_unit pair with its well on W, each of
8 units per side in four rows inside its ring, passed the sign-off's DRC
and LVS, the ring check and the antenna check in one run at commit
4f91142, outside the tile list, which no committed test repeats.

The smallest pair that diff_pair draws has 8 units per side. A pair of 6
units per side, a quarter of the amplifier's input pair, cannot be both
common centroid and its own half turn with the sides swapped. In two rows
of six, the half turn puts the centroid of side A at the sum of A's column
positions in the first row over three, which cannot reach the middle, 2.5.
In four rows of three the row positions fail in the same way.

4.8 pr_pair
-----------

pr_pair draws the pseudo-resistor of the amplifier, two pmos_hv_pr units in
series and back to back. It takes no parameter. Unit A lies mirrored under
unit B, so that the two source bars face each other across the middle line
and one Metal1 plate joins them. That plate is the middle node M, which is
also the n-well of both units, and it meets the n ring at both ends of the
middle line. A Metal3 link joins the two gate bars into G. A and B are the
drains, at the outer edges.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Description
   * - A
     - Drain of unit A. Metal1 drain strip of the lower unit.
   * - B
     - Drain of unit B. Metal1 drain strip of the upper unit.
   * - M
     - Sources of both units, their n-well and the ring
   * - G
     - Gates of both units. Metal3 link between the gate bars.

The subcircuit holds ``XMA A G M M`` and ``XMB B G M M``, each sg13_hv_pmos
of 0.3 by 10 um and one finger. With the well on M, the leakage of the
n-well to the substrate lands on the middle node and not on the node at
either end. A and B are mirror images about the middle line, so the two
units see the same surroundings without dummies, and the ring alone holds
LU.a and LU.b.

The amplifier's schematic puts the pair's well on a net of its own, driven
by a follower of M, with the two RST switches inside it. Step 5 redraws
this tile with the well as a pin of its own (design review L9).

5 Tiles
=======

A transistor tile is one primitive inside a guard ring, signed off as a
cell of its own. An NMOS tile sits in a p ring of width 1 on VSS, and a
PMOS tile in an n ring of width 2 with its NWell. The tiles that carry a
dummy tie each dummy's source bar to the ring on Metal1. A capacitor tile
has no ring, since nothing in it touches the substrate. The tiles are
listed below, with the cell area that ``signoff run signoff/tiles.toml``
reported at commit 98fd487 for the lv and capacitor tiles and at commit
4f91142 for the hv tiles.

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
     - cross_pair, count 8 per side, rows 2, plates. The NMOS pair of the
       rectifier at its starting size, with its source apart from the ring.
     - 143.6
   * - tile_pring
     - guard_ring, kind p, width 1, around an empty box of four by four
       tracks
     - 13.338
   * - tile_pmos_unit
     - One pmos_lv_unit with its pins G, D and S, in an n ring on W
     - 29.146
   * - tile_pmos_xpair16
     - cross_pair of pmos_lv_unit, count 16 per side, rows 4, plates, n
       ring on S. The PMOS pair of the rectifier at its starting size.
     - 295.08
   * - tile_nring
     - guard_ring, kind n, width 2, net W, around an empty box of four by
       four tracks
     - 24.71
   * - tile_cmim_unit
     - One cmim_unit with its pins TOP and BOT
     - 144
   * - tile_cap_pair
     - cap_array, A and B of 8 units, common_centroid, rows 4, dummies,
       bottom BOT
     - 6068
   * - tile_cap_binary
     - cap_array, C0 to C4 of 1, 1, 2, 4 and 8 units, binary, rows 2,
       dummies, bottom BOT
     - 8540
   * - tile_cap_cstr
     - cap_array, OUT of 16 units, plain, rows 4, no dummies, bottom VSS.
       C_STR of the rectifier, about 1.9 pF.
     - 2650
   * - tile_pmos_hv_unit
     - One pmos_hv_unit with its pins G, D and S, in an n ring on W
     - 127.61
   * - tile_nmos_hv_unit
     - One nmos_hv_unit with its pins G, D and S, in a p ring on VSS
     - 63.922
   * - tile_pmos_hv_array8
     - mos_array of pmos_hv_unit, count 8, rows 2, dummies, n ring on W.
       The count of the amplifier's tail.
     - 974.94
   * - tile_pmos_hv_pr_pair
     - pr_pair, n ring on M. The pseudo-resistor of the amplifier.
     - 107.14
   * - tile_pmos_hv_dpair24
     - diff_pair of pmos_hv_unit, count 24 per side, rows 4, six ABBA
       groups, n ring on S. The input pair of the amplifier.
     - 4057.4
   * - tile_nmos_hv_mirror
     - mirror of nmos_hv_unit, IN and OUT of four stacks of four, diode
       IN, p ring on VSS. The amplifier's NMOS load of one side, 8/32 as
       four units of 2/8 in series by four in parallel, with its mirror.
     - 1905.4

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
unit, the joins of OP, ON and S over the dummies, and the Metal5 plates of
OP on the left and ON on the right.

.. image:: tiles/tile_nmos_xpair8.png
   :width: 100%
   :alt: tile_nmos_xpair8 layout

tile_pring shows the ring alone, eight tie units on each side.

.. image:: tiles/tile_pring.png
   :width: 45%
   :alt: tile_pring layout

tile_pmos_unit shows the unit of tile_nmos_unit under pSD, inside an n ring
two ties wide and its NWell.

.. image:: tiles/tile_pmos_unit.png
   :width: 45%
   :alt: tile_pmos_unit layout

tile_pmos_xpair16 shows four rows of eight units in ABBA columns, with the
ring on S and the plates of OP and ON. The label S appears twice, on the
Metal3 join and on the ring.

.. image:: tiles/tile_pmos_xpair16.png
   :width: 100%
   :alt: tile_pmos_xpair16 layout

tile_nring shows the n ring alone, two ties wide, with its NWell over the
ring and the empty box.

.. image:: tiles/tile_nring.png
   :width: 45%
   :alt: tile_nring layout

tile_cmim_unit shows the Vmim field under the TopMetal1 plate and the
Metal5 margin around MIM.

.. image:: tiles/tile_cmim_unit.png
   :width: 45%
   :alt: tile_cmim_unit layout

tile_cap_pair shows the checkerboard of A and B inside the dummy ring, the
bus of A below and that of B above, and the TopMetal2 tracks with their
vias on the plates they join.

.. image:: tiles/tile_cap_pair.png
   :width: 100%
   :alt: tile_cap_pair layout

tile_cap_binary shows C0, C1 and C2 in the two middle columns, C3 in the
next two and C4 in the outer four, with the buses of C0, C2 and C4 below and
those of C1 and C3 above.

.. image:: tiles/tile_cap_binary.png
   :width: 100%
   :alt: tile_cap_binary layout

tile_cap_cstr shows the four by four array with both tracks of every column
on OUT.

.. image:: tiles/tile_cap_cstr.png
   :width: 70%
   :alt: tile_cap_cstr layout

tile_pmos_hv_unit shows the one finger of 8 by 5 um with the source strip
at the left, the drain strip and its bar at the right, the source bar below
and the gate bar above, in an n ring on W.

.. image:: tiles/tile_pmos_hv_unit.png
   :width: 45%
   :alt: tile_pmos_hv_unit layout

tile_nmos_hv_unit shows the unit of 2 by 8 um in a p ring.

.. image:: tiles/tile_nmos_hv_unit.png
   :width: 70%
   :alt: tile_nmos_hv_unit layout

tile_pmos_hv_array8 shows two rows of four hv units between their dummies,
gates facing in the middle, with the Metal3 joins over the dummies.

.. image:: tiles/tile_pmos_hv_array8.png
   :width: 70%
   :alt: tile_pmos_hv_array8 layout

tile_pmos_hv_pr_pair shows unit A below and unit B above, their source bars
joined into M along the middle line, the Metal3 gate link at the left and
the drains A and B at the right.

.. image:: tiles/tile_pmos_hv_pr_pair.png
   :width: 70%
   :alt: tile_pmos_hv_pr_pair layout

tile_pmos_hv_dpair24 shows four rows of twelve units between their dummies,
the source bus across the middle, and the joins of GA, DA and S at the left
and of GB, DB and S at the right.

.. image:: tiles/tile_pmos_hv_dpair24.png
   :width: 100%
   :alt: tile_pmos_hv_dpair24 layout

tile_nmos_hv_mirror shows eight rows, each a stack of four units between
two dummies, the VSS join over the left dummies and the joins of IN and OUT
over the right dummies.

.. image:: tiles/tile_nmos_hv_mirror.png
   :width: 100%
   :alt: tile_nmos_hv_mirror layout

6 Sign-off status
=================

``signoff run signoff/tiles.toml`` checks every tile by DRC with the kit's
deck, LVS through Magic and netgen, and parasitic extraction. The balance
bench drives each cross-coupled net of the extracted cross-pair tiles alone,
and each gate net of the diff-pair tile, and compares their capacitances.
The caps bench measures the capacitor tiles (section 7), and the hv bench
the hv gate and the pseudo-resistor (section 8). The results of the run at
commit fd6354f are listed below. The run at commit 4f91142, before the row
dpair_gate_symmetry was added, gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Check
     - Result
     - Status
   * - DRC
     - 18 of 18 tiles clean, latch-up rules LU.a and LU.b included
     - pass
   * - LVS
     - 16 of 18 tiles match. tile_pring and tile_nring are open.
     - open
   * - Extraction
     - 18 of 18 tiles extracted
     - pass
   * - xpair_balance
     - 0 fF difference at every corner against a limit of 1.0 fF.
       tile_nmos_xpair8 carries 47.38 fF on each net at tt, and
       tile_pmos_xpair16 81.06 fF, plates included.
     - pass
   * - xpair_symmetry
     - 0 fF at every corner against 0.1 fF, and the goal on xpair_balance
       met
     - pass
   * - dpair_gate_balance
     - 0 fF difference between GA and GB of tile_pmos_hv_dpair24 at every
       corner against 1.0 fF, and its goal met. Each gate carries
       1868.19 fF at tt, 1881.78 fF at slow_hot and 1859.89 fF at
       fast_cold.
     - pass
   * - dpair_gate_symmetry
     - The same 0 fF against 0.1 fF, a tenth of the goal, as xpair_symmetry
       holds the cross pairs. No planted fault of the diff pair tests it.
     - pass
   * - Capacitor rows
     - The five rows of section 7 met at every corner
     - pass
   * - hv rows
     - The four rows of section 8 met
     - pass
   * - Fault xpair_swapped_unit
     - Caught by xpair_symmetry
     - pass
   * - Ring check
     - 18 of 18 tiles and the rectifier pass ``make rings`` (section 6.1)
     - pass
   * - Antenna rules
     - 18 of 18 tiles and the rectifier clean on the kit's antenna deck,
       ``make antenna`` (section 6.2)
     - pass

The LVS of tile_pring and of tile_nring is open in signoff/pending. The
sign-off's LVS refuses a schematic that holds no device, and the ring tiles
by design hold only ties. The ring check of section 6.1 stands in for it.

A unit written in the schematic with its plates swapped fails the LVS of
tile_cmim_unit with the message "in the layout, port TOP lacks 1 cap_cmim
bottom plate and also has 1 cap_cmim top plate", and the same for BOT. The
message comes from one run on an edited copy of the built schematic, which
no committed test repeats.

A cross-pair unit wired with its source and drain swapped passes DRC, LVS
and the ring check, because LVS takes source and drain alike, and it stays
inside the 1 fF of xpair_balance. The row xpair_symmetry of
signoff/tiles.toml therefore holds the same figure to 0.1 fF, against 0 fF
on every clean pair tile. It is a row of the library's own, like those of
section 7, because signoff takes no ``[[goal]]`` as the check that catches
a fault. The fault xpair_swapped_unit applies
tests/faults/xpair_swapped_unit.patch to a copy of the project. The patch
wires the unit of side B at (9.59, 2.52) to (11.53, 5.04) um in
tile_pmos_xpair16 with its two outer diffusions on ON and its middle one on
S, and Magic's extraction then moves 0.30 um² of junction from S to ON. The
run of ``signoff run signoff/tiles.toml`` at commit fcfea9c gave the
figures below for the faulted copy, where the clean tile reads 81.06 fF on
each net at tt. xpair_symmetry failed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - OP (fF)
     - ON (fF)
     - dcap_ff (fF)
   * - tt
     - 81.19
     - 81.98
     - 0.79
   * - slow_hot
     - 81.00
     - 81.83
     - 0.84
   * - fast_cold
     - 81.64
     - 82.40
     - 0.76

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
metal other than Metal1, are not recognised.

``make rings`` at commit 4f91142 printed the lines below. It checks the
rectifier's layout too.

.. code-block:: text

   tile_nmos_unit       PASS  rings: p on VSS (1 hole)
   tile_nmos_array8     PASS  rings: p on VSS (1 hole)
   tile_nmos_array16    PASS  rings: p on VSS (1 hole)
   tile_nmos_xpair8     PASS  rings: p on VSS (1 hole)
   tile_pring           PASS  rings: p on VSS (1 hole)
   tile_pmos_unit       PASS  rings: n on W (1 hole)
   tile_pmos_xpair16    PASS  rings: n on S (1 hole)
   tile_nring           PASS  rings: n on W (1 hole)
   tile_cmim_unit       PASS  no tie and no transistor, so no ring is needed
   tile_cap_pair        PASS  no tie and no transistor, so no ring is needed
   tile_cap_binary      PASS  no tie and no transistor, so no ring is needed
   tile_cap_cstr        PASS  no tie and no transistor, so no ring is needed
   tile_pmos_hv_unit    PASS  rings: n on W (1 hole)
   tile_nmos_hv_unit    PASS  rings: p on VSS (1 hole)
   tile_pmos_hv_array8  PASS  rings: n on W (1 hole)
   tile_pmos_hv_pr_pair PASS  rings: n on M (1 hole)
   tile_pmos_hv_dpair24 PASS  rings: n on S (1 hole)
   tile_nmos_hv_mirror  PASS  rings: p on VSS (1 hole)
   rectifier            PASS  rings: p on VSS (1 hole), n on OUT (1 hole)
   RINGS PASS: 19 of 19 cells pass

6.2 Antenna check
-----------------

The sign-off's DRC of analog cells leaves the antenna rules out.
``make antenna`` therefore runs ``python -m geode_tiles.antenna`` on every
built tile and on the rectifier, after the build and before the sign-off,
and CI runs it in the same place. The check holds no rule of its own. For
each layout it calls the kit's runner,
``libs.tech/klayout/tech/drc/run_drc.py`` with ``--antenna_only``, in a
folder of its own under build/antenna, which it empties first. It then
reads the runner's report, LAYOUT_TOPCELL_antenna.lyrdb, itself.

The kit's deck writes 31 rules, Ant.a to Ant.i, with Ant.b and Ant.e for
each metal from Metal1 to TopMetal2 and Ant.d and Ant.f for each via from
Via1 to TopVia2. A layout fails on any of the causes below, each printed
on a line of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cause
     - Line printed
   * - A violation
     - The rule and the cell of each item of the report, with the lower
       left corner of the shape that the deck marks
   * - Runner error
     - The runner's exit status, or its time-out of 300 s, and its log
   * - No report
     - The name of the report that the runner did not write
   * - Unreadable report
     - A report that is not well-formed XML or not a KLayout report
       database
   * - Incomplete report
     - The number of the deck's rules that the report lacks, which marks
       a run that stopped early or another deck, or a report without its
       items section
   * - Wrong layout
     - A report of another top cell, or a layout that is missing, unreadable
       or holds more than one top cell

The kit's runner exits with status 1 when its report holds a violation, so
a violation is printed with the runner's status as well. Ant.b and Ant.e
are cumulative, so one gate over its limit on Metal2 is also reported for
each metal above.

``make antenna`` at commit 4f91142 printed the lines below.

.. code-block:: text

   tile_nmos_unit       PASS  31 rules, 0 violations
   tile_nmos_array8     PASS  31 rules, 0 violations
   tile_nmos_array16    PASS  31 rules, 0 violations
   tile_nmos_xpair8     PASS  31 rules, 0 violations
   tile_pring           PASS  31 rules, 0 violations
   tile_pmos_unit       PASS  31 rules, 0 violations
   tile_pmos_xpair16    PASS  31 rules, 0 violations
   tile_nring           PASS  31 rules, 0 violations
   tile_cmim_unit       PASS  31 rules, 0 violations
   tile_cap_pair        PASS  31 rules, 0 violations
   tile_cap_binary      PASS  31 rules, 0 violations
   tile_cap_cstr        PASS  31 rules, 0 violations
   tile_pmos_hv_unit    PASS  31 rules, 0 violations
   tile_nmos_hv_unit    PASS  31 rules, 0 violations
   tile_pmos_hv_array8  PASS  31 rules, 0 violations
   tile_pmos_hv_pr_pair PASS  31 rules, 0 violations
   tile_pmos_hv_dpair24 PASS  31 rules, 0 violations
   tile_nmos_hv_mirror  PASS  31 rules, 0 violations
   rectifier            PASS  31 rules, 0 violations
   ANTENNA PASS: 19 of 19 layouts pass

A copy of tile_nmos_unit with 60 um2 of Metal2 added on its gate, through
one Via1 on the G strap, fails. Its two fingers hold 0.26 um2 of gate, so
the ratio is about 231 against the deck's 200 for a gate without a diode.
The deck reports Ant.b from Metal2 to TopMetal2 on each finger, twelve
items. tests/test_antenna.py runs this copy through the kit's deck, with
the mark kit_deck.

7 Capacitance check
===================

The caps bench (benches/tiles/caps.sp) runs on the extracted capacitor
tiles at 1 MHz, where the wire resistance plays no part. It drives each top
net alone with every other port at AC ground and reads each capacitance
from the source current. It drives the unit three times, by its top plate,
by its bottom plate and by both, which separates the plate-to-plate
capacitance from each plate's capacitance to the substrate. The post script
(benches/tiles/caps.py) reads the drawn units and their size from the tile
schematics and CJSW from the kit's model file. The deck prints cap_carea of
the corner that ran, so the hand figure follows the corner.

Each figure is held by a row of the library's own in signoff/tiles.toml,
at every corner like the locked row xpair_balance. The figures of
``signoff run signoff/tiles.toml`` at commit ecb4ca8 are listed below. The
runs at commits c04a582 and 98fd487 gave the same range over the corners for
each row.

.. list-table::
   :header-rows: 1
   :widths: 34 16 22 28

   * - Figure
     - tt
     - Over the corners
     - Row bounds
   * - Unit, extracted, plate to plate
     - 121.57 fF
     -
     -
   * - Unit, hand, s² CJ + 4 s CJSW
     - 120.24 fF
     -
     -
   * - unit_vs_hand
     - 1.0111
     - 1.0103 to 1.0122
     - 0.97 to 1.05
   * - Unit, top plate to substrate
     - 1.17 fF
     -
     -
   * - Unit, bottom plate to substrate
     - 2.35 fF
     -
     -
   * - unit_plate_margin_ff
     - 1.18 fF
     - 1.18 fF
     - at least 0.5 fF
   * - A and B of tile_cap_pair
     - 1024.00 fF and 1024.06 fF
     -
     -
   * - pair_ratio_error_pct, against the drawn 8 to 8
     - -0.006 %
     - -0.007 to -0.006 %
     - -0.5 to 0.5 %
   * - cstr_vs_hand, OUT against 16 hand units
     - 1.0214
     - 1.0197 to 1.0236
     - 0.97 to 1.08
   * - binary_ratio_error_pct, worst per-unit error against C4
     - 14.8 %
     - 13.6 to 16.4 %
     - -20 to 20 %

The extracted unit lies 1.1 % above the hand figure. Magic reports the
device with w and l of 8.9 um, which ngspice turns into the 120.24 fF of
the hand figure, and adds 1.33 fF of fringe between the TopMetal1 plate and
the Metal5 around MIM. A factor of 2 in area or density would move the
ratio to about 0.5 or 2.

A swapped plate shows as a negative plate margin. The bottom plate faces
the substrate and the top plate is shielded by it, so the bottom plate
carries twice the substrate capacitance of the top plate. The margin is the
same at every corner, because the wire capacitance that Magic extracts does
not follow the corner.

The pair agrees with its drawn ratio within 0.01 %. Each net carries 62 fF
more than eight hand units, 6.1 % of its capacitance, and the checkerboard
gives both nets the same share of it.

The wiring of a binary capacitor does not grow with its count. C0 carries
24 fF beyond its one extracted unit and C4 42 fF beyond its eight, so C0
reads 14.8 % high per unit against C4. A block that needs these weights to
better than that must add wiring in proportion to the count or trim the
small capacitors, and its own bench must hold the result.

8 hv hand checks
================

The hv bench (benches/tiles/hv.sp) runs on the extracted tiles at every
corner, and its post script (benches/tiles/hv.py) compares each figure with
a hand figure. Its rows are the library's own in signoff/tiles.toml. The
figures below come from ``signoff run signoff/tiles.toml`` at commits
4f91142 and fd6354f, which agreed to the last digit.

8.1 Gate of the hv unit
-----------------------

The bench holds the gate of tile_pmos_hv_unit at -vdd_hv against drain,
source and well at 0 V, which inverts the channel, and reads the gate's
capacitance at 1 MHz. The hand figure is Cox W L. The post script reads the
oxide thickness toxo and permittivity epsroxo of the sg13_hv_pmos card in
the kit's sg13g2_moshv_parm.lib, and the deck prints the corner's factor on
toxo. At tt, 3.9 times 8.854e-12 F/m over 6.945 nm gives 4.972 fF/um², and
the unit's 8 by 5 um give 198.9 fF. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - toxo factor
     - Cox W L (fF)
     - Extracted (fF)
     - gate_vs_hand
   * - tt
     - 1.00
     - 198.89
     - 180.21
     - 0.906
   * - slow_hot
     - 1.04
     - 191.24
     - 173.66
     - 0.908
   * - fast_cold
     - 0.96
     - 207.17
     - 186.81
     - 0.902

The row hv_gate_hand holds the ratio from 0.85 to 1.05 at every corner. The
inverted channel holds its charge a little below the oxide and the poly
gate depletes, which takes about 12 % off Cox W L in the card. The device
alone in a plain ngspice run at tt read 0.877 of Cox W L, and the 5.7 fF
of extracted wiring brings the tile to 0.906. The card's overlap terms add
less than 0.5 %. A factor of 2 in oxide or area moves the ratio to about
0.45 or 1.8.

The same model gives one unit 69.89 fF at tt with all its terminals at
0 V, in a plain ngspice run of the device alone. The 24 units of a side of
tile_pmos_hv_dpair24 then hold 1677.4 fF, and the 1868.19 fF that the
balance bench reads on GA leaves 190.8 fF, about 10 %, for the wiring of
the gate net.

8.2 Pseudo-resistor unit
------------------------

The bench drives A of tile_pmos_hv_pr_pair while B and M sit at 0 V, so
that unit B is shorted and the current at A is that of unit A alone. Its
gate sits 0, 0.2 and 0.4 V above its source M. The unit's terohms and
femtofarads put its corner near 1 Hz, so the resistance is the inverse of
the real part of the admittance at 1 mHz. The solver's abstol and gmin are
1e-22, far below the femtoamperes per millivolt that the unit carries.

The reference figures are those of the kit's model for the schematic unit
of 0.3 by 10 um with source and well joined, at ss and 85 C, 1.7, 10.8 and
12.7 TOhm. They are chords over plus and minus 10 mV. A plain ngspice run
of the schematic unit at ss and 85 C gave 1.724, 10.78 and 12.75 TOhm as
such chords, and 1.608, 10.40 and 12.38 TOhm as the slope at zero, both at
1 mHz and from two DC points of plus and minus 1 mV. The unit conducts less
at -10 mV than at +10 mV, so the slope at zero reads 2.5 to 5.5 % under
the chord. Magic gives the extracted unit's drain 0.102 um² and 1.28 um,
the same junction as the schematic device, and the extracted unit reads the
schematic's slope to five digits. The figures at slow_hot are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Gate above M
     - Extracted (TOhm)
     - Model chord (TOhm)
     - Ratio
   * - 0 V
     - 1.608
     - 1.7
     - 0.946
   * - 0.2 V
     - 10.40
     - 10.8
     - 0.963
   * - 0.4 V
     - 12.38
     - 12.7
     - 0.975

The rows pr_unit_gate_at_source, pr_unit_gate_200mv and pr_unit_gate_400mv
hold each ratio from 0.9 to 1.1 at slow_hot alone, the corner of the
model's figures, so a factor of 2 fails.

The bench prints the resistances at the other corners too, and no row
holds them. They are 41.8, 658 and 802 TOhm at tt and 518, 995 and
999 TOhm at fast_cold. The PSP model adds a fixed 1e-15 S from drain to
source, so no simulated unit exceeds 1000 TOhm, and the figures at
fast_cold sit on that floor. At slow_hot the floor lowers the 0.4 V figure
by 1.2 %. Magic extracts no diode from the n-well on M to the substrate,
only 1.17 fF, so the well's leakage onto M is not simulated and is the
amplifier's to budget from the well's area.
