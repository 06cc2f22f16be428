CI time budget
==============

CI runs .ci/run on a clean clone. It checks the tools, builds the layouts, netlists and bench decks from source, runs the unit tests and the project's layout checks, and then ``signoff run signoff/sram16x16.toml`` whole. The whole of it must end within 60 minutes on a machine that may have only two cores.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - C3
     - ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`` on all eight cores of this machine, with no other simulation running
     - Fri Dec 25 06:37:12 UTC 2026
   * - R3
     - ``signoff sim signoff/sram16x16.toml retention -j 2``, the 150 samples of the row retention_mc at two runs at a time
     - Fri Dec 25 05:34:48 UTC 2026

Run C3 ended green, SIGNOFF OPEN with every open item in signoff/pending, in 519 s.

Groups of the sign-off run
--------------------------

The time of each group is the one that ``signoff run`` prints. The spec group runs its simulations in parallel, one per core, so its wall time falls with the core count while the summed simulation time stays about the same. The summed time adds the wall time of each run, from its deck to its post script.

.. list-table:: Seconds in run C3
   :header-rows: 1
   :widths: 30 20 50

   * - Group
     - Wall time
     - Content
   * - drc
     - 4
     - Magic and KLayout on bitcell_tile
   * - lvs
     - 1
     - netgen, with the port order
   * - pex
     - 2
     - RC extraction of bitcell_tile
   * - spec
     - 454
     - every row on the extracted tile
   * - faults
     - 48
     - four faults, each planted in a copy of the project
   * - all of .ci/run
     - 519
     - with the build, 446 unit tests and the two layout checks

.. list-table:: Simulations of the spec group in run C3
   :header-rows: 1
   :widths: 22 30 16 16

   * - Bench
     - Runs
     - Summed (s)
     - Longest (s)
   * - read_snm
     - 13 points and 50 samples
     - 405
     - 9
   * - write_margin
     - 15 points
     - 301
     - 27
   * - assist_hold
     - 15 points and 20 samples
     - 896
     - 54
   * - retention
     - 150 samples
     - 1939
     - 117
   * - read_current, geometry
     - 1 point, 5 readings of the layout
     - 1
     - 1
   * - all
     - 269
     - 3542
     -

Budget
------

The spec group sums to 59 CPU-minutes in run C3. On two cores its wall time would be about half of that, 30 minutes, and with the build, the tests and the faults CI would take about 33 minutes. That figure is the summed time divided by two and was not run on two cores. Eight runs in parallel slow each other, so the summed time of run C3 is above that of a run with two at a time. The retention row took 21 CPU-minutes in run R3.

The retention row is the largest part, 32 CPU-minutes for its 150 samples, above the architecture's estimate of 16 CPU-minutes for the retention and offset rows together. The assist hold over 20 samples adds 7 CPU-minutes. The remaining items of the architecture's budget are not built yet.

.. list-table:: CPU-minutes
   :header-rows: 1
   :widths: 50 16 34

   * - Item
     - CPU-minutes
     - Source
   * - Cell benches, the read SNM and assist hold mismatch rows
     - 27
     - run C3
   * - Retention mismatch row, 150 runs
     - 32
     - run C3
   * - Offset mismatch row, 50 runs
     - 4
     - the architecture's estimate, scaled from its 250 runs
   * - Slice benches
     - 25
     - the architecture's estimate
   * - Array benches, access, standby, body current and pattern
     - 20
     - the architecture's estimate
   * - DRC, LVS and extraction of 16 cells
     - 15
     - the architecture's estimate
   * - Faults
     - 12
     - the architecture's estimate
   * - All
     - 135
     - about 68 minutes on two cores

The total of the built and estimated parts exceeds the two-core budget by about 8 minutes. The retention search drives one ngspice through a pipe with the KLU solver, and the other benches use ngspice's default solver, since KLU made one assist hold sample converge to a false point. Each later part's time is measured here when it is added, and the array benches take the fallbacks of the architecture (a trimmed array for the pattern, C-only extraction) if the total still does not fit.
