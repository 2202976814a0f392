..
   ===========================================================================
    amplifier_transients.rst  --  swing, overload and start-up transients
   ===========================================================================

======================
Amplifier transients
======================

1 Purpose
=========

This report holds three transient studies of the amplifier's schematic
after RST is released, outside CI. The first drives OUT to the OTA's
measured swing limit and reads the inputs' DC level, OUT's DC level and the
current of each well follower. The second overloads OUT towards each rail
and follows the inputs back. The third starts the amplifier from zero at
-20 C and 2.97 V. A fourth run compares ngspice's integration rules on the
release transient, and it sets the rule of the other three (section 6). No
circuit was changed for this report. The studies are the command
``python3 benches/amplifier/swing.py STUDY FOLDER --corner CORNER``, with
STUDY one of swing, overload, startup and rules.

2 Bench
=======

2.1 Circuit of every run
------------------------

Every run reuses the release transient of ``benches/amplifier/release.py``
(Amplifier dc bench, section 6). Its sources, release.RELEASE, set VREF to
VDD/2, draw IREF = 250 nA from VDD and load OUT with 5 pF. The n-well diode
of each pair tile, release.WELLS, lies from WP and from WN to the
substrate with gmin at 1e-21 S, and each cap_cmim unit is written as the
kit's cmim_core capacitor (release.ideal_capacitors). The swing bench then
writes a copy of the netlist, ``bench.spice`` in the run folder, with a 0 V
source from each follower's output pin to its well, Vfol_wp and Vfol_wn in
the amplifier's subcircuit. A follower's current is the branch current of
its source, positive when the follower sources current into its well and
negative when it sinks current from it. The copy is a bench file and never
the product.

All but the start-up run begin at release's RST-high solution, found by
``operating.solve``, and RST falls at 1 ms in release.FALLING's 100 pieces.
The burst or step of each run begins 1000 s later. In the release runs at
6eb8e58 with the wells, the inputs at 1000 s lay 0.39 mV from their value
at 3000 s at slow_hot and 0.09 mV at fast_cold, and in the rules runs under
gear 0.40 and 0.21 mV (section 6). At that drift the inputs move by under
3 uV over the 10 s of the longest burst.

2.2 Runs
--------

The runs of each study are listed below. A study's runs at one corner go
side by side, ``--jobs`` at a time.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - Study
     - Corners
     - Runs
     - Integration rule
   * - swing
     - slow_hot, fast_cold
     - OUT's amplitude at swing_up and at swing_down, each at 1 and 100 Hz,
       ten periods
     - gear
   * - overload
     - slow_hot, fast_cold
     - a 10 ms step towards VDD and one towards VSS, each followed for
       2000 s
     - gear
   * - startup
     - slow_cold
     - ramp from zero, RST falls at 10 s, 3000 s after it, and the release
       run from the held solution
     - gear of order 1
   * - rules
     - slow_hot, fast_cold, slow_cold
     - the release run, 3000 s, under each rule
     - trapezoidal, gear, gear of order 1

3 Forward bias at the swing limit
=================================

3.1 Drive
---------

INP carries VDD/2 + a sin(2 pi f t) and INN VDD/2 - a sin(2 pi f t), with
a = A / (2 G), G = C_IN / C_FB = 100 from the device table and A the OUT
amplitude asked. Each period is 100 straight pieces, each corner a
breakpoint, since the run's longest step is release's 2 s. A is the OTA's
swing limit, read by the ota bench as the output range over which the
open-loop gain stays at 80 dB or more (swing_up and swing_down). The swing
limits are listed below, from ``signoff run signoff/amplifier.toml`` at
6eb8e58, which the same command at 5b2030b repeats to the fourth digit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Limit (V)
     - slow_hot
     - fast_cold
   * - swing_up
     - 0.537
     - 0.728
   * - swing_down
     - 0.792
     - 1.159

