..
   ===========================================================================
    ci_time.rst  --  sign-off and CI wall time on two cores
   ===========================================================================

=======
CI time
=======

1 Method
========

CI must end within 60 minutes on a machine of two cores (geode-tiles
architecture, section 5.5). Each configuration's ``signoff run`` is timed
under ``taskset -c 0,1`` whenever a bench changes, and so is the whole CI
job. The CI job is timed on a fresh clone with an empty HOME, as
``taskset -c 0,1 bash .ci/run``. Its time includes the set-up of the Python
environment from PyPI, the tests, the build of every layout and schematic
and the sign-off.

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

The times at commit cb2596e, with five tiles and the balance bench alone,
were 20 to 24 s for the sign-off and 79 s for the CI job. The rectifier is
held on its schematic, where one transient run of 20 ns takes about 3 s.
Its extracted netlist in step 2b will take far longer per run (geode-tiles
architecture, section 5.5). The present job uses under 3 of its 60 minutes.
