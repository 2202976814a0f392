..
   ===========================================================================
    amplifier_dc.rst  --  amplifier schematic and its proven DC solution
   ===========================================================================

=====================
Amplifier DC method
=====================

1 Circuit
=========

The amplifier is a capacitive-feedback stage. INP drives C_IN into the
non-inverting OTA input XP, and INN drives the other C_IN into the inverting
input XN. C_FB closes the loop from OUT to XN and ties XP to VREF, so the
midband gain is C_IN / C_FB = 100. A series pair of pseudo-resistors lies
across each C_FB, and RST shorts each of their units at power-up. The n-well
of each pair is driven by a unity follower of the pair's middle node, so that
no reverse-biased junction sits on an OTA input or a middle node (section 6).
The block holds no ideal element. Every device is a count of one library
unit with the unit's w, l and ng.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - electrode inputs
   * - OUT
     - output
     - single-ended output around VREF
   * - VREF
     - input
     - reference of the DC level, sources the replica's current of about 0.2 pA
   * - IREF
     - input
     - 250 nA reference current, sunk by the block
   * - RST
     - input
     - high during power-up, shorts each pseudo-resistor unit through its
       PMOS switch
   * - VDD, VSS
     - supply
     - 3.3 V and ground

The schematic is four xschem sheets, amplifier.sch with ota.sch, pr_bias.sch
and pr_well.sch below it. blocks/amplifier/schematic.py writes them and their
symbols from its device tables, and the build refuses a sheet that differs
from the tables. The devices that set the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Element
     - Unit
     - Count
     - Notes
   * - Input pair M1, M2
     - pmos_hv_unit (8/5)
     - 24 per side
     - wells on VDD, 1.6 uA per side
   * - Tail MT and its cascode MTC
     - pmos_hv_unit
     - 8 and 8
     - 3.2 uA, 32 times the 0.1 uA reference column
   * - Input-side cascodes MC1, MC2
     - pmos_hv_unit
     - 4 per side
     - wells on their sources, gate VCP
   * - NMOS cascodes MNC1, MNC2
     - nmos_hv_unit (2/8)
     - 4 per side
     - gate VBNC
   * - Load MN1, MN2
     - nmos_hv_unit
     - 4 in series by 4 per side
     - gates on E1, the diode side's cascode drain
   * - C_IN
     - cmim_unit
     - 100 per side
     - top plates on XP and XN
   * - C_FB
     - cmim_unit
     - 1 per side
     - top plates on XN and XP
   * - Pseudo-resistors
     - pmos_hv_pr (0.3/10)
     - 2 in series per side
     - sources on the middle node MN or MP, well on WN or WP, gates on GPR
   * - RST switches
     - pmos_hv_pr
     - 1 across each pseudo-resistor unit
     - in the pair's well, gates on RSTB
   * - Reset inverter MIP, MIN
     - pmos_hv_unit and nmos_hv_unit
     - 1 and 1
     - RSTB from RST
   * - Well followers, tails MTP, MTN
     - pmos_hv_unit
     - 4 in series by 2 per side
     - 0.2 uA per side from a reference column MWS, MWB of 0.1 uA
   * - Well followers, pairs MFP1, MFP2, MFN1, MFN2
     - pmos_hv_unit
     - 2 per device
     - wells on the tail, MF1 gate on the middle node, MF2 diode on the well
   * - Well followers, mirrors MLP, MLN
     - nmos_hv_unit
     - 4 in series by 2 per device
     - diode on the MF1 side

The OTA is a PMOS-input telescopic cascode. XN drives the output-side pair
device, so it is the inverting input. The wells of the input pair sit on
VDD. Their body effect raises V_SG of the pair by about 0.3 V without more
current, which is the budget that the output swing above VREF draws on
(design review Q1). With the wells on the common source, the OTA's gain fell
below 80 dB at 0.26 V above VREF at slow_hot.

All bias branches come from IREF through a diode of five columns of four
nmos_hv_unit in series. Each branch carries 0.1 uA in stacked units, so that
it runs at the current density of the device that it biases. The tail gate
VBP comes from a copy of the tail and its cascode. The tail cascode's gate
VBPC is one pmos_hv_pr diode at 0.1 uA, whose V_SG exceeds that of the
cascode by the tail's drain-source voltage. The NMOS cascodes' gate VBNC is a
stack of two diode-connected nmos_hv_unit. The gate VCP of the input-side
cascodes comes from a replica input unit MB10 whose gate sits at VREF, less
the V_SG of two pmos_hv_pr units at 0.1 uA (design review Q2). The pair's
drain-source voltage is therefore a difference of two voltages that both
follow VREF.

