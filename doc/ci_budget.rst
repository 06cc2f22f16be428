CI time budget
==============

CI runs .ci/run on a clean clone. It checks the tools, builds the layouts, netlists and bench decks from source, runs the unit tests and the project's layout checks, and then ``signoff run signoff/sram16x16.toml`` whole. The whole of it must end within 60 minutes on a machine that may have only two cores.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - C6
     - ``git clone . /tmp/x3 && cd /tmp/x3 && HOME=$(mktemp -d) bash .ci/run`` on commit 26f3b18, with the sense path, on all eight cores of this machine
     - Fri Dec 25 11:39:14 UTC 2026
   * - C5
     - ``git clone . /tmp/x2 && cd /tmp/x2 && HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` on commit 2a2c6c2, held to two cores of this machine while other simulations ran on its other cores
     - Fri Dec 25 10:19:50 UTC 2026
   * - C3
     - ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`` on all eight cores of this machine, with no other simulation running, before the slice benches were added
     - Fri Dec 25 06:37:12 UTC 2026
   * - R3
     - ``signoff sim signoff/sram16x16.toml retention -j 2``, the 150 samples of the row retention_mc at two runs at a time
     - Fri Dec 25 05:34:48 UTC 2026

Run C5 ended green, SIGNOFF OPEN with every open item in signoff/pending, in 2768 s on two cores. Run C3, on eight cores and without the slice benches, took 519 s.

Run C6 adds the offset, read split and shortened sense-pair rows to what C5 ran.

Groups of the sign-off run
--------------------------

The time of each group is the one that ``signoff run`` prints. The spec group runs its simulations in parallel, one per core, so its wall time falls with the core count while the summed simulation time stays about the same. The summed time adds the wall time of each run, from its deck to its post script, read from the times of the files in its run folder.

.. list-table:: Seconds in run C5
   :header-rows: 1
   :widths: 30 20 50

   * - Group
     - Wall time
     - Content
   * - drc
     - 9
     - Magic and KLayout on bitcell_tile, column16 and the three periphery cells
   * - lvs
     - 4
     - netgen, with the port order
   * - pex
     - 8
     - RC extraction of the five cells
   * - spec
     - 2201
     - every row on the extracted tile and column16
   * - faults
     - 548
     - five faults, each planted in a copy of the project
   * - all of .ci/run
     - 2768
     - with the build, 621 unit tests and the two layout checks

.. list-table:: Simulations of the spec group, summed and longest seconds
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Bench
     - Runs
     - Summed, C5
     - Longest, C5
     - Summed, C6
     - Longest, C6
   * - read_snm
     - 13 points and 50 samples
     - 367
     - 10
     - 424
     - 13
   * - write_margin
     - 15 points
     - 323
     - 37
     - 411
     - 41
   * - assist_hold
     - 15 points and 20 samples
     - 802
     - 54
     - 776
     - 51
   * - retention
     - 150 samples
     - 1613
     - 92
     - 1521
     - 90
   * - recovery
     - 15 points
     - 482
     - 43
     - 422
     - 36
   * - write_time
     - 15 points and 40 samples
     - 792
     - 21
     - 709
     - 16
   * - offset
     - 50 samples
     -
     -
     - 357
     - 8
   * - read
     - 5 points
     -
     -
     - 804
     - 177
   * - read_current, geometry
     - 1 point, 5 readings of the layout
     - 0
     - 0
     - 0
     - 0
   * - all
     - 314 in C5, 369 in C6
     - 4379
     -
     - 5424
     -

Budget
------

The spec group sums to 73 CPU-minutes in run C5, and its wall time on two cores was 37 minutes. The faults took 9 minutes, most of it in the reruns of read_snm_corners for the narrowed pull-up and of recovery for the narrowed predischarge. The whole run took 46 minutes of the 60 that CI allows. Other simulations shared the machine during run C5, so a machine with two free cores may be somewhat faster.

The slice benches built so far, recovery and write_time with 20 samples at each of fs and ss 100 C, sum to 21 CPU-minutes in run C5. The read bench adds 13 CPU-minutes and the offset row 6 in run C6, so the slice line already exceeds the architecture's 25 CPU-minutes before the body settling and body current benches. The spec group of run C6 sums to 90 CPU-minutes. On two cores that is about 45 minutes, and with the faults, which now rerun the offset row for the shortened sense pair, and the build, CI would take close to 60 minutes. That projection was not run on two cores. The read bench is the place to cut, since each of its five runs simulates two copies of column16 for over 3 ns.

.. list-table:: CPU-minutes
   :header-rows: 1
   :widths: 50 16 34

   * - Item
     - CPU-minutes
     - Source
   * - Cell benches, the read SNM and assist hold mismatch rows
     - 25
     - run C5
   * - Retention mismatch row, 150 runs
     - 27
     - run C5
   * - Slice benches built so far, recovery, write_time and read
     - 34
     - runs C5 and C6
   * - Faults, five
     - 18
     - run C5, 9 minutes on two cores
   * - Offset mismatch row, 50 runs
     - 6
     - run C6
   * - Remaining slice benches
     - 4
     - an estimate for body settling and body current, not yet built
   * - Array benches, access, standby, body current and pattern
     - 20
     - the architecture's estimate
   * - DRC, LVS and extraction of 16 cells
     - 15
     - the architecture's estimate
   * - All
     - 149
     - about 75 minutes on two cores

The total of the built and estimated parts exceeds the two-core budget by about 15 minutes. The retention search drives one ngspice through a pipe with the KLU solver, and the other benches use ngspice's default solver, since KLU made one assist hold sample converge to a false point. Each later part's time is measured here when it is added, and the array benches take the fallbacks of the architecture (a trimmed array for the pattern, C-only extraction) if the total still does not fit.