A sine is symmetric, so the run at swing_down asks OUT for 0.792 V above
VREF at slow_hot and 1.159 V at fast_cold, 0.255 and 0.431 V past
swing_up. That run overdrives the top.

3.2 Readings
------------

The readings are listed below. The last period is the tenth, and the level
before is the time-weighted mean over the 10 s before the burst.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Reading
   * - amplitude
     - half OUT's peak-to-peak over the last period
   * - OUT high, OUT low
     - OUT's greatest and least over the last period, less VREF
   * - inputs' DC shift
     - the mean of XP and XN over the last period less its level before;
       the criterion is under 1 mV
   * - OUT's DC shift
     - OUT's mean over the last period less its level before
   * - sink, source
     - a follower's greatest current from its well and into it over the
       burst; a follower that never sinks reads a negative sink
   * - forward voltage
     - the greatest OUT less WN over the burst, and of XN less WN
   * - hand current
     - ``junctions.Card.current`` of the two p+ diffusions on that net in
       WN, MRN2's drain and MSN2's source on OUT, MRN1's and MSN1's drains
       on XN, each of the geometry of ``junctions.Device.geometry``, at the
       forward voltage

3.3 Figures
-----------

The figures at slow_hot are listed below, from ``make amplifier-swing`` at
commit 5b2030b.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - swing_up, 1 Hz
     - swing_up, 100 Hz
     - swing_down, 1 Hz
     - swing_down, 100 Hz
   * - Amplitude asked (V)
     - 0.537
     - 0.537
     - 0.792
     - 0.792
   * - Amplitude reached (V)
     - 0.533
     - 0.538
     - 0.650
     - 0.698
   * - OUT high, OUT low (V)
     - +0.135, -0.931
     - +0.259, -0.818
     - +0.152, -1.148
     - +0.269, -1.128
   * - OUT's DC shift (mV)
     - -399.1
     - -279.0
     - -576.9
     - -488.9
   * - Inputs' DC shift (mV)
     - -0.039
     - -0.047
     - +0.227
     - +0.111
   * - XP's and XN's shifts (mV)
     - -0.043, -0.035
     - -0.048, -0.046
     - -0.030, +0.484
     - -0.040, +0.262
   * - Forward voltage, OUT less WN (mV)
     - 29.7
     - 136.0
     - 33.9
     - 148.5
   * - Hand current of the OUT pair there (pA)
     - 0.0058
     - 0.090
     - 0.0068
     - 0.119
   * - WN's follower there (pA)
     - +3.84
     - +24.4
     - +3.96
     - +30.9
   * - WN's follower, sink and source (pA)
     - -3.56, 3.86
     - 5.80, 39.3
     - -3.53, 3.99
     - 8.03, 60.3
   * - WP's follower, sink and source (pA)
     - -3.64, 3.65
     - -3.60, 3.69
     - -3.64, 3.65
     - -3.54, 3.75
   * - Forward voltage, XN less WN (mV)
     - 29.2
     - 0.5
     - 30.8
     - 0.5
   * - Hand current of the XN pair there (pA)
     - 0.0057
     - 0.0001
     - 0.0060
     - 0.0001
   * - Greater sink over the 0.2 uA tail
     - -1.8e-5
     - 2.9e-5
     - -1.8e-5
     - 4.0e-5

