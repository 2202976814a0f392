..
   ===========================================================================
    amplifier_dc_bench.rst  --  dc bench of the amplifier and its proof
   ===========================================================================

===================
Amplifier dc bench
===================

1 Purpose
=========

The dc bench prints the amplifier's supply current and the DC state of its
inputs, and proves that this state is a true operating point of the
schematic. The proof rests on the currents of the solution itself. Each
OTA input and each middle node of a pseudo-resistor pair must draw the
leakage that the kit's junction model gives for the devices on it, and the
two sides must draw alike. The bench also budgets the common-mode shift of
the inputs after RST is released and counts it in the saturation margins
of the input pair and the tail. It is the command
``python3 benches/amplifier/dc.py`` of the bench dc, cell amplifier.

2 Solution
==========

2.1 Bench
---------

The bench sets VREF to VDD/2, draws IREF = 250 nA from VDD with a current
source, holds RST low, ties INP and INN to VREF and loads OUT with 5 pF. A
DC-only resistor of 1 GOhm, written with ``ac=1e30 noisy=0``, lies across
each pseudo-resistor unit on the block's inner nets, from XN to MN, MN to
OUT, XP to MP and MP to VREF. These aids are open and silent in AC.

2.2 Steps
---------

The runs of one corner are listed below, in their order.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Run
     - Content
   * - step A
     - ``operating.solve``, the temperature continuation from 27 C of the
       netlist without capacitors. A 0 V source sits between each OTA input
       and the OTA's pin in this netlist (section 2.3). Offsets, leakage and
       the budget come from this solution.
   * - step B
     - ``operating.analyse``, the netlist as it stands from the nodesets of
       step A, then an op and an AC run at 1 uHz with 1 A injected into XN.
       The supply current, the node shift against step A and the pair's
       resistance come from this run.
   * - well
     - The n-well diode of each pair tile at the voltage of its middle node
       (section 5.1).
   * - shift
     - Step A of a copy whose aid from MP ends on a source at VREF plus the
       shift of section 5.2, then ``operating.bare_op``, an op of the
       capacitor-free netlist from those nodes that prints V_DS and vdss of
       M1, M2, MT and MTC.

2.3 Roundoff at the OTA inputs
------------------------------

The PSP gate resistance of the 24-unit input device puts about 1 S on the
row of an OTA input in the solver's matrix, beside the aid's 1e-9 S. The
roundoff of that entry stood in the aid's current as 0.1 to 0.5 fA, which
changed with the solver's tolerances, while MP, with no gate on it, read
its budget within 0.03 % at tt. With the 0 V source between the input and
the OTA's pin, the gate's current is a variable of its own, and XP read
1.30274 fA at tt against a budget of 1.30290 fA.

2.4 Pair resistance
-------------------

The pair's resistance is read on the N side, as (v(out) - v(xdut.xn)) over
1 A, where XN is a virtual ground and C_FB is 1.3e18 Ohm. The same probe on
XP read 4.0 TOhm at tt against 15.4 TOhm on XN. XP moves with the probe,
and the roundoff of the cmim's 0.55 mOhm beside the pair's 1e-13 S then
dominates.

3 Proof
=======

3.1 Conditions
--------------

balance_ok is 1 when every condition below holds. A run whose simulation
fails, or whose input cannot be read, exits 1 and prints no figure. A run
whose proof fails prints every figure with balance_ok = 0 and exits 0, so
that a fault copy is scored on its own row.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Tolerance
   * - leakage of XP, XN, MP and MN against its budget
     - the larger of 5 % of the budget and 0.01 fA
   * - XP against XN, MP against MN
     - the larger of 5 % of the larger side and 0.01 fA
   * - step_b_shift_uv
     - under 1500 uV

3.2 Tolerances
--------------

