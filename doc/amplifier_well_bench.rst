..
   ===========================================================================
    amplifier_well_bench.rst  --  well bench of the amplifier's followers
   ===========================================================================

=====================
Amplifier well bench
=====================

1 Purpose
=========

Each pseudo-resistor pair of the amplifier sits in an n-well of its own,
driven by a unity follower of its middle node in the sheet pr_well. The
well bench prints the offset of each follower, its loop gain into the
well's load and the supply current of pr_well. Two rows hold the offset to
10 mV in 30 mismatch samples and the phase margin to 60 degrees at every
corner. The bench is the command ``python3 benches/amplifier/well.py`` of
the bench well, cell amplifier. The script ``well_noise.py`` beside it
carries the followers' noise to the amplifier's inputs outside CI
(section 8).

2 Bench
=======

2.1 Circuit
-----------

The bench instantiates three subcircuits of the netlist and no amplifier.
Its elements are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Element
     - Content
   * - Vdd, Vref, Iref
     - VDD, VREF at VDD/2 and 250 nA drawn from VDD into IREF, as in the dc
       bench
   * - xota
     - ``ota`` with XP, XN and VREF on VREF. Its output is left open. It is
       there for its reference diode MNR, whose gate is the IREF pin of
       pr_well.
   * - xbias
     - ``pr_bias``, which sets GPR for the pseudo-resistor units of the
       load
   * - xwell
     - ``pr_well`` with MP and MN on VREF and its VDD pin on a source of
       its own, Vwell, whose current is the supply current of pr_well
   * - load
     - on each well the n-well diode of the pair tile (section 2.2) and one
       instance of every amplifier unit whose bulk is that well

2.2 Load of each well
---------------------

The load repeats what the amplifier puts on WP and WN. The diode is the
kit's ddnwpsub with the area and perimeter of tile_pmos_hv_pr_pair, as in
the dc and release benches. The units are read from ``.subckt amplifier``
with their sizes, so a unit added to a well enters the load. Their drains
and sources lie on the middle node, VREF here, and their gates where RST
low puts them, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Units
     - Gate
     - Role in the amplifier
   * - MRP1, MRP2, MRN1, MRN2
     - GPR from xbias
     - pseudo-resistor units
   * - MSP1, MSP2, MSN1, MSN2
     - VDD
     - RST switches, off with RST low

2.3 Runs
--------

The runs of one corner or sample are listed below, in their order. Each
starts from the nodesets of step A and fails on any gmin or source
stepping (Amplifier DC method, section 3).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Content
   * - well_a
     - step A, ``operating.solve`` of the circuit without capacitors
   * - well_op
     - step B, an op with reltol 1e-6 and vntol 1e-9. It prints the
       offsets, the supply current and the operating point that the hand
       figures read. A reltol of 1e-7 fell into gmin stepping at tt.
   * - well_loop
     - the loop copy of section 3 with its injection sources, an op, then
       four AC runs from 10 Hz to 1 GHz at 20 points a decade
   * - well_break
     - the loop copy with the break of section 3.2, an op, then two AC runs
       over the same sweep

Both loop decks must put each well within 1 uV of its voltage in well_op,
or the run fails. This also shows that a mismatch sample draws the same
devices in the copy as in pr_well.

3 Loop gain
===========

3.1 Double injection
--------------------

The bench's copy of pr_well, ``pr_well_loop``, puts the gate of MFP2 and
MFN2 on the new pins GP and GN. A 0 V source from GP to WP closes the loop
in DC. The loop gain T comes from two AC runs at that point. A voltage
injected by that source gives T_v = -v(WP) / v(GP). A current injected
into GP gives T_i = i / (1 - i), with i the current through the source.
Then T = (T_v T_i - 1) / (T_v + T_i + 2). The N side is run the same way,
one injection at a time.

The unity frequency is the first fall of abs(T) through 1, interpolated
in log magnitude over log frequency, and the phase margin is 180 degrees
plus the phase there. The bench fails when abs(T) is not above 1 at 10 Hz,
when the phase there lies more than 90 degrees from 0, which is positive
feedback, and when abs(T) stays above 1 to 1 GHz.

3.2 Break at the gate
---------------------

The break opens the loop at the same gate, with 1e15 H from WP to GP and
1e3 F from GP to an AC source, as the ota bench does for its servo. It
drops MF2's gate from the well's load, and MF2 gives about half of the
capacitance at the well (section 5.2). Its unity frequency is 2.1 to 2.3
times that of the double injection at the five conditions of section 6,
while the two phase margins lie within 1.8 degrees. The bench prints the break's figures beside the
others, and the row reads the double injection.

4 Figures
=========

The bench prints the figures below at each run. The N side prints the same
loop figures as the P side. The hand figures are those of the P side.