The figures at fast_cold are listed below, from the same command and
commit.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - swing_up, 1 Hz
     - swing_up, 100 Hz
     - swing_down, 1 Hz
     - swing_down, 100 Hz
   * - Amplitude asked (V)
     - 0.728
     - 0.728
     - 1.159
     - 1.159
   * - Amplitude reached (V)
     - 0.724
     - 0.727
     - 0.855
     - 0.890
   * - OUT high, OUT low (V)
     - +0.093, -1.355
     - +0.175, -1.279
     - +0.106, -1.603
     - +0.182, -1.597
   * - OUT's DC shift (mV)
     - -632.9
     - -553.1
     - -905.2
     - -853.9
   * - Inputs' DC shift (mV)
     - -0.059
     - +0.013
     - +0.578
     - +0.559
   * - XP's and XN's shifts (mV)
     - -0.064, -0.053
     - +0.011, +0.015
     - -0.024, +1.180
     - +0.052, +1.065
   * - Forward voltage, OUT less WN (mV)
     - 28.4
     - 113.9
     - 32.8
     - 123.1
   * - Hand current of the OUT pair there (aA)
     - 0.057
     - 0.69
     - 0.068
     - 0.86
   * - WN's follower there (pA)
     - +0.29
     - +31.4
     - +0.33
     - +34.2
   * - WN's follower, sink and source (pA)
     - 0.087, 0.345
     - 9.14, 63.2
     - 0.114, 0.595
     - 11.7, 105.1
   * - WP's follower, sink and source (pA)
     - 0.002, 0.002
     - 0.097, 0.131
     - 0.002, 0.002
     - 0.240, 0.305
   * - Greater sink over the 0.2 uA tail
     - 4.4e-7
     - 4.6e-5
     - 5.7e-7
     - 5.8e-5

3.4 Results
-----------

The inputs' DC shift stays under 1 mV in every run, at most +0.58 mV at
fast_cold with swing_down. XN alone moves by +1.18 and +1.07 mV in those
runs. OUT then dips to 0.21 V above VSS, where the OTA's gain falls, and XN
leaves XP as the loop loses its gain. The mean of the two inputs is the
criterion and passes.

Each follower's peak sink is at most 6e-5 of its 0.2 uA tail, and its
peak source 5e-4, so neither follower nears its limit. The OUT-side
diffusions forward-bias by 28 to 34 mV at 1 Hz and by 114 to 149 mV at
100 Hz only, because MN, and WN with it, follows OUT upwards: OUT is then
MRN2's source, and MRN2 conducts strongly. The hand current of the two
diffusions there is 0.006 to 0.12 pA at slow_hot, 1/660 to 1/260 of what
the follower carries at that point, and under 1 aA at fast_cold. The
follower's current is that of the well's own diode, 3.64 pA at slow_hot,
and the charge of the well's capacitance as WN follows MN, up to 105 pA at
100 Hz. At 1 Hz at slow_hot the WN follower sources at least 3.5 pA at
every point and never sinks. WN tracked MN within 0.40 to 0.48 mV, the
follower's own offset at rest included.

OUT's DC level falls by 279 to 905 mV within the ten periods, and at 100 Hz
it still moves at the tenth. The pair conducts much more when OUT lies
above XN, where MRN2's and then MRN1's sources rise with OUT against a
fixed GPR, than when OUT lies below XN, where MRN1's source is XN and
holds its V_SG. C_FB's charge is rectified until OUT's peaks sit only 0.09
to 0.27 V above VREF. At swing_up the amplitude reached is 0.99 to 1.00 of
that asked, but OUT's lower peak passes swing_down, down to -0.931 V at
slow_hot and -1.355 V at fast_cold. At swing_down OUT's lower peak runs
into the OTA's output range, -1.15 V at slow_hot and -1.60 V at fast_cold
against -1.27 and -1.68 V in the overload of section 4, and the amplitude
reached falls to 0.74 to 0.88 of that asked. The OTA's swing limit, taken
around VREF, does not bound OUT in a burst, since OUT's centre moves.

4 Overload
==========

4.1 Drive
---------

A differential step asks OUT for twice its distance to the rail, INP at
VDD/2 + s and INN at VDD/2 - s with s = 2 (VDD/2) / (2 G), 14.85 mV at
2.97 V. Each edge takes 0.1 ms in 100 straight pieces, and the step holds
for 10 ms. The inputs' level is their mean over the 10 s before the step,
and an input has returned at the first point after the step's fall from
which it stays within 1 mV of that level to the end of the run, 2000 s
after the step. With each edge in one piece of 0.1 or 1 ms, as at commit
7afe343, ngspice stopped with 'Timestep too small' at an edge at slow_hot,
under gear and under the trapezoidal rule. Edges in release.FALLING's 100
pieces let every run through.