The leakage at each node agreed with its budget within 0.05 % at all three
corners (section 9), and the sides agreed within 0.05 %. A step A read
without the sources of section 2.3 was off at the inputs by 0.24 fA at tt,
18 % of the budget, by 0.006 and 0.015 fA at fast_cold, 2.5 and 6.3 %, and
by 0.14 fA at slow_hot, 1.3 %. The tolerance of 5 % lies 100 times above
the agreement seen and catches that reading at tt and on XN at fast_cold.
The floor of 0.01 fA is 10 nV across an aid and serves a node whose budget
is near zero, such as XP without its switch. The planted fault of section 8
moves a side by 50 % or more at every corner.

The step B shift comes from the cmim's series resistor. Its floor of 0.3 pA
at an input flows through the two aids from XP to VREF, 2 GOhm, and moves
the node by 0.6 mV. The bound of 1500 uV is 2.5 times that, and the runs
read 179 to 572 uV.

4 Junction budget
=================

4.1 Model
---------

``benches/amplifier/junctions.py`` evaluates the JUNCAP2 diode of PSP 103
as the kit's Verilog-A source writes it, version 200.5.0, with its ideal,
Shockley-Read-Hall, trap-assisted tunnelling, band-to-band and breakdown
terms. The parameters come from the .model blocks sg13g2_hv_nmos_psp and
sg13g2_hv_pmos_psp of the kit's sg13g2_moshv_parm.lib, scaled by the
corner's section of cornerMOShv.lib, which the bench header names. For one
hv NMOS unit at 1.485 V reverse bias, ss and 85 C, the budget and
ngspice-45 with the kit's psp103.osdi agree within 1e-6
(tests/test_dc_bench.py).

4.2 Geometry
------------

The schematic's netlist gives no as, ad, ps or pd, so the kit's subcircuit
computes them from w with z1 = 0.34 um. The budget takes the same values,
listed below. The PCells draw the same source and drain, measured on
tile_nmos_hv_unit and tile_pmos_hv_pr_pair after ``make build``. With
swjuncap = 3 the gate edge is the finger's effective width and the STI
edge the rest of the perimeter.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Unit
     - Area, um2
     - Perimeter, um
     - Gate edge, um
   * - nmos_hv_unit, 2/8
     - 0.68
     - 4.68
     - 1.94
   * - pmos_hv_pr, 0.3/10
     - 0.102
     - 1.28
     - 0.30

4.3 Terms on each node
----------------------

The budget sums every junction of the amplifier's own devices whose
diffusion or bulk lies on the node. XP and XN hold the drain of their RST
switch, n+ to the substrate at the node's voltage, and the drain of the
first pseudo-resistor unit in the well of the middle node, at a few
microvolts. MP and MN hold the source or drain of both switches on them and
the drains of both units in their well. The OTA reaches XP and XN by gates
alone, which the bench checks in the netlist. The card's gate current is
zero (iginvlw, igovw and igovdw), which the budget checks, and the hv NMOS
card has no GIDL (swgidl = 0). The channel of each unit beside its aid
carries some 1e-4 of the aid's current and is left out.

5 n-well, shift and margins
===========================

5.1 n-well of the pair tile
---------------------------

The well of each pair tile sits on MP or MN, and no simulation holds its
diode to the substrate, because the PSP bulk is the well itself. The kit
holds no n-well diode of its own, and the nearest is ddnwpsub of
diodes.lib, the outer junction of the isolation box. The bench runs it with
the tile's NWell, 107.136 um2 and 44.16 um, as one polygon with the ring,
at the node's voltage and with gmin at 1e-21 S. At the default gmin of
1e-12 S each of its four diodes would add 1.65 pA. well_mp_fa and
well_mn_fa stand apart from the balance, as listed below. At slow_hot the
well draws 108 times the leakage of the switch junctions on its side, XP
and MP together.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - well_mp_fa
     - 2.444
     - 3644.9
     - 0.0064

5.2 Common-mode shift
---------------------

After RST falls, the input's own leakage flows through the whole pair and
the middle node's leakage through its half to VREF. cm_shift_mv is

    -(leak_xp + (leak_mp + well_mp) / 2) r_pair

