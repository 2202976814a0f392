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
     - The n-well diode of each pair tile at the voltage of its well WP or
       WN (section 5.1).
   * - shift
     - Step A of a copy whose aid from MP ends on a source at VREF plus the
       shift of section 5.2, then ``operating.bare_op``, an op of the
       capacitor-free netlist from those nodes that prints V_DS and vdss of
       M1, M2, MT and MTC.

2.3 Roundoff at the gates
-------------------------

The PSP gate resistance of the 24-unit input device puts about 1 S on the
row of an OTA input in the solver's matrix, beside the aid's 1e-9 S. The
roundoff of that entry stood in the aid's current as 0.1 to 0.5 fA, which
changed with the solver's tolerances, while MP, with no gate on it, read
its budget within 0.03 % at tt. With the 0 V source between the input and
the OTA's pin, the gate's current is a variable of its own, and XP read
1.30274 fA at tt against a budget of 1.30290 fA.

The well followers put the same kind of entry on MP and MN through the
gates of MFP1 and MFN1, so step A places a 0 V source between each middle
node and its follower's pin as well.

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

The tolerances were set on the element whose well sat on its middle node
and whose switches were NMOS units, where the nodes drew 0.24 to 22.6 fA.
There the leakage at each node agreed with its budget within 0.05 % at all
three corners, and the sides within 0.05 %. A step A read without the
sources of section 2.3 was off at the inputs by 0.24 fA at tt, 18 % of the
budget, by 0.006 and 0.015 fA at fast_cold, 2.5 and 6.3 %, and by 0.14 fA
at slow_hot, 1.3 %. The tolerance of 5 % lies 100 times above the agreement
seen and catches that reading at tt and on XN at fast_cold. The floor of
0.01 fA is 10 nV across an aid and serves a node whose budget is near zero.

With the wells driven, every node draws under 0.11 fA. At slow_hot the
nodes meet their budgets within 0.03 %. At tt and fast_cold they draw under
0.001 fA, where the floor decides, and the aids read up to 0.00045 fA more
than the budget (section 8). The follower's own input gates sit behind 0 V
sources as the OTA's do, since without them MP read 0.131 fA and MN
0.099 fA against a budget of 0.107 fA at slow_hot.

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
diffusion or bulk lies on the node. Every such junction is a p+ diffusion
of a pmos_hv_pr unit in the pair's own well, WP or WN, which the well
follower holds within a millivolt of the middle node. XP and XN hold the
drain of the first pseudo-resistor unit and one side of its RST switch. MP
and MN hold the sources of both units and one side of each switch. The OTA
reaches XP and XN, and each follower its middle node, by gates alone, which
the bench checks in the netlist. The card's gate current is zero (iginvlw,
igovw and igovdw), which the budget checks. The channel of each unit beside
its aid carries some 1e-4 of the aid's current and is left out.

The currents are therefore set by the follower's offset, a few hundred
microvolts, across the diffusions' conductance at zero bias. At slow_hot
MP draws 0.107 fA and XP 0.053 fA, against 22.6 and 11.3 fA when the well
sat on the middle node and NMOS switches on XP and MP.

5 n-well, shift and margins
===========================

5.1 n-well of the pair tile
---------------------------

The well of each pair tile sits on WP or WN, the output of its follower,
and no simulation holds its diode to the substrate, because the PSP bulk is
the well itself. The kit holds no n-well diode of its own, and the nearest
is ddnwpsub of diodes.lib, the outer junction of the isolation box. The
bench runs it with the tile's NWell, 107.136 um2 and 44.16 um, as one
polygon with the ring, at the well's voltage and with gmin at 1e-21 S. At
the default gmin of 1e-12 S each of its four diodes would add 1.65 pA.
well_wp_fa and well_wn_fa are the follower's load. They stand apart from
the balance and from the shift, because the follower and not the pair
supplies them. The tile of step 5 must draw the well on a net of its own,
with the two switches inside it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - well_wp_fa
     - 2.444
     - 3644.9
     - 0.0064

5.2 Common-mode shift
---------------------