4.2 Figures
-----------

The figures are listed below, from ``make amplifier-overload`` at commit
5b2030b.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - slow_hot, up
     - slow_hot, down
     - fast_cold, up
     - fast_cold, down
   * - OUT reached, less VREF (V)
     - +0.780
     - -1.269
     - +0.657
     - -1.676
   * - OUT's distance to the rail (V)
     - 0.705
     - 0.216
     - 1.158
     - 0.139
   * - XP's and XN's excursion (mV)
     - +13.4, +14.7
     - -13.1, -5.8
     - +16.2, +17.4
     - -15.5, -7.4
   * - XP returned within 1 mV (s after the step)
     - 0
     - 0
     - 0
     - 0
   * - XN returned within 1 mV (s after the step)
     - 18.3
     - 0.00004
     - 37.6
     - 0.00003
   * - XP and XN at the end, less their level (mV)
     - +0.383
     - +0.367
     - +0.088
     - +0.154
   * - OUT at the end, less its level (mV)
     - +0.80
     - -0.42
     - -0.84
     - -0.38
   * - WN's follower, sink and source (nA)
     - 0.285, 2.76
     - 0.003, 0.010
     - 0.956, 3.95
     - 0.007, 0.006
   * - WP's follower, sink and source (nA)
     - 0.086, 0.089
     - -0.004, 0.004
     - 0.120, 0.066
     - 0.0001, 0.0001

The same step at four times OUT's distance to the rail, ``python3
benches/amplifier/swing.py overload FOLDER --corner CORNER --drive 4`` at
the same commit, gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - slow_hot, up
     - slow_hot, down
     - fast_cold, up
     - fast_cold, down
   * - OUT reached, less VREF (V)
     - +0.829
     - -1.358
     - +0.767
     - -1.752
   * - Inputs returned within 1 mV (s after the step)
     - 46.2
     - 0.00005
     - 88.7
     - 0.00004
   * - XP and XN at the end, less their level (mV)
     - +0.413
     - -0.051
     - +0.022
     - -0.019
   * - WN's follower, sink and source (nA)
     - 0.31, 4.88
     - 0.005, 0.014
     - 1.68, 6.91
     - 0.010, 0.011

4.3 Results
-----------

OUT does not reach VDD. The telescopic OTA's output stops 0.66 to 1.16 V
below VDD, and doubling the step moved it by 50 and 110 mV only. Towards
VSS it stops 0.06 to 0.22 V above. The inputs return within 1 mV of their
level in every run: within 50 us of the step's fall towards VSS, and after
18 and 38 s towards VDD, 46 and 89 s at the harder step. XP follows INP
through C_IN by design and returns with it, but for 20.7 s after the
harder step at fast_cold. Two thousand seconds after the
step the inputs lie 0.02 to 0.41 mV from their level. The followers' peak
currents, at the step's edges, are at most 6.9 nA, 3.5 % of their tail.

5 Start-up at -20 C and 2.97 V
==============================

5.1 Bench
---------

VDD, VREF at VDD/2, INP and INN at VDD/2 and IREF, 250 nA from VDD, ramp
from zero in 1 ms, each in 100 straight pieces, and RST follows VDD's ramp.
RST falls at 10 s in release.FALLING's pieces, and the run lasts 3000 s
after that. The run starts from the operating point of the sources at zero,
without nodesets, at slow_cold, ss, -20 C, 2.97 V. The release run from the
held DC solution, ``release.release`` with the wells, is made at the same
corner on the same netlist copy and under the same rule.

5.2 What ngspice did
--------------------

