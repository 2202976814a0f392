..
   ===========================================================================
    ci_time.rst  --  sign-off and CI wall time on two cores
   ===========================================================================

=======
CI time
=======

1 Method
========

CI must end within 60 minutes on a machine of two cores. Each
configuration's ``signoff run`` is timed under ``taskset -c 0,1`` whenever a
bench changes, and so is the whole CI job. The CI job is timed on a fresh
clone with an empty HOME, as ``taskset -c 0,1 bash .ci/run``. Its time
includes the set-up of the Python environment from PyPI, the tests, the
build of every layout and schematic and the sign-off. The antenna check is
timed as ``taskset -c 0,1 make antenna`` after ``make build``, and the tests
as ``taskset -c 0,1 make test``.

2 Results
=========

The times measured under ``taskset -c 0,1`` are listed below, each with the
commit it ran at.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Run
     - Commit
     - Wall time
     - Note
   * - ``signoff run signoff/tiles.toml``
     - dfcd5db
     - 24 to 25 s
     - two runs, twelve tiles, verdict SIGNOFF OPEN
   * - ``signoff run signoff/rectifier.toml``
     - cbfb748
     - 33 s
     - one run, three corners of pce24 and the fault
       rectifier_swapped_gates, verdict SIGNOFF OPEN
   * - ``bash .ci/run``
     - a56acb5
     - 162 s
     - one run, exit status 0, 422 tests in 32 s
   * - ``bash .ci/run``
     - b235d28
     - 173 s
     - one run, exit status 0, 437 tests in 33 s, the rectifier layout
       built and ring-checked
   * - ``signoff run signoff/rectifier.toml``
     - b28ae48
     - 1140 s
     - one run on the extracted layout with parasitics = "rc", verdict
       SIGNOFF PASS. pce24 took 554 s for its three corners, each with a
       search of two runs, and the fault rectifier_swapped_gates about
       540 s.
   * - ``bash .ci/run``
     - d7c1135
     - 1308 s
     - one run, exit status 0, 502 tests in 48 s. The rectifier signed off
       on its extracted layout, SIGNOFF PASS, with 558 s for pce24 and
       553 s for the fault.
   * - ``bash .ci/run``
     - 7fddf97
     - 1126 s
     - one run, exit status 0, 613 tests in 53 s. The rectifier signed off
       on the project's netlist of its pairs of 10 and 20 um, SIGNOFF PASS,
       with 180 s for DRC, 578 s for pce24 at three corners and pce60 at
       tt together, and 362 s for the fault.
   * - ``signoff run signoff/tiles.toml``
     - fcfea9c
     - 47 s
     - one run, twelve tiles with the row xpair_symmetry, verdict SIGNOFF
       OPEN on the two ring tiles alone. The fault xpair_swapped_unit took
       13 s of it.
   * - ``make antenna``
     - b88a17c
     - 50 to 74 s
     - two runs after a fresh ``make build``, twelve tiles and the
       rectifier, two layouts at a time, ANTENNA PASS. One layout at a
       time took 95 s.
   * - ``make test``
     - b88a17c
     - 86 s
     - one run, 643 tests in 81 s, of which 27 test the antenna check.
       The other 616, run with ``--ignore tests/test_antenna.py``, took
       62 s.
   * - ``bash .ci/run``
     - a8384dc
     - 1390 s
     - one run, exit status 0, 685 tests in 84 s. The antenna check passed
       13 of 13 layouts. The rectifier signed off, SIGNOFF PASS, with 693 s
       for pce24 at three corners and pce60 at tt together and 410 s for
       its fault. The tiles ended SIGNOFF OPEN on the two ring tiles alone,
       with 16 s for the fault xpair_swapped_unit.
   * - ``signoff run signoff/tiles.toml``
     - 4f91142
     - 62 s
     - one run on cores 6 and 7, eighteen tiles with the hv units, mirror,
       diff pair and pseudo-resistor pair and the hv bench, verdict SIGNOFF
       OPEN on the two ring tiles alone. DRC took 41 s, the benches 44 s
       and the fault 17 s, partly side by side.
   * - ``make antenna``
     - 4f91142
     - 59 s
     - one run on cores 6 and 7, eighteen tiles and the rectifier, ANTENNA
       PASS
   * - ``make test``
     - 4f91142
     - 102 s
     - one run of 882 tests on cores 6 and 7
   * - ``bash .ci/run``
     - 4dbe76e
     - 1338 s
     - one run, exit status 0, 882 tests in 104 s. Rings and antennas
       passed 19 of 19 layouts. The rectifier signed off, SIGNOFF PASS,
       with 646 s for its benches and 358 s for its fault. The tiles ended
       SIGNOFF OPEN on the two ring tiles alone.
   * - ``signoff run signoff/tiles.toml``
     - fd6354f
     - 65 s
     - one run on cores 4 and 5 with the row dpair_gate_symmetry, verdict
       SIGNOFF OPEN on the two ring tiles alone
   * - ``bash .ci/run``
     - 2afe782
     - 1348 s
     - one run, exit status 0, 882 tests in 90 s. Rings and antennas
       passed 19 of 19 layouts. The rectifier signed off, SIGNOFF PASS. The
       tiles ended SIGNOFF OPEN on the two ring tiles alone, with 14 of 14
       rows and 2 of 2 goals met.
   * - ``signoff run signoff/amplifier.toml``
     - f268efb
     - 180 s
     - one run on cores 0 and 1, the dc, pseudo_r and ota benches at the
       three corners with the ota bench at 2.97 and 3.63 V each, 152 s,
       then the balance fault. SIGNOFF OPEN on the rows that wait for the
       layout, the ac, noise and cmrr benches, and the released pair
       margin.
   * - ``bash .ci/run``
     - 8e0d796
     - 1475 s
     - one run, exit status 0, 1105 tests in 96 s. Rings and antennas
       passed 19 of 19 layouts. The rectifier signed off, SIGNOFF PASS,
       with 390 s for its fault. The tiles ended SIGNOFF OPEN on the two
       ring tiles alone. The amplifier ended SIGNOFF OPEN, with 133 s for
       its benches and 22 s for its fault.
   * - ``signoff run signoff/amplifier.toml``
     - 5e9aef9
     - 218 s
     - one run on cores 0 and 1 at a load average of 3 to 3.5 on eight
       cores, the dc, pseudo_r, ota and well benches, 197 s, then the
       balance fault, 21 s. The well bench made 33 runs, three corners and
       30 samples at tt, of 6.5 s each on average. SIGNOFF OPEN on the rows
       that wait for the layout and the ac, noise and cmrr benches.
   * - ``signoff run signoff/amplifier.toml``
     - 6eb8e58
     - 111 s
     - one run on cores 6 and 7, the dc, pseudo_r and ota benches on the
       element with driven wells, before the well bench, and the balance
       fault, 16 s. SIGNOFF OPEN.
   * - ``bash .ci/run``
     - 3009b5b
     - 975 s
     - one run on cores 0 and 1 with an empty HOME, exit status 0, 1263
       tests in 64 s. Rings and antennas passed 19 of 19 layouts. The
       amplifier ended SIGNOFF OPEN with 191 s for its benches and 18 s
       for its fault, the rectifier SIGNOFF PASS and the tiles SIGNOFF
       OPEN on the two ring tiles alone.