.. list-table::
   :header-rows: 1
   :widths: 26 62 12

   * - Figure
     - Meaning
     - Unit
   * - wp_offset_mv, wn_offset_mv
     - well less middle node
     - mV
   * - offset_worst_mv
     - the offset of larger magnitude, the P side on a tie
     - mV
   * - idd_well_ua
     - current into the VDD pin of pr_well
     - uA
   * - loop_p_db
     - abs(T) at 10 Hz
     - dB
   * - fu_p_khz, pm_p_deg
     - unity frequency and phase margin by double injection
     - kHz, deg
   * - gbw_p_khz
     - abs(T) f at the point whose phase lies nearest -90 degrees
     - kHz
   * - pm_min_deg
     - the lesser phase margin of the two sides
     - deg
   * - fu_break_p_khz, pm_break_p_deg
     - unity frequency and phase margin through the break
     - kHz, deg
   * - offset_hand_mv, offset_vs_hand
     - hand offset of section 5.1 and the P side's offset over it
     - mV, ratio
   * - load_ff, gbw_hand_khz, gbw_vs_hand
     - capacitance at WP and gain-bandwidth of section 5.2, and gbw_p_khz
       over it
     - fF, kHz, ratio
   * - sigma_hand_mv
     - hand spread of the offset, section 5.3
     - mV

5 Hand figures
==============

5.1 Offset
----------

MF1 and ML1 see the diode voltage V_D of ML1 at their drains, while MF2
and ML2 see the well. The output conductances of the pair and of the
mirror carry that difference, and the pair's gm must balance it, so the
offset is -(g_L + g_F) (V_W - V_D) / gm. g_L is the mean output
conductance of the ML1 and ML2 stacks, each unit taken with its gm, gmb
and gds from the PSP operating point. g_F is the mean gds of MF1 and MF2,
and gm is 2 gm1 gm2 / (gm1 + gm2). At tt the hand figure is -0.396 mV.
The simulated offset is 0.88 to 0.94 times the hand figure at the five
conditions of section 6.

5.2 Gain-bandwidth
------------------

The hand figure is gm / (2 pi C), with C the capacitance at WP from the
operating point. MF2's gate and drain are both the well, so its share runs
to the tail node TP, which the tail current holds halfway between the two
gates below its own pole. That share is therefore taken at half. The shares
at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Share
     - From
     - fF
   * - MF2
     - half of cgg - cgd - cdg + cdd + cgsol + cjd
     - 74.17
   * - ML2
     - cdd + cgdol + cjd of its drain-end unit
     - 2.46
   * - units
     - cbb + cjs + cjd of the four units in WP
     - 40.66
   * - diode
     - cd of the four diodes inside ddnwpsub
     - 21.87

With gm of 2.0706 uS this gives 2368 kHz against gbw_p_khz of 2142 kHz at
tt, a ratio of 0.905. The ratio lies within 0.89 to 0.92 at the five
conditions. The unity frequency is about half the gain-bandwidth, because
the pole of the mirror node, with the gates of eight NMOS units on it,
lies below it. Above that pole only MF2's own half of the signal current
reaches the well.

5.3 Spread from mismatch
------------------------

The kit's sg13g2_moshv_mismatch.lib gives the hv PMOS a threshold sigma of
4.5 mV um and the hv NMOS 7 mV um, divided by sqrt(m W L) of each
instance. The hand spread adds those of MF1 and MF2 and those of the eight
ML units referred to the input through gm. Each ML unit's share is its
dI/dV of gate in its stack, solved from the units' gm, gmb and gds. The
figure is 0.880 mV at tt. The current factor, width and length terms of
the file are left out. A rough estimate puts them at under 0.1 mV
together, added in quadrature.

6 Results
=========

The figures below come from ``signoff sim signoff/amplifier.toml well
--corner`` tt, slow_hot and fast_cold, and from ``signoff sim
benches/amplifier/methods.toml well --samples 0 --corner`` slow_cold and
fast_hot, at commit 5e9aef9 after ``make netlists``. The bench code was
the same at commit 2ef8d16. One run took 6 to 8 s on one ngspice thread.
The two sides read alike to the digits shown in every corner, since
without mismatch they are one circuit.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - slow_cold
     - fast_hot
   * - offset_worst_mv
     - -0.3552
     - -0.3386
     - -0.3841
     - -0.2546
     - -0.3927
   * - idd_well_ua
     - 0.5043
     - 0.5028
     - 0.5073
     - 0.5032
     - 0.5034
   * - loop_p_db
     - 67.88
     - 66.49
     - 68.81
     - 68.86
     - 65.74
   * - fu_p_khz
     - 1080
     - 930
     - 1232
     - 1235
     - 926
   * - pm_min_deg
     - 71.77
     - 71.44
     - 72.26
     - 72.35
     - 71.41
   * - gbw_p_khz
     - 2142
     - 1814
     - 2485
     - 2481
     - 1813
   * - fu_break_p_khz
     - 2322
     - 1943
     - 2763
     - 2774
     - 1946
   * - pm_break_p_deg
     - 73.00
     - 73.05
     - 72.79
     - 72.68
     - 73.16
   * - offset_hand_mv
     - -0.3959
     - -0.3689
     - -0.4384
     - -0.2702
     - -0.4468
   * - gbw_hand_khz
     - 2368
     - 1987
     - 2774
     - 2781
     - 1980
   * - sigma_hand_mv
     - 0.880
     - 0.895
     - 0.862
     - 0.859
     - 0.899