The variants below stopped with 'Timestep too small' within 13 ms, at a
well diode or at IREF, as the bias turned on. They were decks of
release.py's and operating.py's functions at 6eb8e58 with the wells
unless listed, made to find the bench's waveforms and kept in no file.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Variant
     - Rule
   * - All sources in one piece over 1 ms, IREF with VDD or 1 ms after it
     - trapezoidal, gear, gear of order 1
   * - All sources in one piece over 10 ms or 100 ms
     - gear
   * - Longest step 10 us or 1 us
     - gear
   * - All sources in 100 pieces over 1 ms or 10 ms, IREF with VDD or
       1 ms after it
     - trapezoidal, gear
   * - IREF after VDD in 100 or 1000 pieces over 10 ms, 100 ms or 1 s
     - gear
   * - All sources in 100 pieces over 1 s
     - gear
   * - Without the well diodes, IREF over 1 s after VDD
     - trapezoidal, gear
   * - At tt, IREF 1 ms after VDD in 100 pieces
     - gear
   * - Newton's iteration limit itl4 raised to 100
     - gear

The run went through with all sources in 100 pieces under gear of order 1,
backward Euler, which also ran with IREF 1 ms after VDD in 100 pieces. The
latter went through at slow_hot under gear too. Gear of order 1 is a change
of the integration rule, not of a tolerance or of gmin, and the release
run it is compared with takes the same rule.

5.3 Figures
-----------

The figures are listed below, from ``make amplifier-startup`` at commit
5b2030b. The last step is the inputs at 3000 s after RST falls less those
at 2500 s, as release.py reads it.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Start-up
     - Release from held
   * - Bias node farthest from the held solution when RST falls
     - GPR, +0.117 mV
     -
   * - XP and XN at the end, less VREF (mV)
     - +0.399, +0.398
     - +0.717, +0.716
   * - Their last step (mV)
     - -0.022
     - +0.079
   * - OUT at the end, less VREF (mV)
     - +0.40
     - +1.53
   * - Start-up's inputs less the release run's (mV)
     - -0.318
     -

5.4 Results
-----------

When RST fell at 10 s, every bias node lay within 0.12 mV of the held
solution; in the exploratory deck with IREF after VDD they were there
0.73 s after the ramp. The inputs settled: their last step is
0.022 mV, and they ended 0.32 mV from the release run's end. Both
criteria pass. The end itself is not known to that precision, since the
rules of section 6 leave it 1.7 mV apart at this corner.

6 Integration rule
==================

6.1 Rules compared
------------------

The rules study runs release's transient, 3000 s after RST falls, with the
wells, on the swing bench's netlist copy, under ngspice's trapezoidal rule,
which release.py takes, under gear and under gear of order 1. Its figures
are listed below, from ``make amplifier-rules`` at commit 5b2030b. XN
ended within 1 uV of XP in every run. WN's follower current is its least
and greatest over the last 500 s.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Corner
     - trapezoidal
     - gear
     - gear of order 1
   * - XP at the end, less VREF (mV)
     - slow_hot
     - -1.754
     - -0.674
     - -0.693
   * -
     - fast_cold
     - -2.794
     - +0.765
     - +1.724
   * -
     - slow_cold
     - +1.861
     - +2.032
     - +0.333
   * - XP at 1000 s less at 3000 s (mV)
     - slow_hot
     - -0.045
     - +0.398
     - -0.025
   * -
     - fast_cold
     - +0.101
     - +0.209
     - -0.171
   * -
     - slow_cold
     - +0.035
     - +0.291
     - +0.229
   * - WN's follower over the last 500 s (fA)
     - slow_hot
     - 2336 to 4953
     - 3644.6 to 3644.7
     - 3644.6 to 3644.7
   * -
     - fast_cold
     - -1695 to +1695
     - -0.05 to +0.09
     - -0.05 to +0.05
   * -
     - slow_cold
     - -1242 to +1242
     - -0.04 to +0.05
     - -0.02 to +0.04

6.2 Results
-----------