After RST falls, the input's own leakage flows through the whole pair and
the middle node's leakage through its half to VREF. cm_shift_mv is

    -(leak_xp + leak_mp / 2) r_pair

from the P side, which sets the common mode. It is linear in the pair's
small-signal resistance at the solution, which the bench reads with the
follower in the loop, so the diffusions' conductance across each half is in
it. At slow_hot it reads -0.61 mV.

The bench no longer takes a floor under the shift. That floor rested on the
drain junction of the unit on VREF, forward biased into a well on the
middle node. With the well driven, that junction's current flows into the
follower and clamps nothing.

5.3 Margins
-----------

pair_margin_mv is the smaller of V_DS less vdss, the PSP model's drain
saturation voltage, of M1 and M2, and tail_margin_mv that of MT and MTC,
in the solution of section 2.2 whose input sits at the shift.

6 Release transient
===================

6.1 Run
-------

``make amplifier-release`` runs ``benches/amplifier/release.py`` at tt,
slow_hot, fast_cold and the two crossings of methods.toml, ss at -20 C and
ff at 85 C with 2.97 V, each into ``build/release/CORNER``. The script runs
the dc bench at the same corner, then solves the amplifier with RST high by
the temperature continuation and runs a transient from that solution. RST
falls at 1 ms in 0.1 ms, and the run lasts 3000 s with steps of at most
2 s, about 25 times r_pair C at slow_hot, with no aid on any node. It runs
once as the netlist stands and once with the ddnwpsub diode of section 5.1
from WP and from WN to the substrate.

The fall of RST is written as 100 straight pieces of 1 us. Each corner of
the waveform is a breakpoint, and ngspice keeps its step short there while
the switches let go of the middle nodes. With the fall as one piece, or as
20, the step grew across the edge and collapsed to picoseconds at tt and
slow_hot with 'Timestep too small'.

The transient replaces each cap_cmim by the kit's cmim_core capacitor
alone. With the 55 mOhm resistor of cap_cmim in series, the op with RST
high fell into gmin and source stepping and then into a transient operating
point, even from the nodesets of its step A. The resistor and C_IN form a
time constant under a picosecond.

6.2 Figures
-----------

The ends of the runs are listed below against the bench's budget, with the
inputs' common mode less VREF in mV. The last step is the change of the
common mode from 2500 s to 3000 s.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - ss, -20 C, 2.97 V
     - ff, 85 C, 2.97 V
   * - cm_shift_mv
     - -0.006
     - -0.61
     - -0.011
     - -0.00001
     - -0.34
   * - transient without the well
     - 0.03
     - -1.84
     - -2.73
     - 1.86
     - -0.41
   * - transient with the well
     - 0.02
     - -1.81
     - -2.71
     - 1.91
     - -0.38
   * - last step with the well
     - 0.022
     - -0.052
     - 0.031
     - -0.006
     - 0.024
   * - OUT less VREF without and with the well
     - -1.29, -0.19
     - 0.24, -0.07
     - 0.34, 0.25
     - 0.44, 1.15
     - -0.38, 0.61

Every input ended within 2.8 mV of VREF, against the 30 mV that the pair's
margin allows, and the well diodes moved the ends by less than 0.05 mV. The
well's 3.6 pA at 85 C flows from its follower and not through the pair.

The ends lie up to 2.7 mV from the budget, which is under 0.7 mV at every
corner. Within 10 ms of RST falling the middle nodes had risen by 5 to
54 mV and the inputs by 0.6 to 1.1 mV, charge from the switch gates on a
node of a few femtofarads, and the pairs carry that charge away over
minutes. With steps of up to 2 s a run is good to a few millivolts. A run
of the same deck at slow_hot with ngspice's gear integration, outside the
repository, ended the bare case at -0.33 mV against -1.84 mV with the
default.

7 Supply current from the mirror ratios
=======================================

