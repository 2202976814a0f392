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

The times measured at commit dfcd5db, with twelve tiles and the balance and
caps benches, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Run
     - Wall time
     - Note
   * - ``signoff run signoff/tiles.toml``
     - 24 to 25 s
     - two runs, verdict SIGNOFF OPEN
   * - ``bash .ci/run``
     - 121 s
     - one run, exit status 0, 326 tests

The times at commit cb2596e, with five tiles and the balance bench alone,
were 20 to 24 s for the sign-off and 79 s for the CI job. In the CI job of
commit dfcd5db the tests took 27 s, since they build every tile, against
about 7 s before, and seven more tiles were built. The tile library takes well under its share of 8 core-minutes.
The rectifier and amplifier configurations add their own rows when their
benches exist.
