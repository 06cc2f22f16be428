CI time budget
==============

CI runs .ci/run on a clean clone. It checks the tools, builds the layouts, netlists and bench decks from source, runs the unit tests and the project's layout checks, and then ``signoff run signoff/sram16x16.toml`` whole. The whole of it must end within 60 minutes, and it should also fit on a machine with only two cores.

.. list-table:: Runs
   :header-rows: 1
   :widths: 10 64 26

   * - Run
     - Command
     - Started
   * - C10
     - ``git clone . /work/ci11 && cd /work/ci11 && HOME=$(mktemp -d) bash .ci/run`` on commit a98a8c2, with row16 and its benches, on all eight cores of this machine with no other simulation running
     - Fri Dec 25 13:58:09 UTC 2026
   * - C11
     - ``git clone . /work/ci12 && cd /work/ci12 && HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` on commit 2756ef0, held to two cores of this machine. Run C10 used the other cores in the first ten minutes of C11, and nothing else ran after that
     - Fri Dec 25 14:19:23 UTC 2026
   * - K1
     - ``signoff sim signoff/sram16x16.toml assist_hold --samples 0 -j 3`` in a clone of commit 1a40103 whose assist hold testbench sweeps in 10 mV steps, while another CI run used the machine
     - Fri Dec 25 15:35:03 UTC 2026
   * - K2
     - ``signoff sim signoff/sram16x16.toml body_settle -j 4`` in the same clone with the body_settle record in steps of at most 40 ps, while another CI run used the machine
     - Fri Dec 25 15:37:11 UTC 2026

Run C10 ended green in 1824 s on eight cores and run C11 in 4073 s on two, both SIGNOFF OPEN with every open item in signoff/pending. On two cores CI therefore takes 68 minutes, 8 minutes over the limit.

Groups of the sign-off run
--------------------------

The time of each group is the one that ``signoff run`` prints. The spec group runs its simulations in parallel, one per core. The summed time adds the wall time of each run, from the first to the last file written in its run folder.

.. list-table:: Seconds of each group
   :header-rows: 1
   :widths: 24 14 14 48

   * - Group
     - C10
     - C11
     - Content
   * - build, unit tests, layout checks
     - about 40
     - about 40
     - ``make layout netlists benches``, 839 and 840 unit tests, tap distance and guard ring
   * - drc
     - 9
     - 27
     - Magic and KLayout on the eight cells
   * - lvs
     - 2
     - 20
     - netgen, with the port order
   * - pex
     - 8
     - 33
     - RC extraction of the eight cells
   * - spec
     - 1211
     - 3388
     - every row on the extracted tile, column16, sense_amp and row16
   * - faults
     - 592
     - 652
     - six faults, each planted in a copy of the project
   * - all of .ci/run
     - 1824
     - 4073
     -

.. list-table:: Simulations of the spec group, summed and longest seconds
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Bench
     - Runs
     - Summed, C10
     - Longest, C10
     - Summed, C11
     - Longest, C11
   * - read_snm
     - 13 points and 50 samples
     - 496
     - 15
     - 465
     - 27
   * - write_margin
     - 15 points
     - 446
     - 46
     - 437
     - 46
   * - assist_hold
     - 15 points and 20 samples
     - 1075
     - 49
     - 968
     - 49
   * - retention
     - 150 samples
     - 1647
     - 90
     - 1481
     - 87
   * - offset
     - 50 samples
     - 376
     - 9
     - 350
     - 9
   * - recovery
     - 15 points
     - 766
     - 72
     - 466
     - 40
   * - write_time
     - 15 points and 40 samples
     - 1076
     - 30
     - 697
     - 19
   * - read
     - 5 points
     - 1158
     - 260
     - 675
     - 147
   * - body_settle
     - 15 points
     - 1262
     - 102
     - 808
     - 71
   * - body_current
     - 6 points
     - 754
     - 152
     - 380
     - 76
   * - read_current, geometry
     - 1 point, 5 readings of the layout
     - 1
     - 1
     - 0
     - 0
   * - all
     - 410 of ngspice
     - 9057
     -
     - 6727
     -

Eight runs at once slow each run down. The same runs sum to 151 CPU-minutes on eight cores in C10 and to 112 on two in C11, and the figures of C11 are the ones to budget with.

Budget
------

.. list-table:: CPU-minutes of run C11 against the architecture's estimate
   :header-rows: 1
   :widths: 48 16 16 20

   * - Item
     - Runs
     - C11
     - Estimate
   * - Cell benches, the read SNM and assist hold mismatch rows
     - 114
     - 31
     - 22
   * - Retention and offset mismatch rows
     - 200
     - 31
     - 16
   * - Slice benches, recovery, write_time, read, body_settle and body_current
     - 96
     - 50
     - 25
   * - Faults, six
     - 6
     - about 19
     - 12
   * - DRC, LVS and extraction of eight cells
     -
     - about 2
     - 15
   * - Array benches, access, standby, body current and pattern
     - 10
     - not built
     - 20

The architecture puts the loading of the kit's models at about 4.5 s a run, so the 410 runs of the spec group spend about 31 CPU-minutes before they simulate anything. The slice benches take twice their estimate, and the assist hold row alone takes 16 CPU-minutes, since each of its 35 runs sweeps the tile four times in 5 mV steps. In the faults group the shortened sense pair reruns the 50 offset samples, each with up to 20 bisection steps since its offset lies far outside the first range, for 553 s, and the narrowed predischarge reruns the 15 recovery points for 463 s.

With the array benches still to come, CI does not fit on two cores. The places to cut, in order of their yield, are the assist hold sweeps, the record of body_settle, the hot points of the stretch row body_current_row16_hot, which gate nothing, and the read bench, each of whose five runs simulates two copies of column16 for 5.9 ns. A change of sweep step or time step is held against the figures of this page's runs before it is taken. The array benches take the fallbacks of the architecture (a trimmed array for the pattern, C-only extraction).

Two of those cuts were tried. With the assist hold sweeps in 10 mV steps, run K1 gives 0.01 to 1.45 mV less hold SNM at the 15 points than run C11, always less, since a coarser sweep can only shrink the largest square, and each run took 17 s against 28 s in C11 although another CI run shared the machine. With steps of at most 40 ps, run K2 moves the rise and fall of body_settle by up to 9.5 ps and raises the least slack from 0.0697 to 0.0733 ns, a figure on the wrong side, so that step is not fit for the row. Neither change is in the benches yet.