Under the trapezoidal rule the followers' currents change sign from one 2 s
step to the next by up to 1.7 pA while the amplifier rests, the rule's
ringing on a node held through capacitance, where gear reads the well
diode's 3.645 pA at slow_hot and under 0.1 fA at the cold corners. The
swing and overload runs therefore take gear. Within one run the shifts of
section 3 come from 10 s and are fine to microvolts. The inputs' level at
the end of a long run is not: the three rules leave it 1.1 mV apart at
slow_hot, 4.5 mV at fast_cold and 1.7 mV at slow_cold. Two runs under gear
of order 1 at slow_cold, the rules run and the start-up's release run,
whose decks differ only in the vectors saved and by 1e-10 V in their
nodesets, ended 0.38 mV apart, +0.333 and +0.717 mV. At slow_cold the
pair's 13.7 TOhm, the dc bench's r_pair_tohm, draws 73 aA from an input
1 mV off VREF, below the solver's abstol of 1 fA, so the solver does not
hold an input's level to a millivolt over thousands of seconds. In
exploratory decks at 6eb8e58, a tighter abstol of 1e-18 A
stopped with 'Timestep too small' under each rule at slow_cold, and
reltol = 1e-5 ran past operating.py's limit of 600 s at slow_hot.

7 Criteria
==========

The criteria of the studies are listed below with their worst figures.

.. list-table::
   :header-rows: 1
   :widths: 42 30 28

   * - Criterion
     - Worst figure
     - Result
   * - Inputs' DC shift under 1 mV at the swing limit
     - +0.578 mV, fast_cold, swing_down, 1 Hz
     - pass, 8 of 8 runs
   * - Follower's peak sink under its 0.2 uA tail, swing
     - 11.7 pA, fast_cold, swing_down, 100 Hz
     - pass, 8 of 8 runs
   * - Inputs back within 1 mV after the overload
     - 37.6 s, fast_cold, towards VDD
     - pass, 4 of 4 runs
   * - Bias settled when RST falls, within 1 mV
     - 0.117 mV, GPR
     - pass
   * - Inputs' last step under 1 mV after the start-up
     - -0.022 mV
     - pass
   * - Start-up's end within 1 mV of the release run's
     - -0.318 mV
     - pass, within the spread of section 6

Three results lie beyond what the criteria ask. OUT's DC level moves by
0.28 to 0.91 V in a burst at the swing limit. OUT does not reach VDD in
the overload. XN alone moves by 1.18 mV at fast_cold with swing_down.

8 Mends
=======

No criterion failed, so no mend is needed for one. The proposals below
answer the results outside the criteria.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Result
     - Proposal
   * - OUT's DC level falls in a burst
     - Hold each unit's V_SG as MN moves: drive a pair's gates from its
       middle node through a fixed level shift, a second follower per pair
       beside the well's, in place of the shared GPR. More units in series
       would share the swing but raise the resistance.
   * - OUT's centre passes the swing limit
     - Read the swing limit about OUT's centre in a burst, or keep the
       amplitude asked under the limit less the centre's shift.
   * - The settled level is not resolved to 1 mV
     - Judge an absolute level only against a run under the same rule,
       and judge shifts within one run where a criterion allows.
   * - The followers' current
     - None. The tail carries 30 times the overload's peak.

9 Runs
======

The figures of sections 3 to 6 come from ``make amplifier-transients`` at
commit 5b2030b after ``make netlists``, which ran the four targets below in
109 s on eight cores beside ``make test``, each study at a corner 11 to
30 s on one ngspice thread a run. Each prints its figures into
``build/transients/STUDY_CORNER.txt``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Runs
   * - ``make amplifier-swing``
     - swing at slow_hot and fast_cold, 4 runs each
   * - ``make amplifier-overload``
     - overload at slow_hot and fast_cold, 2 runs each
   * - ``make amplifier-startup``
     - startup at slow_cold, the start-up and its release run
   * - ``make amplifier-rules``
     - rules at slow_hot, fast_cold and slow_cold, 3 runs each
   * - ``make amplifier-transients``
     - all four