The pseudo-resistor gates come from pr_bias. A replica of 12 pmos_hv_pr
units in parallel, diode-connected with its source on VREF, carries a
current divided down from IREF by three mirrors, 20 to 1 and twice 256 to
1, to about 0.19 pA. A
PTAT shift of two pmos_hv_unit at a density ratio of 6 moves GPR about
50 mV above the replica's gate. The pair's resistance then follows the
replica's current and the temperature instead of the threshold, whose spread
across the corners spans two decades of resistance (design review H4).

The wells of the pseudo-resistor pairs come from pr_well. Each pair's
n-well, WN or WP, is driven by a unity follower whose input gate sits on
the pair's middle node. A follower is a five-transistor OTA with a tail of
four pmos_hv_unit in series by two at 0.2 uA, an input pair of two
pmos_hv_unit per device with wells on the tail, and a mirror of four
nmos_hv_unit in series by two. The tails mirror a reference column of
0.1 uA on the IREF gate node. The RST switches are pmos_hv_pr units in the
pair's well, and RSTB comes from an inverter of one pmos_hv_unit and one
nmos_hv_unit.

2 Methods tried
===============

ngspice found no operating point of this circuit by its own means. Each
method below solves the same bench circuit: VREF at VDD / 2, IREF drawn from
VDD, RST low, INP and INN on VREF, 5 pF on OUT, and a DC-only resistor of
1 GOhm (``ac=1e30 noisy=0``) across each pseudo-resistor unit on the block's
inner nets. A method counts as solved only when ngspice neither stepped gmin
or the sources to failure nor fell back to a transient operating point. The
figures come from ``signoff sim benches/amplifier/methods.toml dc_methods
--corner NAME`` at commit 55f0d63, with two crossings added to the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Method
     - Deck
     - Result
   * - 1, the aids alone
     - whole netlist and the aids, one op
     - solved at tt and at ff, 85 C, 2.97 V; no solution at slow_hot, fast_cold and ss, -20 C, 2.97 V
   * - 2, start from reset
     - solution with RST high, then RST low and a second op
     - solved at ff, 85 C, 2.97 V only, since ngspice starts the second op afresh
   * - 3, without capacitors
     - netlist less its capacitors, one op
     - solved at four corners; no solution at fast_cold
   * - 4, two steps
     - method 3 reached by a temperature sweep from 27 C, then the whole netlist from its nodes as nodesets
     - solved at all five, OUT 0.177 to 0.219 mV above VREF

Two causes were found. The kit's cap_cmim holds a 55 mOhm resistor in series
with its plate, so C_IN puts 0.55 mOhm on each OTA input beside gigaohm
paths. With it, Newton's test does not settle, and even a converged solution
carries a numerical error of about 0.3 pA at the OTA inputs, which reads as
0.5 mV across a 1 GOhm aid. Without the capacitors, which carry no DC
current, the solution is exact to the femtoampere. At ff and -20 C the bias
network alone still defeats gmin and source stepping, while a sweep of the
temperature from 27 C reaches it from a solution that converged.

3 Method in use
===============

Every amplifier bench solves its circuit with benches/amplifier/operating.py
in two steps.

1. The netlist without its capacitors is solved by a DC sweep of the
   temperature from 27 C to the corner's, each point starting from the last.
2. The whole netlist is solved with every node of step 1 as a nodeset, and
   the bench's analyses follow.

A run in which ngspice stepped, fell back to a transient operating point or
printed an error fails, and the bench exits with an error. Step 2 must
converge without any stepping. The aids belong to the bench and never to the
block. They hold the DC state that RST leaves, with each middle node tied,
and are open and silent in AC and noise. Their price is that the drift after
RST is released is not simulated, so it is budgeted (section 4).

4 Figures on the schematic
==========================

The dc bench proves the solution from the current balance at XP, XN, MP and
MN against a budget from the junction areas in the kit's PSP card, counts
the common-mode shift after RST is released in the pair and tail margins,
and checks the supply current against the branch currents set by IREF and
the mirror ratios (Amplifier dc bench, sections 3 to 7). The pseudo_r bench
reads each pseudo-resistor pair at its operating point in the amplifier and
compares the feedback pair with one unit alone at the same V_SG, with its
off switch across it and both wells on the unit's source. The ota bench
holds the OTA alone with its bias network at an output set by a DC servo,
with both inputs within microvolts of VREF, and reads its open-loop gain at
each output level. The well bench holds the followers of section 6
(Amplifier well bench).

