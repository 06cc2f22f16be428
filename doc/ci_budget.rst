CI time budget
==============

CI runs .ci/run on a clean clone. It checks the tools, builds the layouts, netlists and bench decks from source, runs the unit tests and then ``signoff run signoff/sram16x16.toml`` whole. The whole of it must end within 60 minutes on a machine that may have only two cores.

Runs
----

Two runs on this machine, which has eight cores, give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/sram16x16.toml`` in the project's root, started Fri Dec 25 02:27:39 UTC 2026, on all eight cores, with no other simulation running
   * - B
     - ``git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, started Fri Dec 25 02:33:36 UTC 2026, held to two cores by taskset, with no other simulation running

Both runs built the same commit, with the sizing table at pull-up 2.4/0.15, header 18/0.15 and VBB 0.50 V, and both ended SIGNOFF OPEN with the same figures.

Groups of the sign-off run
--------------------------

The time of each group is the one that ``signoff run`` prints. The spec group runs its simulations in parallel, one per core, so its wall time falls with the core count while the summed simulation time stays about the same. The summed time adds the wall time of each run, from its deck to its post script.

.. list-table:: Seconds
   :header-rows: 1
   :widths: 30 14 14 42

   * - Group
     - A, 8 cores
     - B, 2 cores
     - Content
   * - lock
     - 0
     - 0
     - compared in A, not applicable in B, whose clone has no locked copy beside it
   * - drc
     - 4.9
     - 4.0
     - Magic and KLayout on bitcell_tile
   * - lvs
     - 1.4
     - 1.4
     - netgen, with the port order
   * - pex
     - 2.7
     - 2.6
     - RC extraction of bitcell_tile
   * - spec
     - 192
     - 672
     - every row on the extracted tile
   * - whole run
     - 193
     - 682 for all of .ci/run
     -

.. list-table:: Simulations of the spec group, summed seconds
   :header-rows: 1
   :widths: 22 14 16 16 16

   * - Bench
     - Runs
     - A
     - B
     - Longest run in B
   * - read_snm
     - 13 points and 50 samples
     - 521
     - 472
     - 10
   * - write_margin
     - 15 points
     - 395
     - 404
     - 41
   * - assist_hold
     - 15 points
     - 472
     - 444
     - 49
   * - all
     - 93
     - 1388
     - 1320
     -

In run B the unit tests and the build of the layouts, netlists and decks took about 15 s, and the sign-off run the rest. The machine had every package installed, so no apt-get ran. A machine that has to install make, tcl8.6, tcllib, patch and rsync adds the time of apt-get.

Budget
------

On two cores the whole of CI takes 11.4 minutes, 19% of the 60-minute limit. The read SNM mismatch row, with 50 samples, takes about a quarter of the simulation time. The write margin and the assist hold each run a transient or four sweeps of the extracted tile at 15 points, and their runs are the longest, at 41 s and 49 s.

The read, hold and write benches sweep in 5 mV steps, and the write trip is then refined in 1 mV steps around it. Sweeping the read and hold butterflies in 1 mV steps would multiply their 916 s by about five, a scaling estimate that was not run, and would take the spec group to about 40 minutes on two cores.

The table sets the measured time against the estimates of the architecture for the parts that are not built yet.

.. list-table:: CPU-minutes
   :header-rows: 1
   :widths: 50 16 34

   * - Item
     - CPU-minutes
     - Source
   * - Cell benches and the read SNM mismatch row
     - 22
     - run B
   * - Retention and offset mismatch rows, 200 runs
     - 16
     - the architecture's estimate, scaled from its 250 runs
   * - Array benches, access, standby, body current and pattern
     - 20
     - the architecture's estimate
   * - DRC, LVS and extraction of 14 cells
     - 15
     - the architecture's estimate
   * - Faults
     - 10
     - the architecture's estimate
   * - All
     - 83
     - about 42 minutes on two cores

The cell benches over corners and temperatures take 16 CPU-minutes in run B, five times the 3 CPU-minutes that the architecture estimated for them, and the read SNM mismatch row takes 6 CPU-minutes against an estimate of 4. The estimates of the parts to come may be low as well, so each part's time is measured here when it is added.
