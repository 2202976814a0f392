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
across each C_FB, and RST shorts each of their units at power-up. The block
holds no ideal element. Every device is a count of one library unit with the
unit's w, l and ng.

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
     - high during power-up, shorts each pseudo-resistor unit
   * - VDD, VSS
     - supply
     - 3.3 V and ground

The schematic is three xschem sheets, amplifier.sch with ota.sch and
pr_bias.sch below it. blocks/amplifier/schematic.py writes them and their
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
     - sources and well on the middle node MN or MP, gates on GPR
   * - RST switches
     - nmos_hv_unit
     - 1 across each pseudo-resistor unit
     - gates on RST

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
compares the feedback pair with one unit alone at the same V_SG. The ota
bench holds the OTA alone with its bias network at an output set by a DC
servo, with both inputs within microvolts of VREF, and reads its open-loop
gain at each output level.

The figures below come from ``signoff run signoff/amplifier.toml`` at
commit f268efb, which took 180 s on two cores. The saturation margin is the
least over 2.97 and 3.63 V at each corner.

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
     - 3.951
     - 3.940
     - 3.972
   * - Supply current over its hand sum
     - 0.9 to 1.1
     - 0.996
     - 0.994
     - 1.002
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
     - 19.0
     - -123.1
     - 39.0
   * - Tail margin after release (mV)
     - at least 0
     - 82.2
     - 102.1
     - 67.1
   * - Feedback pseudo-resistor pair (TOhm)
     - 5 to 20
     - 15.44
     - 7.67
     - 12.27
   * - Pseudo-resistor pair on XP (TOhm)
     - 5 to 20
     - 15.01
     - 6.73
     - 12.23
   * - Feedback pair over twice one unit
     - 0.8 to 1.25
     - 1.000
     - 1.030
     - 0.998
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

The pair's margin after release misses its row at slow_hot. The n-well of
each pseudo-resistor pair lies on its middle node, and its leakage to the
substrate, 3.6 pA at 85 C with the kit's nearest diode, takes both inputs
about 0.45 V below VREF once RST is released. The RST switches' junctions
alone would take them 0.24 V down (design review A7). The gate of the
input-side cascodes follows VREF and not the inputs, so the pair's
drain-source voltage loses what the inputs lose. The row stays open until
the high-pass element is redesigned. The balance fault,
which drops the RST switch from XP to MP, reads a balance proof of 0 at
every corner and is caught by the row dc_balance.

5 Crossings
===========

The benches were also run outside CI at ss, -20 C, 2.97 V and at ff, 85 C,
2.97 V, with ``signoff sim`` on a configuration that adds the two corners
to the three of the specification. The pseudo_r figures are from commit
a8aefcc and the ota figures from commit 0deb472, whose circuit and benches
are those of this section.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - ss, -20 C, 2.97 V
     - ff, 85 C, 2.97 V
   * - Feedback pseudo-resistor pair (TOhm)
     - 13.85
     - 2.69
   * - OTA open-loop gain (dB)
     - 120.6
     - 111.0
   * - Swing above and below VREF (V)
     - 0.721 and 0.744
     - 0.464 and 0.849
   * - Tail margins MT and MTC (mV)
     - 70.0 and 179.8
     - 98.1 and 248.2
   * - Least saturation margin (mV)
     - 39.7
     - 47.1

The tail keeps 70 mV of margin at ss, -20 C and 2.97 V, the check that the
swing fix asks. The pseudo-resistor pair falls to 2.69 TOhm at ff, 85 C,
below the 5 TOhm of the plan (design review A4). The full crossings, with
the ac, noise and cmrr benches, come in the next issue.