The figures below come from ``signoff run signoff/amplifier.toml`` at
commit 6eb8e58, before the well bench joined the configuration. It took
111 s under ``taskset -c 6,7``. The saturation margin is the least over
2.97 and 3.63 V at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 14 14

   * - Figure
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - Supply current (uA)
     - at most 5
     - 4.455
     - 4.443
     - 4.480
   * - Supply current over its hand sum
     - 0.9 to 1.1
     - 0.998
     - 0.995
     - 1.003
   * - OUT less VREF (mV)
     - -5 to 5
     - -0.0008
     - -0.0008
     - -0.0010
   * - Balance proof
     - 1
     - 1
     - 1
     - 1
   * - Pair margin after release (mV)
     - at least 0
     - 61.6
     - 85.9
     - 43.5
   * - Tail margin after release (mV)
     - at least 0
     - 82.2
     - 102.0
     - 67.1
   * - Feedback pseudo-resistor pair (TOhm)
     - 5 to 20
     - 15.22
     - 5.71
     - 12.09
   * - Pseudo-resistor pair on XP (TOhm)
     - 5 to 20
     - 15.21
     - 5.70
     - 12.08
   * - Larger over smaller pair
     - 1 to 1.25
     - 1.001
     - 1.001
     - 1.001
   * - Feedback pair over twice one unit with its switch
     - 0.8 to 1.25
     - 0.995
     - 0.996
     - 0.996
   * - OTA open-loop gain (dB)
     - at least 80
     - 120.0
     - 116.9
     - 120.7
   * - Swing above VREF (V)
     - at least 0.3
     - 0.651
     - 0.537
     - 0.728
   * - Swing below VREF (V)
     - at least 0.3
     - 0.975
     - 0.792
     - 1.159
   * - Least saturation margin (mV)
     - at least 0
     - 46.2
     - 59.2
     - 36.7

The balance fault, which drops the RST switch from XP to MP, reads a
balance proof of 0 at slow_hot and is caught by the row dc_balance. At tt
and fast_cold the diffusions that it removes carry less than the proof's
floor of 0.01 fA, so the fault is seen at the hot corner alone (Amplifier
dc bench, section 8).

5 Crossings
===========

The benches were also run outside CI at ss, -20 C, 2.97 V and at ff, 85 C,
2.97 V, with ``signoff sim benches/amplifier/methods.toml BENCH --corner
slow_cold`` and ``fast_hot``. The dc and pseudo_r figures are from commit
6eb8e58 and the ota figures from commit 0deb472, whose OTA and bench are
those of this section.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ss, -20 C, 2.97 V
     - ff, 85 C, 2.97 V
   * - Supply current (uA)
     - 4.447
     - 4.447
   * - Balance proof
     - 1
     - 1
   * - Pair and tail margins after release (mV)
     - 50.8 and 70.0
     - 77.7 and 98.1
   * - Feedback pseudo-resistor pair (TOhm)
     - 13.77
     - 2.35
   * - Larger over smaller pair
     - 1.001
     - 1.001
   * - Feedback pair over twice one unit with its switch
     - 0.999
     - 0.995
   * - OTA open-loop gain (dB)
     - 120.6
     - 111.0
   * - Swing above and below VREF (V)
     - 0.721 and 0.744
     - 0.464 and 0.849
   * - Least saturation margin (mV)
     - 39.7
     - 47.1

At ff, 85 C the pseudo-resistor pair reads 2.35 TOhm, below the 5 TOhm of
the rows, which is a listed miss of this crossing (section 6.5). The full
crossings, with the ac, noise and cmrr benches, come with those benches.

6 High-pass element
===================

6.1 Leakage and the wells
-------------------------

Every current that a junction draws from XP, XN, MP or MN flows through
terohms, so femtoamperes move the inputs by millivolts. Two effects set the
element. A reverse-biased junction on one of those nodes leaks. The n-well
of a pair tile on its middle node leaks 3.6 pA at 85 C with the kit's
nearest diode, and with NMOS switches on those nodes the inputs fell 0.45 V
at slow_hot after RST was released (design review A7). A p+ diffusion of a
pmos_hv_pr unit also conducts about 7.9e-14 S at zero bias at 85 C, mostly
through the model's gate-edge junction, although it carries no DC current
at microvolts. A diffusion whose well sits on another node is therefore a
shunt of about 12.6 TOhm, as large as the pair itself.

Both effects are met when every diffusion on those nodes lies in a well
that follows its own middle node, in DC and in AC. Each pair's well is
driven by a unity follower of the middle node, and its RST switches are
pmos_hv_pr units in the same well. The diffusions on a middle node then sit
at the follower's offset, about 0.3 mV, and those on XP or XN at the drop
across their half of the pair. The well's own leakage flows from the
follower. Each outer diffusion still conducts across its half, so a pair
reads lower than twice a unit alone, and the pseudo_r bench compares the
pair with a unit that has its off switch across it.

6.2 Variants tried
------------------