7 Mismatch samples
==================

The row well_offset runs the bench at tt with the seeds 1 to 30 and the
kit's mismatch sections. The 30 samples below come from ``signoff sim
signoff/amplifier.toml well --corner tt`` at commit 5e9aef9, and the same
seeds gave the same values in ``signoff run`` before. Each sample's header
names the section mos_tt_mismatch and its own seed. Every one of the 30
values of each side differs from the others, and the two sides correlate
by 0.13.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - P side
     - N side
     - both
   * - mean offset, mV
     - -0.221
     - -0.414
     - -0.318
   * - standard deviation, mV
     - 1.025
     - 0.965
     - 0.992
   * - least and greatest, mV
     - -1.723, 2.493
     - -1.899, 1.953
     - -1.899, 2.493

The spread of both sides together is 1.13 times the hand spread of
section 5.3, within the factor 1.5 that the plan allows. The greatest
offset, 2.49 mV in sample 26, holds the row with 7.5 mV to spare. The same
command at slow_hot and fast_cold gave a spread of 1.011 and 0.971 mV and
a greatest magnitude of 2.54 and 2.43 mV, although the row runs its
samples at tt alone.

8 Noise at the inputs
=====================

8.1 Method
----------

``make amplifier-well-noise`` runs ``well_noise.py`` at tt and slow_hot.
Each follower's output noise from 1 Hz to 1 kHz comes from ngspice's
noise analysis of the bench's circuit of section 2.1, with VREF as its
input source. The transfer comes from a copy of the amplifier's netlist
with a 0 V source between each follower's output and its well, in the dc
bench's circuit with the aid from MP to VREF, solved by
``operating.solve`` and ``operating.analyse``. It is v(OUT) over 100 for 1
V of AC on that source. The script sums abs(H) squared times the noise
density by trapezoids on the common sweep of 20 points a decade, and it
fails when its own sum of the follower's noise lies more than 2 % from
ngspice's onoise_total. The two followers are added in power as
independent, although they share the bias line VBW.

8.2 Figures
-----------

The figures at commit 5e9aef9 are listed below. The two sides agree
within 1 % in each.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - slow_hot
   * - follower output noise, 1 Hz to 1 kHz, uVrms
     - 9.19
     - 10.82
   * - transfer at 1 Hz, P side
     - 4.54e-5
     - 5.34e-3
   * - transfer at 1 Hz, N side
     - 4.51e-5
     - 5.33e-3
   * - input-referred, each side, uVrms
     - 0.00032
     - 0.0158
   * - input-referred, both followers, uVrms
     - 0.00045
     - 0.0223

8.3 Hand check
--------------

At 85 C each p+ diffusion of a 0.3/10 unit conducts 7.91e-14 S to its well
at zero bias. The JUNCAP terms of junctions.py give that figure for the ss
card, and one unit alone in AC at 1 Hz read the same for a pseudo-resistor
unit and for an off switch. Each input carries two such diffusions and its
middle node four, and the well follows the middle node. With the unit
conductance G taken as twice the inverse of the pair's 5.71 TOhm from the
pseudo_r bench at slow_hot and C_FB of 120.2 fF, its typical value at
27 C, the node equations at MN
and at the virtual ground give a transfer of 4.86e-3 at 1 Hz. The
simulation reads 5.34e-3, 1.10 times as much. The two diffusions of the
input alone give 2 g / (2 pi C_FB 100) = 2.09e-3, the figure that the
design review expected, so that figure leaves out the middle node.

At slow_hot the follower's noise power falls nearly as 1/f, by 458 over
the three decades, from 4.24 uV per root Hz at 1 Hz. The transfer falls as
1/f above 1 Hz. Then the input-referred power
is H(1 Hz) squared times S(1 Hz) times 1 Hz over 2, which gives 0.0160
uVrms for one side against 0.0158 simulated. At tt the transfer is nearly
flat, being capacitive, and the contribution is negligible.

9 Limits
========

The bench leaves the following untested.

* The start of the followers from RST at -20 C and 2.97 V, which the plan
  asks for, needs a transient and is not run.
* Design review X3 finds forward currents of 3.7 to 18 nA from the
  OUT-side diffusions into the well at full swing. The follower's tail of
  0.2 uA bounds what it can sink, and no bench drives the well with those
  currents.
* The phase margin is checked against the break alone, whose load differs.
  No closed-loop transient confirms it.
* The hand figures cover the P side only. The N side reads the same
  without mismatch.