from the P side, which sets the common mode. It is linear in the pair's
small-signal resistance at the solution. At slow_hot it reads -14 V,
beyond the rails.

5.3 Floor of the shift
----------------------

cm_limit_mv stands where the linear budget runs past the rails. The side's
whole leakage then enters the middle node through the drain junction of the
unit on VREF, forward biased into the node's well, and the input sits below
the node by its own leakage through half the pair. The margins are taken at
the larger of cm_shift_mv and cm_limit_mv, the one nearer VREF. The release
transient at slow_hot fell about 100 mV past cm_limit_mv (section 6), so
the floor is not a bound.

5.4 Margins
-----------

pair_margin_mv is the smaller of V_DS less vdss, the PSP model's drain
saturation voltage, of M1 and M2, and tail_margin_mv that of MT and MTC,
in the solution of section 2.2 whose input sits at the shift.

6 Release transient
===================

6.1 Run
-------

``make amplifier-release`` runs ``benches/amplifier/release.py`` at
slow_hot into ``build/release``, and ``--corner`` selects another corner of
the limits. The script runs the dc bench at the same corner, then solves
the amplifier with RST high by the temperature continuation and runs a
transient from that solution. RST falls at 1 ms in 0.1 ms, and the run
lasts 3000 s with steps of at most 2 s, about 25 times r_pair C at
slow_hot, with no aid on any node. It runs once as the netlist stands and
once with the ddnwpsub diode of section 5.1 from MP and from MN to the
substrate.

The transient replaces each cap_cmim by the kit's cmim_core capacitor
alone. With the 55 mOhm resistor of cap_cmim in series, the op with RST
high fell into gmin and source stepping and then into a transient operating
point, even from the nodesets of its step A. The resistor and C_IN form a
time constant under a picosecond.

6.2 Figures
-----------

The ends of the runs are listed below against the bench's budget, with the
inputs' common mode less VREF in mV. The budget without the well term is
-(leak_xp + leak_mp / 2) r_pair. Every run moved by less than 0.1 mV over
its last 500 s. OUT ended within 5 mV of VREF in every run, against an
out_offset_mv of -0.001 mV.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - budget without the well
     - -40.0
     - -172.6
     - -5.95
   * - transient without the well
     - -47.1
     - -236.5
     - -5.25
   * - cm_shift_mv
     - -58.8
     - -14114
     - -5.99
   * - cm_limit_mv
     - -313.7
     - -346.0
     - -414.2
   * - transient with the well
     - -84.8
     - -447.3
     - -5.37
   * - OUT less VREF without and with the well
     - -1.14, 4.87
     - 0.56, 3.25
     - -0.29, -1.47

At tt and slow_hot the transients ended 18 to 44 % beyond the linear
budget, because a unit's resistance grows with its voltage. At fast_cold,
with under 6 mV across the pair, they ended 10 and 12 % short of it. At
slow_hot the input pair's margin at the transients' ends read
-74.6 mV without the well and -145.7 mV with it, from the margin solution
of section 2.2 with the shift set to -236.5 and -447.3 mV.

Within 10 ms of RST falling the middle nodes had moved by 37 to 274 mV,
charge from the switch gates on a node of a few femtofarads, and the
inputs by 0.9 to 1.4 mV.

7 Supply current from the mirror ratios
=======================================