idd_hand_ua is the sum of IREF and every branch that a mirror sets from it,
each the reference's current times the ratio of parallel over series unit
counts of the two devices in the device tables of
``blocks/amplifier/schematic.py``. The branches are listed below. MS3 and
MB10 carry parts of branch sr. idd_vs_hand is idd_ua over idd_hand_ua and
read 0.995 to 1.003, so a factor of 2 in either stands out.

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
   * - vbw
     - MWS, 2 by 4
     - MNR
     - 2/5
     - 100
   * - tp
     - MTP, 2 by 4
     - MWB, 1 by 4
     - 2
     - 200
   * - tn
     - MTN, 2 by 4
     - MWB
     - 2
     - 200
   * - total
     -
     -
     -
     - 4464.9

8 Fault amplifier_unbalanced_leak
=================================

``tests/faults/amplifier_unbalanced_leak.patch`` drops the RST switch MSP1
from the device table and from amplifier.sch. XP then loses the switch's
diffusion and MP one of its own, while XN and MN keep both. The bench's
figures on a patched copy after ``make netlists`` are listed below next to
the clean ones, in fA.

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
     - 0.00019
     - 0.00010
     - 0.05330
     - 0.02665
     - 0.00045
     - 0.0000003
   * - leak_xn_fa
     - 0.00019
     - 0.00019
     - 0.05330
     - 0.05330
     - 0.00045
     - 0.00045
   * - leak_mp_fa
     - 0.00036
     - 0.00027
     - 0.10662
     - 0.07997
     - 0.00091
     - 0.00046
   * - leak_mn_fa
     - 0.00037
     - 0.00036
     - 0.10662
     - 0.10662
     - 0.00091
     - 0.00091
   * - balance_ok
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1

The fault is caught at slow_hot alone. The diffusions now sit within a
millivolt of their well, so at tt and fast_cold the currents that the
fault removes lie under the proof's floor of 0.01 fA. That floor is the
agreement that the solver reaches, and it stays as written.

At fast_cold the aids read 0.00045 fA on XP and XN against a budget of
0.0000006 fA, and the fault copy, without MSP1, reads its budget. The
difference is a current of the off switch that the budget leaves out. The
hv PMOS card has GIDL switched on (swgidl = 1), which is its likely source,
and the project has not separated it. It lies under the floor, and across
12 TOhm it moves a node by 5 uV.

9 Runs
======

The bench's figures below come from ``signoff sim
benches/amplifier/methods.toml dc --corner`` tt, slow_hot and fast_cold at
commit 6eb8e58 after ``make netlists``. The fault's came from ``signoff sim
signoff/amplifier.toml dc`` on a clone of that commit with the patch
applied. The release figures of section 6 come from ``release.py
--corner`` at each of the five corners at the same commit, as ``make
amplifier-release`` now runs them. One dc run took about 9 s and a release
run 30 to 90 s, each on one ngspice thread.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - idd_ua
     - 4.4552
     - 4.4427
     - 4.4795
   * - idd_hand_ua
     - 4.4649
     - 4.4649
     - 4.4649
   * - idd_vs_hand
     - 0.99784
     - 0.99504
     - 1.0033
   * - out_offset_mv
     - -0.00082
     - -0.00082
     - -0.00098
   * - xp_offset_mv
     - -0.0000007
     - -0.00021
     - -0.0000018
   * - xn_offset_mv
     - -0.00082
     - -0.00103
     - -0.00098
   * - step_b_shift_uv
     - -571.8
     - 179.4
     - -508.4
   * - leak_xp_fa, budget_xp_fa
     - 0.00019, 0.00017
     - 0.05330, 0.05331
     - 0.00045, 0.0000006
   * - leak_mp_fa, budget_mp_fa
     - 0.00036, 0.00034
     - 0.10662, 0.10665
     - 0.00091, 0.0000012
   * - well_wp_fa
     - 2.444
     - 3644.9
     - 0.0064
   * - r_pair_tohm
     - 15.15
     - 5.700
     - 12.02
   * - cm_shift_mv
     - -0.0056
     - -0.61
     - -0.011
   * - pair_margin_mv
     - 61.55
     - 85.89
     - 43.47
   * - tail_margin_mv
     - 82.2
     - 102.0
     - 67.1
   * - balance_ok
     - 1
     - 1
     - 1