The times at commit cb2596e, with five tiles and the balance bench alone,
were 20 to 24 s for the sign-off and 79 s for the CI job. A transient run
of 20 ns on the schematic takes seconds, as the rectifier's run at commit
cbfb748 shows. On the extracted layout with its resistor network, in the
rectifier's run at commit b28ae48, each run took 120 to 140 s in the
standard mode, with three corners sharing the two cores. The RF mode, which
the sign-off does not run, takes several times as long (Rectifier tuning
report, section 6). The job at commit d7c1135 used 22 of its 60 minutes.

At commit 7fddf97 the smaller pairs need two runs of the drive search at
each corner. A run of pce60 at 60 GHz keeps 42 steps to a cycle, so it is
about 2.5 times as long as one at 24 GHz, 5 to 7 minutes on a loaded core,
and its search also took two runs. The job used 19 of its 60 minutes.

At commit b88a17c the kit's antenna deck took 5 to 12 s for each layout,
tile or rectifier alike, as its runner logged. The machine was shared with
other jobs, at a load average of 5 to 11 on eight cores. The two tests
that run the kit's deck take about 20 s of the tests' time. The antenna
check adds one to two minutes to the CI job, which was not timed again at
that commit. The job at commit a8384dc used 23 of its 60 minutes.
The six hv tiles of step 4 and the hv bench took the tiles' sign-off from
47 s to 62 to 65 s, and the jobs at commits 4dbe76e and 2afe782 used 22
and 23 of their 60 minutes.
The amplifier's schematic and its three benches added about two and a half
minutes to the job at commit 8e0d796, which used 25 of its 60 minutes. Its
ac, noise and cmrr benches, with 30 mismatch samples for the last, come in
the next issue and must fit the remaining budget.
The well bench and its 30 mismatch samples added 215 s of one core's time
to the amplifier's sign-off at commit 5e9aef9, about 40 s more wall time on
two cores than at commit f268efb. The CI job was not timed again there.