idd_hand_ua is the sum of IREF and every branch that a mirror sets from it,
each the reference's current times the ratio of parallel over series unit
counts of the two devices in the device tables of
``blocks/amplifier/schematic.py``. The branches are listed below. MS3 and
MB10 carry parts of branch sr. idd_vs_hand is idd_ua over idd_hand_ua and
read 0.994 to 1.002, so a factor of 2 in either stands out.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 20 32

   * - Branch
     - Device
     - Reference
     - Ratio
     - Current, nA
   * - iref
     -
     -
     -
     - 250
   * - vbp
     - MS1, 2 by 4
     - MNR, 5 by 4
     - 2/5
     - 100
   * - vbpc
     - MS2, 2 by 4
     - MNR
     - 2/5
     - 100
   * - vbnc
     - MB4, 1 by 4
     - MB1, 1 by 4
     - 1
     - 100
   * - sr
     - MB8, 2 by 4
     - MB1
     - 2
     - 200
   * - tail
     - MT, 8 by 1
     - MB1
     - 32
     - 3200
   * - pd1
     - MD1, 1 by 16
     - MNR
     - 1/20
     - 12.5
   * - nd2
     - MD2, 1 by 16
     - MPD1, 16 by 1
     - 1/256
     - 0.049
   * - na
     - MPF, 2 by 1
     - MPD1
     - 1/8
     - 1.56
   * - nd3
     - MPS, 1 by 1
     - MPD1
     - 1/16
     - 0.78
   * - total
     -
     -
     -
     - 3964.9

8 Fault amplifier_unbalanced_leak
=================================

``tests/faults/amplifier_unbalanced_leak.patch`` drops the RST switch MSP1
from the device table and from amplifier.sch. XP then loses the switch's
drain and MP its source, while XN and MN keep both. The bench's figures on
a patched copy after ``make netlists`` are listed below next to the clean
ones, in fA.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - tt clean
     - tt fault
     - slow_hot clean
     - slow_hot fault
     - fast_cold clean
     - fast_cold fault
   * - leak_xp_fa
     - 1.3027
     - 0.0000
     - 11.284
     - 0.000
     - 0.24382
     - 0.00000
   * - leak_xn_fa
     - 1.3027
     - 1.3028
     - 11.284
     - 11.284
     - 0.24382
     - 0.24382
   * - leak_mp_fa
     - 2.6052
     - 1.3025
     - 22.567
     - 11.284
     - 0.48793
     - 0.24396
   * - leak_mn_fa
     - 2.6052
     - 2.6053
     - 22.567
     - 22.568
     - 0.48768
     - 0.48781
   * - balance_ok
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0

9 Runs
======

The bench's figures below come from ``signoff sim`` of a configuration
that includes signoff/amplifier.limits.toml and holds this bench alone,
``--corner`` tt, slow_hot and fast_cold, at commit 70a8fbe after ``make
netlists``. The fault's came from the same command on a copy of that commit
with the patch applied. The release figures of section 6 come from
``make amplifier-release`` and from ``release.py --corner tt`` and
``--corner fast_cold``, at commit 7fa5168. One dc run took 9.8 s at tt, 9.1
s at slow_hot and 12.8 s at fast_cold, and a release run about 30 s, each
on one ngspice thread.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - idd_ua
     - 3.9509
     - 3.9399
     - 3.9722
   * - idd_hand_ua
     - 3.9649
     - 3.9649
     - 3.9649
   * - idd_vs_hand
     - 0.99647
     - 0.99371
     - 1.0018
   * - out_offset_mv
     - -0.00082
     - -0.00082
     - -0.00098
   * - xp_offset_mv
     - -0.0052
     - -0.0451
     - -0.00098
   * - xn_offset_mv
     - -0.0060
     - -0.0460
     - -0.0020
   * - step_b_shift_uv
     - -571.9
     - 179.3
     - -516.1
   * - leak_xp_fa, budget_xp_fa
     - 1.3027, 1.3029
     - 11.284, 11.286
     - 0.24382, 0.24386
   * - leak_mp_fa, budget_mp_fa
     - 2.6052, 2.6058
     - 22.567, 22.572
     - 0.48793, 0.48773
   * - r_pair_tohm
     - 15.37
     - 7.650
     - 12.19
   * - pair_margin_mv
     - 18.96
     - -123.1
     - 39.04
   * - tail_margin_mv
     - 82.2
     - 102.1
     - 67.1
   * - balance_ok
     - 1
     - 1
     - 1