The variants below were tried for the high-pass element, each with its RST
switches as pmos_hv_pr units in the pairs' wells, driven from an inverter.
Variants a to c are the probes of the first-release plan (geode-tiles
architecture, section 4.4) on the schematic at 08464fe, outside the
repository, and the project has not run them again. Variant d is the
schematic of this document. The figures are at slow_hot unless a corner is
named.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Variant
     - Figures
     - Outcome
   * - a, feedback well on OUT, XP well on VREF
     - inputs -0.03 mV after release, both pairs 3.37 TOhm, pair over twice
       one unit 0.453, pair margin 86.3 mV. Pairs 1.69 TOhm at ff, 85 C,
       2.97 V.
     - fails the pairs' 5 TOhm and the hand window
   * - b, both wells on VREF
     - inputs -0.03 mV, pairs 19.19 and 3.37 TOhm, ratio 2.579, margin
       86.3 mV
     - fails the side agreement and 5 TOhm on XP
   * - c, each well on an ideal unity buffer of its middle node
     - inputs -0.54 mV, pairs 5.73 and 5.73 TOhm, ratio 0.771, margin
       85.9 mV. The transient at tt stopped with a time step too small.
     - holds an ideal element, so it shows the direction only
   * - d, each well on a unity follower of hv units (section 1)
     - at the five corners of sections 4 and 5, at 6eb8e58: inputs within
       2.8 mV of VREF after release, pairs 5.70 to 15.22 TOhm and 2.35
       TOhm at ff, 85 C, sides within 0.12 %, pair over twice one unit with
       its switch 0.995 to 0.999, pair margin 43.5 to 85.9 mV
     - meets every row at the three corners. Misses 5 TOhm at ff, 85 C
       (section 6.5).

6.3 Followers
-------------

Each follower takes 0.2 uA, and pr_well draws 0.50 uA with its reference
column, which the supply current and its hand sum include. In a probe of
one follower outside the repository, with its tail mirrored from an ideal
0.1 uA, the input pair ran at 0.63 V of V_SG at tt with its wells on the
tail, and the tail's stack kept 0.74 V at ss, -20 C and 2.97 V. The well
bench reads an offset
of -0.26 to -0.39 mV at the five corners, a worst sample of 2.49 mV in 30
mismatch samples at tt against the row's 10 mV, and a phase margin of 71 to
72 degrees into the well's load against the row's 60 degrees (Amplifier
well bench, sections 6 and 7). At the swing limit the followers sink and
source at most 0.1 nA, and in an overload 7 nA, against their 0.2 uA
(Amplifier transients, sections 3 and 4).

6.4 Release, swing and start-up
-------------------------------

The release transient of ``make amplifier-release`` leaves the inputs
within 2.8 mV of VREF at every corner and crossing, with the n-well diodes
in the deck, against the 30 mV that the pair's margin allows (Amplifier dc
bench, section 6). A run is good to a few millivolts, since 1 mV across a
pair draws under 0.1 fA, below the solver's current tolerance. Driven to
the OTA's swing limit at 1 Hz and 100 Hz, the inputs' DC level moves by
0.6 mV at most. After an overload towards either rail the inputs return
within 1 mV, in up to 89 s. Started from zero at ss, -20 C and 2.97 V, the
inputs settle within 0.022 mV over the last 500 s and end 0.32 mV from the
release run (Amplifier transients, sections 3 to 5).

A burst at the swing limit pulls OUT's DC level down by 0.28 to 0.91 V.
With its well on the middle node, each unit conducts as a diode from its
outer node into the middle node, so the middle node charges up to OUT's
upper peaks quickly and discharges at the unit's saturation current alone.
The unit between the middle node and XN then carries that current into XN,
and the loop lets OUT's DC level fall until its upper peaks sit about 0.1 to
0.3 V above VREF. A signal near the swing limit therefore clips at the
lower end. This is a serious open finding of the element (design review,
section 11).

6.5 Listed misses
-----------------

At ff, 85 C and 2.97 V the pairs read 2.35 TOhm, below the 5 TOhm of the
rows. At 85 C the two diffusions on each outer node conduct about 2e-13 S
across their half, so a half cannot exceed about 5 TOhm even with its
channel off. The spread from tt to this crossing is 6.5 to 1 against the
rows' 4 to 1, so no centre of the replica brings both inside. The crossing
is not a corner of CI, and the rows stay as written.

The large-signal walk of OUT's DC level in section 6.4 is the second listed
miss.

6.6 Noise of the element
------------------------

A follower's output noise from 1 Hz to 1 kHz is 9.2 uVrms at tt and
10.8 uVrms at slow_hot. It reaches the inputs through the diffusions'
conductance, with a transfer of 5.3e-3 at 1 Hz at slow_hot and 4.5e-5 at
tt, and both followers add 0.022 uVrms at slow_hot to the input noise and
0.0005 uVrms at tt, against the 5 uVrms of the row (``make
amplifier-well-noise``, Amplifier well bench, section 8).
